# The loop model's corner parameters, simulated from the blocks inside a signoff command bench

package require Tcl 8.6
source [file join [file dirname [info script]] .. tools table.tcl]

namespace eval params {
    # the figures each block deck must print, as the benches that the decks follow name them
    variable figures {
        unit  {iu_ua gout_ua_per_v ifrac_ratio ifine_ratio}
        ffwd  {beta beta_dyn}
        cmp   {cmp_delay_ns aux_delay_ns reg_delay_ns ev2_delay_ns offset_mv offset2_diff_mv
               offset2_pull_mv}
        bank  {chf_pf cmain_pf rz_ohm}
    }
}

proc params::refuse {reason} {
    return -code error -errorcode {PARAMS REFUSED} $reason
}

proc params::env {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        refuse "$name is not set: run inside a signoff command bench"
    }
    return $::env($name)
}

# a deck: title, the corner's header and the bench's cells, then the body
proc params::writeDeck {dir name title body} {
    set channel [open [file join $dir $name.sp] w]
    puts $channel "$title"
    puts $channel ".include [env SIGNOFF_HEADER]"
    puts $channel ".include [env SIGNOFF_NETLIST]"
    puts $channel $body
    puts $channel ".end"
    close $channel
}

# ngspice in batch mode; every expected figure printed once as a decimal number
proc params::simulate {dir name expected} {
    set log [file join $dir $name.log]
    set status [catch {exec ngspice -b [file join $dir $name.sp] > $log 2>@1} message]
    set channel [open $log r]
    set text [read $channel]
    close $channel
    if {$status} {
        refuse "ngspice stopped on $name.sp ($message); see $log"
    }
    foreach pattern {{timestep too small} {^Error} {error:} {simulation\(s\) aborted}} {
        if {[regexp -line -nocase $pattern $text]} {
            refuse "ngspice reported '$pattern' on $name.sp; see $log"
        }
    }
    set found [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*([a-z0-9_]+)\s*=\s*(\S+)\s*$} $line -> key value] && $key in $expected} {
            if {[dict exists $found $key]} {
                refuse "$name.sp printed $key twice"
            }
            if {[catch {table::toNumber $value "$name.sp's $key"}]} {
                refuse "$name.sp printed $key = '$value', not a number"
            }
            dict set found $key $value
        }
    }
    foreach key $expected {
        if {![dict exists $found $key]} {
            refuse "$name.sp printed no $key; see $log"
        }
    }
    return $found
}

# ---- block decks ----

# unit, quarter and sixteenth cells on the bias servo's VBP, as the unit bench measures them; then
# the unit's current against its drain from 0 V to 20 mV past VIN, for the model's cells
proc params::unitDeck {dir} {
    return [string map [list @IV@ [file join $dir unit_iv.txt]] {
* VREF through 50 ohm onto C_ref; the cells' EN from a 50 ohm source at VIN
Vin vin 0 {vdd}
Vinb vinb 0 {vdd}
Vrefs vrefs 0 0.9
Rref vrefs vref 50
XCref vref 0 cap_cmim w=30u l=30u m=30
Xbias vinb 0 vref vbp ldo_bias
Vens ens 0 {vdd}
Ren ens en 50
Xu vin 0 vbp en vu ldo_unit
Xq vin 0 vbp en vq ldo_frac
Xs vin 0 vbp en vs ldo_fine
Vu vu 0 0.9
Vq vq 0 0.9
Vs vs 0 0.9
.control
op
let iu_ua = 1e6*i(Vu)
let ifrac_ratio = i(Vq)/i(Vu)
let ifine_ratio = i(Vs)/i(Vu)
echo "iu_ua = $&iu_ua"
echo "ifrac_ratio = $&ifrac_ratio"
echo "ifine_ratio = $&ifine_ratio"
dc Vu 0.89 0.91 0.02
let gout_ua_per_v = 1e6*(i(Vu)[0]-i(Vu)[1])/0.02
echo "gout_ua_per_v = $&gout_ua_per_v"
let vtop = v(vin)[0] + 0.02
set vtops = "$&vtop"
dc Vu 0 $vtops 0.01
let i_ua = 1e6*i(Vu)
set wr_singlescale
set wr_vecnames
wrdata @IV@ i_ua
.endc}]
}

