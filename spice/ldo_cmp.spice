* ldo_cmp: clocked comparator of cicldoripple.
* StrongARM latch with an NMOS input pair (VFB, VREF at 0.9 V common mode), evaluating on the
* rising edge of CLK and precharged while CLK is low, followed by a NAND SR latch that holds the
* decision through the precharge phase. UP = 1 when VFB < VREF.
* Offset (A_VT = 3.9 mV*um): the 12 um2 input devices give 1.13 mV each, 1.6 mV for the pair.
* The cross-coupled NMOS refer to the input at 0.43 mV/mV at tt and 0.65 mV/mV at ss_hot (the
* input pair goes into triode as soon as the outputs fall: there is only VIN - 0.9 V of
* headroom above the inputs), so they get 6 um2 (1.6 mV x 0.65 x sqrt(2) = 1.5 mV at ss_hot);
* the cross-coupled PMOS refer at 0.06-0.08 mV/mV and are kept small for current.
* Each input device is two equal instances, drawn later as an ABBA common-centroid quad.
* Schematic, cmp_offset bench, fixed-seed mismatch: offset sigma 1.75 mV at tt (30 samples),
* 2.01 mV at ss_hot (30), 1.46 mV at ff_cold (10); CLK to UP with 8 mV of overdrive 0.54, 0.89,
* 0.36 ns; VIN current with UP toggling every clock 19.3, 17.3, 21.8 uA (tt, ss_hot, ff_cold).
.subckt ldo_cmp VIN VSS CLK VREF VFB UP UPB
* ---- tail ----
* tail switch: W sets the evaluation current. Wider is faster but raises the input pair's
* overdrive and with it the latch's share of the offset; 2.5 um gives 0.88 ns at ss, 1.08 V,
* 85 C, with 8 mV of overdrive
XM0 tail CLK VSS VSS sg13_lv_nmos w=2.5u l=0.13u ng=2
* ---- input pair: 2 x (17.2 um x 0.35 um) = 12 um2 per device, the area for sigma_VT ----
* wide and short for a low overdrive (gain over the latch's mismatch) at a given current
XM1A XA VFB tail VSS sg13_lv_nmos w=17.2u l=0.35u ng=4
XM1B XA VFB tail VSS sg13_lv_nmos w=17.2u l=0.35u ng=4
XM2A XB VREF tail VSS sg13_lv_nmos w=17.2u l=0.35u ng=4
XM2B XB VREF tail VSS sg13_lv_nmos w=17.2u l=0.35u ng=4
* ---- cross-coupled NMOS: 24 um x 0.25 um = 6 um2 each, for sigma_VT at ss_hot ----
* short L for regeneration speed (gm/C goes as 1/L^2 at a fixed area); 4 um2 gave a sigma of
* 2.4 mV at ss_hot (10 samples), 6 um2 costs 1.8 uA more
XM3 OA OB XA VSS sg13_lv_nmos w=24u l=0.25u ng=4
XM4 OB OA XB VSS sg13_lv_nmos w=24u l=0.25u ng=4
* ---- cross-coupled PMOS: 6 um x 0.25 um = 1.5 um2 each ----
* refers to the input at 0.06-0.08 mV/mV, so 1.5 um2 adds 0.3 mV; 4 um2 cost about 2.5 uA more
XM5 OA OB VIN VIN sg13_lv_pmos w=6u l=0.25u ng=2
XM6 OB OA VIN VIN sg13_lv_pmos w=6u l=0.25u ng=2
* ---- precharge of the outputs (CLK low) ----
* XA, XB have no switches of their own: they precharge through XM3, XM4 to VIN - VT of each,
* which cancels much of the latch's VT mismatch (a pair of switches to VIN cost 0.6 uA and
* raised the latch's share of the offset). The output switches are 2 um so that both outputs are
* back at VIN within ~0.2 ns: XA and XB then charge from the same start, and their level does not
* remember the last decision (0.5 um left about 1 mV of memory at ss_hot)
XM7 OA CLK VIN VIN sg13_lv_pmos w=2u l=0.13u ng=1
XM8 OB CLK VIN VIN sg13_lv_pmos w=2u l=0.13u ng=1
* ---- NAND SR latch: OB low sets UP, OA low resets it; both high (precharge) hold ----
* UP = NAND(OB, UPB), UPB = NAND(OA, UP); UP drives ~20 fF (the feed-forward drivers, the
* controller's input, wire). PMOS gated by OA/OB 1.5 um for a fast set; PMOS gated by the other
* output 0.5 um, it only holds; NMOS stack 1.5 um.
* The NMOS gated by OA/OB sits at the bottom of the stack: its source and drain are then at 0 V
* whenever OA/OB is high, whatever the latch holds, so OA and OB see the same load in both states
XM9 UP OB VIN VIN sg13_lv_pmos w=1.5u l=0.13u ng=1
XM10 UP UPB VIN VIN sg13_lv_pmos w=0.5u l=0.13u ng=1
XM11 UP UPB n1 VSS sg13_lv_nmos w=1.5u l=0.13u ng=1
XM12 n1 OB VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1
XM13 UPB OA VIN VIN sg13_lv_pmos w=1.5u l=0.13u ng=1
XM14 UPB UP VIN VIN sg13_lv_pmos w=0.5u l=0.13u ng=1
XM15 UPB UP n2 VSS sg13_lv_nmos w=1.5u l=0.13u ng=1
XM16 n2 OA VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1
.ends ldo_cmp
