# One corner's timing of the routed byte logic, in a fresh OpenROAD session, run by the flow bench
# (writepath/flow.py). Environment: FLOW_LIBERTY (the corner's Liberty files, space-separated),
# FLOW_ODB (6_final.odb), FLOW_SPEF (its extracted parasitics), FLOW_SDC (flow/write_byte.sdc) and
# FLOW_ANNOTATION (a file for the parasitic annotation report).
# It prints 'flow_timing NAME VALUE' lines, times in ns, and the count of clk_div2 clock nets that
# the parasitics annotate in part as 'flow_annotation clk_div2_partly_annotated_nets N'.

foreach liberty $::env(FLOW_LIBERTY) {
    read_liberty $liberty
}
read_db $::env(FLOW_ODB)
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
# recovery and removal of the asynchronous resets count with setup and hold
sta::set_recovery_removal_checks_enabled 1
read_spef $::env(FLOW_SPEF)

# Every driver without parasitics, or with some of its loads left out of them. The report lists
# each driver indented by one space and, under a partly annotated one, its missing loads by two.
# A driver whose net reaches no load (an unused QN, a tree's dummy load, an unused port) has no wire
# to annotate. The clk_div2 trees' nets are named after the bus port (clknet_0_clk_div2[0]), and
# the SPEF round trip loses their pins' connections; they are counted on their own line.
report_parasitic_annotation -report_unannotated > $::env(FLOW_ANNOTATION)
set stream [open $::env(FLOW_ANNOTATION)]
set section ""
set loaded 0
set partial_clock 0
foreach line [split [read $stream] "\n"] {
    if {[regexp {^Found [0-9]+ unannotated drivers} $line]} {
        set section whole
        continue
    }
    if {[regexp {^Found [0-9]+ partially unannotated drivers} $line]} {
        set section partial
        continue
    }
    if {$section eq "" || ![regexp {^ (\S+)$} $line -> name]} {
        continue
    }
    # a pin of an instance, or a port, whose net has the port's name
    set pin [sta::find_pin $name]
    if {$pin ne "NULL" && $pin ne ""} {
        set net [$pin net]
    } else {
        set net [sta::find_net $name]
        if {$net eq "NULL" || $net eq ""} {
            error "unannotated driver $name is neither a pin nor a port's net"
        }
    }
    if {$net eq "NULL" || $net eq "" || [llength [get_pins -of_objects $net]] < 1} {
        continue
    }
    if {$section eq "partial" && [string match *clk_div2* [get_full_name $net]]} {
        incr partial_clock
    } else {
        incr loaded
    }
}
close $stream
if {$section ne "partial"} {
    error "the parasitic annotation report does not count its drivers"
}

# reports from here on in ns
set_cmd_units -time ns
puts "flow_timing time_unit [sta::unit_scale time]"
puts "flow_timing setup_slack [worst_slack -max]"
puts "flow_timing hold_slack [worst_slack -min]"
puts "flow_timing loaded_unannotated_drivers $loaded"
puts "flow_annotation clk_div2_partly_annotated_nets $partial_clock"
report_checks -path_delay max -digits 4
report_checks -path_delay min -digits 4