# feed-forward branch against one unit, static and while UP toggles in the mode-1 pattern, with
# 32 units on and 32 off on the same VBP (the ffwd_beta bench's circuit and figures)
proc params::ffwdDeck {tStart tStop} {
    set units ""
    for {set n 2} {$n <= 64} {incr n} {
        append units "X$n vin 0 vbp [expr {$n <= 32 ? "ena" : "enb"}] varr ldo_unit\n"
    }
    set window [expr {$tStop - $tStart}]
    return [string map [list @UNITS@ $units @T0@ $tStart @T1@ $tStop @TW@ $window] {
Vin vin 0 {vdd}
Vrefs vrefs 0 0.9
Rref vrefs vref 50
XCref vref 0 cap_cmim w=30u l=30u m=30
Xbias vin 0 vref vbp ldo_bias
Vena ena 0 {vdd}
Venb enb 0 0
Vups ups 0 pulse({vdd} 0 200n 100p 100p 19.9n 40n)
Rup ups up 50
Xff vin 0 vbp up vff vin ldo_ffwd
X1 vin 0 vbp ena vu ldo_unit
@UNITS@
Vff vff 0 0.9
Vu vu 0 0.9
Varr varr 0 0.9
.control
save v(ups) v(vin) i(Vff) i(Vu) i(Varr)
op
let beta = i(Vff)/i(Vu)
let vdd0 = v(vin)
set vdd0s = "$&vdd0"
echo "beta = $&beta"
tran 20p @T1@ 0 1n
let w = v(ups)/$vdd0s
let itot = i(Vff) + i(Vu) + i(Varr)
let ihi = itot*w
let ilo = itot*(1 - w)
let sh = -1
let sl = -1
let sw = -1
let su = -1
meas tran sh integ ihi from=@T0@ to=@T1@
meas tran sl integ ilo from=@T0@ to=@T1@
meas tran sw integ w from=@T0@ to=@T1@
meas tran su avg i(Vu) from=@T0@ to=@T1@
if sh < 0 | sl < 0 | sw < 0 | su < 0
  echo "a measure failed, no figure"
  quit 1
end
let beta_dyn = (sh/sw - sl/(@TW@ - sw))/su
echo "beta_dyn = $&beta_dyn"
.endc}]
}

