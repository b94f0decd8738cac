#!/usr/bin/env tclsh
# Ripple over a run's slip-free mode-1 stretches, the model's against the transistors'

package require Tcl 8.6
source [file join [file dirname [info script]] table.tcl]

namespace eval agree {
    variable minCycles 64
    variable minStretch 8
    variable lowFraction 0.3
    variable highFraction 0.7
}

proc agree::refuse {reason} {
    return -code error -errorcode {AGREE REFUSED} $reason
}

# the model's table: one row a window cycle, numbered from 0, UP 0 or 1, VOUT's extremes (V)
proc agree::cyclesFromTable {columns} {
    set numbers [table::column $columns cycle]
    set ups [table::column $columns up]
    set lows [table::column $columns vmin]
    set highs [table::column $columns vmax]
    set cycles {}
    foreach number $numbers up $ups low $lows high $highs {
        if {$number != [llength $cycles]} {
            refuse "cycle [llength $cycles] is numbered $number"
        }
        if {$up != 0 && $up != 1} {
            refuse "cycle $number: UP is $up, neither 0 nor 1"
        }
        if {$low > $high} {
            refuse "cycle $number: VOUT's minimum lies above its maximum"
        }
        lappend cycles [list [expr {int($up)}] $low $high]
    }
    return $cycles
}

# A transistor trace (time, vout, up) cut into cycles from t0: UP at mid-period, VOUT's extremes
# over each period, its ends interpolated
proc agree::cyclesFromTrace {columns t0 period count vdd} {
    variable lowFraction
    variable highFraction
    if {!($period > 0 && $vdd > 0 && $t0 >= 0 && $count > 0)} {
        refuse "period, supply and cycles must be positive and t0 not negative"
    }
    set times [table::column $columns time]
    set vout [table::column $columns vout]
    set up [table::column $columns up]
    table::checkTimes $times trace
    set tEnd [expr {$t0 + $count * $period}]
    if {[lindex $times 0] > $t0} {
        refuse [format "trace starts at %.6g s, after the window's start %.6g s" [lindex $times 0] $t0]
    }
    if {[lindex $times end] < $tEnd} {
        refuse [format "trace ends at %.6g s, before the window's end %.6g s" [lindex $times end] $tEnd]
    }

    set cycles {}
    set index 0
    for {set i 0} {$i < $count} {incr i} {
        set ta [expr {$t0 + $i * $period}]
        set tb [expr {$ta + $period}]
        set level [table::sampleAt $times $up [expr {$ta + $period / 2.0}]]
        if {$level >= $highFraction * $vdd} {
            set bit 1
        } elseif {$level <= $lowFraction * $vdd} {
            set bit 0
        } else {
            refuse [format "UP at mid-period of cycle %d is %.3f V, neither 0 nor 1 at a %.3g V supply" $i $level $vdd]
        }
        set low [table::sampleAt $times $vout $ta]
        set high $low
        set end [table::sampleAt $times $vout $tb]
        if {$end < $low} { set low $end }
        if {$end > $high} { set high $end }
        while {$index < [llength $times] && [lindex $times $index] <= $ta} {
            incr index
        }
        while {$index < [llength $times] && [lindex $times $index] < $tb} {
            set value [lindex $vout $index]
            if {$value < $low} { set low $value }
            if {$value > $high} { set high $value }
            incr index
        }
        lappend cycles [list $bit $low $high]
    }
    return $cycles
}

# Slip-free mode-1 stretches: a slip is a cycle decided as the one before it; it and the cycle
# after it carry its excursion, so neither counts. Stretches shorter than minStretch are left out.
proc agree::stretches {ups} {
    variable minStretch
    set count [llength $ups]
    set excluded [lrepeat $count 0]
    set slips 0
    for {set i 1} {$i < $count} {incr i} {
        if {[lindex $ups $i] == [lindex $ups $i-1]} {
            incr slips
            lset excluded $i 1
            if {$i + 1 < $count} {
                lset excluded [expr {$i + 1}] 1
            }
        }
    }
    set result {}
    set first -1
    for {set i 0} {$i <= $count} {incr i} {
        if {$i < $count && ![lindex $excluded $i]} {
            if {$first < 0} {
                set first $i
            }
        } elseif {$first >= 0} {
            if {$i - $first >= $minStretch} {
                lappend result [list $first [expr {$i - 1}]]
            }
            set first -1
        }
    }
    return [list $slips $result]
}

