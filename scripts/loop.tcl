namespace eval loop {
    variable period 3.90625e-6    ;# 256 kHz
    variable reset_cycles 6       ;# covers the bias start-up at ss_cold
    variable ramp 2e-6
    variable max_step 50e-9       ;# longer steps let the comparator latch flip in P2
    variable x2_threshold 5e-3    ;# decisions this close to the comparator offset are not judged
    variable max_offset 25e-3     ;# a larger comparator offset counts as wrong decisions
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable saved "v(dout) v(clk) v(xdut.p2) v(xdut.p1) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) i(vdd) i(vrefp) i(vrefn) i(vinp)"
}

proc loop::setting {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set"
    }
    return $::env($name)
}

# Models, cells and supply of a command bench
proc loop::from_environment {} {
    variable header ".include [setting SIGNOFF_HEADER]"
    variable netlist [setting SIGNOFF_NETLIST]
    variable vdd [setting SIGNOFF_VDD]
}

# Outside signoff: the built netlists and the kit's continuous models at tt, as signoff uses them.
# Cells in drawn come from their extraction with the fingers merged, as the loop benches simulate them.
proc loop::typical {folder {drawn {}}} {
    variable root
    variable header
    variable netlist [file join $folder cells.spice]
    variable vdd 1.8
    set paths [lsort [glob -nocomplain [file join $root build netlist *.spice]]]
    if {![llength $paths]} { error "no netlists in [file join $root build netlist]: run make netlist" }
    set cells {}
    foreach path $paths { lappend cells [file rootname [file tail $path]] }
    foreach cell $drawn {
        if {$cell ni $cells} { error "drawn cell $cell has no netlist in [file join $root build netlist]" }
    }
    set channel [open $netlist w]
    foreach path $paths cell $cells {
        if {$cell in $drawn} {
            set path [file join $root build extracted merged $cell.spice]
            if {![file exists $path]} {
                close $channel
                error "$path is missing: run make layout"
            }
        }
        set source [open $path r]
        puts $channel [read $source]
        close $source
    }
    close $channel
    set models [file join $::env(PDK_ROOT) sky130A libs.tech combined]
    set lines {}
    foreach file {continuous/parameters_fet_tt.spice continuous/parameters_res_nom.spice
                  continuous/parameters_cap_nom.spice continuous/models_global.spice continuous/models_fet.spice
                  continuous/models_bjt.spice continuous/models_diodes.spice continuous/models_resistors.spice
                  continuous/models_capacitors.spice corners/tt.spice corners/tt/specialized_cells.spice
                  rescap/res_typical__cap_typical.spice rescap/res_typical__cap_typical__lin.spice} {
        lappend lines ".include [file join $models $file]"
    }
    foreach parameter {MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1} {
        lappend lines ".param $parameter"
    }
    lappend lines ".temp 27"
    set header [join $lines \n]
}

# Time of the sample that shows decision k (DOUT, middle of P1)
proc loop::sample_time {k} {
    variable period
    variable reset_cycles
    return [expr {($reset_cycles + 1 + $k) * $period}]
}

# Start of the clock cycle in which decision k is made
proc loop::cycle_start {k} {
    variable period
    variable reset_cycles
    return [expr {($reset_cycles + $k) * $period}]
}

# STEP MARKERS
# Corners 1 ns apart from 15.5 ns before P2's rise, then 0.25 ns apart from 3.5 ns before
# to 1.25 ns after it. Each source gives four corners, at its delay and three steps later.
# timing is the pair of P2's delay after CLK's fall and P1's delay after CLK's rise.
proc loop::marker_lines {timing} {
    variable period
    lassign $timing p2_delay p1_delay
    set rise [expr {$period / 4 + 1e-9 + $p2_delay}]
    set starts {}
    foreach offset {-15.5 -11.5 -7.5} { lappend starts $rise $offset 1.0 }
    foreach offset {-3.5 -2.5 -1.5 -0.5 0.5} { lappend starts $rise $offset 0.25 }

    # The comparator's SR latch holds D alone through P1's rise and P1D's, where D starts to
    # drive the reference switches, and a long gear step there once let it land in its other state.
    set rise [expr {3 * $period / 4 + 1e-9 + $p1_delay}]
    foreach {offset step} {-6 2.0 2 2.0 10 4.0} { lappend starts $rise $offset $step }

    set lines {}
    set index 0
    foreach {edge offset step} $starts {
        incr index
        set start [expr {$edge + $offset * 1e-9}]
        set step [expr {$step * 1e-9}]
        lappend lines [format "vmark%d mark%d 0 pulse(0 1 %.9g %.6g %.6g %.6g %.9g)" \
                           $index $index $start $step $step $step $period]
        lappend lines [format "rmark%d mark%d 0 1meg" $index $index]
    }
    return $lines
}

