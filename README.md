# cicldoripple

cicldoripple is a digital LDO hard macro in IHP SG13G2 (`sg13_lv` devices) for the always-on
domain of a wearable sensor hub: VIN 1.08-1.32 V to VOUT = VREF = 0.9 V, 0.1-2 mA of load, clocked
at 50 MHz. A StrongARM comparator decides once a clock whether VOUT is below VREF. A 64-bit
thermometer shift register (SystemVerilog) integrates the decisions and turns on up to 64
replica-biased PMOS units of about 54 uA. Its main figure is the limit cycle: a feed-forward
branch of twice the unit strength (beta = 2), driven straight by the comparator, with a lead zero
in the 400 pF output bank, holds the cycle to mode 1 (one comparator toggle each clock), where a
plain shift-register LDO drifts into mode 3 to 5 at light load.

A mode-1 cycle supplies a whole number of units plus one and a half, so a keeper adds the rest:
a word of sixteenths of a unit (five quarter cells, a 1/8 and a 1/16 cell). On two cycles of
four the comparator decides a second time, about 4 ns after the edge, into a latch of its own.
A second decision equal to the cycle's own means the cycle sits near a slip, and the word steps
away from that side. A slip steps it too, and after three slips in sixteen cycles the keeper
scans the word until mode 1 holds. A word asked above its top carries four quarters into the
register, and one asked below 0 borrows them back from it. The keeper is never a trim: VOUT's
setpoint is the comparator's threshold alone.

```
 VREF ─50Ω─┬─[C_ref 40p]                  CLK ─50Ω─[ldo_clkbuf]─ ck (controller)
           │                                  EV2 ─▶ │ ─ ckc, sel (comparator: second evaluation)
           ├──────────▶[ldo_bias]─VBP (gate-on rail of every cell driver, 27 pF)
           ▼                                            ▼
       [ldo_cmp] ◀── VOUT       RST_N, INIT[6:0], FINE_INIT[4:0], KEEP ─▶[ldo_ctrl] (SV, d_cosim)
        │ UP, UP2 ─────────────▶ ldo_ctrl ─ EV2
        │ UP ───────────▶ [ldo_ffwd] 2 units (β = 2) ◀─ RST_N ─────────┐
        └─▶ ldo_ctrl: therm[63:0] ─▶ 64 × [ldo_unit] ─────────────────┤
                      quarter[4:0], fine[1:0] ─▶ 5 × [ldo_frac] (¼),   │
                                                 3 × [ldo_fine] (1/16) ┤
                                                                       ▼
                                  VOUT ─┬─ C_hf 40 pF ─ VSS
                                        └─ R_z 130 Ω ─ C_main 360 pF ─ VSS     [ldo_cap]
```

## Results

Figures of `signoff run` in the CI run of commit e3273e1 on a clean clone (exit 0), worst over
each corner's runs; met unless marked. The regulator's configuration ended SIGNOFF OPEN on two
listed items: the model's cases just below a unit step (`unit_edge_model`, missed), and the
planted fault `unit_half_width_model`, which the agreement row no longer catches (a listed miss
in `signoff/pending`); every other row passed. `ldo_cmp` and `ldo_ffwd` ended SIGNOFF PASS.
'Core extracted' means the comparator and the feed-forward branch simulated from their extracted
layouts, the other analog cells (units, keeper cells, clock buffer, bias
servo, bank) from their SPICE netlists, which is how every regulator bench runs; 'layout' the
drawn cell alone extracted, its loads from their netlists; 'schematic' every cell from its
netlist; 'model' the loop model with that corner's parameters from its block decks. The
datasheet (`doc/datasheet.md`) gives the rest.

