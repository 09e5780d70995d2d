# Power of the routed logic at a 2 GHz clock, typical Liberty, modulator at code 32, calibration idle

foreach library $::env(TC_NLDM_LIB_FILES) {
  read_liberty $library
}
read_db $::env(RESULTS_DIR)/6_final.odb
read_spef $::env(RESULTS_DIR)/6_final.spef

# 2 GHz clock, fastest APB clock
create_clock -name clk4 -period 2000 [get_ports clk4]
create_clock -name pclk -period 5000 [get_ports pclk]
set_propagated_clock [all_clocks]
set_load 2 [all_outputs]

# Activity a clk4 cycle
# Registers hold unless named below, since calibration is idle, the comparators are quiet in lock
# and the APB is idle. At code 32 the modulator repeats sel 1 0 0 1 with bit 11 of both error
# registers, so each of those three toggles twice in four cycles. The early sampler sits at the
# strobe's mean place at code 32, so it is taken as random. The watchdog's request goes round its
# synchronisers once every three pclk cycles at these clocks, which toggles each of those flops
# once in 7.5 clk4 cycles. Its miss count runs 0 1 2, so its two low bits toggle twice in 7.5.
proc toggles {pattern count activity} {
  set pins [get_pins $pattern]
  if {[llength $pins] != $count} {
    error "power: $pattern names [llength $pins] register outputs, not $count"
  }
  set_power_activity -pins $pins -activity $activity
}

set_power_activity -input -activity 0
set_power_activity -input_ports early -activity 0.5
set_power_activity -pins [get_pins -of_objects [all_registers] -filter "direction==output"] -activity 0
toggles {modulator.sel$*/QN modulator.error_1[11]$*/QN modulator.error_2[11]$*/QN} 3 0.5
toggles {lor_watchdog.request$*/QN lor_watchdog.request_synchroniser.*/QN lor_watchdog.acknowledge_synchroniser.*/QN} 5 [expr {1 / 7.5}]
toggles {lor_watchdog.missing[0]$*/QN lor_watchdog.missing[1]$*/QN} 2 [expr {2 / 7.5}]

report_clock_properties > $::env(REPORTS_DIR)/6_power.rpt
report_power -digits 4 >> $::env(REPORTS_DIR)/6_power.rpt
