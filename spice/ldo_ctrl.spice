* ldo_ctrl: the controller (rtl/ldo_ctrl.sv) inside ngspice, through d_cosim and Verilator
* (make rtl builds $ROOT/build/rtl/ldo_ctrl_cosim.so). It draws no supply current here: its power
* comes from the flow.
.subckt ldo_ctrl VIN VSS CLK RST_N UP UP2 KEEP INIT6 INIT5 INIT4 INIT3 INIT2 INIT1 INIT0
+ FI4 FI3 FI2 FI1 FI0
+ T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15
+ T16 T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31
+ T32 T33 T34 T35 T36 T37 T38 T39 T40 T41 T42 T43 T44 T45 T46 T47
+ T48 T49 T50 T51 T52 T53 T54 T55 T56 T57 T58 T59 T60 T61 T62 T63
+ Q0 Q1 Q2 Q3 Q4 F0 F1 EV2

* the flops' timing at the Liberty corner of the run's VIN (fast 1.32 V, typical 1.20 V, slow
* 1.08 V), since a deck cannot see the corner's process:
*   tco   dfrbp_1 CLK to Q rising at 23 fF and the fastest input slew: 165, 249, 385 ps
*   tlat  routed clock latency, CLK to the latest flop (flow bench on d857145: 370, 590, 920 ps)
.param tco = {vdd > 1.26 ? 170p : (vdd < 1.14 ? 390p : 250p)}
.param tlat = {vdd > 1.26 ? 370p : (vdd < 1.14 ? 920p : 590p)}

* inputs at VIN/2; the clock bridge carries the clock latency
aclk [%vd(CLK VSS)] [dclk] ctrl_in_clk
ain [%vd(RST_N VSS) %vd(UP VSS) %vd(UP2 VSS) %vd(KEEP VSS) %vd(INIT6 VSS) %vd(INIT5 VSS)
+ %vd(INIT4 VSS) %vd(INIT3 VSS) %vd(INIT2 VSS) %vd(INIT1 VSS) %vd(INIT0 VSS) %vd(FI4 VSS)
+ %vd(FI3 VSS) %vd(FI2 VSS) %vd(FI1 VSS) %vd(FI0 VSS)]
+ [drst dup dup2 dkeep di6 di5 di4 di3 di2 di1 di0 dfi4 dfi3 dfi2 dfi1 dfi0] ctrl_in
.model ctrl_in_clk adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay={tlat} fall_delay={tlat}
.model ctrl_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=50p fall_delay=50p

* din[16:0] in; dout_a, dout_b, dout_c out, each MSB first
adut [dclk drst dup dup2 dkeep di6 di5 di4 di3 di2 di1 di0 dfi4 dfi3 dfi2 dfi1 dfi0]
+ [dt63 dt62 dt61 dt60 dt59 dt58 dt57 dt56 dt55 dt54 dt53 dt52 dt51 dt50 dt49 dt48
+ dt47 dt46 dt45 dt44 dt43 dt42 dt41 dt40 dt39 dt38 dt37 dt36 dt35 dt34 dt33 dt32
+ dt31 dt30 dt29 dt28 dt27 dt26 dt25 dt24 dt23 dt22 dt21 dt20 dt19 dt18 dt17 dt16
+ dt15 dt14 dt13 dt12 dt11 dt10 dt9 dt8 dt7 dt6 dt5 dt4 dt3 dt2 dt1 dt0
+ dq4 dq3 dq2 dq1 dq0 df1 df0 dev2] ctrl_logic
* every output switches tco after the clock reaches it
.model ctrl_logic d_cosim simulation="$ROOT/build/rtl/ldo_ctrl_cosim.so" delay={tco}

* outputs 0 to VIN with 100 ps edges (the XSPICE default is 1 ns)
aout [dt63 dt62 dt61 dt60 dt59 dt58 dt57 dt56 dt55 dt54 dt53 dt52 dt51 dt50 dt49 dt48
+ dt47 dt46 dt45 dt44 dt43 dt42 dt41 dt40 dt39 dt38 dt37 dt36 dt35 dt34 dt33 dt32
+ dt31 dt30 dt29 dt28 dt27 dt26 dt25 dt24 dt23 dt22 dt21 dt20 dt19 dt18 dt17 dt16
+ dt15 dt14 dt13 dt12 dt11 dt10 dt9 dt8 dt7 dt6 dt5 dt4 dt3 dt2 dt1 dt0
+ dq4 dq3 dq2 dq1 dq0 df1 df0 dev2]
+ [%vd(T63 VSS) %vd(T62 VSS) %vd(T61 VSS) %vd(T60 VSS) %vd(T59 VSS) %vd(T58 VSS) %vd(T57 VSS) %vd(T56 VSS)
+ %vd(T55 VSS) %vd(T54 VSS) %vd(T53 VSS) %vd(T52 VSS) %vd(T51 VSS) %vd(T50 VSS) %vd(T49 VSS) %vd(T48 VSS)
+ %vd(T47 VSS) %vd(T46 VSS) %vd(T45 VSS) %vd(T44 VSS) %vd(T43 VSS) %vd(T42 VSS) %vd(T41 VSS) %vd(T40 VSS)
+ %vd(T39 VSS) %vd(T38 VSS) %vd(T37 VSS) %vd(T36 VSS) %vd(T35 VSS) %vd(T34 VSS) %vd(T33 VSS) %vd(T32 VSS)
+ %vd(T31 VSS) %vd(T30 VSS) %vd(T29 VSS) %vd(T28 VSS) %vd(T27 VSS) %vd(T26 VSS) %vd(T25 VSS) %vd(T24 VSS)
+ %vd(T23 VSS) %vd(T22 VSS) %vd(T21 VSS) %vd(T20 VSS) %vd(T19 VSS) %vd(T18 VSS) %vd(T17 VSS) %vd(T16 VSS)
+ %vd(T15 VSS) %vd(T14 VSS) %vd(T13 VSS) %vd(T12 VSS) %vd(T11 VSS) %vd(T10 VSS) %vd(T9 VSS) %vd(T8 VSS)
+ %vd(T7 VSS) %vd(T6 VSS) %vd(T5 VSS) %vd(T4 VSS) %vd(T3 VSS) %vd(T2 VSS) %vd(T1 VSS) %vd(T0 VSS)
+ %vd(Q4 VSS) %vd(Q3 VSS) %vd(Q2 VSS) %vd(Q1 VSS) %vd(Q0 VSS) %vd(F1 VSS) %vd(F0 VSS) %vd(EV2 VSS)]
+ ctrl_out
.model ctrl_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p
.ends ldo_ctrl
