* ldo_clkbuf: clock buffer of cicldoripple, two inverters (non-inverting).
* Drives the comparator's clock input: its gates (tail switch and two precharge PMOS, ~8 fF)
* plus ~20 fF of controller clock input and wire, with edges of at most 100 ps, within 6 uA at
* 50 MHz. Simulated in the cmp_offset bench: 10-90 % rise 79 ps at ss_hot, 38 ps at ff_cold;
* 4.0 uA at ff_cold.
.subckt ldo_clkbuf VIN VSS CLKIN CLK
* first stage: a taper of 3 to the second stage; its gates are all that the 50 ohm source sees
XM1 ckb CLKIN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XM2 ckb CLKIN VIN VIN sg13_lv_pmos w=2u l=0.13u ng=1
* second stage: sized for the 100 ps edge into ~30 fF at ss, 1.08 V, 85 C (2/4 um gave 101 ps);
* PMOS twice the NMOS for equal rise and fall
XM3 CLK ckb VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2
XM4 CLK ckb VIN VIN sg13_lv_pmos w=6u l=0.13u ng=2
.ends ldo_clkbuf
