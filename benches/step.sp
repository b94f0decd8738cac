cicldoripple step bench: load step 1.0 to 1.2 mA with 20 ns edges
* Stimulus as the reg bench (VIN = {vdd}, VREF and CLK through 50 ohm, 100 ps clock edges, INIT
* from the sample's own unit current by an operating point, VOUT starting at VREF). The load is
* 1.0 mA until tstep, then rises to 1.2 mA in 20 ns. Figure: undershoot_mv = mean VOUT over the
* 32 cycles before the step minus the lowest VOUT in the 1 us after it. Also printed: the keeper's
* frac (quarter units on) before and after the step, and the mean VOUT after it.
.param ilo=1.0m
.param ihi=1.2m
.param tper=20n
.param trel=50n
.param tstep=2.63u
.param initcode=16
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
ILOAD vout 0 PWL(0 {ilo} {tstep} {ilo} {tstep+20n} {ihi})
XDUT vin 0 vout vref clk rstn i6 i5 i4 i3 i2 i1 i0 keep cicldoripple

* probe unit for the operating point (see the reg bench)
VINP vinp 0 {vdd}
XIU vinp 0 xdut.vbp vinp viu ldo_unit
VIU viu 0 0.9
VPIL pil 0 {ilo}

.ic v(vout)=0.9 v(xdut.xcap.nz)=0.9 v(xdut.up)=0 v(xdut.upb)={vdd}
.tran 0.5n 3.7u 0 50p
.save v(vout) i(viu) v(pil) v(vin) v(xdut.vbp) v(xdut.f0) v(xdut.f1) v(xdut.f2)

.control
* 1. operating point: the sample's own unit current and the INIT code for 1.0 mA
op
let iu = i(viu)
let il = v(pil)
let vddv = v(vin)
let vbp0 = v(xdut.vbp)
if (iu < 10u) | (iu > 200u) | (vbp0 < 0.02) | (vbp0 > vddv - 0.05)
  echo "step: operating point out of range: iu=$&iu vbp=$&vbp0"
  quit 1
end
let code = floor(il/iu - 1.5 + 0.5)
if code < 0
  let code = 0
end
set s_code = "$&code"
set s_half = "$&vddv"
alterparam initcode = $s_code
reset
* 2. transient: settle at 1.0 mA, step at 2.63 us, watch 1 us after it
tran 0.5n 3.7u 0 50p
let ts = 2.63u
let tb = ts - 32*20n
let ta = ts + 1u
let ta0 = ta - 640n
set s_ts = "$&ts"
set s_tb = "$&tb"
set s_ta = "$&ta"
set s_ta0 = "$&ta0"
meas tran vbefore AVG v(vout) from=$s_tb to=$s_ts
meas tran vlow MIN v(vout) from=$s_ts to=$s_ta
meas tran vafter AVG v(vout) from=$s_ta0 to=$s_ta
let half = $s_half/2
let fsum = (v(xdut.f0) gt half) + (v(xdut.f1) gt half) + (v(xdut.f2) gt half)
meas tran frac_before FIND fsum AT=$s_tb
meas tran frac_after FIND fsum AT=$s_ta
let undershoot_mv = (vbefore - vlow)*1e3
let vafter_err_mv = (vafter - 0.9)*1e3
echo "init_code = $s_code"
echo "undershoot_mv = $&undershoot_mv"
echo "vafter_err_mv = $&vafter_err_mv"
.endc
.end
