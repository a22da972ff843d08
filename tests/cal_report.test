package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases]
set report [file join $here .. tcl cal_report.tcl]

proc run_report {samples} {
    set output [makeFile {} cal_report_out.md]
    set status [catch {exec tclsh $::report [file join $::cases cal_run] $samples $output} message]
    set channel [open $output]
    set text [read $channel]
    close $channel
    return [list $status $text]
}

test report-1 {each sample's row and the worst after the calibration} -body {
    lassign [run_report 2] status text
    list $status [regexp -all -line {^\| 1 \| 0\.2991 \| 0\.0749 \| 12 \| -0\.0105 \| 60 \|$} $text] \
        [regexp -all -line {^\| 2 \| 0\.0625 \| 0\.0183 \| 15 \| \+0\.0050 \| 58 \|$} $text] \
        [regexp -all -line {^\| Mismatch after the calibration \(dB\) \| 0\.0466 \| 0\.0400 \| 0\.0749 \|$} $text] \
        [string match "*Samples above the specification's 0.2 dB after the calibration: 0 of 2.*" $text]
} -result {0 1 1 1 1}

test report-2 {a sample without its figures is listed and fails the report} -body {
    lassign [run_report 4] status text
    list $status [regexp -all -line {^\| 3 \| .*mismatch_before_db.* \|$} $text] \
        [regexp -all -line {^\| 4 \| 0 run folders \|$} $text]
} -result {1 1 1}

test report-3 {a sample count below two fails at once} -body {
    exec tclsh $report [file join $cases cal_run] 1 [file join [temporaryDirectory] unused.md]
} -returnCodes error -match glob -result {*at least 2*}

cleanupTests
