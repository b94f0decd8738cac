#!/usr/bin/env tclsh
# Limit-cycle mode counter: the reg bench's figures from the comparator decision UP

package require Tcl 8.6
source [file join [file dirname [info script]] table.tcl]

namespace eval lco {
    variable minCycles 64
    variable lowFraction 0.3
    variable highFraction 0.7
    variable wordTolerance 0.01
    variable driftLimit 1e-3
    variable windowKeys {t0 period cycles vdd}
}

proc lco::refuse {reason} {
    return -code error -errorcode {LCO REFUSED} $reason
}

proc lco::toCycles {text what} {
    set value [table::toNumber $text $what]
    if {$value != round($value)} {
        refuse "$what is not a whole number: '$text'"
    }
    return [expr {int(round($value))}]
}

# trace reader: time first and increasing
proc lco::readTrace {path} {
    set columns [table::read $path "trace $path"]
    if {[lindex [dict get $columns {}] 0] ne "time"} {
        refuse "trace $path does not start with a header of names beginning with time"
    }
    table::checkTimes [dict get $columns time] "trace $path"
    return $columns
}

proc lco::mean {values} {
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

proc lco::median {values} {
    set sorted [lsort -real $values]
    set count [llength $sorted]
    set half [expr {$count / 2}]
    if {$count % 2} {
        return [lindex $sorted $half]
    }
    return [expr {([lindex $sorted $half-1] + [lindex $sorted $half]) / 2.0}]
}

# mode of a decision sequence, one bit a cycle
proc lco::modeOf {bits} {
    set count [llength $bits]
    set rises {}
    set toggles 0
    for {set i 1} {$i < $count} {incr i} {
        set previous [lindex $bits $i-1]
        set bit [lindex $bits $i]
        if {$bit != $previous} {
            incr toggles
            if {$bit} {
                lappend rises $i
            }
        }
    }

    if {[llength $rises] < 2} {
        set riseTerm [expr {$count / 2.0}]
        set medianMode $riseTerm
    } else {
        set intervals {}
        foreach a [lrange $rises 0 end-1] b [lrange $rises 1 end] {
            lappend intervals [expr {$b - $a}]
        }
        set riseTerm [expr {[mean $intervals] / 2.0}]
        set medianMode [expr {[median $intervals] / 2.0}]
    }
    set toggleTerm [expr {$toggles ? ($count - 1) / double($toggles) : double($count - 1)}]

    return [dict create \
        lco_mode [expr {max($riseTerm, $toggleTerm)}] \
        lco_median_mode $medianMode \
        lco_slips [expr {$count - 1 - $toggles}] \
        lco_toggles $toggles \
        lco_ones [tcl::mathop::+ {*}$bits]]
}

proc lco::measure {columns t0 period cycles vdd} {
    variable minCycles
    variable lowFraction
    variable highFraction
    variable wordTolerance
    variable driftLimit

    if {$cycles < $minCycles} {
        refuse "window of $cycles cycles is shorter than $minCycles"
    }
    if {!($period > 0 && $vdd > 0 && $t0 >= 0)} {
        refuse "period and supply must be positive and t0 not negative"
    }
    set times [table::column $columns time]
    set up [table::column $columns up]
    set vbp [table::column $columns vbp]
    set word [table::column $columns word]
    set tEnd [expr {$t0 + $cycles * $period}]
    if {[lindex $times 0] > $t0} {
        refuse [format "trace starts at %.6g s, after the window's start %.6g s" [lindex $times 0] $t0]
    }
    if {[lindex $times end] < $tEnd} {
        refuse [format "trace ends at %.6g s, before the window's end %.6g s" [lindex $times end] $tEnd]
    }

    # one sample a cycle at mid-period
    set bits {}
    set bias {}
    set words {}
    for {set i 0} {$i < $cycles} {incr i} {
        set t [expr {$t0 + ($i + 0.5) * $period}]
        set level [table::sampleAt $times $up $t]
        if {$level >= $highFraction * $vdd} {
            lappend bits 1
        } elseif {$level <= $lowFraction * $vdd} {
            lappend bits 0
        } else {
            refuse [format "UP sample %d is %.3f V, neither 0 nor 1 at a %.3g V supply" $i $level $vdd]
        }
        lappend bias [table::sampleAt $times $vbp $t]
        set value [table::sampleAt $times $word $t]
        if {abs($value - round($value)) > $wordTolerance} {
            refuse [format "keeper word sample %d is %.4g, not a whole number" $i $value]
        }
        lappend words [expr {int(round($value))}]
    }

    set steps 0
    foreach a [lrange $words 0 end-1] b [lrange $words 1 end] {
        if {$a != $b} {
            incr steps
        }
    }

    set quarter [expr {$cycles / 4}]
    set drift [expr {[mean [lrange $bias end-[expr {$quarter - 1}] end]] - [mean [lrange $bias 0 $quarter-1]]}]
    if {abs($drift) > $driftLimit} {
        refuse [format "VBP drifted %+.3f mV over the window (limit 1 mV either way)" [expr {$drift * 1e3}]]
    }

    return [dict merge [modeOf $bits] [dict create \
        keeper_steps $steps \
        keeper_word [lindex $words end] \
        vbp_drift_mv [expr {$drift * 1e3}]]]
}

# key=value words written by the bench
proc lco::readWindow {path} {
    variable windowKeys
    if {[catch {open $path r} channel]} {
        refuse "cannot read window file $path"
    }
    set words [regexp -all -inline {\S+} [read $channel]]
    close $channel

    set window {}
    foreach word $words {
        if {![regexp {^([a-z0-9]+)=(.+)$} $word -> key value] || $key ni $windowKeys || [dict exists $window $key]} {
            refuse "window file $path: unparsed word '$word'"
        }
        dict set window $key $value
    }
    foreach key $windowKeys {
        if {![dict exists $window $key]} {
            refuse "window file $path lacks $key"
        }
    }
    return $window
}

proc lco::parseArguments {arguments} {
    variable windowKeys
    set usage "usage: lco.tcl TRACE --t0 S --period S --cycles N --vdd V, or lco.tcl --post"

    if {$arguments eq {--post}} {
        if {![info exists ::env(SIGNOFF_DIR)] || $::env(SIGNOFF_DIR) eq ""} {
            refuse "--post needs SIGNOFF_DIR"
        }
        set window [readWindow [file join $::env(SIGNOFF_DIR) lco.args]]
        dict set window trace [file join $::env(SIGNOFF_DIR) lco_trace.txt]
        return $window
    }

    set window {}
    while {[llength $arguments]} {
        set arguments [lassign $arguments word]
        if {[regexp {^--(.+)$} $word -> key]} {
            if {$key ni $windowKeys || [dict exists $window $key] || ![llength $arguments]} {
                refuse "$usage (at '$word')"
            }
            set arguments [lassign $arguments value]
            dict set window $key $value
        } elseif {![dict exists $window trace]} {
            dict set window trace $word
        } else {
            refuse "$usage (at '$word')"
        }
    }
    foreach key [list trace {*}$windowKeys] {
        if {![dict exists $window $key]} {
            refuse "$usage (no $key)"
        }
    }
    return $window
}

proc lco::run {arguments} {
    set window [parseArguments $arguments]
    set t0 [table::toNumber [dict get $window t0] t0]
    set period [table::toNumber [dict get $window period] period]
    set cycles [toCycles [dict get $window cycles] cycles]
    set vdd [table::toNumber [dict get $window vdd] vdd]
    set figures [measure [readTrace [dict get $window trace]] $t0 $period $cycles $vdd]

    set text ""
    dict for {name value} $figures {
        if {[string is entier -strict $value]} {
            append text "$name = $value\n"
        } else {
            append text [format "%s = %.6g\n" $name $value]
        }
    }
    return $text
}

proc lco::main {arguments} {
    if {[catch {run $arguments} result options]} {
        if {[dict get $options -errorcode] ni {{LCO REFUSED} {TABLE REFUSED}}} {
            set result "internal error: $result"
        }
        puts stderr "lco: no figure: [string map {\n { }} $result]"
        exit 1
    }
    puts -nonewline $result
    exit 0
}

lco::main $argv
