#!/usr/bin/env tclsh
set root [file dirname [file dirname [file normalize [info script]]]]

if {[info exists env(SIGNOFF_DIR)]} {
    set folder $env(SIGNOFF_DIR)
} else {
    set folder [file join $root build logic]
}
file mkdir $folder
cd $folder

set sources [list \
    [file join $root rtl test_logic.sv] \
    [file join $root model mudsig_model.sv] \
    [file join $root rtl tb_test_logic.sv]]

# COMPILE AND RUN
if {[catch {exec iverilog -g2012 -o tb_test_logic {*}$sources 2>@1} message]} {
    puts stderr "iverilog failed: $message"
    exit 1
}
set status [catch {exec vvp -n tb_test_logic >run.log 2>@1} message]
set file [open run.log]
set log [read $file]
close $file
if {$status} {
    puts stderr "vvp failed: $message"
    puts stderr $log
    exit 1
}

# FIGURES
set figures {}
foreach name {failures unknown_outputs} {
    if {![regexp -line "^$name = (\\d+)$" $log -> value]} {
        puts stderr "no $name in run.log"
        exit 1
    }
    lappend figures $name $value
}
foreach line [split $log \n] {
    if {[string match "FAIL*" $line]} { puts $line }
}
foreach {name value} $figures {
    puts "$name = $value"
}
