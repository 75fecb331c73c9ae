#!/usr/bin/env tclsh
set root [file dirname [file dirname [file normalize [info script]]]]
lassign $argv folder corner
foreach name {spectrum.dat sndr_amplitude.dat} {
    if {![file exists [file join $folder $name]]} { error "no $name in $folder" }
}

proc plot {script} {
    set channel [open |[list gnuplot] w]
    puts $channel $script
    close $channel
}

# IN-BAND SPECTRUM
plot [string map [list @DATA@ [file join $folder spectrum.dat] @PNG@ [file join $root doc spectrum.png] @CORNER@ $corner] {
set terminal pngcairo size 720,400 font "sans,9" noenhanced
set output "@PNG@"
set title "Bitstream spectrum, -3 dBFS at 300.8 Hz, model at @CORNER@ (65536 points, Hann)"
set logscale x
set xrange [10:8000]
set yrange [-160:0]
set grid
set xlabel "frequency (Hz)"
set ylabel "power (dBFS a bin)"
set arrow from 1000, graph 0 to 1000, graph 1 nohead dt 2 lc rgb "#808080"
set label "band edge" at 1050, -20
unset key
plot "@DATA@" using 1:2 with lines lw 1 lc rgb "#1f5fa0"
}]

# SNDR AGAINST AMPLITUDE
plot [string map [list @DATA@ [file join $folder sndr_amplitude.dat] @PNG@ [file join $root doc sndr_amplitude.png] @CORNER@ $corner] {
set terminal pngcairo size 560,400 font "sans,9" noenhanced
set output "@PNG@"
set title "SNDR in 1 kHz against input amplitude, model at @CORNER@"
set xrange [-85:5]
set yrange [-10:90]
set grid
set xlabel "amplitude (dBFS)"
set ylabel "SNDR (dB)"
set key bottom right
plot "@DATA@" using 1:2 with linespoints pt 7 ps 0.6 lc rgb "#1f5fa0" title "SNDR", \
     "-" using 1:2 with points pt 9 ps 1.5 lc rgb "#b04010" title "limit at -3 dBFS"
-3 80
e
}]
