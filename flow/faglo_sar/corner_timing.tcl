# SAR timing at one Liberty corner

# Load the routed SAR with one corner's cells
foreach liberty $::env(SAR_LIBERTY) {
  read_liberty $liberty
}
read_db $::env(SAR_RESULTS)/6_final.odb
read_sdc $::env(SAR_SDC)
set_propagated_clock [all_clocks]

# Annotate the extracted wires
# The SPEF is read after the SDC, because a load set later is timed wrongly until it is read again.
read_spef $::env(SAR_RESULTS)/6_final.spef

# Report what was loaded
set_cmd_units -time ns -capacitance pF
report_units
report_clock_properties
check_setup -verbose

# Report the worst paths
report_checks -path_delay max -group_path_count 3 -fields {slew cap} -digits 3
report_checks -path_delay min -group_path_count 3 -fields {slew cap} -digits 3
report_clock_latency

# Report the figures
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
