source [file join [file dirname [info script]] .. tcl lahmeas.tcl]
source [file join [file dirname [info script]] stack_fets.tcl]

set from [expr {[llength $argv] > 0 ? [lindex $argv 0] : 0.0}]
set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]
set data [lahmeas::read_wrdata [file join $folder stress.txt]]
set result [lahmeas::stack_stress $data $fets $from]

puts [format "vds_max_v = %.4f" [dict get $result vds_max]]
puts [format "vgd_max_v = %.4f" [dict get $result vgd_max]]
puts "worst Vds on [dict get $result vds_max_fet], worst Vgd on [dict get $result vgd_max_fet]"

# PADS AND CLAMP
set clamp [lahmeas::pad_clamp [lahmeas::read_wrdata [file join $folder clamp.txt]] {v(outp) v(outm)} $from]
puts [format "pad_peak_v = %.4f" [dict get $clamp pad_max]]
puts [format "pad_low_v = %.4f" [dict get $clamp pad_min]]
puts [format "clamp_peak_ua = %.4f" [expr {1e6 * [dict get $clamp clamp_max]}]]
puts "highest pad [dict get $clamp pad_max_node], most conduction in [dict get $clamp clamp_max_diode]"

# KNEES AT THE TROUGH
# with a start time, each FET of the conducting path at the instant its side's drain is
# lowest; at full code I+ and Q+ carry the current, so the mixer's knee is taken to the
# higher of their sources
if {[llength $argv] > 0} {
    foreach side {p m} {
        set k [lahmeas::lowest_sample $data v(xtx.wo$side) $from]
        foreach node [list wo$side mid$side n$side xcore.sip xcore.sqp] {
            set v($node) [lindex [lahmeas::column $data v(xtx.$node)] $k]
        }
        puts [format "vds_trough_m4%s_v = %.4f" $side [expr {$v(wo$side) - $v(mid$side)}]]
        puts [format "vds_trough_m3%s_v = %.4f" $side [expr {$v(mid$side) - $v(n$side)}]]
        puts [format "vds_trough_mixer%s_v = %.4f" $side [expr {$v(n$side) - max($v(xcore.sip), $v(xcore.sqp))}]]
        puts [format "vds_trough_dac%s_v = %.4f" $side [expr {min($v(xcore.sip), $v(xcore.sqp))}]]
    }
}
