# Bitstream figures of the modulator output

namespace eval bitstream {}

# Read one decision a line (0 or 1), any other text is an error
proc bitstream::read_bits {path} {
    set channel [open $path r]
    set bits {}
    set number 0
    while {[gets $channel line] >= 0} {
        incr number
        set line [string trim $line]
        if {$line eq ""} continue
        if {$line ne "0" && $line ne "1"} {
            close $channel
            error "$path line $number: not a decision: $line"
        }
        lappend bits $line
    }
    close $channel
    return $bits
}

# Mean of the +-1 stream over count decisions after skip
proc bitstream::mean {bits skip count} {
    if {[llength $bits] < $skip + $count} {
        error "bitstream has [llength $bits] decisions, needs [expr {$skip + $count}]"
    }
    set sum 0
    foreach bit [lrange $bits $skip [expr {$skip + $count - 1}]] {
        incr sum [expr {2 * $bit - 1}]
    }
    return [expr {double($sum) / $count}]
}

# Ones among count decisions after skip
proc bitstream::ones {bits skip count} {
    if {[llength $bits] < $skip + $count} {
        error "bitstream has [llength $bits] decisions, needs [expr {$skip + $count}]"
    }
    return [tcl::mathop::+ 0 {*}[lrange $bits $skip [expr {$skip + $count - 1}]]]
}

# Decisions two bitstreams of one length share before they first part
proc bitstream::common_length {first second} {
    if {[llength $first] != [llength $second]} {
        error "bitstreams of [llength $first] and [llength $second] decisions"
    }
    set index 0
    foreach a $first b $second {
        if {$a != $b} break
        incr index
    }
    return $index
}

# Full-scale error in %FS, as a magnitude
proc bitstream::error_pct_fs {bits input_fs {skip 32} {count 256}} {
    if {![string is double -strict $input_fs]} {
        error "input is not a number: $input_fs"
    }
    return [expr {abs([mean $bits $skip $count] - $input_fs) * 100.0}]
}

# Worst of several errors
proc bitstream::worst {errors} {
    if {[llength $errors] == 0} {
        error "no errors to compare"
    }
    set result [lindex $errors 0]
    foreach value $errors {
        if {$value > $result} { set result $value }
    }
    return $result
}
