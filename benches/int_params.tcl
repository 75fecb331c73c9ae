#!/usr/bin/env tclsh
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts int_params.tcl]

if {[catch {int_params::measure [loop::setting SIGNOFF_DIR]} result]} {
    puts stderr "int_params: $result"
    exit 1
}
dict for {name value} $result {
    puts [format "%s = %.6g" $name $value]
}
