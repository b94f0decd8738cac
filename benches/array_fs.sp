* array_fs: full-scale current of the 64-unit PMOS array at VOUT = 0.9 V
* All 64 units on (separate instances: each draws its own mismatch), VBP from ldo_bias, VOUT held
* at 0.9 V by a source. Prints fs_ma (total current into VOUT) and iu_ua = fs/64.
* VREF: 0.9 V through 50 ohm with the macro's 40.5 pF C_ref on the macro side.
Vin vin 0 {vdd}
Vss vss 0 0
Vrefs vrefs 0 0.9
Rref vrefs vref 50
XCref vref vss cap_cmim w=30u l=30u m=30
Xbias vin vss vref vbp ldo_bias
* EN of every unit at VIN through 50 ohm (the controller's bridge output)
Vens ens 0 {vdd}
Ren ens en 50
X1 vin vss vbp en vout ldo_unit
X2 vin vss vbp en vout ldo_unit
X3 vin vss vbp en vout ldo_unit
X4 vin vss vbp en vout ldo_unit
X5 vin vss vbp en vout ldo_unit
X6 vin vss vbp en vout ldo_unit
X7 vin vss vbp en vout ldo_unit
X8 vin vss vbp en vout ldo_unit
X9 vin vss vbp en vout ldo_unit
X10 vin vss vbp en vout ldo_unit
X11 vin vss vbp en vout ldo_unit
X12 vin vss vbp en vout ldo_unit
X13 vin vss vbp en vout ldo_unit
X14 vin vss vbp en vout ldo_unit
X15 vin vss vbp en vout ldo_unit
X16 vin vss vbp en vout ldo_unit
X17 vin vss vbp en vout ldo_unit
X18 vin vss vbp en vout ldo_unit
X19 vin vss vbp en vout ldo_unit
X20 vin vss vbp en vout ldo_unit
X21 vin vss vbp en vout ldo_unit
X22 vin vss vbp en vout ldo_unit
X23 vin vss vbp en vout ldo_unit
X24 vin vss vbp en vout ldo_unit
X25 vin vss vbp en vout ldo_unit
X26 vin vss vbp en vout ldo_unit
X27 vin vss vbp en vout ldo_unit
X28 vin vss vbp en vout ldo_unit
X29 vin vss vbp en vout ldo_unit
X30 vin vss vbp en vout ldo_unit
X31 vin vss vbp en vout ldo_unit
X32 vin vss vbp en vout ldo_unit
X33 vin vss vbp en vout ldo_unit
X34 vin vss vbp en vout ldo_unit
X35 vin vss vbp en vout ldo_unit
X36 vin vss vbp en vout ldo_unit
X37 vin vss vbp en vout ldo_unit
X38 vin vss vbp en vout ldo_unit
X39 vin vss vbp en vout ldo_unit
X40 vin vss vbp en vout ldo_unit
X41 vin vss vbp en vout ldo_unit
X42 vin vss vbp en vout ldo_unit
X43 vin vss vbp en vout ldo_unit
X44 vin vss vbp en vout ldo_unit
X45 vin vss vbp en vout ldo_unit
X46 vin vss vbp en vout ldo_unit
X47 vin vss vbp en vout ldo_unit
X48 vin vss vbp en vout ldo_unit
X49 vin vss vbp en vout ldo_unit
X50 vin vss vbp en vout ldo_unit
X51 vin vss vbp en vout ldo_unit
X52 vin vss vbp en vout ldo_unit
X53 vin vss vbp en vout ldo_unit
X54 vin vss vbp en vout ldo_unit
X55 vin vss vbp en vout ldo_unit
X56 vin vss vbp en vout ldo_unit
X57 vin vss vbp en vout ldo_unit
X58 vin vss vbp en vout ldo_unit
X59 vin vss vbp en vout ldo_unit
X60 vin vss vbp en vout ldo_unit
X61 vin vss vbp en vout ldo_unit
X62 vin vss vbp en vout ldo_unit
X63 vin vss vbp en vout ldo_unit
X64 vin vss vbp en vout ldo_unit
Vout vout 0 0.9
.control
op
let fs_ma = 1e3*i(Vout)
let iu_ua = 1e6*i(Vout)/64
let vbp_v = v(vbp)
echo "fs_ma = $&fs_ma"
echo "iu_ua = $&iu_ua"
echo "vbp_v = $&vbp_v"
.endc
.end
