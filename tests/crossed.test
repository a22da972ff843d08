package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl crossed.tcl]
set cases [file join $here cases]

proc read_case {name} {
    set channel [open [file join $::cases $name]]
    set text [read $channel]
    close $channel
    return $text
}

# LOGS

test crossed-1.1 {figures of each supply point apart} -body {
    set run [crossed::parse_log [read_case crossed_pa.log]]
    list [dict get $run figures {vdd=2.4}] [dict get $run figures {vdd=3.0}]
} -result {{pout_dbm 9.5 de_pct 22.1} {pout_dbm 10.2 de_pct 19.4}}

test crossed-1.2 {a missed row keeps its state and the exit status} -body {
    set run [crossed::parse_log [read_case crossed_pa.log]]
    list [dict get $run status] [lindex [dict get $run rows drain_eff_2v4] 0 0] \
        [lindex [dict get $run rows psat_2v4] 0 0] [dict get $run netlist]
} -result {1 {missed on the schematic} {met on the schematic} schematic}

test crossed-1.3 {a bench without a supply point, with a mismatch tag} -body {
    dict get [crossed::parse_log "decide ss_cold mismatch: wrong=0, flip_uv=-7.8\nexit status 0\n"] figures
} -result {{} {wrong 0 flip_uv -7.8}}

test crossed-1.4 {a log cut before its exit status fails} -body {
    crossed::parse_log "pa tt vdd=2.4: pout_dbm=9.5\n"
} -returnCodes error -match glob -result {no exit status line*}

test crossed-1.5 {a garbled figure fails} -body {
    crossed::parse_log "pa tt vdd=2.4: pout_dbm 9.5, de_pct=22\nexit status 0\n"
} -returnCodes error -match glob -result {unreadable figure*}

test crossed-1.6 {a run that printed an error fails} -body {
    crossed::parse_log "SIGNOFF ERROR: no bench pa\nexit status 2\n"
} -returnCodes error -match glob -result {the run failed*}

test crossed-1.7 {a log with no figures fails} -body {
    crossed::parse_log "exit status 0\n"
} -returnCodes error -result {no figures in the run's output}

# CORNERS

test crossed-2.1 {corner entries in file order with their keys} -body {
    set corners [crossed::corners_of {
[[corner]]
name = "ss_hot"
process = "ss"
vdd = 2.4
params = {vdd_lo = 1.62}

[[corner]]
name = "sf"
process = "sf"
vdd = 2.7
}]
    list [dict keys $corners] [dict get $corners ss_hot vdd] [dict get $corners sf process] \
        [dict get $corners ss_hot params]
} -result {{ss_hot sf} 2.4 sf {{vdd_lo = 1.62}}}

test crossed-2.2 {a corner without a name fails} -body {
    crossed::corners_of "\[\[corner\]\]\nprocess = \"ss\"\n"
} -returnCodes error -result {a corner entry has no name}

cleanupTests
