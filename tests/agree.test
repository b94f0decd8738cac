# Ripple over slip-free stretches and the model's difference, on made-up runs of known answer

package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set tool [file join [file dirname $here] tools agree.tcl]
source $tool
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] agree_test_[pid]]
file mkdir $scratch

# a mode-1 run of count cycles: VOUT between 0.9 - a and 0.9 + a (V); slips at the listed cycles,
# which repeat the decision before them and lift VOUT by lift (V) in that cycle and the next
proc run {count a {slips {}} {lift 0.0}} {
    set cycles {}
    set up 0
    for {set i 0} {$i < $count} {incr i} {
        if {$i ni $slips} {
            set up [expr {1 - $up}]
        }
        set extra [expr {($i in $slips || ($i - 1) in $slips) ? $lift : 0.0}]
        lappend cycles [list $up [expr {0.9 - $a}] [expr {0.9 + $a + $extra}]]
    }
    return $cycles
}

proc writeCycles {path cycles} {
    set channel [open $path w]
    puts $channel "cycle up vmin vmax"
    set i 0
    foreach cycle $cycles {
        puts $channel "$i [join $cycle]"
        incr i
    }
    close $channel
}

# a transistor trace: 20 ns cycles from t0 = 100 ns, a triangle on VOUT whose extremes (0.9 +/- a,
# 0.5 ns after each edge) fall between time points, UP switching about 0.8 ns after each edge. A
# slip cycle repeats the decision before it, and VOUT is lifted by lift from its end through the
# next cycle's extreme.
proc writeTrace {path count a {slips {}} {lift 0.0}} {
    set channel [open $path w]
    puts $channel "time v(vout) up"
    set period 20e-9
    set t0 100e-9
    set up 0
    set high 1
    for {set i -2} {$i <= $count + 1} {incr i} {
        set start [expr {$t0 + $i * $period}]
        set previous $up
        if {$i ni $slips} {
            set up [expr {1 - $up}]
        }
        # s points from this cycle's extreme toward 0.9 V
        set s [expr {$high ? -1 : 1}]
        set peak [expr {0.9 - $s * $a}]
        set other [expr {0.9 + $s * $a}]
        set early [expr {($i - 1) in $slips ? $lift : 0.0}]
        set late [expr {$i in $slips ? $lift : 0.0}]
        foreach {dt value level} [list \
                0.2e-9 [expr {$peak + $s * 0.0001 + $early}] [expr {1.2 * $previous}] \
                0.5e-9 [expr {$peak + $early}] [expr {1.2 * $previous}] \
                0.8e-9 [expr {$peak + $s * 0.0001 + $early}] [expr {0.6 * ($previous + $up)}] \
                1.0e-9 [expr {$peak + $s * 0.0002 + $early}] [expr {1.2 * $up}] \
                19.5e-9 [expr {$other - $s * 0.0003 + $late}] [expr {1.2 * $up}]] {
            puts $channel [format "%.9e %.7f %.3f" [expr {$start + $dt}] $value $level]
        }
        set high [expr {!$high}]
    }
    close $channel
}

proc figures {text} {
    set result {}
    foreach line [split [string trim $text] \n] {
        if {![regexp {^([a-z_]+) = (\S+)$} $line -> name value]} {
            error "unparsed line $line"
        }
        dict set result $name $value
    }
    return $result
}

proc cli {args} {
    global tool scratch
    set status [catch {exec [info nameofexecutable] $tool {*}$args > [file join $scratch out] \
        2> [file join $scratch err]}]
    set result [list $status]
    foreach name {out err} {
        set channel [open [file join $scratch $name] r]
        lappend result [read $channel]
        close $channel
    }
    return $result
}

# ---- ripple over stretches ----

test ripple-plain "a slip-free run reads its whole peak-to-peak" -body {
    set r [agree::rippleOver [run 64 0.004] t]
    list [format %.4f [dict get $r ripple_mv]] [dict get $r slips] [dict get $r stretch_cycles]
} -result {8.0000 0 64}

test ripple-slip "a slip and the cycle after it are left out, and counted" -body {
    set r [agree::rippleOver [run 64 0.004 {30} 0.005] t]
    list [format %.4f [dict get $r ripple_mv]] [dict get $r slips] [dict get $r stretches] \
        [dict get $r stretch_cycles]
} -result {8.0000 1 2 62}

