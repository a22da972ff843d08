source [file join [file dirname [info script]] .. tcl logic.tcl]

# Sources are named from the project root, because a fault run patches a copy of the project
# and runs this there.

set root [pwd]
if {[info exists env(SIGNOFF_DIR)]} {
    set folder $env(SIGNOFF_DIR)
} else {
    set folder [file join $root build logic]
}
file mkdir $folder

# Runs a command with its output in NAME.log in the run folder, echoes the log and fails on a
# non-zero exit.
proc run_logged {folder name args} {
    set log [file join $folder $name.log]
    set status [catch {exec -ignorestderr {*}$args > $log 2>@1} message]
    set text [logic::read_log $log]
    puts -nonewline $text
    if {$status} {
        error "$name failed: $message"
    }
    return $text
}

# BENCHES
# The least number of checks that each bench runs

set benches {
    bench lah_ctrl_tb       2251
    qam   lah_ctrl_qam_tb   11397
    reset lah_ctrl_reset_tb 679
}
foreach {kind top minimum} $benches {
    set program [file join $folder $top.vvp]
    run_logged $folder ${top}_compile iverilog -g2012 -I benches/logic -s $top -o $program \
        benches/logic/lah_logic_common.sv benches/logic/$top.sv rtl/lah_ctrl.sv
    set summary($kind) [logic::summary [run_logged $folder $top vvp -n $program] $kind $minimum]
}

# FIGURES

# failed checks of both self-checking benches
puts "failures = [expr {[dict get $summary(bench) failures] + [dict get $summary(qam) failures]}]"
puts "reset_unknown = [expr {[dict get $summary(reset) unknown] + [dict get $summary(reset) failures]}]"
