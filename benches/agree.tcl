#!/usr/bin/env tclsh
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts bitstream.tcl]
source [file join $root scripts loop.tcl]

set cycles 544
set skip 32
set dc_count 256
if {[llength $argv] == 1} {
    # Shorter runs check the bench itself, with windows scaled down.
    set cycles [lindex $argv 0]
    set skip [expr {$cycles / 4}]
    set dc_count [expr {min(256, $cycles - $skip)}]
    puts "note: $cycles cycles, windows shortened"
}
set compare_count [expr {$cycles - $skip}]
loop::from_environment
set folder [loop::setting SIGNOFF_DIR]
loop::prepare $folder

# P2 DELAY FOR THE STEP MARKERS
set p2_delay [loop::p2_delay $folder]

# TRANSISTOR RUNS
set inputs {neg -0.5 zero 0.0 pos 0.5}
set decks {}
foreach {name input} $inputs {
    set deck [file join $folder $name.sp]
    set window [list $skip [expr {$skip + $dc_count - 1}]]
    loop::deck $deck "MUDSIG whole loop, DC input $input FS" \
        [dict create input $input cycles $cycles test 0 tpol {0 1} p2_delay $p2_delay idd_window $window]
    lappend decks $deck
}
loop::run $folder $decks

set wrong 0
set offsets {}
set delays {}
set x1_peak 0.0
set x2_peak 0.0
foreach {name input} $inputs {
    set run [loop::measure $folder $name $cycles $skip $dc_count $p2_delay]
    set bits($name) [dict get $run bits]
    incr wrong [dict get $run wrong]
    lappend offsets [expr {abs([dict get $run offset]) * 1e3}]
    lappend delays [dict get $run delay_min] [dict get $run delay_max]
    set x1_peak [expr {max($x1_peak, [dict get $run x1_peak])}]
    set x2_peak [expr {max($x2_peak, [dict get $run x2_peak])}]
    set error($name) [bitstream::error_pct_fs $bits($name) $input $skip $dc_count]
}
set idd [expr {abs([loop::log_value [file join $folder zero.log] idd_average]) * 1e6}]

# MODEL, NOISE OFF
# Block runs at this corner, the same reset (both states zero) and the same first decision
# as the transistor run: x2 starts a hair to the decided side of the comparator's offset.
source [file join $root scripts model.tcl]
lassign [model::measure [file join $folder blocks]] parameters blocks
dict set parameters NOISE_SIGMA 0.0
set offset [dict get $parameters COMPARATOR_OFFSET]
set differences {}
foreach {name input} $inputs {
    dict set parameters X2_START [expr {([lindex $bits($name) 0] ? 1e-9 : -1e-9) - $offset}]
    set model_folder [file join $folder model_$name]
    model::build $model_folder $parameters
    set modelled [dict get [model::run $model_folder dc +dc=$input +cycles=$cycles] bits]
    if {[llength $modelled] != $cycles} { error "the model wrote [llength $modelled] decisions" }
    if {[lindex $modelled 0] != [lindex $bits($name) 0]} { error "the model's first decision differs" }
    lappend differences [expr {abs([bitstream::mean $bits($name) $skip $compare_count]
                                   - [bitstream::mean $modelled $skip $compare_count]) * 100.0}]
}

# FIGURES
puts [format "error_neg_pct_fs = %.4f" $error(neg)]
puts [format "error_zero_pct_fs = %.4f" $error(zero)]
puts [format "error_pos_pct_fs = %.4f" $error(pos)]
puts [format "idd_ua = %.3f" $idd]
puts "wrong_decisions = $wrong"
puts [format "comparator_offset_mv = %.2f" [tcl::mathfunc::max {*}$offsets]]
puts [format "p2_delay_min_ns = %.2f" [expr {[tcl::mathfunc::min {*}$delays] * 1e9}]]
puts [format "p2_delay_max_ns = %.2f" [expr {[tcl::mathfunc::max {*}$delays] * 1e9}]]
puts [format "x1_peak_v = %.4f" $x1_peak]
puts [format "x2_peak_v = %.4f" $x2_peak]
puts [format "diff_pct_fs = %.4f" [bitstream::worst $differences]]
