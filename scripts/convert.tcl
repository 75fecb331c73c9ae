#!/usr/bin/env tclsh
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts bitstream.tcl]
source [file join $root scripts loop.tcl]
fconfigure stdout -buffering line

set input 0.5
set cycles 288
set skip 32
set count 256
set report 32
if {[llength $argv] == 1} {
    # Shorter runs check the main job itself, with the window scaled down.
    set cycles [lindex $argv 0]
    set skip [expr {$cycles / 4}]
    set count [expr {$cycles - $skip}]
    set report [expr {max(1, $cycles / 4)}]
    puts "note: $cycles cycles, window shortened"
}

# LIMITS
set config [file join $root signoff mudsig.toml]
set limits [file join $root signoff mudsig.limits.toml]
set error_limit [loop::limit $limits converts_typical max]
set current_limit [loop::limit $limits supply_current max]
set wrong_limit [loop::limit $config loop_decisions max]

# CELLS AS SIGNED OFF
set drawn [loop::drawn_cells $config]
set folder [file join $root build convert]
loop::prepare $folder
loop::typical $folder $drawn
puts [format "whole loop at tt (1.8 V, 27 C), %+g FS, %d cycles after reset" $input $cycles]
puts "drawn: [join $drawn {, }] (merged extraction), other cells from their schematics"

# PHASE DELAYS FOR THE STEP MARKERS
set timing [loop::phase_delays $folder]
puts [format "phase delays: P2 %.2f ns after CLK's fall, P1 %.2f ns after CLK's rise" \
          [expr {[lindex $timing 0] * 1e9}] [expr {[lindex $timing 1] * 1e9}]]

# TRANSISTOR RUN
set deck [file join $folder convert.sp]
set options [dict create input $input cycles $cycles test 0 tpol {0 1} timing $timing \
                 idd_window [list $skip [expr {$skip + $count - 1}]]]
loop::stream_deck $deck "MUDSIG whole loop converting $input FS at tt" $options
set started [clock milliseconds]
loop::run_streamed $folder $deck $options $report
set minutes [expr {([clock milliseconds] - $started) / 60000.0}]
set averages [loop::stream_results $folder convert $options]
set run [loop::measure $folder convert $cycles $skip $count $timing]

# FIGURES
set bits [dict get $run bits]
set error [bitstream::error_pct_fs $bits $input $skip $count]
set current [expr {abs([dict get $averages idd_average]) * 1e6}]
set wrong [dict get $run wrong]
set verdicts {}
foreach {figure limit} [list $error $error_limit $current $current_limit $wrong $wrong_limit] {
    lappend verdicts [expr {$figure <= $limit ? "PASS" : "FAIL"}]
}
puts [format "transistor run: %.1f min, %d decisions, counted %d to %d, bitstream mean %.4f" \
          $minutes [llength $bits] [expr {$skip + 1}] [expr {$skip + $count}] [bitstream::mean $bits $skip $count]]
puts [format "mean currents, same cycles: VREFP %.3f uA, VREFN %.3f uA, INP %.4f uA" \
          [expr {abs([dict get $averages vrefp_average]) * 1e6}] \
          [expr {abs([dict get $averages vrefn_average]) * 1e6}] \
          [expr {abs([dict get $averages vinp_average]) * 1e6}]]
set rows [list "bitstream error, cycles [expr {$skip + 1}] to [expr {$skip + $count}]" [format "%.4f %%FS" $error] "$error_limit %FS" \
              "supply current, same cycles" [format "%.2f uA" $current] "$current_limit uA" \
              "wrong decisions in $cycles" $wrong $wrong_limit]
foreach verdict $verdicts {label figure limit} $rows {
    puts [format "%-4s  %-32s %12s   at most %s" $verdict $label $figure $limit]
}
exit [expr {"FAIL" in $verdicts}]
