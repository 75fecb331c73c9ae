namespace eval int_params {
    variable period 3.90625e-6      ;# 256 kHz
    variable full_scale 0.6         ;# differential
    variable x2_step 0.5            ;# differential x2 in the resonator cycles
    variable boltzmann 1.380649e-23
    variable band 1000.0
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # Cycles after the reset cycle: input u in FS, decision v, x2 in steps of x2_step. The first cycle
    # leaves x1 at +a1/2 so that the next four swing about zero, where the OTA's finite gain
    # adds no drift. Their decisions cancel, and their x2 pattern cancels a linear drift of
    # the offset. The last cycle is the full-scale step of int1_step.
    variable cycles {
        {-0.5 -1  0}
        { 0    1  1}
        { 0   -1 -1}
        { 0    1 -1}
        { 0   -1  1}
        { 1   -1  0}
    }
}

if {[info procs ::ota_params::bias] eq ""} {
    source [file join $int_params::root scripts ota_params.tcl]
}

proc int_params::measure {folder} {
    variable full_scale
    loop::prepare $folder
    set header [loop::setting SIGNOFF_HEADER]
    set netlist [ota_params::netlist]
    set vdd [loop::setting SIGNOFF_VDD]
    set kelvin [expr {[loop::setting SIGNOFF_TEMP] + 273.15}]

    set capacitors [capacitor_arrays $netlist]
    set start [file join $folder start.sp]
    set integrator [file join $folder integrator1.sp]
    set comparator [file join $folder comparator.sp]
    set caps [file join $folder capacitors.sp]
    set start2 [file join $folder start2.sp]
    set second [file join $folder integrator2.sp]
    start_deck $start $header $netlist $vdd
    integrator2_start_deck $start2 $header $netlist $vdd
    comparator_deck $comparator $header $netlist
    capacitor_deck $caps $header $capacitors

    # The integrator's transient takes most of the time, so the other runs follow each other
    # beside it.
    set here [pwd]
    cd $folder
    set failures {}
    if {[catch {
        exec ngspice -b start.sp >& start.log
        set cmfb [loop::log_value start.log cmfb_v]
        if {$cmfb <= 0 || $cmfb >= $vdd} { error "start.log: the CMFB servo sits at a rail, $cmfb V" }
        integrator_deck $integrator $header $netlist $vdd $cmfb
        set pipe [open "|ngspice -b [file tail $integrator] >& integrator1.log" w]
        foreach deck [list $comparator $caps $start2] {
            set name [file rootname [file tail $deck]]
            if {[catch {exec ngspice -b [file tail $deck] >& $name.log} message]} {
                lappend failures "$name: $message"
            }
        }
        if {![llength $failures]} {
            foreach ota {1 2} {
                if {[catch {loop::log_value start2.log cmfb${ota}_v} level($ota)]} {
                    lappend failures $level($ota)
                } elseif {$level($ota) <= 0 || $level($ota) >= $vdd} {
                    lappend failures "start2.log: OTA$ota's CMFB servo sits at a rail, $level($ota) V"
                }
            }
        }
        if {![llength $failures]} {
            integrator2_deck $second $header $netlist $vdd $level(1) $level(2)
            if {[catch {exec ngspice -b [file tail $second] >& integrator2.log} message]} {
                lappend failures "integrator2: $message"
            }
        }
        if {[catch {close $pipe} message]} {
            lappend failures "integrator1: $message"
        }
    } message]} {
        lappend failures $message
    }
    cd $here
    if {[llength $failures]} {
        error "ngspice failed: [join $failures {; }]"
    }

    # BIAS AND RUN LOGS
    set log [file join $folder start.log]
    set result [ota_params::bias_figures [ota_params::check_log $log] $log $vdd]
    foreach name {integrator1 comparator capacitors integrator2} {
        ota_params::check_log [file join $folder $name.log]
    }
    set log [file join $folder start2.log]
    ota_params::bias_figures [ota_params::check_log $log] $log $vdd

    # FIRST INTEGRATOR
    set log [file join $folder integrator1.log]
    foreach name {a1 g offset_v} {
        dict set result $name [loop::log_value $log $name]
    }
    set a1 [dict get $result a1]
    if {$a1 <= 0} { error "integrator1 run: a1 = $a1" }
    dict set result offset_fs [expr {[dict get $result offset_v] / ($full_scale * $a1)}]
    dict unset result offset_v

    # CAPACITORS AND SECOND INTEGRATOR
    set log [file join $folder capacitors.log]
    foreach name [lsort [dict keys $capacitors]] {
        set value($name) [loop::log_value $log $name]
        if {$value($name) <= 0} { error "capacitor run: $name = $value($name)" }
    }
    foreach name {cs1 ci1 cs2x cs2r ci2 cr_in cr_shunt cr_out} {
        dict set result ${name}_f [expr {($value(${name}_p) + $value(${name}_n)) / 2}]
    }
    dict set result a2 [expr {[dict get $result cs2x_f] / [dict get $result ci2_f]}]
    dict set result b2 [expr {[dict get $result cs2r_f] / [dict get $result ci2_f]}]

    # SECOND INTEGRATOR'S OFFSET
    dict set result x2_offset_v [x2_offset [file join $folder integrator2.log]]

    # COMPARATOR
    set trip [loop::log_value [file join $folder comparator.log] trip_v]
    dict set result comparator_offset_v [expr {-$trip}]

    # KT/C
    variable period
    variable band
    set variance [ktc_sample $kelvin [dict get $result cs1_f] [dict get $result ci1_f] $a1]
    dict set result ktc_sample_v2 $variance
    dict set result ktc_inband_nv2 [expr {$variance * 2 * $band * $period * 1e9}]
    return $result
}

