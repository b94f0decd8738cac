* ldo_cap: the 400 pF output bank, C_hf on VOUT and the lead zero R_z in series with C_main
.subckt ldo_cap VOUT VSS
* C_hf: 30 plates of 30x30 um = 40.5 pF, equal to C_ref so that kickback is common mode; it takes
* the sub-ns skew between the branch and the register (R_z C_hf = 5 ns << T)
XChf VOUT VSS cap_cmim w=30u l=30u m=30
* R_z: rppd like R_ref, 10 x 4.75 um = 130 ohm at typ (0.475 squares plus the heads); z = R_z
* C_main / T = 2.3 at tt and 1.9 at ff_cold (low R, low C), above the 1.8 that holds every start
* out of mode 2 and 3; 85 ohm (z = 1.2 at ff_cold) let mode-3 bursts through. 10 um wide for the
* ~1 mA edge currents
XRz VOUT nz VSS rppd w=10u l=4.75u b=0 m=1
* C_main: 267 plates = 360 pF
XCmain nz VSS cap_cmim w=30u l=30u m=267
.ends ldo_cap
