set fs 256e3
set band_low [expr {3 * $fs / 65536}]
set band_high 1000.0
set beta 0.77
set load 1.8p
set pi [expr {acos(-1)}]

set work $env(SIGNOFF_DIR)
set spectrum [file join $work cds_noise_spectrum.txt]
set gain [file join $work cds_noise_gain.txt]
file delete -force $spectrum $gain

# DECK
# The outputs close the loop at DC through 1 TH and the CMFB node is held by a servo through 1 TH,
# so the OTA is open at every frequency of the sweeps with its integrating-phase switches.
set deck [file join $work cds_noise.sp]
set channel [open $deck w]
puts $channel "OTA1 input noise for the CDS estimate
.include $env(SIGNOFF_HEADER)
.include $env(SIGNOFF_NETLIST)
vdd vdd 0 {vdd}
von hi 0 {vdd}
voff lo 0 0
vcm vcm 0 0.9
ibias vdd ib 1u
xota vdd 0 inp inn outp outn ib vcm lo hi hi lo ota
lfp outp inn 1T
lfn outn inp 1T
vin in 0 dc 0 ac 1
cin in inp 1
cref inn 0 1
clp outp 0 $load
cln outn 0 $load
bservo servo 0 v=v(ib)+(v(outp)+v(outn))/2-v(vcm)
lservo servo xota.cmfb 1T
.control
set num_threads=1
noise v(outp,outn) vin dec 20 1 100meg
setplot noise1
wrdata $spectrum inoise_spectrum
ac dec 20 1 1g
let open_loop = mag(v(outp) - v(outn))
wrdata $gain open_loop
.endc
.end"
close $channel

if {[catch {exec ngspice -b $deck >& [file join $work cds_noise.log]} message]} {
    puts stderr "cds_noise: ngspice failed: $message"
    exit 1
}

proc read_pairs {path} {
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

if {[catch {
    set noise [read_pairs $spectrum]
    set response [read_pairs $gain]
} message]} {
    puts stderr "cds_noise: $message"
    exit 1
}

# UNITY-GAIN FREQUENCY AND THE SAMPLED NOISE BANDWIDTH
set unity 0
foreach pair $response {
    lassign $pair frequency magnitude
    if {$magnitude < 1.0} {
        set unity $frequency
        break
    }
}
if {$unity <= 0} {
    puts stderr "cds_noise: the open-loop gain never falls below one"
    exit 1
}
set aliases [expr {int($pi / 2 * $beta * $unity / $fs)}]

# FLICKER FIT
# The white floor is the lowest density from 10 kHz to a tenth of the unity-gain frequency, and
# the flicker part is fitted as k/f^alpha from 1 Hz to 100 Hz after the floor is taken off.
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
    puts stderr "cds_noise: no flicker region or no white floor in the spectrum"
    exit 1
}
set slope [expr {($n * $sxy - $sx * $sy) / ($n * $sxx - $sx * $sx)}]
set alpha [expr {-$slope}]
set k [expr {exp(($sy - $slope * $sx) / $n)}]
if {$alpha < 0.5 || $alpha > 1.5} {
    puts stderr "cds_noise: flicker slope $alpha is outside 0.5 to 1.5"
    exit 1
}

# IN-BAND FLICKER THROUGH THE TWO SAMPLING TRANSFERS
# Without CDS the OTA's noise is sampled once a period; with CDS the difference of two samples half
# a period apart is kept, |1 - z^-1/2|^2 = 4 sin^2(pi f / 2 fs). Aliases from every multiple of fs
# below the noise bandwidth fold into the band.
proc flicker {f} {
    upvar #0 k k alpha alpha
    return [expr {$k * pow($f, -$alpha)}]
}
proc cds {f} {
    upvar #0 pi pi fs fs
    set s [expr {sin($pi * $f / (2 * $fs))}]
    return [expr {4 * $s * $s}]
}
set steps 2000
set ratio [expr {pow($band_high / $band_low, 1.0 / $steps)}]
set plain 0.0
set shaped 0.0
for {set i 0} {$i < $steps} {incr i} {
    set f1 [expr {$band_low * pow($ratio, $i)}]
    set f2 [expr {$f1 * $ratio}]
    set f [expr {sqrt($f1 * $f2)}]
    set width [expr {$f2 - $f1}]
    set plain [expr {$plain + [flicker $f] * $width}]
    set shaped [expr {$shaped + [flicker $f] * [cds $f] * $width}]
    for {set m 1} {$m <= $aliases} {incr m} {
        foreach image [list [expr {$m * $fs - $f}] [expr {$m * $fs + $f}]] {
            set plain [expr {$plain + [flicker $image] * $width}]
            set shaped [expr {$shaped + [flicker $image] * [cds $image] * $width}]
        }
    }
}

puts "cds_noise: an estimate from the OTA's .noise spectrum through the sampling transfers, not a transient noise run"
puts [format "flicker_alpha = %.3f" $alpha]
puts [format "unity_gain_mhz = %.3f" [expr {$unity / 1e6}]]
puts [format "aliases = %d" $aliases]
puts [format "flicker_plain_nv2 = %.4g" [expr {$plain * 1e9}]]
puts [format "flicker_cds_nv2 = %.4g" [expr {$shaped * 1e9}]]
puts [format "flicker_reduction_db = %.2f" [expr {10 * log10($plain / $shaped)}]]
