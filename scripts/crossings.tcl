set config crossings/mudsig.toml
set out build/crossings
set slots 3

# Each row's limits are judged by signoff. These plan targets have no row, so they are judged here.
set targets {
    ota_swing out_low_v      max 0.55
    ota_swing out_high_v     min 1.25
    ota_swing out_half_low_v  max 0.55
    ota_swing out_half_high_v min 1.25
    int1_step g              min 5e-4
    int1_step g              max 8e-4
}

# BENCHES AND CORNERS
# int1_step goes first, since it takes 5 to 8 minutes a corner.
# With --table, the table is made again from the runs' saved output, and nothing is run.
set benches {int1_step ota1_ac ota2_ac ota_swing clock_edges comparator_decide bias_start}
set run_benches 1
if {[lindex $argv 0] eq "--table"} {
    set run_benches 0
    set argv [lrange $argv 1 end]
}
if {[llength $argv] > 0} {
    set benches $argv
}

set file [open $config]
set text [read $file]
close $file
set corners {}
foreach {match name} [regexp -all -inline {\[\[corner\]\]\s*name\s*=\s*"([^"]+)"} $text] {
    lappend corners $name
}
if {[llength $corners] == 0} {
    puts stderr "no corner in $config"
    exit 1
}

# RUNS
# Runs of one bench share signoff's sim folder, so the corners of a bench run one after
# another, each with its own --out folder. Different benches run side by side.
foreach bench $benches {
    set queue($bench) $corners
}
set running {}
set finished 0

proc start_runs {} {
    global benches queue running slots config out
    foreach bench $benches {
        if {[llength $running] >= $slots} {
            return
        }
        if {[lsearch -exact $running $bench] >= 0 || [llength $queue($bench)] == 0} {
            continue
        }
        set corner [lindex $queue($bench) 0]
        set queue($bench) [lrange $queue($bench) 1 end]
        set folder $out/$bench/$corner
        file mkdir $folder
        set pipe [open "|signoff sim $config $bench --corner $corner -j 1 --out $folder 2>@1" r]
        fconfigure $pipe -blocking 0
        fileevent $pipe readable [list read_run $pipe $bench $corner]
        set ::log($bench,$corner) ""
        set ::begun($bench,$corner) [clock seconds]
        lappend running $bench
        puts "start $bench at $corner"
    }
}

proc read_run {pipe bench corner} {
    global running finished
    append ::log($bench,$corner) [read $pipe]
    if {![eof $pipe]} {
        return
    }
    fconfigure $pipe -blocking 1
    set ::ended($bench,$corner) [expr {[catch {close $pipe}] ? "exit non-zero" : "exit 0"}]
    set ::seconds($bench,$corner) [expr {[clock seconds] - $::begun($bench,$corner)}]
    set file [open $::out/$bench/$corner/sim.log w]
    puts -nonewline $file $::log($bench,$corner)
    close $file
    set index [lsearch -exact $running $bench]
    set running [lreplace $running $index $index]
    incr finished
    puts "done $bench at $corner in $::seconds($bench,$corner) s, $::ended($bench,$corner)"
    start_runs
    if {[llength $running] == 0} {
        set ::all_done 1
    }
}

if {$run_benches} {
    start_runs
    vwait all_done
}

