cicldoripple cmp_noise bench: the comparator's input-referred thermal noise, an estimate
* A StrongARM decides on the difference of the charges its input pair pulls from XA and XB in the
* first phase of an evaluation, until XA and XB have fallen about a threshold and the latch takes
* over (t_int). The pair's white current noise integrated over t_int refers to the input as
*   vn^2 = 2 * 4 k T gamma / gm_side / (2 t_int)      (two sides; noise bandwidth 1/(2 t_int))
* gm_side: both devices of one side (XM1A + XM1B), each the mean over t_int; gamma = 1
* (L = 0.35 um); t_int: from the clock at VIN/2 to XA at VIN - 0.3 V. The clock is an ideal
* 100 ps edge. Only the pair's thermal noise: the latch's, the tail's and flicker noise are left
* out, so this is an estimate, not a bound. The inputs: VREF = 0.9 V, VFB 0.5 mV above.
* Not .noise: at the DC operating point with CLK high the latch sits balanced with the pair at
* 5 mV of V_DS, the end of an evaluation rather than its first phase, and there .noise refers
* 433 nV/sqrt(Hz) at 100 MHz to the input (tt), the latch's own noise over a pair without gain.
.include $ROOT/spice/ldo_cmp.spice
VIN vin 0 {vdd}
VCK ck 0 PULSE(0 {vdd} 2n 100p 100p 9.9n 20n)
VSEL sel 0 0
VREF vref 0 0.9
VFB vfb 0 0.9005
XCMP vin 0 ck sel vref vfb up upb up2 ldo_cmp
CUP up 0 15f
CUP2 up2 0 10f
* the simulation temperature, in C, as a node voltage for the control block
BTK tk 0 V = temper
RTK tk 0 1
.tran 5p 6n 0 5p
.save v(tk) v(vin) v(ck) v(xcmp.xa) @n.xcmp.xm1a.nsg13_lv_nmos[gm] @n.xcmp.xm1b.nsg13_lv_nmos[gm]
.control
run
let vh = v(vin)[0]/2
let vx = v(vin)[0] - 0.3
set s_vh = "$&vh"
set s_vx = "$&vx"
meas tran tck when v(ck)=$s_vh rise=1
meas tran txa when v(xcmp.xa)=$s_vx fall=1
* gm of one side: the mean of each half over the first phase
set s_t1 = "$&tck"
set s_tx = "$&txa"
meas tran gma avg @n.xcmp.xm1a.nsg13_lv_nmos[gm] from=$s_t1 to=$s_tx
meas tran gmb avg @n.xcmp.xm1b.nsg13_lv_nmos[gm] from=$s_t1 to=$s_tx
let tkel = v(tk)[0] + 273.15
let gm_side = gma + gmb
let tint = txa - tck
let vn2 = 2*4*1.380649e-23*tkel/gm_side/(2*tint)
let gm_side_ms = gm_side*1e3
let tint_ps = tint*1e12
let vn_uv = sqrt(vn2)*1e6
echo "gm_side_ms = $&gm_side_ms"
echo "tint_ps = $&tint_ps"
echo "vn_uv = $&vn_uv"
.endc
.end
