* ldo_frac: a quarter of an array unit, the keeper's coarse cell
.subckt ldo_frac VIN VSS VBP EN VOUT
* driver as ldo_unit's, so that the cell switches on the same edge
XMP g EN VIN VIN sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMN g EN VBP VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
* 1.15/0.4 um: 0.248-0.253 Iu over the corners (a 1.25 um finger runs 8 % strong per width)
XMU VOUT g VIN VIN sg13_lv_pmos w=1.15u l=0.4u ng=1 m=1
.ends ldo_frac
