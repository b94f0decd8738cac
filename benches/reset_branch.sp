cicldoripple reset_branch bench: the feed-forward branch in reset with the clock held still
* VIN = {vdd}; VREF 0.9 V through 50 ohm onto C_ref, the bias servo on it. CLK and EV2 held at 0 V
* at the clock buffer, so the comparator stays in precharge and its latches hold what they hold.
* The UP latch starts at UP = 1, a power-up state, the UP2 latch at 0. RST_N is low throughout.
* The branch drives the macro's VOUT (bank, VOUT from 0 V) through a 0 V source; the load draws
* iload at 0.9 V (iload = 0: no load). The register and the keeper cells are not here: the
* controller's asynchronous reset holds them off (its Icarus reset test), so only the branch
* can lift VOUT in reset.
* Figures: branch_ua, the largest branch current over 10 ns to 5 us; vout_end_mv, VOUT at 5 us.
.param iload=0

VIN vin 0 {vdd}
VREFS vrefs 0 0.9
RREFS vrefs vref 50
XCREF vref 0 cap_cmim w=30u l=30u m=30
XBIAS vin 0 vref vbp ldo_bias

* clock buffer with its inputs held low
VCLK clk 0 0
VEV2 ev2 0 0
XCLK vin 0 clk ev2 ck ckc sel ldo_clkbuf
XCMP vin 0 ckc sel vref vout up upb up2 ldo_cmp

* the branch in reset, its current measured into VOUT
VRST rstn 0 0
XFF vin 0 vbp up vbr rstn ldo_ffwd
VBR vbr vout 0
XCAP vout 0 ldo_cap
GLOAD vout 0 cur={iload*v(vout)/0.9}

* the clock buffer's nodes as CLK = EV2 = 0 leaves them (cmp_offset's start)
.nodeset v(ck)=0 v(ckc)=0 v(sel)=0 v(xclk.ckb)={vdd} v(xclk.ckgb)={vdd} v(xclk.ckg)=0
+ v(xclk.r1)=0 v(xclk.r1b)={vdd} v(xclk.da)=0 v(xclk.r2)=0 v(xclk.r2b)={vdd} v(xclk.db)=0
+ v(xclk.dbb)={vdd} v(xclk.gapb)={vdd} v(xclk.ckcb)={vdd} v(xclk.selb)={vdd}
.ic v(up)={vdd} v(upb)=0 v(up2)=0 v(xcmp.up2b)={vdd} v(vout)=0 v(xcap.nz)=0
.tran 1n 5u 0 10n
.save v(vout) v(up) v(vin) i(vbr)

.control
run
let tlast = time[length(time)-1]
if tlast < 5u - 1n
  echo "reset_branch: the transient ended early at $&tlast s, so it gives no figure"
  quit 1
end
* the latch must still hold UP = 1, or the run tests nothing
if v(up)[length(time)-1] < v(vin)[length(time)-1]/2
  echo "reset_branch: UP fell during the run, so it gives no figure"
  quit 1
end
let imax = 1
let imin = 1
meas tran imax max i(vbr) from=10n to=5u
meas tran imin min i(vbr) from=10n to=5u
meas tran vend find v(vout) at=5u
let branch_ua = 1e6*abs(imax)
if abs(imin) > abs(imax)
  let branch_ua = 1e6*abs(imin)
end
let vout_end_mv = 1e3*vend
echo "branch_ua = $&branch_ua"
echo "vout_end_mv = $&vout_end_mv"
.endc
.end
