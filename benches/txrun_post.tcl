source [file join [file dirname [info script]] .. tcl lahmeas.tcl]

# SYMBOLS
# each symbol holds for two clock cycles from the rising edge at 1025 ns; the last
# 25 whole LO cycles before the next edge are demodulated
set flo 915e6
set cycles 25
set first_edge 1025e-9
set period 40e-9
set sent {
    {12 0} {-12 0} {0 12} {0 -12}
    {15 15} {-15 -15} {15 -15} {-15 15} {-15 15} {15 15} {15 -15} {-15 -15}
}

set windows {}
for {set k 0} {$k < [llength $sent]} {incr k} {
    set end [expr {$first_edge + ($k + 1) * $period - 0.5e-9}]
    lappend windows [list [expr {$end - $period}] $end]
}

set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]
set data [lahmeas::read_wrdata [file join $folder txrun.txt] {time v(rf)}]
set points [lahmeas::demodulate [lahmeas::column $data time] [lahmeas::column $data v(rf)] \
    $flo $cycles $windows]

# I/Q BALANCE
# the single-axis symbols at code 12, worst of the four sign pairs
foreach name {i_plus i_minus q_plus q_minus} point [lrange $points 0 3] {
    lassign $point re im
    set amplitude($name) [expr {hypot($re, $im)}]
    puts [format "amp_%s_v = %.5f" $name $amplitude($name)]
}
puts [format "iq_after_db = %.4f" [lahmeas::iq_balance_db $amplitude(i_plus) $amplitude(i_minus) \
    $amplitude(q_plus) $amplitude(q_minus)]]

# QPSK
set measured [lrange $points 4 end]
set ideal {}
foreach symbol [lrange $sent 4 end] {
    lappend ideal [list [expr {double([lindex $symbol 0])}] [expr {double([lindex $symbol 1])}]]
}
puts "symbol_errors = [lahmeas::symbol_errors $measured $ideal]"
puts [format "evm_pct = %.3f" [lahmeas::evm_percent $measured $ideal]]
