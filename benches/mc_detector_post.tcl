source [file join [file dirname [info script]] .. tcl mc.tcl]

set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]
set steps [mc::read_steps [file join $folder mc_detector.txt]]
set result [mc::detector_offset $steps]

puts [format "band_db = %.5f" [expr {abs([dict get $result flip_db])}]]
foreach name {offset_uv envdet_uv preamp_uv sacmp_uv} {
    puts [format "%s = %.2f" $name [dict get $result $name]]
}
puts [format "gain_mv_per_db = %.3f" [dict get $result gain_mv_per_db]]
puts [format "preamp_gain = %.3f" [dict get $result preamp_gain]]
puts [format "resolution_db = %.6f" [dict get $result resolution_db]]
