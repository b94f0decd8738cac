# cicldoripple datasheet

cicldoripple is a digital LDO hard macro in IHP SG13G2 (`sg13_lv` devices) for an always-on
domain. It takes VIN of 1.08 to 1.32 V and holds VOUT at VREF (0.9 V) for loads of 0.1 to 2 mA,
clocked at 50 MHz. Once a clock, a StrongARM comparator decides whether VOUT is below VREF. Its
decision drives a feed-forward branch of two units (beta = 2) at once, and a 64-bit thermometer
shift register one cycle later, which turns on up to 64 replica-biased PMOS units of about 54 uA.
The branch and a lead zero in the 400 pF output bank hold the limit cycle to mode 1, one
comparator toggle each clock, where a plain shift-register LDO drifts into mode 3 to 5 at light
load. A mode-1 cycle supplies a whole number of units plus one and a half, so a keeper adds the
rest in sixteenths of a unit. At loads a few uA below each unit step mode 1 is not held in every
case: on the loop model with the comparator's estimated noise, 3, 3 and 1 of 72 such cases at tt,
ss_hot and ff_cold still slip in their last 64 cycles (the one such case run on transistors, at
tt, holds mode 1). VOUT's setpoint is the comparator's threshold alone, and no figure below is
trimmed.

```
 VREF ─50Ω─┬─[C_ref 40p]                  CLK ─50Ω─[ldo_clkbuf]─ ck (controller)
           │                                  EV2 ─▶ │ ─ ckc, sel (comparator: second evaluation)
           ├──────────▶[ldo_bias]─VBP (gate-on rail of every cell driver, 27 pF)
           ▼                                            ▼
       [ldo_cmp] ◀── VOUT       RST_N, INIT[6:0], FINE_INIT[4:0], KEEP ─▶[ldo_ctrl]
        │ UP, UP2 ─────────────▶ ldo_ctrl ─ EV2
        │ UP ───────────▶ [ldo_ffwd] 2 units (β = 2) ◀─ RST_N ─────────┐
        └─▶ ldo_ctrl: therm[63:0] ─▶ 64 × [ldo_unit] ─────────────────┤
                      quarter[4:0], fine[1:0] ─▶ 5 × [ldo_frac] (¼),   │
                                                 3 × [ldo_fine] (1/16) ┤
                                                                       ▼
                                  VOUT ─┬─ C_hf 40 pF ─ VSS
                                        └─ R_z 130 Ω ─ C_main 360 pF ─ VSS     [ldo_cap]
```

## Pins

| pin | direction | function |
|---|---|---|
| VIN | supply | 1.08 to 1.32 V; feeds the units, the analog blocks and the controller |
| VSS | supply | ground |
| VOUT | output | the regulated output; the comparator senses it at the macro |
| VREF | input | 0.9 V reference; it sees gate loads and the 40 pF C_ref only |
| CLK | input | 50 MHz; the comparator decides on the rising edge |
| RST_N | input | low turns every unit, keeper cell and the feed-forward branch off at once, with or without a clock; the register loads INIT and the keeper's word FINE_INIT on the two rising edges after the release, and the controller runs from the second |
| INIT[6:0] | input | units on after reset, 0 to 64 (0 in use) |
| FINE_INIT[4:0] | input | the keeper's word after reset, in sixteenths of a unit, 0 to 23 (0 in use) |
| KEEP | input | 1 turns the keeper and the comparator's second evaluations on; 0 holds the word (1 in use) |

Tie INIT and FINE_INIT to 0 and KEEP to 1 in use. The benches preset INIT and FINE_INIT from
their own operating point so that a run starts near its steady state. With KEEP = 0 the word stays
at FINE_INIT, so with FINE_INIT tied to 0 the loop has no keeper.

## Operating conditions

| item | range |
|---|---|
| VIN | 1.08 to 1.32 V (1.2 V nominal) |
| temperature | -20 to 85 C |
| VREF | 0.9 V, from a source of about 50 ohm |
| clock | 50 MHz, edges of about 100 ps, from a source of about 50 ohm |
| load | 0.1 to 2 mA steady; steps of 0.2 mA in 20 ns |

The sign-off corners are tt (tt devices, 1.2 V, 27 C, typical passives), ss_hot (ss, 1.08 V,
85 C, high resistance and capacitance) and ff_cold (ff, 1.32 V, -20 C, low resistance and
capacitance).

## Operation

