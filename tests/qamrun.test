package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl qam.tcl]
set cases [file join $here cases]

proc close_to {expected actual} {
    return [expr {[string is double -strict $actual] && abs($actual - $expected) < 1e-6}]
}
customMatch close_to close_to

# ENTRIES

test entry-1 {sign and level bits of three entries} -body {
    list [qam::entry_point 0] [qam::entry_point 9] [qam::entry_point 6] [qam::entry_point 15]
} -result {{1 1} {-1 3} {3 -1} {-3 -3}}

test entry-2 {an entry out of range fails} -body {
    qam::entry_point 16
} -returnCodes error -match glob -result {*0 to 15, got 16}

test entry-3 {the 16 points in entry order} -body {
    set points [qam::points]
    list [llength $points] [lindex $points 4] [lindex $points 11]
} -result {16 {3 1} {-1 -3}}

test reset-1 {the reset table sends levels 1 and 3 as codes 5 and 15} -body {
    set table [qam::reset_table]
    list [llength $table] [lindex $table 3] [lindex $table 12]
} -result {16 {5 -15} {-15 5}}

# TABLE FILE

test table-1 {codes of a skewed table} -body {
    set table [qam::read_table [file join $cases qamrun_table_skewed.txt]]
    list [llength $table] [lindex $table 0] [lindex $table 2] [lindex $table 12] [lindex $table 15]
} -result {16 {6 4} {6 -4} {-15 4} {-15 -15}}

test table-2 {a missing file fails} -body {
    qam::read_table [file join $cases no_such_table.txt]
} -returnCodes error -match glob -result {*missing or unreadable}

test table-3 {a field that is not a number fails} -body {
    qam::read_table [file join $cases qamrun_table_garbled.txt]
} -returnCodes error -match glob -result {*line 7 field 1S is not a whole number}

test table-4 {a table without entry 15 fails} -body {
    qam::read_table [file join $cases qamrun_table_short.txt]
} -returnCodes error -match glob -result {*lacks entries 15}

test table-5 {entries numbered from the most negative point fail} -body {
    qam::read_table [file join $cases qamrun_table_reversed.txt]
} -returnCodes error -match glob -result {*line 3 has I code -5 against the sign of entry 0}

test table-6 {a repeated entry fails} -body {
    qam::read_table [file join $cases qamrun_table_repeated.txt]
} -returnCodes error -match glob -result {*line 11 repeats entry 5}

test table-7 {a code beyond 15 fails} -body {
    qam::read_table [file join $cases qamrun_table_range.txt]
} -returnCodes error -match glob -result {*Q code 16, not -15 to 15*}

test table-8 {a line with four fields fails} -body {
    qam::read_table [file join $cases qamrun_table_fields.txt]
} -returnCodes error -match glob -result {*line 7 has 4 fields*}

# SEQUENCE

proc events_at {events time} {
    return [lsearch -all -inline -index 0 -real $events $time]
}

test sequence-1 {entry 0 is written at the edges of the second symbol, I half first} -body {
    set plan [qam::sequence [qam::read_table [file join $cases qamrun_table_skewed.txt]]]
    set events [dict get $plan events]
    concat [events_at $events 1.006e-6] [events_at $events 1.046e-6] [events_at $events 1.066e-6]
} -result {{1.006e-6 1 0 5 5 1 0 0 0} {1.046e-6 1 0 5 15 1 1 0 6} {1.066e-6 1 0 5 15 1 1 1 4}}

test sequence-2 {entry 15 is written during the first symbol of the second pass} -body {
    set plan [qam::sequence [qam::read_table [file join $cases qamrun_table_skewed.txt]]]
    set events [dict get $plan events]
    lmap event [concat [events_at $events 1.646e-6] [events_at $events 1.666e-6]] {lrange $event 3 end}
} -result {{5 5 1 1 30 -15} {5 5 1 1 31 -15}}

test sequence-3 {no entry is written while its own symbol is sent} -body {
    set plan [qam::sequence [qam::reset_table]]
    set writes 0
    set clashes 0
    foreach event [dict get $plan events] {
        lassign $event time reset wake i q mode write address
        if {$write} {
            incr writes
            set sent [expr {8 * ($i < 0) + 4 * (abs($i) == 15) + 2 * ($q < 0) + (abs($q) == 15)}]
            if {$address >> 1 == $sent} {
                incr clashes
            }
        }
    }
    list $writes $clashes
} -result {32 0}

test sequence-4 {windows of the first symbol of each pass} -body {
    set windows [dict get [qam::sequence [qam::reset_table]] windows]
    list [llength $windows] \
        [lmap t [lindex $windows 0] {expr {round($t * 1e10)}}] \
        [lmap t [lindex $windows 16] {expr {round($t * 1e10)}}]
} -result {32 {10245 10645} {16645 17045}}

test sequence-5 {a short table fails} -body {
    qam::sequence [lrange [qam::reset_table] 0 14]
} -returnCodes error -match glob -result {*16 entries, got 15}

# D_SOURCE VECTOR

test stimulus-1 {bits of one line, most significant first} -body {
    lindex [split [qam::stimulus {{1.046e-6 1 0 5 -15 1 1 3 -12}}] \n] 1
} -result {1.046e-06   1s 0s 0s 0s 1s 0s 1s 1s 1s 1s 1s 1s 1s 1s 0s 0s 0s 1s 1s 1s 1s 1s 0s 0s}

test stimulus-2 {times that do not rise fail} -body {
    qam::stimulus {{1e-9 1 0 0 0 0 0 0 0} {1e-9 1 0 0 0 0 0 0 0}}
} -returnCodes error -match glob -result {*must rise*}

test stimulus-3 {a code beyond 15 fails} -body {
    qam::stimulus {{0 1 0 0 0 1 1 0 16}}
} -returnCodes error -match glob -result {table_data is a signed magnitude of at most 15, got 16}

# OUTPUT POWER

test power-1 {1 V into 50 ohm is 10 dBm} -body {
    qam::power_dbm {{1.0 0.0} {0.0 -1.0}}
} -match close_to -result 10.0

test power-2 {the mean of the powers, not of the amplitudes} -body {
    qam::power_dbm {{2.0 0.0} {0.0 0.0}}
} -match close_to -result [expr {10.0 * log10(20.0)}]

test power-3 {a point that is not a number fails} -body {
    qam::power_dbm {{1.0 nan}}
} -returnCodes error -match glob -result {*is not {re im}}

test power-4 {no points fail} -body {
    qam::power_dbm {}
} -returnCodes error -match glob -result {no points*}

cleanupTests
