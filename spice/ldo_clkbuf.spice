* ldo_clkbuf: clock buffer of cicldoripple, with the comparator's own clock.
* CLK: the buffered clock for the controller. CKC: the comparator's clock, equal to CLK except on
* the cycles that EV2 enables, where a short low gap from ta to tb precharges the comparator and it
* evaluates a second time from tb (the keeper's early second evaluation). SEL = CLK delayed by ta
* on those cycles: high from ta, after the first decision, until ta after the falling edge, after
* the second decision's precharge, so that the second decision goes to its own latch.
* The delays are rppd-cmim RC stages, so they follow the output bank's R_z C time constant.
.subckt ldo_clkbuf VIN VSS CLKIN EV2 CLK CKC SEL
* ---- plain clock: a taper of 3 ----
XM1 ckb CLKIN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XM2 ckb CLKIN VIN VIN sg13_lv_pmos w=2u l=0.13u ng=1
* drives the controller's clock input and four gates
XM3 CLK ckb VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XM4 CLK ckb VIN VIN sg13_lv_pmos w=2u l=0.13u ng=1
* ---- the delay chain's clock, CLK AND EV2: the chain only runs on enabled cycles. EV2 moves
* just after CLK falls, so the gate never cuts a pulse ----
XM31 ckgb CLK n31 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XM32 n31 EV2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XM33 ckgb CLK VIN VIN sg13_lv_pmos w=0.5u l=0.13u ng=1
XM34 ckgb EV2 VIN VIN sg13_lv_pmos w=0.5u l=0.13u ng=1
XM35 ckg ckgb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XM36 ckg ckgb VIN VIN sg13_lv_pmos w=1u l=0.13u ng=1

* ---- delay stages: RC, then two inverters. Both are narrow and long, so the slow edges cost
* little crowbar current; the edges sharpen stage by stage ----
* da = ckg delayed by ta, about 4 ns at tt
XR1 ckg r1 VSS rppd w=0.5u l=160u b=0 m=1
XC1 r1 VSS cap_cmim w=2.6u l=2.6u m=1
XM5 r1b r1 VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1
XM6 r1b r1 VIN VIN sg13_lv_pmos w=0.3u l=1u ng=1
XM7 da r1b VSS VSS sg13_lv_nmos w=0.15u l=0.5u ng=1
XM8 da r1b VIN VIN sg13_lv_pmos w=0.3u l=0.5u ng=1
* db = da delayed by a further 1.5 ns (tb about 5 ns); dbb its inverse
XR2 da r2 VSS rppd w=0.5u l=100u b=0 m=1
XC2 r2 VSS cap_cmim w=2.6u l=2.6u m=1
XM9 r2b r2 VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1
XM10 r2b r2 VIN VIN sg13_lv_pmos w=0.3u l=1u ng=1
XM11 db r2b VSS VSS sg13_lv_nmos w=0.15u l=0.5u ng=1
XM12 db r2b VIN VIN sg13_lv_pmos w=0.3u l=0.5u ng=1
XM13 dbb db VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XM14 dbb db VIN VIN sg13_lv_pmos w=0.6u l=0.13u ng=1

* ---- gapb = NAND(EV2, da, dbb): low from ta to tb on enabled cycles ----
XM15 gapb EV2 n15 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XM16 n15 da n16 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XM17 n16 dbb VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XM18 gapb EV2 VIN VIN sg13_lv_pmos w=0.5u l=0.13u ng=1
XM19 gapb da VIN VIN sg13_lv_pmos w=0.5u l=0.13u ng=1
XM20 gapb dbb VIN VIN sg13_lv_pmos w=0.5u l=0.13u ng=1
* ---- CKC = CLK AND gapb ----
XM21 ckcb CLK n21 VSS sg13_lv_nmos w=1u l=0.13u ng=1
XM22 n21 gapb VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XM23 ckcb CLK VIN VIN sg13_lv_pmos w=1u l=0.13u ng=1
XM24 ckcb gapb VIN VIN sg13_lv_pmos w=1u l=0.13u ng=1
* a 100 ps edge into the comparator's ~12 fF at ss_hot
XM25 CKC ckcb VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1
XM26 CKC ckcb VIN VIN sg13_lv_pmos w=3u l=0.13u ng=1
* ---- SEL = da, buffered ----
XM27 selb da VSS VSS sg13_lv_nmos w=0.15u l=0.5u ng=1
XM28 selb da VIN VIN sg13_lv_pmos w=0.3u l=0.5u ng=1
XM29 SEL selb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XM30 SEL selb VIN VIN sg13_lv_pmos w=1u l=0.13u ng=1
.ends ldo_clkbuf
