source [file join [file dirname [info script]] .. tcl mc.tcl]

# WINDOW
# each run lasts 40 ns from its operating point; the last 16 whole LO cycles are measured
set flo 915e6
set cycles 16
set stop 40e-9

set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]
foreach dac {ip im qp qm} {
    set data [lahmeas::read_wrdata [file join $folder signpair_$dac.txt] {time v(rf) v(outp) v(outm)}]
    set amplitude($dac) [mc::amplitude $data v(rf) $flo $cycles $stop]
    puts [format "amp_%s_v = %.6f" $dac $amplitude($dac)]
    if {$dac eq "ip"} {
        set drains [lmap p [lahmeas::column $data v(outp)] m [lahmeas::column $data v(outm)] {expr {0.5 * ($p - $m)}}]
        dict set data drain $drains
        puts [format "drain_ip_v = %.4f" [mc::amplitude $data drain $flo $cycles $stop]]
    }
}

set pairs [mc::sign_pairs $amplitude(ip) $amplitude(im) $amplitude(qp) $amplitude(qm)]
foreach name {im_db qm_db iq_db worst_db trimmed_db} {
    puts [format "%s = %.5f" $name [dict get $pairs $name]]
}
