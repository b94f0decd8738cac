* ldo_unit: one LSB of the cicldoripple PMOS array (architecture, sections 1 and 3).
* An inverter whose pull-down rail is VBP drives the unit PMOS: EN = VIN puts its gate on VBP
* (on: Iu = 45-64 uA at VOUT = 0.9 V, set by the replica servo in ldo_bias); EN = 0 puts its gate
* on VIN (off: 0.02 nA at tt, 0.1 nA at ss_hot). The unit sits in triode, V_SD = VIN - VOUT =
* 0.18-0.42 V. Each on/off cycle moves 12-15 fC of gate charge from VIN into VBP.
.subckt ldo_unit VIN VSS VBP EN VOUT
* pull-up to VIN: turns the unit off; kept narrow so that the crossover current it sends into VBP
* while EN moves stays small
XMP g EN VIN VIN sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
* pull-down to VBP: its gate drive is only VIN - VBP = 0.5-0.8 V, and the unit's current settles
* only when the gate is within a few mV of VBP (gm/I about 5.5 /V at tt). 2 um brings the unit
* to 99 % of Iu 0.3-0.5 ns after EN; 1 um lost 0.55 ns of each aux half-cycle at ff_cold.
* Source on VBP, bulk on VSS
XMN g EN VBP VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
* unit PMOS 5/0.4 um: VBP lands at 0.28-0.67 V over the corners (inside the servo's 0.2 V to
* VIN - 0.3 V), and with ldo_bias's replica of 0.25 um fingers it gives the flattest Iu over
* corners: Iu(ff_cold)/Iu(ss_hot) = 1.14, against 1.18-1.21 for 4/0.3, 3/0.25 and 4/0.25 um units
* (smaller gates, less charge). 2 um2 of gate: sigma(Vt) 1.6 mV by the kit's coefficient,
* about 0.9 % of Iu
XMU VOUT g VIN VIN sg13_lv_pmos w=5u l=0.4u ng=1 m=1
.ends ldo_unit
