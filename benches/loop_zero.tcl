#!/usr/bin/env tclsh
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts bitstream.tcl]
source [file join $root scripts loop.tcl]

set cycles 288
set skip 32
set count 256
if {[llength $argv] == 1} {
    # Shorter runs check the bench itself, with the window scaled down.
    set cycles [lindex $argv 0]
    set skip [expr {$cycles / 4}]
    set count [expr {$cycles - $skip}]
    puts "note: $cycles cycles, window shortened"
}
loop::from_environment
set folder [loop::setting SIGNOFF_DIR]
loop::prepare $folder
set timing [loop::phase_delays $folder]

set deck [file join $folder zero.sp]
loop::deck $deck "MUDSIG whole loop, DC input 0 FS" \
    [dict create input 0 cycles $cycles test 0 tpol {0 1} timing $timing idd_window ""]
loop::run $folder [list $deck]
set run [loop::measure $folder zero $cycles $skip $count $timing]

puts [format "error_pct_fs = %.4f" [bitstream::error_pct_fs [dict get $run bits] 0 $skip $count]]
puts "wrong_decisions = [dict get $run wrong]"
puts [format "comparator_offset_mv = %.2f" [expr {abs([dict get $run offset]) * 1e3}]]
puts [format "p2_delay_min_ns = %.2f" [expr {[dict get $run delay_min] * 1e9}]]
puts [format "p2_delay_max_ns = %.2f" [expr {[dict get $run delay_max] * 1e9}]]
puts [format "x1_peak_v = %.4f" [dict get $run x1_peak]]
puts [format "x2_peak_v = %.4f" [dict get $run x2_peak]]
