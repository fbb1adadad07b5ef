# Routed crest_ladder_seq at one corner, with the flow's extracted parasitics
read_db $::env(ODB)
read_liberty $::env(LIB)
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]
read_spef $::env(SPEF)

# Cells and nets, as in the SDC
set_timing_derate -early 0.95
set_timing_derate -late 1.05

report_parasitic_annotation
report_checks -path_delay max -group_path_count 5 > $::env(REPORT)
report_checks -path_delay min -group_path_count 5 >> $::env(REPORT)
report_check_types -max_slew -max_capacitance -violators >> $::env(REPORT)

puts "setup_slack = [worst_slack -max]"
puts "hold_slack = [worst_slack -min]"
