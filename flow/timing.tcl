# Routed sequencer timing at one corner

read_liberty $::env(TIMING_LIB)
read_db $::env(TIMING_RESULTS)/6_final.odb
read_spef $::env(TIMING_RESULTS)/6_final.spef
set sta_recovery_removal_checks_enabled 1

proc figure {name value} {
  puts [format "figure %s = %.4f" $name $value]
}

proc worst {min_max args} {
  set slack ""
  foreach path_end [find_timing_paths {*}$args -path_delay $min_max -group_path_count 1] {
    set value [sta::time_sta_ui [$path_end slack]]
    if {$slack eq "" || $value < $slack} { set slack $value }
  }
  if {$slack eq ""} { error "no $min_max path $args" }
  return $slack
}

if {$::env(TIMING_MODE) eq "pins"} {
  # Time WAKE, RD and PGM from the CLK pin itself
  # The SDC is read before the clock is propagated, so its budgets name no reference pin and
  # these three can be set to zero.
  read_sdc $::env(TIMING_SDC)
  set_input_delay 0 -clock CLK [get_ports {wake rd pgm}]
  set_propagated_clock [all_clocks]
  read_spef $::env(TIMING_RESULTS)/6_final.spef

  set period [get_property [get_clocks CLK] period]
  foreach port {wake rd pgm} {
    figure ${port}_setup_ns [expr {$period - [worst max -from [get_ports $port]]}]
    figure ${port}_hold_ns [expr {-[worst min -from [get_ports $port]]}]
  }
} else {
  # Time every path against the built tree
  # The SDC sets loads, so the SPEF is read again after it.
  set ::clock_tree_built 1
  read_sdc $::env(TIMING_SDC)
  set_propagated_clock [all_clocks]
  read_spef $::env(TIMING_RESULTS)/6_final.spef

  # Stop on any pin the constraints leave untimed
  with_output_to_variable issues { check_setup -verbose }
  if {$issues ne ""} {
    puts $issues
    error "check_setup found untimed pins"
  }

  report_checks -path_delay max -group_path_count 3 -format full_clock_expanded
  report_checks -path_delay min -group_path_count 3 -format full_clock_expanded
  figure setup_slack_ns [worst max]
  figure hold_slack_ns [worst min]

  # Count the cells that carry signals
  set block [ord::get_db_block]
  set cells 0
  foreach inst [$block getInsts] {
    foreach term [[$inst getMaster] getMTerms] {
      if {[$term getSigType] ni {POWER GROUND}} {
        incr cells
        break
      }
    }
  }
  figure cells $cells
  set core [$block getCoreArea]
  set microns [$block getDbUnitsPerMicron]
  figure core_area_um2 [expr {double([$core dx]) * [$core dy] / $microns / $microns}]
}
