* ldo_bias: replica servo that sets the LSB of the cicldoripple array (architecture, sections 1.1
* and 3). A 1/8-scale copy of the unit PMOS, gate on VBP and source on VIN, feeds R_ref; an OTA
* holds its drain at VREF (= VOUT), so the replica sits at the units' own V_SD (0.18-0.42 V,
* triode) and carries I_ref = VREF/R_ref. The unit then carries Iu = 8*VREF/R_ref: 50.0, 53.7 and
* 56.8 uA at ss_hot, tt and ff_cold (window 45-64 uA). VBP is the pull-down rail of every unit
* driver. Loop sign: replica current too high -> drain above VREF -> VBP rises.
* Current from VIN: 8.1 uA at tt, 9.4 uA at ff_cold (I_ref 6.7 and 7.5 uA included).
.subckt ldo_bias VIN VSS VREF VBP

* --- replica: four in series, each stage 8 fingers of 0.25/0.4 um -------------------------------
* Four stages of 2 um make 1/8 of the 5/0.4 um unit at tt (I_unit/I_rep = 8.04). The 0.25 um
* fingers run stronger per width at the fast corner (narrow-width effect), which takes back part
* of rppd's corner spread: Iu(ff_cold)/Iu(ss_hot) = 1.14, against 1.20 for one W/8 device and
* 1.29 for eight unit-size devices in series. The stack has 3.2 um2 of gate: sigma(Vt) 1.2 mV by
* the kit's coefficient, against 4.4 mV for one W/8 device.
XMR1 r1 VBP VIN VIN sg13_lv_pmos w=2u l=0.4u ng=8 m=1
XMR2 r2 VBP r1  VIN sg13_lv_pmos w=2u l=0.4u ng=8 m=1
XMR3 r3 VBP r2  VIN sg13_lv_pmos w=2u l=0.4u ng=8 m=1
XMR4 VD VBP r3  VIN sg13_lv_pmos w=2u l=0.4u ng=8 m=1
* R_ref: rppd like the output bank's R_z; 525 squares = 135 kohm at typ, I_ref = 6.7 uA. The
* length centres Iu in the window and keeps the total at ff_cold, where I_ref is highest, under
* 10 uA (9.7 uA in the worst of five mismatch samples)
XRref VD VSS VSS rppd w=1u l=525u b=0 m=1

* --- OTA bias: a resistor from the supply into a diode (not self-biased) ------------------------
* rhigh 4350 squares = 6.5 Mohm at typ: I_b = (VIN - VGS)/R_b = 0.15 uA at tt
XRb VIN nb VSS rhigh w=0.5u l=2000u b=0 m=1
XMB nb nb VSS VSS sg13_lv_nmos w=1u l=2u ng=1 m=1
* tail x4: 0.75 uA at tt, 1.0 uA at ff_cold (the 10 uA budget is tightest there)
XMT ns nb VSS VSS sg13_lv_nmos w=1u l=2u ng=1 m=4

* --- first stage: NMOS pair at the 0.9 V common mode, PMOS mirror -------------------------------
* pair 2/4 um: 8 um2 each, offset sigma about 2 mV by the kit's coefficient; the long L keeps
* VGS high enough that M2 keeps 0.12 V of VDS at ss, VIN = 1.08 V, -20 C
XM1 np VD   ns VSS sg13_lv_nmos w=2u l=4u ng=1 m=1
XM2 A  VREF ns VSS sg13_lv_nmos w=2u l=4u ng=1 m=1
* mirror 4/0.15 um: the short L sets the first-stage gain by r_o alone, with nothing else on node
* A. A 2 Mohm rhigh from A to np (first cut) loaded A with its own capacitance and held the
* crossover at ff_cold to 1.5 MHz for 59 deg. Node A still swings to ground when VD is far below
* VREF (M4 turns off), which gives the pull-down slew at start-up.
XM3 np np VIN VIN sg13_lv_pmos w=4u l=0.15u ng=1 m=1
XM4 A  np VIN VIN sg13_lv_pmos w=4u l=0.15u ng=1 m=1

* --- second stage: PMOS CS from A into an NMOS mirror (x3) that pulls VBP down ------------------
* M6 at the mirror's L and current density: with A = np it carries (1.15/4)*I_t/2 and M8 sinks
* three times that, against M9's (3.4/4)*I_t/2 (3*1.15/4 = 0.86 against 0.85), so the stage
* balances with A = np: systematic offset -0.2 to +1.5 mV at the OTA input at ss_hot, tt and
* ff_cold (2.5 mV at ff, 1.32 V, 85 C)
XM6 B A VIN VIN sg13_lv_pmos w=1.15u l=0.15u ng=1 m=1
* M7:M8 = 1:3, short 0.5/1 um devices keep node B fast (1/2 um ones cost about 5 deg at ff_cold)
XM7 B   B VSS VSS sg13_lv_nmos w=0.5u l=1u ng=1 m=1
XM8 VBP B VSS VSS sg13_lv_nmos w=0.5u l=1u ng=1 m=3
* pull-up of VBP: mirror of M3, 0.42 uA at tt. When VD rises, M9 pushes more and M8 sinks less:
* both move VBP up. At start-up (VD = 0) M9 is off and M8 pulls VBP down at 1.4-4.8 V/us.
XM9 VBP np VIN VIN sg13_lv_pmos w=3.4u l=0.15u ng=1 m=1

* --- VBP decap: 20 plates of 30x30 um = 27 pF, VBP to VIN ---------------------------------------
* With the 40.5 pF that ldo_ffwd holds behind 2 kohm (its local aux rail), the servo sees about
* 70 pF below 2 MHz (its dominant pole) and a zero near 2 MHz that lifts the phase at ff_cold,
* where the crossover is highest. 55 plates on this node alone (before the aux rail) gave 64 deg
* in the worst ff_cold mismatch sample but only 140 kHz of crossover at ss_hot; 20 plates here
* give 150 kHz at ss_hot and 65 deg in the worst ff_cold mismatch sample. Each array unit's turn-on (about 11 fC at tt)
* moves VBP by 0.4 mV. Returned to VIN, so that VBP starts at VIN (units off) at power-up and the
* units' VSG follows VIN ripple.
XCdec VBP VIN cap_cmim w=30u l=30u m=20
.ends ldo_bias