In steady state UP alternates every clock. On a cycle decided UP the branch adds two units at
once and the register adds one unit on the next rising edge; on a cycle decided DOWN both go the
other way, so the array alternates between k + 2 and k + 1 units plus the keeper's cells. The
lead zero (R_z in series with C_main) makes VOUT jump with each change of current, which is what
keeps the comparator toggling every clock. On two cycles out of four the comparator decides a
second time, about 4 ns after the edge, into a latch of its own. A second decision equal to the
cycle's own warns that the cycle sits near a slip, and the keeper's word steps away from that
side. Slips step the word too, and after three slips in sixteen cycles the keeper scans the word
until mode 1 holds. A word asked above its top carries four quarter cells into the register,
where the register holds on the next cycle decided DOWN. A word asked below 0, outside a run of
equal decisions, borrows them back on the next cycle if it is decided UP with a unit on, where the
register holds instead of stepping up, so that a register one unit high with the word at 0 does
not shed its excess by slips alone.
Figure 1 shows the 1 mA cycle at tt.

![VOUT and UP at 1 mA, tt](ripple_1ma.png)

*Figure 1. The mode-1 cycle at 1 mA, tt: the last 8 cycles of the `reg` window (`make plots`,
core extracted).*

While RST_N is low, the register and the keeper's word are cleared and each branch's driver
holds its unit off, whether the clock runs or not, so VOUT starts from zero. The branch's driver
is a NAND of UP and RST_N, so a comparator latch that powers up with UP = 1 cannot turn the
branch on (`reset_branch`, core extracted, CI run of e3273e1: the branch's current in reset
stays below 1 nA at every corner).
After RST_N rises, the register climbs one unit a clock from INIT = 0 and the keeper holds off
for its first cycles. Figure 2 shows a start from rest with VIN, VREF and CLK coming on at t = 0
and RST_N released at 2 us. VOUT is 0.07 mV at the release. With a 900 ohm load it overshoots
by 92.5 mV at tt (116.9 mV at ff_cold) before it settles, because the register keeps climbing
until VOUT plus the lead reaches VREF. A lighter load overshoots more and can approach VIN, as the
2 to 0.1 mA release does. A stretch row sets a goal of 100 mV for the peak (see the open items
below).

![Start-up from rest, tt](startup.png)

*Figure 2. Start-up from rest with a 900 ohm load, tt (`startup`, `make plots`, core extracted).*

A load step from 1.0 to 1.2 mA in 20 ns (Figure 3) is taken first by the branch and the lead,
and the register then walks up one unit a clock.

![Load step 1.0 to 1.2 mA, tt](load_step.png)

*Figure 3. Load step from 1.0 to 1.2 mA in 20 ns, tt (`step`, `make plots`, core extracted).*

## Results

Every figure below comes from `signoff run` in the CI run of commit e3273e1 on a clean clone
(exit 0), worst over each corner's runs, unless the row names another run. The regulator's
configuration ended SIGNOFF OPEN on two listed items (`signoff/pending`): the model's cases a few
uA below a unit step, where mode 1 is not held in every case, and the planted fault
`unit_half_width_model`, which the agreement row no longer catches. Every other row passed. The source column says what
was simulated: "core extracted" means the comparator and the feed-forward branch from their
extracted layouts and the other analog cells from their SPICE netlists (every regulator bench
runs so), "schematic" every analog cell from its SPICE netlist, "layout" the drawn cell alone
extracted with its loads from their netlists, "model" the real-number loop model with its
parameters from that corner's block decks, and "RTL" or "routed" the controller's logic.

