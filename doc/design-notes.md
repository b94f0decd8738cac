# Design notes

Each design failure met while building cicldoripple: what failed, its cause, its fix. Figures name
the run that made them (a `signoff sim` bench at a corner) and say whether they come from the
schematic, the extracted layout or the model.

## Array unit, feed-forward branch and bias servo

Figures from `signoff sim` runs of the benches `unit`, `ffwd_beta`, `stability` and `array_fs` on
the schematic.

- **The unit-current window was too narrow for mismatch.** Cause: rppd's corner spread (+/-10 %)
  and its temperature coefficient, carried straight into Iu by a replica of the same width as the
  unit, used most of the 45-64 uA window. Fix: the replica is four series stages of 0.25 um
  fingers, whose narrow-width behaviour takes back part of the spread: Iu(ff_cold)/Iu(ss_hot) =
  1.14 against 1.20 for one W/8 device (`unit` at ss_hot, tt, ff_cold: 50.0, 53.7, 56.8 uA).
- **The servo's first cut had 59 deg at ff_cold and a 57 kHz crossover at ss_hot.** Cause: a 2 Mohm
  rhigh on the first-stage output loaded that node with its own capacitance. Fix: removed; a
  short-L mirror sets the first-stage gain by r_o, and the node still swings fully for slew.
- **The bias current reached 10.05 uA in one ff_cold mismatch sample.** Cause: I_ref is highest at
  ff_cold, and the OTA bias grows with VIN. Fix: a longer R_ref (Iu centred 2 % lower) and a longer
  bias resistor; the worst of five samples is 9.74 uA.
- **The dynamic beta was 1.86-1.90.** Cause: the aux gate charge stepped the array's VBP, and a
  1 um driver settled slowly. Fix: 2 um drivers and a local RC rail for the aux drivers inside
  `ldo_ffwd` (2 kohm of rppd, 40.5 pF); 4 kohm with 20 pF lifted that rail by 2 mV. `beta_dyn`
  is now 1.93-1.94; the rest of the loss is each edge's 0.3-0.5 ns turn-on.
- **Phase margin at ff_cold fell to 59.3 deg in a mismatch sample with 60.8 pF of decap.** Cause:
  mismatch moves the r_o-set first-stage gain. Fix: 27 pF on VBP plus the zero of the aux rail;
  the worst of five samples is 65.5 deg.

## The loop model and the keeper

The model (`model/ldo_loop.sv`) integrates the output bank (C_hf, R_z, C_main) in 50 ps steps
around the controller's own RTL, with each cell's current at VOUT from the unit's own sweep up to
VIN (below), the branch at its dynamic beta, the comparator's delay, noise, and the second
evaluation's threshold. Figures in this section are from the model unless a bench is named.

- **The first cut's quarter keeper could not hold mode 1.** An earlier version of the model, built
  around the first cut's controller, gave 5 to 6 slips in 64 cycles at tt 0.1, 0.5 and 1 mA, none
  at 2 mA, and `000111` bursts at ff_cold (11 to 42 slips). The first cut's `reg` on transistors
  gave 8 slips at tt 0.5 mA (the same pattern, period 20 cycles) but none at 1 mA, so the model
  matched the kind of failure, not every count. Cause: a residual current of up to Iu/8 against a
  window that tolerates about Iu/500 at ff_cold. Fix: the position-warning keeper below.
- **Warnings on two cycles of four were too slow to catch a preset error of 3/16 Iu.** The cycle
  slipped before the word had moved, and a slip puts the cycle on the other side of the window,
  so the warnings that follow cancel those before it. Fix: a slip also steps the word toward it
  (a repeated UP asks for more current); a run of three or more equal decisions is slewing and
  does not count.
- **An escape that ignored the warnings could not hold mode 1 once it found it.** Started by the
  slips of the start-up itself, it stayed on, and the cycle drifted out again. Fix: warnings act in
  the escape too, and it ends after 8 slip-free cycles. It still breaks the light-load state where
  the register saturates at 0 and UP runs `100100`, which the warnings hold at a second balance.
- **A proportional kick (one more step of the cells for 2 to 8 cycles after a warning) made it
  worse** (4 to 40 windows of 648 slipping against 1), and so did enabling the second evaluation on
  two cycles of six or eight (32 and 85 of 648) and a finer word of 1/32 Iu over a shorter range
  (171 of 648). The keeper keeps two cycles of four and steps of 1/16 Iu.
- **The early second evaluation leaned 1.8 to 3.7 mV toward the opposite of the cycle's own
  decision** (`cmp_offset`, schematic, tt and ss_hot), which in the model left 35 of 216 windows
  slipping with the clock buffer's first timing (second evaluation at 6.1, 8.1, 4.8 ns at tt,
  ss_hot, ff_cold; 1 of 216 at the present 4.4, 6.2, 3.3 ns). Cause: OA and OB drove the latches directly, and their load followed the state the
  latches held; XA and XB, precharged only through the latch, kept part of the first decision
  for the 1.2 to 1.9 ns gap. Fix: an inverter buffer on each output and XA/XB precharge switches;
  the lean is now under 0.2 mV and the first evaluation's own hysteresis under 0.25 mV.

The runs behind the choice are `make keeper-study` (`model/keeper_study.tcl`): each corner's
Iu and dI/dVOUT from `unit`, the comparator's delay and second-evaluation threshold from
`cmp_offset`, and the clock buffer's second-evaluation time, all on the schematic. A window
counts when it holds any slip; presets are the benches' own, off by -1, 0 and +1 sixteenth, with
six noise seeds (0.25 mV rms, an estimate: ngspice's devices are silent in transient). Its fixed
parameters carry no sweep of the unit, so its cells follow Iu + gu (VREF - VOUT), which holds near
VREF where these windows lie.

`make keeper-study`, with the keeper of the acquisition fix below, printed:

```
holding (windows with a slip, of 72 a corner):
  ideal comparator, no noise: tt 0/72 ss_hot 0/72 ff_cold 0/72  (total 0/216)
  noise 0.25 mV, no pull: tt 0/72 ss_hot 0/72 ff_cold 0/72  (total 0/216)
  noise, dvos2 -0.85 mV: tt 8/72 ss_hot 0/72 ff_cold 15/72  (total 23/216)
  noise, dvos2 +0.85 mV: tt 1/72 ss_hot 3/72 ff_cold 6/72  (total 10/216)
  as measured (cmp_offset): tt 0/72 ss_hot 0/72 ff_cold 0/72  (total 0/216)
  as measured, pull 1.8 mV (no XA/XB precharge, no buffers): tt 1/72 ss_hot 0/72 ff_cold 3/72  (total 4/216)
second evaluation's phase, as measured otherwise (windows with a slip):
  tph 3500 ps: tt 0/72 ss_hot 0/72 ff_cold 0/72  (total 0/216)
  tph 4500 ps: tt 0/72 ss_hot 0/72 ff_cold 2/72  (total 2/216)
  tph 5500 ps: tt 0/72 ss_hot 0/72 ff_cold 0/72  (total 0/216)
  tph 6500 ps: tt 0/72 ss_hot 0/72 ff_cold 1/72  (total 1/216)
```

The measured comparator holds every window. A systematic difference of 0.85 mV between the two
evaluations would let 10 to 23 of 216 slip, mostly at ff_cold, where the units' output
conductance absorbs almost nothing. The same model with the keeper before the acquisition fix
printed 28 and 12 of 216 for the two differences (tt 1 and 2, ss_hot 3 and 3, ff_cold 24 and 7)
and 3 for the 1.8 mV pull, so the fix moved the -0.85 mV case from ff_cold toward tt (8 of 72
there against 1). The study's acquisition table (from a word of 0 and after load changes) is
gone: it ran with the linear cell law, and acquisition is now the project row `acquisition`
(`model_acq`, below). An earlier version of these notes said that its open cases were listed in
`signoff/pending`; they never were.

- **The model's cells never ran out of headroom** (design review R29; the model at ff_cold with
  the block decks of a `model_lco` run, four noise seeds of 0.27 mV). Each cell carried
  Iu + gu (VREF - VOUT), which with gu = 13.3 uS still gives 51 uA a unit at VOUT = VIN and
  reaches zero only at 5.2 V. After a drop from 2 to 0.1 mA the model's VOUT rose 1.31 V above
  VREF and was not back within 250 cycles, where the schematic had stopped at +407 mV. Fix: the
  model's unit deck (`model/params.tcl`) sweeps the unit's drain from 0 V to 20 mV past VIN in
  10 mV steps (at ff_cold 56.8 uA at 0.9 V, 50.6 uA at 1.1 V, 4.1 uA at 1.31 V, none at VIN),
  and the model interpolates that table for every cell, scaled by the cell's ratio and the
  branch by its dynamic beta. The table's slope at VREF is the measured dI/dVOUT, so the ripple
  near VREF does not move much: `model_agree` at tt read model 9.35 against transistors 9.07 mV
  before and 8.96 against 8.98 mV after, both with the acquisition fix below (every corner is in
  the next section). The same drop, model against transistors (`reg` with the load stepped down in 20 ns after 150
  cycles at 2 mA, comparator and branch extracted, once outside CI): peak +406.3 against
  +407.4 mV, back within 20 mV of VREF 1.943 against 1.952 us after the edge, mode 1 from 111 to
  177 cycles after it against 132, and no slip in the last 64 of 250 cycles in either.
