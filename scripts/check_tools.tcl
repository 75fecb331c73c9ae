#!/usr/bin/env tclsh
set needs {
    loop {xschem magic netgen signoff ngspice}
    test {xschem ngspice magic netgen klayout signoff iverilog vvp yosys openroad}
}
set target [lindex $argv 0]
if {[llength $argv] != 1 || ![dict exists $needs $target]} {
    puts stderr "usage: check_tools.tcl [join [dict keys $needs] |]"
    exit 2
}
set missing {}

# KIT
if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
    lappend missing "PDK_ROOT (not set)"
} elseif {![file isdirectory $env(PDK_ROOT)]} {
    lappend missing "PDK_ROOT ($env(PDK_ROOT) does not exist)"
} elseif {![file isdirectory [file join $env(PDK_ROOT) sky130A]]} {
    lappend missing "the sky130A kit (no [file join $env(PDK_ROOT) sky130A])"
} else {
    foreach file {libs.tech/xschem/xschemrc libs.tech/magic/sky130A.magicrc
                  libs.tech/combined/continuous/models_fet.spice} {
        set path [file join $env(PDK_ROOT) sky130A $file]
        if {![file isfile $path]} { lappend missing "the kit's $file (no $path)" }
    }
}

# TOOLS
foreach tool [dict get $needs $target] {
    if {[auto_execok $tool] eq ""} { lappend missing "$tool (not on PATH)" }
}

# TESTS AND FLOW
if {$target eq "test"} {
    if {[catch {package require math::fourier}]} {
        lappend missing "tcllib (no package math::fourier in [info nameofexecutable])"
    }
    if {![info exists env(FLOW_HOME)] || $env(FLOW_HOME) eq ""} {
        lappend missing "FLOW_HOME (not set, the OpenROAD flow scripts)"
    } elseif {![file isfile [file join $env(FLOW_HOME) Makefile]]} {
        lappend missing "the OpenROAD flow scripts (no [file join $env(FLOW_HOME) Makefile])"
    }
}

if {[llength $missing]} {
    puts stderr "make $target cannot start, missing: [join $missing {, }]"
    exit 1
}
