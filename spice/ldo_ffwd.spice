* ldo_ffwd: the feed-forward auxiliary branch (beta = 2) driven straight by the comparator's UP
* (specification, section 1; architecture, section 3). Two branches, each device for device the
* ldo_unit (driver + 5/0.4 um PMOS), so that I(ffwd) = 2 Iu at VOUT = 0.9 V.
* The two drivers pull down to VBPA, a local copy of VBP behind R_a and C_a (the design review's
* R6, second fix): each UP rising edge dumps the two gates' charge (about 2 x 12 fC) into C_a
* instead of stepping the array's VBP, which on its own cost the 32 units on about 0.04 Iu of
* dynamic beta. At DC no current flows in R_a, so VBPA = VBP and beta is that of two units.
* With UP toggling every clock (ffwd_beta bench) dynamic beta is 1.934-1.939 at ss_hot, tt and
* ff_cold; most of what is left is each edge's 0.3-0.5 ns turn-on.
.subckt ldo_ffwd VIN VSS VBP UP VOUT
* R_a: rppd 7.5 squares = 2 kohm; with C_a, tau = 80 ns (two UP periods), so the array's VBP
* sees the aux charge as a smooth current. Its mean (about 0.5 uA at ff_cold while UP toggles
* every clock) lifts VBPA by about 1 mV, -0.6 % of 2 Iu; 4 kohm with 20 pF lifted it 2 mV
XRa VBP VBPA VSS rppd w=1u l=7.5u b=0 m=1
* C_a: 30 plates of 30x30 um = 40.5 pF to VIN: one aux turn-on moves VBPA by about 0.6 mV
XCa VBPA VIN cap_cmim w=30u l=30u m=30
* branch A: as ldo_unit
XMPa ga UP VIN  VIN sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMNa ga UP VBPA VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMUa VOUT ga VIN VIN sg13_lv_pmos w=5u l=0.4u ng=1 m=1
* branch B: as ldo_unit (separate devices, not m=2: each branch draws its own mismatch)
XMPb gb UP VIN  VIN sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMNb gb UP VBPA VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMUb VOUT gb VIN VIN sg13_lv_pmos w=5u l=0.4u ng=1 m=1
.ends ldo_ffwd
