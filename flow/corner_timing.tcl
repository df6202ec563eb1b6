# INPUTS
foreach name {FLOW_RESULTS FLOW_SDC CORNER_LIBERTY} {
  if { ![info exists ::env($name)] } {
    error "$name is not set"
  }
}
set results $::env(FLOW_RESULTS)

read_db $results/6_final.odb
read_liberty $::env(CORNER_LIBERTY)
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef

puts "liberty_count = [llength [get_libs *]]"

# PARASITICS
# Every driver of a net with loads must be annotated. Unused outputs (CTS dummy loads, the spare
# tie output) have no load and are left out.
set scene [sta::cmd_scene]
set unannotated 0
foreach net [get_nets *] {
  if { [llength [sta::net_load_pins $net]] == 0 } {
    continue
  }
  foreach driver [sta::net_driver_pins $net] {
    if { ![sta::parasitics_annotated $driver $scene] } {
      puts "unannotated driver: [get_full_name $driver]"
      incr unannotated
    }
  }
}
puts "unannotated_nets = $unannotated"

# SLACK
report_checks -path_delay max -digits 3
report_checks -path_delay min -digits 3
puts [format "setup_slack_ns = %.4f" [expr {[sta::worst_slack_cmd max] * 1e9}]]
puts [format "hold_slack_ns = %.4f" [expr {[sta::worst_slack_cmd min] * 1e9}]]

# APPLIED DERATE
# The timer keeps no readable copy of its derates, so they are measured. A uniform derate scales
# the worst arrival at a pin exactly, whichever path sets it, so the arrival at each register data
# pin with the SDC's derates is divided by the same arrival with them removed. Pins whose worst
# path starts at a data input are left out, because the port's external delay is not derated.
set data_inputs [lmap port [all_inputs -no_clocks] {get_full_name $port}]

proc register_arrivals { min_max } {
  global data_inputs
  # The worst-arrival query does not search by itself, so a slack query brings the arrivals up to date.
  sta::worst_slack_cmd $min_max
  set arrivals [dict create]
  foreach pin [all_registers -data_pins] {
    set path [sta::vertex_worst_arrival_path [lindex [$pin vertices] 0] $min_max]
    if { $path eq "NULL" } {
      continue
    }
    if { [get_full_name [lindex [$path pins] end]] in $data_inputs } {
      continue
    }
    dict set arrivals [get_full_name $pin] [$path arrival]
  }
  return $arrivals
}

set late [register_arrivals max]
set early [register_arrivals min]
unset_timing_derate
set late_plain [register_arrivals max]
set early_plain [register_arrivals min]

proc derate_pct { derated plain sign } {
  set pct ""
  set pins 0
  dict for {pin arrival} $derated {
    if { ![dict exists $plain $pin] } {
      continue
    }
    set share [expr {$sign * 100.0 * ($arrival / [dict get $plain $pin] - 1.0)}]
    if { $pct eq "" || $share < $pct } {
      set pct $share
    }
    incr pins
  }
  if { $pins == 0 } {
    error "no register data pin to measure the derate on"
  }
  return [list $pct $pins]
}

lassign [derate_pct $late $late_plain 1] late_pct late_pins
lassign [derate_pct $early $early_plain -1] early_pct early_pins
puts "derate_pins = [expr {min($late_pins, $early_pins)}]"
puts [format "late_derate_pct = %.3f" $late_pct]
puts [format "early_derate_pct = %.3f" $early_pct]
puts "corner timing complete"
