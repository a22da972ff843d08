package require Tcl 8.6

namespace eval flow {
    namespace export make_variables route_violations worst_slack
}

proc flow::ReadFile {path what} {
    if {![file isfile $path] || ![file readable $path]} {
        error "$what $path is missing or unreadable"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# MAKE VARIABLES

# Values of the flow's variables as its print-NAME targets print them
# ("NAME: value"). Every name asked for must be there with a value.
proc flow::make_variables {text names} {
    set values [dict create]
    foreach line [split $text \n] {
        if {[regexp {^([A-Z_][A-Z0-9_]*): (.*)$} $line -> name value]} {
            dict set values $name [string trim $value]
        }
    }
    set result [dict create]
    foreach name $names {
        if {![dict exists $values $name] || [dict get $values $name] eq ""} {
            error "the flow gives no value for $name"
        }
        dict set result $name [dict get $values $name]
    }
    return $result
}

# ROUTING

# Violations left by the detailed router: the count of its last iteration
# in the log, which must be followed by the end of routing, and the same
# number of entries in its DRC report.
proc flow::route_violations {log_path report_path} {
    set log [ReadFile $log_path "route log"]
    set report [ReadFile $report_path "route DRC report"]

    set count ""
    set complete 0
    set line_number 0
    foreach line [split $log \n] {
        incr line_number
        if {[string match {*DRT-0199*} $line]} {
            if {![regexp {DRT-0199\]\s+Number of violations = (\d+)\.?\s*$} $line -> count]} {
                error "route log $log_path line $line_number is not a violation count: $line"
            }
            set complete 0
        } elseif {[string match {*DRT-0198*Complete detail routing*} $line]} {
            set complete 1
        }
    }
    if {$count eq ""} {
        error "route log $log_path has no violation count"
    }
    if {!$complete} {
        error "route log $log_path ends its last iteration without completing detail routing"
    }

    set entries 0
    foreach line [split $report \n] {
        if {[string match {violation type:*} $line]} {
            incr entries
        } elseif {[string trim $line] ne "" && ![regexp {^\s+(srcs:|bbox =|comment:)} $line]} {
            error "route DRC report $report_path has an unreadable line: $line"
        }
    }
    if {$entries != $count} {
        error "route log $log_path counts $count violations, its DRC report $entries"
    }
    return [scan $count %d]
}

# TIMING

# Worst slack in one section of an OpenSTA log. The timing script prints
# "== setup" or "== hold" above report_checks -format end, and "== end"
# after the last section. Each row must agree with its required and actual
# times (required minus actual for setup, the other way round for hold) and
# with its MET or VIOLATED.
proc flow::worst_slack {path section} {
    switch -- $section {
        setup {
            set sign 1
            set group max_delay/setup
        }
        hold {
            set sign -1
            set group min_delay/hold
        }
        default {error "section is setup or hold, not $section"}
    }
    set text [ReadFile $path "timing log"]
    set lines [split $text \n]

    set start [lsearch -exact $lines "== $section"]
    if {$start < 0} {
        error "timing log $path has no $section section"
    }
    set worst ""
    set rows 0
    set closed 0
    foreach line [lrange $lines $start+1 end] {
        set line [string trimright $line]
        if {[string match {== *} $line]} {
            set closed 1
            break
        }
        if {$line in {"" "No paths found."} || [regexp {^-+$} $line]
                || [regexp "^$group group \\S+\$" $line]
                || [regexp {^\s+Required\s+Actual$} $line]
                || [regexp {^Endpoint\s+Delay\s+Delay\s+Slack$} $line]} {
            continue
        }
        set number {(-?\d+\.\d+)}
        if {![regexp "^\\S.*\\s$number\\s+$number\\s+$number \\((MET|VIOLATED)\\)\$" $line \
                -> required actual slack state]} {
            error "timing log $path has an unreadable line in its $section section: $line"
        }
        set decimals [string length [lindex [split $slack .] 1]]
        set tolerance [expr {2.0 * 10.0 ** -$decimals}]
        if {abs($sign * ($required - $actual) - $slack) > $tolerance} {
            error "timing log $path gives slack $slack against required $required and actual $actual: $line"
        }
        if {($state eq "MET" && $slack < 0) || ($state eq "VIOLATED" && $slack > 0)} {
            error "timing log $path calls slack $slack $state: $line"
        }
        if {$worst eq "" || $slack < $worst} {
            set worst $slack
        }
        incr rows
    }
    if {!$closed} {
        error "timing log $path stops inside its $section section"
    }
    if {$rows == 0} {
        error "timing log $path has no paths in its $section section"
    }
    return $worst
}

package provide flow 1.0
