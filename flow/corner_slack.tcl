# Routed tsc_phase_gen against each library at the ends of the range
# Run by benches/flow.py in a session of its own. Every corner shares the one extracted SPEF.
set corners {slow_cold slow_hot fast_cold fast_hot}
set libraries [dict create \
    slow_cold sky130_fd_sc_hd__ss_n40C_1v60.lib \
    slow_hot  sky130_fd_sc_hd__ss_100C_1v60.lib \
    fast_cold sky130_fd_sc_hd__ff_n40C_1v95.lib \
    fast_hot  sky130_fd_sc_hd__ff_100C_1v95.lib]

define_corners {*}$corners
foreach corner $corners {
    read_liberty -corner $corner $::env(LIBERTY_DIR)/[dict get $libraries $corner]
}
read_db $::env(RESULTS_DIR)/6_final.odb
read_spef $::env(RESULTS_DIR)/6_final.spef

source $::env(PHASE_GEN_SDC)
set_propagated_clock [all_clocks]

# Endpoint count
# A clock that reaches no register would leave every slack unbounded, so the bench checks these.
puts "registers [llength [all_registers]]"
puts "clocked_registers [llength [all_registers -edge_triggered -clock clk]]"

# Worst slack at each corner
# Paths come one per group (clk, asynchronous), so the least of them is taken, and the
# timer's own worst slack is printed beside it as a cross-check.
foreach corner $corners {
    foreach {check delay} {setup max hold min} {
        set least none
        foreach path [find_timing_paths -path_delay $delay -corner $corner -group_path_count 1] {
            set slack [get_property $path slack]
            if {$least eq "none" || $slack < $least} {
                set least $slack
            }
        }
        if {$least ne "none"} {
            set least [format %.4f $least]
        }
        puts "slack $corner $check $least [format %.4f [worst_slack -corner $corner -$delay]]"
    }
}
