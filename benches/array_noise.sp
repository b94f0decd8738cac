cicldoripple array_noise bench: the array's current noise on VOUT, an estimate from .noise
* The units that a mode-1 cycle at 1 mA holds on (17 at tt) and the feed-forward branch (UP = 1)
* drive one node held at 0.9 V through a noiseless 10 ohm, with the bias servo, its decap and the
* 50 ohm VREF source in place. .noise gives the node's noise voltage, and over 10 ohm the current
* noise that the cells, the drivers and VBP put into VOUT. A clocked loop has no noise analysis
* in ngspice and its devices are silent in transient, so the VOUT figure is an estimate: the
* current noise integrated on the 400 pF bank over one clock period, which the loop corrects on
* the next decision.
* Figures: in_1mhz_pa and in_10mhz_pa (current noise density), vn_cycle_uv (rms VOUT noise
* charged in one 20 ns cycle: S_i weighted by the cycle's sinc^2 from 10 kHz to 100 MHz, over the
* 400 pF bank; slower noise is a drift that the loop tracks).
Vin vin 0 {vdd}
Vss vss 0 0
Vrefs vrefs 0 dc 0.9 ac 1
Rref vrefs vref 50
XCref vref vss cap_cmim w=30u l=30u m=30
Xbias vin vss vref vbp ldo_bias
Vena ena 0 {vdd}
Xff vin vss vbp ena d vin ldo_ffwd
X1 vin vss vbp ena d ldo_unit
X2 vin vss vbp ena d ldo_unit
X3 vin vss vbp ena d ldo_unit
X4 vin vss vbp ena d ldo_unit
X5 vin vss vbp ena d ldo_unit
X6 vin vss vbp ena d ldo_unit
X7 vin vss vbp ena d ldo_unit
X8 vin vss vbp ena d ldo_unit
X9 vin vss vbp ena d ldo_unit
X10 vin vss vbp ena d ldo_unit
X11 vin vss vbp ena d ldo_unit
X12 vin vss vbp ena d ldo_unit
X13 vin vss vbp ena d ldo_unit
X14 vin vss vbp ena d ldo_unit
X15 vin vss vbp ena d ldo_unit
X16 vin vss vbp ena d ldo_unit
X17 vin vss vbp ena d ldo_unit
* VOUT held at 0.9 V; about 1 mA through 10 ohm lifts the node 10 mV
Rsense d h 10 noisy=0
Vhold h 0 0.89
* KLU breaks .noise: this deck runs on Sparse
.option sparse
.control
op
let idc = i(vhold)*1e3
set s_idc = "$&idc"
noise v(d) Vrefs dec 20 10k 100meg
setplot noise1
* 20 points a decade from 10 kHz: 1 MHz is point 40, 10 MHz point 60
let f1 = frequency[40]
let f10 = frequency[60]
if (abs(f1 - 1e6) > 1e3) | (abs(f10 - 1e7) > 1e4)
  echo "array_noise: frequency grid moved: $&f1 $&f10"
  quit 1
end
let sv1 = onoise_spectrum[40]
let sv10 = onoise_spectrum[60]
let in_1mhz_pa = sv1/10*1e12
let in_10mhz_pa = sv10/10*1e12
* charge noise over one cycle: S_i(f) T^2 sinc^2(pi f T) summed over the grid (df = f ln10/20)
let si = (onoise_spectrum/10)^2
let x = pi*frequency*20e-9
let h2 = (20e-9*sin(x)/x)^2
let dq = si*h2*frequency*ln(10)/20
let q2 = mean(dq)*length(dq)
let vn_cycle_uv = sqrt(q2)/400e-12*1e6
echo "idc_ma = $s_idc"
echo "in_1mhz_pa = $&in_1mhz_pa"
echo "in_10mhz_pa = $&in_10mhz_pa"
echo "vn_cycle_uv = $&vn_cycle_uv"
.endc
.end
