namespace eval ota_params {
    variable fs 256e3
    variable band_low [expr {3 * 256e3 / 65536}]   ;# the SNDR's lowest band bin
    variable band_high 1000.0
    variable a1 0.25                                 ;# Cs1 over Ci1, 8 units against 32
    variable pi [expr {acos(-1)}]
    variable points {}                               ;# differential outputs of the gain sweep
    for {set k -10} {$k <= 10} {incr k} { lappend points [expr {$k * 0.05}] }
    variable ota1_steps {0.2e-6 2.2e-6}             ;# D turns over
    variable ota2_steps {0.2e-6 2.7e-6}             ;# X2 closes
    variable window 1.9e-6                           ;# settling time after each step
    variable root [file dirname [file dirname [file normalize [info script]]]]
}
source [file join $ota_params::root scripts loop.tcl]

# DECK PARTS
proc ota_params::head {title {vrefp 1.2} {vrefn 0.6}} {
    return [list $title ".include [loop::setting SIGNOFF_HEADER]" ".include [netlist]" \
                "" "* SUPPLIES, REFERENCES AND CONTROL LEVELS" "vdd vdd 0 {vdd}" \
                "vrp vrp_source 0 $vrefp" "rrp vrp_source vrefp 100" "crp vrefp 0 1n" \
                "vrn vrn_source 0 $vrefn" "rrn vrn_source vrefn 100" "crn vrefn 0 1n" \
                "von hi 0 {vdd}" "voff lo 0 0"]
}

# The run's cells, which must hold the bias cell
proc ota_params::netlist {} {
    set path [loop::setting SIGNOFF_NETLIST]
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {![regexp -nocase -line {^\.subckt\s+bias\s} $text]} {
        error "$path has no bias cell, so the bench's cell list must name bias"
    }
    return $path
}

# BIAS CELL
# One cell for each OTA's IBIAS pin, IB1 for OTA1 and IB2 for OTA2. The other output goes into
# a replica of the OTA's bias diode, two nfet_01v8 W 1 L 4 as XMB0. The first cell's VCM is the
# bench's VCM net, loaded as in the loop; the others drive their own wire load.
proc ota_params::bias {ota pins} {
    set diode "sky130_fd_pr__nfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1"
    set lines [list "" "* BIAS CELL"]
    foreach pin $pins {
        set vcm [expr {$pin eq [lindex $pins 0] ? "vcm" : "vcm_$pin"}]
        lappend lines "xbias_$pin vdd 0 vrefp vrefn ib1_$pin ib2_$pin $vcm bias" "cw$vcm $vcm 0 30f"
        set replica [expr {$ota == 1 ? 2 : 1}]
        lappend lines "vsib${ota}_$pin ib${ota}_$pin $pin 0" "vsib${replica}_$pin ib${replica}_$pin rep_$pin 0"
        foreach copy {a b} {
            lappend lines "xrep${copy}_$pin rep_$pin rep_$pin 0 0 $diode"
        }
    }
    return $lines
}

# The operating point on its own first, since a failed one would otherwise turn silently into a
# transient one. Its figures keep their sentinels unless it converged.
proc ota_params::bias_op {pin} {
    return [list "" "* OPERATING POINT" "let ib1_ua = -1e30" "let ib2_ua = -1e30" "let vcm_v = -1e30" "op" \
                "let ib1_ua = i(vsib1_$pin) * 1e6" "let ib2_ua = i(vsib2_$pin) * 1e6" "let vcm_v = v(vcm)" \
                "if ib1_ua gt -1e29" {  echo "ib1_ua = $&ib1_ua"} "end" \
                "if ib2_ua gt -1e29" {  echo "ib2_ua = $&ib2_ua"} "end" \
                "if vcm_v gt -1e29" {  echo "vcm_v = $&vcm_v"} "end"]
}

# IB1, IB2 and VCM that a deck ran on, from its log
proc ota_params::bias_figures {text log vdd} {
    set figures [dict create]
    foreach name {ib1_ua ib2_ua vcm_v} {
        dict set figures $name [value $text $name $log]
    }
    dict with figures {
        if {$ib1_ua <= 0 || $ib2_ua <= 0 || $vcm_v <= 0 || $vcm_v >= $vdd} {
            error "$log: bias cell at IB1 $ib1_ua uA, IB2 $ib2_ua uA, VCM $vcm_v V"
        }
    }
    return $figures
}

