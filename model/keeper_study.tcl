# keeper_study.tcl: the loop model's runs behind the keeper's choice (doc/design-notes.md).
# Usage: tclsh model/keeper_study.tcl build/model/Vloop [hold|phase|all]
# Each table counts the measured 64-cycle windows that hold a slip. Acquisition from an empty word
# and after load changes is model_acq's (model/acq.tcl), with the cells' current up to VIN.

set bin [lindex $argv 0]
set what [expr {[llength $argv] > 1 ? [lindex $argv 1] : "all"}]
if {$bin eq "" || ![file executable $bin]} {
    puts stderr "keeper_study: no model binary (make model)"
    exit 1
}

# corner parameters as the keeper was chosen, schematic block benches: unit (Iu, dI/dVOUT),
# cmp_offset (delay, the second evaluation's threshold and its pull toward the opposite of the
# first), the clock buffer's second evaluation; C and R_z scale with the cap and res corners, R_z
# also with rppd's +170 ppm/K. The branch, its delay and the register's are the model's values of
# that time. model/params.tcl measures all of them afresh at a corner.
set corners {
    tt      {iu_ua 53.75 gout_ua_per_v 35.9  cs 1.0 rs 1.0    cmp_delay_ns 0.71 ev2_delay_ns 4.4
             offset2_diff_mv -0.04 offset2_pull_mv 0.13}
    ss_hot  {iu_ua 50.0  gout_ua_per_v 168.4 cs 1.1 rs 1.1099 cmp_delay_ns 1.17 ev2_delay_ns 6.2
             offset2_diff_mv -0.02 offset2_pull_mv 0.03}
    ff_cold {iu_ua 56.8  gout_ua_per_v 13.3  cs 0.9 rs 0.8928 cmp_delay_ns 0.47 ev2_delay_ns 3.3
             offset2_diff_mv -0.04 offset2_pull_mv 0.13}
}
set loads {1e-4 5e-4 1e-3 2e-3}
set beta 1.93

proc plusargs {c over} {
    global corners beta
    set p [dict get $corners $c]
    set a [dict create iu_ua [dict get $p iu_ua] gout_ua_per_v [dict get $p gout_ua_per_v] \
        chf_pf [expr {40.5 * [dict get $p cs]}] cmain_pf [expr {360.45 * [dict get $p cs]}] \
        rz_ohm [expr {130.0 * [dict get $p rs]}] cmp_delay_ns [dict get $p cmp_delay_ns] \
        ev2_delay_ns [dict get $p ev2_delay_ns] offset2_diff_mv [dict get $p offset2_diff_mv] \
        offset2_pull_mv [dict get $p offset2_pull_mv] noise_mv 0.25 beta_dyn $beta \
        aux_delay_ns 0.3 reg_delay_ns 0.55 ifrac_ratio 0.25 ifine_ratio 0.0625 offset_mv 0]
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
    set iu [expr {[dict get $corners $c iu_ua] * 1e-6}]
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

if {$what in {hold all}} {
    puts "holding (windows with a slip, of 72 a corner):"
    hold "  ideal comparator, no noise" {noise_mv 0 offset2_diff_mv 0 offset2_pull_mv 0}
    hold "  noise 0.25 mV, no pull" {offset2_diff_mv 0 offset2_pull_mv 0}
    hold "  noise, dvos2 -0.85 mV" {offset2_diff_mv -0.85 offset2_pull_mv 0}
    hold "  noise, dvos2 +0.85 mV" {offset2_diff_mv 0.85 offset2_pull_mv 0}
    hold "  as measured (cmp_offset)" {}
    hold "  as measured, pull 1.8 mV (no XA/XB precharge, no buffers)" {offset2_pull_mv 1.8}
}
if {$what in {phase all}} {
    puts "second evaluation's phase, as measured otherwise (windows with a slip):"
    foreach tph {3500 4500 5500 6500} {
        hold "  tph $tph ps" [dict create ev2_delay_ns [expr {$tph / 1000.0}]]
    }
}
