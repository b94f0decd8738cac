# model_acq: the loop model finding mode 1 from an empty register and word, after load changes,
# and at loads just below a unit step
# Usage: tclsh model/acq.tcl               (a signoff command bench: block decks, then the model)
#        tclsh model/acq.tcl --blocks DIR CORNER  (the parameters and tables of an earlier run)

package require Tcl 8.6
source [file join [file dirname [info script]] params.tcl]

set root [pwd]
set model [file join $root build model Vloop]

# N cycles after the release or the load change; a case fails on any slip in the last 64
set cycles 400
set window 64
# cycles at the bench's preset before a load change (reg's settle)
set before 150
set loads {1e-4 5e-4 1e-3 2e-3}
set changes {2e-3 1e-4 1e-4 2e-3 1.0e-3 1.2e-3 1.2e-3 1.0e-3}
set seeds {1 2 3 4}

# Loads a few uA below a unit step, where a mode-1 cycle of register k and an empty word supplies
# (k + 1/2 + beta/2) Iu: a slow decrease from a quarter unit above the step, a start from INIT =
# FINE_INIT = 0, and a preset of register k with the word at 0
set edgeSteps {1 10 19 33}
set edgeBelow {1.5 3 4.5}
set edgeSeeds {1 2}
# the decrease's length (ns)
set edgeRamp 2000

# The comparator's input noise (rms) by corner: the cmp_noise bench's estimate from the input
# pair's thermal noise (schematic). ngspice's devices are silent in a transient, so no block deck
# measures it here.
set noise {tt 0.29 ss_hot 0.32 ff_cold 0.27}

proc figure {text name} {
    if {![regexp -line "^$name = (\\S+)\\s*\$" $text -> value] || ![string is double -strict $value]} {
        params::refuse "the model printed no $name"
    }
    return $value
}

# One case: the model's slips in the last window of cycles after the event, and the cycle after
# the event from which every decision toggles (mode 1 found)
proc run {figures blocks over event} {
    global model cycles window
    set plus [params::plusargs $figures]
    lappend plus +kick_file=[file join $blocks kick.txt] +iv_file=[file join $blocks unit_iv.txt] \
        +settle=[expr {$event + $cycles - $window}] +window=$window
    dict for {key value} $over {
        lappend plus +$key=$value
    }
    set out [exec $model {*}$plus]
    set slips [figure $out slips]
    set found [expr {max(0, [figure $out last_repeat] + 1 - $event)}]
    return [list $slips $found]
}

proc cases {figures blocks noiseMv} {
    global loads changes seeds before cycles window
    set rows {}
    foreach iload $loads {
        foreach seed $seeds {
            set over [dict create iload $iload init 0 finit 0 vout0 0 seed $seed noise_mv $noiseMv]
            lappend rows [list [format "from 0, %g mA" [expr {$iload * 1e3}]] $seed \
                {*}[run $figures $blocks $over 0]]
        }
    }
    foreach {from to} $changes {
        foreach seed $seeds {
            set over [dict create iload $from iload2 $to tload2 $before seed $seed noise_mv $noiseMv]
            lappend rows [list [format "%g to %g mA" [expr {$from * 1e3}] [expr {$to * 1e3}]] $seed \
                {*}[run $figures $blocks $over $before]]
        }
    }
    return $rows
}

proc edgeCases {figures blocks noiseMv} {
    global edgeSteps edgeBelow edgeSeeds edgeRamp before
    set iu [dict get $figures iu_ua]
    set rows {}
    foreach k $edgeSteps {
        set step [expr {($k + 0.5 + [dict get $figures beta_dyn] / 2.0) * $iu}]
        foreach below $edgeBelow {
            set iload [expr {($step - $below) * 1e-6}]
            set name [format "%.4f mA" [expr {$iload * 1e3}]]
            foreach seed $edgeSeeds {
                set common [dict create seed $seed noise_mv $noiseMv]
                set over [dict merge $common [dict create iload [expr {($step + $iu / 4.0) * 1e-6}] \
                    iload2 $iload tload2 $before tedge $edgeRamp]]
                lappend rows [list "decrease to $name" $seed {*}[run $figures $blocks $over $before]]
                set over [dict merge $common [dict create iload $iload init 0 finit 0 vout0 0]]
                lappend rows [list "from 0, $name" $seed {*}[run $figures $blocks $over 0]]
                set over [dict merge $common [dict create iload $iload init $k finit 0]]
                lappend rows [list "k = $k, 0, $name" $seed {*}[run $figures $blocks $over 0]]
            }
        }
    }
    return $rows
}

# each case's line, then the count of cases with a slip in the window and the latest cycle from
# which mode 1 held
proc report {rows prefix} {
    global window
    set slipping 0
    set worst 0
    foreach row $rows {
        lassign $row name seed slips found
        if {$slips > 0} {
            incr slipping
        }
        set worst [expr {max($worst, $found)}]
        puts [format "case %-26s seed %d: %2d slips in the last %d, mode 1 from cycle %d" \
            $name $seed $slips $window $found]
    }
    return [list ${prefix}cases [llength $rows] ${prefix}slipping_cases $slipping \
        ${prefix}worst_mode1_cycles $worst]
}

if {[catch {
    if {![file executable $model]} {
        params::refuse "no model binary $model (make model)"
    }
    set started [clock milliseconds]
    if {[llength $argv] == 3 && [lindex $argv 0] eq "--blocks"} {
        lassign $argv - blocks corner
        set figures [params::readFigures [file join $blocks model_params.txt]]
    } elseif {[llength $argv] == 0} {
        set blocks [params::env SIGNOFF_DIR]
        set corner [params::env SIGNOFF_CORNER]
        set figures [params::measure $blocks $root]
        params::writeFigures [file join $blocks model_params.txt] $figures
    } else {
        params::refuse "usage: acq.tcl \[--blocks DIR CORNER\]"
    }
    if {![dict exists $noise $corner]} {
        params::refuse "no noise estimate for corner $corner"
    }
    set blockSeconds [expr {([clock milliseconds] - $started) / 1000.0}]
    set counts [report [cases $figures $blocks [dict get $noise $corner]] ""]
    lappend counts {*}[report [edgeCases $figures $blocks [dict get $noise $corner]] edge_]
    set wall [expr {([clock milliseconds] - $started) / 1000.0}]

    dict for {key value} $figures {
        puts "$key = $value"
    }
    puts "noise_mv = [dict get $noise $corner]"
    puts "cycles = $cycles"
    foreach {key value} $counts {
        puts "$key = $value"
    }
    puts [format "block_seconds = %.1f" $blockSeconds]
    puts [format "wall_seconds = %.1f" $wall]
} message]} {
    puts stderr "model_acq: no figure: $message"
    exit 1
}
