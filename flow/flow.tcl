# flow.tcl: ldo_ctrl through the kit's stock OpenROAD flow, then its power from a mode-1 run.
# Run from the project's root (tclsh flow/flow.tcl); everything it makes is under build/flow.

proc fail {message} {
  puts stderr "flow: $message"
  exit 1
}

proc slurp {path} {
  if {![file isfile $path]} { fail "no report $path" }
  set f [open $path]
  set text [read $f]
  close $f
  return $text
}

# a number from a metrics file of the flow ("key": value)
proc metric {path key} {
  if {![regexp "\"$key\": (-?\[0-9.eE+-\]+)" [slurp $path] -> value]
      || ![string is double -strict $value]} {
    fail "no $key in $path"
  }
  return $value
}

# the worst slack of a report_checks report, whose every path must be at the named corner
proc worst_slack {path corner} {
  set text [slurp $path]
  set slacks [regexp -all -inline {(-?[0-9.]+) +slack \((?:MET|VIOLATED)\)} $text]
  set corners [regexp -all -inline {Corner: (\S+)} $text]
  set paths [expr {[llength $slacks] / 2}]
  if {$paths == 0 || [llength $corners] != 2 * $paths} { fail "cannot read the paths of $path" }
  foreach {- name} $corners {
    if {$name ne $corner} { fail "$path holds a path at corner $name" }
  }
  set worst {}
  foreach {- slack} $slacks {
    if {$worst eq "" || $slack < $worst} { set worst $slack }
  }
  return $worst
}

# the register flops' clock latency from report_clock_latency, CLK rising to the flops' rising
proc latency {path} {
  set text [slurp $path]
  if {![regexp {rise -> rise\n.*?\n +(-?[0-9.]+) +(-?[0-9.]+) latency} $text -> low high]} {
    fail "cannot read the latency in $path"
  }
  return [list $low $high]
}

set root   [file normalize [file join [file dirname [info script]] ..]]
set build  $root/build/flow
set work   $build/orfs
set base   ihp-sg13g2/ldo_ctrl/base
foreach name {FLOW_HOME PDK_ROOT} {
  if {![info exists ::env($name)]} { fail "$name is not set" }
}
set cores [expr {[info exists ::env(FLOW_CORES)] ? $::env(FLOW_CORES) : 2}]

# the stock flow, from synthesis to the final report
file delete -force $build
file mkdir $build
set start [clock milliseconds]
if {[catch {exec make -C $build -f $::env(FLOW_HOME)/Makefile DESIGN_CONFIG=$root/flow/config.mk \
               WORK_HOME=$work NUM_CORES=$cores finish > $build/flow.log 2>@1}]} {
  puts stderr [exec tail -n 20 $build/flow.log]
  fail "the stock flow failed (see build/flow/flow.log)"
}
set flow_s [expr {([clock milliseconds] - $start) / 1000.0}]

set reports $work/reports/$base
set logs    $work/logs/$base
set violations [metric $logs/5_2_route.json detailedroute__route__drc_errors]
set setup      [worst_slack $reports/6_setup_slow.rpt slow]
set hold       [worst_slack $reports/6_hold_fast.rpt fast]
set setup_fast [worst_slack $reports/6_setup_fast.rpt fast]
set hold_slow  [worst_slack $reports/6_hold_slow.rpt slow]
lassign [latency $reports/6_latency_fast.rpt] latency_fast_min latency_fast_max
lassign [latency $reports/6_latency_slow.rpt] latency_slow_min latency_slow_max
set area  [metric $logs/6_report.json finish__design__instance__area__stdcell]
set cells [metric $logs/6_report.json finish__design__instance__count__stdcell]

# the power at the typical Liberty from the mode-1 run
set power_dir $build/power
file mkdir $power_dir
set ::env(FLOW_RESULTS)   $work/results/$base
set ::env(FLOW_POWER_DIR) $power_dir
set ::env(FLOW_DIR)       $root/flow
set ::env(PLATFORM_DIR)   $::env(FLOW_HOME)/platforms/ihp-sg13g2
if {[catch {exec openroad -no_init -exit $root/flow/power.tcl > $power_dir/power.log 2>@1}]} {
  puts stderr [exec tail -n 20 $power_dir/power.log]
  fail "the power run failed (see build/flow/power/power.log)"
}
set text [slurp $power_dir/power.rpt]
if {![regexp {\nTotal +([0-9.eE+-]+) +([0-9.eE+-]+) +([0-9.eE+-]+) +([0-9.eE+-]+)} $text \
        -> - - - power_w] || ![string is double -strict $power_w]} {
  fail "cannot read the total power in $power_dir/power.rpt"
}
if {![regexp {unannotated +0\M} [slurp $power_dir/annotation.rpt]]} {
  fail "pins without activity from the run (see $power_dir/annotation.rpt)"
}
if {![regexp {^flops (\d+) cycles (\d+) clock_edges (\d+)} [slurp $power_dir/flops.rpt] \
        -> flops cycles edges] || $cycles == 0} {
  fail "cannot read $power_dir/flops.rpt"
}
lassign [latency $power_dir/latency_typ.rpt] latency_typ_min latency_typ_max
set elapsed_s [expr {([clock milliseconds] - $start) / 1000.0}]

puts "route_violations = [expr {int($violations)}]"
puts [format "setup_slack_ns = %.3f" $setup]
puts [format "hold_slack_ns = %.3f" $hold]
puts [format "setup_slack_fast_ns = %.3f" $setup_fast]
puts [format "hold_slack_slow_ns = %.3f" $hold_slow]
puts [format "clock_latency_fast_ns = %.3f" $latency_fast_max]
puts [format "clock_latency_fast_min_ns = %.3f" $latency_fast_min]
puts [format "clock_latency_slow_ns = %.3f" $latency_slow_max]
puts [format "clock_latency_typ_ns = %.3f" $latency_typ_max]
puts [format "area_um2 = %.1f" $area]
puts "cells = [expr {int($cells)}]"
puts "flops = $flops"
puts [format "flops_clocked_per_cycle = %.2f" [expr {double($edges) / $cycles}]]
puts [format "ctrl_power_uw = %.2f" [expr {$power_w * 1e6}]]
puts [format "ctrl_current_ua = %.2f" [expr {$power_w * 1e6 / 1.2}]]
puts [format "flow_wall_s = %.1f" $flow_s]
puts [format "elapsed_s = %.1f" $elapsed_s]
