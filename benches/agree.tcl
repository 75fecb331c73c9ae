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

# PHASE DELAYS FOR THE STEP MARKERS
set timing [loop::phase_delays $folder]

# TRANSISTOR RUNS
set inputs {neg -0.5 zero 0.0 pos 0.5}
set decks {}
foreach {name input} $inputs {
    set deck [file join $folder $name.sp]
    set window [list $skip [expr {$skip + $count - 1}]]
    loop::deck $deck "MUDSIG whole loop, DC input $input FS" \
        [dict create input $input cycles $cycles test 0 tpol {0 1} timing $timing idd_window $window]
    lappend decks $deck
}
loop::run $folder $decks

set wrong 0
set offsets {}
set delays {}
set x1_peak 0.0
set x2_peak 0.0
foreach {name input} $inputs {
    set run [loop::measure $folder $name $cycles $skip $count $timing]
    set bits($name) [dict get $run bits]
    incr wrong [dict get $run wrong]
    lappend offsets [expr {abs([dict get $run offset]) * 1e3}]
    lappend delays [dict get $run delay_min] [dict get $run delay_max]
    set x1_peak [expr {max($x1_peak, [dict get $run x1_peak])}]
    set x2_peak [expr {max($x2_peak, [dict get $run x2_peak])}]
    set error($name) [bitstream::error_pct_fs $bits($name) $input $skip $count]
}
set idd [expr {abs([loop::log_value [file join $folder zero.log] idd_average]) * 1e6}]
set reference_currents {}
foreach {name input} $inputs {
    foreach source {vrefp vrefn vinp} {
        lappend reference_currents $source $name [expr {abs([loop::log_value [file join $folder $name.log] ${source}_average]) * 1e6}]
    }
}

# MODEL, NOISE OFF
# Block runs at this corner and the same reset (both states zero). The model replays the
# transistor run's decisions before the window and runs free from its first counted cycle,
# so both enter the window from the same decision history.
source [file join $root scripts model.tcl]
lassign [model::measure [file join $folder blocks]] parameters blocks
dict set parameters NOISE_SIGMA 0.0
set differences {}
foreach {name input} $inputs {
    set model_folder [file join $folder model_$name]
    model::build $model_folder $parameters
    set replay [file join $model_folder replay.txt]
    set channel [open $replay w]
    puts $channel [join [lrange $bits($name) 0 [expr {$skip - 1}]] \n]
    close $channel
    set modelled [dict get [model::run $model_folder dc +dc=$input +cycles=$cycles +replay=$replay] bits]
    if {[llength $modelled] != $cycles} { error "the model wrote [llength $modelled] decisions" }
    if {[lrange $modelled 0 [expr {$skip - 1}]] ne [lrange $bits($name) 0 [expr {$skip - 1}]]} {
        error "the model did not replay the first $skip decisions at $input FS"
    }
    set common($name) [bitstream::common_length $bits($name) $modelled]
    set ones($name) [expr {[bitstream::ones $bits($name) $skip $count] - [bitstream::ones $modelled $skip $count]}]
    lappend differences [expr {abs([bitstream::mean $bits($name) $skip $count]
                                   - [bitstream::mean $modelled $skip $count]) * 100.0}]
}

# FIGURES
puts [format "error_neg_pct_fs = %.4f" $error(neg)]
puts [format "error_zero_pct_fs = %.4f" $error(zero)]
puts [format "error_pos_pct_fs = %.4f" $error(pos)]
puts [format "idd_ua = %.3f" $idd]
foreach {source name current} $reference_currents {
    puts [format "i_%s_%s_ua = %.4f" $source $name $current]
}
puts "wrong_decisions = $wrong"
puts [format "comparator_offset_mv = %.2f" [tcl::mathfunc::max {*}$offsets]]
puts [format "p2_delay_min_ns = %.2f" [expr {[tcl::mathfunc::min {*}$delays] * 1e9}]]
puts [format "p2_delay_max_ns = %.2f" [expr {[tcl::mathfunc::max {*}$delays] * 1e9}]]
puts [format "x1_peak_v = %.4f" $x1_peak]
puts [format "x2_peak_v = %.4f" $x2_peak]
foreach {name input} $inputs {
    puts "parted_after_$name = $common($name)"
    puts "ones_difference_$name = $ones($name)"
}
puts [format "diff_pct_fs = %.4f" [bitstream::worst $differences]]
