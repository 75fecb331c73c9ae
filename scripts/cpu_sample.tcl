#!/usr/bin/env tclsh
namespace eval cpu_sample {
    # USER_HZ, the unit of /proc's CPU times on Linux
    variable hertz 100
}

# CPU ticks and start time of one process
# The command name may hold spaces, so fields are counted after its closing parenthesis.
proc cpu_sample::stat {pid} {
    set channel [open /proc/$pid/stat r]
    set text [read $channel]
    close $channel
    set fields [split [string trim [string range $text [expr {[string last ")" $text] + 2}] end]]]
    set user [lindex $fields 11]
    set system [lindex $fields 12]
    set start [lindex $fields 19]
    foreach value [list $user $system $start] {
        if {![string is wide -strict $value]} { error "/proc/$pid/stat: garbled: $text" }
    }
    return [list [expr {$user + $system}] $start]
}

# One pass over /proc: every process working under root, keyed by pid and start time
proc cpu_sample::sample {root used} {
    foreach entry [glob -nocomplain -directory /proc -tails {[0-9]*}] {
        if {[catch {file readlink /proc/$entry/cwd} folder]} continue
        if {$folder ne $root && [string first $root/ $folder] != 0} continue
        if {[catch {stat $entry} record]} continue
        lassign $record ticks start
        dict set used $entry.$start [list $folder $ticks]
    }
    return $used
}

# build/signoff/CONFIG/spec/BENCH/CORNER/... gives CONFIG BENCH CORNER; other folders stay whole
proc cpu_sample::key {folder root} {
    set relative [string trimleft [string range $folder [string length $root] end] /]
    set parts [file split $relative]
    if {[llength $parts] >= 6 && [lrange $parts 0 1] eq {build signoff} && [lindex $parts 3] eq "spec"} {
        return [list [lindex $parts 2] [lindex $parts 4] [lindex $parts 5]]
    }
    if {$relative eq ""} { return {. - -} }
    return [list $relative - -]
}

# CPU seconds summed by key
proc cpu_sample::sums {used root} {
    variable hertz
    set sums [dict create]
    dict for {process record} $used {
        lassign $record folder ticks
        set key [key $folder $root]
        dict set sums $key [expr {[expr {[dict exists $sums $key] ? [dict get $sums $key] : 0}] + $ticks / double($hertz)}]
    }
    return $sums
}

proc cpu_sample::table {sums} {
    set lines [list "| configuration or folder | bench | corner | CPU minutes |" "|---|---|---|---|"]
    set total 0.0
    foreach key [lsort [dict keys $sums]] {
        set seconds [dict get $sums $key]
        set total [expr {$total + $seconds}]
        lappend lines [format "| %s | %s | %s | %.2f |" {*}$key [expr {$seconds / 60.0}]]
    }
    lappend lines [format "| all | | | %.2f |" [expr {$total / 60.0}]]
    return $lines
}

# A zombie has ended but keeps its /proc entry until its parent reaps it.
proc cpu_sample::running {pid} {
    if {[catch {open /proc/$pid/stat r} channel]} { return 0 }
    set text [read $channel]
    close $channel
    return [expr {[string index [string trim [string range $text [expr {[string last ")" $text] + 1}] end]] 0] ne "Z"}]
}

# Samples four times a second while pid runs, so a process loses at most its last quarter second.
proc cpu_sample::main {argv} {
    if {[llength $argv] != 3} { error "usage: cpu_sample.tcl PID ROOT TABLE" }
    lassign $argv watched root out
    set root [file normalize $root]
    if {![running $watched]} { error "process $watched is not running" }
    if {![file isdirectory $root]} { error "no folder $root" }
    set used [dict create]
    while {[running $watched]} {
        set used [sample $root $used]
        after 250
    }
    if {[dict size $used] == 0} { error "no process ran under $root" }
    set channel [open $out w]
    puts $channel [join [table [sums $used $root]] \n]
    close $channel
}

if {[info exists argv0] && [file tail $argv0] eq "cpu_sample.tcl"} {
    cpu_sample::main $argv
}
