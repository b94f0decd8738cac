* stability: loop gain of the ldo_bias replica servo with its VBP decap, and its start-up
* Load on VBP: the 64 ldo_unit drivers and gates (separate instances) and the two-branch ldo_ffwd;
* pm_deg is the least phase margin over three load states: all off, half on (units 1-32 and the
* aux), all on. VREF: 0.9 V through 50 ohm with 40.5 pF on the macro side, as in the macro.
*
* Loop break: the loop is closed inside ldo_bias (no node of it is a port), so the return ratio
* is taken from the closed loop itself. The OTA's input is VD - VREF; with VREF driven (ac 1),
* H = v(VD)/v(VREF) at the two OTA gates and T = H/(1 - H). Against a copy of the cell with an
* inductor break (1 GH, 1 F) at the gate of the replica-side input device, run outside signoff at
* tt, ss_hot and ff_cold, the crossover agreed within 6 % and the phase margin within 1 deg. The
* low-frequency gain reads high by this method (64, 43, 80 dB against 59, 43, 64 dB with the
* break: the OTA's common-mode response enters there), so dc_gain_db is an upper estimate.
* Figures: pm_deg (least over the three states), ugf_mhz and dc_gain_db (at that state);
* start-up: bias_settle_us (from t = 0 to the last entry of the unit current into +-1 % of its
* final value), iu_peak_ratio (largest unit current over final), vbp_slew_v_per_us (fastest fall).
Vin vin 0 {vdd}
Vss vss 0 0
Vrefs vrefs 0 dc 0.9 ac 1
Rref vrefs vref 50
XCref vref vss cap_cmim w=30u l=30u m=30
Xbias vin vss vref vbp ldo_bias
Vena ena 0 {vdd}
Venb enb 0 {vdd}
Vup up 0 {vdd}
X1 vin vss vbp ena vout ldo_unit
X2 vin vss vbp ena vout ldo_unit
X3 vin vss vbp ena vout ldo_unit
X4 vin vss vbp ena vout ldo_unit
X5 vin vss vbp ena vout ldo_unit
X6 vin vss vbp ena vout ldo_unit
X7 vin vss vbp ena vout ldo_unit
X8 vin vss vbp ena vout ldo_unit
X9 vin vss vbp ena vout ldo_unit
X10 vin vss vbp ena vout ldo_unit
X11 vin vss vbp ena vout ldo_unit
X12 vin vss vbp ena vout ldo_unit
X13 vin vss vbp ena vout ldo_unit
X14 vin vss vbp ena vout ldo_unit
X15 vin vss vbp ena vout ldo_unit
X16 vin vss vbp ena vout ldo_unit
X17 vin vss vbp ena vout ldo_unit
X18 vin vss vbp ena vout ldo_unit
X19 vin vss vbp ena vout ldo_unit
X20 vin vss vbp ena vout ldo_unit
X21 vin vss vbp ena vout ldo_unit
X22 vin vss vbp ena vout ldo_unit
X23 vin vss vbp ena vout ldo_unit
X24 vin vss vbp ena vout ldo_unit
X25 vin vss vbp ena vout ldo_unit
X26 vin vss vbp ena vout ldo_unit
X27 vin vss vbp ena vout ldo_unit
X28 vin vss vbp ena vout ldo_unit
X29 vin vss vbp ena vout ldo_unit
X30 vin vss vbp ena vout ldo_unit
X31 vin vss vbp ena vout ldo_unit
X32 vin vss vbp ena vout ldo_unit
X33 vin vss vbp enb vout ldo_unit
X34 vin vss vbp enb vout ldo_unit
X35 vin vss vbp enb vout ldo_unit
X36 vin vss vbp enb vout ldo_unit
X37 vin vss vbp enb vout ldo_unit
X38 vin vss vbp enb vout ldo_unit
X39 vin vss vbp enb vout ldo_unit
X40 vin vss vbp enb vout ldo_unit
X41 vin vss vbp enb vout ldo_unit
X42 vin vss vbp enb vout ldo_unit
X43 vin vss vbp enb vout ldo_unit
X44 vin vss vbp enb vout ldo_unit
X45 vin vss vbp enb vout ldo_unit
X46 vin vss vbp enb vout ldo_unit
X47 vin vss vbp enb vout ldo_unit
X48 vin vss vbp enb vout ldo_unit
X49 vin vss vbp enb vout ldo_unit
X50 vin vss vbp enb vout ldo_unit
X51 vin vss vbp enb vout ldo_unit
X52 vin vss vbp enb vout ldo_unit
X53 vin vss vbp enb vout ldo_unit
X54 vin vss vbp enb vout ldo_unit
X55 vin vss vbp enb vout ldo_unit
X56 vin vss vbp enb vout ldo_unit
X57 vin vss vbp enb vout ldo_unit
X58 vin vss vbp enb vout ldo_unit
X59 vin vss vbp enb vout ldo_unit
X60 vin vss vbp enb vout ldo_unit
X61 vin vss vbp enb vout ldo_unit
X62 vin vss vbp enb vout ldo_unit
X63 vin vss vbp enb vout ldo_unit
X64 vin vss vbp enb vout ldo_unit
Xff vin vss vbp up vout vin ldo_ffwd
Vout vout 0 0.9
*
* Start-up from rest, on a second copy: VIN and VREF rise from 0 V in 100 ns at t = 0; 32 units
* and the aux have EN tied to VIN, unit XS1 is measured into VOUT = 0.9 V.
Vins vins 0 pwl(0 0 100n {vdd})
Vrefss vrefss 0 pwl(0 0 100n 0.9)
Rrefs vrefss vrefs2 50
XCrefs vrefs2 vss cap_cmim w=30u l=30u m=30
Xbiass vins vss vrefs2 vbps ldo_bias
XS1 vins vss vbps vins vouts1 ldo_unit
XS2 vins vss vbps vins vouts ldo_unit
XS3 vins vss vbps vins vouts ldo_unit
XS4 vins vss vbps vins vouts ldo_unit
XS5 vins vss vbps vins vouts ldo_unit
XS6 vins vss vbps vins vouts ldo_unit
XS7 vins vss vbps vins vouts ldo_unit
XS8 vins vss vbps vins vouts ldo_unit
XS9 vins vss vbps vins vouts ldo_unit
XS10 vins vss vbps vins vouts ldo_unit
XS11 vins vss vbps vins vouts ldo_unit
XS12 vins vss vbps vins vouts ldo_unit
XS13 vins vss vbps vins vouts ldo_unit
XS14 vins vss vbps vins vouts ldo_unit
XS15 vins vss vbps vins vouts ldo_unit
XS16 vins vss vbps vins vouts ldo_unit
XS17 vins vss vbps vins vouts ldo_unit
XS18 vins vss vbps vins vouts ldo_unit
XS19 vins vss vbps vins vouts ldo_unit
XS20 vins vss vbps vins vouts ldo_unit
XS21 vins vss vbps vins vouts ldo_unit
XS22 vins vss vbps vins vouts ldo_unit
XS23 vins vss vbps vins vouts ldo_unit
XS24 vins vss vbps vins vouts ldo_unit
XS25 vins vss vbps vins vouts ldo_unit
XS26 vins vss vbps vins vouts ldo_unit
XS27 vins vss vbps vins vouts ldo_unit
XS28 vins vss vbps vins vouts ldo_unit
XS29 vins vss vbps vins vouts ldo_unit
XS30 vins vss vbps vins vouts ldo_unit
XS31 vins vss vbps vins vouts ldo_unit
XS32 vins vss vbps vins vouts ldo_unit
XS33 vins vss vbps vss vouts ldo_unit
XS34 vins vss vbps vss vouts ldo_unit
XS35 vins vss vbps vss vouts ldo_unit
XS36 vins vss vbps vss vouts ldo_unit
XS37 vins vss vbps vss vouts ldo_unit
XS38 vins vss vbps vss vouts ldo_unit
XS39 vins vss vbps vss vouts ldo_unit
XS40 vins vss vbps vss vouts ldo_unit
XS41 vins vss vbps vss vouts ldo_unit
XS42 vins vss vbps vss vouts ldo_unit
XS43 vins vss vbps vss vouts ldo_unit
XS44 vins vss vbps vss vouts ldo_unit
XS45 vins vss vbps vss vouts ldo_unit
XS46 vins vss vbps vss vouts ldo_unit
XS47 vins vss vbps vss vouts ldo_unit
XS48 vins vss vbps vss vouts ldo_unit
XS49 vins vss vbps vss vouts ldo_unit
XS50 vins vss vbps vss vouts ldo_unit
XS51 vins vss vbps vss vouts ldo_unit
XS52 vins vss vbps vss vouts ldo_unit
XS53 vins vss vbps vss vouts ldo_unit
XS54 vins vss vbps vss vouts ldo_unit
XS55 vins vss vbps vss vouts ldo_unit
XS56 vins vss vbps vss vouts ldo_unit
XS57 vins vss vbps vss vouts ldo_unit
XS58 vins vss vbps vss vouts ldo_unit
XS59 vins vss vbps vss vouts ldo_unit
XS60 vins vss vbps vss vouts ldo_unit
XS61 vins vss vbps vss vouts ldo_unit
XS62 vins vss vbps vss vouts ldo_unit
XS63 vins vss vbps vss vouts ldo_unit
XS64 vins vss vbps vss vouts ldo_unit
Xffs vins vss vbps vins vouts vins ldo_ffwd
Vouts1 vouts1 0 0.9
Vouts vouts 0 0.9
.control
op
let vv = v(vin)
set vvs = "$&vv"
set pmmin = 1000
set okflag = 1
set ugfw = 0
set dcw = 0
foreach st 0 1 2
  if $st = 0
    alter Vena dc = 0
    alter Venb dc = 0
    alter Vup dc = 0
  end
  if $st = 1
    alter Vena dc = $vvs
    alter Venb dc = 0
    alter Vup dc = $vvs
  end
  if $st = 2
    alter Vena dc = $vvs
    alter Venb dc = $vvs
    alter Vup dc = $vvs
  end
  ac dec 40 10 1e9
  let hh = v(xbias.vd)/v(vref)
  let tt = hh/(1 - hh)
  let tdb = db(tt)
  let tph = 180/pi*cph(tt)
  let ugf = -1
  let phu = 1000
  let dcg = -1000
  meas ac ugf when tdb=0 fall=1
  meas ac phu find tph at=ugf
  meas ac dcg find tdb at=10
  if ugf < 0 | phu > 360 | dcg < -999
    echo "state $st: a measure failed, no figure"
    set okflag = 0
  end
  let pm = 180 + phu
  let ugfm = ugf/1e6
  echo "state $st: pm $&pm deg, ugf $&ugfm MHz, dc gain $&dcg dB"
  if pm < $pmmin
    set pmmin = "$&pm"
    set ugfw = "$&ugfm"
    set dcw = "$&dcg"
  end
end
if $okflag = 0
  quit 1
end
echo "pm_deg = $pmmin"
echo "ugf_mhz = $ugfw"
echo "dc_gain_db = $dcw"
*
* start-up from rest
save v(vbps) i(Vouts1)
tran 1n 5u 0 2n
let iu = i(Vouts1)
let iufin = -1
let tset = -1
let iupk = -1
let slew = 1
meas tran iufin avg iu from=4.5u to=5u
let rel = abs(iu/iufin - 1)
meas tran tset when rel=0.01 fall=last
meas tran iupk max iu from=100n to=5u
let dvbp = deriv(v(vbps))
meas tran slew min dvbp from=100n to=4u
if iufin < 0 | tset < 0 | iupk < 0 | slew > 0
  echo "start-up: a measure failed, no figure"
  quit 1
end
let bias_settle_us = tset*1e6
let iu_peak_ratio = iupk/iufin
let vbp_slew_v_per_us = -slew/1e6
echo "bias_settle_us = $&bias_settle_us"
echo "iu_peak_ratio = $&iu_peak_ratio"
echo "vbp_slew_v_per_us = $&vbp_slew_v_per_us"
.endc
.end