# Comparator with its clock buffer, driving the branch and the controller, whose register drives
# array units: the loop's delays from the controller's clock edge (CLK out of ldo_clkbuf).
# Phase 1 (to 135 ns) steps VREF either side of VFB so that UP toggles on every edge, with the
# second evaluation on two cycles of four, as in the cmp_offset bench; phase 2 ramps VFB
# +/-2.5 mV about VREF at 0.25 mV a clock, second evaluation on every cycle, for both thresholds.
# The register follows UP one cycle late, so from INIT = 32 the unit on t32 toggles.
proc params::cmpDeck {root dir} {
    set ctrl [readFile [file join $root spice ldo_ctrl.spice]]
    set ctrl [string map [list {$ROOT} $root] $ctrl]
    set tBits ""
    for {set n 0} {$n < 64} {incr n} {
        append tBits " t$n"
    }
    return [string map [list @CTRL@ $ctrl @TBITS@ $tBits @KICK@ [file join $dir kick.txt]] {
@CTRL@
.param tper=20n
.param tr0=160n
.param trmp=0.4u
.param vspan=2.5m
.param vcm0=0.9
.param vstep=8m
.param taufb={1k*400.5p}
.param slope={2*vspan/trmp}
.param vlead={slope*taufb}
.param vlo={vcm0-vspan}
.param vhi={vcm0+vspan}

VIN vin 0 {vdd}
VCK cks 0 PULSE(0 {vdd} 5n 100p 100p 9.9n {tper})
RCK cks ckin 50
VEVS evs 0 PWL(0 0 42n 0 42.1n {vdd} 82n {vdd} 82.1n 0 122n 0 122.1n {vdd})
REV evs ev2 50
XCB vin 0 ckin ev2 ck ckc sel ldo_clkbuf

* VREF: phase 1 steps on each clock fall, then 0.9 V, through 50 ohm onto C_ref
VREFS refs 0 PWL(0 {vlo-vstep} 15n {vlo-vstep} 15.1n {vlo+vstep} 35n {vlo+vstep} 35.1n {vlo-vstep}
+ 55n {vlo-vstep} 55.1n {vlo+vstep} 75n {vlo+vstep} 75.1n {vlo-vstep} 95n {vlo-vstep}
+ 95.1n {vlo+vstep} 115n {vlo+vstep} 115.1n {vlo-vstep} 135n {vlo-vstep} 135.1n {vcm0})
RREF refs vref 50
XCREF vref 0 cap_cmim w=30u l=30u m=30
* VFB: the macro's VOUT node with its bank, fed through 1 kohm from a ramp that leads by R C
VFBS fbs 0 PWL(0 {vlo} {tr0} {vlo} {tr0+1n} {vlo+vlead} {tr0+trmp} {vhi+vlead}
+ {tr0+trmp+1n} {vhi-vlead} {tr0+2*trmp} {vlo-vlead} {tr0+2*trmp+1n} {vlo})
RFB fbs vfb 1k
XCAP vfb 0 ldo_cap
* the comparator's pin current on VFB: its kickback into the bank
VKB vfb vfbp 0
XCMP vin 0 ckc sel vref vfbp up upb up2 ldo_cmp

* the bias servo on a steady VREF of its own, for the cells' VBP
VRB rbs 0 0.9
RRB rbs vrb 50
XCRB vrb 0 cap_cmim w=30u l=30u m=30
XBIAS vin 0 vrb vbp ldo_bias
* the branch on UP; units on t30-t33 on one source; the top level's wire loads
XFF vin 0 vbp up vff vin ldo_ffwd
VFF vff 0 0.9
XU30 vin 0 vbp t30 vur ldo_unit
XU31 vin 0 vbp t31 vur ldo_unit
XU32 vin 0 vbp t32 vur ldo_unit
XU33 vin 0 vbp t33 vur ldo_unit
VUR vur 0 0.9
CUP up 0 10f
CUP2 up2 0 10f
CCK ck 0 15f
CCKC ckc 0 5f
CSEL sel 0 5f

* the controller: INIT = 32, KEEP = 1, reset released before the first edge (its synchroniser
* lets the register shift from the third)
VRST rstn 0 PWL(0 0 2n 0 2.1n {vdd})
VKEEP keep 0 {vdd}
VI6 i6 0 0
VI5 i5 0 {vdd}
VI0 i0 0 0
XCTRL vin 0 ck rstn up up2 keep i6 i5 i0 i0 i0 i0 i0 i0 i0 i0 i0 i0
+@TBITS@
+ q0 q1 q2 q3 q4 f0 f1 ev2c ldo_ctrl

* measurement filters: two poles of 5 ns on each pin, equal on both sides
RFA1 vfb fa1 100k
CFA1 fa1 0 50f
RFA2 fa1 fa2 100k
CFA2 fa2 0 50f
RRA1 vref ra1 100k
CRA1 ra1 0 50f
RRA2 ra1 ra2 100k
CRA2 ra2 0 50f

.nodeset v(ckin)=0 v(ev2)=0 v(ck)=0 v(ckc)=0 v(sel)=0 v(xcb.ckb)={vdd} v(xcb.ckgb)={vdd} v(xcb.ckg)=0
+ v(xcb.r1)=0 v(xcb.r1b)={vdd} v(xcb.da)=0 v(xcb.r2)=0 v(xcb.r2b)={vdd} v(xcb.db)=0 v(xcb.dbb)={vdd}
+ v(xcb.gapb)={vdd} v(xcb.ckcb)={vdd} v(xcb.selb)={vdd}
.ic v(up)=0 v(upb)={vdd} v(up2)=0 v(xcmp.up2b)={vdd}

.control
save v(vin) v(ck) v(ckc) v(up) v(up2) v(fa2) v(ra2) i(VFF) i(VUR) i(VKB)
tran 10p 0.98u 0 50p
let h = v(vin)[0]/2
set hs = "$&h"

* phase 1: edges 3 to 6 (45, 65, 85, 105 ns), where UP is decided 0, 1, 0, 1
let cmp_delay_ns = 0
let aux_delay_ns = 0
let reg_delay_ns = 0
let n = 3
while n <= 6
  let tx = -1
  set ns = "$&n"
  meas tran tx when v(ck)=$hs rise=$ns
  if tx < 0
    echo "no clock edge $&n"
    quit 1
  end
  set txs = "$&tx"
  let tcyc = tx + 8n
  set tends = "$&tcyc"
  * UP crosses half the supply, the branch and the units their mid-levels, within this cycle
  let tu = -1
  meas tran tu when v(up)=$hs cross=1 td=$txs
  let fa = -1
  let fb = -1
  meas tran fa find i(VFF) at=$txs
  meas tran fb find i(VFF) at=$tends
  let fm = (fa + fb)/2
  set fms = "$&fm"
  let tf = -1
  meas tran tf when i(VFF)=$fms cross=1 td=$txs
  let ua = -1
  let ub = -1
  meas tran ua find i(VUR) at=$txs
  meas tran ub find i(VUR) at=$tends
  let um = (ua + ub)/2
  set ums = "$&um"
  let tr = -1
  meas tran tr when i(VUR)=$ums cross=1 td=$txs
  if tu < tx | tf < tu | tr < tx | tu > tcyc | tf > tcyc | tr > tcyc | abs(fb - fa) < 50u | abs(ub - ua) < 25u
    echo "edge $&n: UP, the branch or the register did not switch within its cycle"
    quit 1
  end
  let cmp_delay_ns = cmp_delay_ns + (tu - tx)*1e9/4
  let aux_delay_ns = aux_delay_ns + (tf - tu)*1e9/4
  let reg_delay_ns = reg_delay_ns + (tr - tx)*1e9/4
  let n = n + 1
end
echo "cmp_delay_ns = $&cmp_delay_ns"
echo "aux_delay_ns = $&aux_delay_ns"
echo "reg_delay_ns = $&reg_delay_ns"

* second evaluation: the comparator clock's second rise in the enabled cycles at 45 and 65 ns
let ev2_delay_ns = 0
let n = 3
while n <= 4
  let tx = -1
  let tb = -1
  set ns = "$&n"
  meas tran tx when v(ck)=$hs rise=$ns
  set txs = "$&tx"
  meas tran tb when v(ckc)=$hs rise=2 td=$txs
  if tb < tx | tb > tx + 10n
    echo "edge $&n: no second evaluation within 10 ns"
    quit 1
  end
  let ev2_delay_ns = ev2_delay_ns + (tb - tx)*1e9/2
  let n = n + 1
end
echo "ev2_delay_ns = $&ev2_delay_ns"

* kickback: the charge that the comparator's VFB pin draws in each 0.25 ns of a cycle, from the
* controller's clock edge, for a decision of 0 and 1 with and without a second evaluation (edges
* 3 to 6: decided 0 and 1 with, 0 and 1 without); a line each: decision, second evaluation, bin,
* charge (C)
echo "up ev2 bin charge" > @KICK@
let n = 3
while n <= 6
  set ns = "$&n"
  let tx = -1
  meas tran tx when v(ck)=$hs rise=$ns
  let dn = 1 - (n - 2*floor(n/2))
  let en = floor((6 - n)/2)
  set ds = "$&dn"
  set es = "$&en"
  let b = 0
  while b < 80
    let ta = tx + b*0.25n
    let tb = ta + 0.25n
    set tas = "$&ta"
    set tbs = "$&tb"
    let qb = 1
    meas tran qb integ i(VKB) from=$tas to=$tbs
    if qb = 1
      echo "kickback: a measure failed"
      quit 1
    end
    set bs = "$&b"
    set qs = "$&qb"
    echo "$ds $es $bs $qs" >> @KICK@
    let b = b + 1
  end
  let n = n + 1
end

* phase 2: thresholds of both decisions, each way, at the filtered pins
let tr0 = 160n
let tr1 = 160n + 0.4u
set tr0s = "$&tr0"
set tr1s = "$&tr1"
let vu1 = 1
let vd1 = 1
let vu2 = 1
let vd2 = 1
let vdiff = v(fa2) - v(ra2)
meas tran vu1 find vdiff when v(up)=$hs fall=1 td=$tr0s
meas tran vd1 find vdiff when v(up)=$hs rise=1 td=$tr1s
meas tran vu2 find vdiff when v(up2)=$hs fall=1 td=$tr0s
meas tran vd2 find vdiff when v(up2)=$hs rise=1 td=$tr1s
if abs(vu1) > 0.5 | abs(vd1) > 0.5 | abs(vu2) > 0.5 | abs(vd2) > 0.5
  echo "a decision did not flip on the ramp: no threshold"
  quit 1
end
let offset_mv = (vu1 + vd1)/2*1e3
let offset2_diff_mv = ((vu2 + vd2)/2 - (vu1 + vd1)/2)*1e3
let offset2_pull_mv = ((vd2 - vd1) - (vu2 - vu1))/2*1e3
echo "offset_mv = $&offset_mv"
echo "offset2_diff_mv = $&offset2_diff_mv"
echo "offset2_pull_mv = $&offset2_pull_mv"
.endc}]
}

