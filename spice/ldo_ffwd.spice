* ldo_ffwd: the feed-forward branch, two units driven straight by the comparator's UP (beta = 2)
.subckt ldo_ffwd VIN VSS VBP UP VOUT RST_N
* local drive rail VBPA: each UP edge dumps the two gates' charge (about 2 x 12 fF) into C_a, not
* into the array's VBP (design review R6). No DC current in R_a, so VBPA = VBP
* R_a: rppd 7.5 squares = 2 kohm, tau 80 ns with C_a; 4 kohm with 20 pF lifted VBPA by 2 mV
XRa VBP VBPA VSS rppd w=1u l=7.5u b=0 m=1
* C_a: 30 plates of 30x30 um = 40.5 pF to VIN; one turn-on moves VBPA by about 0.6 mV
XCa VBPA VIN cap_cmim w=30u l=30u m=30
* branch A, device for device ldo_unit, its driver a NAND of UP and RST_N
XMPa ga UP VIN  VIN sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMNa ga UP na   VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMUa VOUT ga VIN VIN sg13_lv_pmos w=5u l=0.4u ng=1 m=1
* reset: RST_N low opens the pull-down and holds ga at VIN, whatever UP holds
* pull-up as narrow as XMPa: it holds ga against leakage only
XMPRa ga RST_N VIN VIN sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
* on VBPA's side, three 2 um fingers on XMNa's diffusion, the most that fit the branch pitch:
* beta_dyn 1.934 against 1.941 without it (ffwd_beta, tt, schematic; 1.939 against 1.946
* extracted), 1.932 at 4 um
XMNRa na RST_N VBPA VSS sg13_lv_nmos w=6u l=0.13u ng=3 m=1
* branch B, separate devices so that each draws its own mismatch
XMPb gb UP VIN  VIN sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMNb gb UP nb   VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMUb VOUT gb VIN VIN sg13_lv_pmos w=5u l=0.4u ng=1 m=1
XMPRb gb RST_N VIN VIN sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMNRb nb RST_N VBPA VSS sg13_lv_nmos w=6u l=0.13u ng=3 m=1
.ends ldo_ffwd
