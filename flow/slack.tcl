define_corners slow fast
foreach corner {slow fast} {
    foreach library $env([string toupper $corner]_LIB_FILES) {
        read_liberty -corner $corner $library
    }
}
read_db [file join $env(RESULTS_DIR) 6_final.odb]
read_sdc $env(SDC_FILE)
set_propagated_clock [all_clocks]
read_spef [file join $env(RESULTS_DIR) 6_final.spef]

puts [format "setup_slack_ns = %.4f" [worst_slack -max -corner slow]]
puts [format "hold_slack_ns = %.4f" [worst_slack -min -corner fast]]