| row | limit | tt | ss_hot | ff_cold | source |
|---|---|---|---|---|---|
| limit-cycle mode at 0.1, 0.5, 1 and 2 mA | ≤ 1 | 1 | 1 | 1 | core extracted |
| ripple at 1 mA (mV pk-pk) | ≤ 20 (stretch ≤ 10) | 8.99 | 7.59 | 11.44 (stretch missed) | core extracted |
| mean VOUT − VREF, 4 loads × 5 mismatch samples (mV) | ±20 | −4.26 to 4.60 | −4.14 to 3.71 | −3.97 to 4.05 | core extracted |
| VOUT − VREF at 1 mA (mV) | ±20 | −0.03 | −1.13 | 0.03 | core extracted |
| ground current at 1 mA (µA) | ≤ 50 | 48.2 | — | — | core extracted |
| undershoot, 1.0 → 1.2 mA in 20 ns (mV) | ≤ 50 | 30.8 | 23.4 | 22.3 | core extracted |
| start-up after reset, from rest (µs) | ≤ 10 | 1.06 | 0.85 | 0.94 | core extracted |
| VOUT's peak above VREF after start-up with a 900 ohm load (mV) | ≤ 100 (stretch) | 92.5 | 33.4 | 116.9 (missed) | core extracted |
| peak \|VOUT − VREF\| over the last 2 µs of start-up (mV) | — | 4.9 | 5.0 | 5.2 | core extracted |
| VOUT at the release of RST_N, from rest (mV) | — | 0.07 | 0.09 | 0.06 | core extracted |
| VOUT's peak above VREF after a 2 → 0.1 mA release in 20 ns (mV) | ≤ 100 (stretch) | 286.5 (missed) | 169.2 (missed) | 409.1 (missed) | core extracted |
| the same release, back within 20 mV of VREF (µs) | ≤ 1 (stretch) | 1.64 (missed) | 1.31 (missed) | 1.99 (missed) | core extracted |
| branch current in reset, clock held, UP = 1, no load and 0.1 mA (µA) | ≤ 1 (project row) | 0.00005 | 0.0003 | 0.00003 | core extracted |
| comparator offset sigma, 30 samples (mV) | ≤ 3 | 2.01 | — | — | layout (`ldo_cmp`) |
| the same, schematic comparator (mV) | — | 1.79 | — | — | schematic (CI run of b312fed) |
| array full scale at −20 and 85 °C (mA) | ≥ 2.5 | 3.41 to 3.48 | 3.20 to 3.21 | 3.59 to 3.64 | schematic |
| feed-forward branch over one unit (beta) | 1.9 to 2.1 | 2.00 | 2.00 | 2.00 | layout (`ldo_ffwd`) |
| bias servo phase margin (deg) | ≥ 60 | 89.2 | 91.7 | 62.5 | schematic |
| ripple at 1 mA, model against transistors (mV) | ≤ 3 | 0.02 | 0.24 | 2.24 | model and core extracted |
| the model's ripple / the transistors' (mV), slips (model / transistors) | — | 8.96 / 8.98, 0 / 0 | 7.24 / 7.48, 0 / 0 | 13.82 / 11.58, 8 / 0 | model and core extracted |
| worst LCO mode, 20 µA to 2 mA | ≤ 1 (stretch) | 3.94 (missed) | 3.71 (missed) | 4.20 (missed) | model |
| acquisition: cases with a slip in the last 64 of 400 cycles, from INIT = FINE_INIT = 0 at four loads and after four load changes, 32 a corner | 0 (project row) | 0 | 0 | 0 | model |
| limit-cycle mode after a decrease from 1.1037 to 1.0911 mA, just below a unit step, over 75 cycles from 75 after it | ≤ 1 (project row) | 1 (no slip, ripple 8.68 mV) | — | — | core extracted |
| cases with a slip in the last 64 of 400 cycles at loads 1.5 to 4.5 uA below a unit step (a slow decrease across it, a start from INIT = FINE_INIT = 0, a preset one unit high with the word at 0), 72 a corner: mode 1 is not held in every case | 0 (project row) | 3 (missed) | 3 (missed) | 1 (missed) | model |
| controller bench failures | 0 | 0 | — | — | RTL |
| unknown outputs after reset | 0 | 0 | — | — | RTL |
| routing violations | 0 | 0 | — | — | routed |
| setup slack, slow Liberty, 5 % derate (ns) | ≥ 0 | 1.05 | — | — | routed |
| hold slack, fast Liberty, 5 % derate (ns) | ≥ 0 | 0.09 | — | — | routed |

The controller is routed once, by the kit's stock OpenROAD flow at 50 MHz with the slow and fast
Liberty corners and a 5 % derate (`flow`), and its slacks stand in the tt column. It takes
11,766 um2 in 912 cells (100 flops, 10 `sg13g2_lgcp_1` clock gates). UP is constrained as an
input 0.5 to 2.5 ns after CLK, the comparator's measured delay range. In every regulator bench
the controller's bridges switch the flops' clock-to-output delay (`dfrbp_1` at 23 fF: 170, 250
and 390 ps at the fast, typical and slow Liberty) after the routed clock latency to the latest
flop (370, 590 and 920 ps from the flow on d857145, and the same in the CI run), taken at
the Liberty corner of the run's VIN. From CLK to a unit's
enable that is 590, 890 and 1360 ps at ff_cold, tt and ss_hot (`ctrl_smoke`, `signoff sim` at
d857145 outside CI).

## Quiescent current

The ground current row counts the analog blocks only, as the specification defines it: 48.2 uA
at tt and 1 mA (`reg`, core extracted). The controller draws no current in those benches, because
it runs as RTL through `d_cosim`. Its own power comes from the flow: 136 uW at 50 MHz at the
typical Liberty, with the switching activity of a 200-cycle mode-1 gate-level run of the routed
netlist (flops 69 uW, logic 32 uW, clock tree 35 uW; 19 flops clocked every cycle, in the CI run
of e3273e1). That is 113 uA from 1.2 V, so the macro's whole quiescent current at tt and 1 mA is
about 161 uA. The plan allows 50 uW for the
controller, so this stays an open item (`ctrl_power` in `signoff/pending`). The register's
groups, the keeper's slow state and the reset synchroniser are clock-gated, UP reaches only the
register group at the thermometer's edge and the keeper only in a cycle where it acts, and the
clock tree is built of the smallest buffers. What is left is mostly the clock pins of the flops
that mode 1 must clock every cycle: at 2.64 uW each (OpenSTA, a `dfrbpq_1` clocked with D and Q
still) those alone come to about 50 uW.