# Times within the cycle between which P2's rise and P1's rise are inside their markers
proc loop::marker_window {timing} {
    variable period
    lassign $timing p2_delay p1_delay
    set p2 [expr {$period / 4 + 1e-9 + $p2_delay}]
    set p1 [expr {3 * $period / 4 + 1e-9 + $p1_delay}]
    return [list [expr {$p2 - 3.5e-9}] [expr {$p2 + 1.25e-9}] [expr {$p1 - 3e-9}] [expr {$p1 + 3e-9}]]
}

# DECK
# options: input (FS), cycles, test (0 or 1), tpol (list of cycle and level pairs, from cycle 0),
# timing (P2's and P1's delays in seconds, or empty for no markers), idd_window (two decision indices, or empty),
# held (optional, 1 keeps RSTN low and makes cycles a count of periods)
proc loop::circuit {title options} {
    variable period
    variable reset_cycles
    variable ramp
    variable root
    variable header
    variable netlist
    variable vdd
    set input [dict get $options input]
    set cycles [dict get $options cycles]

    set lines [list $title]
    lappend lines $header ".include $netlist"
    foreach level {integrator1 integrator2 mudsig} {
        lappend lines ".include [file join $root spice $level.spice]"
    }
    # KLU factors this matrix in two thirds of the time Sparse takes. No .noise analysis is run here.
    # Gear integration because trapezoidal steps flipped the comparator latch in the hold part of P2.
    # Bypass skips devices whose terminals did not move, a quarter of the load time at rest.
    lappend lines ".options klu method=gear bypass=1"

    lappend lines "" "* SUPPLY AND REFERENCES"
    lappend lines "vdd vdd 0 pwl(0 0 $ramp $vdd)"
    lappend lines "vrefp refp_source 0 pwl(0 0 $ramp 1.2)" "rrefp refp_source vrefp 100" "crefp vrefp 0 1n"
    lappend lines "vrefn refn_source 0 pwl(0 0 $ramp 0.6)" "rrefn refn_source vrefn 100" "crefn vrefn 0 1n"

    lappend lines "" "* INPUT"
    lappend lines [format "vinp inp_source 0 pwl(0 0 %g %.9g)" $ramp [expr {0.9 + 0.3 * $input}]]
    lappend lines [format "vinn inn_source 0 pwl(0 0 %g %.9g)" $ramp [expr {0.9 - 0.3 * $input}]]
    lappend lines "rinp inp_source inp 1k" "rinn inn_source inn 1k"

    # CLK is high around every multiple of the period, where DOUT is sampled.
    lappend lines "" "* CLOCK AND CONTROLS"
    lappend lines [format "vclk clk_source 0 pulse(%s 0 %.9g 2n 2n %.9g %.9g)" \
                       $vdd [expr {$period / 4}] [expr {$period / 2 - 2e-9}] $period]
    lappend lines "rclk clk_source clk 50"
    set held [expr {[dict exists $options held] && [dict get $options held]}]
    if {$held} {
        lappend lines "vrstn rstn_source 0 0"
    } else {
        set release [expr {$reset_cycles * $period - 0.2e-6}]
        lappend lines [format "vrstn rstn_source 0 pwl(0 0 %.9g 0 %.9g %s)" $release [expr {$release + 2e-9}] $vdd]
    }
    lappend lines "rrstn rstn_source rstn 50"
    lappend lines "vtest test 0 [expr {[dict get $options test] ? $vdd : 0}]"
    set schedule [dict get $options tpol]
    set points {}
    foreach {cycle level} $schedule {
        set volts [expr {$level ? $vdd : 0}]
        if {$cycle == 0} {
            lappend points 0 $volts
        } else {
            # switched in the middle of P2, away from P1D
            set time [expr {[cycle_start $cycle] - $period / 2}]
            lappend points [format %.9g $time] [lindex $points end] \
                [format %.9g [expr {$time + 2e-9}]] $volts
        }
    }
    if {[llength $schedule] == 2} {
        lappend lines "vtpol tpol 0 [lindex $points 1]"
    } else {
        lappend lines "vtpol tpol 0 pwl($points)"
    }

    lappend lines "" "xdut vdd 0 inp inn vrefp vrefn clk rstn test tpol dout mudsig"
    lappend lines "cdout dout 0 20f"

    set timing [dict get $options timing]
    if {$timing ne ""} {
        lappend lines "" "* STEP MARKERS"
        lappend lines {*}[marker_lines $timing]
    }
    if {$held} {
        # Steps of 0.25 ns through the last two periods' P2 and P1 rises, wherever they fall at the corner
        lappend lines "" "* STEP MARKERS FOR THE DELAYS"
        set points {}
        set level 0
        foreach cycle [list [expr {$cycles - 2}] [expr {$cycles - 1}]] {
            foreach edge {0.25 0.75} {
                set clock_edge [expr {$cycle * $period + $edge * $period}]
                for {set step 60} {$step <= 420} {incr step} {
                    lappend points [format %.9g [expr {$clock_edge + $step * 0.25e-9}]] $level
                    set level [expr {1 - $level}]
                }
            }
        }
        lappend lines "vprobe probe 0 pwl(0 0 $points)" "rprobe probe 0 1meg"
    }

    return $lines
}

