# Routed controller timing and power
set results $::env(RESULTS)
read_liberty $::env(LIBERTY)
read_db $results/6_final.odb
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

# Derate cells and nets by 5% both ways
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Report the worst setup and hold slack
sta::redirect_string_begin
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
set slacks [sta::redirect_string_end]
puts "setup_slack_ns = [lindex $slacks 3]"
puts "hold_slack_ns = [lindex $slacks 7]"

if {[info exists ::env(ACTIVITY)]} {
    # Take every pin's activity from the gate-level listening run
    read_vcd -scope $::env(ACTIVITY_SCOPE) $::env(ACTIVITY)
    sta::redirect_string_begin
    report_activity_annotation
    set annotation [sta::redirect_string_end]
    foreach line [split $annotation "\n"] {
        if {[lindex $line 0] eq "unannotated"} {
            puts "unannotated_pins = [lindex $line 1]"
        }
    }

    sta::redirect_string_begin
    report_power -digits 9
    set report [sta::redirect_string_end]
    foreach line [split $report "\n"] {
        if {[lindex $line 0] eq "Total"} {
            puts "power_w = [lindex $line 4]"
        }
    }

    # Check the routed wires for antenna faults
    puts "antenna_nets = [check_antennas]"
}
