cicldoripple release bench: load release 2 to 0.1 mA in 20 ns
* VIN = {vdd}; VREF 0.9 V and the 50 MHz clock through 50 ohm, 100 ps clock edges; load as below.
* RST_N is low for 50 ns, which holds every unit, keeper cell and the branch off; the controller
* loads INIT and FINE_INIT on the two rising edges after the release (60 and 80 ns). VOUT starts at
* VREF, and the load starts with INIT at 60 ns. The preset comes from the run's own operating
* point, as in the step bench, for 2 mA.
* The load is 2 mA until tdrop (64 cycles after the release), then falls to 0.1 mA in 20 ns, and
* the run watches 3 us after it. Figures: peak_mv, VOUT's highest point above VREF after the drop;
* recover_us, the time from the drop to VOUT's last entry into VREF +/- 20 mV. If VOUT is outside
* that band at the run's end, recover_us is the watch's length, a lower bound, and the deck says so.
.param ihi=2m
.param ilo=0.1m
.param tdrop=1.34u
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

.ic v(vout)=0.9 v(xdut.xcap.nz)=0.9 v(xdut.up)=0 v(xdut.upb)={vdd} v(xdut.up2)=0
+ v(xdut.xcmp.up2b)={vdd}
.tran 0.5n 4.34u 0 1n
.save v(vout) i(vpu) i(vpf) i(vpq) i(vps) v(pil) v(vin) v(xdut.vbp)

.control
* 1. operating point: the code-to-current table and the preset
op
let iu = i(vpu)
let iff = i(vpf)
let iq = i(vpq)
let is = i(vps)
let il = v(pil)
let vddv = v(vin)
let vbp0 = v(xdut.vbp)
if (iu < 10u) | (iu > 200u) | (vbp0 < 0.02) | (vbp0 > vddv - 0.05)
  echo "release: operating point out of range: iu=$&iu vbp=$&vbp0"
  quit 1
end
* a mode-1 cycle supplies k + 1/2 units and half the branch's current while switching, 0.967 of
* its static current (ffwd_beta bench: dynamic beta 1.934-1.939 against 2.00); the word adds the
* rest, nearest code of q quarters, a 1/8 (two sixteenths) and a 1/16
let x = il - 0.5*iu - 0.5*0.967*iff
let k = floor(x/iu - 0.72 + 0.5)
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
* 2. transient: settle at 2 mA, drop at tdrop, watch 3 us after it
tran 0.5n 4.34u 0 1n
let tlast = time[length(time)-1]
if tlast < 4.34u - 1n
  echo "release: the transient ended early at $&tlast s, so it gives no figure"
  quit 1
end
let td = 1.34u
let tend = 4.34u
set s_td = "$&td"
set s_tend = "$&tend"
meas tran vpeak MAX v(vout) from=$s_td to=$s_tend
let peak_mv = (vpeak - 0.9)*1e3
* last time after the drop at which VOUT lies outside VREF +/- 20 mV
let outside = (abs(v(vout) - 0.9) gt 0.02) * (time gt td)
let tout = vecmax(time * outside)
let recover_us = (tout - td)*1e6
if tout > tend - 1n
  echo "release: VOUT is outside VREF +/- 20 mV at the run's end, so recover_us is a lower bound"
end
echo "init_code = $s_k"
echo "fine_init_code = $s_w"
echo "peak_mv = $&peak_mv"
echo "recover_us = $&recover_us"
.endc
.end
