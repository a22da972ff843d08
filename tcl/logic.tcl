package require Tcl 8.6
package require fileutil

namespace eval logic {
    namespace export read_log summary
    variable formats {
        bench {{logic bench:} {^logic bench: (\d+) checks, (\d+) failures$} {checks failures}}
        qam {{qam bench:} {^qam bench: (\d+) checks, (\d+) failures$} {checks failures}}
        reset {{reset test:} {^reset test: (\d+) checks, (\d+) failures, (\d+) unknown output bits$}
            {checks failures unknown}}
    }
}

proc logic::read_log {path} {
    if {![file readable $path]} {
        error "log $path is missing or unreadable"
    }
    return [fileutil::cat $path]
}

# SUMMARY LINES

# Reads the summary of a bench log: checks and failures, and unknown for
# the reset test. Every failed check stands on a FAIL line of its own, so
# their number must agree with the summary.
proc logic::summary {text kind minimum} {
    variable formats
    if {![dict exists $formats $kind]} {
        error "unknown bench kind $kind, expected one of [dict keys $formats]"
    }
    lassign [dict get $formats $kind] prefix pattern names
    set title [string trimright $prefix :]

    set lines {}
    set failed 0
    foreach line [split $text \n] {
        set line [string trimright $line]
        if {[string match "$prefix*" $line]} {
            lappend lines $line
        } elseif {[string match "FAIL *" $line]} {
            incr failed
        }
    }
    if {[llength $lines] == 0} {
        error "no '$prefix' summary line, so the $title did not finish"
    }
    if {[llength $lines] > 1} {
        error "[llength $lines] '$prefix' summary lines, expected one"
    }
    set values [lrange [regexp -inline $pattern [lindex $lines 0]] 1 end]
    if {[llength $values] == 0} {
        error "garbled summary line: [lindex $lines 0]"
    }

    set result [dict create]
    foreach name $names value $values {
        dict set result $name [scan $value %d]
    }
    set checks [dict get $result checks]
    set failures [dict get $result failures]
    if {$checks == 0} {
        error "the $title ran no checks"
    }
    if {$checks < $minimum} {
        error "the $title ran $checks checks, expected at least $minimum"
    }
    if {$failures > $checks} {
        error "the $title counts $failures failures in $checks checks"
    }
    if {$failed != $failures} {
        error "the $title log has $failed FAIL lines against $failures failures in its summary"
    }
    return $result
}
