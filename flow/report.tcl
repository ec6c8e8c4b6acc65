# ---------------------------------------------------------------------------
# report.tcl : slack, derate, violations and crossings of the routed logic
# ---------------------------------------------------------------------------
set results $::env(FLOW_RESULTS)
set corners {slow fast}
set figures [open $::env(FLOW_FIGURES) w]

read_db $results/6_final.odb
define_corners {*}$corners
read_liberty -corner slow $::env(SLOW_LIB)
read_liberty -corner fast $::env(FAST_LIB)
read_sdc $results/6_final.sdc
foreach corner $corners {
    read_spef -corner $corner $results/6_final.spef
}

# ---- worst slack at each corner -------------------------------------------------
proc worst_slack {corner delay} {
    set paths [find_timing_paths -path_delay $delay -scenes $corner -group_path_count 1 -sort_by_slack]
    if {[llength $paths] == 0} {
        error "no $delay paths at corner $corner"
    }
    set worst {}
    foreach path $paths {
        set slack [get_property $path slack]
        if {$worst eq {} || $slack < $worst} {
            set worst $slack
        }
    }
    return $worst
}

# arrival of the worst register-to-register path, in seconds
proc register_arrival {corner delay} {
    set paths [find_timing_paths -from [all_registers -clock_pins] -to [all_registers -data_pins] \
                   -path_delay $delay -scenes $corner -group_path_count 1 -sort_by_slack]
    if {[llength $paths] == 0} {
        error "no register-to-register $delay path at corner $corner"
    }
    set latest {}
    foreach path $paths {
        set arrival [$path data_arrival_time]
        if {$latest eq {} || $arrival > $latest} {
            set latest $arrival
        }
    }
    return $latest
}

foreach corner $corners {
    puts $figures [format "corner %s setup_slack_ns %.4f" $corner [worst_slack $corner max]]
    puts $figures [format "corner %s hold_slack_ns %.4f" $corner [worst_slack $corner min]]
}

# ---- derate read back ------------------------------------------------------------
# Every cell and net delay of a path from a register's clock pin scales with
# the derate, so its arrival with and without the flow's SDC gives the factor.
foreach corner $corners {
    set late($corner)  [register_arrival $corner max]
    set early($corner) [register_arrival $corner min]
}
unset_timing_derate
foreach corner $corners {
    puts $figures [format "corner %s late_derate %.5f" $corner \
                       [expr {$late($corner) / [register_arrival $corner max]}]]
    puts $figures [format "corner %s early_derate %.5f" $corner \
                       [expr {$early($corner) / [register_arrival $corner min]}]]
}

# ---- routing and antenna violations ----------------------------------------------
drt::check_drc -output_file $::env(FLOW_REPORTS)/final_drc.rpt
puts $figures "drc_report $::env(FLOW_REPORTS)/final_drc.rpt"
puts $figures "antenna_nets [check_antennas]"

# ---- clock-domain crossings ------------------------------------------------------
# Every register input is traced back to its startpoints, which does not
# depend on the clock groups of the SDC.
foreach {launch capture} {clk_ref fdiv fdiv clk_ref} {
    set sources [dict create]
    foreach pin [all_registers -clock $launch -clock_pins] {
        dict set sources [get_full_name $pin] 1
    }
    foreach pin [all_registers -clock $capture -data_pins] {
        foreach start [get_fanin -to $pin -startpoints_only -flat] {
            set name [get_full_name $start]
            if {[dict exists $sources $name]} {
                puts $figures "crossing $launch $capture [get_full_name $pin] $name"
            }
        }
    }
}
puts $figures "report complete"
close $figures