- **A start from 0 V drove the model's VOUT negative.** Cause: the model's load was an ideal
  current at any VOUT. Fix: below VREF/2 the load falls in proportion to VOUT, as a real load
  does; at VREF it is the same current as before. A load change now takes 20 ns, as in `step`.
- **Mode 1 was not regained after some starts and load changes** (design review R22; `model_acq`'s
  32 cases a corner with 12 noise seeds in place of its 4, each corner's block parameters, N =
  400). With the keeper before this fix, 1, 1 and 6 of 96 cases slipped in their last 64 cycles
  at tt, ss_hot and ff_cold, and three of them (ss_hot after the drop from 2 to 0.1 mA, ff_cold
  from 0 at 0.5 and at 1 mA) sat in `1100` for good. The study's three ss_hot drops had ended in
  the same state (`0110`, word 1). Cause: a mode-2 pattern of period four runs in phase with the
  second evaluations, which come on two neighbouring cycles of four. When those fall on its second
  UP and first DOWN cycle, the DOWN cycle warns (VOUT is still above VREF early in it) and steps
  the word down once a period, which undoes the escape's one step up every four cycles, so the
  escape never ends. Outside the escape the pattern's two slips step the word up and down again.
  The light-load `100100` state, the first suspect, did not appear in the last 100 cycles of any
  case. Fix (`rtl/ldo_ctrl.sv`): in the escape a warning counts only when the two decisions
  before it differ, and a slip two cycles after a repeat (the second of `0011`, or the first
  after a run) does not step the word, since it is the cycle coming back. With it 0, 0 and 4 of
  96 cases slip. The four at ff_cold (from 0 at 0.1 mA twice, from 0 at 1 mA, 1.0 to 1.2 mA)
  had found mode 1 and slipped once or twice much later, which is the keeper's holding under
  noise there (the next entry), not a stuck state. Tried and not kept: the warning rule alone in
  the escape (2, 1 and 7 of 96), the warning rule everywhere (0, 9 and 1: after a step from 0.1
  to 2 mA at ss_hot the slip pairs then held the word four sixteenths high) and both rules with
  the warning rule everywhere (0, 1 and 6). `model_acq` with its four seeds: 0 cases at every
  corner, mode 1 at most 179, 208 and 313 cycles after the release or the change at tt, ss_hot
  and ff_cold, in 54 to 70 s of one core a corner, most of it the block decks. The new
  flag (the decision two cycles back repeated) sits in the keeper's gated slow state, so the
  flow (`make flow` on this machine) still clocks 19 flops a cycle: 138 uW against 136, setup
  slack 0.90 ns, hold 0.08 ns, no routing violation.
- **At ff_cold and light load the keeper hunts about its balance.** From the benches' preset,
  eight seeds of 850 cycles a load, the keeper with the fix slipped 7 times at tt, 0.1 mA, once
  at ss_hot, 0.1 mA, and 20, 8 and 1 times at ff_cold, 0.1, 0.5 and 1 mA. Before the fix the
  same runs slipped 7, 1 and 24, 136 and 4 times, with 11 at tt, 0.5 mA and 100 at tt, 2 mA,
  since a slip could grow into a burst of `0011` or `000111` that lasted up to 220 cycles.
  At ff_cold, 0.1 mA the mode-1 cycle needs a word between 4 and 5, the noise moves the warnings,
  and the word swings from 3 to 7 and back over 30 to 40 cycles. A slip comes about once in 300
  cycles, so a 64-cycle window there holds one about one time in five. `model_acq`'s four seeds
  happen to miss it; twelve do not. Open (`noise_estimate`).