proc loop::stop_time {options} {
    variable period
    set cycles [dict get $options cycles]
    if {[dict exists $options held] && [dict get $options held]} {
        return [expr {($cycles + 0.125) * $period}]
    }
    return [expr {[sample_time [expr {$cycles - 1}]] + $period / 8}]
}

# Averages over whole cycles from CLK's fall, a breakpoint, since avg stops at the first point past its end
proc loop::averages {window} {
    variable period
    lassign $window first last
    set fall [expr {$period / 4}]
    set from [format %.9g [expr {[cycle_start $first] + $fall}]]
    set to [format %.9g [expr {[cycle_start [expr {$last + 1}]] + $fall}]]
    set result {}
    foreach {name source} {idd_average vdd vrefp_average vrefp vrefn_average vrefn vinp_average vinp} {
        lappend result $name "i($source)" $from $to
    }
    return $result
}

proc loop::deck {path title options} {
    variable period
    variable max_step
    variable saved
    set lines [circuit $title $options]
    set stop [stop_time $options]
    lappend lines "" ".control"
    lappend lines "set num_threads=1"
    lappend lines "save $saved"
    # tstep is the period, so linearize gives one sample a clock.
    lappend lines [format "tran %.9g %.9g 0 %.9g" $period $stop $max_step]
    set window [dict get $options idd_window]
    if {$window ne ""} {
        foreach {name vector from to} [averages $window] {
            lappend lines "meas tran $name avg $vector from=$from to=$to"
            lappend lines "echo \"$name = \$&$name\""
        }
    }
    lappend lines "set wr_singlescale" "set wr_vecnames"
    lappend lines "let x1 = v(xdut.x1p) - v(xdut.x1n)" "let x2 = v(xdut.x2p) - v(xdut.x2n)"
    lappend lines "wrdata [file rootname $path].wave v(clk) v(xdut.p2) x1 x2 v(dout) v(xdut.p1)"
    lappend lines "linearize v(dout)"
    lappend lines "wrdata [file rootname $path].dout v(dout)"
    lappend lines ".endc" ".end"

    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

# RUNS
# ngspice reads .spiceinit from its working folder.
proc loop::prepare {folder} {
    file mkdir $folder
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\nset norefvalue\nset numdgt=10"
    close $channel
}

# Runs the decks side by side, one ngspice each, and waits for all of them
proc loop::run {folder decks} {
    set here [pwd]
    cd $folder
    set pipes {}
    foreach deck $decks {
        set log [file rootname $deck].log
        lappend pipes $deck [open "|ngspice -b [file tail $deck] >& [file tail $log]" w]
    }
    set failures {}
    foreach {deck pipe} $pipes {
        if {[catch {close $pipe} message]} {
            lappend failures "[file tail $deck]: $message"
        }
    }
    cd $here
    if {[llength $failures]} {
        error "ngspice failed: [join $failures {; }]"
    }
}

# STREAMED RUN
# The circuit and transient of loop::deck with .tran and .save in the netlist. ngspice in batch
# mode then writes the raw file as it goes, which a control section's tran would hold until the end.
proc loop::stream_deck {path title options} {
    variable period
    variable max_step
    variable saved
    set lines [circuit $title $options]
    lappend lines "" ".control" "set num_threads=1" ".endc"
    lappend lines ".save $saved"
    lappend lines [format ".tran %.9g %.9g 0 %.9g" $period [stop_time $options] $max_step]
    lappend lines ".end"
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

# Header of an ngspice binary raw file: names, points (0 while the run goes on) and data offset
proc loop::raw_header {path} {
    set channel [open $path rb]
    set text [read $channel 65536]
    close $channel
    set end [string first "Binary:\n" $text]
    if {$end < 0} { error "$path: no Binary: line" }
    set fields {}
    set names {}
    set listing 0
    foreach line [split [string range $text 0 [expr {$end - 2}]] \n] {
        if {$listing} {
            if {[llength $line] != 3 || [lindex $line 0] ne [llength $names]} {
                error "$path: garbled variable line: $line"
            }
            lappend names [lindex $line 1]
        } elseif {$line eq "Variables:"} {
            set listing 1
        } elseif {[regexp {^([A-Za-z. ]+):\s*(.*?)\s*$} $line -> key value]} {
            dict set fields $key $value
        } elseif {[string trim $line] ne ""} {
            error "$path: garbled header line: $line"
        }
    }
    foreach key {Plotname Flags {No. Variables} {No. Points}} {
        if {![dict exists $fields $key]} { error "$path: no $key line" }
    }
    if {[dict get $fields Flags] ne "real"} { error "$path: flags [dict get $fields Flags], not real" }
    set width [dict get $fields {No. Variables}]
    set points [dict get $fields {No. Points}]
    if {![string is digit -strict $width] || ![string is digit -strict $points]} {
        error "$path: garbled counts: $width variables, $points points"
    }
    if {$width != [llength $names] || [lindex $names 0] ne "time"} {
        error "$path: $width variables announced, names $names"
    }
    return [dict create names $names points $points offset [expr {$end + 8}]]
}

# Time of the last whole point in a raw file that ngspice is still writing, or empty
proc loop::raw_time {path} {
    if {[catch {raw_header $path} header]} { return "" }
    set width [llength [dict get $header names]]
    set whole [expr {([file size $path] - [dict get $header offset]) / (8 * $width)}]
    if {$whole < 1} { return "" }
    set channel [open $path rb]
    seek $channel [expr {[dict get $header offset] + ($whole - 1) * 8 * $width}]
    set bytes [read $channel 8]
    close $channel
    if {[binary scan $bytes d time] != 1} { return "" }
    return $time
}

# A whole raw file: names, points and the values point by point, time first
proc loop::read_raw {path} {
    set header [raw_header $path]
    set names [dict get $header names]
    set points [dict get $header points]
    set width [llength $names]
    set channel [open $path rb]
    seek $channel [dict get $header offset]
    set data [read $channel]
    close $channel
    if {$points < 2} { error "$path: $points points" }
    set expected [expr {$points * $width * 8}]
    if {[string length $data] != $expected} {
        error "$path: [string length $data] bytes of data, not $expected for $points points of $width values"
    }
    binary scan $data d* values
    set previous 0.0
    for {set index 0} {$index < [llength $values]} {incr index $width} {
        set time [lindex $values $index]
        if {[catch {expr {$time >= $previous}} ordered] || !$ordered} {
            error "$path: time $time after $previous at point [expr {$index / $width}]"
        }
        set previous $time
    }
    foreach value $values {
        if {[catch {expr {abs($value) < 1e30}} finite] || !$finite} {
            error "$path: value $value in the data"
        }
    }
    return [dict create names $names points $points values $values]
}

proc loop::column {raw name} {
    set index [lsearch -exact [dict get $raw names] $name]
    if {$index < 0} { error "no $name in the raw file" }
    return $index
}

# Average as meas avg takes it: trapezoids over the points from FROM up to the last one not past TO
proc loop::raw_average {raw name from to} {
    set width [llength [dict get $raw names]]
    set column [column $raw $name]
    set sum 0.0
    set span 0.0
    set first 1
    set values [dict get $raw values]
    for {set index 0} {$index < [llength $values]} {incr index $width} {
        set time [lindex $values $index]
        set value [lindex $values [expr {$index + $column}]]
        if {$time < $from} continue
        if {$time > $to} break
        if {!$first} {
            set sum [expr {$sum + 0.5 * ($value + $previous) * ($time - $before)}]
            set span [expr {$span + $time - $before}]
        }
        set first 0
        set previous $value
        set before $time
    }
    if {$span <= 0.0} { error "no points between $from and $to s for $name" }
    return [expr {$sum / $span}]
}

# NAME.wave and NAME.dout as the control section of loop::deck writes them, DOUT taken by linear
# interpolation once a period as linearize does, and the averages of its idd_window
proc loop::stream_results {folder name options} {
    variable period
    set raw [read_raw [file join $folder $name.raw]]
    set values [dict get $raw values]
    set width [llength [dict get $raw names]]
    set stop [format %.9g [stop_time $options]]
    set last [lindex $values end-[expr {$width - 1}]]
    if {abs($last - $stop) > 1e-15} {
        error "$name.raw ends at $last s, not at $stop s: the run ended early"
    }

    set columns {}
    foreach vector {v(clk) v(xdut.p2) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(dout) v(xdut.p1)} {
        lappend columns [column $raw $vector]
    }
    lassign $columns clk p2 x1p x1n x2p x2n dout p1
    set channel [open [file join $folder $name.wave] w]
    foreach label {time v(clk) v(xdut.p2) x1 x2 v(dout) v(xdut.p1)} {
        puts -nonewline $channel [format " %-17s" $label]
    }
    puts $channel ""
    for {set index 0} {$index < [llength $values]} {incr index $width} {
        set row [lrange $values $index [expr {$index + $width - 1}]]
        puts $channel [format "% .10e % .10e % .10e % .10e % .10e % .10e % .10e " [lindex $row 0] \
                           [lindex $row $clk] [lindex $row $p2] \
                           [expr {[lindex $row $x1p] - [lindex $row $x1n]}] \
                           [expr {[lindex $row $x2p] - [lindex $row $x2n]}] \
                           [lindex $row $dout] [lindex $row $p1]]
    }
    close $channel

    set step [format %.9g $period]
    set rows [expr {int($stop / $step + 1.5)}]
    set channel [open [file join $folder $name.dout] w]
    puts $channel [format " %-17s %-17s" time v(dout)]
    set index 0
    for {set row 0} {$row < $rows} {incr row} {
        set time [expr {$row * $step}]
        while {[lindex $values [expr {$index + $width}]] ne "" && [lindex $values [expr {$index + $width}]] < $time} {
            incr index $width
        }
        set t0 [lindex $values $index]
        set y0 [lindex $values [expr {$index + $dout}]]
        if {[lindex $values [expr {$index + $width}]] eq ""} {
            set level $y0
        } else {
            set level [between $t0 $y0 [lindex $values [expr {$index + $width}]] \
                           [lindex $values [expr {$index + $width + $dout}]] $time]
        }
        puts $channel [format "% .10e % .10e " $time $level]
    }
    close $channel

    set averages {}
    set window [dict get $options idd_window]
    if {$window ne ""} {
        foreach {figure vector from to} [averages $window] {
            dict set averages $figure [raw_average $raw $vector $from $to]
        }
    }
    return $averages
}

# Runs a streamed deck in its folder, and prints a line each time another report cycles after
# reset are done, as the time of the raw file's last point shows
proc loop::run_streamed {folder deck options report} {
    variable period
    variable reset_cycles
    variable state
    set cycles [dict get $options cycles]
    set name [file rootname [file tail $deck]]
    set raw [file join $folder $name.raw]
    file delete $raw
    set here [pwd]
    cd $folder
    set failed [catch {open "|ngspice -b -r $name.raw [file tail $deck] 2>@1" r} pipe]
    cd $here
    if {$failed} { error "ngspice did not start: $pipe" }
    set log [open [file join $folder $name.log] w]
    fconfigure $pipe -blocking 0 -translation binary
    fconfigure $log -translation binary
    set state running
    fileevent $pipe readable [list loop::copy_output $pipe $log]

    set started [clock milliseconds]
    set next $report
    while {1} {
        set timer [after 2000 [list set [namespace current]::state $state]]
        vwait [namespace current]::state
        after cancel $timer
        set time [raw_time $raw]
        if {$time ne ""} {
            set done [expr {int(floor($time / $period + 1e-9)) - $reset_cycles}]
            while {$next <= $cycles && $done >= $next} {
                puts [format "cycle %d of %d, %.1f min" $next $cycles \
                          [expr {([clock milliseconds] - $started) / 60000.0}]]
                flush stdout
                incr next $report
            }
        }
        if {$state eq "done"} break
    }

    fconfigure $pipe -blocking 1
    set failed [catch {close $pipe} message]
    close $log
    if {$failed} {
        error "ngspice failed on [file tail $deck] ($message), see [file join $folder $name.log]"
    }
    if {$next <= $cycles} {
        error "ngspice stopped before cycle $next of $cycles, see [file join $folder $name.log]"
    }
}

proc loop::copy_output {pipe log} {
    puts -nonewline $log [read $pipe]
    if {[eof $pipe]} {
        fileevent $pipe readable {}
        set [namespace current]::state done
    }
}

# CONFIGURATION
# Tables of one array kind ([[cell]], [[spec]]) in a TOML file, each a dict of its plain keys
proc loop::toml_tables {path kind} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set tables {}
    set inside 0
    foreach line [split $text \n] {
        set line [string trim [regsub {\s+#.*$|^#.*$} $line ""]]
        if {$line eq ""} continue
        if {[regexp {^\[\[?([^]]+)\]\]?$} $line -> section]} {
            if {$inside} { lappend tables $table }
            set inside [expr {$section eq $kind}]
            set table {}
        } elseif {$inside && [regexp {^(\w+)\s*=\s*(.+)$} $line -> key value]} {
            if {[regexp {^"([^"]*)"$} $value -> text]} { set value $text }
            dict set table $key $value
        }
    }
    if {$inside} { lappend tables $table }
    return $tables
}

# Cells that the loop benches simulate from their merged extraction, by the models configuration
proc loop::drawn_cells {config} {
    set drawn {}
    foreach table [toml_tables $config cell] {
        if {![dict exists $table extracted]} continue
        set cell [dict get $table name]
        if {[dict get $table extracted] ne "build/extracted/merged/{cell}.spice"} {
            error "$config: $cell is extracted to [dict get $table extracted], not to the merged netlist"
        }
        lappend drawn $cell
    }
    if {![llength $drawn]} { error "$config: no drawn cell" }
    return $drawn
}

# A row's limit from a configuration or a limits file
proc loop::limit {path row bound} {
    foreach table [toml_tables $path spec] {
        if {[dict exists $table name] && [dict get $table name] eq $row} {
            if {![dict exists $table $bound] || ![string is double -strict [dict get $table $bound]]} {
                error "$path: row $row has no $bound"
            }
            return [dict get $table $bound]
        }
    }
    error "$path: no row $row"
}

# Named figure echoed by a deck
proc loop::log_value {log name} {
    set channel [open $log r]
    set text [read $channel]
    close $channel
    if {![regexp -line "^$name = (\\S+)\\s*$" $text -> value] || ![string is double -strict $value]} {
        error "$log: no $name"
    }
    return $value
}

# DOUT sampled once a clock: exactly one row at each multiple of the period
proc loop::bits {path cycles} {
    variable period
    variable reset_cycles
    variable vdd
    set channel [open $path r]
    gets $channel
    set levels {}
    set row 0
    while {[gets $channel line] >= 0} {
        if {[string trim $line] eq ""} continue
        if {[llength $line] != 2} { error "$path: not a time and a level: $line" }
        lassign $line time volts
        if {![string is double -strict $time] || ![string is double -strict $volts]} {
            error "$path: garbled row: $line"
        }
        if {abs($time - $row * $period) > 1e-12} {
            error "$path: row $row at $time s, not at a multiple of the period"
        }
        lappend levels $volts
        incr row
    }
    close $channel
    set needed [expr {$reset_cycles + 1 + $cycles}]
    if {$row != $needed} {
        error "$path: $row samples, expected $needed"
    }
    set bits {}
    foreach volts [lrange $levels [expr {$reset_cycles + 1}] end] {
        if {$volts > 0.8 * $vdd} {
            lappend bits 1
        } elseif {$volts < 0.2 * $vdd} {
            lappend bits 0
        } else {
            error "$path: DOUT at $volts V in the middle of P1"
        }
    }
    return $bits
}

# Linear interpolation between two rows
proc loop::between {t0 y0 t1 y1 time} {
    if {$t1 == $t0} { return $y1 }
    return [expr {$y0 + ($y1 - $y0) * ($time - $t0) / ($t1 - $t0)}]
}

# P2 rises with x2 and P2's delay after CLK's fall, P1 rises with P1's delay after CLK's rise,
# and the state peaks in a window.
# Returns a dict: rises (time x2 delay triples), p1_rises (time delay pairs), x1_peak, x2_peak.
proc loop::waveform {path window_start window_end} {
    variable vdd
    set half [expr {$vdd / 2.0}]
    set channel [open $path r]
    set names [gets $channel]
    if {[llength $names] != 7} { error "$path: unexpected columns: $names" }
    set rises {}
    set p1_rises {}
    set clk_fall ""
    set clk_rise ""
    set x1_peak 0.0
    set x2_peak 0.0
    set previous ""
    while {[gets $channel line] >= 0} {
        if {[llength $line] != 7} continue
        lassign $line time clk p2 x1 x2 dout p1
        if {$time >= $window_start && $time <= $window_end} {
            if {abs($x1) > $x1_peak} { set x1_peak [expr {abs($x1)}] }
            if {abs($x2) > $x2_peak} { set x2_peak [expr {abs($x2)}] }
        }
        if {$previous ne ""} {
            lassign $previous t0 clk0 p20 x10 x20 p10
            if {$clk0 >= $half && $clk < $half} {
                set clk_fall [expr {$t0 + ($time - $t0) * ($clk0 - $half) / ($clk0 - $clk)}]
            }
            if {$clk0 < $half && $clk >= $half} {
                set clk_rise [expr {$t0 + ($time - $t0) * ($half - $clk0) / ($clk - $clk0)}]
            }
            if {$p20 < $half && $p2 >= $half && $clk_fall ne ""} {
                set rise [expr {$t0 + ($time - $t0) * ($half - $p20) / ($p2 - $p20)}]
                lappend rises [list $rise [between $t0 $x20 $time $x2 $rise] [expr {$rise - $clk_fall}]]
            }
            if {$p10 < $half && $p1 >= $half && $clk_rise ne ""} {
                set rise [expr {$t0 + ($time - $t0) * ($half - $p10) / ($p1 - $p10)}]
                lappend p1_rises [list $rise [expr {$rise - $clk_rise}]]
            }
        }
        set previous [list $time $clk $p2 $x1 $x2 $p1]
    }
    close $channel
    if {$previous eq ""} { error "$path: no waveform" }
    return [dict create rises $rises p1_rises $p1_rises x1_peak $x1_peak x2_peak $x2_peak]
}

# Decisions on the wrong side of a comparator threshold within max_offset, where x2 is more
# than x2_threshold from it, counted at the threshold that leaves fewest (the one nearest zero
# among equals). A fitted threshold taken from the middle of a wide band of equally good ones
# judged decisions against a threshold that the data did not support.
proc loop::wrong_decisions {decisions} {
    variable max_offset
    variable x2_threshold
    set candidates [list 0.0 [expr {-$max_offset}] $max_offset]
    foreach pair $decisions {
        set x2 [lindex $pair 0]
        foreach candidate [list $x2 [expr {$x2 - $x2_threshold}] [expr {$x2 + $x2_threshold}]] {
            if {abs($candidate) <= $max_offset} { lappend candidates $candidate }
        }
    }
    set best ""
    foreach threshold [lsort -real -unique $candidates] {
        set wrong 0
        foreach pair $decisions {
            lassign $pair x2 bit
            if {abs($x2 - $threshold) > $x2_threshold && $bit != ($x2 > $threshold)} { incr wrong }
        }
        if {$best eq "" || $wrong < [lindex $best 0]
            || ($wrong == [lindex $best 0] && abs($threshold) < abs([lindex $best 1]))} {
            set best [list $wrong $threshold]
        }
    }
    return $best
}

# Decisions against the sign of x2 at P2's rise, less the comparator offset, P2's delays,
# and marker coverage of P2's and P1's rises
proc loop::judge {waveform bits timing} {
    variable period
    variable reset_cycles
    set delays {}
    set decisions {}
    set cycles [llength $bits]
    if {$timing ne ""} {
        lassign [marker_window $timing] early late p1_early p1_late
    }
    foreach rise [dict get $waveform rises] {
        lassign $rise time x2 delay
        set k [expr {int(floor($time / $period)) - $reset_cycles}]
        if {$k < 0 || $k >= $cycles} continue
        lappend decisions [list $x2 [lindex $bits $k]]
        lappend delays $delay
        if {$timing ne ""} {
            set position [expr {$time - [cycle_start $k]}]
            if {$position < $early || $position > $late} {
                error [format "P2 rises %.2f ns after CLK's fall in cycle %d, outside the step markers" \
                           [expr {$delay * 1e9}] $k]
            }
        }
    }
    if {[llength $decisions] != $cycles} {
        error "found [llength $decisions] P2 rises for $cycles decisions"
    }
    if {$timing ne ""} {
        set covered 0
        foreach rise [dict get $waveform p1_rises] {
            lassign $rise time delay
            set k [expr {int(floor($time / $period)) - $reset_cycles}]
            if {$k < 0 || $k >= $cycles} continue
            set position [expr {$time - [cycle_start $k]}]
            if {$position < $p1_early || $position > $p1_late} {
                error [format "P1 rises %.2f ns after CLK's rise in cycle %d, outside the step markers" \
                           [expr {$delay * 1e9}] $k]
            }
            incr covered
        }
        if {$covered < $cycles - 1} {
            error "found $covered P1 rises for $cycles decisions"
        }
    }
    lassign [wrong_decisions $decisions] wrong offset
    set sorted [lsort -real $delays]
    return [dict create wrong $wrong offset $offset delay_min [lindex $sorted 0] delay_max [lindex $sorted end]]
}

# P2's delay after CLK's fall and P1's after CLK's rise, from a short run of the whole loop held in reset
proc loop::phase_delays {folder} {
    set deck [file join $folder delay.sp]
    deck $deck "MUDSIG phase delays" [dict create input 0 cycles 5 test 0 tpol {0 1} timing "" idd_window "" held 1]
    run $folder [list $deck]
    set waveform [waveform [file join $folder delay.wave] 0 0]
    set timing {}
    foreach {phase key column} {P2 rises 2 P1 p1_rises 1} {
        set rises [dict get $waveform $key]
        if {[llength $rises] < 3} { error "delay run: [llength $rises] $phase rises" }
        set before [lindex $rises end-1 $column]
        set delay [lindex $rises end $column]
        if {abs($delay - $before) > 0.25e-9} { error "delay run: ${phase}'s delay still moving" }
        lappend timing $delay
    }
    return $timing
}

# Bits, judged decisions and state peaks of one run, the peaks over count decisions after skip
proc loop::measure {folder name cycles skip count timing} {
    set bits [bits [file join $folder $name.dout] $cycles]
    set waveform [waveform [file join $folder $name.wave] \
                      [cycle_start $skip] [cycle_start [expr {$skip + $count}]]]
    set result [judge $waveform $bits $timing]
    dict set result bits $bits
    dict set result x1_peak [dict get $waveform x1_peak]
    dict set result x2_peak [dict get $waveform x2_peak]
    return $result
}
