cicldoripple cmp_offset bench: comparator offset, delay and current with its real load
* Stimulus: VIN = {vdd}. CLK 50 MHz, 0 to {vdd} with 100 ps edges, through 50 ohm into ldo_clkbuf,
* whose comparator clock and select drive ldo_cmp. EV2 (the controller's enable of the second
* evaluation, through 50 ohm) follows the keeper's pattern, two cycles of four, in phase 1 and is
* high throughout phase 2, where both decisions are taken from the same ramp. VREF = 0.9 V through 50 ohm with C_ref = 40.5 pF of cap_cmim on
* the pin, as in the macro. VFB is the macro's VOUT node: loaded by the output bank ldo_cap and
* driven from a slow ramp through 1 kohm, so that the kickback sees the macro's own impedances on
* both inputs (design review R9). UP is loaded by the feed-forward branch ldo_ffwd, the
* controller's input and the wire; CLK by the controller's clock input and the wire.
* Phase 1 (0 to 135 ns): VFB at 0.89 V, VREF stepped to 0.882 / 0.898 V on each clock fall, so
* that UP toggles on every rising edge with 8 mV of overdrive less the sample's offset (5 to
* 10 mV at the offsets met): cmp_delay_ns, and the currents of a mode-1 toggle pattern
* (cmp_iq_ua, clkbuf_iq_ua), clk_edge_ps. Each UP edge is looked for in its own clock period
* only, so an edge that did not come fails its measure instead of timing a later one.
* Phase 2 (from 160 ns): VREF = 0.9 V; VFB ramps from -10 mV to +10 mV about VREF in 0.5 us
* (0.8 mV a clock; 3.3 sigma at the 3 mV limit each way, 1.8 times the largest of the last 30
* extracted samples, 5.6 mV; the step adds 0.16 mV rms to the offset)
* and back; offset2_diff_mv is the second evaluation's threshold (from UP2) minus the first's,
* the systematic difference the keeper sees. The ramp source leads by the pin's R*C (1 kohm * 400.5 pF) so the pin
* itself moves as a clean triangle. The decision flips once each way; at each flip the
* cycle-averaged VFB - VREF at the pins (two-pole 5 ns filters, equal on both pins, so their lag
* cancels between the two directions) gives the threshold. offset_mv is the mean of the two
* thresholds; without both flips the measures fail and no offset is printed.
* the comparator's loads and clock (in a configuration that lists only the comparator, these
* come from their schematics)
.include $ROOT/spice/ldo_clkbuf.spice
.include $ROOT/spice/ldo_cap.spice
.include $ROOT/spice/ldo_ffwd.spice
.param tper=20n
* ramp: start, half-period, half-span, pin time constant
.param tr0=160n
.param trmp=0.5u
.param vspan=10m
.param vcm0=0.9
* phase 1 step on VREF either side of VFB
.param vstep=8m
.param taufb={1k*400.5p}
.param slope={2*vspan/trmp}
.param vlead={slope*taufb}
.param vlo={vcm0-vspan}
.param vhi={vcm0+vspan}
.param tend={tr0+2*trmp+20n}

VIN vin 0 {vdd}
* separate 0 V sources in series with the comparator's and the clock buffer's VIN pins
VICMP vin vin_cmp 0
VICLK vin vin_clk 0

* clock: 50 MHz, 100 ps edges, through 50 ohm
VCK cks 0 PULSE(0 {vdd} 5n 100p 100p 9.9n {tper})
RCK cks ckin 50
VEVS evs 0 PWL(0 0 42n 0 42.1n {vdd} 82n {vdd} 82.1n 0 122n 0 122.1n {vdd})
REV evs ev2 50
XCB vin_clk 0 ckin ev2 ck ckc sel ldo_clkbuf

* VREF: phase 1 steps (each on a clock fall), then 0.9 V; through 50 ohm onto C_ref
VREFS refs 0 PWL(0 {vlo-vstep} 15n {vlo-vstep} 15.1n {vlo+vstep} 35n {vlo+vstep} 35.1n {vlo-vstep}
+ 55n {vlo-vstep} 55.1n {vlo+vstep} 75n {vlo+vstep} 75.1n {vlo-vstep} 95n {vlo-vstep}
+ 95.1n {vlo+vstep} 115n {vlo+vstep} 115.1n {vlo-vstep} 135n {vlo-vstep} 135.1n {vcm0})
RREF refs vref 50
XCREF vref 0 cap_cmim w=30u l=30u m=30

* VFB: the macro's VOUT node with its output bank, fed through 1 kohm from the ramp
VFBS fbs 0 PWL(0 {vlo} {tr0} {vlo} {tr0+1n} {vlo+vlead} {tr0+trmp} {vhi+vlead}
+ {tr0+trmp+1n} {vhi-vlead} {tr0+2*trmp} {vlo-vlead} {tr0+2*trmp+1n} {vlo})
RFB fbs vfb 1k
XCAP vfb 0 ldo_cap

* device under test
XCMP vin_cmp 0 ckc sel vref vfb up upb up2 ldo_cmp