# The output bank at 10 MHz: with VOUT driven, I = jw (C_hf V + C_main V_nz) and
# V / V_nz - 1 = jw R_z C_main give C_main, C_hf and R_z from one complex point
proc params::bankDeck {} {
    return {
VAC vout 0 dc 0.9 ac 1
XCAP vout 0 ldo_cap
.control
ac lin 1 10meg 10meg
let w = 2*pi*10e6
let iac = -i(VAC)
let vn = v(xcap.nz)
let cm = -real(iac)/(w*imag(vn))
let chf = imag(iac)/w - cm*real(vn)
let rz = imag(1/vn)/(w*cm)
let chf_pf = real(chf)*1e12
let cmain_pf = real(cm)*1e12
let rz_ohm = real(rz)
echo "chf_pf = $&chf_pf"
echo "cmain_pf = $&cmain_pf"
echo "rz_ohm = $&rz_ohm"
.endc}
}

proc params::readFile {path} {
    if {[catch {open $path r} channel]} {
        refuse "cannot read $path"
    }
    set text [read $channel]
    close $channel
    return $text
}

# ---- the figures and the model's plusargs ----

# the four block decks in dir; returns the figures, each checked for range
proc params::measure {dir root} {
    variable figures
    writeDeck $dir unit "model parameters: unit, quarter and sixteenth cells" [unitDeck $dir]
    # dynamic beta over 1.0-2.0 us, not ffwd_beta's 2.6-4.2 us: 1.9410 against 1.941 at tt
    writeDeck $dir ffwd "model parameters: feed-forward branch, static and dynamic" [ffwdDeck 1.0e-6 2.0e-6]
    writeDeck $dir cmp "model parameters: comparator, branch and register delays, thresholds" [cmpDeck $root $dir]
    writeDeck $dir bank "model parameters: output bank" [bankDeck]
    set result [dict create]
    foreach name {unit ffwd cmp bank} {
        set result [dict merge $result [simulate $dir $name [dict get $figures $name]]]
    }
    # bounds that only a deck that measured nothing would leave (a zero, a sign, a unit slip)
    checkRange $result iu_ua 1 1000
    checkRange $result gout_ua_per_v 0 10000
    checkRange $result ifrac_ratio 0.01 10
    checkRange $result ifine_ratio 0.001 10
    checkRange $result beta 0.01 100
    checkRange $result beta_dyn 0.01 100
    checkRange $result cmp_delay_ns 0.01 10
    checkRange $result aux_delay_ns 0 10
    checkRange $result reg_delay_ns 0.01 10
    checkRange $result ev2_delay_ns 0.5 15
    checkRange $result chf_pf 1 1000
    checkRange $result cmain_pf 10 10000
    checkRange $result rz_ohm 1 10000
    return $result
}

