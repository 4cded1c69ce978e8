# one corner a session, as sign-off times it, and the figures printed as
# "figure NAME VALUE" lines for flow/run.sh
set results $::env(THALIX_RESULTS)
read_db $results/6_final.odb
read_liberty $::env(THALIX_LIBERTY)
source $::env(THALIX_SDC)
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

if {$::env(THALIX_CHECK) eq "setup"} {
    puts "figure setup_slack_ns [sta::format_time [sta::worst_slack_cmd max] 3]"
} else {
    puts "figure hold_slack_ns [sta::format_time [sta::worst_slack_cmd min] 3]"

    set antennas [check_antennas]
    set unrouted 0
    foreach net [[ord::get_db_block] getNets] {
        if {[$net getSigType] in {POWER GROUND}} {
            continue
        }
        if {[llength [$net getITerms]] + [llength [$net getBTerms]] > 1 && [$net getWire] eq "NULL"} {
            incr unrouted
        }
    }
    puts "figure antenna_violations $antennas"
    puts "figure unrouted_nets $unrouted"
}
