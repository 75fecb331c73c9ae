snap internal
cellname create ota
load ota
drc off

# GEOMETRY HELPERS
proc u {v} {return [expr {round($v * 200.0)}]}

proc rect {layer x1 y1 x2 y2} {
    box values [u [expr {min($x1, $x2)}]] [u [expr {min($y1, $y2)}]] \
        [u [expr {max($x1, $x2)}]] [u [expr {max($y1, $y2)}]]
    paint $layer
}

proc pad {layer x y w h} {
    rect $layer [expr {$x - $w / 2.0}] [expr {$y - $h / 2.0}] \
        [expr {$x + $w / 2.0}] [expr {$y + $h / 2.0}]
}

# DEVICES
# Every device is one generator cell with its own guard ring, both gate
# contact rows and metal on the top and bottom sides of the ring.
proc mos {name type w l nf m x y} {
    global dev
    set gen [magic::gencell_makecell sky130::sky130_fd_pr__$type w $w l $l nf $nf m $m \
        topc 1 botc 1 guard 1 full_metal 0 viagb 100 viagt 100 \
        viasrc 100 viadrn 100 viagate 100]
    box values 0 0 0 0
    set inst [getcell $gen child 0 0 parent [u $x] [u $y]]
    identify $name
    set gtp [expr {[string match pfet* $type] ? 0.32 : 0.275}]
    set length [expr {($nf > 1 && $l < 0.185) ? 0.185 : $l}]
    set dx [expr {$length + 0.29}]
    set fh [expr {$w + 2 * $gtp + 0.33}]
    set dy [expr {$fh + 0.21}]
    set dev($name) [dict create x $x y $y w $w nf $nf m $m dx $dx dy $dy gtp $gtp \
        hx [expr {$nf * $dx / 2.0 + 0.57}] hy [expr {(($m - 1) * $dy + $fh) / 2.0 + 0.345}]]
}

proc p {name key} {global dev; return [dict get $dev($name) $key]}
proc colx {name k} {expr {[p $name x] + ($k - [p $name nf] / 2.0) * [p $name dx]}}
proc gatex {name i} {expr {[p $name x] + ($i - ([p $name nf] - 1) / 2.0) * [p $name dx]}}
proc rowy {name {j 0}} {expr {[p $name y] + ($j - ([p $name m] - 1) / 2.0) * [p $name dy]}}
proc gtop {name {j 0}} {expr {[rowy $name $j] + [p $name w] / 2.0 + [p $name gtp]}}
proc gbot {name {j 0}} {expr {[rowy $name $j] - [p $name w] / 2.0 - [p $name gtp]}}
proc rtop {name} {expr {[p $name y] + [p $name hy]}}
proc rbot {name} {expr {[p $name y] - [p $name hy]}}
proc left {name} {expr {[p $name x] - [p $name hx] - 0.4}}
proc right {name} {expr {[p $name x] + [p $name hx] + 0.4}}
proc halfwidth {nf l} {
    set length [expr {($nf > 1 && $l < 0.185) ? 0.185 : $l}]
    expr {$nf * ($length + 0.29) / 2.0 + 0.57 + 0.4}
}

# CONTACTS
proc v1 {x y {horizontal 0}} {
    if {$horizontal} {
        pad metal1 $x $y 0.44 0.26
        pad metal2 $x $y 0.44 0.26
    } else {
        pad metal1 $x $y 0.26 0.44
        pad metal2 $x $y 0.26 0.44
    }
    pad via1 $x $y 0.26 0.26
}
proc gatebar {name i1 i2 y} {
    rect metal1 [expr {[gatex $name $i1] - 0.2}] [expr {$y - 0.115}] \
        [expr {[gatex $name $i2] + 0.2}] [expr {$y + 0.115}]
}