# The SC CMFB node has no DC path with the phases held. A servo through 1 TH gives it the
# level that the refresh settles to, held within the rails, and is open at every frequency used.
# A transient takes 1 GOhm instead, since 1 TH stalled its first step.
proc ota_params::servo {name ibias outp outn {path "l 1T"}} {
    return [list "bs$name s$name 0 v=max(0, min(v(vdd), v($ibias)+(v($outp)+v($outn))/2-v(vcm)))" \
                "[lindex $path 0]s$name s$name x$name.cmfb [lindex $path 1]"]
}

# PWL of a control and its complement: the level from the start, then time and level pairs
proc ota_params::control {name events} {
    set vdd [loop::setting SIGNOFF_VDD]
    set points [list 0 [lindex $events 0]]
    foreach {time level} [lrange $events 1 end] {
        lappend points [format %.9g $time] [lindex $points end] [format %.9g [expr {$time + 2e-9}]] $level
    }
    set true {}
    set complement {}
    foreach {time level} $points {
        lappend true $time [expr {$level ? $vdd : 0}]
        lappend complement $time [expr {$level ? 0 : $vdd}]
    }
    return [list "v$name $name 0 pwl([join $true])" "v${name}b ${name}b 0 pwl([join $complement])"]
}

# INTEGRATING CONFIGURATIONS
# Middlebrook's injection sits between the summing node (y) and the OTA pin (x), as in ota1_ac
# and ota2_ac. The DC feedback runs through 1 TH in series with the output offset sources.
proc ota_params::injection {name} {
    return [list "vtx${name}p x${name}p y${name}p dc 0 ac 1" "vtx${name}n x${name}n y${name}n dc 0 ac 1 180" \
                "it${name}p 0 x${name}p dc 0 ac 0" "it${name}n 0 x${name}n dc 0 ac 0 180" \
                "* estimated wire loads" "cw${name}p y${name}p 0 5f" "cw${name}n y${name}n 0 5f" \
                "cwo${name}p o${name}p 0 20f" "cwo${name}n o${name}n 0 20f"]
}

proc ota_params::offset_feedback {} {
    return [list "* DC feedback through 1 TH with the output offset sources" \
                "lfap oap fap 1T" "vxa fap yan 0" "lfan oan fan 1T" "vxb fan yap 0"]
}

# First integrator in P2 with D high, the second integrator's Cs2x sampling x1
proc ota_params::ota1_integrating {} {
    set lines [list "" "* INTEGRATING PHASE" \
                   "xa vdd 0 xap xan oap oan iba vcm lo hi hi lo ota" \
                   "xia inp inn vrefp vrefn yap yan oap oan vcm vcm vcm lo hi hi lo lo hi hi lo lo hi lo hi hi lo hi lo lo hi vdd 0 integrator1_sc" \
                   "xla oap oan vrefp vrefn vcm lda ldb ldc ldd hi lo hi lo lo hi lo hi lo hi lo hi vdd 0 integrator2_sc"]
    lappend lines {*}[injection a]
    lappend lines "* OTA nodes of the load integrator held at VCM" \
        "vlda lda vcm 0" "vldb ldb vcm 0" "vldc ldc vcm 0" "vldd ldd vcm 0"
    lappend lines {*}[offset_feedback] {*}[servo a iba oap oan]
    return $lines
}

# Second integrator in P1, the comparator's input and the resonator plates as load
proc ota_params::ota2_integrating {} {
    set lines [list "" "* INTEGRATING PHASE (P1)" \
                   "xa vdd 0 xap xan oap oan iba vcm hi lo lo hi ota" \
                   "xna vcm vcm vrefp vrefn vcm yap yan oap oan lo hi lo hi hi lo hi lo lo hi lo hi vdd 0 integrator2_sc" \
                   "xka vdd 0 oap oan lo hi da dba douta comparator"]
    lappend lines {*}[injection a]
    lappend lines "* resonator input plates" "crap oap 0 25f" "cran oan 0 25f"
    lappend lines {*}[offset_feedback] {*}[servo a iba oap oan]
    return $lines
}

# First integrator in P1, the follower
proc ota_params::ota1_follower {} {
    set lines [list "" "* FOLLOWER PHASE" \
                   "xf vdd 0 xfp xfn ofp ofn ibf vcm hi lo lo hi ota" \
                   "xif inp inn vrefp vrefn yfp yfn ofp ofn vcm vcm vcm hi lo lo hi lo hi lo hi lo hi hi lo lo hi lo hi lo hi vdd 0 integrator1_sc" \
                   "xlf ofp ofn vrefp vrefn vcm lfa lfb lfc lfd lo hi lo hi hi lo hi lo lo hi lo hi vdd 0 integrator2_sc"]
    lappend lines {*}[injection f]
    lappend lines "* OTA nodes of the load integrator held at VCM" \
        "vlfa lfa vcm 0" "vlfb lfb vcm 0" "vlfc lfc vcm 0" "vlfd lfd vcm 0" \
        "lffp ofp yfn 1T" "lffn ofn yfp 1T"
    lappend lines {*}[servo f ibf ofp ofn]
    return $lines
}

