cicldoripple startup bench: from rest, VOUT from zero after reset
* VIN, VREF and CLK come on at t = 0 (VIN and VREF rise in 20 ns; CLK through 50 ohm with 100 ps
* edges); RST_N is released at trel = 2 us with INIT = 0 and FINE_INIT = 0, as in use.
* The 1 mA load is a 900 ohm resistor, which collapses toward 0 V with VOUT. No .ic: every node
* starts from the zero-supply state.
* Figures: settle_us = time from the release to the last entry of VOUT into VREF +/- 20 mV;
* dev_last2us_mv = the peak |VOUT - VREF| over the last 2 us of the run; vbp_1us_v = VBP 1 us
* after power-up (the bias servo's own settling); vout_release_mv = VOUT at the release, where
* RST_N has held every unit and the branch off since power-up; peak_mv = VOUT's highest point above
* VREF after the release. The bench refuses a figure (quits non-zero) if VOUT is outside the band
* in the last 2 us.
.param tper=20n
.param trel=2u
.param tstop=12u
.include $ROOT/spice/ldo_ctrl.spice
.include $ROOT/spice/cicldoripple.spice

VIN vin 0 PWL(0 0 20n {vdd})
VREFS vrefs 0 PWL(0 0 20n 0.9)
RREFS vrefs vref 50
VCLK clks 0 PULSE(0 {vdd} 0 100p 100p {tper/2-100p} {tper})
RCLK clks clk 50
VRST rstn 0 PWL(0 0 {trel} 0 {trel+100p} {vdd})
VKEEP keep 0 {vdd}
XDUT vin 0 vout vref clk rstn 0 0 0 0 0 0 0 keep 0 0 0 0 0 cicldoripple

* step bound across the comparator's latch flips (benches/latch_step.va, design notes)
.control
pre_osdi $ROOT/build/bench/latch_step.osdi
.endc
.include $ROOT/benches/latch_step.inc

RLOAD vout 0 900
VPTR ptr 0 {trel}
VPTS pts 0 {tstop}

.tran 1n {tstop} 0 1n uic
.save v(vout) v(xdut.vbp) v(ptr) v(pts)

.control
run
let tlast = time[length(time)-1]
if tlast < v(pts)[0] - 1n
  echo "startup: the transient ended early at $&tlast s, so it gives no figure"
  quit 1
end
* VOUT and VBP over the run, for the datasheet's plots (tools/plots.py)
set wr_singlescale
set wr_vecnames
wrdata vout_trace.txt v(vout) v(xdut.vbp)
let trl = v(ptr)[0]
let tsp = v(pts)[0]
let tl2 = tsp - 2u
set s_tl2 = "$&tl2"
set s_tsp = "$&tsp"
* last time at which VOUT lies outside VREF +/- 20 mV
let outside = abs(v(vout) - 0.9) gt 0.02
let tout = vecmax(time * outside)
meas tran dev_hi MAX v(vout) from=$s_tl2 to=$s_tsp
meas tran dev_lo MIN v(vout) from=$s_tl2 to=$s_tsp
meas tran vbp_1us_v FIND v(xdut.vbp) AT=1u
set s_trl = "$&trl"
meas tran vout_rel FIND v(vout) AT=$s_trl
let vout_release_mv = vout_rel*1e3
echo "vout_release_mv = $&vout_release_mv"
meas tran vpeak MAX v(vout) from=$s_trl to=$s_tsp
let peak_mv = (vpeak - 0.9)*1e3
echo "peak_mv = $&peak_mv"
let dhi = abs(dev_hi - 0.9)
let dlo = abs(dev_lo - 0.9)
let dev_last2us_mv = dhi*1e3
if dlo > dhi
  let dev_last2us_mv = dlo*1e3
end
echo "dev_last2us_mv = $&dev_last2us_mv"
if tout > tl2
  echo "startup: VOUT is outside VREF +/- 20 mV within the last 2 us; no settling time"
  quit 1
end
let settle_us = (tout - trl)*1e6
echo "settle_us = $&settle_us"
.endc
.end
