#!/usr/bin/env tclsh
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts model.tcl]

set folder $env(SIGNOFF_DIR)
set amplitude [expr {pow(10, -3 / 20.0)}]
set tone [list +amplitude=$amplitude +bin=77 +phase=0 +length=65536 +cycles=[expr {512 + 65536}]]

# BLOCK RUNS
lassign [model::measure $folder] parameters blocks

# TONE, WITH AND WITHOUT NOISE
dict set parameters SEED 1
model::build [file join $folder noisy] $parameters
set noisy [model::run [file join $folder noisy] tone {*}$tone]
set sigma [dict get $parameters NOISE_SIGMA]
dict set parameters NOISE_SIGMA 0.0
model::build [file join $folder quiet] $parameters
set quiet [model::run [file join $folder quiet] tone {*}$tone]
set figures [model::tone_figures [dict get $noisy bits]]
set quiet_figures [model::tone_figures [dict get $quiet bits]]

# IN-BAND BUDGET
# Differential signal power of the tone, and what each source leaves in the 1 kHz band
set signal_v2 [expr {pow($amplitude * $model::full_scale, 2) / 2}]
set quantization [expr {$signal_v2 * pow(10, -[dict get $quiet_figures sndr_db] / 10) * 1e9}]
set total [expr {$signal_v2 * pow(10, -[dict get $figures sndr_db] / 10) * 1e9}]

# FIGURES
foreach name {ib1_ua ib2_ua vcm_v} {
    puts [format "%s = %.4f" $name [dict get $blocks $name]]
}
puts [format "x1_clip_v = %.4f" [dict get $parameters X1_CLIP]]
puts [format "x2_clip_v = %.4f" [dict get $parameters X2_CLIP]]
puts [format "sndr_db = %.3f" [dict get $figures sndr_db]]
puts [format "snr_db = %.3f" [dict get $figures snr_db]]
puts [format "hd3_dbc = %.2f" [dict get $figures hd3_dbc]]
puts [format "sndr_noiseless_db = %.3f" [dict get $quiet_figures sndr_db]]
puts [format "quantization_nv2 = %.4f" $quantization]
puts [format "ktc_nv2 = %.4f" [dict get $blocks ktc_inband_nv2]]
puts [format "ota1_noise_nv2 = %.4f" [dict get $blocks ota1_inband_noise_nv2]]
puts [format "inband_nv2 = %.4f" $total]
puts [format "x1_peak_v = %.4f" [dict get $noisy x1_peak_v]]
puts [format "x2_peak_v = %.4f" [dict get $noisy x2_peak_v]]
puts [format "x2_offset_mv = %.4f" [expr {[dict get $blocks x2_offset_v] * 1e3}]]
foreach name {a1 g a2 b2 offset_fs comparator_offset_v ota1_gbw_hz ota1_slew_v_per_s ota2_gbw_hz ota2_slew_v_per_s} {
    puts [format "%s = %.6g" $name [dict get $blocks $name]]
}
foreach stage {1 2} {
    puts [format "ota${stage}_gain_fit_db = %.2f" [expr {-20 * log10([dict get $parameters INV_GAIN${stage}_0])}]]
}
puts [format "noise_sigma_uv = %.3f" [expr {$sigma * 1e6}]]
