* ldo_cap: the 400 pF output bank of cicldoripple.
* C_hf sits straight on VOUT and takes the sub-ns skew between the aux branch and the register
* (R_z*C_hf = 3.4 ns << T = 20 ns). R_z in series with C_main places the loop's lead zero at
* z = R_z*C_main/T = 85 ohm * 360 pF / 20 ns = 1.5 clock periods.
* cap_cmim: 1.5 fF/um2; a 30 x 30 um plate is 1.35 pF.
.subckt ldo_cap VOUT VSS
* C_hf: 30 plates = 40.5 pF, equal to C_ref on VREF so that comparator kickback is common mode
XChf VOUT VSS cap_cmim w=30u l=30u m=30
* R_z: rppd, the same material as the bias servo's R_ref; 10 um x 3 um = 85 ohm at typ (one
* square count 0.3 at 260 ohm/sq plus the heads); 10 um wide for the ~1 mA edge currents
XRz VOUT nz VSS rppd w=10u l=3u b=0 m=1
* C_main: 267 plates = 360 pF
XCmain nz VSS cap_cmim w=30u l=30u m=267
.ends ldo_cap
