set results $::env(FLOW_RESULTS)

read_liberty $::env(FLOW_TYPICAL_LIB)
read_db $results/6_final.odb
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef

# every input toggles in the stated share of REF cycles, the clocks at their rate
set_power_activity -input -activity $::env(FLOW_ACTIVITY) -duty 0.5
report_power -format json > $::env(FLOW_POWER_JSON)
report_power
