#!/usr/bin/env tclsh
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts bitstream.tcl]
source [file join $root scripts spectrum.tcl]

set work [file join $root build ideal]
file mkdir $work
cd $work
exec iverilog -g2012 -o tb_loop_ideal [file join $root model loop_ideal.sv] [file join $root model tb_loop_ideal.sv]

proc run_loop {args} {
    set log [exec vvp -n tb_loop_ideal {*}$args 2>@1]
    set peaks {}
    foreach name {x1_peak_fs x2_peak_fs} {
        if {![regexp "$name = (\\S+)" $log -> value]} { error "no $name in the run's output" }
        dict set peaks $name $value
    }
    return $peaks
}

# TONE, WITHOUT AND WITH THE RESONATOR
foreach {label g} {g0 0 g6e-4 6e-4} {
    set peaks [run_loop +amplitude=[expr {pow(10, -3 / 20.0)}] +phase=0 +bin=77 +g=$g]
    set samples {}
    foreach bit [lrange [bitstream::read_bits bits.txt] 512 [expr {512 + 65535}]] {
        lappend samples [expr {2 * $bit - 1}]
    }
    set figures [dict merge $peaks [spectrum::figures [spectrum::power $samples] 77 3 256]]
    dict for {name value} $figures {
        puts [format "%s_%s = %.3f" $label $name $value]
    }
}

# DC WINDOW RESIDUE FROM RESET
foreach {name input} {neg -0.5 zero 0.0 pos 0.5} {
    run_loop +dc=$input +cycles=288 +g=6e-4
    puts [format "residue_%s_reset_pct_fs = %.3f" $name [bitstream::error_pct_fs [bitstream::read_bits bits.txt] $input]]
}

# DC WINDOW RESIDUE FROM 16 RANDOM START STATES
# States spread over the tone's peaks (x1 0.6 FS, x2 0.8 FS), seed 1.
expr {srand(1)}
set starts {}
for {set trial 0} {$trial < 16} {incr trial} {
    lappend starts [expr {1.2 * rand() - 0.6}] [expr {1.6 * rand() - 0.8}]
}
foreach {name input} {neg -0.5 zero 0.0 pos 0.5} {
    set residues {}
    foreach {x1 x2} $starts {
        run_loop +dc=$input +cycles=288 +g=6e-4 +x1_start=$x1 +x2_start=$x2
        lappend residues [bitstream::error_pct_fs [bitstream::read_bits bits.txt] $input]
    }
    set sorted [lsort -real $residues]
    puts [format "residue_%s_random_median_pct_fs = %.3f" $name [expr {([lindex $sorted 7] + [lindex $sorted 8]) / 2.0}]]
    puts [format "residue_%s_random_worst_pct_fs = %.3f" $name [bitstream::worst $residues]]
}
