namespace eval model {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable full_scale 0.6
    variable period 3.90625e-6
    variable band_cycles 128          ;# fs / 2 over the 1 kHz band
}
source [file join $model::root scripts ota_params.tcl]
source [file join $model::root scripts int_params.tcl]
source [file join $model::root scripts bitstream.tcl]
source [file join $model::root scripts spectrum.tcl]

# Least-squares fit of 1/A(v) = c0 + c1 v + c2 v^2 to a table of {v gain} pairs
proc model::inverse_gain_fit {table} {
    if {[llength $table] < 5} { error "gain table has [llength $table] points" }
    for {set i 0} {$i < 3} {incr i} {
        set right($i) 0.0
        for {set j 0} {$j < 3} {incr j} { set normal($i,$j) 0.0 }
    }
    foreach pair $table {
        lassign $pair v gain
        if {$gain <= 0} { error "gain $gain at $v V" }
        set powers [list 1.0 $v [expr {$v * $v}]]
        for {set i 0} {$i < 3} {incr i} {
            set right($i) [expr {$right($i) + [lindex $powers $i] / $gain}]
            for {set j 0} {$j < 3} {incr j} {
                set normal($i,$j) [expr {$normal($i,$j) + [lindex $powers $i] * [lindex $powers $j]}]
            }
        }
    }

    # Gauss elimination on three unknowns
    for {set k 0} {$k < 3} {incr k} {
        for {set i [expr {$k + 1}]} {$i < 3} {incr i} {
            set factor [expr {$normal($i,$k) / $normal($k,$k)}]
            for {set j $k} {$j < 3} {incr j} {
                set normal($i,$j) [expr {$normal($i,$j) - $factor * $normal($k,$j)}]
            }
            set right($i) [expr {$right($i) - $factor * $right($k)}]
        }
    }
    set result {0 0 0}
    for {set i 2} {$i >= 0} {incr i -1} {
        set sum $right($i)
        for {set j [expr {$i + 1}]} {$j < 3} {incr j} {
            set sum [expr {$sum - $normal($i,$j) * [lindex $result $j]}]
        }
        lset result $i [expr {$sum / $normal($i,$i)}]
    }
    return $result
}

# Differential clip of a state from one side's output range about the common mode. Each side
# is VCM + x/2 or VCM - x/2, so both stay within low to high while |x| <= 2 min(high - VCM, VCM - low).
proc model::clip {low high vcm} {
    foreach value [list $low $high $vcm] {
        if {![string is double -strict $value]} { error "output range $low to $high V about $vcm V" }
    }
    if {$low >= $vcm || $high <= $vcm} { error "output range $low to $high V does not hold VCM $vcm V" }
    return [expr {2 * min($high - $vcm, $vcm - $low)}]
}

# Block runs at the corner, then the model's parameters
proc model::measure {folder} {
    variable full_scale
    file mkdir [file join $folder ota] [file join $folder integrators]
    set ota [ota_params::measure [file join $folder ota]]
    set integrators [int_params::measure [file join $folder integrators]]
    set blocks [dict merge $ota $integrators]

    set pi [expr {acos(-1)}]
    dict set parameters FULL_SCALE $full_scale
    dict set parameters A1 [dict get $blocks a1]
    dict set parameters G [dict get $blocks g]
    dict set parameters A2 [dict get $blocks a2]
    dict set parameters B2 [dict get $blocks b2]
    dict set parameters CIN1 [expr {[dict get $blocks ota1_cin_f] / [dict get $blocks ci1_f]}]
    dict set parameters CIN2 [expr {[dict get $blocks ota2_cin_f] / [dict get $blocks ci2_f]}]
    foreach stage {1 2} {
        lassign [inverse_gain_fit [dict get $blocks ota${stage}_gain_table]] c0 c1 c2
        dict set parameters INV_GAIN${stage}_0 $c0
        dict set parameters INV_GAIN${stage}_1 $c1
        dict set parameters INV_GAIN${stage}_2 $c2
        dict set parameters TAU$stage [expr {1.0 / (2 * $pi * [dict get $blocks ota${stage}_gbw_hz]
                                                   * [dict get $blocks ota${stage}_beta])}]
        dict set parameters SLEW$stage [dict get $blocks ota${stage}_slew_v_per_s]
    }
    dict set parameters OFFSET1 [expr {[dict get $blocks offset_fs] * $full_scale}]
    dict set parameters OFFSET2 [dict get $blocks x2_offset_v]
    dict set parameters COMPARATOR_OFFSET [dict get $blocks comparator_offset_v]
    set vcm [dict get $blocks vcm_v]
    dict set parameters X1_CLIP [clip [dict get $blocks out_low_v] [dict get $blocks out_high_v] $vcm]
    dict set parameters X2_CLIP [clip [dict get $blocks out_half_low_v] [dict get $blocks out_half_high_v] $vcm]
    dict set parameters NOISE_SIGMA [expr {sqrt([dict get $blocks ktc_sample_v2]
                                                + [dict get $blocks ota1_noise_sample_v2])}]
    return [list $parameters $blocks]
}

# Compiles the model with one set of parameters into folder
proc model::build {folder parameters} {
    variable root
    file mkdir $folder
    set lines {}
    dict for {name value} $parameters {
        lappend lines [format "    .%s(%s)" $name $value]
    }
    set channel [open [file join $folder model_parameters.svh] w]
    puts $channel [join $lines ",\n"]
    close $channel
    exec iverilog -g2012 -I $folder -o [file join $folder tb_model] \
        [file join $root model mudsig_model.sv] [file join $root model tb_model.sv]
}

# Runs a built model and returns its bits and peaks
proc model::run {folder name args} {
    set bits [file join $folder $name.txt]
    file delete $bits
    set log [exec vvp -n [file join $folder tb_model] +bits=$bits {*}$args 2>@1]
    set result [dict create bits [bitstream::read_bits $bits]]
    foreach figure {x1_peak_v x2_peak_v} {
        if {![regexp "$figure = (\\S+)" $log -> value]} { error "no $figure from the model run $name" }
        dict set result $figure $value
    }
    return $result
}

# SNDR figures of a tone run, 65536 cycles analysed after 512
proc model::tone_figures {bits} {
    if {[llength $bits] < 512 + 65536} { error "tone run has [llength $bits] decisions" }
    set samples {}
    foreach bit [lrange $bits 512 [expr {512 + 65535}]] {
        lappend samples [expr {2 * $bit - 1}]
    }
    return [spectrum::figures [spectrum::power $samples] 77 3 256]
}