| row | limit | tt | ss_hot | ff_cold | source |
|---|---|---|---|---|---|
| limit-cycle mode, 0.1 / 0.5 / 1 / 2 mA | ≤ 1 | 1 | 1 | 1 | core extracted |
| ripple at 1 mA (mV) | ≤ 20 (stretch ≤ 10) | 9.0 | 7.6 | 11.4 (stretch missed) | core extracted |
| mean VOUT − VREF, 4 loads × 5 mismatch samples (mV) | ±20 | -4.3 to 4.6 | -4.1 to 3.7 | -4.0 to 4.0 | core extracted |
| VOUT − VREF at 1 mA (mV) | ±20 | -0.03 | -1.13 | 0.03 | core extracted |
| ground current at 1 mA (µA); the controller beside it | ≤ 50 | 48.2; controller 136 µW (113 µA), whole ≈ 161 µA | — | — | core extracted; routed |
| undershoot, 1.0 → 1.2 mA in 20 ns (mV) | ≤ 50 | 30.8 | 23.4 | 22.3 | core extracted |
| start-up after reset (µs) | ≤ 10 | 1.06 | 0.85 | 0.94 | core extracted |
| VOUT's peak after start-up with a 900 Ω load (mV) | ≤ 100 (stretch) | 92.5 | 33.4 | 116.9 (missed) | core extracted |
| VOUT's peak after a 2 → 0.1 mA release (mV); back within 20 mV (µs) | ≤ 100; ≤ 1 (stretch) | 287; 1.64 (missed) | 169; 1.31 (missed) | 409; 1.99 (missed) | core extracted |
| branch current in reset, clock held, UP = 1 (µA) | ≤ 1 (project row) | 0.00005 | 0.0003 | 0.00003 | core extracted |
| comparator offset sigma, 30 samples (mV) | ≤ 3 | 2.01 | — | — | layout |
| full scale at −20 / 85 °C (mA) | ≥ 2.5 | 3.41 to 3.48 | 3.20 to 3.21 | 3.59 to 3.64 | schematic |
| feed-forward branch strength | 1.9 to 2.1 | 2.00 | 2.00 | 2.00 | layout |
| bias servo phase margin (deg) | ≥ 60 | 89.2 | 91.7 | 62.5 | schematic |
| ripple, model against transistors (mV) | ≤ 3 | 0.02 | 0.24 | 2.24 | model, core extracted |
| worst LCO mode, 20 µA to 2 mA | ≤ 1 (stretch) | 3.9 (missed) | 3.7 (missed) | 4.2 (missed) | model |
| acquisition: cases slipping in the last 64 of 400 cycles, 32 a corner | 0 (project row) | 0 | 0 | 0 | model |
| mode after a decrease from 1.1037 to 1.0911 mA, just below a unit step | ≤ 1 (project row) | 1 | — | — | core extracted |
| cases slipping in the last 64 of 400 cycles at loads a few µA below a unit step, 72 a corner | 0 (project row) | 3 (missed) | 3 (missed) | 1 (missed) | model |
| controller bench failures | 0 | 0 | — | — | RTL |
| unknown outputs after reset | 0 | 0 | — | — | RTL |
| routing violations; setup slack (slow), hold slack (fast), 5 % derate (ns) | 0; ≥ 0; ≥ 0 | 0; 1.05; 0.09 | — | — | routed |

RST_N low turns every unit, keeper cell and the feed-forward branch off at once, with or without
a clock (the register and the keeper's word clear asynchronously, and each branch's driver is a
NAND of UP and RST_N). The benches' controller is the RTL through `d_cosim`, its output bridges
switching each corner's flop delay plus the routed clock latency after the clock (0.59, 0.89 and
1.36 ns at ff_cold, tt and ss_hot; `ctrl_smoke`, `signoff sim` at d857145). The controller's
136 µW (flow in the same CI run, typical Liberty, activity of a mode-1 gate-level run, 19 flops
clocked a cycle) is 2.7 times the plan's 50 µW, so the macro's whole quiescent current is about
161 µA at tt, 1 mA (`signoff/pending`).
A few µA below each unit step mode 1 is not held in every case. There a register one unit high
with the keeper's word at 0 trades a unit back into the word, and `unit_edge` holds mode 1 on
transistors at tt, but on the model with the comparator's estimated noise 3, 3 and 1 of 72 such
cases at tt, ss_hot and ff_cold still slip in their last 64 cycles, while the keeper hunts about
its balance (design notes).
A start-up with a lighter load than the `startup` bench's 900 Ω overshoots more and can approach
VIN, as the 2 → 0.1 mA release does. A load release from 2 to 0.1 mA lifts VOUT to just below
VIN, since the register sheds one unit a clock; the model, whose cells lose their current as VOUT
nears VIN, gives 406 mV at ff_cold against the transistors' 407 mV (design notes). Below about
80 µA no mode-1 cycle can supply the load, and the model shows modes of about 4 at 20 µA.

