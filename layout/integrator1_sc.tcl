# HELPERS
# Coordinates are in um on the 5 nm grid.
proc um {value} {
    return [format %.3fum [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# a cut with its two metals, centred on x y
proc via {kind x y} {
    switch $kind {
        via1 {set cut 0.26; set pad 0.32; set layers {metal1 metal2}}
        via2 {set cut 0.40; set pad 0.50; set layers {metal2 metal3}}
        via3 {set cut 0.40; set pad 0.50; set layers {metal3 metal4}}
    }
    foreach layer $layers {
        rect $layer [expr {$x - $pad / 2}] [expr {$y - $pad / 2}] [expr {$x + $pad / 2}] [expr {$y + $pad / 2}]
    }
    rect $kind [expr {$x - $cut / 2}] [expr {$y - $cut / 2}] [expr {$x + $cut / 2}] [expr {$y + $cut / 2}]
}

proc place {cell name x y} {
    box [um $x] [um $y] [um $x] [um $y]
    getcell $cell child 0 0 parent [um $x] [um $y]
    identify $name
    select clear
}

# Vertical wire of the given layer from y1 to the channel track of net.
proc drop {layer x y1 net {width 0.3}} {
    global track
    set yt $track($net)
    rect $layer [expr {$x - $width / 2}] [expr {min($y1, $yt) - 0.25}] [expr {$x + $width / 2}] [expr {max($y1, $yt)}]
    if {$layer eq "metal2"} {via via2 $x $yt} else {via via3 $x $yt}
    reach $net $x
}

proc reach {net x} {
    global reach
    lappend reach($net) $x
}

cellname create integrator1_sc
load integrator1_sc

# CHANNEL TRACKS
# One metal-3 track a net. The summing nodes run on top, between VCM and the arrays' dummy rings,
# and VSS runs between the two T-network middle nodes. X2P and X2N run between two VSS shields,
# since FOLB on the track beside X2P put 27 fF on that side alone and moved x2 every cycle.
set order {
    RST RSTB P2 P2B RA1 RA1B RA0 RA0B RB1 RB1B RB0 RB0B IN1 IN1B INT INTB FOL FOLB
    SHIELD_LOW X2P X2N SHIELD_HIGH RXP RMP VSS RMN RXN INP INN VREFP VREFN LAP LBP LAN LBN
    AOP AON CIPR CINR CIPL CINL VCM AIN AIP
}
set channel 7.0
set pitch 1.0
# AIN sits 0.4 um further from VCM than the pitch. AIN has VCM beside it and AIP has only the dummy
# ring above it, and this spacing gives the two summing nodes equal wiring capacitance.
set summing_gap 0.4
set y $channel
foreach net $order {
    if {$net eq "AIN"} {set y [expr {$y + $summing_gap}]}
    set track($net) $y
    set y [expr {$y + $pitch}]
}
set channel_top $y

# SWITCHES
# name kind W L terminal terminal gate; every body goes to its rail
set switches {
    MINAPn n 2 0.15 INP LAP IN1      MINAPp p 4 0.35 INP LAP IN1B
    MRA1P  p 4 0.35 LAP VREFP RA1B   MRA0P  n 2 0.15 LAP VREFN RA0
    MINBPn n 2 0.15 INP LBP IN1      MINBPp p 4 0.35 INP LBP IN1B
    MRB1P  p 4 0.35 LBP VREFP RB1B   MRB0P  n 2 0.15 LBP VREFN RB0
    MINBNn n 2 0.15 INN LBN IN1      MINBNp p 4 0.35 INN LBN IN1B
    MRB1N  n 2 0.15 LBN VREFN RB1    MRB0N  p 4 0.35 LBN VREFP RB0B
    MINANn n 2 0.15 INN LAN IN1      MINANp p 4 0.35 INN LAN IN1B
    MRA1N  n 2 0.15 LAN VREFN RA1    MRA0N  p 4 0.35 LAN VREFP RA0B
    MFOLPn n 4 0.15 AOP AIN FOL      MFOLPp p 8 0.35 AOP AIN FOLB
    MINTPLn n 4 0.15 AIN CIPL INT    MINTPLp p 8 0.35 AIN CIPL INTB
    MRSTPn n 1 0.15 CIPL CIPR RST    MRSTPp p 2 0.35 CIPL CIPR RSTB
    MINTPRn n 4 0.15 CIPR AOP INT    MINTPRp p 8 0.35 CIPR AOP INTB
    MINTNRn n 4 0.15 CINR AON INT    MINTNRp p 8 0.35 CINR AON INTB
    MRSTNn n 1 0.15 CINL CINR RST    MRSTNp p 2 0.35 CINL CINR RSTB
    MINTNLn n 4 0.15 AIP CINL INT    MINTNLp p 8 0.35 AIP CINL INTB
    MFOLNn n 4 0.15 AON AIP FOL      MFOLNp p 8 0.35 AON AIP FOLB
    MRXPn n 0.42 0.15 X2P RXP P2     MRXPp p 1 0.35 X2P RXP P2B
    MRVPn n 0.42 0.15 VCM RXP FOL    MRVPp p 1 0.35 VCM RXP FOLB
    MRMPn n 0.42 0.15 VCM RMP FOL    MRMPp p 1 0.35 VCM RMP FOLB
    MRMNn n 0.42 0.15 VCM RMN FOL    MRMNp p 1 0.35 VCM RMN FOLB
    MRVNn n 0.42 0.15 VCM RXN FOL    MRVNp p 1 0.35 VCM RXN FOLB
    MRXNn n 0.42 0.15 X2N RXN P2     MRXNp p 1 0.35 X2N RXN P2B
}

# UNIT GEOMETRY
# The generator's metal-3 bottom plate is 1.86 um wider and 0.4 um taller than the MIM, centred on
# the cell origin, with the metal-4 contact strip at its right edge.
set unit_w 10.97
set half_w [expr {$unit_w / 2}]
set half_x [expr {$half_w + 0.93}]
set row_pitch [expr {$unit_w + 1.8}]
set cs_pitch [expr {$unit_w + 5.3}]          ;# three bus slots a gap
set ci_pitch [expr {$unit_w + 4.3}]          ;# two bus slots a gap

# Each group of switches starts under its own capacitors, to keep the middle nodes of the
# T-networks short.
set cs_x [expr {$half_x - 0.78}]
set ci_x [expr {$cs_x + 10 * $cs_pitch + 4.0}]
set resonator_x [expr {$ci_x + 10 * $ci_pitch + 4.0}]
set group_start [dict create MFOLPn $ci_x MRXPn $resonator_x]

# Rails under the row: VSS on metal 1, VDD on metal 2.
set vss_rail -6.6
set vdd_rail -8.1
set x 2.0
foreach {name kind w l left right gate} $switches {
    if {[dict exists $group_start $name]} {
        set x [expr {max($x, [dict get $group_start $name])}]
    }
    set key $kind-$w-$l
    if {![info exists fet($key)]} {
        set fet($key) [magic::gencell_makecell sky130::sky130_fd_pr__${kind}fet_01v8_lvt w $w l $l nf 1]
        load integrator1_sc
    }
    set ring [expr {$l / 2.0 + 0.8 + ($kind eq "p" ? 0.18 : 0)}]
    set top [expr {$w / 2.0 + ($kind eq "p" ? 0.915 : 0.87)}]
    set pad [expr {$w / 2.0 + ($kind eq "p" ? 0.205 : 0.16)}]
    set sd [expr {$l / 2.0 + 0.145}]
    set xc [expr {round(($x + $ring + 0.5) * 100) / 100.0}]
    place $fet($key) $name $xc 0

    # source and drain out sideways on metal 1, then up on metal 2
    foreach side {-1 1} net [list $left $right] {
        set xs [expr {$xc + $side * ($ring + 0.5)}]
        set inner [expr {$xc + $side * $sd}]
        rect metal1 [expr {min($xs - 0.16, $inner)}] -0.15 [expr {max($xs + 0.16, $inner)}] 0.15
        via via1 $xs 0
        drop metal2 $xs 0 $net
    }

    # gate from the top contact; the unused lower contact is widened to the minimum metal area
    set yg [expr {$top + 0.45}]
    rect metal1 [expr {$xc - 0.145}] $pad [expr {$xc + 0.145}] $yg
    rect metal1 [expr {$xc - 0.2}] [expr {-$pad - 0.23}] [expr {$xc + 0.2}] [expr {-$pad}]
    via via1 $xc $yg
    drop metal2 $xc $yg $gate

    # body tie from the middle of the ring's lower side
    set yb [expr {-$top + 0.085}]
    rect mcon [expr {$xc - 0.085}] [expr {$yb - 0.085}] [expr {$xc + 0.085}] [expr {$yb + 0.085}]
    rect metal1 [expr {$xc - 0.2}] [expr {$yb - 0.115}] [expr {$xc + 0.2}] [expr {$yb + 0.115}]
    if {$kind eq "n"} {
        rect metal1 [expr {$xc - 0.15}] $vss_rail [expr {$xc + 0.15}] $yb
    } else {
        set yv [expr {-$top - 0.5}]
        rect metal1 [expr {$xc - 0.15}] $yv [expr {$xc + 0.15}] $yb
        via via1 $xc $yv
        rect metal2 [expr {$xc - 0.15}] $vdd_rail [expr {$xc + 0.15}] $yv
    }
    set x [expr {$xc + $ring + 0.5 + 0.9}]
}
set row_end $x

rect metal1 0 [expr {$vss_rail - 0.4}] $row_end [expr {$vss_rail + 0.4}]
rect metal2 0 [expr {$vdd_rail - 0.4}] $row_end [expr {$vdd_rail + 0.4}]
# VSS rail up to its track at the left end
via via1 0.6 $vss_rail
drop metal2 0.6 $vss_rail VSS

# CAPACITOR ARRAYS
# The unit is 10.97 um square, 250 fF. Its metal-3 bottom plate reaches its own metal-4 contact
# strip at the right; the top plate is metal 4 over the MIM.
set unit [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $unit_w l $unit_w]
load integrator1_sc

# Columns run P N N P P N N P about the centre. Each unit's top plate goes left to the last slot of
# the gap on its left, its bottom plate right to its slot in the gap on its right; all slots are
# metal-4 buses that run down to the channel. A ring of dummy units, plates shorted, is joined on
# metal 3 and tied to VSS at its lower left corner.
proc unit_array {name x0 y0 pitch columns slots} {
    global unit half_w half_x row_pitch
    set ncol [llength $columns]
    set nrow [llength [lindex $columns 0 2]]
    set top_slot [lindex $slots end]
    for {set c -1} {$c <= $ncol} {incr c} {
        for {set r -1} {$r <= $nrow} {incr r} {
            set cx [expr {$x0 + ($c + 1) * $pitch}]
            set cy [expr {$y0 + ($r + 1) * $row_pitch}]
            set dummy [expr {$c < 0 || $c >= $ncol || $r < 0 || $r >= $nrow}]
            place $unit $name.$c.$r $cx $cy
            if {$dummy} {
                rect metal4 [expr {$cx + $half_w - 1.05}] [expr {$cy - 1.0}] [expr {$cx + $half_w + 0.55}] \
                    [expr {$cy + 1.0}]
                if {($r == -1 || $r == $nrow) && $c < $ncol} {
                    rect metal3 $cx [expr {$cy - 0.5}] [expr {$cx + $pitch}] [expr {$cy + 0.5}]
                }
                if {($c == -1 || $c == $ncol) && $r < $nrow} {
                    rect metal3 [expr {$cx - 0.5}] $cy [expr {$cx + 0.5}] [expr {$cy + $row_pitch}]
                }
                continue
            }
            lassign [lindex $columns $c] top_net bottom_net
            set bottom [lindex $columns $c 2 $r]
            set xb [expr {$cx + [lindex $slots $bottom]}]
            rect metal3 [expr {$cx + $half_x - 0.2}] [expr {$cy - 0.5}] [expr {$xb + 0.25}] [expr {$cy + 0.5}]
            via via3 $xb $cy
            set xt [expr {$cx - $pitch + $top_slot}]
            rect metal4 [expr {$xt - 0.25}] [expr {$cy - 0.5}] [expr {$cx - $half_w - 0.35}] [expr {$cy + 0.5}]
            set net [lindex $bottom_net $bottom]
            set bus($xb) [list $net $cy]
            set bus($xt) [list $top_net $cy]
        }
    }
    # corner dummy to VSS
    set cx $x0
    set cy $y0
    set xb [expr {$cx + [lindex $slots 0]}]
    rect metal3 [expr {$cx + $half_x - 0.2}] [expr {$cy - 0.5}] [expr {$xb + 0.25}] [expr {$cy + 0.5}]
    via via3 $xb $cy
    set bus($xb) [list VSS $cy]

    # Rows run upwards, so each bus holds its highest unit.
    foreach xb [array names bus] {
        lassign $bus($xb) net y1
        drop metal4 $xb [expr {$y1 + 0.5}] $net 0.5
    }
}

# Cs1: top plate net, bottom plate nets, and for each row the bottom net's index (0 group A, 1 group B).
# Group B sits at (1,0) (5,0) (5,1) on the N side and (3,0) (4,0) (4,1) on the P side, the same offset
# from the centre on both sides, since an odd count cannot share the centre exactly.
set array_base [expr {$channel_top + $half_w + 2.15}]
set slots [lmap offset {0.62 1.62 2.62} {expr {$half_x + $offset}}]
unit_array cs $cs_x $array_base $cs_pitch {
    {AIN {LAP LBP} {0 0}}
    {AIP {LAN LBN} {1 0}}
    {AIP {LAN LBN} {0 0}}
    {AIN {LAP LBP} {1 0}}
    {AIN {LAP LBP} {1 1}}
    {AIP {LAN LBN} {1 1}}
    {AIP {LAN LBN} {0 0}}
    {AIN {LAP LBP} {0 0}}
} $slots

# Ci1: 32 units a side, eight rows, columns P N N P P N N P.
set ci_column_p {CIPL CIPR {0 0 0 0 0 0 0 0}}
set ci_column_n {CINL CINR {0 0 0 0 0 0 0 0}}
unit_array ci $ci_x $array_base $ci_pitch [list $ci_column_p $ci_column_n $ci_column_n $ci_column_p \
    $ci_column_p $ci_column_n $ci_column_n $ci_column_p] [lrange $slots 0 1]

# RESONATOR T-NETWORKS
# series 25 fF, shunt 75 fF to VSS, series 25 fF into the summing node; N side mirrored
set small [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 3.35 l 3.35]
set large [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 5.92 l 5.92]
load integrator1_sc
set x $resonator_x
foreach {name w top_net bottom_net} {
    CR1P 3.35 RMP RXP    CR2P 5.92 RMP VSS   CR3P 3.35 AIN RMP
    CR3N 3.35 AIP RMN    CR2N 5.92 RMN VSS   CR1N 3.35 RMN RXN
} {
    set hx [expr {($w + 1.86) / 2}]
    set hy [expr {$w / 2.0 + 0.2}]
    set cx [expr {$x + $hx}]
    set cy [expr {$array_base + $hy}]
    place [expr {$w < 5 ? $small : $large}] $name $cx $cy
    drop metal4 [expr {$cx - $hx + 0.7}] [expr {$cy - $w / 2.0 + 0.6}] $top_net 0.5
    drop metal4 [expr {$cx + $hx - 0.26}] [expr {$cy - $w / 2}] $bottom_net 0.48
    set x [expr {$cx + $hx + 2.0}]
}

# TRACKS AND PORTS
# Port tracks run to the left edge, where they are labelled.
# The shields span the X2 tracks and meet VSS's own drop at the left end. X2P runs on past its
# last switch to where X2N ends, so that the two outputs of OTA2 carry the same wiring load.
set x2_end [tcl::mathfunc::max {*}$reach(X2P) {*}$reach(X2N)]
foreach shield {SHIELD_LOW SHIELD_HIGH} {
    set reach($shield) [list 0.0 $x2_end]
    via via2 0.6 $track($shield)
}
lappend reach(X2P) $x2_end
set ports {INP INN VREFP VREFN AIP AIN AOP AON X2P X2N VCM IN1 IN1B RA1 RA1B RA0 RA0B RB1 RB1B
    RB0 RB0B FOL FOLB INT INTB P2 P2B RST RSTB}
foreach net $order {
    set xs [lsort -real $reach($net)]
    if {$net in $ports} {lappend xs 0.0}
    set y $track($net)
    rect metal3 [expr {[tcl::mathfunc::min {*}$xs] - 0.25}] [expr {$y - 0.25}] \
        [expr {[tcl::mathfunc::max {*}$xs] + 0.25}] [expr {$y + 0.25}]
}

proc pin {net layer x y} {
    box [um [expr {$x - 0.2}]] [um [expr {$y - 0.2}]] [um [expr {$x + 0.2}]] [um [expr {$y + 0.2}]]
    label $net c $layer
    port make
}
foreach net $ports {
    pin $net metal3 0.0 $track($net)
}
pin VDD metal2 1.2 $vdd_rail
pin VSS metal1 1.2 $vss_rail

gds write integrator1_sc.gds
quit -noprompt
