#!/usr/bin/env tclsh

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts bitstream.tcl]
source [file join $root scripts spectrum.tcl]
source [file join $root scripts cpu_sample.tcl]

set passed 0
set failed 0
set misses {}

proc check {name script expected {tolerance 1e-9}} {
    global passed failed misses
    if {[catch {uplevel #0 $script} result]} {
        set ok [expr {$expected eq "error"}]
    } elseif {$expected eq "error"} {
        set ok 0
    } else {
        set ok [expr {abs($result - $expected) <= $tolerance}]
    }
    if {$ok} {
        incr passed
    } else {
        incr failed
        lappend misses $name
        puts "FAIL $name: got $result, expected $expected"
    }
}

# BITSTREAM MEAN
# 32 ones to skip, then 256 decisions with 160 ones: mean +0.25
set bits [concat [lrepeat 32 1] [lrepeat 160 1] [lrepeat 96 0]]
check mean_quarter {bitstream::mean $::bits 32 256} 0.25
check error_at_quarter {bitstream::error_pct_fs $::bits 0.25} 0.0
check error_sign {bitstream::error_pct_fs $::bits -0.25} 50.0
check error_half_scale {bitstream::error_pct_fs $::bits 0.125} 12.5
check skip_counts {bitstream::mean [concat [lrepeat 32 0] [lrepeat 256 1]] 32 256} 1.0
check too_short {bitstream::mean [lrepeat 100 1] 32 256} error
check garbled_input {bitstream::error_pct_fs $::bits half} error

check ones_window {bitstream::ones $::bits 32 256} 160
check ones_skip {bitstream::ones [concat [lrepeat 32 1] [lrepeat 256 0]] 32 256} 0
check ones_too_short {bitstream::ones [lrepeat 100 1] 32 256} error

# BITSTREAMS PARTING
check common_whole {bitstream::common_length {1 0 1 1} {1 0 1 1}} 4
check common_parted {bitstream::common_length {1 0 1 1 0} {1 0 0 1 0}} 2
check common_first {bitstream::common_length {0 1} {1 1}} 0
check common_lengths {bitstream::common_length {1 0 1} {1 0}} error

# WORST OF SEVERAL
check worst_first_larger {bitstream::worst {1.5 0.2}} 1.5
check worst_second_larger {bitstream::worst {0.2 1.5}} 1.5
check worst_empty {bitstream::worst {}} error

# FILE INPUT
set case [file join $root tests cases garbled_bits.txt]
check garbled_file {bitstream::read_bits $::case} error
check missing_file {bitstream::read_bits /nonexistent/bits.txt} error
set case [file join $root tests cases ramp_bits.txt]
check file_mean {bitstream::mean [bitstream::read_bits $::case] 0 8} 0.5

# SPECTRUM
# Tone at bin 77, an in-band spur 40 dB down at bin 100 and a third harmonic 60 dB down
proc tones {length parts} {
    set samples {}
    for {set n 0} {$n < $length} {incr n} {
        set value 0.0
        foreach {amplitude bin} $parts {
            set value [expr {$value + $amplitude * sin(2.0 * acos(-1) * $bin * $n / $length)}]
        }
        lappend samples $value
    }
    return $samples
}
set bins [spectrum::power [tones 1024 {1.0 77 0.01 100}]]
check sndr_known {dict get [spectrum::figures $::bins 77 3 256] sndr_db} 40.0 0.01
set bins [spectrum::power [tones 1024 {1.0 77 0.01 100 0.001 231}]]
check snr_excludes_harmonic {dict get [spectrum::figures $::bins 77 3 256] snr_db} 40.0 0.01
check hd3_known {dict get [spectrum::figures $::bins 77 3 256] hd3_dbc} -60.0 0.01
check spur_out_of_band {dict get [spectrum::figures [spectrum::power [tones 1024 {1.0 77 0.01 100 0.5 300}]] 77 3 256] sndr_db} 40.0 0.01
check odd_length {spectrum::power [lrepeat 1000 0.0]} error
check silent_input {spectrum::figures [spectrum::power [lrepeat 1024 0.0]] 77 3 256} error

# LOOP MEASUREMENTS
source [file join $root scripts loop.tcl]
set loop::vdd 1.8
check wrong_none {lindex [loop::wrong_decisions {{-0.1 0} {-0.002 0} {0.004 0} {0.006 1} {0.2 1}}] 0} 0
check offset_none_needed {lindex [loop::wrong_decisions {{-0.1 0} {-0.002 0} {0.004 0} {0.006 1} {0.2 1}}] 1} 0.0
check offset_found {lindex [loop::wrong_decisions {{-0.1 0} {0.008 0} {0.012 0} {0.02 1} {0.2 1}}] 1} 0.007
check offset_found_reversed {lindex [loop::wrong_decisions {{0.2 1} {0.02 1} {0.012 0} {0.008 0} {-0.1 0}}] 1} 0.007
check offset_negative {lindex [loop::wrong_decisions {{-0.2 0} {-0.02 0} {-0.012 1} {-0.008 1} {0.1 1}}] 1} -0.007
check wrong_outlier {lindex [loop::wrong_decisions {{-0.1 0} {-0.05 1} {0.0 0} {0.1 1}}] 0} 1
check wrong_beyond_bound {lindex [loop::wrong_decisions {{-0.1 0} {0.05 0} {0.2 1}}] 0} 1
check wrong_flipped_bits {lindex [loop::wrong_decisions {{-0.1 1} {-0.05 1} {0.05 0} {0.1 0}}] 0} 4
set case [file join $root tests cases dout_four_decisions.txt]
check dout_ones {tcl::mathop::+ {*}[loop::bits $::case 4]} 3
check dout_first {lindex [loop::bits $::case 4] 0} 1
check dout_count {loop::bits $::case 5} error
check dout_off_grid {loop::bits [file join $::root tests cases dout_off_grid.txt] 4} error

# FINGER MERGE
source [file join $root scripts merge_fingers.tcl]
set fingers {
    {.subckt cell A B C VSS}
    {X0 A B C VSS sky130_fd_pr__nfet_01v8 ad=0.2 pd=2 as=0.1 ps=1 w=1 l=0.5}
    {X1 C B A VSS sky130_fd_pr__nfet_01v8 ad=0.3 pd=3 as=0.4 ps=4 w=1 l=0.5}
    {X2 A C B VSS sky130_fd_pr__nfet_01v8 ad=0.2 pd=2 as=0.2 ps=2 w=1 l=0.5}
    {C0 A VSS 1f}
    {.ends}
}
set merged [merge_fingers $fingers]
check merge_count {llength $::merged} 5
check merge_multiplier {regexp {^X0 .* mult=2 m=2$} [lindex $::merged 1]} 1
check merge_drain_area {regexp {^X0 A B C VSS \S+ ad=0.3 } [lindex $::merged 1]} 1
check merge_source_area {regexp { pd=3 as=0.2 ps=2 } [lindex $::merged 1]} 1
check merge_other_nets {regexp {^X2 A C B VSS .* l=0.5$} [lindex $::merged 2]} 1
check merge_keeps_capacitor {string equal [lindex $::merged 3] {C0 A VSS 1f}} 1
check merge_garbled {merge_fingers {{X0 A B C VSS sky130_fd_pr__nfet_01v8 w=1 l=half ad=1 as=1 pd=1 ps=1}}} error
check merge_missing_area {merge_fingers {{X0 A B C VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5}}} error

# MODEL MEASUREMENTS
source [file join $root scripts model.tcl]
check ktc_known {int_params::ktc_sample 300.0 2e-12 8e-12 0.25} 8.283894e-9 1e-14
check ktc_garbled {int_params::ktc_sample 300.0 2p 8e-12 0.25} error
check clip_known {model::clip 0.5 1.3 0.9} 0.8
check clip_low_side {model::clip 0.6 1.3 0.9} 0.6
check clip_high_side {model::clip 0.5 1.2 0.9} 0.6
check clip_outside {model::clip 0.95 1.3 0.9} error
check clip_garbled {model::clip 0.5 {} 0.9} error
set case [file join $root tests cases x2_offset_run.txt]
check x2_offset_known {int_params::x2_offset $::case} 0.0065 1e-9
check x2_offset_swapped {int_params::x2_offset [file join $::root tests cases x2_offset_swapped.txt]} error
check x2_offset_garbled {int_params::x2_offset [file join $::root tests cases x2_offset_garbled.txt]} error
check x2_offset_missing {int_params::x2_offset /nonexistent/integrator2.log} error
set text "ib1_ua = 1.025\nib2_ua = 0.5125\nvcm_v = 0.9001\nibias_v = 0.65"
check bias_ib1 {dict get [ota_params::bias_figures $::text deck.log 1.8] ib1_ua} 1.025
check bias_vcm {dict get [ota_params::bias_figures $::text deck.log 1.8] vcm_v} 0.9001
check bias_missing {ota_params::bias_figures "ib1_ua = 1.025\nvcm_v = 0.9\nibias_v = 0.65" deck.log 1.8} error
check bias_dead {ota_params::bias_figures "ib1_ua = 0\nib2_ua = 0.5\nvcm_v = 0.9\nibias_v = 0.65" deck.log 1.8} error
check bias_false_state {ota_params::bias_figures "ib1_ua = 1.35\nib2_ua = 0.67\nvcm_v = 0.9\nibias_v = -0.63" deck.log 1.8} error

# REPLAYED DECISIONS
# A run at +0.1 FS gives ones and zeros mixed, so a run of six of each comes only from the file.
set model_folder [file join $root build tests model]
model::build $model_folder {FULL_SCALE 0.6 A1 0.25 G 6e-4 A2 0.5 B2 0.125}
set replayed [bitstream::read_bits [file join $root tests cases replay_decisions.txt]]
set run {model::run $::model_folder replay +dc=0.1 +cycles=64 +replay=[file join $::root tests cases replay_decisions.txt]}
check replay_first_bits {expr {[lrange [dict get [eval $::run] bits] 0 15] eq $::replayed}} 1
check replay_free_after {expr {[lsort -unique [lrange [dict get [eval $::run] bits] 16 end]] eq {0 1}}} 1
check replay_garbled {model::run $::model_folder garbled +cycles=64 +replay=[file join $::root tests cases garbled_bits.txt]} error
check replay_missing {model::run $::model_folder missing +cycles=64 +replay=/nonexistent/decisions.txt} error

# CPU SAMPLE
set cpu_root /work/ci/mudsig
set cpu_used [dict create 11.5 [list $cpu_root/build/signoff/mudsig/spec/agree/tt 3000] \
    12.9 [list $cpu_root/build/signoff/mudsig/spec/agree/tt/blocks 600] \
    13.2 [list $cpu_root/build/signoff/mudsig/spec/agree/ss_cold 4500] \
    14.4 [list $cpu_root/build/netlist 120]]
check cpu_key_bench {expr {[cpu_sample::key $::cpu_root/build/signoff/ota/spec/ota1_ac/ff_hot $::cpu_root] eq {ota ota1_ac ff_hot}}} 1
check cpu_key_other {expr {[cpu_sample::key $::cpu_root/build/netlist $::cpu_root] eq {build/netlist - -}}} 1
check cpu_sum_subfolder {dict get [cpu_sample::sums $::cpu_used $::cpu_root] {mudsig agree tt}} 36.0
check cpu_sum_other_corner {dict get [cpu_sample::sums $::cpu_used $::cpu_root] {mudsig agree ss_cold}} 45.0
check cpu_total {scan [lindex [cpu_sample::table [cpu_sample::sums $::cpu_used $::cpu_root]] end] "| all | | | %f |"} 1.37 0.01
set cpu_swapped [dict create 13.2 [dict get $cpu_used 13.2] 11.5 [dict get $cpu_used 11.5] 14.4 [dict get $cpu_used 14.4] 12.9 [dict get $cpu_used 12.9]]
check cpu_order {expr {[cpu_sample::table [cpu_sample::sums $::cpu_swapped $::cpu_root]] eq [cpu_sample::table [cpu_sample::sums $::cpu_used $::cpu_root]]}} 1
check cpu_missing_process {cpu_sample::stat 0} error
check cpu_not_running {cpu_sample::main [list 0 $::root [file join $::root build tests cpu.md]]} error
# A child that spends exactly 3 s of CPU in a folder of its own must be found with 2.5 to 3.3 s.
set cpu_folder [file join $root build tests cpu_busy]
file mkdir $cpu_folder
set cpu_script [file join $cpu_folder busy.tcl]
set channel [open $cpu_script w]
puts $channel {source [lindex $argv 0]; while {[lindex [cpu_sample::stat [pid]] 0] < 300} {for {set i 0} {$i < 100000} {incr i} {}}}
close $channel
set cpu_child [exec sh -c "cd '$cpu_folder' && exec tclsh busy.tcl '[file join $root scripts cpu_sample.tcl]'" &]
set cpu_table [file join $root build tests cpu_busy.md]
exec tclsh [file join $root scripts cpu_sample.tcl] $cpu_child $cpu_folder $cpu_table
set channel [open $cpu_table]
set cpu_text [read $channel]
close $channel
check cpu_busy_child {expr {60 * [lindex [regexp -inline {\| all \| \| \| ([0-9.]+) \|} $::cpu_text] 1]}} 2.9 0.4
# BENCH TIMES
# A run folder with known times: agree takes 900 s and 960 s, one of them ending in a subfolder.
source [file join $root scripts bench_times.tcl]
set times_folder [file join $root build tests bench_times]
proc times_run {folder command start end {inner ""}} {
    file mkdir $folder
    foreach {name time} [list $command $start run.log $end] {
        close [open [file join $folder $name] w]
        file mtime [file join $folder $name] $time
    }
    if {$inner ne ""} {
        file mkdir [file join $folder blocks]
        close [open [file join $folder blocks last.log] w]
        file mtime [file join $folder blocks last.log] $inner
    }
}
file delete -force $times_folder
times_run [file join $times_folder good spec agree tt] command.log.cmd 1000000 1000900
times_run [file join $times_folder good spec agree ff_hot] command.log.cmd 1000000 1000060 1000960
times_run [file join $times_folder good spec ota1_ac tt] run.log.cmd 1000000 1000005
set good_rows [bench_times::runs [file join $times_folder good]]
check times_rows {llength $::good_rows} 3
check times_order {string equal [lindex $::good_rows 0 1] ff_hot} 1
check times_inner {lindex $::good_rows 0 2} 960
check times_deck {lindex $::good_rows 2 2} 5
check times_sum {dict get [bench_times::totals $::good_rows] agree} 1860
check times_table {regexp {\nall +sum +1865$} [bench_times::table $::good_rows]} 1
times_run [file join $times_folder empty spec agree tt] command.log.cmd 1000000 1000900
file mkdir [file join $times_folder empty spec agree ff_hot]
check times_empty_corner {bench_times::runs [file join $times_folder empty]} error
times_run [file join $times_folder no_start spec agree tt] command.log 1000000 1000900
check times_no_command_file {bench_times::runs [file join $times_folder no_start]} error
file mkdir [file join $times_folder no_corner spec agree]
check times_no_corner {bench_times::runs [file join $times_folder no_corner]} error
file mkdir [file join $times_folder no_bench spec]
check times_no_bench {bench_times::runs [file join $times_folder no_bench]} error
check times_missing {bench_times::runs [file join $times_folder missing]} error

# RAW FILES
# Three points of time, v(a) and i(v1) as ngspice writes them, then the same with faults
proc raw_file {path header points values} {
    set channel [open $path wb]
    puts -nonewline $channel "Title: raw test\nDate: today\nPlotname: Transient Analysis\n$header"
    puts -nonewline $channel "No. Points: $points\nVariables:\n\t0\ttime\ttime\n\t1\tv(a)\tvoltage\n\t2\ti(v1)\tcurrent\nBinary:\n"
    puts -nonewline $channel [binary format d* $values]
    close $channel
    return $path
}
set raw_folder [file join $root build tests raw]
file mkdir $raw_folder
set raw_header "Flags: real\nNo. Variables: 3\n"
set raw_values {0.0 0.0 1e-6 1e-6 1.0 2e-6 3e-6 1.0 3e-6}
set raw_good [raw_file [file join $raw_folder good.raw] $raw_header 3 $raw_values]
check raw_points {dict get [loop::read_raw $::raw_good] points} 3
check raw_value {lindex [dict get [loop::read_raw $::raw_good] values] 7} 1.0
check raw_names {expr {[dict get [loop::read_raw $::raw_good] names] eq {time v(a) i(v1)}}} 1
check raw_truncated {loop::read_raw [raw_file [file join $::raw_folder cut.raw] $::raw_header 3 [lrange $::raw_values 0 7]]} error
check raw_unfinished {loop::read_raw [raw_file [file join $::raw_folder running.raw] $::raw_header 0 $::raw_values]} error
check raw_running_time {loop::raw_time [raw_file [file join $::raw_folder running.raw] $::raw_header 0 [lrange $::raw_values 0 7]]} 1e-6
check raw_count_garbled {loop::read_raw [raw_file [file join $::raw_folder count.raw] "Flags: real\nNo. Variables: three\n" 3 $::raw_values]} error
check raw_count_wrong {loop::read_raw [raw_file [file join $::raw_folder width.raw] "Flags: real\nNo. Variables: 4\n" 3 $::raw_values]} error
check raw_no_flags {loop::read_raw [raw_file [file join $::raw_folder flags.raw] "No. Variables: 3\n" 3 $::raw_values]} error
check raw_complex {loop::read_raw [raw_file [file join $::raw_folder complex.raw] "Flags: complex\nNo. Variables: 3\n" 3 $::raw_values]} error
check raw_time_backwards {loop::read_raw [raw_file [file join $::raw_folder back.raw] $::raw_header 3 {0.0 0.0 1e-6 2e-6 1.0 2e-6 1e-6 1.0 3e-6}]} error
check raw_not_a_number {loop::read_raw [raw_file [file join $::raw_folder nan.raw] $::raw_header 3 {0.0 0.0 1e-6 1e-6 NaN 2e-6 3e-6 1.0 3e-6}]} error
set channel [open [file join $raw_folder text.raw] w]
puts $channel "Title: raw test\nNo. Variables: 3\nNo. Points: 3\nValues:\n 0 0.0"
close $channel
check raw_ascii {loop::read_raw [file join $::raw_folder text.raw]} error
check raw_missing {loop::read_raw /nonexistent/run.raw} error

# Averages as meas avg takes them: only the points inside the window, no interpolation at its ends
set raw_steps [dict create names {time i(vdd)} points 4 values {0.0 0.0 1.0 1.0 2.0 1.0 3.0 5.0}]
check average_whole {loop::raw_average $::raw_steps i(vdd) 0 3} 1.5
check average_inside {loop::raw_average $::raw_steps i(vdd) 0.5 2.5} 1.0
check average_one_point {loop::raw_average $::raw_steps i(vdd) 0.5 1.5} error
check average_no_vector {loop::raw_average $::raw_steps i(vrefp) 0 3} error

# STREAMED RESULTS
# One decision: DOUT high throughout, sampled at the eight multiples of the period up to the stop
set stream_folder [file join $root build tests stream]
file mkdir $stream_folder
set stream_names {time v(dout) v(clk) v(xdut.p2) v(xdut.p1) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) i(vdd) i(vrefp) i(vrefn) i(vinp)}
set stream_options [dict create input 0 cycles 1 test 0 tpol {0 1} timing "" idd_window ""]
proc stream_raw {path stop} {
    set points {}
    set values {}
    foreach time [list 0.0 [expr {$stop / 3}] [expr {2 * $stop / 3}] $stop] {
        lappend values $time 1.8 1.8 0.0 0.0 0.95 0.85 0.9 0.9 -1.7e-5 -1e-6 1e-6 0.0
    }
    set channel [open $path wb]
    puts -nonewline $channel "Title: stream test\nPlotname: Transient Analysis\nFlags: real\nNo. Variables: 13\nNo. Points: 4\nVariables:\n"
    set index 0
    foreach name $::stream_names { puts -nonewline $channel "\t$index\t$name\tvoltage\n"; incr index }
    puts -nonewline $channel "Binary:\n[binary format d* $values]"
    close $channel
}
set stream_stop [format %.9g [loop::stop_time $stream_options]]
stream_raw [file join $stream_folder whole.raw] $stream_stop
loop::stream_results $stream_folder whole $stream_options
check stream_bits {expr {[loop::bits [file join $::stream_folder whole.dout] 1] eq {1}}} 1
set channel [open [file join $stream_folder whole.wave]]
set stream_wave [split [string trim [read $channel]] \n]
close $channel
check stream_wave_rows {llength $::stream_wave} 5
check stream_wave_x1 {lindex $::stream_wave 1 3} 0.1 1e-12
stream_raw [file join $stream_folder early.raw] [expr {$stream_stop / 2}]
check stream_ended_early {loop::stream_results $::stream_folder early $::stream_options} error

# A deck whose transient stops short of the cycles asked for, and one that ngspice refuses
loop::prepare $stream_folder
set channel [open [file join $stream_folder short.sp] w]
puts $channel "short run\n.control\nset num_threads=1\n.endc\nv1 a 0 pulse(0 1 0 1n 1n 1u 3.90625u)\nr1 a b 1k\nc1 b 0 1n\n.save v(b)\n.tran 100n 20u 0 100n\n.end"
close $channel
set stream_long [dict create input 0 cycles 12 test 0 tpol {0 1} timing "" idd_window ""]
check stream_short_run {loop::run_streamed $::stream_folder [file join $::stream_folder short.sp] $::stream_long 4} error
set channel [open [file join $stream_folder refused.sp] w]
puts $channel "refused run\n.include /nonexistent/cells.spice\n.tran 1n 10n\n.end"
close $channel
check stream_refused {loop::run_streamed $::stream_folder [file join $::stream_folder refused.sp] $::stream_long 4} error

# TOOL CHECK
# The check runs in a child with a changed environment: PATH holding links to all but one tool,
# or PDK_ROOT unset or pointing nowhere. It must name what is missing in one line and fail.
proc tool_check {target changes} {
    global env root
    set saved {}
    foreach {name value} $changes {
        lappend saved $name [expr {[info exists env($name)] ? [list $env($name)] : ""}]
        if {$value eq ""} { unset -nocomplain env($name) } else { set env($name) $value }
    }
    set failed [catch {exec [info nameofexecutable] [file join $root scripts check_tools.tcl] $target 2>@1} output options]
    foreach {name value} $saved {
        if {$value eq ""} { unset -nocomplain env($name) } else { set env($name) [lindex $value 0] }
    }
    set status 0
    if {$failed} {
        if {[lindex [dict get $options -errorcode] 0] ne "CHILDSTATUS"} { error $output }
        set status [lindex [dict get $options -errorcode] 2]
        regsub {\n?child process exited abnormally$} $output "" output
    }
    return [list $status [split [string trim $output] \n]]
}
proc tool_folder {name tools} {
    set folder [file join $::root build tests $name]
    file delete -force $folder
    file mkdir $folder
    foreach tool $tools {
        set path [auto_execok $tool]
        if {$path eq ""} { error "$tool is not on PATH" }
        file link -symbolic [file join $folder $tool] $path
    }
    return $folder
}
set tools_loop [tool_folder tools_loop {xschem magic netgen signoff}]
set tools_test [tool_folder tools_test {xschem ngspice magic netgen signoff iverilog vvp yosys openroad}]
check tools_present {expr {[tool_check loop {}] eq {0 {}}}} 1
check tools_present_test {expr {[tool_check test {}] eq {0 {}}}} 1
check tools_no_ngspice {expr {[tool_check loop [list PATH $::tools_loop]] eq {1 {{make loop cannot start, missing: ngspice (not on PATH)}}}}} 1
check tools_no_klayout {expr {[tool_check test [list PATH $::tools_test]] eq {1 {{make test cannot start, missing: klayout (not on PATH)}}}}} 1
check tools_pdk_nowhere {expr {[tool_check loop {PDK_ROOT /nonexistent/pdk}] eq {1 {{make loop cannot start, missing: PDK_ROOT (/nonexistent/pdk does not exist)}}}}} 1
check tools_pdk_unset {expr {[tool_check test {PDK_ROOT {}}] eq {1 {{make test cannot start, missing: PDK_ROOT (not set)}}}}} 1
check tools_no_kit {expr {[lindex [tool_check loop [list PDK_ROOT $::tools_loop]] 1] eq [list "make loop cannot start, missing: the sky130A kit (no [file join $::tools_loop sky130A])"]}} 1
check tools_flow_unset {expr {[tool_check test {FLOW_HOME {}}] eq {1 {{make test cannot start, missing: FLOW_HOME (not set, the OpenROAD flow scripts)}}}}} 1
check tools_unknown_target {lindex [tool_check deploy {}] 0} 2

puts "tests: $passed passed, $failed failed"
exit [expr {$failed > 0}]
