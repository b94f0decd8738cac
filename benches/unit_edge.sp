cicldoripple unit_edge bench: a load decrease to just below a unit step
* VIN = {vdd}; VREF 0.9 V and the 50 MHz clock through 50 ohm, 100 ps clock edges; load as below.
* RST_N is low for 50 ns, which holds every unit, keeper cell and the branch off; the controller
* loads INIT and FINE_INIT on the two rising edges after the release (60 and 80 ns). VOUT starts at
* VREF, and the load starts with INIT at 60 ns. The preset comes from the run's own operating
* point as in reg, but with the register one unit above the code that ilo needs, so that the
* keeper's word starts near the bottom of its range, as a keeper that has come up from a lower
* load leaves it. The load is ihi until tdrop (75 cycles after the release), then falls in 20 ns
* to ilo, a few uA below the load that a mode-1 cycle of that register and an empty word supplies.
* tools/lco.tcl counts the mode over 75 cycles from 150 cycles after the release.
.param ihi=1.1037m
.param ilo=1.0911m
.param tdrop=1.56u
.param tper=20n
.param trel=50n
.param initcode=16
.param ficode=8
.param probes=1
.include $ROOT/spice/ldo_ctrl.spice
.include $ROOT/spice/cicldoripple.spice

VIN vin 0 {vdd}
VREFS vrefs 0 0.9
RREFS vrefs vref 50
VCLK clks 0 PULSE(0 {vdd} 0 100p 100p {tper/2-100p} {tper})
RCLK clks clk 50
VRST rstn 0 PWL(0 0 {trel} 0 {trel+100p} {vdd})
VKEEP keep 0 {vdd}
* INIT and FINE_INIT bits
VI6 i6 0 {vdd*floor(initcode/64)}
VI5 i5 0 {vdd*(floor(initcode/32)-2*floor(initcode/64))}
VI4 i4 0 {vdd*(floor(initcode/16)-2*floor(initcode/32))}
VI3 i3 0 {vdd*(floor(initcode/8)-2*floor(initcode/16))}
VI2 i2 0 {vdd*(floor(initcode/4)-2*floor(initcode/8))}
VI1 i1 0 {vdd*(floor(initcode/2)-2*floor(initcode/4))}
VI0 i0 0 {vdd*(initcode-2*floor(initcode/2))}
VF4 fi4 0 {vdd*floor(ficode/16)}
VF3 fi3 0 {vdd*(floor(ficode/8)-2*floor(ficode/16))}
VF2 fi2 0 {vdd*(floor(ficode/4)-2*floor(ficode/8))}
VF1 fi1 0 {vdd*(floor(ficode/2)-2*floor(ficode/4))}
VF0 fi0 0 {vdd*(ficode-2*floor(ficode/2))}
ILOAD vout 0 PWL(0 0 {trel+10n} 0 {trel+10.1n} {ihi} {tdrop} {ihi} {tdrop+20n} {ilo})
XDUT vin 0 vout vref clk rstn i6 i5 i4 i3 i2 i1 i0 keep fi4 fi3 fi2 fi1 fi0 cicldoripple

* step bound across the comparator's latch flips (benches/latch_step.va, design notes)
.control
pre_osdi $ROOT/build/bench/latch_step.osdi
.endc
.include $ROOT/benches/latch_step.inc

* probe cells on a buffered copy of the macro's VBP, on their own supply and 0.9 V drains: they
* load nothing of the macro. Only in the operating point (probes = 1): the transient runs without
* them, 9 % faster
.if (probes == 1)
EVBP vbpc 0 xdut.vbp 0 1
VINP vinp 0 {vdd}
XPU vinp 0 vbpc vinp pu ldo_unit
XPF vinp 0 vbpc vinp pf vinp ldo_ffwd
XPQ vinp 0 vbpc vinp pq ldo_frac
XPS vinp 0 vbpc vinp ps ldo_fine
.endif
VPU pu 0 0.9
VPF pf 0 0.9
VPQ pq 0 0.9
VPS ps 0 0.9
VPIL pil 0 {ihi}
VPLO plo 0 {ilo}

