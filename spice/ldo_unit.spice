* ldo_unit: one LSB of the array, an inverter driver whose pull-down rail is VBP and the unit PMOS
.subckt ldo_unit VIN VSS VBP EN VOUT
* pull-up to VIN (off): narrow, so that little crossover current reaches VBP
XMP g EN VIN VIN sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
* pull-down to VBP (on): its drive is only VIN - VBP; 2 um settles the unit within 0.3-0.5 ns
* (1 um lost 0.55 ns of each aux half-cycle at ff_cold). Source on VBP, bulk on VSS
XMN g EN VBP VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
* unit PMOS 5/0.4 um, in triode at V_SD 0.18-0.42 V: Iu 50-57 uA over the corners with ldo_bias's
* replica, VBP inside the servo's range, 2 um2 of gate (about 0.9 % of Iu sigma)
XMU VOUT g VIN VIN sg13_lv_pmos w=5u l=0.4u ng=1 m=1
.ends ldo_unit
