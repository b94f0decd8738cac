# model_agree: the loop model at the corner's block parameters against the whole regulator, 1 mA
# Usage (a signoff command bench): tclsh model/agree.tcl [--settle N]

package require Tcl 8.6
source [file join [file dirname [info script]] params.tcl]

# 48 cycles of settle, not reg's 150: the ripple is taken over slip-free stretches, so the keeper
# need not have settled. On one 214-cycle run a corner, the transistors' ripple in windows from
# 32 to 150 cycles on lay within 0.7 mV of the window from 150 at tt and ss_hot, and within
# 0.6 mV at ff_cold but for the window from 96 (+0.4); from 16 or 24 the start still showed at tt
# (10.8 and 10.1 mV against 9.2)
set settle 48
set window 64
set period 20e-9
set iload 1e-3

proc readText {path} {
    if {[catch {open $path r} channel]} {
        params::refuse "cannot read $path"
    }
    set text [read $channel]
    close $channel
    return $text
}

# one substitution that must match exactly count times
proc replaceIn {textName pattern replacement count what} {
    upvar 1 $textName text
    set found [regexp -all -line -- $pattern $text]
    if {$found != $count} {
        params::refuse "reg deck: expected $count of $what, found $found"
    }
    regsub -all -line -- $pattern $text $replacement text
}

# The reg bench's deck at 1 mA, with this bench's settle, the corner's header and cells, and
# VOUT with UP written out for the stretches
proc tranDeck {root settle window} {
    set text [readText [file join $root benches reg.sp]]
    set ctrl [string map [list {$ROOT} $root] [readText [file join $root spice ldo_ctrl.spice]]]
    set stop [format %.6gn [expr {60 + ($settle + $window) * 20 + 20}]]
    replaceIn text {^\.include \$ROOT/spice/ldo_ctrl\.spice$} [string map {\\ \\\\ & \\&} $ctrl] 1 \
        "the controller's include"
    replaceIn text {^\.include \$ROOT/spice/cicldoripple\.spice$} ".include $root/spice/cicldoripple.spice" 1 \
        "the top level's include"
    replaceIn text {^pre_osdi \$ROOT/build/bench/latch_step\.osdi$} "pre_osdi $root/build/bench/latch_step.osdi" 1 \
        "the step bound's library"
    replaceIn text {^\.include \$ROOT/benches/latch_step\.inc$} ".include $root/benches/latch_step.inc" 1 \
        "the step bound's include"
    replaceIn text {^\.param iload=.*$} ".param iload=1m" 1 "the load parameter"
    replaceIn text {^(\.?tran 0\.5n) 4\.4u 0 1n$} "\\1 $stop 0 1n" 2 "the transient's stop time"
    replaceIn text {^if tlast < 4\.4u - 1n$} "if tlast < $stop - 1n" 1 "the transient's end test"
    replaceIn text {^let t0 = 60n \+ 150\*20n$} "let t0 = 60n + $settle*20n" 1 "the window's start"
    replaceIn text {^let t1 = t0 \+ 64\*20n$} "let t1 = t0 + $window*20n" 1 "the window's end"
    replaceIn text {^(echo "ignd_ua = \$&ignd_ua")$} "\\1\nlet up = v(xdut.up)\nwrdata agree_trace.txt v(vout) up" 1 \
        "the ground current's figure"
    set lines [split $text \n]
    set header [list [lindex $lines 0] ".include $::env(SIGNOFF_HEADER)" ".include $::env(SIGNOFF_NETLIST)"]
    return [join [concat $header [lrange $lines 1 end]] \n]
}

proc figure {text name} {
    if {![regexp -line "^$name = (\\S+)\\s*\$" $text -> value] || ![string is double -strict $value]} {
        params::refuse "no figure $name"
    }
    return $value
}

if {[catch {
    if {[llength $argv] == 2 && [lindex $argv 0] eq "--settle"} {
        set settle [lindex $argv 1]
    } elseif {[llength $argv]} {
        params::refuse "usage: agree.tcl [--settle N]"
    }
    set root [pwd]
    set dir [params::env SIGNOFF_DIR]
    set model [file join $root build model Vloop]
    if {![file executable $model]} {
        params::refuse "no model binary $model (make model)"
    }

    # block decks, then the model's parameters
    set started [clock milliseconds]
    set figures [params::measure $dir $root]
    params::writeFigures [file join $dir model_params.txt] $figures
    set blockSeconds [expr {([clock milliseconds] - $started) / 1000.0}]

    # the whole regulator, as the reg bench runs it; the header trace has a column per node
    set deck [tranDeck $root $settle $window]
    set channel [open [file join $dir tran.sp] w]
    puts $channel $deck
    close $channel
    set started [clock milliseconds]
    cd $dir
    set status [catch {exec ngspice -b tran.sp > tran.log 2>@1} message]
    set tranSeconds [expr {([clock milliseconds] - $started) / 1000.0}]
    set log [readText tran.log]
    if {$status || [regexp -line -nocase {timestep too small|simulation\(s\) aborted} $log]} {
        params::refuse "the regulator's run stopped; see $dir/tran.log"
    }
    set k [figure $log init_code]
    set w [figure $log fine_init_code]
    regexp {t0=(\S+) period=(\S+) cycles=(\S+) vdd=(\S+)} [readText lco.args] -> t0 tperiod tcycles vdd
    if {![info exists t0]} {
        params::refuse "the regulator's run wrote no window"
    }

    # the model: the same load, preset, settle and window
    set plus [params::plusargs $figures]
    lappend plus +iload=$iload +settle=$settle +window=$window +init=[expr {int($k)}] \
        +finit=[expr {int($w)}] +cycle_file=[file join $dir model_cycles.txt] \
        +kick_file=[file join $dir kick.txt] +iv_file=[file join $dir unit_iv.txt]
    set out [exec $model {*}$plus]
    set channel [open model.log w]
    puts $channel $out
    close $channel
    set modelT0 [figure $out t0]
    if {abs($modelT0 - $t0) > 1e-12} {
        params::refuse "the model's window starts at $modelT0 s, the regulator's at $t0 s"
    }

    set result [exec tclsh [file join $root tools agree.tcl] model_cycles.txt agree_trace.txt \
        --t0 $t0 --period $tperiod --cycles $tcycles --vdd $vdd]
    if {[catch {exec tclsh [file join $root tools lco.tcl] --post} lco]} {
        puts stderr "model_agree: the counter gave no mode for the regulator's run: $lco"
        set lco ""
    }
    cd $root

    dict for {key value} $figures {
        puts "$key = $value"
    }
    puts "init_code = [expr {int($k)}]"
    puts "fine_init_code = [expr {int($w)}]"
    puts "settle_cycles = $settle"
    if {$lco ne ""} {
        puts "tran_lco_mode = [figure $lco lco_mode]"
    }
    puts $result
    puts [format "block_seconds = %.1f" $blockSeconds]
    puts [format "tran_seconds = %.1f" $tranSeconds]
} message]} {
    puts stderr "model_agree: no figure: $message"
    exit 1
}
