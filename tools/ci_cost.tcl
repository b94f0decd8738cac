#!/usr/bin/env tclsh
# ci_cost: core-minutes of each bench of the last signoff runs, for CI's summary
#
# Every run that signoff starts leaves run.log.cmd (a deck) or command.log.cmd (a command bench)
# when it starts and appends to run.log or command.log until it ends. A deck runs on one thread,
# so the gap between the two files' times is its cost in core time. The flow runs partly on two
# threads, so its figure is its wall time, somewhat less than its core time.
# Usage: tclsh tools/ci_cost.tcl BUILD_DIR TOTAL_CORE_MINUTES
# Prints one line a configuration and bench, then the rest of the total (builds, layout checks,
# the project's own tests), then the regulator runs whose transient stopped with "timestep too
# small" (any log in the run's folder). Exits non-zero if it finds no run.

# benches that simulate the whole regulator
set regulatorBenches {reg mean step startup model_agree unit_edge}

proc stopped {dir} {
    foreach f [glob -nocomplain -directory $dir -types f *.log] {
        set channel [open $f]
        set text [read $channel]
        close $channel
        if {[string match -nocase "*timestep too small*" $text]} {
            return 1
        }
    }
    return 0
}

proc runs {dir} {
    set found {}
    # a fault's own folder holds its whole signoff run, whose simulations lie below it
    if {![file exists [file join $dir patch.log.cmd]]} {
        foreach f [glob -nocomplain -directory $dir -types f run.log.cmd command.log.cmd] {
            lappend found [file rootname $f]
        }
    }
    foreach d [glob -nocomplain -directory $dir -types d *] {
        lappend found {*}[runs $d]
    }
    return $found
}

if {[llength $argv] != 2} {
    puts stderr "usage: tclsh tools/ci_cost.tcl BUILD_DIR TOTAL_CORE_MINUTES"
    exit 2
}
lassign $argv top total
if {![string is double -strict $total]} {
    puts stderr "ci_cost: total '$total' is not a number"
    exit 2
}

# configuration and bench of each run: BUILD_DIR/CONFIG/.../spec/BENCH/RUN
array set cost {}
array set count {}
set unfinished 0
set regulatorRuns 0
set stops {}
foreach run [runs $top] {
    set log $run
    set run [file dirname $log]
    set rel [file split [string range $run [string length $top] end]]
    set rel [lrange $rel 1 end]
    set config [lindex $rel 0]
    set i [lsearch -exact $rel spec]
    set bench [expr {$i >= 0 ? [lindex $rel [expr {$i + 1}]] : [lindex $rel end-1]}]
    if {[lsearch -exact $rel faults] >= 0 || [string match *fault* [join $rel /]]} {
        set bench "$bench (faults)"
    }
    if {![file exists $log]} {
        incr unfinished
        continue
    }
    set dt [expr {[file mtime $log] - [file mtime $log.cmd]}]
    set key "$config $bench"
    if {[lsearch -exact $regulatorBenches [lindex $bench 0]] >= 0} {
        incr regulatorRuns
        if {[stopped $run]} {
            lappend stops [string range $run [string length $top] end]
        }
    }
    if {![info exists cost($key)]} {
        set cost($key) 0
        set count($key) 0
    }
    incr cost($key) $dt
    incr count($key)
}
if {[array size cost] == 0} {
    puts stderr "ci_cost: no simulation runs under $top"
    exit 1
}

puts [format "%-40s %6s %14s" "configuration bench" runs core-minutes]
set sum 0.0
foreach key [lsort [array names cost]] {
    set min [expr {$cost($key) / 60.0}]
    set sum [expr {$sum + $min}]
    puts [format "%-40s %6d %14.1f" $key $count($key) $min]
}
puts [format "%-40s %6s %14.1f" "runs in all" "" $sum]
puts [format "%-40s %6s %14.1f" "the rest (builds, layout, own tests)" "" [expr {$total - $sum}]]
puts "stopped regulator runs (timestep too small): [llength $stops] of $regulatorRuns"
foreach run $stops {
    puts "  $run"
}
if {$unfinished > 0} {
    puts "ci_cost: $unfinished runs left no log"
    exit 1
}