# The outputs are held by 1 F, so the drive sees the input pins' own capacitance.
proc ota_params::input_capacitance {ibias} {
    set lines [list "" "* INPUT CAPACITANCE" \
                   "xc vdd 0 cip cin ocp ocn $ibias vcm lo hi hi lo ota" \
                   "lfcp ocp cin 1T" "lfcn ocn cip 1T" "cocp ocp 0 1" "cocn ocn 0 1"]
    lappend lines {*}[servo c $ibias ocp ocn]
    lappend lines "vcdp cdp 0 dc 0 ac 0.5" "vcdn cdn 0 dc 0 ac 0.5 180" "ccdp cdp cip 1" "ccdn cdn cin 1"
    return $lines
}

proc ota_params::input_lines {} {
    return [list "vin in_source 0 0.9" "rinp in_source inp 1k" "rinn in_source inn 1k"]
}

# SMALL-SIGNAL DECK
# Loop gain as ota1_ac forms it, and beta as the summing node over the output under voltage injection
proc ota_params::loop_gain_lines {name} {
    return [list "let tv$name = -(ac1.v(y${name}p) - ac1.v(y${name}n))/(ac1.v(x${name}p) - ac1.v(x${name}n))" \
                "let iy$name = ac2.i(vtx${name}p) - ac2.i(vtx${name}n)" \
                "let ti$name = iy$name/(2 - iy$name)" \
                "let t$name = (tv$name*ti$name - 1)/(tv$name + ti$name + 2)" \
                "let t${name}_db = db(t$name)" \
                "let b$name = mag((ac1.v(y${name}p) - ac1.v(y${name}n))/(ac1.v(o${name}p) - ac1.v(o${name}n)))"]
}

proc ota_params::small_deck {path ota} {
    if {$ota == 1} {
        set lines [head "OTA1 loop gains and input capacitance in the first integrator"]
        lappend lines {*}[input_lines] {*}[bias 1 {iba ibf ibc}]
        lappend lines {*}[ota1_integrating] {*}[ota1_follower]
        set loops {a f}
    } else {
        set lines [head "OTA2 loop gain and input capacitance in the second integrator"]
        lappend lines {*}[bias 2 {iba ibc}]
        lappend lines {*}[ota2_integrating]
        set loops {a}
    }
    lappend lines {*}[input_capacitance ibc]

    set saves {i(vcdp) i(vcdn)}
    foreach name $loops {
        foreach node {y x o} { lappend saves v(${node}${name}p) v(${node}${name}n) }
        lappend saves i(vtx${name}p) i(vtx${name}n)
    }
    lappend lines "" ".control" "set num_threads=1" {*}[bias_op iba] "save $saves" \
        "" "* VOLTAGE INJECTION, THEN CURRENT INJECTION" "ac dec 40 1 1e9"
    foreach name $loops {
        foreach side {p n} {
            lappend lines "alter @vtx$name$side\[acmag\]=0" "alter @it$name$side\[acmag\]=1"
        }
    }
    lappend lines "ac dec 40 1 1e9"
    foreach name $loops { lappend lines {*}[loop_gain_lines $name] }
    lappend lines "let cin_side = -imag(ac1.i(vcdp) - ac1.i(vcdn))/(2*pi*frequency)"

    # A failed meas keeps the vector's old value, so every result starts at a sentinel and is
    # echoed only when it has moved.
    lappend lines "" "* MEASUREMENTS"
    set results {cin_f}
    foreach name $loops { lappend results ugf_$name beta_$name }
    foreach result $results { lappend lines "let $result = -1e30" }
    lappend lines "meas ac cin_f find cin_side at=100k"
    foreach name $loops {
        lappend lines "meas ac ugf_$name when t${name}_db=0 fall=1" "meas ac beta_$name find b$name at=10k"
    }
    foreach result $results {
        lappend lines "if $result gt -1e29" "  echo \"$result = \$&$result\"" "end"
    }
    lappend lines ".endc" ".end"
    write $path $lines
}

