ldo_ctrl smoke test: the d_cosim controller counts UP from INIT = 20 (10 UP, then 5 DOWN)
* Clock 50 MHz with 100 ps edges, rising at 10 ns + k*20 ns. RST_N is low until 45 ns, which holds
* the register clear; it loads INIT on the rising edges at 50 and 70 ns (reset synchroniser) and
* shifts from 90 ns on, each edge from the UP captured on the falling edge before it. UP moves 1 ns
* after a rising edge, as the comparator's does: high for the falling edges 80 ... 260 ns (10 UP),
* low for 280 ... 360 ns (5 DOWN). KEEP = 0 and FINE_INIT = 0 hold the keeper's cells off.
* Expected: 0 units at 40 ns, 20 at 85 ns, 30 at 285 ns, 25 at 385 ns. The weight sum(k * T_k) =
* 300 for T0 ... T24 on checks that the thermometer fills from T0 (bit order through d_cosim).
* smoke_delay_ps: CLK at VIN/2 to T20 at VIN/2 on the first shift (90 ns), the bridges' clock
* latency and clock-to-output delay at the run's corner.
.include $ROOT/spice/ldo_ctrl.spice

VIN vin 0 {vdd}
* signals and clock through 50 ohm with real edges
Vclk  clk_s  0 PULSE(0 {vdd} 10n 100p 100p 9.9n 20n)
Rclk  clk_s  clk 50
Vrst  rst_s  0 PWL(0 0 45n 0 45.1n {vdd})
Rrst  rst_s  rst_n 50
Vup   up_s   0 PWL(0 0 71n 0 71.1n {vdd} 271n {vdd} 271.1n 0 371n 0 371.1n {vdd})
Rup   up_s   up 50
Vkeep keep_s 0 0
Rkeep keep_s keep 50
* INIT = 20 = 001 0100
Vhi   hi_s   0 {vdd}
Rhi   hi_s   hi 50
Rlo   lo     0 50

Xctrl vin 0 clk rst_n up lo keep lo lo hi lo hi lo lo lo lo lo lo lo
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23
+ t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45
+ t46 t47 t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63
+ q0 q1 q2 q3 q4 f0 f1 ev2 ldo_ctrl

* units on, keeper cells on, and the position weight of the units on
Bcnt cnt 0 V = (
+ v(T0) + v(T1) + v(T2) + v(T3) + v(T4) + v(T5) + v(T6) + v(T7) + v(T8) + v(T9) + v(T10) +
+ v(T11) + v(T12) + v(T13) + v(T14) + v(T15) + v(T16) + v(T17) + v(T18) + v(T19) + v(T20) +
+ v(T21) + v(T22) + v(T23) + v(T24) + v(T25) + v(T26) + v(T27) + v(T28) + v(T29) + v(T30) +
+ v(T31) + v(T32) + v(T33) + v(T34) + v(T35) + v(T36) + v(T37) + v(T38) + v(T39) + v(T40) +
+ v(T41) + v(T42) + v(T43) + v(T44) + v(T45) + v(T46) + v(T47) + v(T48) + v(T49) + v(T50) +
+ v(T51) + v(T52) + v(T53) + v(T54) + v(T55) + v(T56) + v(T57) + v(T58) + v(T59) + v(T60) +
+ v(T61) + v(T62) + v(T63) ) / {vdd}
Bfrac nfrac 0 V = (v(Q0) + v(Q1) + v(Q2) + v(Q3) + v(Q4) + v(F0) + v(F1)) / {vdd}
Bwt wt 0 V = (
+ 1*v(T1) + 2*v(T2) + 3*v(T3) + 4*v(T4) + 5*v(T5) + 6*v(T6) + 7*v(T7) + 8*v(T8) + 9*v(T9) +
+ 10*v(T10) + 11*v(T11) + 12*v(T12) + 13*v(T13) + 14*v(T14) + 15*v(T15) + 16*v(T16) +
+ 17*v(T17) + 18*v(T18) + 19*v(T19) + 20*v(T20) + 21*v(T21) + 22*v(T22) + 23*v(T23) +
+ 24*v(T24) + 25*v(T25) + 26*v(T26) + 27*v(T27) + 28*v(T28) + 29*v(T29) + 30*v(T30) +
+ 31*v(T31) + 32*v(T32) + 33*v(T33) + 34*v(T34) + 35*v(T35) + 36*v(T36) + 37*v(T37) +
+ 38*v(T38) + 39*v(T39) + 40*v(T40) + 41*v(T41) + 42*v(T42) + 43*v(T43) + 44*v(T44) +
+ 45*v(T45) + 46*v(T46) + 47*v(T47) + 48*v(T48) + 49*v(T49) + 50*v(T50) + 51*v(T51) +
+ 52*v(T52) + 53*v(T53) + 54*v(T54) + 55*v(T55) + 56*v(T56) + 57*v(T57) + 58*v(T58) +
+ 59*v(T59) + 60*v(T60) + 61*v(T61) + 62*v(T62) + 63*v(T63) ) / {vdd}

.tran 20p 390n
.meas tran smoke_reset_count FIND v(cnt) AT=40n
.meas tran smoke_init_count FIND v(cnt) AT=85n
.meas tran smoke_peak_count FIND v(cnt) AT=285n
.meas tran smoke_count FIND v(cnt) AT=385n
.meas tran smoke_expected PARAM='20 + 10 - 5'
.meas tran smoke_weight FIND v(wt) AT=385n
.meas tran smoke_frac FIND v(nfrac) AT=385n
.meas tran t_clk WHEN v(clk)={vdd/2} RISE=5
.meas tran t_unit WHEN v(t20)={vdd/2} RISE=1
.meas tran smoke_delay_ps PARAM='(t_unit - t_clk)*1e12'
.end
