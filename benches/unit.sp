* unit: one LSB of the array with VBP from ldo_bias, VOUT held at 0.9 V
* Prints iu_ua (unit current at VOUT = 0.9 V), gout_ua_per_v (-dI/dVOUT from 0.89 to 0.91 V),
* iu_off_na (unit with EN = 0 at VOUT = 0.9 V), ifrac_ratio (ldo_frac over ldo_unit), vbp_v and
* bias_iq_ua (ldo_bias current from VIN, I_ref included). The model takes Iu and dI/dVOUT from here.
Vinb vinb 0 {vdd}
Vin vin 0 {vdd}
Vss vss 0 0
Vrefs vrefs 0 0.9
Rref vrefs vref 50
XCref vref vss cap_cmim w=30u l=30u m=30
Xbias vinb vss vref vbp ldo_bias
* EN from the controller's bridge: VIN or 0 through 50 ohm
Vens ens 0 {vdd}
Ren ens en 50
Rens0 vss en0 50
Xu vin vss vbp en vu ldo_unit
Xoff vin vss vbp en0 voff ldo_unit
Xfr vin vss vbp en vfr ldo_frac
Vu vu 0 0.9
Voff voff 0 0.9
Vfr vfr 0 0.9
.control
op
let iu_ua = 1e6*i(Vu)
let iu_off_na = 1e9*i(Voff)
let ifrac_ratio = i(Vfr)/i(Vu)
let vbp_v = v(vbp)
let bias_iq_ua = -1e6*i(Vinb)
echo "iu_ua = $&iu_ua"
echo "iu_off_na = $&iu_off_na"
echo "ifrac_ratio = $&ifrac_ratio"
echo "vbp_v = $&vbp_v"
echo "bias_iq_ua = $&bias_iq_ua"
dc Vu 0.89 0.91 0.02
let gout_ua_per_v = 1e6*(i(Vu)[0]-i(Vu)[1])/0.02
echo "gout_ua_per_v = $&gout_ua_per_v"
.endc
.end