# GAIN SWEEP DECK
# An operating point and a 1 Hz gain at each output, the offset split between the two feedback paths
proc ota_params::sweep_deck {path ota} {
    variable points
    if {$ota == 1} {
        set lines [head "OTA1 gain against output voltage in the first integrator"]
        lappend lines {*}[input_lines] {*}[bias 1 {iba}] {*}[ota1_integrating]
    } else {
        set lines [head "OTA2 gain against output voltage in the second integrator"]
        lappend lines {*}[bias 2 {iba}] {*}[ota2_integrating]
    }
    lappend lines "" ".control" "set num_threads=1" {*}[bias_op iba] "save v(xap) v(xan) v(oap) v(oan)"
    set index 0
    foreach point $points {
        lappend lines "" [format "alter @vxa\[dc\]=%.4f" [expr {$point / 2}]] \
            [format "alter @vxb\[dc\]=%.4f" [expr {-$point / 2}]] \
            "op" "let out_$index = v(oap) - v(oan)" "echo \"out_$index = \$&out_$index\"" \
            "ac lin 1 1 1" "let gain_$index = mag((v(oap) - v(oan))/(v(xap) - v(xan)))" \
            "echo \"gain_$index = \$&gain_$index\""
        incr index
    }
    lappend lines ".endc" ".end"
    write $path $lines
}

# SLEW DECKS
# D turns over Cs1 between the references, which moves x1 by 0.3 V differential, the largest
# travel of the loop. With 2 pF in Cs1 a 0.6 V step does not finish within P2 at ss_cold.
# The DC feedback is 1 GOhm, open for the run.
proc ota_params::ota1_slew_deck {path} {
    variable ota1_steps
    variable window
    lassign $ota1_steps first second
    set lines [head "OTA1 slew in the first integrator"]
    lappend lines {*}[input_lines] {*}[bias 1 {iba}]
    lappend lines "" "* DECISION" \
        {*}[control d1 [list 1 [expr {$first - 5e-9}] 0 $second 1]] \
        {*}[control d0 [list 0 $first 1 [expr {$second - 5e-9}] 0]]
    lappend lines "" "* INTEGRATING PHASE" \
        "xa vdd 0 xap xan oap oan iba vcm lo hi hi lo ota" \
        "xia inp inn vrefp vrefn xap xan oap oan vcm vcm vcm lo hi d1 d1b d0 d0b d1 d1b d0 d0b lo hi hi lo hi lo lo hi vdd 0 integrator1_sc" \
        "xla oap oan vrefp vrefn vcm lda ldb ldc ldd hi lo hi lo lo hi lo hi lo hi lo hi vdd 0 integrator2_sc" \
        "* estimated wire loads" "cwap xap 0 5f" "cwan xan 0 5f" "cwop oap 0 20f" "cwon oan 0 20f" \
        "* OTA nodes of the load integrator held at VCM" \
        "vlda lda vcm 0" "vldb ldb vcm 0" "vldc ldc vcm 0" "vldd ldd vcm 0" \
        "rfap oap xan 1G" "rfan oan xap 1G"
    lappend lines {*}[servo a iba oap oan {r 1G}]
    lappend lines {*}[slew_control $path [expr {$second + $window}]]
    write $path $lines
}

# The second integrator holds x1 sampled at +1.2 V, integrates it, samples -1.2 V and integrates
# again, in the clock generator's order of edges.
proc ota_params::ota2_slew_deck {path} {
    variable ota2_steps
    variable window
    lassign $ota2_steps first second
    set hold [expr {$second - 0.5e-6}]
    set lines [head "OTA2 slew in the second integrator"]
    lappend lines {*}[bias 2 {iba}]
    lappend lines "" "* PHASES" \
        {*}[control vcm2 [list 1 [expr {$first - 40e-9}] 0 [expr {$hold + 40e-9}] 1 [expr {$second - 40e-9}] 0]] \
        {*}[control smp2 [list 1 [expr {$first - 30e-9}] 0 [expr {$hold + 50e-9}] 1 [expr {$second - 30e-9}] 0]] \
        {*}[control x2 [list 0 $first 1 $hold 0 $second 1]] \
        {*}[control d2p [list 0 [expr {$first + 10e-9}] 1 [expr {$hold + 10e-9}] 0]] \
        {*}[control d2n [list 0 [expr {$second + 10e-9}] 1]] \
        [format "vx1p x1p 0 pwl(0 1.5 %.9g 1.5 %.9g 0.3)" [expr {$hold + 100e-9}] [expr {$hold + 110e-9}]] \
        [format "vx1n x1n 0 pwl(0 0.3 %.9g 0.3 %.9g 1.5)" [expr {$hold + 100e-9}] [expr {$hold + 110e-9}]]
    lappend lines "" "* SECOND INTEGRATOR" \
        "xa vdd 0 xap xan oap oan iba vcm hi lo lo hi ota" \
        "xna x1p x1n vrefp vrefn vcm xap xan oap oan smp2 smp2b vcm2 vcm2b x2 x2b d2p d2pb d2n d2nb lo hi vdd 0 integrator2_sc" \
        "xka vdd 0 oap oan lo hi da dba douta comparator" \
        "* estimated wire loads" "cwap xap 0 5f" "cwan xan 0 5f" "cwop oap 0 20f" "cwon oan 0 20f" \
        "* resonator input plates" "crap oap 0 25f" "cran oan 0 25f" \
        "rfap oap xan 1G" "rfan oan xap 1G"
    lappend lines {*}[servo a iba oap oan {r 1G}]
    lappend lines {*}[slew_control $path [expr {$second + $window}]]
    write $path $lines
}