- **Mode 1 was lost for good a few uA below each unit step** (`unit_edge` at tt, core extracted,
  and `model_acq`'s 72 unit_edge cases a corner, `signoff sim` on 68413ef). After a decrease from
  1.1037 to 1.0911 mA at tt with the register preset at 19 and the word at 1, the register stayed
  at 19 with the word at 0 to 2, and the loop slipped 8 times in 75 cycles (lco_mode 1.121,
  ripple 16.4 mV). On the model 40, 29 and 15 of 72 cases slipped at tt, ss_hot and ff_cold, at
  loads 1.5 to 4.5 uA below (k + 1/2 + beta/2) Iu for k = 1, 10, 19 and 33: a decrease over 2 us
  from a quarter unit above, a start from INIT = FINE_INIT = 0, and a preset of register k with
  the word at 0. Cause: the word stopped at 0. With the register one unit high the excess was shed
  by slips alone, a request for less current was clamped at 0, a slip pair's second slip does not
  step the word, and 2 to 6 slips in 50 cycles never start the escape. `reg`, `mean` and `step`
  preset a word inside its range, and `model_acq`'s loads missed these windows. Fix
  (`rtl/ldo_ctrl.sv`): a word asked below 0 outside a run asks a borrow for the next cycle, and if
  that cycle is decided UP with a unit on, the register holds and the word gains 16 sixteenths.
  Three attempts on the model (model_acq's 32 cases with 12 seeds, and the 72 unit_edge cases
  with the corners' noise):
  a plain borrow, held until the next UP cycle, cleared every unit_edge trap but let 26 and 7 of
  96 acquisition cases slip at ff_cold and ss_hot, since at 0.1 mA the register sits at 0 and 1,
  where a hold on the UP cycle takes only half a unit. Held with a unit on, acquisition was as
  before at every corner and unit_edge read 2, 3 and 2 of 72, but without noise the 0.1 to 2 mA
  step at ff_cold slipped (a borrow at the end of the overshoot's run). Asked only outside a run
  and taken on the next cycle only (kept), acquisition is as before also without noise and
  unit_edge reads 3, 3 and 1 of 72. In the CI runs of 0a9b899 and e3273e1 `unit_edge` reads
  lco_mode 1 with no slip (ripple 8.68 mV, word 15), the model's cases 3, 3 and 1 of 72, and every
  other transistor figure is as in the CI run of 6cc2da5, so the borrow acted in no other bench. None of the cases left ends with the register
  one unit high and the word at 0. They slip one to eight times in their last 64 cycles while the
  keeper hunts about its balance (tt, ff_cold), or at ss_hot while the word sits a few sixteenths
  high, which the output conductance absorbs (about 1 mV on VOUT, too little to warn), so only
  noise slips move it. Open (`unit_edge_model`). A borrow from any word below 4 also cleared the
  trap and read 2, 4 and 2. The borrow's flop sits in the keeper's gated slow state, so the flow
  still clocks 19 flops a cycle (`make flow` on 017532f: 137 uW, 909 cells).
- **A 10 ps shift of the clock bridge moved two model rows at ff_cold** (CI run of d91f1ba, the
  bridges at that flow's routed latency of 380, 600 and 930 ps in place of 370, 590 and 920 ps).
  The comparator deck's kickback table moved a little, and the model's agreement run at ff_cold,
  1 mA, which slips without noise there, went from 8 slips to 5: `ripple_diff_mv` read 3.61 mV
  against the row's 3 (2.24 before). One acquisition case at ff_cold (2 to 0.1 mA, seed 2)
  slipped once in its last 64 cycles, and does so with the controller before the borrow on the
  same parameters. Cause: at ff_cold both figures rest on trajectories that a small change
  reorders, the model's own slips at 1 mA and the noise slips of a keeper hunting about its
  balance (`noise_estimate`). The bridges keep 370, 590 and 920 ps, since 10 ps lies within the
  spread of the flow's runs (360 to 380 ps at the fast corner). Not mended.

## The model's parameters and its agreement

`model_agree` measures the model's parameters at the corner it runs at with four short block
decks (`model/params.tcl`: the unit, the branch while UP toggles, the comparator with its clock
buffer, the controller and a few units, and the bank), runs the model at 1 mA, runs the whole
regulator on transistors at 1 mA itself, and compares the two ripples over their slip-free mode-1
stretches (`tools/agree.tcl`). Both runs settle 48 cycles and measure 64: in one 214-cycle
transistor run a corner, windows starting anywhere from 32 to 150 cycles kept the ripple within
0.7 mV of the window from 150, and windows from 16 to 24 cycles still held the start at tt.

- **ff_cold missed the 3 mV agreement at first** (model 9.19 mV, transistors 12.70 mV, windows
  after 150 cycles, schematic block parameters). Cause: the comparator's input pair draws about
  82 to 99 fC from VOUT at each rising edge (about 2.2 mV on C_hf) and returns it at the falling
  edge, and the model had no such term. Fix: the comparator deck measures the charge its VFB pin
  draws in each 0.25 ns bin of the cycle, by decision and by second evaluation, and the model
  draws it from VOUT and the same from the VREF pin's C_ref behind 50 ohm, comparing the two
  pins. With the kick on VOUT alone the difference was 2.9, 1.35 and 0.26 mV at ff_cold, tt and
  ss_hot; on both pins 2.0, 1.3 and 0.2 mV after 150 cycles and 0.24, 0.92 and 0.09 mV after 48.
  The VREF pin is assumed to draw what the VFB pin draws; that is not measured.
- **The model's comparator delay was stale** (540 ps; the keeper study's 0.71, 1.17 and 0.47 ns)
  against the measured 0.96, 1.67 and 0.62 ns of the comparator with the 1.2 um tail. The
  register therefore switches 0.4 to 1.6 ns before the branch. The model now takes the measured
  delays; `model/keeper_study.tcl` keeps the values it was recorded with, and `make
  keeper-study` prints the tables above unchanged.
- **The first `model_agree` runs printed no figure.** Cause: ngspice names the trace's column
  `v(xdut.up)`, and `exec` dropped the last newline of the measure's output, so the difference
  ran into the next figure. Fix: `v(x)` is read as `x` in every table, and each figure is printed
  on its own line.
- **The half-width unit fault moves the agreement only at ff_cold** (patched copy, schematic):
  model 15.01 mV against transistors 18.26 mV (3.25 mV, missed); at tt 12.98 against 11.67 mV
  (1.31 mV, met); ss_hot was not run. The catch is 0.25 mV past the limit, and ff_cold windows
  move by up to about 2 mV with the keeper's phase, so it is thin.

- **The agreement at ff_cold fell to 2.24 mV with the cells' table and the acquisition fix**
  (`model_agree` at the three corners, `signoff sim` outside CI: 0.02, 0.24 and 2.24 mV at tt,
  ss_hot and ff_cold, against 0.37, 0.55 and 1.42 mV in the CI run of 4fcfde2). At ff_cold the
  model slipped 8 times in its window (13.82 mV over 43 slip-free cycles, the transistors 11.58 mV
  with none). Cause: at ff_cold, 1 mA the model's trajectory from the transistors' preset is
  chaotic: with the linear law and either keeper, Iu moved by -0.01 to +0.02 uA gives 10.3 to
  17.8 mV, and the table's own Iu differs from the operating point's by 0.003 uA. Not mended: the
  row holds, with 0.76 mV to spare.
- **The half-width unit's model fault is no longer caught** (`signoff run` in the CI runs of
  e521c29 and 6cc2da5). Under the patch `model_agree` read 1.82, 0.65 and 2.55 mV at tt, ss_hot
  and ff_cold in the later run (model 13.59, 8.61, 17.11 mV against transistors 11.77, 9.26,
  14.56), under the 3 mV that would fail the row, where the CI run of 4fcfde2 read 6.23 mV at
  ff_cold. Cause: the model takes the patched unit's current from its own block deck, so the
  fault moves both sides together, and the disagreement that used to catch it is gone since the
  work between those runs (the flops' delays on the bridges, the branch's reset, the controller's
  rework, the cells' table); which change closed it was not run apart. Not mended: the fault stays
  in as a listed miss in `signoff/pending`; its twin `unit_half_width` is still caught by
  `array_fullscale`.

`make lcomap` runs the model from 20 uA to 2 mA (40 loads, 250 cycles to settle and 64 measured)
with each corner's parameters from a `model_lco` run. With beta = 2 and the keeper on, mode 1
holds from 82, 73 and 93 uA up at tt, ss_hot and ff_cold; below that no mode-1 cycle can supply
the load, and the mode rises to 3.9 to 4.1 at 20 uA. With the keeper off, mode 1 holds only from
340, 132 and 1579 uA (a slip or two in a window below). With beta = 1 the mode is 2.4 to 3.9 and
with beta = 0 it is 3.3 to 8.8 over the whole range (the map's table, `build/lcomap/lcomap.txt`).

## Second evaluation: clock buffer and ground current

- **The first clock buffer with three RC stages drew 28 uA** (against 4 uA before). Cause: each
  stage's 96 fF cmim charged every cycle, and the inverters after the slow RC edges conducted
  through. Fix: the comparator clock is CLK with a short precharge gap on enabled cycles (two RC
  stages, not three), 10 fF stages with long rppd, narrow long-channel inverters, and the chain
  clocked only on enabled cycles (CLK AND EV2): 8.2 uA at tt with two cycles of four enabled.
  Gating the chain also cut the transient's time points per cycle.
- **The whole regulator drew 53.3 uA at tt, 1 mA** (`reg`, schematic) with the second evaluations,
  against the 50 uA row. Fix: the bias replica at 1/16 of a unit with R_ref twice as long
  (4.8 uA from 8.1 uA; `stability` nominal at ff_cold now 62.4 deg), and input devices of
  8.4 um2 in place of 12 um2 (3.6 uA less), since taken back for the offset (below).

## Controller

Figures from `make logic-test` and `make logic-reset`.

- **The d_cosim library for a 67-bit output port did not compile, and ngspice still exited 0.**
  Cause: vlnggen's shim tests bits as `port & (1 << i)` on an int and cannot read Verilator's
  wide-port declaration. Fix: three output ports of 23, 22 and 22 bits; `make rtl` checks that the
  library exists and that the ports stand in Verilator's header in the order the instance assumes.
- **vlnggen wrote a hidden `.so` file.** Cause: it names its output after the first source ending
  in `.v`. Fix: the wrapper is passed through a link named `ldo_ctrl_cosim.v`.
- **The d_cosim port order is not the declaration order.** Cause: Verilator's header groups ports
  by storage size before declaration order. Fix: all output ports in one size class, and the
  header check above.
- **Resetting the keeper's run length to 3 needed set flops,** which `sg13g2_stdcell` lacks
  (mapping gave latches). Fix: the run length is two flags that both reset to 0.
- **The Icarus reset test missed an unknown hold-off counter.** Cause: an `if (enable)` with an
  unknown enable keeps the old value in a four-state simulator. Fix: the register and keeper
  updates are written with `?:`, so unknowns reach the outputs.

The entries below are from the stock flow (`make flow`, `flow/flow.tcl`) and from gate-level
runs of its netlist, all on this machine.

- **The first clock-gated register did not build under Verilator's `-Wall`.** Cause: one vector
  driven from eight differently clocked blocks, a latch written with `<=` and a declaration
  initialiser. Fix: one variable a group, a blocking latch and an `initial` block.
- **The loop model's trace moved once the register was gated** (five model runs against the
  ungated RTL). Cause: the model's clock rises at time 0 with no low phase, so the gate's latch
  never opened and the register missed its reset load. Fix: the simulation latch starts open;
  the five traces are identical again.
- **The first flow missed setup by 0.01 ns at the fast corner.** Cause: KEEP had half a period
  of input delay and reaches a falling-edge flop. Fix: a quarter period for the static inputs.
- **The first power figure (652 uW) had activity on 89 pins only.** Cause: OpenSTA's `read_vcd`
  annotates cell pins, not nets. Fix: the activity run dumps two levels, so all 2,880 pins get
  their activity; the flow fails if any pin has none.
- **Icarus could not read OpenSTA's SDF** (3,360 errors). Cause: escaped names with dots or
  brackets, and no typical value in the triples. Fix: plain names, `write_sdf -include_typ`, and
  any SDF error fails the run.
- **The planted logic fault was not caught in the first CI run of it** (commit 6039115): the
  logic bench exited non-zero on 4657 failures, and signoff counts a bench that stops as no
  catch. Fix: signoff's bench (`make logic-bench`) prints `failures = N` and exits 0 whenever
  both programs ran, leaving N to the row; it still fails when either cannot run or prints no
  figure. On a patched copy it printed 4657 failures and exited 0.
- **The routed controller draws 405 uW at 50 MHz, eight times the plan's 50 uW** (`flow`,
  typical Liberty, mode-1 gate-level run of 200 cycles). Flops 157 uW, combinational logic
  128 uW, clock tree 121 uW (40 `buf_8` cells). Cause: 44 flops are clocked every cycle (the
  keeper's 27, the capture and the synchroniser before the register's one group of 8), the tree
  is built of large buffers, and the keeper's arithmetic toggles with UP every cycle. Not mended
  here: the keeper's slow state is to be gated (design review R30); listed in
  `signoff/pending`.
- **With the keeper's slow state gated the controller still draws 330 uW** (`flow` in the CI run
  of 4b4cb28, the same activity run). The word, the hold-off, slip and escape counters and the
  carry (21 flops) sit behind their own `sg13g2_lgcp_1`, open in reset and in a cycle where any of
  them changes; the bench against the reference model still reads 0 failures over 7,026 cycles.
  Flops clocked a cycle fell from 44 to 23 and the power from 405 to 330 uW (flops 95, logic 130,
  clock tree 104 uW), 275 uA from 1.2 V. What is left is the every-cycle part: the falling-edge
  capture, the synchroniser, the slip window's counter and last decisions, one group of the
  register, the arithmetic that follows UP, and the tree. Still 6.6 times the plan's 50 uW
  (`ctrl_power`).
- **A third attempt brought the controller to 136 uW, still 2.7 times the plan's 50 uW** (`flow`
  on this machine at commit ec75286, the same mode-1 run and reading; 133 uW with the
  asynchronous reset in the CI run of e521c29 and 138 uW with the acquisition fix's flop in that
  of 6cc2da5). Per
  instance, the 330 uW went to the tree's 41 `buf_8` cells (83 uW), the 23 flops clocked a cycle
  (86 uW), and UP's toggle each cycle through 16 placement buffers (28 uW) into 111 loads, the
  register's next-state muxes and the keeper's arithmetic. Fix: UP reaches only the register
  groups at the thermometer's edge and the keeper only in a cycle where it acts, the slip test
  reads two repeat flags taken on CLK falling, which hold still in mode 1, the second decision
  and its flag became one warning flop, and the synchroniser got its own gate. The flow builds
  the tree of `buf_1` and `buf_2` without delay buffers or dummy loads and synthesises for area.
  The buffer list alone gave 285 uW, the RTL alone 205, both 166, the rest 136. A denser
  placement (185 uW) was not kept. Now 19 flops are clocked a cycle (69 uW), with clock buffers
  18, gates 14 and logic 18 uW, setup 0.98 ns and hold 0.09 ns. The bench reads 0 failures and
  the reset test 0 unknown outputs. The floor is the flops' clock. OpenSTA reads 2.64 uW for a
  `dfrbpq_1` clocked with D and Q still, so the 19 flops that mode 1 must clock cost 50 uW
  alone (`ctrl_power`).

