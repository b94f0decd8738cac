# Limit-cycle mode counter on made-up traces of known answer

package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set counter [file join [file dirname $here] tools lco.tcl]
set caseFile [file join $here cases lco_cases.txt]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] lco_test_[pid]]
file mkdir $scratch

# trace as ngspice writes it: 20 ns clock, 100 ps edges, ten cycles before the window
set period 20e-9
set edge 100e-12
set settle 10
set t0 [expr {$settle * $period}]
set vdd 1.2
set vbpLevel 0.4
set figureNames {lco_mode lco_median_mode lco_slips lco_toggles lco_ones keeper_steps
    keeper_word vbp_drift_mv}

proc readCases {path} {
    set channel [open $path r]
    set cases {}
    foreach line [split [read $channel] \n] {
        if {[regexp {^\s*(#|$)} $line]} continue
        set fields [lmap field [split $line |] {string trim $field}]
        if {[llength $fields] != 4} {
            error "unparsed case line: $line"
        }
        lappend cases $fields
    }
    close $channel
    if {![llength $cases]} {
        error "no cases in $path"
    }
    return $cases
}

proc expandWindow {window} {
    set samples {}
    foreach token $window {
        if {![regexp {^([01x]+)(?:\*([0-9]+))?$} $token -> pattern count]} {
            error "unparsed window token $token"
        }
        if {$count eq ""} {
            set count 1
        }
        lappend samples {*}[split [string repeat $pattern $count] ""]
    }
    return $samples
}

proc parseChange {change} {
    set options [dict create word 2 vbp 0 high 1.0 low 0.0 stop {} chop {} garble {} rewind {} \
        rename {} vnames 0 nofile 0 drop {} post 0 noargs 0 argsAdd {} argsDrop {}]
    if {$change eq "-"} {
        return $options
    }
    foreach word $change {
        if {[regexp {^args\+=(.+)$} $word -> value]} {
            dict lappend options argsAdd $value
            dict set options post 1
        } elseif {[regexp {^args-=(.+)$} $word -> value]} {
            dict lappend options argsDrop $value
            dict set options post 1
        } elseif {[regexp {^(word|vbp|high|low|stop|chop|garble|rewind|rename|drop)=(.+)$} $word -> key value]} {
            dict set options $key $value
        } elseif {$word in {vnames nofile post}} {
            dict set options $word 1
        } elseif {$word eq "noargs"} {
            dict set options noargs 1
            dict set options post 1
        } else {
            error "unparsed change $word"
        }
    }
    return $options
}

# keeper word for each sample from W,W@I,...
proc wordOf {spec count} {
    set words [lrepeat $count 0]
    foreach entry [split $spec ,] {
        if {![regexp {^([-0-9.]+)(?:@([0-9]+))?$} $entry -> value from]} {
            error "unparsed word $entry"
        }
        if {$from eq ""} {
            set from 0
        }
        for {set i $from} {$i < $count} {incr i} {
            lset words $i $value
        }
    }
    return $words
}

proc formatRow {values} {
    return [join [lmap value $values {format "% .8e " $value}] ""]
}

proc traceText {samples options} {
    global period edge settle t0 vdd vbpLevel
    set count [llength $samples]
    set words [wordOf [dict get $options word] $count]
    set slope [expr {[dict get $options vbp] * 1e-3 / (($count - $count / 4) * $period)}]
    set level(1) [expr {[dict get $options high] * $vdd}]
    set level(0) [expr {[dict get $options low] * $vdd}]
    set level(x) [expr {0.5 * $vdd}]

    set names {time up vbp word}
    if {[dict get $options rename] ne ""} {
        set names [lmap name $names {expr {$name eq [dict get $options rename] ? "${name}2" : $name}}]
    }
    if {[dict get $options vnames]} {
        set names [lmap name $names {expr {$name eq "time" ? $name : "v($name)"}}]
    }
    set header [join [lmap name $names {format " %-15s" $name}] ""]

    # one cycle a step, flat between its 100 ps edge and the next clock edge
    set rows {}
    set lastCycle [expr {$settle + $count + 1}]
    for {set cycle 0} {$cycle <= $lastCycle} {incr cycle} {
        set index [expr {min(max($cycle - $settle, 0), $count - 1)}]
        set before [expr {min(max($cycle - $settle - 1, 0), $count - 1)}]
        set start [expr {$cycle * $period}]
        foreach t [list $start [expr {$start + $edge}] [expr {$start + $period / 2}]] \
                i [list $before $index $index] {
            lappend rows [list $t $level([lindex $samples $i]) \
                [expr {$vbpLevel + $slope * ($t - $t0)}] [lindex $words $i]]
        }
    }
    set t [expr {($lastCycle + 1) * $period}]
    lappend rows [list $t $level([lindex $samples end]) [expr {$vbpLevel + $slope * ($t - $t0)}] \
        [lindex $words end]]

    if {[dict get $options stop] ne ""} {
        set tStop [expr {$t0 + [dict get $options stop] * $period}]
        set kept {}
        foreach row $rows {
            if {[lindex $row 0] <= $tStop} {
                lappend kept $row
            }
        }
        set rows $kept
    }
    set lines [lmap row $rows {formatRow $row}]

    # damage to data row R, counted from 1
    if {[set row [dict get $options chop]] ne ""} {
        set row [expr {$row eq "end" ? [llength $lines] : $row}]
        lset lines $row-1 [formatRow [lrange [lindex $rows $row-1] 0 end-1]]
    }
    if {[set row [dict get $options garble]] ne ""} {
        set vbp [format "% .8e" [lindex $rows $row-1 2]]
        lset lines $row-1 [string map [list $vbp [string map {e x} $vbp]] [lindex $lines $row-1]]
    }
    if {[set row [dict get $options rewind]] ne ""} {
        set fields [lindex $rows $row-1]
        lset fields 0 [lindex $rows $row-2 0]
        lset lines $row-1 [formatRow $fields]
    }
    return "$header\n[join $lines \n]\n"
}

proc writeFile {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# run the counter on a case: exit status, stdout, stderr
proc runCounter {name samples options} {
    global counter scratch t0 period vdd env
    set folder [file join $scratch $name]
    file mkdir $folder
    set trace [file join $folder lco_trace.txt]
    if {![dict get $options nofile]} {
        writeFile $trace [traceText $samples $options]
    }

    set window [dict create t0 [format %g $t0] period [format %g $period] \
        cycles [llength $samples] vdd [format %g $vdd]]
    if {[dict get $options post]} {
        if {![dict get $options noargs]} {
            set words [dict map {key value} $window {
                if {$key in [dict get $options argsDrop]} continue
                set value "$key=$value"
            }]
            writeFile [file join $folder lco.args] \
                "[join [list {*}[dict values $words] {*}[dict get $options argsAdd]]]\n"
        }
        set arguments {--post}
        set env(SIGNOFF_DIR) $folder
    } else {
        set arguments [list $trace]
        dict for {key value} $window {
            if {$key ne [dict get $options drop]} {
                lappend arguments --$key $value
            }
        }
    }

    set errorFile [file join $folder stderr.txt]
    set status [catch {exec [info nameofexecutable] $counter {*}$arguments 2> $errorFile} output details]
    unset -nocomplain env(SIGNOFF_DIR)
    if {$status} {
        set code [dict get $details -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return -options $details $output
        }
        set status [lindex $code 2]
        set output [string range $output 0 end-[string length "child process exited abnormally"]]
    }
    set channel [open $errorFile r]
    set errors [read $channel]
    close $channel
    return [list $status [string trim $output] [string trim $errors]]
}

proc expectedValue {text} {
    if {[regexp {^([-0-9.]+)/([0-9]+)$} $text -> numerator denominator]} {
        return [expr {double($numerator) / $denominator}]
    }
    return $text
}

# problems found, or nothing
proc checkCase {name window change expected} {
    global figureNames
    set samples [expandWindow $window]
    lassign [runCounter $name $samples [parseChange $change]] status output errors
    set problems {}

    if {[regexp {^refused (.+)$} $expected -> reason]} {
        if {$status != 1} {
            lappend problems "exit status $status, not 1"
        }
        if {$output ne ""} {
            lappend problems "printed on stdout: $output"
        }
        if {[llength [split $errors \n]] != 1 || ![string match -nocase "lco: no figure: *$reason*" $errors]} {
            lappend problems "stderr is not one line naming '$reason': $errors"
        }
        return $problems
    }

    if {$status != 0 || $errors ne ""} {
        return [list "exit status $status: $errors"]
    }
    set figures {}
    foreach line [split $output \n] {
        if {![regexp {^([a-z_]+) = (\S+)$} $line -> figure value] || ![string is double -strict $value]} {
            lappend problems "unparsed output line: $line"
            continue
        }
        dict set figures $figure $value
    }
    if {[lsort [dict keys $figures]] ne [lsort $figureNames] || [llength [split $output \n]] != [llength $figureNames]} {
        lappend problems "printed [dict keys $figures], not $figureNames"
    }
    foreach word $expected {
        if {![regexp {^([a-z_]+)=(\S+)$} $word -> figure text]} {
            error "unparsed expectation $word"
        }
        set want [expectedValue $text]
        if {![dict exists $figures $figure]} {
            lappend problems "$figure not printed"
        } elseif {abs([dict get $figures $figure] - $want) > 1e-5 * max(1.0, abs($want))} {
            lappend problems "$figure = [dict get $figures $figure], expected $text"
        }
    }
    return $problems
}

foreach case [readCases $caseFile] {
    lassign $case name window change expected
    test lco-$name "$window | $change | $expected" -body [list checkCase $name $window $change $expected] -result {}
}

file delete -force $scratch
cleanupTests
