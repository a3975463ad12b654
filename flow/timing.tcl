# ONE CORNER
# LIBERTY and RESULTS (the flow's results folder) from the environment
read_liberty $::env(LIBERTY)
read_db $::env(RESULTS)/6_final.odb
read_sdc $::env(RESULTS)/6_final.sdc
read_spef $::env(RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

# DERATES
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

# CLOCK TREE
if { [llength [get_cells clkbuf_*]] == 0 } {
  error "no clock tree in 6_final.odb"
}

# SLACK
# An unconstrained design reports a slack of 1e30, which is no figure.
foreach {name min_max} {setup -max hold -min} {
  set slack [worst_slack $min_max]
  if { abs($slack) > 1e6 } {
    error "no $name path timed"
  }
  puts [format "%s = %.4f" $name $slack]
}
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