# Input-referred kT/C of one cycle, V^2 differential. Each side's Cs1 is frozen twice a cycle.
#   End of P1: Cs1 lies between the input switch and the summing node that the follower holds,
#   and keeps kT Cs1 of charge noise. The follower's own noise is OTA1's, counted with the OTA.
#   End of P2: Cs1 lies between the reference switch and the virtual ground, and the charge
#   that Ci1 keeps holds the reference switch's kT Cs1.
# Ci1 takes the difference of the two charges, so it holds 2 kT Cs1 a side, and the sides are
# uncorrelated: 4 kT Cs1 / Ci1^2 differential at x1, or 4 kT / Cs1 at the input through
# a1 = Cs1 / Ci1.
proc int_params::ktc_sample {kelvin cs1 ci1 a1} {
    variable boltzmann
    foreach value [list $kelvin $cs1 $ci1 $a1] {
        if {![string is double -strict $value] || $value <= 0} { error "kT/C from $kelvin K, $cs1 F, $ci1 F, a1 $a1" }
    }
    set events 2
    set at_x1 [expr {$events * 2 * $boltzmann * $kelvin * $cs1 / ($ci1 * $ci1)}]
    return [expr {$at_x1 / ($a1 * $a1)}]
}

# NETLIST
# Instances of one subcircuit as {name nodes model parameters}, continuation lines joined
proc int_params::instances {netlist cell} {
    set channel [open $netlist r]
    set text [read $channel]
    close $channel
    regsub -all {\n\+} $text " " text
    set inside 0
    set found 0
    set result {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {[llength $words] == 0} continue
        if {[lindex $words 0] eq ".subckt" && [lindex $words 1] eq $cell} {
            set inside 1
            set found 1
            continue
        }
        if {!$inside} continue
        if {[lindex $words 0] eq ".ends"} break
        if {![string match x* [lindex $words 0]]} continue
        set index [lsearch -glob $words sky130_fd_pr__*]
        if {$index < 2} continue
        lappend result [list [lindex $words 0] [lrange $words 1 $index-1] [lindex $words $index] \
                            [lrange $words $index+1 end]]
    }
    if {!$found} { error "$netlist has no subcircuit $cell" }
    return $result
}

proc int_params::mim_units {instances} {
    set result {}
    foreach instance $instances {
        lassign $instance name nodes model parameters
        if {$model ne "sky130_fd_pr__cap_mim_m3_1"} continue
        lassign $nodes first second
        if {$first eq $second} continue
        lappend result [list $first $second $parameters]
    }
    return $result
}

# Channel neighbours of a node through the MOS switches
proc int_params::switched_to {instances node} {
    set result {}
    foreach instance $instances {
        lassign $instance name nodes model
        if {![string match *fet* $model]} continue
        lassign $nodes drain gate source
        if {$drain eq $node} { lappend result $source }
        if {$source eq $node} { lappend result $drain }
    }
    return $result
}