* UP load, the real next stage: the feed-forward branch (its VBP held at 0.4 V, its VOUT on
* 0.9 V), the controller's input (5 fF) and the top level's wire estimate for up (10 fF)
XFF vin 0 vbp up vffo vin ldo_ffwd
VBP vbp 0 0.4
VFFO vffo 0 0.9
CUP up 0 15f
* UP2 load: the controller input and wire
CUP2 up2 0 10f
* clock load beside the comparator: the controller's clock input (5 fF) and the top level's wire
* estimate for ck (15 fF)
CCK ck 0 20f

* measurement filters: two poles of 5 ns on each pin (100 kohm, 50 fF), equal on both sides
RFA1 vfb fa1 100k
CFA1 fa1 0 50f
RFA2 fa1 fa2 100k
CFA2 fa2 0 50f
RRA1 vref ra1 100k
CRA1 ra1 0 50f
RRA2 ra1 ra2 100k
CRA2 ra2 0 50f

* the clock buffer's nodes as CLK = EV2 = 0 leaves them: without a start, gmin stepping failed in
* every sample and one of 30 found no operating point at all
.nodeset v(ckin)=0 v(ev2)=0 v(ck)=0 v(ckc)=0 v(sel)=0 v(xcb.ckb)={vdd} v(xcb.ckgb)={vdd} v(xcb.ckg)=0
+ v(xcb.r1)=0 v(xcb.r1b)={vdd} v(xcb.da)=0 v(xcb.r2)=0 v(xcb.r2b)={vdd} v(xcb.db)=0 v(xcb.dbb)={vdd}
+ v(xcb.gapb)={vdd} v(xcb.ckcb)={vdd} v(xcb.selb)={vdd}
* the latch starts from a known state: UP = 0
.ic v(up)=0 v(upb)={vdd} v(up2)=0 v(xcmp.up2b)={vdd}
.tran 10p {tend} 0 50p

* ---- phase 1: delay with 8 mV of overdrive, edges, currents ----
* clock edges at the comparator (2nd to 5th: 25, 45, 65, 85 ns); UP rises after the 2nd and 4th,
* falls after the 3rd and 5th, each within its own period
.meas tran tc2 when v(ck)='vdd/2' rise=2
.meas tran tc3 when v(ck)='vdd/2' rise=3
.meas tran tc4 when v(ck)='vdd/2' rise=4
.meas tran tc5 when v(ck)='vdd/2' rise=5
.meas tran tur1 when v(up)='vdd/2' rise=1 from=25n to=45n
.meas tran tuf1 when v(up)='vdd/2' fall=1 from=45n to=65n
.meas tran tur2 when v(up)='vdd/2' rise=1 from=65n to=85n
.meas tran tuf2 when v(up)='vdd/2' fall=1 from=85n to=105n
.meas tran cmp_delay_rise_ns param='max(tur1-tc2,tur2-tc4)*1e9'
.meas tran cmp_delay_fall_ns param='max(tuf1-tc3,tuf2-tc5)*1e9'
.meas tran cmp_delay_ns param='max(cmp_delay_rise_ns,cmp_delay_fall_ns)'
.meas tran ckr trig v(ck) val='0.1*vdd' rise=2 targ v(ck) val='0.9*vdd' rise=2
.meas tran ckf trig v(ck) val='0.9*vdd' fall=2 targ v(ck) val='0.1*vdd' fall=2
.meas tran clk_edge_ps param='max(ckr,ckf)*1e12'
* four whole periods with UP toggling on every edge, two of them with a second evaluation
.meas tran icmp avg i(vicmp) from=45n to=125n
.meas tran iclk avg i(viclk) from=45n to=125n
.meas tran cmp_iq_ua param='icmp*1e6'
.meas tran clkbuf_iq_ua param='iclk*1e6'

* ---- phase 2: thresholds ----
* rising VFB: UP falls; falling VFB: UP rises
.meas tran tflip_up when v(up)='vdd/2' fall=1 td={tr0}
.meas tran tflip_dn when v(up)='vdd/2' rise=1 td={tr0+trmp}
.meas tran vth_up find par('v(fa2)-v(ra2)') when v(up)='vdd/2' fall=1 td={tr0}
.meas tran vth_dn find par('v(fa2)-v(ra2)') when v(up)='vdd/2' rise=1 td={tr0+trmp}
.meas tran offset_up_mv param='vth_up*1e3'
.meas tran offset_dn_mv param='vth_dn*1e3'
.meas tran offset_mv param='(vth_up+vth_dn)/2*1e3'
.meas tran vth2_up find par('v(fa2)-v(ra2)') when v(up2)='vdd/2' fall=1 td={tr0}
.meas tran vth2_dn find par('v(fa2)-v(ra2)') when v(up2)='vdd/2' rise=1 td={tr0+trmp}
.meas tran offset2_diff_mv param='((vth2_up+vth2_dn)/2-(vth_up+vth_dn)/2)*1e3'
* delay at the flip (overdrive below one ramp step): from the clock edge just before it
.meas tran tck1 when v(ck)='vdd/2' rise=1
.meas tran cmp_delay_flip_ns param='max(tflip_up-tck1-floor((tflip_up-tck1)/tper)*tper,tflip_dn-tck1-floor((tflip_dn-tck1)/tper)*tper)*1e9'
.end
