package require Tcl 8.6

namespace eval flow {
    namespace export make_variables route_violations worst_slack cell_area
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

# AREA

# Cell area in um^2 and instance count of the finished design, from the
# report_cell_usage table of the flow's final report log with its fill
# cells left out. The rows must add up to the table's total, and the area
# must agree with the design area that report_design_area prints at finish,
# which leaves the fill cells out as well and is rounded to 1 um^2.
proc flow::cell_area {path} {
    set text [ReadFile $path "final report"]
    set lines [split $text \n]

    # cell type table
    set starts [lsearch -all -regexp $lines {^Cell type report:}]
    if {[llength $starts] != 1} {
        error "final report $path has [llength $starts] cell type tables, expected one"
    }
    set start [lindex $starts 0]
    if {![regexp {^Cell type report:\s+Count\s+Area$} [string trimright [lindex $lines $start]]]} {
        error "final report $path has an unreadable cell type header: [lindex $lines $start]"
    }
    set count 0
    set area 0.0
    set fill_count 0
    set fill_area 0.0
    set rows 0
    set total {}
    foreach line [lrange $lines $start+1 end] {
        set line [string trimright $line]
        if {![regexp {^  (\S.*?)\s+(\d+)\s+(\d+\.\d+)$} $line -> type number size]} {
            error "final report $path has an unreadable line in its cell type table: $line"
        }
        set number [scan $number %d]
        if {$type eq "Total"} {
            set total [list $number $size]
            break
        }
        incr rows
        if {$type eq "Fill cell"} {
            set fill_count $number
            set fill_area $size
        } else {
            incr count $number
            set area [expr {$area + $size}]
        }
    }
    if {$total eq ""} {
        error "final report $path ends its cell type table without a total"
    }
    if {$count == 0} {
        error "final report $path lists no cells"
    }
    lassign $total total_count total_area
    if {$count + $fill_count != $total_count
            || abs($area + $fill_area - $total_area) > 0.01 * $rows} {
        error "final report $path lists [expr {$count + $fill_count}] cells of\
            [format %.2f [expr {$area + $fill_area}]] um^2 against a total of $total_count of\
            $total_area um^2"
    }

    # design area at finish
    set heading [lsearch -exact $lines "finish report_design_area"]
    set design ""
    if {$heading >= 0} {
        foreach line [lrange $lines $heading+1 end] {
            if {[regexp {^Design area (\d+(?:\.\d+)?) um\^2 \d+% utilization\.$} \
                    [string trimright $line] -> design]} {
                break
            }
        }
    }
    if {$design eq ""} {
        error "final report $path has no design area at finish"
    }
    if {abs($design - $area) > 1.0} {
        error "final report $path gives a design area of $design um^2 against\
            [format %.2f $area] um^2 of cells"
    }
    return [dict create area_um2 [format %.2f $area] instances $count]
}

package provide flow 1.0
