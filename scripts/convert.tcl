#!/usr/bin/env tclsh
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts bitstream.tcl]
source [file join $root scripts loop.tcl]

set input 0.5
set cycles 288
set skip 32
set count 256

set folder [file join $root build convert]
loop::prepare $folder
loop::typical $folder

set timing [loop::phase_delays $folder]
set deck [file join $folder convert.sp]
loop::deck $deck "MUDSIG whole loop converting $input FS at tt" \
    [dict create input $input cycles $cycles test 0 tpol {0 1} timing $timing idd_window [list $skip [expr {$skip + $count - 1}]]]
loop::run $folder [list $deck]

set run [loop::measure $folder convert $cycles $skip $count $timing]
set bits [dict get $run bits]
puts "input: $input FS, tt, 1.8 V, 27 C, schematic"
puts "decisions: [llength $bits], counted [expr {$skip + 1}] to [expr {$skip + $count}]"
puts [format "bitstream mean: %.4f" [bitstream::mean $bits $skip $count]]
puts [format "error: %.4f %%FS" [bitstream::error_pct_fs $bits $input $skip $count]]
puts "wrong decisions: [dict get $run wrong]"
puts [format "supply current: %.2f uA" [expr {abs([loop::log_value [file join $folder convert.log] idd_average]) * 1e6}]]