proc params::checkRange {figures key low high} {
    set value [dict get $figures $key]
    if {!($value >= $low && $value <= $high)} {
        refuse "$key = $value lies outside $low to $high: the block deck did not measure it"
    }
}

# the model reads the figures under the same names
proc params::plusargs {figures} {
    set out {}
    dict for {key value} $figures {
        lappend out "+$key=$value"
    }
    return $out
}

proc params::writeFigures {path figures} {
    set channel [open $path w]
    dict for {key value} $figures {
        puts $channel "$key = $value"
    }
    close $channel
}

# the parameters that writeFigures left, refusing a file without the model's main ones
proc params::readFigures {path} {
    set figures [dict create]
    set channel [open $path r]
    foreach line [split [read $channel] \n] {
        if {[regexp {^([a-z0-9_]+) = (\S+)$} $line -> key value]} {
            dict set figures $key $value
        }
    }
    close $channel
    foreach key {iu_ua beta_dyn cmp_delay_ns chf_pf} {
        if {![dict exists $figures $key]} {
            params::refuse "$path holds no $key"
        }
    }
    return $figures
}

# run as a command bench: the parameters alone, printed and kept in model_params.txt
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {
        set dir [params::env SIGNOFF_DIR]
        set figures [params::measure $dir [pwd]]
        params::writeFigures [file join $dir model_params.txt] $figures
        dict for {key value} $figures {
            puts "$key = $value"
        }
    } message]} {
        puts stderr "params: no figure: $message"
        exit 1
    }
}
