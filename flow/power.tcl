# The routed controller's power at the typical Liberty from a mode-1 activity run (design review
# R7), run by flow/flow.tcl in OpenROAD. The run is Icarus on the routed netlist with the kit's cell
# models and the typical delays (SDF); Icarus cannot find escaped names with dots or brackets in
# an SDF, so the netlist, SDF and parasitics are read with plain names (each escaped character _).
set results $::env(FLOW_RESULTS)
set out     $::env(FLOW_POWER_DIR)
set cells   $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell

proc slurp {path} {
  set f [open $path]
  set text [read $f]
  close $f
  return $text
}

proc spit {path text} {
  set f [open $path w]
  puts -nonewline $f $text
  close $f
}

# escaped Verilog identifiers (\name and a space) to plain ones, refusing any that clash
proc plain_verilog {text} {
  set text [regsub -all {(\\\S+)\s} $text {\1 }]
  set map {}
  array set seen {}
  foreach name [lsort -unique [regexp -all -inline {\\\S+ } $text]] {
    set plain [regsub -all {[^A-Za-z0-9_]} [string range $name 1 end-1] _]
    if {[info exists seen($plain)] || [regexp "(^|\[^A-Za-z0-9_\\\\\])$plain\[^A-Za-z0-9_\]" $text]} {
      error "plain name $plain is taken"
    }
    set seen($plain) 1
    lappend map $name "$plain "
  }
  return [string map $map $text]
}

proc plain_escapes {text} {
  return [regsub -all {\\([^A-Za-z0-9_])} $text _]
}

# the routed netlist, plainly named, at the typical corner
spit $out/ldo_ctrl.v [plain_verilog [slurp $results/6_final.v]]
spit $out/ldo_ctrl.spef [plain_escapes [slurp $results/6_final.spef]]

read_lef $::env(PLATFORM_DIR)/lef/sg13g2_tech.lef
read_lef $::env(PLATFORM_DIR)/lef/sg13g2_stdcell.lef
read_liberty $cells/lib/sg13g2_stdcell_typ_1p20V_25C.lib
read_verilog $out/ldo_ctrl.v
link_design ldo_ctrl
read_sdc $results/6_final.sdc
read_spef $out/ldo_ctrl.spef
set_propagated_clock [all_clocks]
# the routed clock latency at the typical corner, for the controller's clock bridge in ngspice
report_clock_latency > $out/latency_typ.rpt
write_sdf -include_typ -no_timestamp -no_version $out/ldo_ctrl.sdf
# Icarus wants a typical value in the header's triples too
spit $out/ldo_ctrl.sdf [regsub -all {\((VOLTAGE|TEMPERATURE) ([-0-9.]+)::([-0-9.]+)\)} \
  [slurp $out/ldo_ctrl.sdf] {(\1 \2:\2:\3)}]

# the mode-1 run
exec iverilog -g2012 -gspecify -ginterconnect -Wno-timescale -o $out/activity.vvp -s tb_activity \
  $cells/verilog/sg13g2_udp.v $cells/verilog/sg13g2_stdcell.v $out/ldo_ctrl.v \
  $::env(FLOW_DIR)/tb_activity.sv > $out/iverilog.log 2>@1
exec vvp -n $out/activity.vvp +sdf=$out/ldo_ctrl.sdf +vcd=$out/activity.vcd > $out/activity.log 2>@1
set log [slurp $out/activity.log]
if {[regexp {SDF ERROR} $log]} { error "the SDF did not annotate (see $out/activity.log)" }
if {![regexp {cycles = (\d+)} $log -> cycles]} { error "the mode-1 run did not finish (see $out/activity.log)" }

read_vcd -scope tb_activity/dut $out/activity.vcd
report_activity_annotation > $out/annotation.rpt
report_power > $out/power.rpt

# rising edges at each flop's clock pin over the run
set ids {}
set rises {}
set scope {}
set counting 1
set f [open $out/activity.vcd]
while {[gets $f line] >= 0} {
  if {[regexp {^\$scope \S+ (\S+) \$end} $line -> name]} {
    lappend scope $name
  } elseif {[regexp {^\$upscope} $line]} {
    set scope [lrange $scope 0 end-1]
  } elseif {[regexp {^\$var \S+ 1 (\S+) (\S+) \$end} $line -> id name]} {
    dict set ids [join [concat [lrange $scope 2 end] $name] /] $id
  } elseif {[regexp {^\$dump(vars|all)} $line]} {
    # the values at the window's start and end, not edges
    set counting 0
  } elseif {$line eq "\$end"} {
    set counting 1
  } elseif {$counting && [regexp {^1(\S+)$} $line -> id]} {
    dict incr rises $id
  }
}
close $f
set flops 0
set edges 0
foreach pin [all_registers -edge_triggered -clock_pins] {
  set name [get_full_name $pin]
  if {![dict exists $ids $name]} { error "clock pin $name is not in the VCD" }
  set id [dict get $ids $name]
  if {[dict exists $rises $id]} { incr edges [dict get $rises $id] }
  incr flops
}
set flop_file [open $out/flops.rpt w]
puts $flop_file "flops $flops cycles $cycles clock_edges $edges"
close $flop_file
