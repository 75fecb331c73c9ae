# In-band figures of a bitstream spectrum
package require math::fourier

namespace eval spectrum {}

# Power in each bin up to half the length, Hann window
proc spectrum::power {samples} {
    set length [llength $samples]
    if {$length < 16 || ($length & ($length - 1)) != 0} {
        error "spectrum needs a power-of-two length of at least 16, got $length"
    }
    set windowed {}
    set index 0
    foreach sample $samples {
        set weight [expr {0.5 - 0.5 * cos(2.0 * acos(-1) * $index / $length)}]
        lappend windowed [expr {$sample * $weight}]
        incr index
    }
    set bins {}
    foreach term [lrange [math::fourier::dft $windowed] 0 [expr {$length / 2}]] {
        lassign $term real imaginary
        lappend bins [expr {$real * $real + $imaginary * $imaginary}]
    }
    return $bins
}

proc spectrum::band_sum {bins first last} {
    set sum 0.0
    for {set k $first} {$k <= $last} {incr k} {
        set sum [expr {$sum + [lindex $bins $k]}]
    }
    return $sum
}

# SNDR, SNR and the third harmonic in dB, signal at bin with +-3 bins of leakage
proc spectrum::figures {bins signal_bin band_first band_last} {
    set signal [band_sum $bins [expr {$signal_bin - 3}] [expr {$signal_bin + 3}]]
    set inband [band_sum $bins $band_first $band_last]
    set distortion_noise [expr {$inband - $signal}]
    set harmonics 0.0
    set third 0.0
    foreach order {2 3 4 5} {
        set centre [expr {$order * $signal_bin}]
        if {$centre + 3 > $band_last} break
        set power [band_sum $bins [expr {$centre - 3}] [expr {$centre + 3}]]
        set harmonics [expr {$harmonics + $power}]
        if {$order == 3} { set third $power }
    }
    if {$signal <= 0.0 || $distortion_noise <= 0.0} {
        error "no signal or no noise in band"
    }
    set noise [expr {$distortion_noise - $harmonics}]
    dict set result sndr_db [expr {10.0 * log10($signal / $distortion_noise)}]
    dict set result snr_db [expr {10.0 * log10($signal / $noise)}]
    dict set result hd3_dbc [expr {$third > 0 ? 10.0 * log10($third / $signal) : -999.0}]
    return $result
}
