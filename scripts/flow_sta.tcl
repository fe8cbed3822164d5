# Routed logic timing and power, one corner a session

# Settings from the environment
foreach name {FLOW_STEP FLOW_CORNER FLOW_ODB FLOW_LIB FLOW_SDC FLOW_RCX FLOW_SPEF} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    puts "flow_sta: $name is not set"
    exit 1
  }
}
set step $::env(FLOW_STEP)
set corner $::env(FLOW_CORNER)
source [file join [file dirname [info script]] flow_vcd.tcl]

# Read the routed design and this corner's cells
read_liberty $::env(FLOW_LIB)
read_db $::env(FLOW_ODB)

# Extract the wiring with the kit's rules for this corner
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(FLOW_RCX)
write_spef $::env(FLOW_SPEF)
read_spef $::env(FLOW_SPEF)

# Read the constraints with the port delays on the tree, except for pin timing, where every port
# counts from the CLK pin itself
set ::clock_tree_built [expr {$step ne "pins"}]
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]

# Read the parasitics again, because loads set after them are timed wrongly until then
read_spef $::env(FLOW_SPEF)
puts "corner $corner, step $step, extraction [file tail $::env(FLOW_RCX)]"

# Worst slack and its paths
proc report_corner {} {
  report_worst_slack -max -digits 4
  report_worst_slack -min -digits 4
  report_tns -digits 4
  report_checks -path_delay max -format full_clock_expanded -digits 3
  report_checks -path_delay min -format full_clock_expanded -digits 3
  report_check_types -max_slew -max_capacitance -max_fanout -violators
}

# Setup and hold of an input against one CLK edge at the pin, from the paths that this edge
# captures. With the input delay at 0 on that edge, setup is the period less the setup slack
# and hold is the negated hold slack.
proc input_timing {port transition} {
  set period [expr {[get_property [get_clocks CLK] period] * 1e-9}]
  set mark [expr {$transition eq "rise" ? "^" : "v"}]
  unset_input_delay -clock CLK [get_ports $port]
  unset_input_delay -clock CLK -clock_fall [get_ports $port]
  if {$transition eq "rise"} {
    set_input_delay 0.0 -clock CLK [get_ports $port]
  } else {
    set_input_delay 0.0 -clock CLK -clock_fall [get_ports $port]
  }
  set found {}
  foreach side {max min} {
    set worst ""
    foreach end [find_timing_paths -from [get_ports $port] -path_delay $side -group_path_count 100000 -endpoint_path_count 1] {
      if {[[$end target_clk_edge] transition] ne $mark} continue
      set value [expr {$side eq "max" ? $period - [$end slack] : -[$end slack]}]
      if {$worst eq "" || $value > $worst} {
        set worst $value
      }
    }
    lappend found $worst
  }
  lassign $found setup hold
  if {$setup eq "" && $hold eq ""} return
  if {$setup eq "" || $hold eq ""} {
    error "$port: $transition edge captures a setup or a hold path only"
  }
  puts [format "pin %s %s setup %.4f hold %.4f" $port $transition [expr {$setup * 1e9}] [expr {$hold * 1e9}]]
}

# Clock to output from the rising CLK edge at the pin, fastest and slowest
proc output_timing {port} {
  unset_output_delay -clock CLK [get_ports $port]
  unset_output_delay -clock CLK -clock_fall [get_ports $port]
  set_output_delay 0.0 -clock CLK [get_ports $port]
  set found {}
  foreach side {min max} {
    set ends [find_timing_paths -to [get_ports $port] -path_delay $side -group_path_count 1 -endpoint_path_count 1]
    if {[llength $ends] != 1} {
      error "$port: no $side path"
    }
    lappend found [expr {[[lindex $ends 0] data_arrival_time] * 1e9}]
  }
  puts [format "pin %s rise clock_to_output %.4f %.4f" $port {*}$found]
}

# Average power over the dump, renamed to the pins that drive the nets of its registers and ports
proc report_activity_power {} {
  foreach name {FLOW_VCD FLOW_SCOPE FLOW_PIN_VCD} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
      error "$name is not set"
    }
  }
  set names {}
  foreach port [get_ports *] {
    dict set names [get_full_name $port] [get_full_name $port]
  }
  foreach net [get_nets *] {
    set name [get_full_name $net]
    if {[dict exists $names $name]} continue
    foreach pin [get_pins -quiet -of_objects $net] {
      if {[get_property $pin direction] eq "output"} {
        dict set names $name [get_full_name $pin]
        break
      }
    }
  }
  lassign [flow_vcd::rename $::env(FLOW_VCD) $::env(FLOW_PIN_VCD) $::env(FLOW_SCOPE) $names] renamed missed
  puts "dump bits: $renamed renamed to pins, $missed without a net"
  read_vcd -scope $::env(FLOW_SCOPE) $::env(FLOW_PIN_VCD)
  report_activity_annotation
  report_power -digits 6
}

switch -- $step {
  timing {
    report_corner
    check_antennas
  }
  pins {
    foreach port [get_ports {RESET_N PD CAL CAL_AVG[*]}] {
      foreach transition {rise fall} {
        input_timing [get_full_name $port] $transition
      }
    }
    foreach port [get_ports {CODE[*] VALID READY CAL_ERR}] {
      output_timing [get_full_name $port]
    }
  }
  power {
    report_activity_power
  }
  default {
    error "unknown step $step"
  }
}
