#!/usr/bin/env tclsh
source [file join [file dirname [file dirname [file normalize [info script]]]] scripts ota_params.tcl]

if {[catch {ota_params::measure [loop::setting SIGNOFF_DIR]} parameters]} {
    puts stderr "ota_params: $parameters"
    exit 1
}
dict for {name value} $parameters {
    puts "$name = $value"
}