proc ota_params::slew_control {path stop} {
    return [list "" ".control" "set num_threads=1" {*}[bias_op iba] "" "save v(oap) v(oan)" \
                [format "tran 1n %.9g 0 2n" $stop] \
                "let out = v(oap) - v(oan)" "set wr_singlescale" "set wr_vecnames" \
                "wrdata [file rootname $path].out out" ".endc" ".end"]
}

# NOISE DECK
# The outputs close the loop at DC through 1 TH and the CMFB node is held by a servo through 1 TH,
# so the OTA is open at every frequency of the sweeps with its integrating-phase switches.
proc ota_params::noise_deck {path spectrum gain load} {
    set lines [list "OTA1 input noise" ".include [loop::setting SIGNOFF_HEADER]" \
                   ".include [netlist]" \
                   "vdd vdd 0 {vdd}" "von hi 0 {vdd}" "voff lo 0 0" \
                   "vrp vrp_source 0 1.2" "rrp vrp_source vrefp 100" "crp vrefp 0 1n" \
                   "vrn vrn_source 0 0.6" "rrn vrn_source vrefn 100" "crn vrefn 0 1n"]
    lappend lines {*}[bias 1 ib]
    lappend lines "" "xota vdd 0 inp inn outp outn ib vcm lo hi hi lo ota" \
        "lfp outp inn 1T" "lfn outn inp 1T" \
        "vin in 0 dc 0 ac 1" "cin in inp 1" "cref inn 0 1" \
        "clp outp 0 $load" "cln outn 0 $load" \
        "bservo servo 0 v=v(ib)+(v(outp)+v(outn))/2-v(vcm)" "lservo servo xota.cmfb 1T" \
        "" ".control" "set num_threads=1" {*}[bias_op ib] \
        "noise v(outp,outn) vin dec 20 1 100meg" "setplot noise1" "wrdata $spectrum inoise_spectrum" \
        "ac dec 20 1 1g" "let open_loop = mag(v(outp) - v(outn))" "wrdata $gain open_loop" \
        ".endc" ".end"
    write $path $lines
}

# OUTPUT RANGE DECK
# benches/ota_swing.sp as it stands, on this run's models and cells, whose own copies are dropped
proc ota_params::swing_deck {path} {
    variable root
    set channel [open [file join $root benches ota_swing.sp] r]
    set deck [split [read $channel] \n]
    close $channel
    set lines [list [lindex $deck 0] ".include [loop::setting SIGNOFF_HEADER]" ".include [netlist]"]
    foreach line [lrange $deck 1 end] {
        if {[regexp -nocase {^\s*\.(include|lib)\s} $line]} continue
        lappend lines $line
    }
    write $path $lines
}