# ROUTING
# Terminals drop on metal2 to a metal3 track of their net in a channel;
# metal4 risers join the tracks of one net in different channels.
set drops {}
set m2segs {}
proc drop {net x y channel {horizontal 0}} {
    global drops
    v1 $x $y $horizontal
    lappend drops [list $net $x $y $channel m2 [expr {$horizontal ? 0.13 : 0.22}]]
}
proc local {net x y1 y2} {
    global m2segs
    rect metal2 [expr {$x - 0.13}] [expr {min($y1, $y2) - 0.19}] \
        [expr {$x + 0.13}] [expr {max($y1, $y2) + 0.19}]
    lappend m2segs [list $net $x [expr {min($y1, $y2) - 0.19}] [expr {max($y1, $y2) + 0.19}]]
}
# A single-finger switch takes its gate out sideways, clear of its own drops.
proc sidegate {name y offset net channel} {
    set x [expr {[p $name x] + $offset}]
    rect metal1 [p $name x] [expr {$y - 0.115}] $x [expr {$y + 0.115}]
    drop $net $x $y $channel 1
}
proc sd {name k j net channel} {drop $net [colx $name $k] [rowy $name $j] $channel}
proc ring {name side x} {
    set y [expr {$side eq "top" ? [rtop $name] : [rbot $name]}]
    v1 $x $y 1
    return $y
}

set y0 0.0
set pitch 0.64
proc channel {name nets} {
    global y0 pitch track
    set y [expr {$y0 + 0.6}]
    foreach net $nets {
        set track($name,$net) $y
        set y [expr {$y + $pitch}]
    }
    set y0 [expr {$y + 0.2}]
}

# BOTTOM CHANNEL AND TAIL MIRROR
# Mirror fingers (L 4 um, W 1 um), two rows of eight; the end fingers of
# the lower row are XMNB1 and XMNB2, those of the upper row are dummies.
# Lower row drains: vbp T B T vbpc, upper row: dummy T T T dummy.
channel chB {VSS IBIAS vbp vbpc}
set xmid 0.0
mos MN nfet_01v8 1 4 8 2 $xmid [expr {$y0 + 0.3 + 2.33}]
set y0 [expr {[rtop MN] + 0.4}]
gatebar MN 0 7 [gbot MN 0]
gatebar MN 1 6 [gtop MN 1]
foreach i {0 7} {
    rect metal1 [expr {[gatex MN $i] - 0.115}] [gtop MN 1] [expr {[gatex MN $i] + 0.115}] [rtop MN]
}
rect metal1 [colx MN 0] [expr {[rowy MN 1] - 0.115}] [colx MN 1] [expr {[rowy MN 1] + 0.115}]
rect metal1 [colx MN 7] [expr {[rowy MN 1] - 0.115}] [colx MN 8] [expr {[rowy MN 1] + 0.115}]
v1 [gatex MN 3] [gbot MN 0] 1
drop IBIAS [gatex MN 3] [gtop MN 1] chB 1
sd MN 0 0 vbp chB
sd MN 8 0 vbpc chB
sd MN 4 0 IBIAS chB
foreach k {1 3 5 7} {
    v1 [colx MN $k] [rowy MN 0]
    v1 [colx MN $k] [rbot MN] 1
    sd MN $k 1 VSS chB
}
foreach k {2 6} {
    v1 [colx MN $k] [rowy MN 1]
    sd MN $k 0 tail ch0
}
sd MN 4 1 tail ch0

# INPUT ROW
# Input pair: ten fingers (L 1 um, W 5 um), dummies at both ends,
# drains in ABBA order (fn fp fp fn), sources shared as the tail.
channel ch0 {VSS tail INN sp sn}
set hp [halfwidth 10 1]
set hs [halfwidth 2 4]
set yN1 [expr {$y0 + 0.3 + 3.3}]
mos XM nfet_01v8_lvt 5 1 10 1 $xmid $yN1
set yN1 [expr {[rbot XM] + 0.3 + (2.09 + 1.88) / 2.0 + 0.345}]
mos XMNS nfet_01v8 1 4 2 2 [expr {$xmid - $hp - $hs}] $yN1
mos XMNB3 nfet_01v8 0.42 4 1 1 [expr {$xmid + $hp + [halfwidth 1 4]}] $yN1
set y0 [expr {[rtop XM] + 0.4}]

