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

## Benches

- **The first `reg` runs kept the deck's default INIT.** Cause: after `reset`, the vectors computed
  from the operating point stay behind in the operating point's plot, so `alterparam` got an empty
  value. Fix: the results are kept as control-language variables (`set`); a run at tt, 1 mA, that
  printed `v(xdut.t16)` 45 ns into the transient showed INIT = 17 loaded.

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
- Budgets of the plan still missed (architecture, section 3): the comparator draws 21.8 uA at
  ff_cold against 20 uA (19.3 uA at tt), spent on the 6 um2 cross-coupled NMOS that took the
  ss_hot sigma from 2.4 to 2.01 mV; the cross-coupled PMOS are 1.5 um2, not 4 um2 (they refer to
  the input at 0.06-0.08 mV per mV, about 0.3 mV of sigma).