# MIM units of each capacitor array and half (_p, _n), as a dict of name to a list of
# parameter strings
proc int_params::capacitor_arrays {netlist} {
    set arrays [dict create]

    # First integrator
    # A middle node of the resonator's T-network is the one with a unit to VSS.
    set units [mim_units [instances $netlist integrator1_sc]]
    set middles {}
    foreach unit $units {
        lassign $unit first second
        if {$second eq "vss"} { lappend middles $first }
        if {$first eq "vss"} { lappend middles $second }
    }
    if {[llength $middles] != 2} { error "integrator1_sc: [llength $middles] resonator middle nodes" }
    # INP's Cs1 and X2P's network end on AIN.
    foreach unit $units {
        lassign $unit first second parameters
        set pair [list $first $second]
        if {"vss" in $pair} {
            set middle [lindex [lsearch -inline -all -not $pair vss] 0]
            set kind cr_shunt
        } elseif {$first in $middles || $second in $middles} {
            set middle [expr {$first in $middles ? $first : $second}]
            set other [expr {$first in $middles ? $second : $first}]
            set kind [expr {$other in {aip ain} ? "cr_out" : "cr_in"}]
        } elseif {"ain" in $pair} {
            dict lappend arrays cs1_p $parameters
            continue
        } elseif {"aip" in $pair} {
            dict lappend arrays cs1_n $parameters
            continue
        } else {
            dict lappend ci1_pairs [lsort $pair] $parameters
            continue
        }
        dict lappend middle_units $middle [list $kind $parameters]
    }
    foreach middle [dict keys $middle_units] {
        set side [expr {"ain" in [middle_ends $units $middle] ? "p" : "n"}]
        foreach entry [dict get $middle_units $middle] {
            lassign $entry kind parameters
            dict lappend arrays ${kind}_$side $parameters
        }
    }
    if {![info exists ci1_pairs] || [dict size $ci1_pairs] != 2} {
        error "integrator1_sc: no two Ci1 arrays"
    }
    lassign [dict keys $ci1_pairs] first second
    dict set arrays ci1_p [dict get $ci1_pairs $first]
    dict set arrays ci1_n [dict get $ci1_pairs $second]

    # Second integrator
    # Cs2x and Cs2r share their right plate; the left plate's switch tells them apart.
    set instances [instances $netlist integrator2_sc]
    foreach unit [mim_units $instances] {
        lassign $unit first second parameters
        if {$first in {aop aon} || $second in {aop aon}} {
            dict lappend arrays [expr {"aop" in [list $first $second] ? "ci2_p" : "ci2_n"}] $parameters
            continue
        }
        set kind ""
        foreach plate [list $first $second] {
            set neighbours [switched_to $instances $plate]
            if {"x1p" in $neighbours || "x1n" in $neighbours} {
                set kind cs2x
            } elseif {"vrefp" in $neighbours || "vrefn" in $neighbours} {
                set kind cs2r
            } else {
                continue
            }
            set left $plate
            set right [expr {$plate eq $first ? $second : $first}]
            break
        }
        if {$kind eq ""} { error "integrator2_sc: capacitor $first-$second has no input switch" }
        lappend right_plates($right) [list $kind $left $parameters]
    }
    # The side of a right plate follows its Cs2x.
    foreach right [array names right_plates] {
        set side ""
        foreach entry $right_plates($right) {
            lassign $entry kind left
            if {$kind eq "cs2x"} {
                set side [expr {"x1p" in [switched_to $instances $left] ? "p" : "n"}]
            }
        }
        if {$side eq ""} { error "integrator2_sc: right plate $right has no Cs2x" }
        foreach entry $right_plates($right) {
            lassign $entry kind left parameters
            dict lappend arrays ${kind}_$side $parameters
        }
    }
    foreach name {cs1 ci1 cs2x cs2r ci2 cr_in cr_shunt cr_out} {
        foreach side {p n} {
            if {![dict exists $arrays ${name}_$side]} { error "no ${name}_$side capacitor in the netlist" }
        }
    }
    return $arrays
}

# Nodes that share a unit with a resonator middle node
proc int_params::middle_ends {units middle} {
    set result {}
    foreach unit $units {
        lassign $unit first second
        if {$first eq $middle} { lappend result $second }
        if {$second eq $middle} { lappend result $first }
    }
    return $result
}

# DECKS
# Step changes as a PWL with 2 ns edges: an initial level, then time and level pairs
proc int_params::steps {initial changes} {
    set points [list 0 $initial]
    set level $initial
    foreach {time next} $changes {
        lappend points [format %.9g [expr {$time - 1e-9}]] $level [format %.9g [expr {$time + 1e-9}]] $next
        set level $next
    }
    return "pwl($points)"
}