## Minimum load

With no load, the units that are off still leak into VOUT, so VOUT creeps up until some load draws
the leakage. An off unit leaks 0.02 nA at tt, 0.11 nA at ss_hot and 1.4 nA at ff devices, 1.32 V and
85 C (`unit`, schematic, `signoff sim` runs outside CI), so the 64 units, the branch and the
keeper's cells leak about 0.1 uA at the worst. We state a minimum load of 1 uA for regulation. Mode
1 itself needs more: a mode-1 cycle supplies at least about 1.5 units (80 uA), so below that the
loop holds VOUT in a cycle of a higher mode. The model's LCO map (Figure 4) shows mode 1 from 82, 73
and 93 uA at tt, ss_hot and ff_cold, and modes of about 4 at 20 uA. The specification's range starts
at 0.1 mA.

![LCO map, model](lcomap.png)

*Figure 4. LCO mode against load on the loop model, at each corner's parameters from the block
decks, for beta = 0, 1 and 2 with the keeper on and off (`make lcomap`, model). Every run presets
INIT and the keeper's word from its load, so the keeper-off curves hold the word at that preset,
not at the 0 of a macro in use.*

## Noise

ngspice has no periodic noise analysis and its devices are silent in transient, so the figures
below are estimates, not measurements of the clocked loop. The loop holds VOUT at the
comparator's threshold, so the comparator's input-referred noise moves the cycle's position
directly. Its thermal noise is estimated at 0.29, 0.32 and 0.27 mV rms at tt, ss_hot and ff_cold
(`cmp_noise`, schematic: the input pair's gm over the first phase of an evaluation; the latch's
and the tail's noise are left out, so the whole comparator's noise is higher). `.noise` at the
DC point cannot give it, because there the latch sits balanced at the end of an evaluation. The
array's own current noise comes from `.noise` (`array_noise`, schematic, `signoff sim` runs
outside CI): 242, 110 and 270
pA/sqrt(Hz) at 1 MHz with the units of a 1 mA cycle on, which charges the 400 pF bank by 29, 29
and 40 uV rms in one 20 ns cycle, small beside the comparator's. The steady ripple of the cycle
itself (the results table) is deterministic and much larger than either.

## Layout

The comparator and the feed-forward branch are drawn with Magic scripts, DRC and LVS clean, and
judged on their extracted netlists in configurations of their own (`signoff/ldo_cmp.toml`,
`signoff/ldo_ffwd.toml`). Every regulator bench simulates both extracted too. The comparator's input pair is a common-centroid quad with dummies
(431 um2). The units, the bias servo, the bank and the controller are not drawn yet.

![ldo_cmp layout](ldo_cmp_layout.png)

*Figure 5. `ldo_cmp` (`make layout`, picture from `make layout-png`).*

![ldo_ffwd layout](ldo_ffwd_layout.png)

*Figure 6. `ldo_ffwd` (`make layout`, picture from `make layout-png`).*

## Open items

Every binding row of the specification is met on the runs above, but mode 1 a few uA below each
unit step holds in most, not all, of the model's cases. What is not met or not built
yet is listed in `signoff/pending`; for a user the items below matter most.

| item | best figure | source |
|---|---|---|
| mode 1 a few uA below each unit step | 3, 3 and 1 of 72 model cases slip in their last 64 cycles at tt, ss_hot and ff_cold, with the comparator's estimated noise | model |
| controller power | 136 uW at 50 MHz against the plan's 50 uW | routed, mode-1 activity |
| mode 1 below about 80 uA | mode 3.9 to 4.1 at 20 uA (stretch row) | model |
| VOUT after a 2 → 0.1 mA release | 287, 169 and 409 mV above VREF at tt, ss_hot and ff_cold, back within 20 mV after 1.3 to 2.0 us (`release`, goals 100 mV and 1 us; the model gives 406 mV and 1.94 us at ff_cold) | core extracted |
| start-up overshoot with a 900 ohm load | 92.5, 33.4 and 116.9 mV above VREF at tt, ss_hot and ff_cold (Figure 2; goal 100 mV); a lighter load overshoots more and can approach VIN, as the 2 → 0.1 mA release does | core extracted |
| ripple stretch goal | 11.44 mV at ff_cold against 10 mV | core extracted |
| the comparator's whole noise | input pair alone estimated, 0.27 to 0.32 mV rms | estimate |