.ic v(vout)=0.9 v(xdut.xcap.nz)=0.9 v(xdut.up)=0 v(xdut.upb)={vdd} v(xdut.up2)=0
+ v(xdut.xcmp.up2b)={vdd}
.tran 0.5n 4.56u 0 1n
.save v(vout) i(vpu) i(vpf) i(vpq) i(vps) v(pil) v(plo) v(vin) v(xdut.vbp) v(xdut.up) v(xdut.q0)
+ v(xdut.q1) v(xdut.q2) v(xdut.q3) v(xdut.q4) v(xdut.f0) v(xdut.f1)

.control
set wr_singlescale
set wr_vecnames
* 1. operating point: the code-to-current table and the preset
op
let iu = i(vpu)
let iff = i(vpf)
let iq = i(vpq)
let is = i(vps)
let il = v(pil)
let ilow = v(plo)
let vddv = v(vin)
let vbp0 = v(xdut.vbp)
if (iu < 10u) | (iu > 200u) | (vbp0 < 0.02) | (vbp0 > vddv - 0.05)
  echo "unit_edge: operating point out of range: iu=$&iu vbp=$&vbp0"
  quit 1
end
* a mode-1 cycle supplies k + 1/2 units and half the branch's current while switching, 0.967 of
* its static current (ffwd_beta bench: dynamic beta 1.934-1.939 against 2.00); k is one unit
* above what ilo needs, and the word adds the rest of ihi, nearest code of q quarters, a 1/8 (two
* sixteenths) and a 1/16
let x = il - 0.5*iu - 0.5*0.967*iff
let k = floor((ilow - 0.5*iu - 0.5*0.967*iff)/iu) + 1
if k < 0
  let k = 0
end
if k > 64
  let k = 64
end
let rest = x - k*iu
let best = 0
let err = 1
let c = 0
while c < 24
  let ic = floor(c/4)*iq + (floor(c/2) - 2*floor(c/4))*2*is + (c - 2*floor(c/2))*is
  if abs(rest - ic) < err
    let err = abs(rest - ic)
    let best = c
  end
  let c = c + 1
end
set s_k = "$&k"
set s_w = "$&best"
set s_iu = "$&iu"
set s_il = "$&il"
set s_vdd = "$&vddv"
let ratio_q = iq/iu
let ratio_s = is/iu
let beta_static = iff/iu
set s_rq = "$&ratio_q"
set s_rs = "$&ratio_s"
set s_bs = "$&beta_static"
alterparam initcode = $s_k
alterparam ficode = $s_w
alterparam probes = 0
reset
* 2. transient: the drop 75 cycles after the release at 60 ns, then 75 cycles measured from 150
tran 0.5n 4.56u 0 1n
let tlast = time[length(time)-1]
if tlast < 4.56u - 1n
  echo "unit_edge: the transient ended early at $&tlast s, so it gives no figure"
  quit 1
end
let t0 = 60n + 150*20n
let t1 = t0 + 75*20n
set s_t0 = "$&t0"
set s_t1 = "$&t1"
meas tran vavg AVG v(vout) from=$s_t0 to=$s_t1
meas tran vmax MAX v(vout) from=$s_t0 to=$s_t1
meas tran vmin MIN v(vout) from=$s_t0 to=$s_t1
let ripple_mv = (vmax - vmin)*1e3
let vout_err_mv = (vavg - 0.9)*1e3
let iu_ua = $s_iu*1e6
echo "init_code = $s_k"
echo "fine_init_code = $s_w"
echo "iu_ua = $&iu_ua"
echo "quarter_ratio = $s_rq"
echo "sixteenth_ratio = $s_rs"
echo "beta_static = $s_bs"
echo "ripple_mv = $&ripple_mv"
echo "vout_err_mv = $&vout_err_mv"
* trace for tools/lco.tcl: UP, VBP and the keeper's word (in sixteenths)
let h = $s_vdd/2
let up = v(xdut.up)
let vbp = v(xdut.vbp)
let word = 4*((v(xdut.q0) gt h) + (v(xdut.q1) gt h) + (v(xdut.q2) gt h) + (v(xdut.q3) gt h) + (v(xdut.q4) gt h)) + 2*(v(xdut.f1) gt h) + (v(xdut.f0) gt h)
echo "t0=$s_t0 period=20e-9 cycles=75 vdd=$s_vdd" > lco.args
linearize up vbp word
wrdata lco_trace.txt up vbp word
.endc
.end