# The clock generator and the first integrator, as the loop joins them
proc int_params::clock_and_first_integrator {} {
    return [list \
        "xclock vdd 0 clk rstn test tpol d p1 p1b p2 p2b in1 in1b ra1 ra1b ra0 ra0b rb1 rb1b rb0 rb0b" \
        "+ int intb smp2 smp2b d2p d2pb d2n d2nb rst rstb clock_generator" \
        "xint1 vdd 0 inp inn vrefp vrefn vcm ib1 x1p x1n x2p x2n" \
        "+ p1 p1b p2 p2b in1 in1b ra1 ra1b ra0 ra0b rb1 rb1b rb0 rb0b int intb rst rstb integrator1"]
}

# The first integrator with the clock generator, the second integrator's switches and capacitors
# as load, and bench sources for u, D and x2
proc int_params::integrator_circuit {header netlist vdd} {
    variable period
    variable cycles
    variable x2_step
    variable root
    set half [expr {$period / 2}]

    # Cycle k runs P1 from k T and P2 from k T + T/2. u changes in the middle of the P2 before,
    # D and x2 in the middle of P1, where neither reaches Ci1.
    set u_changes {}
    set d_changes {}
    set x2p_changes {}
    set x2n_changes {}
    set k 1
    foreach cycle $cycles {
        lassign $cycle u v x2
        set p1_middle [expr {$k * $period + $half / 2}]
        lappend u_changes [expr {$p1_middle - $half}] $u
        lappend d_changes $p1_middle [expr {$v > 0 ? $vdd : 0}]
        lappend x2p_changes $p1_middle [expr {0.9 + $x2 * $x2_step / 2}]
        lappend x2n_changes $p1_middle [expr {0.9 - $x2 * $x2_step / 2}]
        incr k
    }
    set inp_changes {}
    set inn_changes {}
    foreach {time u} $u_changes {
        lappend inp_changes $time [expr {0.9 + 0.3 * $u}]
        lappend inn_changes $time [expr {0.9 - 0.3 * $u}]
    }

    set lines [list ".include $header" ".include $netlist"]
    lappend lines ".include [file join $root spice integrator1.spice]"
    lappend lines "" "* SUPPLY AND REFERENCES" "vdd vdd 0 $vdd"
    lappend lines "vrefp refp_src 0 1.2" "rrefp refp_src vrefp 100" "crefp vrefp 0 1n"
    lappend lines "vrefn refn_src 0 0.6" "rrefn refn_src vrefn 100" "crefn vrefn 0 1n"
    lappend lines {*}[ota_params::bias 1 ib1]

    lappend lines "" "* CLOCK, RESET AND DECISIONS"
    lappend lines [format "vclk clk_src 0 pulse(%s 0 %.9g 2n 2n %.9g %.9g)" \
                       $vdd [expr {$half - 1e-9}] [expr {$half - 2e-9}] $period]
    lappend lines "rclk clk_src clk 50"
    lappend lines "vrstn rstn_src 0 [steps 0 [list [expr {$period + $half / 4}] $vdd]]" "rrstn rstn_src rstn 50"
    lappend lines "vtest test 0 0" "vtpol tpol 0 0"
    lappend lines "vd d_src 0 [steps 0 $d_changes]" "rd d_src d 1k"

    lappend lines "" "* INPUT AND X2"
    lappend lines "vinp inp_src 0 [steps 0.9 $inp_changes]" "rinp inp_src inp 1k"
    lappend lines "vinn inn_src 0 [steps 0.9 $inn_changes]" "rinn inn_src inn 1k"
    lappend lines "vx2p x2p_src 0 [steps 0.9 $x2p_changes]" "rx2p x2p_src x2p 1k"
    lappend lines "vx2n x2n_src 0 [steps 0.9 $x2n_changes]" "rx2n x2n_src x2n 1k"
    lappend lines "vai2 ai2 0 0.9"

    lappend lines "" "* BLOCKS"
    lappend lines {*}[clock_and_first_integrator]
    lappend lines "xload x1p x1n vrefp vrefn vcm ai2 ai2 x2p x2n smp2 smp2b p2 p2b p1 p1b d2p d2pb d2n d2nb"
    lappend lines "+ rst rstb vdd 0 integrator2_sc"
    lappend lines "cwx1p x1p 0 20f" "cwx1n x1n 0 20f" "cwx2p x2p 0 10f" "cwx2n x2n 0 10f"
    return $lines
}