The regulator benches bound ngspice's time step to 50 ps while a latch of the comparator decides
(`benches/latch_step.va`, a Verilog-A element that draws no current, built by OpenVAF). Without
it, a Newton attempt whose step spans a regeneration can diverge, since PSP through OSDI limits no
voltage between iterations, and the run stops with "timestep too small" (design notes). With it
none of the 85 counted regulator runs of that CI run stopped (nor did `release`'s 3), at ngspice's
own truncation tolerance. That CI run took 3005 s on 8 cores, 325.2 core-minutes against a budget
of 200 (by bench: reg 71.2, mean 68.5, startup 53.4, cmp_offset 47.9 in both configurations,
model_agree 26.0 with its fault, release 21.3, step 18.0, unit_edge 7.1, the rest 17.2; the
benches' own times add to 330.6), so the budget is missed. The same benches took 279.1
core-minutes (2685 s) in the CI run of 0a9b899, with the same figures but the flow's. Before `unit_edge`, the same decks cost
208 to 260 core-minutes from run to run on this machine. What is not met or not
built yet is listed in `signoff/pending`.

## Using it

Two commands do all the set-up on a fresh machine (the EDA tools named below come with it):

    make typ     # the whole regulator at the typical corner: VIN 1.2 V, VREF 0.9 V through
                 # 50 ohm, 50 MHz clock through 50 ohm with 100 ps edges, load step 1.0 -> 1.2 mA
    make test    # what CI (.ci/run) calls: builds the controller and the layouts, runs the
                 # project's own tests and the whole sign-off

`make corners` and `make mismatch` repeat the `make typ` run at the slow and fast corners and
with fixed-seed mismatch. `make layout` draws the comparator and the feed-forward branch with
Magic, and `make lvs` signs each of them off on its own (DRC, LVS, extraction, the extracted
netlist's row). `make model` builds the loop model and `make keeper-study` repeats the runs that
chose the keeper. `make lcomap` draws the model's LCO map (`doc/lcomap.png`), `make flow` takes
the controller through the kit's stock OpenROAD flow and reports its slacks and power, and `make
plots` remakes the datasheet's waveform plots. Each run leaves its deck, log and figures under
`build/`. The datasheet is `doc/datasheet.md`.

## Sign-off

The project needs `signoff`, the sign-off tool of this workplace (`signoff help`). The locked
limits of the specification are `signoff/cicldoripple.limits.toml` (a copy of the lock, never
edited). `signoff/cicldoripple.toml` adds the cells, benches and faults, and `signoff/ldo_cmp.toml`
and `signoff/ldo_ffwd.toml` judge the two drawn cells. `make test` ends with `signoff run` on each,
and only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that all that failed is
in `signoff/pending`, the one list of what is not met or not built yet, which CI prints. While
designing, one bench at one corner:

    signoff sim signoff/cicldoripple.toml reg --corner tt --at iload=1m --samples 0

## Layout of the tree

| path | what |
|---|---|
| `spice/` | one leaf cell a file, the top level `cicldoripple.spice` and the controller's d_cosim wrapper `ldo_ctrl.spice` |
| `rtl/` | the controller `ldo_ctrl.sv`, its clock gate, its d_cosim packing, its reference model |
| `flow/` | the controller's stock-flow script, its constraints and its mode-1 power run |
| `model/` | the real-number loop model `ldo_loop.sv` (around the controller's RTL), its per-corner parameters from block decks, the agreement, LCO-map and acquisition benches, the keeper study |
| `layout/` | the Magic scripts of `ldo_cmp` and `ldo_ffwd` |
| `benches/` | plain ngspice decks, one a bench (names fixed by the specification), and the regulator benches' step bound `latch_step.va` |
| `tools/` | the limit-cycle mode counter `lco.tcl` (the `reg` bench's post script) and the agreement measure `agree.tcl` (product code), the plots, CI's cost per bench |
| `tests/` | tests of the counter and the agreement measure (tcltest) and of the controller; `tests/cases/` the project's own inputs, `tests/faults/` the planted faults |
| `doc/datasheet.md` | the macro for its users: pins, operating range, every row's figure and source |
| `doc/design-notes.md` | each design failure: what, cause, fix |
| `doc/design_review.rst` | the design review's cases, their fixes and the tests that cover them |

Tools used: ngspice with `d_cosim` and Verilator (`vlnggen`), Icarus Verilog, Yosys and the
OpenROAD flow scripts (`$FLOW_HOME`), Magic, KLayout (for the layout pictures), OpenVAF (the benches' step bound), Tcl, Python 3
with matplotlib (plots only), `signoff`.