foreach k {0 1 3 5 7 9 10} {sd XM $k 0 tail ch0}
foreach {k net} {2 fn 4 fp 6 fp 8 fn} {sd XM $k 0 $net ch1}
gatebar XM 1 2 [gtop XM]
gatebar XM 7 8 [gtop XM]
gatebar XM 3 6 [gbot XM]
drop INP [gatex XM 1] [gtop XM] ch1 1
drop INP [gatex XM 8] [gtop XM] ch1 1
drop INN [gatex XM 4] [gbot XM] ch0 1
# Dummy gates tie to their own diffusion, which is the tail.
foreach {i k} {0 0 9 10} {
    rect metal1 [colx XM $k] [expr {[gbot XM] - 0.115}] [gatex XM $i] [expr {[gbot XM] + 0.115}]
    rect metal1 [expr {[colx XM $k] - 0.115}] [gbot XM] [expr {[colx XM $k] + 0.115}] [rowy XM]
}
drop VSS [expr {[colx XM 0] - 0.5}] [rbot XM] ch0 1

# CMFB sinks XMNS1 and XMNS2 as a cross-quad: A B over B A.
gatebar XMNS 0 1 [gbot XMNS 0]
gatebar XMNS 0 1 [gtop XMNS 1]
v1 [gatex XMNS 0] [gtop XMNS 1] 1
drop cmfb [gatex XMNS 0] [gbot XMNS 0] ch1 1
sd XMNS 0 0 sp ch0
sd XMNS 2 0 sn ch0
sd XMNS 0 1 sn ch1
sd XMNS 2 1 sp ch1
v1 [colx XMNS 1] [rowy XMNS 1]
v1 [colx XMNS 1] [rowy XMNS 0]
set yr [ring XMNS bot [colx XMNS 1]]
local VSS [colx XMNS 1] [rowy XMNS 1] $yr
drop VSS [expr {[colx XMNS 1] + 0.6}] $yr ch0 1

# Cascode bias diode XMNB3
drop vbnc [colx XMNB3 0] [rowy XMNB3] ch1
drop vbnc [gatex XMNB3 0] [gtop XMNB3] ch1 1
v1 [colx XMNB3 1] [rowy XMNB3]
set yr [ring XMNB3 bot [colx XMNB3 1]]
local VSS [colx XMNB3 1] [rowy XMNB3] $yr
drop VSS [expr {[colx XMNB3 1] + 0.6}] $yr ch0 1

# CASCODE AND SWITCH ROW
channel ch1 {INP fn fp cmfb vbnc sp sn P1 P2 VSS VDD}
set hc [halfwidth 2 1]
set hw [halfwidth 1 0.15]
set yN2 [expr {$y0 + 0.3 + (3 + 0.55 + 0.33) / 2.0 + 0.345}]
mos XMNC1 nfet_01v8 3 1 2 1 [expr {$xmid - $hc}] $yN2
mos XMNC2 nfet_01v8 3 1 2 1 [expr {$xmid + $hc}] $yN2
set y0 [expr {[rtop XMNC1] + 0.4}]
foreach {name s d} {XMNC1 sp OUTP XMNC2 sn OUTN} {
    gatebar $name 0 1 [gbot $name]
    drop vbnc [gatex $name 0] [gbot $name] ch1 1
    sd $name 0 0 $s ch1
    sd $name 2 0 $s ch1
    sd $name 1 0 $d ch2
}

# NMOS switches, gates down, channels up
set x [expr {$xmid + 2 * $hc + $hw}]
foreach {name d g s} {
    XMS5N OUTP P2 rp  XMS1N rp P1 VCM  XMS3 rpb P1 IBIAS  XMS7 cmfb P2 rpb
} {
    mos $name nfet_01v8_lvt 0.42 0.15 1 1 $x $yN2
    sidegate $name [gbot $name] 0.65 $g ch1
    pad metal1 [p $name x] [gtop $name] 0.46 0.23
    sd $name 0 0 $d ch2
    sd $name 1 0 $s ch2
    set x [expr {$x + 2 * $hw}]
}
set x [expr {$xmid - 2 * $hc - $hw}]
foreach {name d g s} {
    XMS6N OUTN P2 rn  XMS2N rn P1 VCM  XMS4 rnb P1 IBIAS  XMS8 cmfb P2 rnb
} {
    mos $name nfet_01v8_lvt 0.42 0.15 1 1 $x $yN2
    sidegate $name [gbot $name] -0.65 $g ch1
    pad metal1 [p $name x] [gtop $name] 0.46 0.23
    sd $name 1 0 $d ch2
    sd $name 0 0 $s ch2
    set x [expr {$x - 2 * $hw}]
}