## Benches

- **The first `reg` runs kept the deck's default INIT.** Cause: after `reset`, the vectors computed
  from the operating point stay behind in the operating point's plot, so `alterparam` got an empty
  value. Fix: the results are kept as control-language variables (`set`); a run at tt, 1 mA, that
  printed `v(xdut.t16)` 45 ns into the transient showed INIT = 17 loaded.

- **The first cut's `reg` took 7 to 18 minutes a run** (2.6 to 6.6 s a simulated cycle, the
  machine loaded). Fix: KLU and ngspice's default tolerances with gear, and a 1 ns step cap in
  place of 20-50 ps. At tt, 0.5 and 1 mA, the first cut's circuit gave the same 64 decisions,
  ripple within 0.03 mV and mean within 0.03 mV of the old settings, in 204 s and 196 s against
  642 s and 1092 s (runs side by side, so the factors are rough). A larger `chgtol` was 1.8 times
  faster again but moved the slips by a cycle, and 1e-13 later stopped with "timestep too small"
  on the new circuit: not kept.
- **The regulator with the second evaluations costs 2.6 s a cycle at tt** (`mean`, 96 cycles,
  258 s), 260 time points a cycle against 148 before: the comparator clock's gap and the delay
  chain's edges. The `mean` bench judges 16 cycles after 24 (the model puts such a mean within
  3 mV of a 64-cycle one, against the 20 mV row; without second evaluations it moved up to
  2.9 mV, so they stay on).
- **`reg` at ff_cold, 2 mA slipped 5 times in its window after 96 cycles of settle** (the first
  whole CI run of this keeper, schematic), where the model had no window slipping at 96. Cause:
  the start's own slips moved the word from its preset 12 down to 5, and it was still climbing
  back through the window's first 20 cycles. Fix: 150 cycles of settle, with which all twelve
  `reg` runs held mode 1 (a run outside CI, schematic).