proc ota_params::write {path lines} {
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

# READING
proc ota_params::read_pairs {path} {
    if {![file exists $path]} { error "$path was not written" }
    set channel [open $path r]
    set pairs {}
    while {[gets $channel line] >= 0} {
        if {[llength $line] < 2} continue
        lassign $line frequency value
        if {![string is double -strict $frequency] || ![string is double -strict $value]} {
            error "$path: garbled line: $line"
        }
        lappend pairs [list $frequency $value]
    }
    close $channel
    if {[llength $pairs] < 20} { error "$path holds too few points" }
    return $pairs
}

# Decks side by side, one ngspice each. Notes on stderr would break lines of stdout, so the two
# go to separate files.
proc ota_params::run {folder names} {
    set here [pwd]
    cd $folder
    set pipes {}
    foreach name $names {
        lappend pipes $name [open "|ngspice -b $name.sp >$name.log 2>$name.err" w]
    }
    set failures {}
    foreach {name pipe} $pipes {
        if {[catch {close $pipe} message]} { lappend failures "$name: $message" }
    }
    cd $here
    if {[llength $failures]} { error "ngspice failed: [join $failures {; }]" }
}

# ngspice -b exits 0 when an analysis aborts, so its log is read for the failure.
proc ota_params::check_log {log} {
    set channel [open $log r]
    set text [read $channel]
    close $channel
    foreach pattern {{simulation\(s\) aborted} {^Error} {Timestep too small} {singular matrix}} {
        if {[regexp -line -nocase -- $pattern $text match]} {
            error "$log: $match"
        }
    }
    return $text
}

proc ota_params::value {text name log} {
    if {![regexp -line "^$name = (\\S+)\\s*$" $text -> value] || ![string is double -strict $value]} {
        error "$log: no $name"
    }
    return $value
}

# First frequency at which the open-loop gain falls below one
proc ota_params::unity_gain {response} {
    foreach pair $response {
        lassign $pair frequency magnitude
        if {$magnitude < 1.0} { return $frequency }
    }
    error "the open-loop gain never falls below one"
}

# FLICKER THROUGH THE SAMPLING TRANSFERS
# The white floor is the lowest density from 10 kHz to a tenth of the unity-gain frequency, and
# the flicker part is fitted as k/f^alpha from 1 Hz to 100 Hz after the floor is taken off.
proc ota_params::flicker_fit {noise unity} {
    set floor 1e30
    foreach pair $noise {
        lassign $pair frequency density
        if {$frequency >= 1e4 && $frequency <= $unity / 10} {
            set floor [expr {min($floor, $density * $density)}]
        }
    }
    set n 0
    set sx 0.0
    set sy 0.0
    set sxx 0.0
    set sxy 0.0
    foreach pair $noise {
        lassign $pair frequency density
        if {$frequency < 1 || $frequency > 100} continue
        set flicker [expr {$density * $density - $floor}]
        if {$flicker <= 0} continue
        set x [expr {log($frequency)}]
        set y [expr {log($flicker)}]
        incr n
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $x * $x}]
        set sxy [expr {$sxy + $x * $y}]
    }
    if {$n < 10 || $floor >= 1e30} {
        error "no flicker region or no white floor in the spectrum"
    }
    set slope [expr {($n * $sxy - $sx * $sy) / ($n * $sxx - $sx * $sx)}]
    set alpha [expr {-$slope}]
    if {$alpha < 0.5 || $alpha > 1.5} {
        error "flicker slope $alpha is outside 0.5 to 1.5"
    }
    return [list [expr {exp(($sy - $slope * $sx) / $n)}] $alpha $floor]
}

# In-band k/f^alpha sampled once a period (plain) and as the difference of two samples half a
# period apart (CDS), |1 - z^-1/2|^2 = 4 sin^2(pi f / 2 fs). Aliases from every multiple of fs
# up to the given count fold into the band. Returns the two in V^2.
proc ota_params::flicker_in_band {k alpha aliases} {
    variable fs
    variable pi
    variable band_low
    variable band_high
    set steps 2000
    set ratio [expr {pow($band_high / $band_low, 1.0 / $steps)}]
    set plain 0.0
    set shaped 0.0
    for {set i 0} {$i < $steps} {incr i} {
        set f1 [expr {$band_low * pow($ratio, $i)}]
        set f2 [expr {$f1 * $ratio}]
        set width [expr {$f2 - $f1}]
        set f [expr {sqrt($f1 * $f2)}]
        set images [list $f]
        for {set m 1} {$m <= $aliases} {incr m} {
            lappend images [expr {$m * $fs - $f}] [expr {$m * $fs + $f}]
        }
        foreach image $images {
            set density [expr {$k * pow($image, -$alpha) * $width}]
            set s [expr {sin($pi * $image / (2 * $fs))}]
            set plain [expr {$plain + $density}]
            set shaped [expr {$shaped + $density * 4 * $s * $s}]
        }
    }
    return [list $plain $shaped]
}