# OTA1's CMFB node has no DC path, so a plain operating point leaves its outputs near VDD and
# the SC CMFB then takes about ten cycles to bring them back. A servo through 1 TH finds the
# node's level here, and the transient starts from it. The servo is held within the rails,
# since unheld it let the operating point settle at ff_hot with IBIAS at -0.63 V.
proc int_params::start_deck {path header netlist vdd} {
    set lines [list "MUDSIG first integrator start"]
    lappend lines {*}[integrator_circuit $header $netlist $vdd]
    lappend lines "" "bservo servo 0 v=max(0, min(v(vdd), v(ib1)+(v(x1p)+v(x1n))/2-v(vcm)))" \
        "lservo servo xint1.xota.cmfb 1T"
    lappend lines "" ".control" "set num_threads=1" {*}[ota_params::bias_op ib1]
    lappend lines "let cmfb_v = -1e30" "let cmfb_v = v(xint1.xota.cmfb)"
    lappend lines "if cmfb_v gt -1e29" {  echo "cmfb_v = $&cmfb_v"} "end"
    lappend lines ".endc" ".end"
    write $path $lines
}

proc int_params::integrator_deck {path header netlist vdd cmfb} {
    variable period
    variable cycles
    set half [expr {$period / 2}]
    set count [llength $cycles]
    set stop [expr {($count + 1) * $period + $half / 2}]

    set lines [list "MUDSIG first integrator coefficients"]
    lappend lines {*}[integrator_circuit $header $netlist $vdd]
    lappend lines [format ".ic v(xint1.xota.cmfb)=%.6f" $cmfb]
    # Tighter truncation control instead of a small chgtol: g within 0.1% of a chgtol = 1e-18 run
    # in half the time.
    lappend lines ".options klu reltol=1e-4 trtol=1"

    lappend lines "" ".control" "set num_threads=1"
    lappend lines "save v(vdd) v(int) v(x2p) v(x2n) v(inp) v(inn) v(vrefp) v(vrefn)"
    lappend lines "+ v(xint1.xsc.cipl) v(xint1.xsc.cipr) v(xint1.xsc.cinl) v(xint1.xsc.cinr)"
    lappend lines [format "tran 1n %.9g 0 50n" $stop]
    lappend lines "set ok = 1"
    lappend lines "let tend = time\[length(time) - 1\]"
    lappend lines [format "if tend < %.9g" [expr {$stop * 0.999}]] "  set ok = 0" "end"
    lappend lines "let vmid = v(vdd)\[0\] / 2"
    lappend lines "let x1 = v(xint1.xsc.cipr) - v(xint1.xsc.cipl) - v(xint1.xsc.cinr) + v(xint1.xsc.cinl)"
    lappend lines "let x2 = v(x2p) - v(x2n)" "let u = v(inp) - v(inn)" "let ref = v(vrefp) - v(vrefn)"

    # x1 before the first cycle's P2, with the reset released
    lappend lines "" "* X1 AT EACH CYCLE'S END"
    lappend lines "let x1_0 = -99"
    lappend lines [format "meas tran x1_0 find x1 at=%.9g" [expr {$period + $half - 5e-9}]]
    lappend lines "if x1_0 < -9" "  set ok = 0" "end"
    # x1 is read on Ci1 20 ns after INT opens, holding the charge left by every switch that opens
    # at P2's end. x2 and the reference are read as INT opens, u at P1's end.
    for {set k 1} {$k <= $count} {incr k} {
        lappend lines "let int_end = -1" "let x1_$k = -99" "let x2_$k = -99" "let ref_$k = -99" "let u_$k = -99"
        lappend lines [format "meas tran int_end when v(int)=\$&vmid fall=1 td=%.9g" [expr {$k * $period + $half + 0.5e-6}]]
        lappend lines "let held = int_end + 20n"
        lappend lines "meas tran x1_$k find x1 at=\$&held"
        lappend lines "meas tran x2_$k find x2 at=\$&int_end"
        lappend lines "meas tran ref_$k find ref at=\$&int_end"
        lappend lines [format "meas tran u_$k find u at=%.9g" [expr {$k * $period + $half - 5e-9}]]
        lappend lines [format "if int_end < %.9g or x1_$k < -9 or x2_$k < -9 or ref_$k < 0.5 or u_$k < -9" \
                           [expr {$k * $period + $half}]]
        lappend lines "  set ok = 0" "end"
    }

    # Cycles 2 to 5 give the offset and g, cycle 6 the full-scale step.
    lappend lines "" "* FIGURES"
    lappend lines "if \$ok = 1"
    lappend lines "  let offset_v = (x1_5 - x1_1) / 4"
    lappend lines "  let change2 = x1_2 - x1_1" "  let change3 = x1_3 - x1_2" \
        "  let change4 = x1_4 - x1_3" "  let change5 = x1_5 - x1_4"
    lappend lines "  let g = -(change2 - change3 - change4 + change5) / (x2_2 - x2_3 - x2_4 + x2_5)"
    lappend lines "  let a1 = (x1_6 - x1_5 - offset_v) / (u_6 + ref_6)"
    lappend lines {  echo "a1 = $&a1"} {  echo "g = $&g"} {  echo "offset_v = $&offset_v"}
    lappend lines "else" {  echo "integrator1: a run or a measurement failed, so no figure is printed"} "end"
    lappend lines ".endc" ".end"
    write $path $lines
}

