source [file join [file dirname [info script]] .. tcl lahmeas.tcl]
source [file join [file dirname [info script]] stack_fets.tcl]

# The deck repeats its on, sign and off transitions this many times, each an eighth of an LO
# cycle later than the one before.
set phases 8

set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]
set data [lahmeas::read_wrdata [file join $folder stress.txt] {v(outp) v(outm)}]

# TRANSITIONS
# Q+ rises with I+ (on), I- rises as I+ falls (sign), Q+ falls with I- (off)
set events {}
foreach {name direction kind} {v(dqp3) rising on v(dim3) rising sign v(dqp3) falling off} {
    set count 0
    foreach edge [lahmeas::edges $data $name] {
        lassign $edge t way
        if {$way eq $direction} {
            lappend events [list $t $kind]
            incr count
        }
    }
    if {$count != $phases} {
        error "expected $phases $kind transitions on $name, found $count"
    }
}

# STRESS AFTER EACH TRANSITION
set stress [lahmeas::stress_after $data $fets $events]
foreach {kind prefix} {on "" sign _sign off _off} {
    set entry [dict get $stress $kind]
    puts [format "vds%s_max_v = %.4f" $prefix [dict get $entry vds_max]]
    puts [format "vgd%s_max_v = %.4f" $prefix [dict get $entry vgd_max]]
    puts "$kind: worst Vds on [dict get $entry vds_fet] at phase [dict get $entry vds_event]/$phases,\
        worst Vgd on [dict get $entry vgd_fet] at phase [dict get $entry vgd_event]/$phases of an LO cycle after the first"
}

# PADS
# the whole run, the start of the LO included
set pad_peak [tcl::mathfunc::max {*}[lahmeas::column $data v(outp)] {*}[lahmeas::column $data v(outm)]]
puts [format "pad_peak_v = %.4f" $pad_peak]
