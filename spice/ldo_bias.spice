* ldo_bias: replica servo for VBP, the gate-on rail of every unit driver. A 1/16-scale unit with
* its drain held at VREF by an OTA carries I_ref = VREF/R_ref, so each unit carries 16 I_ref.
.subckt ldo_bias VIN VSS VREF VBP
* ---- replica: four in series, each 4 fingers of 0.25/0.4 um ----
* the 0.25 um fingers' narrow-width gain takes back part of rppd's spread: Iu 50.0, 53.7, 56.8 uA
* at ss_hot, tt, ff_cold. Fingers of the unit's own kind, so the ratio is 16 at every corner
XMR1 r1 VBP VIN VIN sg13_lv_pmos w=1u l=0.4u ng=4 m=1
XMR2 r2 VBP r1  VIN sg13_lv_pmos w=1u l=0.4u ng=4 m=1
XMR3 r3 VBP r2  VIN sg13_lv_pmos w=1u l=0.4u ng=4 m=1
XMR4 VD VBP r3  VIN sg13_lv_pmos w=1u l=0.4u ng=4 m=1
* R_ref: rppd like R_z, 1050 squares = 270 kohm, I_ref 3.4 uA at tt (1/8 scale drew 6.7 uA)
XRref VD VSS VSS rppd w=1u l=1050u b=0 m=1

* ---- OTA bias: a resistor into a diode, not self-biased ----
* rhigh 4000 squares, 0.15 uA at tt
XRb VIN nb VSS rhigh w=0.5u l=2000u b=0 m=1
XMB nb nb VSS VSS sg13_lv_nmos w=1u l=2u ng=1 m=1
* tail x4: 0.75 uA at tt
XMT ns nb VSS VSS sg13_lv_nmos w=1u l=2u ng=1 m=4

* ---- first stage: NMOS pair at 0.9 V, PMOS mirror ----
* pair 2/4 um: 8 um2 each; long L keeps M2 out of triode at ss, 1.08 V, -20 C
XM1 np VD   ns VSS sg13_lv_nmos w=2u l=4u ng=1 m=1
XM2 A  VREF ns VSS sg13_lv_nmos w=2u l=4u ng=1 m=1
* short-L mirror: the gain is set by r_o alone, node A stays fast and swings to ground for slew
XM3 np np VIN VIN sg13_lv_pmos w=4u l=0.15u ng=1 m=1
XM4 A  np VIN VIN sg13_lv_pmos w=4u l=0.15u ng=1 m=1

* ---- second stage: PMOS CS into a 1:3 NMOS mirror pulling VBP down ----
* M6 at the mirror's density, so the stage balances at A = np (systematic offset under 1.5 mV)
XM6 B A VIN VIN sg13_lv_pmos w=1.15u l=0.15u ng=1 m=1
* short 0.5/1 um devices keep node B fast
XM7 B   B VSS VSS sg13_lv_nmos w=0.5u l=1u ng=1 m=1
XM8 VBP B VSS VSS sg13_lv_nmos w=0.5u l=1u ng=1 m=3
* pull-up of VBP, a mirror of M3
XM9 VBP np VIN VIN sg13_lv_pmos w=3.4u l=0.15u ng=1 m=1

* ---- VBP decap: 20 plates of 30x30 um = 27 pF to VIN ----
* with ldo_ffwd's 40.5 pF behind 2 kohm: 62 deg at ff_cold; VBP starts at VIN (units off) and
* follows VIN ripple
XCdec VBP VIN cap_cmim w=30u l=30u m=20
.ends ldo_bias