test ripple-slip-counts "the same run read whole would hold the slip's lift" -body {
    set cycles [run 64 0.004 {30} 0.005]
    set high [tcl::mathfunc::max {*}[lmap c $cycles {lindex $c 2}]]
    format %.4f [expr {($high - 0.896) * 1e3}]
} -result 13.0000

test ripple-short "a stretch shorter than eight cycles is left out" -body {
    # cycles 10-15 lie between two slips: six cycles, lifted by 3 mV
    set cycles [run 64 0.004 {8 16}]
    for {set i 10} {$i <= 15} {incr i} {
        lset cycles $i 2 [expr {0.904 + 0.003}]
    }
    set r [agree::rippleOver $cycles t]
    list [format %.4f [dict get $r ripple_mv]] [dict get $r slips] [dict get $r stretches] \
        [dict get $r stretch_cycles]
} -result {8.0000 2 2 54}

test ripple-eight "a stretch of exactly eight cycles counts" -body {
    set cycles [run 64 0.004 {8 18}]
    for {set i 10} {$i <= 17} {incr i} {
        lset cycles $i 2 [expr {0.904 + 0.003}]
    }
    set r [agree::rippleOver $cycles t]
    list [format %.4f [dict get $r ripple_mv]] [dict get $r stretches]
} -result {11.0000 3}

test ripple-first "a slip at the window's second cycle leaves the first out of every stretch" -body {
    set r [agree::rippleOver [run 64 0.004 {1} 0.005] t]
    list [dict get $r slips] [dict get $r stretch_cycles]
} -result {1 61}

test ripple-last "a slip in the last cycle is counted and left out" -body {
    set r [agree::rippleOver [run 64 0.004 {63} 0.005] t]
    list [format %.4f [dict get $r ripple_mv]] [dict get $r slips] [dict get $r stretch_cycles]
} -result {8.0000 1 63}

test ripple-stuck "a run with no stretch gives no figure" -body {
    agree::rippleOver [lrepeat 64 {1 0.899 0.901}] t
} -returnCodes error -match glob -result {*no slip-free mode-1 stretch*}

test ripple-slipping "slips every six cycles leave no stretch of eight" -body {
    agree::rippleOver [run 64 0.004 {6 12 18 24 30 36 42 48 54 60}] t
} -returnCodes error -match glob -result {*no slip-free mode-1 stretch*}

test ripple-short-window "fewer than 64 cycles give no figure" -body {
    agree::rippleOver [run 63 0.004] t
} -returnCodes error -match glob -result {*fewer than 64*}

# ---- the difference, both orders ----

test compare-model-above "model 10 mV, transistors 7 mV: 3 mV" -body {
    set r [agree::compare [run 64 0.005] [run 64 0.0035]]
    lmap key {model_ripple_mv tran_ripple_mv ripple_diff_mv} {format %.4f [dict get $r $key]}
} -result {10.0000 7.0000 3.0000}

test compare-model-below "model 7 mV, transistors 10 mV: 3 mV" -body {
    set r [agree::compare [run 64 0.0035] [run 64 0.005]]
    lmap key {model_ripple_mv tran_ripple_mv ripple_diff_mv} {format %.4f [dict get $r $key]}
} -result {7.0000 10.0000 3.0000}

test compare-slips "each run's slips are printed beside the difference" -body {
    set r [agree::compare [run 64 0.004 {20 40}] [run 64 0.004 {30} 0.004]]
    list [dict get $r model_slips] [dict get $r tran_slips] [format %.4f [dict get $r ripple_diff_mv]]
} -result {2 1 0.0000}

# ---- the transistor trace ----

test trace-cycles "the trace's cycles: UP at mid-period, peaks between time points kept" -body {
    set path [file join $scratch trace.txt]
    writeTrace $path 64 0.004
    set cycles [agree::cyclesFromTrace [table::read $path $path] 100e-9 20e-9 64 1.2]
    set r [agree::rippleOver $cycles t]
    list [llength $cycles] [lmap c [lrange $cycles 0 3] {lindex $c 0}] \
        [format %.4f [dict get $r ripple_mv]] [dict get $r slips]
} -result {64 {1 0 1 0} 8.0000 0}

test trace-slip "a slip in the trace is found and left out" -body {
    set path [file join $scratch trace.txt]
    writeTrace $path 64 0.004 {25} 0.006
    set r [agree::rippleOver [agree::cyclesFromTrace [table::read $path $path] 100e-9 20e-9 64 1.2] t]
    list [format %.4f [dict get $r ripple_mv]] [dict get $r slips]
} -result {8.0000 1}

