# The loop model's limit-cycle mode against load: model_lco (a command bench) and make lcomap
# Usage: tclsh model/lco.tcl bench
#        tclsh model/lco.tcl map OUT_DIR tt=PARAMS ss_hot=PARAMS ff_cold=PARAMS

package require Tcl 8.6
source [file join [file dirname [info script]] params.tcl]

set root [pwd]
set model [file join $root build model Vloop]
set counter [file join $root tools lco.tcl]
# 250 cycles to settle, then reg's window: the keeper settles within 150 cycles of a preset in
# every reg run, and the model costs about 0.1 s a run
set settle 250
set window 64

# loads from 20 uA to 2 mA, count points spaced evenly in log
proc loads {count} {
    set result {}
    for {set i 0} {$i < $count} {incr i} {
        lappend result [format %.4g [expr {20e-6 * pow(100.0, $i / double($count - 1))}]]
    }
    return $result
}

# One model run: the branch scaled to beta units at the measured dynamic loss, the counter's
# figures on the model's own trace; blocks holds the block decks' tables
proc mode {figures blocks iload beta keep dir} {
    global model counter settle window
    set over [dict create beta_dyn [expr {[dict get $figures beta_dyn] * $beta / 2.0}]]
    set trace [file join $dir lco_model_trace.txt]
    set plus [params::plusargs [dict merge $figures $over]]
    lappend plus +iload=$iload +keep=$keep +settle=$settle +window=$window +lco_file=$trace \
        +kick_file=[file join $blocks kick.txt] +iv_file=[file join $blocks unit_iv.txt]
    set out [exec $model {*}$plus]
    if {![regexp -line {^t0 = (\S+)$} $out -> t0]} {
        params::refuse "the model printed no window start"
    }
    set text [exec tclsh $counter $trace --t0 $t0 --period 20e-9 --cycles $window --vdd 1]
    set result [dict create]
    foreach key {lco_mode lco_slips keeper_word} {
        if {![regexp -line "^$key = (\\S+)$" $text -> value]} {
            params::refuse "the counter printed no $key"
        }
        dict set result $key $value
    }
    regexp -line {^model: .* init=([0-9]+)} $out -> init
    dict set result init $init
    return $result
}

proc bench {} {
    set dir [params::env SIGNOFF_DIR]
    set figures [params::measure $dir [pwd]]
    params::writeFigures [file join $dir model_params.txt] $figures
    set worst 0
    set worstLoad {}
    set light {}
    foreach iload [loads 16] {
        set m [dict get [mode $figures $dir $iload 2 1 $dir] lco_mode]
        if {$m > $worst} {
            set worst $m
            set worstLoad $iload
        }
        if {$iload <= 80e-6} {
            lappend light [format "%.0f uA: %.4g" [expr {$iload * 1e6}] $m]
        }
    }
    dict for {key value} $figures {
        puts "$key = $value"
    }
    puts "worst_mode = $worst"
    puts [format "worst_load_ua = %.1f" [expr {$worstLoad * 1e6}]]
    puts stderr "model_lco: mode at 20-80 uA (beta 2, keeper on): [join $light {, }]"
}

# the map: every corner, beta 0, 1 and 2, keeper on and off; a CSV and a short table
proc map {out corners} {
    file mkdir $out
    set csv [open [file join $out lcomap.csv] w]
    puts $csv "corner,beta,keep,iload_a,lco_mode,lco_slips,init,keeper_word"
    set table {}
    foreach {corner path} $corners {
        set figures [params::readFigures $path]
        set blocks [file dirname $path]
        foreach beta {0 1 2} {
            foreach keep {1 0} {
                set modes {}
                foreach iload [loads 40] {
                    set r [mode $figures $blocks $iload $beta $keep $out]
                    puts $csv [join [list $corner $beta $keep $iload [dict get $r lco_mode] \
                        [dict get $r lco_slips] [dict get $r init] [dict get $r keeper_word]] ,]
                    lappend modes $iload [dict get $r lco_mode]
                }
                lappend table [list $corner $beta $keep $modes]
            }
        }
    }
    close $csv

    # the table: worst mode over 20-80 uA, 80 uA-0.5 mA, 0.5-2 mA, and the lowest load from which
    # every higher one holds mode 1
    puts [format "%-8s %4s %4s %10s %10s %10s %14s" corner beta keep 20-80uA 80u-0.5mA 0.5-2mA mode1_from_ua]
    foreach row $table {
        lassign $row corner beta keep modes
        set bands {0 0 0}
        set from {}
        foreach {iload m} $modes {
            set band [expr {$iload <= 80e-6 ? 0 : ($iload <= 0.5e-3 ? 1 : 2)}]
            lset bands $band [expr {max([lindex $bands $band], $m)}]
            if {$m > 1} {
                set from {}
            } elseif {$from eq ""} {
                set from $iload
            }
        }
        puts [format "%-8s %4s %4s %10.3g %10.3g %10.3g %14s" $corner $beta $keep {*}$bands \
            [expr {$from eq "" ? "none" : [format %.0f [expr {$from * 1e6}]]}]]
    }
}

if {[catch {
    if {![file executable $model]} {
        params::refuse "no model binary $model (make model)"
    }
    switch -- [lindex $argv 0] {
        bench {
            bench
        }
        map {
            set corners {}
            foreach word [lrange $argv 2 end] {
                if {![regexp {^([a-z_]+)=(.+)$} $word -> corner path]} {
                    params::refuse "unparsed corner $word"
                }
                lappend corners $corner $path
            }
            if {[llength $argv] < 3} {
                params::refuse "usage: lco.tcl map OUT_DIR CORNER=PARAMS ..."
            }
            map [lindex $argv 1] $corners
        }
        default {
            params::refuse "usage: lco.tcl bench | map OUT_DIR CORNER=PARAMS ..."
        }
    }
} message]} {
    puts stderr "model_lco: no figure: $message"
    exit 1
}
