* ldo_fine: one sixteenth of an array unit, the keeper's finest cell (two make its 1/8 cell)
.subckt ldo_fine VIN VSS VBP EN VOUT
* driver as ldo_unit's, so that the cell switches on the same edge
XMP g EN VIN VIN sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMN g EN VBP VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
* 0.5/0.9 um: 0.061-0.07 Iu over the corners (0.5/0.8 um gave 0.064-0.073); 0.45 um2, so its
* mismatch is a few per cent of the cell, far below a step of the word
XMU VOUT g VIN VIN sg13_lv_pmos w=0.5u l=0.9u ng=1 m=1
.ends ldo_fine
