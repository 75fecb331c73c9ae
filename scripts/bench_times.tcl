#!/usr/bin/env tclsh

namespace eval bench_times {}

# A run starts when signoff writes its command file and ends with the newest file below its folder,
# which for a command bench may sit in a subfolder of its own runs.
proc bench_times::start {folder} {
    foreach name {run.log.cmd command.log.cmd} {
        set path [file join $folder $name]
        if {[file isfile $path]} { return [file mtime $path] }
    }
    error "$folder: no run.log.cmd or command.log.cmd"
}

proc bench_times::end {folder} {
    set newest -1
    set pending [list $folder]
    while {[llength $pending] > 0} {
        set pending [lassign $pending current]
        foreach path [glob -nocomplain -directory $current *] {
            if {[file isdirectory $path]} {
                lappend pending $path
            } elseif {[file isfile $path]} {
                set newest [expr {max($newest, [file mtime $path])}]
            }
        }
    }
    if {$newest < 0} { error "$folder: no files" }
    return $newest
}

proc bench_times::seconds {folder} {
    if {![file isdirectory $folder]} { error "$folder: no such folder" }
    set first [start $folder]
    set last [end $folder]
    if {$last < $first} { error "$folder: newest file is older than the command file" }
    return [expr {$last - $first}]
}

# One row a bench and corner, as {bench corner seconds}
proc bench_times::runs {run_folder} {
    set spec [file join $run_folder spec]
    if {![file isdirectory $spec]} { error "$run_folder: no spec folder" }
    set rows {}
    foreach bench_folder [lsort -dictionary [glob -nocomplain -types d -directory $spec *]] {
        set corners [lsort -dictionary [glob -nocomplain -types d -directory $bench_folder *]]
        if {[llength $corners] == 0} { error "$bench_folder: no corner folders" }
        foreach corner_folder $corners {
            lappend rows [list [file tail $bench_folder] [file tail $corner_folder] [seconds $corner_folder]]
        }
    }
    if {[llength $rows] == 0} { error "$spec: no bench folders" }
    return $rows
}

proc bench_times::totals {rows} {
    set sums [dict create]
    foreach row $rows {
        lassign $row bench corner seconds
        dict incr sums $bench $seconds
    }
    return $sums
}

proc bench_times::table {rows} {
    set lines [list [format "%-20s %-22s %8s" bench corner seconds]]
    set sums [totals $rows]
    set previous ""
    foreach row $rows {
        lassign $row bench corner seconds
        if {$previous ne "" && $bench ne $previous} {
            lappend lines [format "%-20s %-22s %8d" $previous sum [dict get $sums $previous]]
        }
        lappend lines [format "%-20s %-22s %8d" $bench $corner $seconds]
        set previous $bench
    }
    lappend lines [format "%-20s %-22s %8d" $previous sum [dict get $sums $previous]]
    lappend lines [format "%-20s %-22s %8d" all sum [tcl::mathop::+ {*}[dict values $sums]]]
    return [join $lines \n]
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: bench_times.tcl build/signoff/NAME"
        exit 2
    }
    if {[catch {bench_times::table [bench_times::runs [lindex $argv 0]]} result]} {
        puts stderr "bench_times: $result"
        exit 1
    }
    puts $result
}
