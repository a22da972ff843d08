source [file join [file dirname [info script]] .. tcl mc.tcl]

# The comparator's noise referred to its differential input, over the window in which its
# inputs integrate: the first phase that the deck's transient measured.
set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]
set channel [open [file join $folder run.log]]
set log [read $channel]
close $channel
set phase [expr {1e-12 * [mc::read_echo $log phase_ps]}]

set data [lahmeas::read_wrdata [file join $folder noise_comparator.txt] {frequency inoise_spectrum}]
set rms [mc::window_noise [lahmeas::column $data frequency] [lahmeas::column $data inoise_spectrum] $phase]
puts [format "comparator_uv = %.1f" [expr {1e6 * $rms}]]
