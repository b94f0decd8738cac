* cicldoripple: digital LDO macro, VIN 1.08-1.32 V to VOUT = VREF = 0.9 V, 0.1-2 mA, 50 MHz
* Top level: the leaf blocks, 64 + 8 separate cell instances (each draws its own mismatch) and
* the estimated wire loads between blocks (kit cparasitic). Wire estimates, from a floorplan of
* two rows of 32 units beside the bank, controller at the rows' end:
*   t, q, f     controller to cell drivers, ~150 um of Metal2 at ~0.1 fF/um: 15 fF
*   vbp         rail along both rows, ~700 um: 70 fF (beside the decap in ldo_bias)
*   ck, ev2     clock buffer to controller, ~150 um: 15 fF
*   VOUT        output bus, ~1 mm of wide metal: 150 fF
* The comparator's and the branch's own nets (ckc, sel, up, up2) carry no estimate: the benches
* simulate both cells extracted, with their drawn wiring.
.subckt cicldoripple VIN VSS VOUT VREF CLK RST_N INIT6 INIT5 INIT4 INIT3 INIT2 INIT1 INIT0 KEEP
+ FI4 FI3 FI2 FI1 FI0
* VREF decap equal to C_hf on VOUT, so that comparator kickback is common mode (design review R9)
XCref VREF VSS cap_cmim w=30u l=30u m=30
XCLK VIN VSS CLK ev2 ck ckc sel ldo_clkbuf
XBIAS VIN VSS VREF vbp ldo_bias
XCMP VIN VSS ckc sel VREF VOUT up upb up2 ldo_cmp
XCTRL VIN VSS ck RST_N up up2 KEEP INIT6 INIT5 INIT4 INIT3 INIT2 INIT1 INIT0 FI4 FI3 FI2 FI1 FI0
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47 t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63
+ q0 q1 q2 q3 q4 f0 f1 ev2 ldo_ctrl
XFF VIN VSS vbp up VOUT RST_N ldo_ffwd
* the keeper's cells: five quarters, 1/16 and 1/8 (two sixteenths)
XFR0 VIN VSS vbp q0 VOUT ldo_frac
XFR1 VIN VSS vbp q1 VOUT ldo_frac
XFR2 VIN VSS vbp q2 VOUT ldo_frac
XFR3 VIN VSS vbp q3 VOUT ldo_frac
XFR4 VIN VSS vbp q4 VOUT ldo_frac
XFN0 VIN VSS vbp f0 VOUT ldo_fine
XFN1A VIN VSS vbp f1 VOUT ldo_fine
XFN1B VIN VSS vbp f1 VOUT ldo_fine
XCAP VOUT VSS ldo_cap
* 64 array units
XU0 VIN VSS vbp t0 VOUT ldo_unit
XU1 VIN VSS vbp t1 VOUT ldo_unit
XU2 VIN VSS vbp t2 VOUT ldo_unit
XU3 VIN VSS vbp t3 VOUT ldo_unit
XU4 VIN VSS vbp t4 VOUT ldo_unit
XU5 VIN VSS vbp t5 VOUT ldo_unit
XU6 VIN VSS vbp t6 VOUT ldo_unit
XU7 VIN VSS vbp t7 VOUT ldo_unit
XU8 VIN VSS vbp t8 VOUT ldo_unit
XU9 VIN VSS vbp t9 VOUT ldo_unit
XU10 VIN VSS vbp t10 VOUT ldo_unit
XU11 VIN VSS vbp t11 VOUT ldo_unit
XU12 VIN VSS vbp t12 VOUT ldo_unit
XU13 VIN VSS vbp t13 VOUT ldo_unit
XU14 VIN VSS vbp t14 VOUT ldo_unit
XU15 VIN VSS vbp t15 VOUT ldo_unit
XU16 VIN VSS vbp t16 VOUT ldo_unit
XU17 VIN VSS vbp t17 VOUT ldo_unit
XU18 VIN VSS vbp t18 VOUT ldo_unit
XU19 VIN VSS vbp t19 VOUT ldo_unit
XU20 VIN VSS vbp t20 VOUT ldo_unit
XU21 VIN VSS vbp t21 VOUT ldo_unit
XU22 VIN VSS vbp t22 VOUT ldo_unit
XU23 VIN VSS vbp t23 VOUT ldo_unit
XU24 VIN VSS vbp t24 VOUT ldo_unit
XU25 VIN VSS vbp t25 VOUT ldo_unit
XU26 VIN VSS vbp t26 VOUT ldo_unit
XU27 VIN VSS vbp t27 VOUT ldo_unit
XU28 VIN VSS vbp t28 VOUT ldo_unit
XU29 VIN VSS vbp t29 VOUT ldo_unit
XU30 VIN VSS vbp t30 VOUT ldo_unit
XU31 VIN VSS vbp t31 VOUT ldo_unit
XU32 VIN VSS vbp t32 VOUT ldo_unit
XU33 VIN VSS vbp t33 VOUT ldo_unit
XU34 VIN VSS vbp t34 VOUT ldo_unit
XU35 VIN VSS vbp t35 VOUT ldo_unit
XU36 VIN VSS vbp t36 VOUT ldo_unit
XU37 VIN VSS vbp t37 VOUT ldo_unit
XU38 VIN VSS vbp t38 VOUT ldo_unit
XU39 VIN VSS vbp t39 VOUT ldo_unit
XU40 VIN VSS vbp t40 VOUT ldo_unit
XU41 VIN VSS vbp t41 VOUT ldo_unit
XU42 VIN VSS vbp t42 VOUT ldo_unit
XU43 VIN VSS vbp t43 VOUT ldo_unit
XU44 VIN VSS vbp t44 VOUT ldo_unit
XU45 VIN VSS vbp t45 VOUT ldo_unit
XU46 VIN VSS vbp t46 VOUT ldo_unit
XU47 VIN VSS vbp t47 VOUT ldo_unit
XU48 VIN VSS vbp t48 VOUT ldo_unit
XU49 VIN VSS vbp t49 VOUT ldo_unit
XU50 VIN VSS vbp t50 VOUT ldo_unit
XU51 VIN VSS vbp t51 VOUT ldo_unit
XU52 VIN VSS vbp t52 VOUT ldo_unit
XU53 VIN VSS vbp t53 VOUT ldo_unit
XU54 VIN VSS vbp t54 VOUT ldo_unit
XU55 VIN VSS vbp t55 VOUT ldo_unit
XU56 VIN VSS vbp t56 VOUT ldo_unit
XU57 VIN VSS vbp t57 VOUT ldo_unit
XU58 VIN VSS vbp t58 VOUT ldo_unit
XU59 VIN VSS vbp t59 VOUT ldo_unit
XU60 VIN VSS vbp t60 VOUT ldo_unit
XU61 VIN VSS vbp t61 VOUT ldo_unit
XU62 VIN VSS vbp t62 VOUT ldo_unit
XU63 VIN VSS vbp t63 VOUT ldo_unit
* wire loads
XCWvbp vbp VSS cparasitic c=70f
XCWck ck VSS cparasitic c=15f
XCWout VOUT VSS cparasitic c=150f
XCWev2 ev2 VSS cparasitic c=15f
XCWq0 q0 VSS cparasitic c=15f
XCWq1 q1 VSS cparasitic c=15f
XCWq2 q2 VSS cparasitic c=15f
XCWq3 q3 VSS cparasitic c=15f
XCWq4 q4 VSS cparasitic c=15f
XCWf0 f0 VSS cparasitic c=15f
XCWf1 f1 VSS cparasitic c=15f
XCWt0 t0 VSS cparasitic c=15f
XCWt1 t1 VSS cparasitic c=15f
XCWt2 t2 VSS cparasitic c=15f
XCWt3 t3 VSS cparasitic c=15f
XCWt4 t4 VSS cparasitic c=15f
XCWt5 t5 VSS cparasitic c=15f
XCWt6 t6 VSS cparasitic c=15f
XCWt7 t7 VSS cparasitic c=15f
XCWt8 t8 VSS cparasitic c=15f
XCWt9 t9 VSS cparasitic c=15f
XCWt10 t10 VSS cparasitic c=15f
XCWt11 t11 VSS cparasitic c=15f
XCWt12 t12 VSS cparasitic c=15f
XCWt13 t13 VSS cparasitic c=15f
XCWt14 t14 VSS cparasitic c=15f
XCWt15 t15 VSS cparasitic c=15f
XCWt16 t16 VSS cparasitic c=15f
XCWt17 t17 VSS cparasitic c=15f
XCWt18 t18 VSS cparasitic c=15f
XCWt19 t19 VSS cparasitic c=15f
XCWt20 t20 VSS cparasitic c=15f
XCWt21 t21 VSS cparasitic c=15f
XCWt22 t22 VSS cparasitic c=15f
XCWt23 t23 VSS cparasitic c=15f
XCWt24 t24 VSS cparasitic c=15f
XCWt25 t25 VSS cparasitic c=15f
XCWt26 t26 VSS cparasitic c=15f
XCWt27 t27 VSS cparasitic c=15f
XCWt28 t28 VSS cparasitic c=15f
XCWt29 t29 VSS cparasitic c=15f
XCWt30 t30 VSS cparasitic c=15f
XCWt31 t31 VSS cparasitic c=15f
XCWt32 t32 VSS cparasitic c=15f
XCWt33 t33 VSS cparasitic c=15f
XCWt34 t34 VSS cparasitic c=15f
XCWt35 t35 VSS cparasitic c=15f
XCWt36 t36 VSS cparasitic c=15f
XCWt37 t37 VSS cparasitic c=15f
XCWt38 t38 VSS cparasitic c=15f
XCWt39 t39 VSS cparasitic c=15f
XCWt40 t40 VSS cparasitic c=15f
XCWt41 t41 VSS cparasitic c=15f
XCWt42 t42 VSS cparasitic c=15f
XCWt43 t43 VSS cparasitic c=15f
XCWt44 t44 VSS cparasitic c=15f
XCWt45 t45 VSS cparasitic c=15f
XCWt46 t46 VSS cparasitic c=15f
XCWt47 t47 VSS cparasitic c=15f
XCWt48 t48 VSS cparasitic c=15f
XCWt49 t49 VSS cparasitic c=15f
XCWt50 t50 VSS cparasitic c=15f
XCWt51 t51 VSS cparasitic c=15f
XCWt52 t52 VSS cparasitic c=15f
XCWt53 t53 VSS cparasitic c=15f
XCWt54 t54 VSS cparasitic c=15f
XCWt55 t55 VSS cparasitic c=15f
XCWt56 t56 VSS cparasitic c=15f
XCWt57 t57 VSS cparasitic c=15f
XCWt58 t58 VSS cparasitic c=15f
XCWt59 t59 VSS cparasitic c=15f
XCWt60 t60 VSS cparasitic c=15f
XCWt61 t61 VSS cparasitic c=15f
XCWt62 t62 VSS cparasitic c=15f
XCWt63 t63 VSS cparasitic c=15f
.ends cicldoripple
