# Bitstream error of a loop bench from DOUT sampled once a clock
set root [pwd]
source [file join $root scripts bitstream.tcl]

lassign $argv input_fs
set path [file join $env(SIGNOFF_DIR) dout.txt]
set channel [open $path r]
set bits {}
while {[gets $channel line] >= 0} {
    if {[llength $line] != 2} continue
    lassign $line time volts
    if {![string is double -strict $volts]} { error "$path: garbled sample: $line" }
    lappend bits [expr {$volts > $env(SIGNOFF_VDD) / 2.0 ? 1 : 0}]
}
close $channel

# the first sample is taken before reset is released
set bits [lrange $bits 2 end]
puts [format "error_pct_fs = %.4f" [bitstream::error_pct_fs $bits $input_fs]]
