# Numeric tables as ngspice's wrdata writes them (a header of names, then rows of numbers), read
# by the limit-cycle counter and the agreement measure. Each refusal has the error code
# {TABLE REFUSED}, which both tools report as a refusal of their own.

package require Tcl 8.6

namespace eval table {
    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

proc table::refuse {reason} {
    return -code error -errorcode {TABLE REFUSED} $reason
}

# decimal numbers only: Tcl would also take nan, inf, hex and octal
proc table::toNumber {text what} {
    variable number
    if {![regexp $number $text] || [scan $text %g value] != 1 || !($value > -1e300 && $value < 1e300)} {
        refuse "$what is not a number: '$text'"
    }
    return $value
}

# A dict of columns by name, v(x) read as x, and the names in order under the key {}; what names
# the table in messages. At least two rows, every field a number.
proc table::read {path what} {
    if {[catch {open $path r} channel]} {
        refuse "cannot read $what"
    }
    set lines [split [::read $channel] \n]
    close $channel

    set names {}
    set rows 0
    set lineNumber 0
    foreach line $lines {
        incr lineNumber
        set fields [regexp -all -inline {\S+} $line]
        if {![llength $fields]} continue
        if {![llength $names]} {
            foreach field $fields {
                set name [string tolower $field]
                regexp {^v\((.+)\)$} $name -> name
                if {$name in $names} {
                    refuse "$what names column $name twice"
                }
                lappend names $name
                set columns($name) {}
            }
            continue
        }
        if {[llength $fields] != [llength $names]} {
            refuse "$what line $lineNumber has [llength $fields] fields, the header [llength $names]"
        }
        foreach name $names field $fields {
            lappend columns($name) [toNumber $field "$what line $lineNumber, $name"]
        }
        incr rows
    }
    if {$rows < 2} {
        refuse "$what has no header or fewer than two rows"
    }
    return [dict create {} $names {*}[array get columns]]
}

proc table::column {columns name} {
    if {![dict exists $columns $name]} {
        refuse "no column $name (nor v($name))"
    }
    return [dict get $columns $name]
}

# times strictly increasing
proc table::checkTimes {times what} {
    foreach a [lrange $times 0 end-1] b [lrange $times 1 end] {
        if {$b <= $a} {
            refuse [format "$what: time is not increasing at %.6g s" $b]
        }
    }
}

# linear interpolation, t inside the trace
proc table::sampleAt {times values t} {
    set low 0
    set high [expr {[llength $times] - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $t} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set tLow [lindex $times $low]
    set tHigh [lindex $times $high]
    set vLow [lindex $values $low]
    set vHigh [lindex $values $high]
    return [expr {$vLow + ($t - $tLow) / ($tHigh - $tLow) * ($vHigh - $vLow)}]
}
