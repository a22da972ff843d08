source [file join [file dirname [info script]] .. tcl lahmeas.tcl]

# CODE WINDOWS
# codes change every 32 ns from 40 ns on; each is measured over its last 14 whole LO
# cycles (15.3 ns), ending 0.3 ns before the next change, so 16.4 ns after its own
set flo 915e6
set cycles 14
set settle 40e-9
set step 32e-9

set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]
set data [lahmeas::read_wrdata [file join $folder dac.txt] {time v(rf)}]
set times [lahmeas::column $data time]
set values [lahmeas::column $data v(rf)]

set dnl_worst 0.0
set step_worst Inf
set table {}
foreach dac {ip im qp qm} slot {0 1 2 3} {
    set windows {}
    for {set code 0} {$code < 16} {incr code} {
        set end [expr {$settle + ($slot * 16 + $code + 1) * $step - 0.3e-9}]
        lappend windows [list [expr {$end - $step}] $end]
    }
    set amplitudes {}
    foreach point [lahmeas::demodulate $times $values $flo $cycles $windows] {
        lappend amplitudes [expr {hypot([lindex $point 0], [lindex $point 1])}]
    }
    lappend table $amplitudes
    set linearity [lahmeas::dac_linearity $amplitudes]
    puts [format "dnl_%s_lsb = %.4f" $dac [dict get $linearity dnl_max_lsb]]
    puts [format "step_min_%s_lsb = %.4f" $dac [dict get $linearity step_min_lsb]]
    puts [format "full_%s_v = %.4f" $dac [lindex $amplitudes 15]]
    set dnl_worst [expr {max($dnl_worst, [dict get $linearity dnl_max_lsb])}]
    set step_worst [expr {min($step_worst, [dict get $linearity step_min_lsb])}]
}
puts [format "dnl_max_lsb = %.4f" $dnl_worst]
puts [format "step_min_lsb = %.4f" $step_worst]

# AMPLITUDE TABLE
set channel [open [file join $folder dac_codes.txt] w]
puts $channel "code ip im qp qm"
for {set code 0} {$code < 16} {incr code} {
    puts $channel [format "%d %.6f %.6f %.6f %.6f" $code {*}[lmap amplitudes $table {lindex $amplitudes $code}]]
}
close $channel