# VOUT's peak-to-peak over the cycles of every stretch
proc agree::rippleOver {cycles what} {
    variable minCycles
    variable minStretch
    if {[llength $cycles] < $minCycles} {
        refuse "$what has [llength $cycles] cycles, fewer than $minCycles"
    }
    lassign [stretches [lmap cycle $cycles {lindex $cycle 0}]] slips found
    if {![llength $found]} {
        refuse "$what has no slip-free mode-1 stretch of $minStretch cycles"
    }
    set low Inf
    set high -Inf
    set counted 0
    foreach stretch $found {
        lassign $stretch first last
        foreach cycle [lrange $cycles $first $last] {
            lassign $cycle bit cycleLow cycleHigh
            set low [expr {min($low, $cycleLow)}]
            set high [expr {max($high, $cycleHigh)}]
        }
        incr counted [expr {$last - $first + 1}]
    }
    return [dict create ripple_mv [expr {($high - $low) * 1e3}] slips $slips \
        stretches [llength $found] stretch_cycles $counted]
}

proc agree::compare {modelCycles tranCycles} {
    set model [rippleOver $modelCycles model]
    set tran [rippleOver $tranCycles transistors]
    return [dict create \
        model_ripple_mv [dict get $model ripple_mv] \
        tran_ripple_mv [dict get $tran ripple_mv] \
        model_slips [dict get $model slips] \
        tran_slips [dict get $tran slips] \
        model_stretch_cycles [dict get $model stretch_cycles] \
        tran_stretch_cycles [dict get $tran stretch_cycles] \
        ripple_diff_mv [expr {abs([dict get $model ripple_mv] - [dict get $tran ripple_mv])}]]
}

proc agree::run {arguments} {
    set usage "usage: agree.tcl MODEL_CYCLES TRAN_TRACE --t0 S --period S --cycles N --vdd V"
    set files {}
    set window {}
    while {[llength $arguments]} {
        set arguments [lassign $arguments word]
        if {[regexp {^--(t0|period|cycles|vdd)$} $word -> key]} {
            if {[dict exists $window $key] || ![llength $arguments]} {
                refuse "$usage (at '$word')"
            }
            set arguments [lassign $arguments value]
            dict set window $key $value
        } elseif {[string match -* $word] || [llength $files] == 2} {
            refuse "$usage (at '$word')"
        } else {
            lappend files $word
        }
    }
    if {[llength $files] != 2 || [dict size $window] != 4} {
        refuse $usage
    }
    set count [table::toNumber [dict get $window cycles] cycles]
    if {$count != round($count)} {
        refuse "cycles is not a whole number: '[dict get $window cycles]'"
    }
    set modelCycles [cyclesFromTable [table::read [lindex $files 0] [lindex $files 0]]]
    set tranCycles [cyclesFromTrace [table::read [lindex $files 1] [lindex $files 1]] \
        [table::toNumber [dict get $window t0] t0] [table::toNumber [dict get $window period] period] \
        [expr {int(round($count))}] [table::toNumber [dict get $window vdd] vdd]]
    set text ""
    dict for {name value} [compare $modelCycles $tranCycles] {
        if {[string is entier -strict $value]} {
            append text "$name = $value\n"
        } else {
            append text [format "%s = %.4f\n" $name $value]
        }
    }
    return $text
}

proc agree::main {arguments} {
    if {[catch {run $arguments} result options]} {
        if {[dict get $options -errorcode] ni {{AGREE REFUSED} {TABLE REFUSED}}} {
            set result "internal error: $result"
        }
        puts stderr "agree: no figure: [string map {\n { }} $result]"
        exit 1
    }
    puts -nonewline $result
    exit 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    agree::main $argv
}