# Folded-node clamps at the row ends, gate tied to the VDD drain, set out
# by 0.5 um to clear the CMFB gate drop below
set hcl [halfwidth 1 0.6]
foreach {name net side} {XMCL1 fp 1 XMCL2 fn -1} {
    set x [expr {$xmid + $side * (2 * $hc + 8 * $hw + $hcl + 0.5)}]
    mos $name nfet_01v8_lvt 2 0.6 1 1 $x $yN2
    rect metal1 [colx $name 0] [expr {[gbot $name] - 0.115}] [gatex $name 0] [expr {[gbot $name] + 0.115}]
    rect metal1 [expr {[colx $name 0] - 0.115}] [gbot $name] [expr {[colx $name 0] + 0.115}] [rowy $name]
    sd $name 0 0 VDD ch1
    sd $name 1 0 $net ch1
    drop VSS [p $name x] [rbot $name] ch1
}

# Rings of the cascode and switch row to VSS
foreach name {XMNC1 XMNC2 XMS5N XMS1N XMS3 XMS7 XMS6N XMS2N XMS4 XMS8} {
    drop VSS [p $name x] [rbot $name] ch1 1
}

# PMOS CASCODE ROW
channel ch2 {IBIAS rpb rnb cmfb OUTP OUTN rp rn VCM vbpc vbp}
set wc 4.5
set lc 1.5
set yP1 [expr {$y0 + 0.6 + ($wc + 0.64 + 0.33) / 2.0 + 0.345}]
set hpc [halfwidth 8 $lc]
mos XMPC1 pfet_01v8_lvt $wc $lc 8 1 [expr {$xmid - $hpc}] $yP1
mos XMPC2 pfet_01v8_lvt $wc $lc 8 1 [expr {$xmid + $hpc}] $yP1
# The cascode source columns next to an opposite PMOS source drain, and
# the middle b1 column of XMPB1C, join their neighbours on metal2 instead
# of dropping, to stay clear of the drains dropping from above.
proc strap {name k1 k2} {
    set y [expr {[rowy $name] + 1.0}]
    v1 [colx $name $k1] $y
    v1 [colx $name $k2] $y
    rect metal2 [colx $name $k1] [expr {$y - 0.13}] [colx $name $k2] [expr {$y + 0.13}]
}
foreach {name s d outer inner} {XMPC1 fp OUTP 2 4 XMPC2 fn OUTN 6 4} {
    gatebar $name 0 7 [gbot $name]
    drop vbpc [gatex $name 3] [gbot $name] ch2 1
    foreach k {0 2 4 6 8} {if {$k != $outer} {sd $name $k 0 $s ch3}}
    strap $name $outer $inner
    foreach k {1 3 5 7} {sd $name $k 0 $d ch2}
}
set x [expr {$xmid + 2 * $hpc + [halfwidth 4 $lc]}]
mos XMPB1C pfet_01v8_lvt $wc $lc 4 1 $x $yP1
gatebar XMPB1C 0 3 [gbot XMPB1C]
drop vbpc [gatex XMPB1C 1] [gbot XMPB1C] ch2 1
foreach k {0 4} {sd XMPB1C $k 0 b1 ch3}
strap XMPB1C 2 4
foreach k {1 3} {sd XMPB1C $k 0 vbp ch2}
set x [expr {$x + [halfwidth 4 $lc] + [halfwidth 1 1.2]}]
mos XMPB2 pfet_01v8_lvt 0.42 1.2 1 1 $x $yP1
drop vbpc [gatex XMPB2 0] [gbot XMPB2] ch2 1
sd XMPB2 0 0 vbpc ch2
sd XMPB2 1 0 VDD ch3

# PMOS switches, gates up, channels down
set hsp [halfwidth 1 0.35]
set x [expr {$xmid - 2 * $hpc - $hsp}]
foreach {name d g s} {XMS6P OUTN P2B rn  XMS2P rn P1B VCM  XMS1P rp P1B VCM  XMS5P OUTP P2B rp} {
    mos $name pfet_01v8_lvt 0.42 0.35 1 1 $x $yP1
    sidegate $name [gtop $name] 0.75 $g ch3
    pad metal1 [p $name x] [gbot $name] 0.46 0.23
    sd $name 0 0 $d ch2
    sd $name 1 0 $s ch2
    set x [expr {$x - 2 * $hsp}]
}
set y0 [expr {[rtop XMPC1] + 0.4}]