# S(f) = white + flicker/f, least squares on the relative error from 1 Hz to a tenth of the
# unity-gain frequency
proc ota_params::white_flicker_fit {noise unity} {
    set s11 0.0
    set s12 0.0
    set s22 0.0
    set r1 0.0
    set r2 0.0
    set used {}
    foreach pair $noise {
        lassign $pair frequency density
        if {$frequency < 1 || $frequency > $unity / 10} continue
        set power [expr {$density * $density}]
        set u [expr {1.0 / $power}]
        set v [expr {1.0 / ($frequency * $power)}]
        set s11 [expr {$s11 + $u * $u}]
        set s12 [expr {$s12 + $u * $v}]
        set s22 [expr {$s22 + $v * $v}]
        set r1 [expr {$r1 + $u}]
        set r2 [expr {$r2 + $v}]
        lappend used $frequency $power
    }
    if {[llength $used] < 40} { error "too few noise points below a tenth of the unity-gain frequency" }
    set determinant [expr {$s11 * $s22 - $s12 * $s12}]
    set white [expr {($r1 * $s22 - $r2 * $s12) / $determinant}]
    set flicker [expr {($r2 * $s11 - $r1 * $s12) / $determinant}]
    if {$white <= 0 || $flicker <= 0} { error "white and 1/f fit gave $white and $flicker" }
    foreach {frequency power} $used {
        set fitted [expr {$white + $flicker / $frequency}]
        if {abs(log($fitted / $power)) > log(1.5)} {
            error [format "white and 1/f fit is off by more than half at %.4g Hz" $frequency]
        }
    }
    return [list $white $flicker]
}

# SLEW
# The kick through Cs1 first drives the output the wrong way, so the slope is taken from 30% to
# 70% of the travel from the far point of the kick to the value at the window's end.
proc ota_params::slew_rate {path start stop} {
    set channel [open $path r]
    gets $channel
    set rows {}
    while {[gets $channel line] >= 0} {
        if {[llength $line] != 2} continue
        lassign $line time out
        if {![string is double -strict $time] || ![string is double -strict $out]} {
            error "$path: garbled row: $line"
        }
        if {$time >= $start - 2e-9 && $time <= $stop} { lappend rows $time $out }
    }
    close $channel
    if {[llength $rows] < 200} { error "$path: too few points from $start to $stop s" }
    set before [lindex $rows 1]
    set after [lindex $rows end]
    if {abs($after - $before) < 0.2} {
        error [format "%s: the output moved %.3f V, not a large step" $path [expr {$after - $before}]]
    }
    set sign [expr {$after > $before ? 1 : -1}]
    set far $before
    foreach {time out} $rows {
        if {$sign * $out < $sign * $far} { set far $out }
    }
    set travel [expr {$sign * ($after - $far)}]
    set crossings {}
    foreach fraction {0.3 0.7} {
        set level [expr {$sign * $far + $fraction * $travel}]
        set previous ""
        set crossed ""
        set reached 0
        foreach {time out} $rows {
            if {$sign * $out == $sign * $far} { set reached 1 }
            if {$reached && $previous ne "" && $sign * $out >= $level} {
                lassign $previous t0 y0
                set y1 [expr {$sign * $out}]
                set crossed [expr {$t0 + ($time - $t0) * ($level - $y0) / ($y1 - $y0)}]
                break
            }
            set previous [list $time [expr {$sign * $out}]]
        }
        if {$crossed eq ""} { error "$path: no crossing of $fraction of the step" }
        lappend crossings $crossed
    }
    lassign $crossings t30 t70
    return [expr {0.4 * $travel / ($t70 - $t30)}]
}

