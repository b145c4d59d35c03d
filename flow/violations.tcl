# sequencer routing and antenna violations

set results $::env(FLOW_RESULTS)

# Read the detailed router's count from the flow's metrics
set metrics $::env(FLOW_LOGS)/5_2_route.json
if {![file exists $metrics]} {
    error "flow: $metrics is missing"
}
set file [open $metrics]
set text [read $file]
close $file
if {![regexp {"detailedroute__route__drc_errors":\s*(\d+)\s*[,\}]} $text -> drc]} {
    error "flow: no routing violation count in $metrics"
}

# Count signal nets left without wires
read_db $results/6_final.odb
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
    if {[$net isSpecial] || [$net getSigType] in {POWER GROUND}} continue
    set pins [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
    if {$pins > 1 && [$net getWire] eq "NULL"} {
        puts "flow: net [$net getName] is not routed"
        incr unrouted
    }
}

# Check antennas on the final wires
set antennas [check_antennas]

puts "flow: $drc routing violations, $unrouted unrouted nets, $antennas antenna violations"
puts "violations = [expr {$drc + $unrouted + $antennas}]"
