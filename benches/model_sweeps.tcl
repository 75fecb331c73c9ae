#!/usr/bin/env tclsh
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts model.tcl]

set folder $env(SIGNOFF_DIR)
set length 65536
set cycles [expr {512 + $length}]
lassign [model::measure $folder] parameters blocks
puts [format "x1_clip_v = %.4f" [dict get $parameters X1_CLIP]]
puts [format "x2_clip_v = %.4f" [dict get $parameters X2_CLIP]]
dict set parameters SEED 1
model::build [file join $folder noisy] $parameters

# SNDR AGAINST AMPLITUDE
set table [open [file join $folder sndr_amplitude.dat] w]
puts $table "# amplitude_dbfs sndr_db snr_db"
foreach dbfs {-80 -70 -60 -50 -40 -30 -20 -12 -9 -6 -4 -3 -2 -1 0} {
    set amplitude [expr {pow(10, $dbfs / 20.0)}]
    set run [model::run [file join $folder noisy] amplitude +amplitude=$amplitude +bin=77 +phase=0 +cycles=$cycles]
    if {[catch {model::tone_figures [dict get $run bits]} figures]} {
        puts $table "$dbfs nan nan"
        puts "note: no SNDR at $dbfs dBFS: $figures"
        continue
    }
    puts $table [format "%d %.3f %.3f" $dbfs [dict get $figures sndr_db] [dict get $figures snr_db]]
    set name [string map {- m} $dbfs]
    puts [format "sndr_%sdbfs_db = %.3f" $name [dict get $figures sndr_db]]
}
close $table

# IN-BAND SPECTRUM AT -3 DBFS
set amplitude [expr {pow(10, -3 / 20.0)}]
set run [model::run [file join $folder noisy] spectrum +amplitude=$amplitude +bin=77 +phase=0 +cycles=$cycles]
set samples {}
foreach bit [lrange [dict get $run bits] 512 [expr {512 + $length - 1}]] {
    lappend samples [expr {2 * $bit - 1}]
}
set bins [spectrum::power $samples]
set peak [tcl::mathfunc::max {*}$bins]
set table [open [file join $folder spectrum.dat] w]
puts $table "# frequency_hz power_dbfs (Hann window, 65536 points, bin 77, the tone at -3 dBFS)"
for {set k 1} {$k <= 2048} {incr k} {
    set power [lindex $bins $k]
    puts $table [format "%.2f %.2f" [expr {$k * 256e3 / $length}] [expr {10 * log10(max($power, 1e-30) / $peak) - 3.0}]]
}
close $table

# SNDR OVER THE TONE'S PHASE
set values {}
set table [open [file join $folder sndr_phase.dat] w]
puts $table "# phase_rad sndr_db"
for {set step 0} {$step < 8} {incr step} {
    set phase [expr {$step * acos(-1) / 4}]
    set run [model::run [file join $folder noisy] phase +amplitude=$amplitude +bin=77 +phase=$phase +cycles=$cycles]
    set sndr [dict get [model::tone_figures [dict get $run bits]] sndr_db]
    puts $table [format "%.4f %.3f" $phase $sndr]
    lappend values $sndr
}
close $table
puts [format "sndr_phase_min_db = %.3f" [tcl::mathfunc::min {*}$values]]
puts [format "sndr_phase_max_db = %.3f" [tcl::mathfunc::max {*}$values]]
