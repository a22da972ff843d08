package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl spicerun.tcl]
set cases [file join $here cases]

test cpu-1 {children's user and system ticks in seconds} -body {
    spicerun::child_cpu_seconds [file join $cases proc_stat.txt]
} -result 76.1

test cpu-2 {a status line without the child times fails} -body {
    spicerun::child_cpu_seconds [file join $cases proc_stat_short.txt]
} -returnCodes error -match glob -result {*no child CPU times}

test deck-1 {includes after the title, one line changed, the root filled in} -body {
    set text [spicerun::deck [file join $cases spicerun_deck.sp] ".include h.spice\n" /top \
        {{{set step = 10p} {set step = 20p}}}]
    lrange [split $text \n] 0 5
} -result {{test: a deck} {.include h.spice} {* BODY} {set step = 20p} {v1 a 0 {vdd}} {.include /top/x.spice}}

test deck-2 {a line to change that is not there fails} -body {
    spicerun::deck [file join $cases spicerun_deck.sp] "" /top {{{set step = 5p} {set step = 20p}}}
} -returnCodes error -match glob -result {*no line "set step = 5p"*}

test deck-3 {a missing deck fails} -body {
    spicerun::deck [file join $cases no_such_deck.sp] "" /top
} -returnCodes error -match glob -result {*missing or unreadable}

cleanupTests
