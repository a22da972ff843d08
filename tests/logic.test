package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl logic.tcl]
set cases [file join $here cases]

proc case_log {name} {
    logic::read_log [file join $::cases $name]
}

# SUMMARIES

test summary-1.1 {clean bench log} -body {
    logic::summary [case_log logic_good.txt] bench 2251
} -result {checks 2251 failures 0}

test summary-1.2 {two failed checks} -body {
    logic::summary [case_log logic_failures.txt] bench 2000
} -result {checks 2251 failures 2}

test summary-1.3 {reset test with unknown outputs and a failed check} -body {
    logic::summary [case_log logic_reset.txt] reset 679
} -result {checks 679 failures 1 unknown 6}

test summary-1.4 {16-QAM bench with two failed checks} -body {
    logic::summary [case_log logic_qam.txt] qam 11397
} -result {checks 11397 failures 2}

test summary-2.1 {bench that stopped before its summary} -body {
    logic::summary [case_log logic_no_summary.txt] bench 2251
} -returnCodes error -result {no 'logic bench:' summary line, so the logic bench did not finish}

test summary-2.2 {garbled summary} -body {
    logic::summary [case_log logic_garbled.txt] bench 2251
} -returnCodes error -result {garbled summary line: logic bench: 2251 checks, 0 failu}

test summary-2.3 {fewer checks than expected} -body {
    logic::summary [case_log logic_good.txt] bench 2252
} -returnCodes error -result {the logic bench ran 2251 checks, expected at least 2252}

test summary-2.4 {no checks} -body {
    logic::summary "reset test: 0 checks, 0 failures, 0 unknown output bits\n" reset 0
} -returnCodes error -result {the reset test ran no checks}

test summary-2.5 {a reset summary is not a bench summary} -body {
    logic::summary [case_log logic_reset.txt] bench 1
} -returnCodes error -match glob -result {no 'logic bench:' summary line*}

test summary-2.6 {summary without the unknown count} -body {
    logic::summary "reset test: 679 checks, 0 failures\n" reset 679
} -returnCodes error -result {garbled summary line: reset test: 679 checks, 0 failures}

test summary-2.7 {two summaries} -body {
    set text [case_log logic_good.txt]
    logic::summary $text$text bench 2251
} -returnCodes error -result {2 'logic bench:' summary lines, expected one}

test summary-2.8 {FAIL lines that the summary does not count} -body {
    logic::summary "FAIL mapper tx_i 00001 tx_q 00000: dip 0 dim 0 dqp 0 dqm 0\nlogic bench: 2251 checks, 0 failures\n" bench 2251
} -returnCodes error -result {the logic bench log has 1 FAIL lines against 0 failures in its summary}

test summary-2.9 {more failures than checks} -body {
    logic::summary "logic bench: 3 checks, 4 failures\n" bench 1
} -returnCodes error -result {the logic bench counts 4 failures in 3 checks}

test summary-2.10 {missing log} -body {
    case_log no_such_logic.txt
} -returnCodes error -match glob -result {log * is missing or unreadable}

test summary-2.11 {unknown kind} -body {
    logic::summary [case_log logic_good.txt] cosim 1
} -returnCodes error -result {unknown bench kind cosim, expected one of bench qam reset}

test summary-2.12 {a 16-QAM summary is not a bench summary} -body {
    logic::summary [case_log logic_qam.txt] bench 1
} -returnCodes error -match glob -result {no 'logic bench:' summary line*}

cleanupTests