- **The whole sign-off took 606.7 core-minutes** (4940 s on 8 cores, the CI run of commit
  72e6f1c) against the budget of 200. Profile of one `reg` run (tt, 1 mA, 72 cycles, schematic):
  92 % of the time in device evaluation (about 300 PSP instances, 3.6 Newton iterations on each of
  330 time points a cycle, 29 % of the points rejected), little in the solver, so the only levers
  are the number of points and iterations and the number of cycles. Tried and not kept: reltol
  2e-3 with gear, 1.3 times faster, at tt 1 and 0.5 mA the same 64 alternating decisions, keeper
  steps and word (ripple within 0.01 mV at 1 mA, 0.45 mV lower at 0.5 mA), but in the next CI run
  it stopped with "timestep too small" in `mean` (ss_hot, 0.1 mA, sample 4) and `startup`
  (ss_hot); trapezoidal integration at reltol 2e-3, 1.7 times faster and within 0.01 mV at tt,
  stopped the same way at ff_cold, 0.1 mA, with and without xmu = 0.4. The default tolerances
  stay. Kept: `cmp_offset` ramps
  +/-12 mV at 0.8 mV a clock in place of +/-15 mV at 0.4 mV: 1.4 us in place of 3.2 us, 22 core-
  minutes for 30 extracted samples in place of 47.
- **A `reg` run at ss_hot, 1 mA stopped with "timestep too small"** 2.6 us in, 7.4 ns into a
  cycle, during the comparator's second evaluation (the CI run of the 1.2 um tail; `step` at
  ss_hot, on the same trajectory, stopped at the same instant). The old comparator never did in
  about 100 runs. With `rshunt=1e12` that deck ran on, but in the next CI run `mean` at tt, 2 mA,
  sample 2 stopped the same way 265 ns in, again 1 ns into a second evaluation. Fix: gmin 1e-11
  (10 pA a volt across each junction) in every configuration's simulator options: both decks ran
  on (as they did with rshunt 1e9). The cause inside the comparator is not found: still open.
