set platform $::env(PLATFORM_DIR)
set results $::env(RESULTS_DIR)

define_corners slow fast typ
read_liberty -corner slow $platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
read_liberty -corner typ $platform/lib/sg13g2_stdcell_typ_1p20V_25C.lib
read_db $results/6_final.odb
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

# slack at each corner
foreach corner {slow fast} {
  puts "setup $corner"
  report_checks -path_delay max -scenes $corner -format slack_only -digits 4
  puts "hold $corner"
  report_checks -path_delay min -scenes $corner -format slack_only -digits 4
}

# Power is taken with both clocks at the locked 62.5 MHz, although clk_cnt is timed faster.
create_clock -name clk_cnt -period 16.0 [get_ports clk_cnt]
set_propagated_clock [all_clocks]
puts "power typ"
report_power -scene typ -digits 6

puts "cells"
report_cell_usage
