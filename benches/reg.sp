cicldoripple reg bench: the whole regulator at one steady load (param iload)
* Stimulus (the specification, section 2): VIN = {vdd}; VREF 0.9 V through 50 ohm; CLK 50 MHz
* through 50 ohm with 100 ps edges; a steady load current iload. RST_N is low for the first
* 50 ns, in which the register loads INIT, then high. VOUT starts at VREF (.ic), the register at
* the code that the sample's own unit current asks for: an operating point first reads Iu from a
* probe unit on the macro's VBP, then INIT = round(iload/Iu - 1.5) (a strict mode-1 cycle supplies
* k + 1.5 units), alterparam, reset and the transient (design review R4).
* Window: 96 cycles to settle after release, then 64 measured (architecture, section 5).
* Figures: lco_mode and the keeper/VBP checks from tools/lco.py (post script); ripple_mv,
* vout_err_mv, ignd_ua from the measured window.
.param iload=1m
.param tper=20n
.param trel=50n
.param initcode=16
* INIT bits from initcode (0..64)
.param b6={floor(initcode/64)}
.param b5={floor(initcode/32)-2*floor(initcode/64)}
.param b4={floor(initcode/16)-2*floor(initcode/32)}
.param b3={floor(initcode/8)-2*floor(initcode/16)}
.param b2={floor(initcode/4)-2*floor(initcode/8)}
.param b1={floor(initcode/2)-2*floor(initcode/4)}
.param b0={initcode-2*floor(initcode/2)}
.include $ROOT/spice/ldo_ctrl.spice
.include $ROOT/spice/cicldoripple.spice

VIN vin 0 {vdd}
VREFS vrefs 0 0.9
RREFS vrefs vref 50
VCLK clks 0 PULSE(0 {vdd} 0 100p 100p {tper/2-100p} {tper})
RCLK clks clk 50
VRST rstn 0 PWL(0 0 {trel} 0 {trel+100p} {vdd})
VKEEP keep 0 {vdd}
VI6 i6 0 {vdd*b6}
VI5 i5 0 {vdd*b5}
VI4 i4 0 {vdd*b4}
VI3 i3 0 {vdd*b3}
VI2 i2 0 {vdd*b2}
VI1 i1 0 {vdd*b1}
VI0 i0 0 {vdd*b0}
ILOAD vout 0 {iload}
XDUT vin 0 vout vref clk rstn i6 i5 i4 i3 i2 i1 i0 keep cicldoripple

* probe unit for the operating point: the macro's VBP drives one more ldo_unit, fed from its own
* supply so that it adds nothing to the macro's VIN current; its gate adds ~2 fF to VBP
VINP vinp 0 {vdd}
XIU vinp 0 xdut.vbp vinp viu ldo_unit
VIU viu 0 0.9
* parameters visible to the control section as node voltages
VPIL pil 0 {iload}
* time-step cap: 20 ps at 1 mA, where the ripple rows and the model's agreement are judged and
* where the sub-ns skew between the aux branch and the register shows (design review R2);
* 50 ps at the other loads (at tt, 1 mA: ripple 7.691 mV at 50 ps against 7.694 mV at 20 ps)
.param tmaxp={(iload > 0.9m) && (iload < 1.1m) ? 20p : 50p}
VPTM ptm 0 {tmaxp}

.ic v(vout)=0.9 v(xdut.xcap.nz)=0.9 v(xdut.up)=0 v(xdut.upb)={vdd}
.tran 0.5n 3.3u 0 20p
.save v(vout) i(vin) i(viu) v(pil) v(ptm) v(vin) v(xdut.vbp) v(xdut.up) v(xdut.f0) v(xdut.f1)
+ v(xdut.f2)

.control
set wr_singlescale
set wr_vecnames
* 1. operating point: the sample's own unit current and the INIT code it asks for
op
let iu = i(viu)
let il = v(pil)
let vddv = v(vin)
let vbp0 = v(xdut.vbp)
* refuse a failed or unsettled operating point: Iu outside 10..200 uA or VBP at a rail
if (iu < 10u) | (iu > 200u) | (vbp0 < 0.02) | (vbp0 > vddv - 0.05)
  echo "reg: operating point out of range: iu=$&iu vbp=$&vbp0"
  quit 1
end
let code = floor(il/iu - 1.5 + 0.5)
if code < 0
  let code = 0
end
if code > 64
  let code = 64
end
* keep the operating point's results as variables: vectors stay behind in the op plot
set s_code = "$&code"
set s_iu_ua = "$&iu"
set s_il = "$&il"
set s_vdd = "$&vddv"
let tm = v(ptm)
set s_tmax = "$&tm"
alterparam initcode = $s_code
reset
* 2. transient
tran 0.5n 3.3u 0 $s_tmax
* window: 96 cycles after the release edge at 60 ns, then 64 cycles
let per = 20n
let t0 = 60n + 96*per
let t1 = t0 + 64*per
set s_t0 = "$&t0"
set s_t1 = "$&t1"
meas tran vavg AVG v(vout) from=$s_t0 to=$s_t1
meas tran vmax MAX v(vout) from=$s_t0 to=$s_t1
meas tran vmin MIN v(vout) from=$s_t0 to=$s_t1
meas tran ivin AVG i(vin) from=$s_t0 to=$s_t1
let ripple_mv = (vmax - vmin)*1e3
let vout_err_mv = (vavg - 0.9)*1e3
let ignd_ua = (-ivin - $s_il)*1e6
let iu_ua = $s_iu_ua*1e6
echo "init_code = $s_code"
echo "iu_ua = $&iu_ua"
echo "ripple_mv = $&ripple_mv"
echo "vout_err_mv = $&vout_err_mv"
echo "ignd_ua = $&ignd_ua"
* trace for tools/lco.py: UP, VBP and the keeper's frac bits
let up = v(xdut.up)
let vbp = v(xdut.vbp)
let f0 = v(xdut.f0)
let f1 = v(xdut.f1)
let f2 = v(xdut.f2)
echo "t0=$s_t0 period=20e-9 cycles=64 vdd=$s_vdd" > lco.args
linearize up vbp f0 f1 f2
wrdata lco_trace.txt up vbp f0 f1 f2
.endc
.end
