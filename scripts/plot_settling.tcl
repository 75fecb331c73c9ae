#!/usr/bin/env tclsh
set root [file dirname [file dirname [file normalize [info script]]]]
lassign $argv wave corner
set period 3.90625e-6
set p2_start [expr {7.5 * $period}]   ;# cycle 7's P2, the full-scale step
set p2_end [expr {8 * $period}]

# x1 and INT through cycle 7's P2
set channel [open $wave r]
set points {}
while {[gets $channel line] >= 0} {
    if {[llength $line] != 4} continue
    lassign $line time x1 - int
    if {$time < $p2_start || $time > $p2_end} continue
    lappend points [list $time $x1 $int]
}
close $channel
if {[llength $points] < 100} { error "the wave file holds [llength $points] points in cycle 7's P2" }

# Settling runs from INT's rise to its fall, read against x1 just before the fall.
set vdd [lindex [tcl::mathfunc::max {*}[lmap point $points {lindex $point 2}]] 0]
set inside [lmap point $points {expr {[lindex $point 2] > $vdd / 2 ? $point : [continue]}}]
set start [lindex $inside 0 0]
set final [lindex $inside end 1]
set initial [lindex $inside 0 1]
set step [expr {abs($final - $initial)}]
set data [file join [file dirname $wave] settling.dat]
set channel [open $data w]
foreach point $inside {
    lassign $point time x1
    set error [expr {max(abs($x1 - $final) / $step * 100, 1e-5)}]
    puts $channel [format "%.5f %.6f %.6g" [expr {($time - $start) * 1e6}] $x1 $error]
}
close $channel

set channel [open |[list gnuplot] w]
puts $channel [string map [list @DATA@ $data @PNG@ [file join $root doc int1_settling.png] @CORNER@ $corner] {
set terminal pngcairo size 720,460 font "sans,9" noenhanced
set output "@PNG@"
set multiplot layout 2,1 title "First integrator, full-scale step in P2, drawn core at @CORNER@ (int1_step)"
set grid
set lmargin 10
unset key
set ylabel "x1 on Ci1 (V, diff.)"
set format x ""
plot "@DATA@" using 1:2 with lines lw 1.5 lc rgb "#1f5fa0"
set format x "%g"
set xlabel "time after INT rises (us)"
set ylabel "error (% of step)"
set logscale y
set yrange [1e-4:200]
plot "@DATA@" using 1:3 with lines lw 1.5 lc rgb "#1f5fa0", 0.1 dt 2 lc rgb "#b04010"
unset multiplot
}]
close $channel
