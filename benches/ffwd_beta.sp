* ffwd_beta: feed-forward branch current over one array unit's, at VOUT = 0.9 V, static and while
* UP toggles (the design review's R6: gate charge kicking VBP)
* ldo_ffwd (UP) and unit X1 (EN on) sit on their own 0.9 V sources; units X2-X32 are on and
* X33-X64 off, on a third 0.9 V source; all share one ldo_bias. UP comes from a 50 ohm source with
* 100 ps edges: high for the operating point (beta), then from 0.2 us it toggles every 20 ns (the
* comparator's mode-1 pattern at the 50 MHz clock).
* Figures:
*   beta        I(ffwd)/I(X1) at the operating point, UP = 1
*   vbp_kick_mv largest VBP rise above its operating-point value while UP toggles (0.2-4.2 us)
*   vbp_step_mv peak-to-peak VBP over the settled window 2.6-4.2 us (the per-edge kick)
*   vbp_shift_mv mean VBP over the settled window minus its operating-point value
*   beta_dyn    (mean I(ffwd + 32 units) over the UP = 1 half-cycles - mean over the UP = 0
*               half-cycles) / mean I(X1), all over the settled window; half-cycles are taken
*               from the UP drive, so the branch's own switching delay counts against it
*   iu_dyn_ratio mean I(X1) over the settled window / I(X1) at the operating point
* the reference unit and the bias servo (in a configuration that lists only the branch, these
* come from their schematics)
.include $ROOT/spice/ldo_bias.spice
.include $ROOT/spice/ldo_unit.spice
Vin vin 0 {vdd}
Vss vss 0 0
Vrefs vrefs 0 0.9
Rref vrefs vref 50
XCref vref vss cap_cmim w=30u l=30u m=30
Xbias vin vss vref vbp ldo_bias
Vena ena 0 {vdd}
Venb enb 0 0
Vups ups 0 pulse({vdd} 0 200n 100p 100p 19.9n 40n)
Rup ups up 50
Xff vin vss vbp up vff vin ldo_ffwd
X1 vin vss vbp ena vu ldo_unit
X2 vin vss vbp ena varr ldo_unit
X3 vin vss vbp ena varr ldo_unit
X4 vin vss vbp ena varr ldo_unit
X5 vin vss vbp ena varr ldo_unit
X6 vin vss vbp ena varr ldo_unit
X7 vin vss vbp ena varr ldo_unit
X8 vin vss vbp ena varr ldo_unit
X9 vin vss vbp ena varr ldo_unit
X10 vin vss vbp ena varr ldo_unit
X11 vin vss vbp ena varr ldo_unit
X12 vin vss vbp ena varr ldo_unit
X13 vin vss vbp ena varr ldo_unit
X14 vin vss vbp ena varr ldo_unit
X15 vin vss vbp ena varr ldo_unit
X16 vin vss vbp ena varr ldo_unit
X17 vin vss vbp ena varr ldo_unit
X18 vin vss vbp ena varr ldo_unit
X19 vin vss vbp ena varr ldo_unit
X20 vin vss vbp ena varr ldo_unit
X21 vin vss vbp ena varr ldo_unit
X22 vin vss vbp ena varr ldo_unit
X23 vin vss vbp ena varr ldo_unit
X24 vin vss vbp ena varr ldo_unit
X25 vin vss vbp ena varr ldo_unit
X26 vin vss vbp ena varr ldo_unit
X27 vin vss vbp ena varr ldo_unit
X28 vin vss vbp ena varr ldo_unit
X29 vin vss vbp ena varr ldo_unit
X30 vin vss vbp ena varr ldo_unit
X31 vin vss vbp ena varr ldo_unit
X32 vin vss vbp ena varr ldo_unit
X33 vin vss vbp enb varr ldo_unit
X34 vin vss vbp enb varr ldo_unit
X35 vin vss vbp enb varr ldo_unit
X36 vin vss vbp enb varr ldo_unit
X37 vin vss vbp enb varr ldo_unit
X38 vin vss vbp enb varr ldo_unit
X39 vin vss vbp enb varr ldo_unit
X40 vin vss vbp enb varr ldo_unit
X41 vin vss vbp enb varr ldo_unit
X42 vin vss vbp enb varr ldo_unit
X43 vin vss vbp enb varr ldo_unit
X44 vin vss vbp enb varr ldo_unit
X45 vin vss vbp enb varr ldo_unit
X46 vin vss vbp enb varr ldo_unit
X47 vin vss vbp enb varr ldo_unit
X48 vin vss vbp enb varr ldo_unit
X49 vin vss vbp enb varr ldo_unit
X50 vin vss vbp enb varr ldo_unit
X51 vin vss vbp enb varr ldo_unit
X52 vin vss vbp enb varr ldo_unit
X53 vin vss vbp enb varr ldo_unit
X54 vin vss vbp enb varr ldo_unit
X55 vin vss vbp enb varr ldo_unit
X56 vin vss vbp enb varr ldo_unit
X57 vin vss vbp enb varr ldo_unit
X58 vin vss vbp enb varr ldo_unit
X59 vin vss vbp enb varr ldo_unit
X60 vin vss vbp enb varr ldo_unit
X61 vin vss vbp enb varr ldo_unit
X62 vin vss vbp enb varr ldo_unit
X63 vin vss vbp enb varr ldo_unit
X64 vin vss vbp enb varr ldo_unit
Vff vff 0 0.9
Vu vu 0 0.9
Varr varr 0 0.9
.control
save v(vbp) v(ups) v(vin) i(Vff) i(Vu) i(Varr)
op
let beta = i(Vff)/i(Vu)
let iu0 = i(Vu)
let vb0 = v(vbp)
let vdd0 = v(vin)
set iu0s = "$&iu0"
set vb0s = "$&vb0"
set vdd0s = "$&vdd0"
echo "beta = $&beta"
* 1 ns step cap: every figure within 0.004 of the 100 ps cap's at the three corners (extracted
* branch too), 4.8 times faster at tt
tran 20p 4.2u 0 1n
let w = v(ups)/$vdd0s
let itot = i(Vff) + i(Vu) + i(Varr)
let ihi = itot*w
let ilo = itot*(1 - w)
let vmax = -1
let vmin = -1
let vavg = -1
let sh = -1
let sl = -1
let sw = -1
let su = -1
meas tran vmax max v(vbp) from=200n to=4.2u
meas tran vsmax max v(vbp) from=2.6u to=4.2u
meas tran vmin min v(vbp) from=2.6u to=4.2u
meas tran vavg avg v(vbp) from=2.6u to=4.2u
meas tran sh integ ihi from=2.6u to=4.2u
meas tran sl integ ilo from=2.6u to=4.2u
meas tran sw integ w from=2.6u to=4.2u
meas tran su avg i(Vu) from=2.6u to=4.2u
if vmax < 0 | vmin < 0 | vavg < 0 | sh < 0 | sl < 0 | sw < 0 | su < 0
  echo "a measure failed, no figure"
  quit 1
end
let tw = 1.6e-6
let beta_dyn = (sh/sw - sl/(tw - sw))/su
let vbp_kick_mv = 1000*(vmax - $vb0s)
let vbp_step_mv = 1000*(vsmax - vmin)
let vbp_shift_mv = 1000*(vavg - $vb0s)
let iu_dyn_ratio = su/$iu0s
echo "vbp_kick_mv = $&vbp_kick_mv"
echo "vbp_step_mv = $&vbp_step_mv"
echo "vbp_shift_mv = $&vbp_shift_mv"
echo "beta_dyn = $&beta_dyn"
echo "iu_dyn_ratio = $&iu_dyn_ratio"
.endc
.end
