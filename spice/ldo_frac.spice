* ldo_frac: quarter-LSB unit for the mode-1 keeper (architecture, sections 1.3 and 3):
* I_frac = 0.2-0.35 Iu at VOUT = 0.9 V (0.248-0.253 Iu at ss_hot, tt and ff_cold; 0.246-0.262
* over five mismatch samples at each). Same driver as ldo_unit.
.subckt ldo_frac VIN VSS VBP EN VOUT
* driver identical to ldo_unit's, so that a quarter unit switches on the same edge
XMP g EN VIN VIN sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMN g EN VBP VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
* quarter-width PMOS at the unit's length. A 1.25 um finger runs about 8 % stronger per width
* than the unit's 5 um one (0.27 Iu); 1.15 um brings it to 0.25 Iu. Chosen over four units in
* series (0.244-0.254 Iu) for a quarter of the gate charge into VBP and a flatter ratio over
* corners (0.268-0.273 Iu at 1.25 um)
XMU VOUT g VIN VIN sg13_lv_pmos w=1.15u l=0.4u ng=1 m=1
.ends ldo_frac