# MEASUREMENT
# Returns a dict of parameters in SI units (gains in V/V, except the dB minimum for the report).
proc ota_params::measure {folder} {
    variable points
    variable a1
    variable fs
    variable pi
    variable band_high
    variable ota1_steps
    variable ota2_steps
    variable window
    file mkdir $folder
    loop::prepare $folder
    set spectrum [file join $folder ota1_noise_spectrum.txt]
    set gain [file join $folder ota1_noise_gain.txt]
    file delete -force $spectrum $gain {*}[glob -nocomplain -directory $folder *.out]

    # DECKS, TWO AT A TIME
    foreach ota {1 2} {
        small_deck [file join $folder ota${ota}_small.sp] $ota
        sweep_deck [file join $folder ota${ota}_sweep.sp] $ota
    }
    ota1_slew_deck [file join $folder ota1_slew.sp]
    ota2_slew_deck [file join $folder ota2_slew.sp]
    noise_deck [file join $folder ota1_noise.sp] $spectrum $gain 1.8p
    swing_deck [file join $folder ota_swing.sp]
    foreach pair {{ota1_sweep ota2_sweep} {ota1_slew ota2_slew} {ota1_small ota2_small} {ota1_noise ota_swing}} {
        run $folder $pair
    }
    set vdd [loop::setting SIGNOFF_VDD]
    foreach name {ota1_sweep ota2_sweep ota1_slew ota2_slew ota1_small ota2_small ota1_noise ota_swing} {
        check_log [file join $folder $name.err]
        set text($name) [check_log [file join $folder $name.log]]
        if {$name ne "ota_swing"} {
            set bias($name) [bias_figures $text($name) [file join $folder $name.log] $vdd]
        }
    }
    set result $bias(ota1_small)

    # OUTPUT RANGE
    # Each side's lowest and highest output with 60 dB of DC gain, OTA1 on IB1 and OTA2 on IB2
    set log [file join $folder ota_swing.log]
    foreach name {out_low_v out_high_v out_half_low_v out_half_high_v} {
        dict set result $name [value $text(ota_swing) $name $log]
    }

    foreach ota {1 2} {
        # GAIN AGAINST OUTPUT VOLTAGE
        set log [file join $folder ota${ota}_sweep.log]
        set table {}
        set lowest ""
        for {set index 0} {$index < [llength $points]} {incr index} {
            set out [value $text(ota${ota}_sweep) out_$index $log]
            set gain_v [value $text(ota${ota}_sweep) gain_$index $log]
            # a point whose operating point failed would repeat the one before
            if {abs($out - [lindex $points $index]) > 0.01} {
                error "$log: output $out V at the point for [lindex $points $index] V"
            }
            if {$gain_v <= 1} { error "$log: gain $gain_v at $out V" }
            lappend table [list [format %.4f [expr {abs($out) < 5e-5 ? 0.0 : $out}]] [format %.5g $gain_v]]
            if {abs($out) <= 0.3 + 1e-3 && ($lowest eq "" || $gain_v < $lowest)} { set lowest $gain_v }
        }
        dict set result ota${ota}_gain_table $table
        dict set result ota${ota}_gain_min_db [format %.3f [expr {20 * log10($lowest)}]]

        # INPUT CAPACITANCE, FEEDBACK FACTOR AND BANDWIDTH
        set log [file join $folder ota${ota}_small.log]
        set cin [value $text(ota${ota}_small) cin_f $log]
        set unity [value $text(ota${ota}_small) ugf_a $log]
        set beta [value $text(ota${ota}_small) beta_a $log]
        if {$cin <= 0 || $unity <= 0 || $beta <= 0 || $beta >= 1} {
            error "$log: input capacitance $cin F, loop unity gain at $unity Hz, beta $beta"
        }
        dict set result ota${ota}_cin_f [format %.5g $cin]
        dict set result ota${ota}_beta [format %.4f $beta]
        dict set result ota${ota}_gbw_hz [format %.5g [expr {$unity / $beta}]]
        set closed($ota) $unity
        set feedback($ota) $beta

        # SLEW
        set path [file join $folder ota${ota}_slew.out]
        set rates {}
        foreach start [set ota${ota}_steps] {
            lappend rates [slew_rate $path $start [expr {$start + $window}]]
        }
        dict set result ota${ota}_slew_v_per_s [format %.5g [tcl::mathfunc::min {*}$rates]]
    }
    set log [file join $folder ota1_small.log]
    set follower [value $text(ota1_small) ugf_f $log]
    if {$follower <= 0} { error "$log: follower loop unity gain at $follower Hz" }
    dict set result ota1_follower_bw_hz [format %.5g $follower]

    # NOISE
    # Both CDS samples keep the summing node's noise on its parasitics as well as on Cs1, so at
    # the input their difference counts (Cs1 + Cp)/Cs1 times, which beta gives as (1/beta - 1)/a1.
    set noise [read_pairs $spectrum]
    set unity [unity_gain [read_pairs $gain]]
    lassign [white_flicker_fit $noise $unity] white flicker
    set scale [expr {pow((1.0 / $feedback(1) - 1) / $a1, 2)}]
    set sampled [expr {$white * $pi / 2 * ($follower + $closed(1))}]
    set thermal [expr {$sampled * 2 * $band_high / $fs}]
    set aliases [expr {int($pi / 2 * $follower / $fs)}]
    set residual [lindex [flicker_in_band $flicker 1.0 $aliases] 1]
    set in_band [expr {$scale * ($thermal + $residual)}]
    dict set result ota1_noise_white_v2_hz [format %.5g $white]
    dict set result ota1_noise_flicker_v2 [format %.5g $flicker]
    dict set result ota1_inband_noise_nv2 [format %.4g [expr {$in_band * 1e9}]]
    dict set result ota1_noise_sample_v2 [format %.5g [expr {$in_band * $fs / (2 * $band_high)}]]
    return $result
}
