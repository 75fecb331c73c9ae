#!/usr/bin/env tclsh
# Ideal loop: SNDR of a -3 dBFS tone at bin 77 and window residues at DC
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts bitstream.tcl]
source [file join $root scripts spectrum.tcl]

set work [file join $root build ideal]
file mkdir $work
cd $work
exec iverilog -g2012 -o tb_loop_ideal [file join $root model loop_ideal.sv] [file join $root model tb_loop_ideal.sv]

# TONE
set log [exec vvp -n tb_loop_ideal +amplitude=0.70711 +phase=0 +bin=77 2>@1]
foreach name {x1_peak_fs x2_peak_fs} {
    if {![regexp "$name = (\\S+)" $log -> value]} { error "no $name in the run's output" }
    puts "$name = $value"
}
set samples {}
foreach bit [lrange [bitstream::read_bits bits.txt] 512 [expr {512 + 65535}]] {
    lappend samples [expr {2 * $bit - 1}]
}
dict for {name value} [spectrum::figures [spectrum::power $samples] 77 3 256] {
    puts [format "%s = %.2f" $name $value]
}

# DC WINDOW RESIDUE
foreach {name input} {residue_neg -0.5 residue_zero 0.0 residue_pos 0.5} {
    exec vvp -n tb_loop_ideal +dc=$input +cycles=288
    puts [format "%s_pct_fs = %.3f" $name [bitstream::error_pct_fs [bitstream::read_bits bits.txt] $input]]
}