test trace-short "a trace that ends before the window does gives no figure" -body {
    set path [file join $scratch trace.txt]
    writeTrace $path 60 0.004
    agree::cyclesFromTrace [table::read $path $path] 100e-9 20e-9 64 1.2
} -returnCodes error -match glob -result {*before the window's end*}

test trace-late "a trace that starts after the window does gives no figure" -body {
    set path [file join $scratch trace.txt]
    writeTrace $path 64 0.004
    agree::cyclesFromTrace [table::read $path $path] 10e-9 20e-9 64 1.2
} -returnCodes error -match glob -result {*after the window's start*}

test trace-midlevel "UP halfway at mid-period gives no figure" -body {
    set path [file join $scratch trace.txt]
    writeTrace $path 64 0.004
    agree::cyclesFromTrace [table::read $path $path] 100e-9 20e-9 64 2.4
} -returnCodes error -match glob -result {*neither 0 nor 1*}

test trace-no-up "a trace without UP gives no figure" -body {
    set path [file join $scratch noup.txt]
    set channel [open $path w]
    puts $channel "time v(vout)\n0 0.9\n1e-6 0.9"
    close $channel
    agree::cyclesFromTrace [table::read $path $path] 0 20e-9 64 1.2
} -returnCodes error -match glob -result {*no column up*}

test trace-time "time that does not increase gives no figure" -body {
    set path [file join $scratch back.txt]
    set channel [open $path w]
    puts $channel "time vout up\n0 0.9 0\n2e-6 0.9 0\n1e-6 0.9 0"
    close $channel
    agree::cyclesFromTrace [table::read $path $path] 0 20e-9 64 1.2
} -returnCodes error -match glob -result {*not increasing*}

# ---- the model's table ----

test table-garbled "a garbled number in the model's table gives no figure" -body {
    set path [file join $scratch model.txt]
    writeCycles $path [run 64 0.004]
    set channel [open $path a]
    puts $channel "64 1 0.896 nan"
    close $channel
    agree::cyclesFromTable [table::read $path $path]
} -returnCodes error -match glob -result {*not a number*}

test table-gap "a missing cycle in the model's table gives no figure" -body {
    set path [file join $scratch model.txt]
    writeCycles $path [run 64 0.004]
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set channel [open $path w]
    puts $channel [join [lreplace $lines 11 11] \n]
    close $channel
    agree::cyclesFromTable [table::read $path $path]
} -returnCodes error -match glob -result {*cycle 10 is numbered 11*}

test table-up "UP other than 0 or 1 gives no figure" -body {
    set cycles [run 64 0.004]
    lset cycles 5 0 2
    set path [file join $scratch model.txt]
    writeCycles $path $cycles
    agree::cyclesFromTable [table::read $path $path]
} -returnCodes error -match glob -result {*neither 0 nor 1*}

# ---- the command line ----

test cli-figures "the command prints both ripples, both slip counts and the difference" -body {
    writeCycles [file join $scratch model.txt] [run 64 0.005 {40}]
    writeTrace [file join $scratch trace.txt] 64 0.004
    lassign [cli [file join $scratch model.txt] [file join $scratch trace.txt] --t0 100e-9 \
        --period 20e-9 --cycles 64 --vdd 1.2] status output
    set f [figures $output]
    list $status [dict get $f model_ripple_mv] [dict get $f tran_ripple_mv] [dict get $f model_slips] \
        [dict get $f tran_slips] [dict get $f ripple_diff_mv]
} -result {0 10.0000 8.0000 1 0 2.0000}

test cli-missing "a missing trace exits non-zero with no figure" -body {
    writeCycles [file join $scratch model.txt] [run 64 0.005]
    lassign [cli [file join $scratch model.txt] [file join $scratch none.txt] --t0 100e-9 \
        --period 20e-9 --cycles 64 --vdd 1.2] status output error
    list $status $output [string match "agree: no figure: cannot read*" $error]
} -result {1 {} 1}

test cli-garbled "a garbled argument exits non-zero with no figure" -body {
    lassign [cli [file join $scratch model.txt] [file join $scratch trace.txt] --t0 x \
        --period 20e-9 --cycles 64 --vdd 1.2] status output error
    list $status $output [string match "agree: no figure:*" $error]
} -result {1 {} 1}

test cli-usage "a missing window argument exits non-zero" -body {
    lassign [cli [file join $scratch model.txt] [file join $scratch trace.txt] --t0 100e-9] status output
    list $status $output
} -result {1 {}}

file delete -force $scratch
cleanupTests
