# Routed sequencer timed at one Liberty corner, with the flow's own extraction
read_liberty $::env(LIBERTY)
read_db $::env(RESULTS)/6_final.odb
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS)/6_final.spef

report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_checks -path_delay min_max -format full_clock_expanded -fields {slew cap} -digits 4
report_check_types -max_slew -max_capacitance -max_fanout -violators