- **What stops the integrator** (scratch runs of `reg` at the three corners and four loads,
  schematic, each on a scratch configuration; 12 runs each). "Cause unrecorded" is ngspice's
  answer when no node fails the convergence test by a number: with `ngdebug` set at a pause just
  before a stop, the stop printed a NaN solution ("node vref is nan", the first node in its
  order), and the step then fell to 1.25e-21 s without one converged point. With looser step
  control the stops come often: chgtol 1e-13 (1.8 times faster) stopped 5 runs of 12, XSPICE's
  truncation tolerance raised from the 1 that any A device imposes to ngspice's default 7 (`set
  xtrtol=7`, 2.15 times faster; at tt, 1 mA the same 45 decisions, ripple within 0.02 mV, mean
  within 0.23 mV over 32 cycles) 5 of 12, the same with rshunt 1e9 7 of 12. At each, one thing
  changed in a scratch copy did not stop it: PSP's induced-gate-noise switch off in a copy of the
  kit's cards (swign 0: 5 of 12), a 0.4/0.6 VIN band on the controller's input bridges (7 of 12),
  ideal resistors in the clock buffer's delay stages (4 of 12), its 0.15 um devices at 0.3 um
  (2 of 12). The stops fall from 1.2 to 11.3 ns into a cycle, most in cycles with a second
  evaluation (the entry below traces one to its start). PSP103 reads no gmin (only the
  kit's resistor model does), so gmin 1e-11 acts by moving the trajectory, not on a junction.
  At ngspice's default step control `reg`, `mean` and `step` ran without a stop in the last two
  CI runs (78 regulator runs each); it stays, and the budget is sought in cycles and devices.
- **Why the integrator stops: a diverging Newton attempt in the comparator's regeneration**
  (`reg` at tt, 2 mA with `set xtrtol=7`, which stops 0.48 us in, 33 s of one core; scratch runs
  with a debugging wrapper around the kit's OSDI models that prints each evaluation's terminal
  voltages and any non-finite result; the wrapper is not part of the project). The last accepted
  point lies 0.886 ns after a clock edge; the next attempt, a 149 ps step across the regeneration
  of the StrongARM latch, does not converge: in its first iteration OA and OB jump to +6.8 and
  -8.3 V, later to +/-210 V and -16 kV, and after 100 iterations (ngspice raises any `itl4` below
  100 to 100, so `itl4` 4 or 6 changed nothing) an iterate of 6.7 MV on the keeper cells' gate
  nodes makes PSP return a non-finite current. ngspice then cuts the step by 8 and starts the next
  attempt from that last iterate, not from the last accepted point (no predictor; OSDI models read
  the previous iterate, where the built-in ones extrapolate their own states), so every retry is
  NaN from its first iteration, down to 1.25e-21 s. PSP103 through OSDI limits no junction or gate
  voltage between iterations, which the built-in SPICE models do. The same kind of attempt, +/-30 V
  in the latch at 103 ns, converged on a smaller step. Not the solver: with Sparse in place of KLU,
  at xtrtol 7, the 12 runs stopped 5 times (all four at ss_hot, ff_cold at 0.5 mA); at tt, 2 mA
  that run took 5.6 min, where KLU and Sparse at the default step control took 8.6 and 9.2.
  XSPICE's truncation tolerance of 1 keeps the steps across each regeneration short enough; it
  stays, so the per-cycle speed-up the budget assumes is out of reach with these tools and this
  comparator until such steps are kept short in some other way. Tried: breakpoints every 0.1 ns
  from 0.2 to 2.6 ns after each rising edge (a bench PWL source into a resistor), with xtrtol 7,
  to shorten the steps across the first evaluation alone: the tt, 2 mA deck ran through (5.3 min
  against 8.6), but 3 of the 12 runs stopped, 5.0 and 7.6 ns into a cycle (second evaluations)
  and 11.3 ns (the UP latch after the falling edge, an iterate putting UPB at +697 V). Attempts
  diverge wherever a latch flips, so such windows would cover most of the cycle.
- **`reg` at ss_hot, 2 mA with both cells extracted stopped in the StrongARM's regeneration; a
  step bound while a latch decides mends it** (`signoff sim` of that run at ngspice's default step
  control, with a debugging shim around the kit's `psp103.osdi` that printed the terminal voltages
  each PSP evaluation read; the shim is not part of the project). The last accepted point lies at
  2.00125 us, 1.25 ns after a clock edge, in the first evaluation. OA and OB were at 0.58 V, 6 mV
  apart, falling together at about 0.4 V/ns, and the step had doubled from 45 to 90 to 181 ps,
  because the truncation error of a smoothly moving common mode hides a difference of a few
  millivolts. The next attempt, 239 ps, spans the regeneration. Its second iterate still lay near
  the latch (OA 0.50 V, OB 0.54 V, XA 0.17 V), the third put OA at -5.1 kV, OB at +4.5 kV and XA at
  +428 V, and the seventh was NaN, from which every retry (30 ps and down) started. Over a step
  longer than the latch's regeneration time constant C/gm the differential mode of the Newton
  matrix (C/h less the pair's gm) passes through zero, so an update is unbounded, and PSP through
  OSDI limits no device voltage between iterations as SPICE's own models do. Under XSPICE's looser
  truncation tolerance (xtrtol 7) with a bound on the latches' outputs alone, `reg` at ff_cold,
  0.1 mA stopped at the select edge 2.2 ns after the clock edge, where the UP2 latch starts to
  follow SEL before either output moves. Fix: the regulator benches carry a bench element
  (`benches/latch_step.va`, Verilog-A through OpenVAF, drawing no current) that bounds the next
  step to 50 ps while the StrongARM, the UP or the UP2 latch is undecided, and while the
  comparator's clock, select, the delay chain's sharp nodes or the latches' set and reset inputs
  lie inside the rails' band. A first version (25 ps, outputs only) ran the stopping run through.
  With the bound, XSPICE's tolerance goes back to ngspice's default 7. `reg` at tt, 1 mA, both
  cells extracted, read ripple 9.138 mV, mean +0.389 mV, ground current 47.97 uA and 32 keeper
  steps, against 9.129, +0.393, 48.08 and 32 at tolerance 1 with the bound and 9.134, +0.411, 47.89
  and 32 without it (the 64-cycle ripple over seven windows starting 90 to 150 cycles in spans
  9.13-9.23 mV at tolerance 1), in 219 s against 338 s. With the outputs' bound alone, tolerance 7
  read 10.56 mV, 26 keeper steps and 75 uV of VBP drift: the edges need it too. All twelve `reg`
  runs (three corners, four loads, both cells extracted, tolerance 7 with the bound) held mode 1
  without a slip and without a stop, ripple 9.14 / 7.67 / 12.51 mV at 1 mA, 47 core-minutes in
  all. The `cmp_offset` deck at a 1 ns step cap (no A device, so at tolerance 7) stopped 5 of 12
  samples at tt, and none of 12 with only the latches' outputs bounded (25 or 50 ps). In the whole CI run of 4fcfde2 (clean clone, 8 cores)
  none of the 84 regulator runs stopped, and CI took 208.2 core-minutes against 343.4 in the run
  of ecded27: reg 49.7 against 98.1, mean 41.9 against 88.5, startup 32.7 against 57.4, step 10.6
  against 19.1. The budget of 200 is still missed (`ci_time`): the next two CI runs of the same
  decks (7c21754, 4b4cb28) took 242.2 and 239.1 core-minutes, reg alone 49.7 to 62.0, so a run
  here varies by about 15 %.
- **`cmp_offset` at a 200 ps step cap with the bound was slower, not faster** (`signoff sim` on
  `ldo_cmp`, 30 extracted samples at tt, after the CI run of 4fcfde2). The 30 offsets moved by
  under 0.002 mV but for one sample whose ramp flipped a clock earlier (0.84 against 0.46 mV, the
  ramp's 0.4 mV step), sigma 2.004 against 2.012 mV, but the runs took 1556 core-seconds against
  1305 at the 50 ps cap: in phase 2 the clock buffer's delay chain runs every cycle, and the bound
  holds each of its edges. Not kept: the deck stays at 50 ps without the bound.
- **Fewer simulated cycles and devices for the CI budget** (`signoff sim`, tt, schematic, each
  against the CI run of 0600e01): the four probe cells of `reg`, `mean` and `step` now exist only in
  the operating point (`.if`), 9 % faster, `reg` at 1 mA ripple 9.2304 against 9.2321 mV, mean
  0.1746 against 0.173 mV, ground current 47.242 against 47.239 uA; `mean` settles 16 cycles, not 24
  (the loop model puts its mean within 1.9 mV of 150 + 64 cycles over the corners, loads, +/-2 mV of
  offset and a preset 1 code off; 24 gave 1.5 mV; the 20 tt runs read -2.0 to +2.0 mV); `ffwd_beta`,
  with no comparator, caps its step at 1 ns, not 100 ps (4.8 times faster; figures within 0.004 at
  the three corners, the extracted branch too). Tried and not kept: `startup` paused 5 us after the
  release and ended there when VOUT had held the band for the 2 us before (settle 0.924 us, the
  same; 350 cycles, not 600), but a departure from the band between 5 and 10 us would then pass, the
  case the bench's last-2-us test was made for (second review, case 5); `cmp_offset` at a 200 ps cap
  (1.6 times faster, offsets within 0.005 mV at tt) stopped with "timestep too small" with both
  drawn cells extracted; `step` after 80 cycles of settle in place of 130 read the same undershoot
  (30.5 mV) but its keeper word wrapped from 19 to 2 after the step, where 130 cycles leave 20 ->
  21, so the bench's state was no longer the settled one; two second evaluations in eight cycles in
  place of four (half the extra points) let 9 of 216 model windows slip against 0 (`keeper_study.tcl
  hold`, EV_PERIOD 8). The CI run of 395db10 (these cuts) took 278.3 core-minutes against 385.8: reg
  84, mean 73, startup 55, cmp_offset 20 and 25 (ldo_cmp), step 19, the rest 5; the budget of 200 is
  still missed.
- **`cmp_offset` ramps +/-10 mV in place of +/-12 mV** (the same 0.8 mV a clock; 1.18 us in place
  of 1.38 us, 14 % fewer cycles): the 30 samples at tt read 1.79 mV of sigma with the schematic
  comparator and 2.01 mV extracted (`signoff sim`, both configurations), against 1.81 and 2.03 in
  the CI run of 1263f06. The largest offset of those extracted samples was 5.6 mV; +/-10 mV is 3.3
  sigma at the 3 mV limit, and a sample past it gives no threshold, so the row fails rather than
  passes.
- **Crossing corners, once, outside CI** (schematic, nominal; `signoff sim` on a scratch
  configuration with the locked rows and four corners: ss_cold ss 1.08 V -20 C wcs passives,
  ff_hot_low ff 1.08 V 85 C bcs, ff_wcs ff 1.32 V -20 C wcs, ss_bcs ss 1.08 V 85 C bcs; `unit`,
  `array_fs`, `ffwd_beta`, `stability`, `cmp_offset`, and `reg` at 0.1 and 1 mA at the default
  reltol). Every row met. The unit current spans 46.6 uA (ff_wcs) to 60.4 uA (ss_bcs), wider
  than the sign-off corners' 50.0-56.8 uA, since devices and passives pull it opposite ways; full
  scale is lowest at ff_wcs (2.93 mA at 85 C), phase margin there 68.0 deg (ff_cold's 62.4 stays
  the worst); the comparator is slowest at ss_cold (1.73 ns). All eight `reg` runs held mode 1
  without a slip, ripple 8.1-9.2 mV at 1 mA, mean within 2.5 mV. Mended later by the keeper's
  carry (two entries below): at 1 mA at ff_hot_low and ss_bcs the keeper's word climbed from the bench's preset (19, 17) to its top
  (23) and stayed there, the mean 2.4 and 2.0 mV low. The preset undershoots at 1.08 V, likely
  because VBP rises 3-7 mV while UP toggles (`ffwd_beta`'s iu_dyn_ratio 0.98), which the preset
  corrects only for the branch; at such loads the keeper has no range left above.
- **At the crossing ff_wcs the regulator slips at 2 mA** (`reg` at 0.5 and 2 mA at the four
  crossings, schematic, once, outside CI, a scratch configuration with those corners). All met
  lco_mode but ff_wcs at 2 mA: 11 slips in the window (lco_mode 1.21, ripple 16.6 mV), the keeper
  word climbing from the preset 7 to 21; with 400 cycles of settle, 12 slips and word 22 of 23. Iu
  there is the lowest of all (46.6 uA), and the word's climb (15 sixteenths) says the loop needs
  about 0.9 Iu more than the preset gives, so in effect the register code is one unit low, and the
  keeper climbs toward its top instead of letting the slips move the register: the same lack of
  range above as at 1 mA at the 1.08 V crossings (the entry above), here at 1.32 V. Mended by the
  keeper's carry (the next entry).
- **At the crossing ff_wcs the keeper ran out of range above; a carry into the register mends
  it** (`reg` at ff_wcs, 2 mA, schematic, outside CI, with UP2 and EV2 traced; the loop model).
  Counting warnings (a second decision equal to the cycle's own) showed no bias of the early
  evaluation where the word lies inside its range: at tt and ff_cold, 2 mA, 17/17 and 11/12
  warnings in UP/DOWN cycles over the window; at ff_wcs 28 against 19 in the settle while the
  word climbed from 7 to 23, and there it stuck. With the bench's register preset one unit higher
  (42 in place of 41) the same run held mode 1 without a slip (word 9, ripple 10.7 mV): above
  register 41 the loop needed more than the word's 1.44 units reach, and the register moves only
  by slips, which came in pairs (`1100`) and cancelled. At ff_cold, 2 mA the
  same climb (12 to 22) ended in the escape's wrap to 1, after which the word settled at 12 to 15
  (the slowest settle of `reg`'s runs). Fix: outside the escape a word asked above 23 carries
  16 sixteenths (four quarter cells) into the register on the next cycle decided DOWN, where the
  register holds instead of stepping down, so the current stays within a cell ratio (0.248-0.253
  a quarter) of where it was. Then ff_wcs, 2 mA held mode 1 (no slip, ripple 11.8 mV, word 9),
  and at 1 mA at ff_hot_low and ss_bcs, where the word had sat at 23 with the mean 2.0-2.4 mV
  low, the word settled at 10 and the mean within 0.06 mV (those runs had the borrow below too,
  which never acted in them; ff_cold, tt and ss_hot at 2 mA read as in the CI run of ddde2c4). The loop model with
  the carry repeats `make keeper-study`'s holding and phase tables (one more window at +0.85 mV,
  tt) and its acquisition table exactly. A borrow at 0 as well (16 sixteenths back, the register
  holding on the next UP cycle) was not kept: in the model it let 3 of 12 starts from word 0 at tt
  and ff_cold slip (0 before), 5 of 12 at ss_hot (2), and the drop from 2 to 0.1 mA slip at tt and
  ff_cold (0 of 3 before; ss_hot 0 of 3 against 3). The borrow in place now is narrower (the
  entry "Mode 1 was lost for good a few uA below each unit step" above). Before the carry, tried on the model alone
  with ff_wcs-like parameters, a +2 mV bias of the second threshold made it carry again and again
  (13-14 slips against 6-8); the measured warnings show no such bias. With the carry, the
  crossing runs at ss_cold 0.1 and 2 mA, ff_hot_low 0.1 and 2 mA, ss_bcs 2 mA and ff_wcs 0.1, 0.5
  and 1 mA also held mode 1 without a slip (ripple 7.2-12.0 mV, mean within 1.3 mV; schematic,
  once outside CI).
- **`mean` with KEEP = 0 (no second evaluations) would move the mean by up to 3.1 mV** (design
  review R19 allows it below 1 mV; the loop model, 16 + 16 cycles, three corners, four loads,
  offsets of 0 and +/-1 to 2 mV, presets one unit or 3 sixteenths off, against KEEP = 1: 2.5 mV
  from the 150 + 64-cycle mean against 1.9 with the keeper). Not taken.
- **The comparator's noise against the keeper's band** (design review R20; `signoff sim` of
  `cmp_noise` at the three corners, schematic, outside CI, since a bench with no row is not run;
  and the loop model's `hold` table with that noise). `.noise` at the
  comparator's operating point with CLK high gave 433 nV/sqrt(Hz) at 100 MHz (tt): that point is
  the latch balanced with the pair at 5 mV of V_DS, the end of an evaluation, not its first phase.
  So `cmp_noise` estimates the pair's thermal noise integrated over the first phase instead (gm
  of each half from the transient, t_int to XA 0.3 V down, gamma 1): 0.29, 0.32 and 0.27 mV rms
  at tt, ss_hot and ff_cold (gm of a side 1.12, 0.69, 1.61 mS; t_int 174, 284, 121 ps). The
  keeper's runs had assumed 0.25 mV. With each corner's figure the model holds all 216 windows
  (presets -1, 0, +1 sixteenths, six seeds, four loads); with 0.32 mV everywhere ff_cold lets 3
  of 72 slip, with 0.45 mV 7. The estimate leaves out the latch's and the tail's noise, so the
  margin at ff_cold is thin (pending: noise_estimate).
- **From a keeper word of 0 the regulator finds mode 1 well inside the settle** (design review
  R17; `reg` at ff_cold, 0.1 and 2 mA, FINE_INIT = 0 and the bench's own INIT, schematic, once
  outside CI). No slip in the 64-cycle window after 150 cycles; the last slip came 20 cycles after
  the release at 0.1 mA and 42 at 2 mA, and the word then moved about the bench's own preset (3-5
  against 5, 11-15 against 12). From the bench's preset at 2 mA the word climbs to 23 and the
  escape wraps it to 0 (cycle 53-57): the window there keeps 44-52 cycles of margin.
- **A load drop from 2 to 0.1 mA lifts VOUT to 1.31 V for about 2 us** (second review, case 1;
  `reg` at ff_cold, 150 cycles at 2 mA, then 0.1 mA with a 20 ns edge and 250 cycles more,
  schematic, once outside CI). Cause: the register sheds one unit a cycle, so the 33 units take
  33 cycles to go, and the bank charges 407 mV above VREF (330 ns after the edge); back within
  20 mV 1.95 us after the edge. The keeper is not locked high: mode 1 returns 101 cycles after the
  drop and the last 64 cycles hold it without a slip (word 4-6, ripple 12.9 mV, mean +0.3 mV).
  Not mended: no row of the specification covers a load release; it is stated for the datasheet.
- **After a release VOUT's peak is set by VIN, not by the walk** (design review R23; `release`,
  core extracted, `signoff sim` at the three corners outside CI on the tree after e521c29).
  Settled 64 cycles at 2 mA, the load falls to 0.1 mA in 20 ns: VOUT peaks 286.5, 169.2 and
  407.5 mV above VREF at tt, ss_hot and ff_cold, against VIN - VREF of 300, 180 and 420 mV, and
  is back within 20 mV after 1.64, 1.31 and 1.95 us (the schematic run above read 407 mV and
  1.95 us at ff_cold). The peak would be the lead plus the walk: the lead is R_z times the excess
  current, about 0.25 V for 1.9 mA, less what the branch takes away at once, and the walk is the
  excess charge while the register sheds about 35 units one a cycle, n^2/2 = 610 unit cycles of
  about 1.1 pC each, 1.7 V on 400 pF. Both together are far above VIN - VREF, so the units run out
  of drain-source voltage and VOUT stops just below VIN at every corner. Only a coarser step (the
  coarse array with burst clocking, beyond the specification) can bring it under the 100 mV goal.
- **On transistors the keeper regains mode 1 at ss_hot after the drop from 2 to 0.1 mA and
  from an empty word at 0.1 mA** (design review R22; scratch copies of `reg` judged on the last
  64 of the model's 400 cycles after the edge or the release, comparator and branch extracted,
  the controller with the acquisition fix, once outside CI). After 150 cycles at 2 mA the drop
  lifts VOUT 169.1 mV above VREF (VIN 1.08 V), and VOUT is back within 20 mV 1.31 us after the
  edge. Mode 1 holds from 89 cycles after it, with no slip in the window (word 9). The model
  gives +167.8 mV, 1.27 us and 93 to 130 cycles. From INIT = FINE_INIT = 0 at 0.1 mA, with VOUT
  starting at VREF, mode 1 holds from cycle 35 with no slip in the window (word 9), and the
  model from the same start gives 29 to 85 cycles. The same two runs with the controller before
  the fix found mode 1 at 105 and 87 cycles. From the empty word that controller first ran
  `0110` for about 60 cycles, the state that held the model's escape. At ff_cold the drop reads
  the same with either controller (+407.4 mV, 1.952 us, mode 1 from 132 cycles).
- **The 1 ns step cap leaves the cycle as it is at 20 ps** (design review R2; `reg` at ff_cold,
  1 mA, schematic, once outside CI). All 217 decisions were the same; in window cycles with equal
  keeper words each cycle's peak-to-peak agreed within 0.15 mV. The window's ripple read 11.58 mV
  at 20 ps against 12.70 mV at 1 ns (mean +0.77 against +0.24 mV), because the word stepped a
  cycle earlier or later in 37 of 217 cycles, and a word one sixteenth apart moves VOUT about
  0.2 mV a cycle: one window's ripple carries about 1 mV of such numerical spread.
- **The comparator's nominal offset comes from the impedances on its pins** (design review R9;
  `cmp_offset` at tt, nominal, schematic, once outside CI, as it is and with VFB and VREF straight
  from their sources). Stiff: offset 0.00 mV, second-evaluation difference 0.00 mV. With the bank
  through 1 kohm and C_ref through 50 ohm: -0.26 mV and +0.30 mV (above the 0.2 mV noted for the
  first buffered comparator; the 1.2 um tail is slower). Delay 0.98 ns and 31.5 uA in both.
- **A bench's own VFB through 50 ohm without the bank gave wrong decisions** (a clock-buffer bench
  written outside the project). Cause: the kickback on an unloaded pin. Fix: the bank's 40 pF on
  the pin, as in the macro.

## Comparator and clock buffer

Figures from `signoff sim signoff/cicldoripple.toml cmp_offset` at tt, ss_hot and ff_cold on the
schematic (30, 30 and 10 mismatch samples).

- **UP never toggled with +/-5 mV steps, in all 30 samples.** Cause: in the NAND SR latch the
  device driven by OA/OB sat at the top of the series pull-down, so its source floated to a level
  set by the stored state and OA and OB saw unequal loads. Fix: that device at the bottom of the
  stack, at ground.
- **The first sizing was too slow and drew too much:** 0.84 ns at tt, 1.35 ns at ss_hot, 24 uA at
  ff_cold. Cause: long channels (input 1 um, latch 0.5 um) and a 4 um tail switch. Fix: input L
  0.35 um (still 12 um2 a device), latch L 0.25 um, smaller tail and NAND.
- **The cross-coupled NMOS mismatch referred almost 1:1 to the input** (0.89 mV per mV at tt, 1.03
  at ss_hot). Cause: with only VIN - 0.9 V of headroom the input pair enters triode as soon as
  the outputs fall. Fix: a weaker tail (2.5 um); no precharge switches on XA/XB, which then
  precharge to VIN - VT through the latch NMOS and cancel much of their mismatch; 6 um2
  cross-coupled NMOS. Now 0.43 mV/mV at tt and 0.65 at ss_hot.
- **About 1 mV of decision memory at ss_hot** once the XA/XB switches were gone. Cause: 0.5 um
  output precharge switches let the two sides' inner nodes start precharging at different times.
  Fix: 2 um output precharge switches (an equalising switch doubled the latch's offset share).
- **The clock edge at the comparator was 101 ps at ss_hot** with the controller and wire load.
  Fix: the buffer's second stage 3/6 um; 79 ps.
- **The delay measure timed a later edge (40.7 ns) in one sample.** Cause: that sample's offset
  exceeded the +/-5 mV step and the trigger/target measure silently found a later UP edge. Fix:
  +/-8 mV steps and measures limited to their own clock period, which fail instead.
- **The extracted comparator read 3.07 mV of offset sigma** (30 samples, tt, the CI run of the
  drawn comparator; 2.35 mV on the schematic) against the 3 mV row. Cause: the XA/XB precharge
  switches added for the second evaluation start XA/XB at VIN, and with the 2.5 um tail the pair's
  overdrive was high, so the cross-coupled NMOS referred at 0.85 mV/mV again (extracted, nominal,
  from a 3 mV shift on one side's gates; the pair at 1.0, the PMOS at 0.13); with 8.4 um2 input
  devices that is 1.9 mV from each pair, about 2.7 mV in all. Fix: input devices of 12.6 um2
  (2 x 18/0.35 um, the plan's 12 um2) and a 1.2 um tail: the NMOS refer at 0.59 mV/mV. Extracted,
  tt: sigma 2.03 mV over 30 samples, delay 1.04 ns (1.77 ns at ss_hot, inside the 4.3 ns before
  SEL), 32.5 uA (4.3 uA more). A 0.5 um tail would refer at 0.46 but take 2.4 ns at ss_hot.
- **One sample of the faster offset bench found no operating point** (timestep too small, NaN at
  the clock buffer's first RC node); gmin stepping had failed in every sample before the transient
  fallback rescued it. Fix: a `.nodeset` of the clock buffer's nodes as CLK = EV2 = 0 leave them:
  each sample's operating point now converges directly.
- Budgets of the plan still missed (architecture, section 3): the comparator draws 21.8 uA at
  ff_cold against 20 uA (19.3 uA at tt), spent on the 6 um2 cross-coupled NMOS that took the
  ss_hot sigma from 2.4 to 2.01 mV; the cross-coupled PMOS are 1.5 um2, not 4 um2 (they refer to
  the input at 0.06-0.08 mV per mV, about 0.3 mV of sigma).

## Counter, controller bench and layouts

- **ngspice's `linearize` dropped vectors made after it.** Fix: the keeper's word is computed with
  `let` before `linearize` and listed in it.
- **"A pure mode-m reads m" holds exactly only for m = 1 or when m divides N - 1.** At N = 64 a
  mode-2 window reads 63/31. Harmless for the max-1 row; the counter's pure-mode cases use N = 91.
- **Tcl read `nan`, `inf`, hex and leading-zero octal as numbers.** Fix: a strict decimal check.
- **The logic bench passed an RTL whose falling-edge flops cleared only at the next falling
  edge.** Cause: it compared only at the end of each period. Fix: a second compare 9 ns into the
  period.
- **`ctrl_smoke` had not run since the first cut.** Its controller instance kept the first cut's
  ports (no UP2, FINE_INIT or keeper cells), so ngspice refused it ("too few parameters"), and
  with no row on it no run showed that. Fix: the present ports, KEEP = 0; it now also reads the
  units on in reset (0) and the bridges' delay from CLK to a unit's enable (590, 890 and
  1360 ps at ff_cold, tt and ss_hot, `signoff sim` at d857145 with the latency of that flow).
- **ldo_ffwd, first drawing:** the generated 0.3/0.13 um pull-up crowded its own vias (Metal1,
  Metal2, Via1 spacing): drawn without the generator's vias and with its own, away from the gate
  contacts. LVS found no rppd: Magic's GDS lacks EXTBlock and pSD over the resistor body, so the
  script adds both. The kit's cap_cmim array option leaves its columns unconnected: single plates,
  strapped by the script.
- **ldo_cmp, first drawing:** dummies sharing the quad's diffusion failed LVS (signoff drops only
  dummies with every terminal on one net): own diffusion, all on VSS. OA ran over substrate and OB
  over the N-well (3.69 against 3.91 fF to VIN): the cross links swap tracks at the axis. The clock
  coupled 0.045 fF more to XB than XA: two clock lines, each between an XA and an XB (0.008 fF).
  Magic's netlist writer hung on partial via strips from the generator: the script draws those
  vias. On the extracted first comparator (tt, 30 samples) the offset sigma was 1.52 mV against
  1.75 mV on the schematic.
- **Both drawn cells extracted in the models configuration: one run stopped** (the whole CI run
  of commit 4d4522e on a clean clone, stopped by hand after the spec group). Every row that ran
  met: ripple 9.26 / 7.79 / 12.69 mV, ground current 48.76 uA at tt (47.24 on the schematics:
  the drawn comparator's wiring), mean -2.7 to +2.7 mV at tt, -4.4 to +5.0 mV at ss_hot, -3.2
  to +3.0 mV at ff_cold, undershoot 30.1 / 23.5 / 33.8 mV, offset sigma 2.03 mV. But `reg` at
  ss_hot, 2 mA stopped with "timestep too small" (cause unrecorded) 2.0 us in, so lco_mode had
  no figure there and the run would have failed. For it the branch's one-unit fault patched the
  drawing too (beta 1.00 under it at the three corners). Switched back to the schematics in the
  models configuration; the drawn cells stay judged extracted in their analog configurations.
  Mended by the step bound while a latch decides (above): every bench now simulates both cells
  extracted.
