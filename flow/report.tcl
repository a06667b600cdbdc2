# Read-back of the routed sequencer: routing checks, timing at one Liberty view, or power
set results $::env(SEQ_RESULTS)
set mode $::env(SEQ_MODE)

proc figure {name value} {
    puts "$name = $value"
}

# Routing checks on the final database
if {$mode eq "route"} {
    read_db $results/6_final.odb
    set block [ord::get_db_block]

    drt::check_drc -output_file $::env(SEQ_WORK)/final_drc.rpt
    set drc -1
    foreach category [$block getMarkerCategories] {
        if {[$category getName] eq "DRC"} {
            set drc [$category getMarkerCount]
        }
    }
    if {$drc < 0} {
        error "check_drc left no DRC markers"
    }

    set antenna [check_antennas -report_file $::env(SEQ_WORK)/final_antenna.rpt]

    # A signal net with two or more pins and no wire is unrouted
    set unrouted 0
    foreach net [$block getNets] {
        if {[$net getSigType] ne "SIGNAL"} {
            continue
        }
        set pins [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
        if {$pins >= 2 && [$net getWire] eq "NULL"} {
            incr unrouted
        }
    }
    if {![design_is_routed]} {
        incr unrouted
    }

    write_verilog -include_pwr_gnd $::env(SEQ_WORK)/lvs/odic_sequencer.v

    figure drc_markers $drc
    figure antenna_nets $antenna
    figure unrouted_nets $unrouted
    exit
}

read_liberty $::env(SEQ_LIB)
read_db $results/6_final.odb
read_spef $results/6_final.spef
read_sdc $::env(SEQ_SDC)
set_propagated_clock [all_clocks]

# Power from the gate-level simulation's switching
if {$mode eq "power"} {
    read_vcd -scope $::env(SEQ_SCOPE) $::env(SEQ_VCD)
    report_activity_annotation
    report_power
    set total [lindex [sta::design_power [sta::cmd_scene]] 3]
    figure power_uw [format %.3f [expr {$total * 1e6}]]
    exit
}

report_checks -path_delay max -format full_clock_expanded
report_checks -path_delay min -format full_clock_expanded
report_check_types -max_slew -max_capacitance -max_fanout -violators
figure setup_ns [format %.4f [expr {[sta::worst_slack_cmd max] * 1e9}]]
figure hold_ns [format %.4f [expr {[sta::worst_slack_cmd min] * 1e9}]]

# The derate as applied: a register path's arrival with the SDC's derate against
# the same path without it. Everything in such an arrival is derated, clock
# latency included, so the ratio is the factor itself.
proc register_path {min_max args} {
    set path [find_timing_paths -path_delay $min_max -from [all_registers -clock_pins] {*}$args]
    if {[llength $path] != 1} {
        error "no $min_max path from a register"
    }
    return $path
}
proc arrival {min_max endpoint} {
    set path [register_path $min_max -to $endpoint]
    return [get_property [lindex [get_property $path points] end] arrival]
}
proc worst_endpoint {min_max} {
    return [get_property [register_path $min_max] endpoint]
}
set late_end [worst_endpoint max]
set early_end [worst_endpoint min]
set late [arrival max $late_end]
set early [arrival min $early_end]
unset_timing_derate
set late_pct [expr {100.0 * ($late / [arrival max $late_end] - 1.0)}]
set early_pct [expr {100.0 * (1.0 - $early / [arrival min $early_end])}]
figure derate_late_pct [format %.2f $late_pct]
figure derate_early_pct [format %.2f $early_pct]
