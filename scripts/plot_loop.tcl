#!/usr/bin/env tclsh
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts loop.tcl]

set input 0.5
set cycles 40
set first 32                  ;# first decision drawn
set shown 6

set folder [file join $root build plot_loop]
loop::prepare $folder
loop::typical $folder
set timing [loop::phase_delays $folder]
set deck [file join $folder plot.sp]
loop::deck $deck "MUDSIG whole loop for the waveform plot, DC input $input FS" \
    [dict create input $input cycles $cycles test 0 tpol {0 1} timing $timing idd_window ""]
loop::run $folder [list $deck]

# WINDOW IN MICROSECONDS
set start [loop::cycle_start $first]
set end [loop::cycle_start [expr {$first + $shown}]]
set source [open [file join $folder plot.wave] r]
set table [open [file join $folder plot.dat] w]
gets $source
set rows 0
while {[gets $source line] >= 0} {
    if {[llength $line] != 7} continue
    lassign $line time clk p2 x1 x2 dout p1
    if {$time < $start || $time > $end} continue
    puts $table [format "%.6f %.5f %.5f %.4f" [expr {($time - $start) * 1e6}] $x1 $x2 $dout]
    incr rows
}
close $source
close $table
if {$rows < 100} { error "plot window holds $rows points" }

# PLOT
set script [open [file join $folder plot.gp] w]
puts $script [string map [list @DATA@ [file join $folder plot.dat] @PNG@ [file join $root doc loop_waveforms.png] \
                              @INPUT@ $input @FIRST@ [expr {$first + 1}] @SPAN@ [expr {$shown * $loop::period * 1e6}]] {
set terminal pngcairo size 720,540 font "sans,9"
set output "@PNG@"
set multiplot layout 3,1 title "mudsig at tt, DC input @INPUT@ FS, from decision @FIRST@ (schematic)"
set xrange [0:@SPAN@]
set grid
set lmargin 10
unset key
set format x ""
set ylabel "x1 (V, diff.)"
plot "@DATA@" using 1:2 with lines lw 1.5 lc rgb "#1f5fa0"
set ylabel "x2 (V, diff.)"
plot "@DATA@" using 1:3 with lines lw 1.5 lc rgb "#b04010"
set format x "%g"
set xlabel "time (us)"
set ylabel "DOUT (V)"
set yrange [-0.2:2.0]
plot "@DATA@" using 1:4 with lines lw 1.5 lc rgb "#202020"
unset multiplot
}]
close $script
exec gnuplot [file join $folder plot.gp]