# PMOS SOURCE ROW
# XMP1 (fp) and XMP2 (fn) interdigitated on one diffusion, 14 fingers
# (L 2 um, W 8 um), drains A B A B A B A B; XMPB1 and XMPB3 share a source.
channel ch3 {P1B P2B VDD fp fn b1 vbp vbnc OUTP OUTN rp rn cmfb rpb rnb}
set yP0 [expr {$y0 + 0.6 + (8 + 0.64 + 0.33) / 2.0 + 0.345}]
mos XMP pfet_01v8 8 2 14 1 $xmid $yP0
mos XMPB pfet_01v8 8 2 2 1 [expr {$xmid - [halfwidth 14 2] - [halfwidth 2 2]}] $yP0
gatebar XMP 0 13 [gbot XMP]
drop vbp [gatex XMP 6] [gbot XMP] ch3 1
foreach {k net} {0 fp 2 fn 4 fp 6 fn 8 fp 10 fn 12 fp 14 fn} {sd XMP $k 0 $net ch3}
foreach k {1 3 5 7 9 11 13} {sd XMP $k 0 VDD chT}
gatebar XMPB 0 1 [gbot XMPB]
drop vbp [gatex XMPB 0] [gbot XMPB] ch3 1
sd XMPB 0 0 b1 ch3
sd XMPB 2 0 vbnc ch3
sd XMPB 1 0 VDD chT
set y0 [expr {[rtop XMP] + 0.4}]

# MIM CAPACITORS
# Over the PMOS sources; top plate (m4) and bottom plate (m3, reached
# through the generator's m4 strip) drop on metal4 to the channel below.
set m4segs {}
proc mim {name side net_top net_bottom x y} {
    global m4segs drops
    set gen [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $side l $side]
    box values 0 0 0 0
    getcell $gen child 0 0 parent [u $x] [u $y]
    identify $name
    set half [expr {$side / 2.0}]
    set xtop [expr {$x - 0.73}]
    set xbot [expr {$x + $half + 0.67}]
    lappend drops [list $net_top $xtop [expr {$y - $half + 0.4}] ch3 m4]
    lappend drops [list $net_bottom $xbot [expr {$y - $half + 0.2}] ch3 m4]
}
set x [expr {[colx XMP 0] - 0.3}]
foreach {name side top bottom} {
    XCR2 4.85 rnb rn  XCS2 6.9 cmfb OUTN  XCS1 6.9 cmfb OUTP  XCR1 4.85 rpb rp
} {
    set plate [expr {$side / 2.0 + 0.93}]
    set x [expr {$x + $plate}]
    mim $name $side $top $bottom $x $yP0
    set x [expr {$x + $plate + 1.2}]
}

channel chT {VDD}
drop VDD [p XMP x] [rtop XMP] chT 1
drop VDD [p XMPB x] [rtop XMPB] chT 1

# TRACKS, DROPS AND RISERS
set xmin 1e9
set xmax -1e9
foreach d $drops {
    lassign $d net x y channel layer start
    set y2 $track($channel,$net)
    if {$layer eq "m4"} {
        pad metal4 $x [expr {($y + $y2) / 2.0}] 0.34 [expr {abs($y - $y2)}]
        pad metal4 $x $y2 0.34 0.72
        pad via3 $x $y2 0.32 0.32
        pad metal3 $x $y2 0.52 0.34
        lappend m4segs [list $net $x [expr {min($y, $y2)}] [expr {max($y, $y2)}]]
    } else {
        set ext1 [expr {$y < $y2 ? $start : 0.23}]
        set ext2 [expr {$y < $y2 ? 0.23 : $start}]
        rect metal2 [expr {$x - 0.13}] [expr {min($y, $y2) - $ext1}] \
            [expr {$x + 0.13}] [expr {max($y, $y2) + $ext2}]
        pad metal2 $x $y2 0.28 0.48
        pad via2 $x $y2 0.28 0.28
        pad metal3 $x $y2 0.34 0.34
        lappend m2segs [list $net $x [expr {min($y, $y2) - $ext1}] [expr {max($y, $y2) + $ext2}]]
    }
    lappend span($channel,$net) $x
    set xmin [expr {min($xmin, $x)}]
    set xmax [expr {max($xmax, $x)}]
}

