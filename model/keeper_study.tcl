# keeper_study.tcl: the loop model's runs behind the keeper's choice (doc/design-notes.md).
# Usage: tclsh model/keeper_study.tcl build/model/Vloop [hold|acquire|phase|all]
# Each table counts the measured 64-cycle windows that hold a slip.

set bin [lindex $argv 0]
set what [expr {[llength $argv] > 1 ? [lindex $argv 1] : "all"}]
if {$bin eq "" || ![file executable $bin]} {
    puts stderr "keeper_study: no model binary (make model)"
    exit 1
}

# corner parameters, schematic block benches: unit (Iu, dI/dVOUT), cmp_offset (delay, the second
# evaluation's threshold and its pull toward the opposite of the first), the clock buffer's tph;
# C and R_z scale with the cap and res corners, R_z also with rppd's +170 ppm/K
set corners {
    tt      {iu 53.75e-6 gu 35.9e-6  cs 1.0 rs 1.0    tcmp 710  tph 4400 dvos2 -0.04e-3 vmem 0.13e-3}
    ss_hot  {iu 50.0e-6  gu 168.4e-6 cs 1.1 rs 1.1099 tcmp 1170 tph 6200 dvos2 -0.02e-3 vmem 0.03e-3}
    ff_cold {iu 56.8e-6  gu 13.3e-6  cs 0.9 rs 0.8928 tcmp 470  tph 3300 dvos2 -0.04e-3 vmem 0.13e-3}
}
set loads {1e-4 5e-4 1e-3 2e-3}
set beta 1.93

proc plusargs {c over} {
    global corners
    set p [dict get $corners $c]
    set a [dict create iu [dict get $p iu] gu [dict get $p gu] \
        chf [expr {40.5e-12 * [dict get $p cs]}] cmain [expr {360.45e-12 * [dict get $p cs]}] \
        rz [expr {130.0 * [dict get $p rs]}] tcmp [dict get $p tcmp] tph [dict get $p tph] \
        dvos2 [dict get $p dvos2] vmem [dict get $p vmem] vnoise 0.25e-3]
    set a [dict merge $a $over]
    set out {}
    dict for {k v} $a { lappend out "+$k=$v" }
    return $out
}

proc run {c over} {
    global bin
    set r [dict create]
    foreach line [split [exec $bin {*}[plusargs $c $over]] \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> k v]} { dict set r $k $v }
    }
    if {![dict exists $r slips]} { error "model gave no figure for $c $over" }
    return $r
}

# the benches' preset: units k and word w (sixteenths) with (k + 1/2 + beta/2 + w/16) Iu = Iload
proc preset {c il} {
    global corners beta
    set iu [dict get $corners $c iu]
    set x [expr {$il / $iu - 0.5 - $beta / 2.0}]
    set k [expr {max(0, min(64, int(floor($x - 0.72 + 0.5))))}]
    set w [expr {max(0, min(23, int(floor(($x - $k) * 16.0 + 0.5))))}]
    return [list $k $w]
}

# holding: preset -1, 0, +1 codes, 6 noise seeds, 150 cycles to settle
proc hold {title over} {
    global corners loads
    set line "$title:"
    set tot 0; set n 0
    foreach c [dict keys $corners] {
        set bad 0
        foreach il $loads {
            lassign [preset $c $il] k w
            foreach dw {-1 0 1} {
                foreach seed {1 2 3 4 5 6} {
                    set fw [expr {max(0, min(23, $w + $dw))}]
                    set r [run $c [dict merge [dict create iload $il init $k finit $fw seed $seed settle 150] $over]]
                    if {[dict get $r slips] > 0} { incr bad }
                    incr n
                }
            }
        }
        append line " $c $bad/72"
        incr tot $bad
    }
    puts "$line  (total $tot/$n)"
}

# acquisition: FINE_INIT = 0, and load changes at cycle 150, judged after 500 cycles
proc acquire {} {
    global corners loads
    foreach c [dict keys $corners] {
        set w0 0; set steps 0
        foreach il $loads {
            lassign [preset $c $il] k w
            foreach seed {1 2 3} {
                set r [run $c [dict create iload $il init $k finit 0 seed $seed settle 500]]
                if {[dict get $r slips] > 0} { incr w0 }
            }
        }
        set line "  $c: from word 0 [format %d/12 $w0]"
        foreach {a b} {2e-3 1e-4 1e-4 2e-3 1.2e-3 1.0e-3 1.0e-3 1.2e-3} {
            lassign [preset $c $a] k w
            set bad 0
            foreach seed {1 2 3} {
                set r [run $c [dict create iload $a iload2 $b tload2 150 init $k finit $w seed $seed settle 500]]
                if {[dict get $r slips] > 0} { incr bad }
            }
            append line [format ", %g to %g mA %d/3" [expr {$a * 1e3}] [expr {$b * 1e3}] $bad]
        }
        puts $line
    }
}

if {$what in {hold all}} {
    puts "holding (windows with a slip, of 72 a corner):"
    hold "  ideal comparator, no noise" {vnoise 0 dvos2 0 vmem 0}
    hold "  noise 0.25 mV, no pull" {dvos2 0 vmem 0}
    hold "  noise, dvos2 -0.85 mV" {dvos2 -0.85e-3 vmem 0}
    hold "  noise, dvos2 +0.85 mV" {dvos2 0.85e-3 vmem 0}
    hold "  as measured (cmp_offset)" {}
    hold "  as measured, pull 1.8 mV (no XA/XB precharge, no buffers)" {vmem 1.8e-3}
}
if {$what in {phase all}} {
    puts "second evaluation's phase, as measured otherwise (windows with a slip):"
    foreach tph {3500 4500 5500 6500} {
        hold "  tph $tph ps" [dict create tph $tph]
    }
}
if {$what in {acquire all}} {
    puts "acquisition (windows with a slip after 500 cycles):"
    acquire
}
