* ldo_cmp: StrongARM comparator, NMOS pair at 0.9 V, steered SR latches. UP = 1 when VFB < VREF;
* while SEL is high the decision goes to UP2 (the keeper's early second evaluation).
.subckt ldo_cmp VIN VSS CLK SEL VREF VFB UP UPB UP2
* ---- tail ----
* 1.2 um: the pair's overdrive held down, so the latch pair refers at 0.59 mV/mV, not the 0.85 of
* 2.5 um (extracted, tt); delay 1.0 ns tt, 1.8 ns ss_hot with 8 mV, inside the 4.3 ns before SEL
XM0 tail CLK VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=2
* ---- input pair, two instances a device (the ABBA quad) ----
* 2 x 18/0.35 um = 12.6 um2 a device, 1.1 mV each by A_VT; +3.6 uA against 8.4 um2, whose
* 30 samples read 3.07 mV sigma extracted
XM1A XA VFB tail VSS sg13_lv_nmos w=18u l=0.35u ng=4
XM1B XA VFB tail VSS sg13_lv_nmos w=18u l=0.35u ng=4
XM2A XB VREF tail VSS sg13_lv_nmos w=18u l=0.35u ng=4
XM2B XB VREF tail VSS sg13_lv_nmos w=18u l=0.35u ng=4
* ---- cross-coupled NMOS ----
* 6 um2, short L for regeneration; they refer to the input at 0.59 mV/mV (extracted, tt)
XM3 OA OB XA VSS sg13_lv_nmos w=24u l=0.25u ng=4
XM4 OB OA XB VSS sg13_lv_nmos w=24u l=0.25u ng=4
* ---- cross-coupled PMOS ----
* 1.5 um2: they refer at 0.13 mV/mV (extracted, tt)
XM5 OA OB VIN VIN sg13_lv_pmos w=6u l=0.25u ng=2
XM6 OB OA VIN VIN sg13_lv_pmos w=6u l=0.25u ng=2
* ---- precharge (CLK low) ----
* outputs back at VIN within 0.2 ns (0.5 um left 1 mV of memory at ss_hot)
XM7 OA CLK VIN VIN sg13_lv_pmos w=2u l=0.13u ng=1
XM8 OB CLK VIN VIN sg13_lv_pmos w=2u l=0.13u ng=1
* XA, XB to VIN too: without them the second evaluation, 1.2-1.9 ns after the first, leaned
* 1.1-2.2 mV toward the opposite decision; with them under 0.2 mV
XM7X XA CLK VIN VIN sg13_lv_pmos w=0.5u l=0.13u ng=1
XM8X XB CLK VIN VIN sg13_lv_pmos w=0.5u l=0.13u ng=1
* ---- buffers: OA, OB each drive one inverter, whatever the latches hold. Driven straight, their
* load followed the latch state and the second decision leaned 2.6-3.7 mV toward the opposite ----
XMB1 oai OA VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMB2 oai OA VIN VIN sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMB3 obi OB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMB4 obi OB VIN VIN sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMB5 oad oai VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMB6 oad oai VIN VIN sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XMB7 obd obi VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMB8 obd obi VIN VIN sg13_lv_pmos w=2u l=0.13u ng=1 m=1
* ---- output latches: OAI21 SR latches steered by SEL ----
* UP = !(UPB & (obd | SEL)), UPB = !(UP & (oad | SEL)): OB low sets UP, OA low resets it, both
* high (precharge) or SEL high hold. UP2 is the same with SELB.
XMS1 SELB SEL VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMS2 SELB SEL VIN VIN sg13_lv_pmos w=1u l=0.13u ng=1 m=1
* UP latch: set PMOS 1.5 um for a fast set, the holding PMOS 0.5 um, NMOS stack 1.5 um
XM9 UP obd p1 VIN sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1
XM9S p1 SEL VIN VIN sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1
XM10 UP UPB VIN VIN sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XM11 UP UPB n1 VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1
XM12 n1 obd VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1
XM12S n1 SEL VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1
XM13 UPB oad p2 VIN sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1
XM13S p2 SEL VIN VIN sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1
XM14 UPB UP VIN VIN sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XM15 UPB UP n2 VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1
XM16 n2 oad VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1
XM16S n2 SEL VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1
* UP2 latch: the same devices, steered by SELB
XM17 UP2 obd p3 VIN sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1
XM17S p3 SELB VIN VIN sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1
XM18 UP2 UP2B VIN VIN sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XM19 UP2 UP2B n3 VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1
XM20 n3 obd VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1
XM20S n3 SELB VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1
XM21 UP2B oad p4 VIN sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1
XM21S p4 SELB VIN VIN sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1
XM22 UP2B UP2 VIN VIN sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XM23 UP2B UP2 n4 VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1
XM24 n4 oad VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1
XM24S n4 SELB VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1
.ends ldo_cmp