# Binary search on a DC input, one decision a transient, as benches/comparator_offset.sp does
proc int_params::comparator_deck {path header netlist} {
    set lines [list "MUDSIG comparator trip point" ".include $header" ".include $netlist"]
    lappend lines "vdd vdd 0 {vdd}" "vss vss 0 0"
    # CK rises once at 20 ns, after the operating point with CK low has precharged the latch.
    lappend lines "vck ckx 0 pulse(0 {vdd} 20n 2n 2n 1u 2u)" "rck ckx ck 50"
    lappend lines "vrst rstx 0 {vdd}" "rrst rstx rstn 50"
    lappend lines "vinp inpx 0 dc 0.9" "vinn innx 0 dc 0.9" "rinp inpx inp 1k" "rinn innx inn 1k"
    lappend lines "xdut vdd vss inp inn ck rstn d db dout comparator"
    lappend lines "cd d 0 10f" "cdb db 0 5f" "cdout dout 0 20f"
    lappend lines ".ic v(xdut.b)=0 v(xdut.a)={vdd}"
    lappend lines {
.control
set num_threads=1
save v(vdd) v(d) v(xdut.q) v(xdut.qb)
let bad_runs = 0
let lo = -0.1
let hi = 0.1
let ends_ok = 1

* SEARCH
* The search lives in the const plot, and every run's plot is destroyed once read.
let steps = 14
let k = 0
while k < steps + 2
  if k = 0
    let vtest = lo
  end
  if k = 1
    let vtest = hi
  end
  if k >= 2
    let vtest = (lo + hi) / 2
  end
  let level_p = 0.9 + vtest / 2
  let level_n = 0.9 - vtest / 2
  alter @vinp[dc] = $&level_p
  alter @vinn[dc] = $&level_n
  tran 0.05n 60n
  let vhalf = v(vdd)[0] / 2
  let split = abs(v(xdut.q) - v(xdut.qb))
  let tregen = -1
  let dsample = -1
  meas tran tregen when split=vhalf rise=1 td=21n
  meas tran dsample find v(d) at=55n
  let regenerated = tregen gt 0 and dsample ge 0
  let high = dsample gt vhalf
  set regenerated = $&regenerated
  set high = $&high
  set last = $curplot
  setplot const
  destroy $last
  if $regenerated = 0
    let bad_runs = bad_runs + 1
  end
  let up = $high
  if k = 0 and up = 1
    let ends_ok = 0
  end
  if k = 1 and up = 0
    let ends_ok = 0
  end
  if k >= 2
    if up
      let hi = vtest
    else
      let lo = vtest
    end
  end
  let k = k + 1
end

if bad_runs = 0 and ends_ok = 1
  let trip_v = (lo + hi) / 2
  echo "trip_v = $&trip_v"
else
  echo "comparator: $&bad_runs runs without a decision, ends_ok = $&ends_ok; no figure"
end
.endc
.end}
    write $path $lines
}

# Each array's MIM units copied between one node and ground, read by a 1 MHz AC current
proc int_params::capacitor_deck {path header arrays} {
    set lines [list "MUDSIG capacitor arrays" ".include $header"]
    foreach name [lsort [dict keys $arrays]] {
        lappend lines "v$name n$name 0 dc 0 ac 1"
        set k 0
        foreach parameters [dict get $arrays $name] {
            lappend lines "x${name}_$k n$name 0 sky130_fd_pr__cap_mim_m3_1 $parameters"
            incr k
        }
    }
    lappend lines ".control" "set num_threads=1" "ac lin 1 1meg 1meg"
    foreach name [lsort [dict keys $arrays]] {
        lappend lines "let $name = abs(imag(i(v$name))) / (2 * pi * 1e6)" "echo \"$name = \$&$name\""
    }
    lappend lines ".endc" ".end"
    write $path $lines
}

