# sequencer slack at one corner

set results $::env(FLOW_RESULTS)
set corner $::env(FLOW_CORNER)

# Load the routed block at this corner alone
read_db $results/6_final.odb
read_liberty $::env(FLOW_LIBERTY)
read_sdc $::env(FLOW_SDC)
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

# Refuse a partly constrained block
if {[sta::unit_scale time] < 0.99e-9 || [sta::unit_scale time] > 1.01e-9} {
    error "flow: the Liberty time unit is not 1 ns"
}
if {[llength [all_registers]] == 0} {
    error "flow: the routed block has no registers"
}
if {![check_setup -verbose -unconstrained_endpoints -no_clock -loops -generated_clocks]} {
    error "flow: check_setup found unconstrained or unclocked paths at the $corner corner"
}

# Print the worst slacks
foreach {side name} {max setup_slack_ns min hold_slack_ns} {
    set slack [sta::worst_slack -$side]
    if {abs($slack) > 1e6} {
        error "flow: no timed path for $name at the $corner corner"
    }
    puts [format "%s = %.3f" $name $slack]
}
