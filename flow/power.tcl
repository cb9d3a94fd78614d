# typical power of the routed logic with the activity of whole conversion frames
set results $::env(LONCA_RESULTS)
set liberty $::env(LONCA_LIBERTY)

read_liberty $liberty
read_verilog $results/6_final.v
link_design lonca_sar
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

# activity from the VCD, set on the driver of the net of the same name
set annotated {}
set unmatched {}
set clock_sources {}
foreach clock [all_clocks] {
  foreach source [get_property $clock sources] {
    lappend clock_sources [get_full_name $source]
  }
}

proc vcd_activity {name density duty} {
  set net [get_nets -quiet $name]
  if { [llength $net] != 1 } {
    lappend ::unmatched $name
    return
  }
  set port [get_ports -quiet $name]
  if { [lsearch -exact $::clock_sources $name] >= 0 } {
    # the clock's definition gives the port its activity
    return
  }
  if { [llength $port] == 1 && [get_property $port direction] == "input" } {
    set_power_activity -input_ports $port -density $density -duty $duty
  } else {
    set drivers [get_pins -quiet -of_objects $net -filter "direction == output"]
    if { [llength $drivers] != 1 } {
      lappend ::unmatched $name
      return
    }
    set_power_activity -pins $drivers -density $density -duty $duty
  }
  dict set ::annotated [get_full_name $net] [list $density $duty]
}

source $::env(LONCA_ACTIVITY)

# the tree below a clock gate gets the gate's activity, because STA would give its buffers and
# flops the free clock's
proc is_clock_gate { instance } {
  return [string match "sg13g2_*lgcp_*" [get_property [get_property $instance liberty_cell] name]]
}

proc is_tree_cell { instance } {
  return [regexp {^sg13g2_(buf|inv)_[0-9]+$} [get_property [get_property $instance liberty_cell] name]]
}

set gated_flops {}
set gate_count 0
foreach instance [get_cells *] {
  if { ![is_clock_gate $instance] } {
    continue
  }
  incr gate_count
  set output [get_pins -of_objects $instance -filter "direction == output"]
  set net [get_full_name [get_nets -of_objects $output]]
  if { ![dict exists $annotated $net] } {
    puts "error: the clock gate [get_full_name $instance] drives $net, which has no activity in the VCD"
    exit 1
  }
  set pending [list [list [get_nets -of_objects $output] {*}[dict get $annotated $net]]]
  while { [llength $pending] > 0 } {
    lassign [lindex $pending 0] net density duty
    set pending [lrange $pending 1 end]
    foreach load [get_pins -of_objects $net -filter "direction == input"] {
      set_power_activity -pins $load -density $density -duty $duty
      set instance [get_cells -of_objects $load]
      if { [is_tree_cell $instance] } {
        set out [get_pins -of_objects $instance -filter "direction == output"]
        set cell_name [get_property [get_property $instance liberty_cell] name]
        set out_duty [expr { [string match "*_inv_*" $cell_name] ? 1.0 - $duty : $duty }]
        set_power_activity -pins $out -density $density -duty $out_duty
        set out_net [get_nets -quiet -of_objects $out]
        # a tree cell can be left with no load
        if { $out_net != "" && $out_net != "NULL" } {
          lappend pending [list $out_net $density $out_duty]
        }
      } elseif { [get_property $load is_clock] } {
        lappend gated_flops [get_full_name $load]
      }
    }
  }
}

# every register clock pin, by the origin of its activity
set free_flops 0
foreach pin [get_pins -of_objects [all_registers -cells] -filter "is_clock == 1"] {
  lassign [get_property $pin activity] activity duty origin
  set name [get_full_name $pin]
  if { [lsearch -exact $gated_flops $name] >= 0 } {
    if { $origin != "user" } {
      puts "error: $name is behind a clock gate but has $origin activity"
      exit 1
    }
  } else {
    incr free_flops
  }
}

# share of signal nets with activity from the VCD
set signal_nets 0
foreach net [get_nets *] {
  if { ![sta::Net_is_power $net] && ![sta::Net_is_ground $net] } {
    incr signal_nets
  }
}

set power [sta::design_power [sta::cmd_scene]]
set total_mw [expr { [lindex $power 3] * 1e3 }]

set report [open $::env(LONCA_POWER_REPORT) w]
puts $report "liberty $liberty"
puts $report "vcd $::env(LONCA_VCD)"
puts $report "window_ns $vcd_window"
puts $report "annotated_nets [dict size $annotated]"
puts $report "signal_nets $signal_nets"
puts $report "unmatched_vcd_signals [llength $unmatched] $unmatched"
puts $report "clock_gates $gate_count"
puts $report "gated_flops [llength $gated_flops]"
puts $report "free_running_flops $free_flops"
foreach {group index} {sequential 4 combinational 8 clock 12 total 0} {
  puts $report "${group}_mw [format %.5f [expr { [lindex $power [expr { $index + 3 }]] * 1e3 }]]"
}
close $report

set out [open $::env(LONCA_POWER_MW) w]
puts $out [format %.5f $total_mw]
close $out

report_power