# RESULTS
# signoff prints "BENCH CORNER: name=value, ..." with a range "low..high" for a name printed more
# than once, and one "row NAME, met|missed on the SOURCE: VALUE UNIT (LIMIT) at CORNER" line a row.
set failed_runs 0
set missed 0
set csv [open $out/figures.csv w]
puts $csv "configuration,bench,corner,figure,value,source"
set rows [open $out/rows.csv w]
puts $rows "configuration,bench,corner,row,value,limit,status,source"
foreach bench $benches {
    foreach corner $corners {
        set saved $out/$bench/$corner/sim.log
        if {![file exists $saved]} {
            incr failed_runs
            puts "FAILED $bench at $corner: not run"
            set figure($bench,$corner) {}
            continue
        }
        set file [open $saved]
        set text [read $file]
        close $file
        set source ""
        regexp -line {Not a sign-off\. (\S+) of} $text -> source
        set source [string tolower $source]
        set figures {}
        # A bench whose rows run at several supplies prints one line for each, "BENCH CORNER vdd=V: ...",
        # and its figures are named NAME@vdd=V.
        foreach {match at line} [regexp -all -line -inline "^$bench ${corner}(| \\S+): (.*)\$" $text] {
            set suffix [expr {$at eq "" ? "" : "@[string trim $at]"}]
            foreach pair [split $line ","] {
                if {[regexp {^\s*(\S+)=(\S+)\s*$} $pair -> name value]} {
                    lappend figures $name$suffix $value
                    puts $csv "$config,$bench,$corner,$name$suffix,$value,$source"
                }
            }
        }

        # signoff shortens a long line to "... and N more", so the rest come from ngspice's log.
        if {[regexp -line "^$bench $corner: .* and \\d+ more\$" $text]} {
            set run_log [open $out/$bench/$corner/spec/$bench/$corner/run.log]
            set printed [dict create]
            foreach line [split [read $run_log] \n] {
                if {[regexp {^(\w+)\s*=\s*([-+0-9.eE]+)\s*$} $line -> name value]} {
                    dict set printed $name $value
                }
            }
            close $run_log
            dict for {name value} $printed {
                if {![dict exists $figures $name]} {
                    lappend figures $name $value
                    puts $csv "$config,$bench,$corner,$name,$value,$source"
                }
            }
        }
        set figure($bench,$corner) $figures
        if {[llength $figures] == 0} {
            incr failed_runs
            puts "FAILED $bench at $corner: no figure, see $saved"
        }
        foreach {match name status where value limit} [regexp -all -line -inline \
                {^row (\S+), (met|missed) on the (\S+): (.*?) \((.*)\) at \S+$} $text] {
            puts $rows "$config,$bench,$corner,$name,$value,$limit,$status,$where"
            if {$status eq "missed"} {
                incr missed
                puts "MISSED $name at $corner: $value ($limit), $bench, $where"
            }
        }
    }
}
foreach {bench name bound limit} $targets {
    if {[lsearch -exact $benches $bench] < 0} {
        continue
    }
    foreach corner $corners {
        set values [dict create {*}$figure($bench,$corner)]
        set found [dict filter $values script {key value} {regexp "^${name}(@\\S+)?\$" $key}]
        if {[dict size $found] == 0} {
            incr missed
            puts "MISSED $name at $corner: not printed ($bound $limit), $bench"
            continue
        }
        dict for {key value} $found {
            set status met
            if {($bound eq "min" && $value < $limit) || ($bound eq "max" && $value > $limit)} {
                set status missed
                incr missed
                puts "MISSED $key at $corner: $value ($bound $limit), $bench"
            }
            puts $rows "$config,$bench,$corner,$bench.$key,$value,$bound $limit,$status,plan"
        }
    }
}
close $csv
close $rows

# TABLE
# One line a figure, one column a corner.
set table [open $out/table.md w]
puts $table "| Bench | Figure | [join $corners { | }] |"
puts $table "|---|---|[string repeat ---| [llength $corners]]"
foreach bench $benches {
    set names {}
    foreach corner $corners {
        foreach {name value} $figure($bench,$corner) {
            if {[lsearch -exact $names $name] < 0} {
                lappend names $name
            }
        }
    }
    foreach name $names {
        set cells {}
        foreach corner $corners {
            set values [dict create {*}$figure($bench,$corner)]
            lappend cells [expr {[dict exists $values $name] ? [dict get $values $name] : "-"}]
        }
        puts $table "| $bench | $name | [join $cells { | }] |"
    }
}
close $table

set file [open $out/table.md]
puts [read $file]
close $file
puts "$finished runs now, $failed_runs without figures, $missed rows or targets missed; $out/figures.csv, $out/rows.csv"
exit [expr {$failed_runs > 0}]
