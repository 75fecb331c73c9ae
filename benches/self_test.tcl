#!/usr/bin/env tclsh
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts bitstream.tcl]
source [file join $root scripts loop.tcl]

# TPOL is high for the first half of the decisions and low for the second.
set half 288
set skip 32
set count 256
if {[llength $argv] == 1} {
    # Shorter runs check the bench itself, with the windows scaled down.
    set half [lindex $argv 0]
    set skip [expr {$half / 4}]
    set count [expr {$half - $skip}]
    puts "note: $half cycles a polarity, windows shortened"
}
set cycles [expr {2 * $half}]
loop::from_environment
set folder [loop::setting SIGNOFF_DIR]
loop::prepare $folder
set timing [loop::phase_delays $folder]

set deck [file join $folder test.sp]
loop::deck $deck "MUDSIG self-test, TPOL high then low" \
    [dict create input 0 cycles $cycles test 1 tpol [list 0 1 $half 0] timing $timing idd_window ""]
loop::run $folder [list $deck]
set run [loop::measure $folder test $cycles $skip $count $timing]

set bits [dict get $run bits]
set high [bitstream::error_pct_fs $bits 0.25 $skip $count]
set low [bitstream::error_pct_fs $bits -0.25 [expr {$half + $skip}] $count]
puts [format "error_high_pct_fs = %.4f" $high]
puts [format "error_low_pct_fs = %.4f" $low]
puts [format "error_pct_fs = %.4f" [bitstream::worst [list $high $low]]]
puts "wrong_decisions = [dict get $run wrong]"
puts [format "comparator_offset_mv = %.2f" [expr {abs([dict get $run offset]) * 1e3}]]
puts [format "p2_delay_min_ns = %.2f" [expr {[dict get $run delay_min] * 1e9}]]
puts [format "p2_delay_max_ns = %.2f" [expr {[dict get $run delay_max] * 1e9}]]