proc int_params::write {path lines} {
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

# SECOND INTEGRATOR
# The first integrator drives it as in the loop, with u at zero and the decisions from the bench in
# the pattern +1 -1 -1 +1, so x1 steps through -a1 FS, 0, +a1 FS and 0. Over each four cycles
# x1 and v sum to zero, and x2 comes back to where it was unless P1 leaves charge on Ci2 that
# the equations lack.
namespace eval int_params {
    variable reset_cycles2 6
    variable decisions2 {1 -1 -1 1 1 -1 -1 1 1 -1 -1 1 1 -1 -1 1}
    variable d_delay2 150e-9        ;# after CLK's fall, past P2's rise at every corner
}

# Both integrators on one bias cell, IB1 to OTA1 and IB2 to OTA2, with the comparator as x2's load.
# D changes after P2's rise, as the comparator's latch does, and holds through the next P1.
proc int_params::integrator2_circuit {header netlist vdd} {
    variable period
    variable reset_cycles2
    variable decisions2
    variable d_delay2
    variable root
    set half [expr {$period / 2}]

    set d_changes {}
    set k $reset_cycles2
    foreach v $decisions2 {
        lappend d_changes [expr {$k * $period + $half + $d_delay2}] [expr {$v > 0 ? $vdd : 0}]
        incr k
    }
    lappend d_changes [expr {$k * $period + $half + $d_delay2}] 0

    set lines [list ".include $header" ".include $netlist"]
    foreach block {integrator1 integrator2} {
        lappend lines ".include [file join $root spice $block.spice]"
    }
    lappend lines "" "* SUPPLY AND REFERENCES" "vdd vdd 0 $vdd"
    lappend lines "vrefp refp_src 0 1.2" "rrefp refp_src vrefp 100" "crefp vrefp 0 1n"
    lappend lines "vrefn refn_src 0 0.6" "rrefn refn_src vrefn 100" "crefn vrefn 0 1n"
    lappend lines "" "* BIAS CELL" "xbias vdd 0 vrefp vrefn ib1_cell ib2_cell vcm bias" \
        "vsib1_ib2 ib1_cell ib1 0" "vsib2_ib2 ib2_cell ib2 0" "cwvcm vcm 0 30f"

    lappend lines "" "* CLOCK, RESET AND DECISIONS"
    lappend lines [format "vclk clk_src 0 pulse(%s 0 %.9g 2n 2n %.9g %.9g)" \
                       $vdd [expr {$half - 1e-9}] [expr {$half - 2e-9}] $period]
    lappend lines "rclk clk_src clk 50"
    lappend lines "vrstn rstn_src 0 [steps 0 [list [expr {$reset_cycles2 * $period + $half / 4}] $vdd]]" \
        "rrstn rstn_src rstn 50"
    lappend lines "vtest test 0 0" "vtpol tpol 0 0"
    lappend lines "vd d_src 0 [steps 0 $d_changes]" "rd d_src d 1k" "cwd d 0 10f"

    lappend lines "" "* INPUT AT ZERO"
    lappend lines "vin in_src 0 0.9" "rinp in_src inp 1k" "rinn in_src inn 1k"

    lappend lines "" "* BLOCKS"
    lappend lines {*}[clock_and_first_integrator]
    lappend lines "xint2 vdd 0 x1p x1n vrefp vrefn vcm ib2 x2p x2n"
    lappend lines "+ p1 p1b p2 p2b smp2 smp2b d2p d2pb d2n d2nb rst rstb integrator2"
    lappend lines "xcomp vdd 0 x2p x2n p2 rstn dc dcb dcout comparator" "cdcout dcout 0 20f"
    lappend lines "cwx1p x1p 0 20f" "cwx1n x1n 0 20f" "cwx2p x2p 0 10f" "cwx2n x2n 0 10f"
    return $lines
}

# The CMFB nodes of both OTAs start from servos through 1 TH, as start_deck does for OTA1.
proc int_params::integrator2_start_deck {path header netlist vdd} {
    set lines [list "MUDSIG both integrators start"]
    lappend lines {*}[integrator2_circuit $header $netlist $vdd]
    lappend lines "" "bservo1 servo1 0 v=max(0, min(v(vdd), v(ib1)+(v(x1p)+v(x1n))/2-v(vcm)))" \
        "lservo1 servo1 xint1.xota.cmfb 1T" \
        "bservo2 servo2 0 v=max(0, min(v(vdd), v(ib2)+(v(x2p)+v(x2n))/2-v(vcm)))" \
        "lservo2 servo2 xint2.xota.cmfb 1T"
    lappend lines "" ".control" "set num_threads=1" {*}[ota_params::bias_op ib2]
    foreach ota {1 2} {
        lappend lines "let cmfb${ota}_v = -1e30" "let cmfb${ota}_v = v(xint$ota.xota.cmfb)" \
            "if cmfb${ota}_v gt -1e29" "  echo \"cmfb${ota}_v = \$&cmfb${ota}_v\"" "end"
    }
    lappend lines ".endc" ".end"
    write $path $lines
}

# x2 is read in the middle of each P2, where the comparator's kick and the resonator's charge
# have died away, and x1 just before CLK rises at P2's end.
proc int_params::integrator2_deck {path header netlist vdd cmfb1 cmfb2} {
    variable period
    variable reset_cycles2
    variable decisions2
    set half [expr {$period / 2}]
    set count [llength $decisions2]
    set first $reset_cycles2
    set stop [expr {($first + $count + 1) * $period}]

    set lines [list "MUDSIG second integrator offset"]
    lappend lines {*}[integrator2_circuit $header $netlist $vdd]
    lappend lines [format ".ic v(xint1.xota.cmfb)=%.6f v(xint2.xota.cmfb)=%.6f" $cmfb1 $cmfb2]
    lappend lines ".options klu reltol=1e-4 trtol=1"

    lappend lines "" ".control" "set num_threads=1"
    lappend lines "save v(vdd) v(x1p) v(x1n) v(x2p) v(x2n)"
    lappend lines [format "tran 1n %.9g 0 50n" $stop]
    lappend lines "set ok = 1"
    lappend lines "let tend = time\[length(time) - 1\]"
    lappend lines [format "if tend < %.9g" [expr {$stop * 0.999}]] "  set ok = 0" "end"
    lappend lines "let x1 = v(x1p) - v(x1n)" "let x2 = v(x2p) - v(x2n)"
    for {set k 0} {$k <= $count} {incr k} {
        set cycle [expr {$first + $k}]
        lappend lines "let x2_$k = -99" \
            [format "meas tran x2_$k find x2 at=%.9g" [expr {$cycle * $period + $half * 1.5}]] \
            "let x1_$k = -99" \
            [format "meas tran x1_$k find x1 at=%.9g" [expr {($cycle + 1) * $period - 20e-9}]] \
            "if x2_$k < -9 or x1_$k < -9" "  set ok = 0" "end"
    }
    lappend lines "" "if \$ok = 1"
    for {set k 0} {$k <= $count} {incr k} {
        lappend lines "  echo \"x2_$k = \$&x2_$k\"" "  echo \"x1_$k = \$&x1_$k\""
    }
    lappend lines "else" {  echo "integrator2: a run or a measurement failed, so no figure is printed"} "end"
    lappend lines ".endc" ".end"
    write $path $lines
}

# x2's drift a cycle from the run's log. x1 must have followed the pattern's steps, or the
# decisions did not reach the integrators.
proc int_params::x2_offset {log} {
    variable decisions2
    variable full_scale
    set count [llength $decisions2]
    if {$count % 4 != 0} { error "the decision pattern has $count cycles, not whole groups of four" }
    set step [expr {0.25 * $full_scale}]
    set x1 0.0
    for {set k 0} {$k <= $count} {incr k} {
        set x2_$k [loop::log_value $log x2_$k]
        if {!(abs([set x2_$k]) < 0.5)} { error "$log: x2 at cycle $k is [set x2_$k] V" }
        if {$k == $count} break
        set x1 [expr {$x1 - $step * [lindex $decisions2 $k]}]
        set read [loop::log_value $log x1_$k]
        if {abs($read - $x1) > 0.03} {
            error [format "%s: x1 at cycle %d is %.4f V, not %.4f V" $log $k $read $x1]
        }
    }
    return [expr {([set x2_$count] - $x2_0) / $count}]
}