# One riser a net that lies in more than one channel, placed clear of
# the capacitor drops.
set busy {}
foreach s $m4segs {lappend busy [lindex $s 1]}
proc clear {x} {
    global busy
    foreach b $busy {if {abs($b - $x) < 0.7} {return 0}}
    return 1
}
proc riser {net xr} {
    global track span busy m4segs
    if {[llength [array names track *,$net]] < 2} return
    set ys {}
    foreach key [lsort [array names track *,$net]] {
        set yt $track($key)
        lappend ys $yt
        lappend span([lindex [split $key ,] 0],$net) $xr
        pad via3 $xr $yt 0.32 0.32
        pad metal3 $xr $yt 0.52 0.34
    }
    set ys [lsort -real $ys]
    rect metal4 [expr {$xr - 0.17}] [expr {[lindex $ys 0] - 0.17}] \
        [expr {$xr + 0.17}] [expr {[lindex $ys end] + 0.17}]
    lappend m4segs [list $net $xr [lindex $ys 0] [lindex $ys end]]
    lappend busy $xr
}

# Differential nets rise in mirrored pairs about the centre line.
set offset 0.5
foreach {netp netn} {fp fn sp sn OUTP OUTN rp rn rpb rnb} {
    while {![clear [expr {$xmid - $offset}]] || ![clear [expr {$xmid + $offset}]]} {
        set offset [expr {$offset + 0.1}]
    }
    riser $netp [expr {$xmid - $offset}]
    riser $netn [expr {$xmid + $offset}]
    set offset [expr {$offset + 0.7}]
}
set xr [expr {$xmin + 0.3}]
foreach net {VSS IBIAS vbp vbpc b1 cmfb vbnc} {
    while {![clear $xr]} {set xr [expr {$xr + 0.1}]}
    riser $net $xr
    set xr [expr {$xr + 0.7}]
}

# VDD rises at the right-hand edge, past the capacitors.
riser VDD [expr {$xmax + 0.8}]

# Port tracks run to the cell's left edge for their labels.
set ports {VDD VSS INP INN OUTP OUTN IBIAS VCM P1 P1B P2 P2B}
set xedge [expr {$xmin - 1.0}]
foreach key [array names track] {
    lassign [split $key ,] channel net
    set y $track($key)
    if {![info exists span($key)]} {puts "UNUSED TRACK $key"; continue}
    set xs [lsort -real $span($key)]
    set x1 [lindex $xs 0]
    if {$net in $ports} {set x1 $xedge}
    rect metal3 [expr {$x1 - 0.17}] [expr {$y - 0.17}] [expr {[lindex $xs end] + 0.17}] [expr {$y + 0.17}]
}
foreach net $ports {
    foreach key [lsort [array names track *,$net]] {
        set y $track($key)
        box values [u $xedge] [u [expr {$y - 0.17}]] [u [expr {$xedge + 0.34}]] [u [expr {$y + 0.17}]]
        label $net c metal3
        port make
        break
    }
}

# WELL
set yw1 [expr {[rbot XMPC1] - 0.5}]
set yw2 [expr {[rtop XMP] + 0.5}]
rect nwell [expr {[left XMS5P] - 0.3}] $yw1 [expr {max([right XMPB2], [right XMP]) + 0.3}] $yw2

# CONFLICT CHECK
proc overlap {segs space label} {
    set n [llength $segs]
    for {set i 0} {$i < $n} {incr i} {
        lassign [lindex $segs $i] na xa a1 a2
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
            lassign [lindex $segs $j] nb xb b1 b2
            if {$na eq $nb} continue
            if {abs($xa - $xb) < $space && $a1 < $b2 + 0.14 && $b1 < $a2 + 0.14} {
                puts "CONFLICT $label $na/$nb at x $xa $xb y $a1..$a2 $b1..$b2"
            }
        }
    }
}
overlap $m2segs 0.41 m2
overlap $m4segs 0.65 m4

# OUTPUT
select top cell
drc on
drc style drc(full)
drc check
drc catchup
puts "DRC [drc list count total]"
foreach {why boxes} [drc listall why] {puts "DRCWHY [llength $boxes] $why [lrange $boxes 0 7]"}
save ota
gds write ota.gds
quit -noprompt
