source [file join [file dirname [info script]] .. tcl mc.tcl]

# SAMPLE TIMING
# A bit tracks hold A and hold B 40 ns apart. The preamp output is stored when auto-zero
# ends and read at the cclk edge 10 ns later, so its own noise enters as that difference.
# The clamp noise is stored once.
set holds_apart 40e-9
set stored_to_read 10e-9

set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]
foreach {name file delay} [list \
    hold_diff_uv noise_hold.txt $holds_apart \
    clamp_uv noise_clamp.txt 0 \
    preamp_cds_uv noise_compare.txt $stored_to_read] {
    set data [lahmeas::read_wrdata [file join $folder $file] {frequency onoise_spectrum}]
    set rms [mc::sampled_noise [lahmeas::column $data frequency] [lahmeas::column $data onoise_spectrum] $delay]
    puts [format "%s = %.2f" $name [expr {1e6 * $rms}]]
}
