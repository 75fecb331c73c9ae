#!/usr/bin/env tclsh

# Magic extracts every finger of a multi-finger MOS as its own instance, which nearly triples the
# OTA's device count and slows the whole-loop runs by 60%. Fingers with the same model, length,
# width and nets become one instance with mult and m, as the schematic writes them, and their
# junction areas and perimeters are averaged, so the total diffusion and every extracted capacitor
# stay as they were.
proc merge_fingers {lines} {
    set order {}
    set kept {}
    foreach line $lines {
        if {![regexp {^[Xx](\S+)\s+(.*)$} $line -> name rest] || [llength $rest] < 5
            || ![string match {sky130_fd_pr__[np]fet*} [lindex $rest 4]]} {
            lappend kept [list line $line]
            continue
        }
        lassign $rest drain gate source bulk model
        set values [dict create]
        foreach pair [lrange $rest 5 end] {
            if {![regexp {^(\w+)=(\S+)$} $pair -> key value] || ![string is double -strict $value]} {
                error "unexpected parameter '$pair' in: $line"
            }
            dict set values [string tolower $key] $value
        }
        foreach key {w l ad as pd ps} {
            if {![dict exists $values $key]} { error "no $key in: $line" }
        }
        if {[dict size $values] != 6} { error "parameters other than w, l, ad, as, pd, ps in: $line" }

        # drain and source in a fixed order, areas following them
        if {[string compare $drain $source] > 0} {
            lassign [list $source $drain] drain source
            lassign [list [dict get $values as] [dict get $values ad]] ad as
            lassign [list [dict get $values ps] [dict get $values pd]] pd ps
        } else {
            lassign [list [dict get $values ad] [dict get $values as]] ad as
            lassign [list [dict get $values pd] [dict get $values ps]] pd ps
        }
        set key [list $drain $gate $source $bulk $model [dict get $values w] [dict get $values l]]
        if {![dict exists $order $key]} {
            dict set order $key [list $name 0 0.0 0.0 0.0 0.0]
            lappend kept [list device $key]
        }
        lassign [dict get $order $key] first count sum_ad sum_as sum_pd sum_ps
        dict set order $key [list $first [incr count] [expr {$sum_ad + $ad}] [expr {$sum_as + $as}] \
                                 [expr {$sum_pd + $pd}] [expr {$sum_ps + $ps}]]
    }

    set output {}
    foreach item $kept {
        lassign $item kind value
        if {$kind eq "line"} {
            lappend output $value
            continue
        }
        lassign $value drain gate source bulk model w l
        lassign [dict get $order $value] first count sum_ad sum_as sum_pd sum_ps
        set line [format "X%s %s %s %s %s %s ad=%.6g pd=%.6g as=%.6g ps=%.6g w=%s l=%s" $first \
                      $drain $gate $source $bulk $model [expr {$sum_ad / $count}] [expr {$sum_pd / $count}] \
                      [expr {$sum_as / $count}] [expr {$sum_ps / $count}] $w $l]
        if {$count > 1} { append line " mult=$count m=$count" }
        lappend output $line
    }
    return $output
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: merge_fingers.tcl EXTRACTED OUTPUT"
        exit 2
    }
    lassign $argv input output
    set channel [open $input r]
    set lines [split [read $channel] \n]
    close $channel
    if {[lsearch -regexp $lines {^\+}] >= 0} { error "$input: continuation lines are not handled" }
    if {[lsearch -regexp $lines {^\.subckt }] < 0} { error "$input: no .subckt line" }
    set merged [merge_fingers $lines]
    set channel [open $output w]
    puts -nonewline $channel [join $merged \n]
    close $channel
}
