* step bound across the comparator's latch flips and the edges that trigger them
* (benches/latch_step.va): the regulator benches include it beside the macro XDUT, after loading
* build/bench/latch_step.osdi with pre_osdi
.model lstep latch_step vdd={vdd} tstep=50p act=0.983 dec=0.75
.model estep edge_step vdd={vdd} tstep=50p lo=0.03 hi=0.97
* StrongARM outputs, UP and UP2 latches
NLSA xdut.xcmp.oa xdut.xcmp.ob lstep
NLUP xdut.up xdut.upb lstep
NLUP2 xdut.up2 xdut.xcmp.up2b lstep
* the comparator's clock and select, and the delay chain's sharp nodes behind them
NECKC xdut.ckc estep
NESEL xdut.sel estep
NESELB xdut.xcmp.selb estep
NER1B xdut.xclk.r1b estep
NEDA xdut.xclk.da estep
NER2B xdut.xclk.r2b estep
NEDB xdut.xclk.db estep
NEGAP xdut.xclk.gapb estep
* the latches' set and reset inputs
NEOAD xdut.xcmp.oad estep
NEOBD xdut.xcmp.obd estep
