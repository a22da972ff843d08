package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl flow.tcl]
set cases [file join $here cases]

proc case {name} {
    return [file join $::cases $name]
}

# MAKE VARIABLES

test variables-1.1 {values as the print targets give them} -body {
    set text "RESULTS_DIR: /work/results/sky130hd/lah_ctrl/base\nCORNERS: slow fast\nSLOW_LIB_FILES: /pdk/a.lib /pdk/b.lib\n"
    set values [flow::make_variables $text {CORNERS SLOW_LIB_FILES}]
    list [dict get $values CORNERS] [llength [dict get $values SLOW_LIB_FILES]] [dict size $values]
} -result {{slow fast} 2 2}

test variables-2.1 {a variable that the flow leaves empty} -body {
    flow::make_variables "CORNERS: slow fast\nFAST_LIB_FILES: \n" {CORNERS FAST_LIB_FILES}
} -returnCodes error -result {the flow gives no value for FAST_LIB_FILES}

test variables-2.2 {a variable that is not printed} -body {
    flow::make_variables "make: *** No rule to make target\n" {CORNERS}
} -returnCodes error -result {the flow gives no value for CORNERS}

# ROUTING

test route-1.1 {last iteration clean, empty report} -body {
    flow::route_violations [case flow_route.log] [case flow_route_clean.rpt]
} -result 0

test route-1.2 {router stopped after two iterations with 14 left} -body {
    flow::route_violations [case flow_route_stopped.log] [case flow_route_stopped.rpt]
} -result 14

test route-2.1 {log and report disagree} -body {
    flow::route_violations [case flow_route_stopped.log] [case flow_route_clean.rpt]
} -returnCodes error -match glob -result {*counts 14 violations, its DRC report 0}

test route-2.2 {a clean log beside a report with violations} -body {
    flow::route_violations [case flow_route.log] [case flow_route_stopped.rpt]
} -returnCodes error -match glob -result {*counts 0 violations, its DRC report 14}

test route-2.3 {routing did not complete} -body {
    flow::route_violations [case flow_route_unfinished.log] [case flow_route_clean.rpt]
} -returnCodes error -match glob -result {*without completing detail routing}

test route-2.4 {garbled count} -body {
    flow::route_violations [case flow_route_garbled.log] [case flow_route_clean.rpt]
} -returnCodes error -match glob -result {*line 25 is not a violation count*}

test route-2.5 {garbled report} -body {
    flow::route_violations [case flow_route.log] [case flow_route_bad.rpt]
} -returnCodes error -match glob -result {*unreadable line: violation count unknown}

test route-2.6 {missing log or report} -body {
    list [catch {flow::route_violations [case no_such_route.log] [case flow_route_clean.rpt]} a] $a \
        [catch {flow::route_violations [case flow_route.log] [case no_such_route.rpt]} b] $b
} -match glob -result {1 {route log * is missing or unreadable} 1 {route DRC report * is missing or unreadable}}

# TIMING

test slack-1.1 {worst of both groups, setup in the second group and hold in the first} -body {
    list [flow::worst_slack [case flow_sta.log] setup] [flow::worst_slack [case flow_sta.log] hold]
} -result {1.8707 0.2039}

test slack-1.2 {the same paths with the groups and rows in the other order} -body {
    list [flow::worst_slack [case flow_sta_swapped.log] setup] [flow::worst_slack [case flow_sta_swapped.log] hold]
} -result {1.8707 0.2039}

test slack-1.3 {negative slacks keep their sign, worst first for setup and in the middle for hold} -body {
    list [flow::worst_slack [case flow_sta_violated.log] setup] [flow::worst_slack [case flow_sta_violated.log] hold]
} -result {-0.3120 -0.0415}

test slack-2.1 {garbled slack} -body {
    flow::worst_slack [case flow_sta_garbled.log] setup
} -returnCodes error -match glob -result {*unreadable line in its setup section: cclk (output)*}

test slack-2.2 {missing hold section} -body {
    list [flow::worst_slack [case flow_sta_no_hold.log] setup] \
        [catch {flow::worst_slack [case flow_sta_no_hold.log] hold} message] $message
} -match glob -result {1.8707 1 {timing log * has no hold section}}

test slack-2.3 {hold slack with the sign of a setup slack} -body {
    flow::worst_slack [case flow_sta_sign.log] hold
} -returnCodes error -match glob -result {*gives slack -0.6750 against required 0.5594 and actual 1.2344*}

test slack-2.4 {log cut off inside the last section} -body {
    flow::worst_slack [case flow_sta_cut.log] hold
} -returnCodes error -match glob -result {*stops inside its hold section}

test slack-2.5 {no constrained paths} -body {
    flow::worst_slack [case flow_sta_unconstrained.log] setup
} -returnCodes error -match glob -result {*has no paths in its setup section}

test slack-2.6 {missing log} -body {
    flow::worst_slack [case no_such_sta.log] setup
} -returnCodes error -match glob -result {timing log * is missing or unreadable}

test slack-2.7 {unknown section} -body {
    flow::worst_slack [case flow_sta.log] recovery
} -returnCodes error -result {section is setup or hold, not recovery}

test slack-2.8 {setup and hold sections swapped} -body {
    list [catch {flow::worst_slack [case flow_sta_mislabelled.log] setup} a] $a \
        [catch {flow::worst_slack [case flow_sta_mislabelled.log] hold} b] $b
} -match glob -result {1 {*setup section: min_delay/hold group asynchronous} 1 {*hold section: max_delay/setup group asynchronous}}

# AREA

test area-1.1 {final report of a clean run, fill cells left out} -body {
    flow::cell_area [case flow_report.log]
} -result {area_um2 10897.95 instances 1050}

test area-2.1 {garbled row} -body {
    flow::cell_area [case flow_report_garbled.log]
} -returnCodes error -match glob -result {*unreadable line in its cell type table:   Sequential cell*5O99.89}

test area-2.2 {report cut off before the design area} -body {
    flow::cell_area [case flow_report_cut.log]
} -returnCodes error -match glob -result {*has no design area at finish}

test area-2.3 {rows that do not add up to the total} -body {
    flow::cell_area [case flow_report_total.log]
} -returnCodes error -match glob -result {*lists 3044 cells of 22915.73 um^2 against a total of 3044 of 21915.73 um^2}

test area-2.4 {design area with the fill cells in it} -body {
    flow::cell_area [case flow_report_fill.log]
} -returnCodes error -match glob -result {*design area of 22916 um^2 against 10897.95 um^2 of cells}

test area-2.5 {no cell type table} -body {
    flow::cell_area [case flow_report_no_table.log]
} -returnCodes error -match glob -result {*has 0 cell type tables, expected one}

test area-2.6 {missing report} -body {
    flow::cell_area [case no_such_report.log]
} -returnCodes error -match glob -result {final report * is missing or unreadable}

cleanupTests
