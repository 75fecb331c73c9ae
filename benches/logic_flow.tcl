#!/usr/bin/env tclsh
set root [file dirname [file dirname [file normalize [info script]]]]

if {[info exists env(SIGNOFF_DIR)]} {
    set folder $env(SIGNOFF_DIR)
} else {
    set folder [file join $root build logic_flow]
}
file mkdir $folder
cd $folder

# Yosys's ABC hangs when TMPDIR is a long path.
set env(TMPDIR) /tmp
set make [list make -f [file join $env(FLOW_HOME) Makefile] \
    DESIGN_CONFIG=[file join $root flow config.mk] WORK_HOME=[file join $folder work] NUM_CORES=2]

proc fail {message} {
    puts stderr $message
    exit 1
}

# FLOW
if {[catch {exec {*}$make finish >flow.log 2>@1}]} {
    fail "the flow failed, see [file join $folder flow.log]"
}
if {[catch {exec {*}$make -s print-RESULTS_DIR print-LOG_DIR print-SDC_FILE print-SLOW_LIB_FILES print-FAST_LIB_FILES} printed]} {
    fail "the flow's variables could not be read: $printed"
}
foreach name {RESULTS_DIR LOG_DIR SDC_FILE SLOW_LIB_FILES FAST_LIB_FILES} {
    if {![regexp -line "^$name: (.+)$" $printed -> value]} { fail "no $name from the flow" }
    set env($name) [string trim $value]
}

# SLACK
set sta [file join $root flow slack.tcl]
if {[catch {exec openroad -no_init -exit -threads 1 $sta >sta.log 2>@1}]} {
    fail "timing failed, see [file join $folder sta.log]"
}
set file [open sta.log]
set log [read $file]
close $file
set figures {}
foreach name {setup_slack_ns hold_slack_ns} {
    if {![regexp -line "^$name = (-?\[0-9.\]+)$" $log -> value]} { fail "no $name in sta.log" }
    lappend figures $name $value
}

# ROUTE VIOLATIONS
set file [open [file join $env(LOG_DIR) 5_2_route.log]]
set log [read $file]
close $file
set counts [regexp -all -inline -line {DRT-0199\]\s+Number of violations = (\d+)} $log]
if {[llength $counts] == 0} { fail "no violation count in the detailed router's log" }
lappend figures route_violations [lindex $counts end]

foreach {name value} $figures {
    puts "$name = $value"
}
