source [file join [file dirname [file normalize [info script]]] ota_params.tcl]

set beta 0.77
set load 1.8p

set work [loop::setting SIGNOFF_DIR]
set spectrum [file join $work cds_noise_spectrum.txt]
set gain [file join $work cds_noise_gain.txt]
file delete -force $spectrum $gain

set deck [file join $work cds_noise.sp]
ota_params::noise_deck $deck $spectrum $gain $load
set log [file join $work cds_noise.log]
if {[catch {exec ngspice -b $deck >& $log} message]} {
    puts stderr "cds_noise: ngspice failed: $message"
    exit 1
}
if {[catch {ota_params::bias_figures [ota_params::check_log $log] $log [loop::setting SIGNOFF_VDD]} bias]} {
    puts stderr "cds_noise: $bias"
    exit 1
}

# UNITY-GAIN FREQUENCY, FLICKER FIT AND THE TWO SAMPLING TRANSFERS
# Aliases from every multiple of fs below the sampled noise bandwidth fold into the band.
if {[catch {
    set noise [ota_params::read_pairs $spectrum]
    set unity [ota_params::unity_gain [ota_params::read_pairs $gain]]
    set aliases [expr {int($ota_params::pi / 2 * $beta * $unity / $ota_params::fs)}]
    lassign [ota_params::flicker_fit $noise $unity] k alpha
    lassign [ota_params::flicker_in_band $k $alpha $aliases] plain shaped
} message]} {
    puts stderr "cds_noise: $message"
    exit 1
}

puts "cds_noise: an estimate from the OTA's .noise spectrum through the sampling transfers, not a transient noise run"
dict for {name value} $bias {
    puts [format "%s = %.4f" $name $value]
}
puts [format "flicker_alpha = %.3f" $alpha]
puts [format "unity_gain_mhz = %.3f" [expr {$unity / 1e6}]]
puts [format "aliases = %d" $aliases]
puts [format "flicker_plain_nv2 = %.4g" [expr {$plain * 1e9}]]
puts [format "flicker_cds_nv2 = %.4g" [expr {$shaped * 1e9}]]
puts [format "flicker_reduction_db = %.2f" [expr {10 * log10($plain / $shaped)}]]
