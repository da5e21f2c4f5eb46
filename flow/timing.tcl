set corner $::env(FLOW_CORNER)
set results $::env(FLOW_RESULTS)
set reports $::env(FLOW_REPORTS)

# DESIGN
read_db $results/6_final.odb
read_liberty $::env(FLOW_LIBERTY)
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
set_timing_derate -late 1.05
set_timing_derate -early 0.95
set sta_recovery_removal_checks_enabled 1

# The flow extracts one nominal RC set, so both corners share it.
read_spef $results/6_final.spef

# SLACK
report_checks -path_delay max -group_path_count 5 -format full_clock_expanded \
    -fields {slew capacitance} -digits 4 > $reports/${corner}_setup.rpt
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded \
    -fields {slew capacitance} -digits 4 > $reports/${corner}_hold.rpt
check_setup -verbose > $reports/${corner}_check_setup.rpt

if { $corner ne "typ" } {
  exit
}

# POWER
report_power -digits 6 > $reports/power_128mhz.rpt
create_clock -name clk -period 15.625 [get_ports clk]
set_propagated_clock [all_clocks]
report_power -digits 6 > $reports/power_64mhz.rpt

# LAYOUT
drt::check_drc -output_file $reports/drc.rpt
check_antennas -report_file $reports/antennas.rpt
