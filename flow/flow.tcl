source [file join [file dirname [info script]] .. tcl flow.tcl]

set root [file normalize [file join [file dirname [info script]] ..]]
set config [file join $root flow config.mk]
set sdc [file join $root flow lah_ctrl.sdc]
foreach name {FLOW_HOME PDK_ROOT} {
    if {![info exists env($name)] || $env($name) eq ""} {
        error "$name is not set"
    }
}
foreach tool {make yosys openroad klayout} {
    if {[auto_execok $tool] eq ""} {
        error "$tool is not on the PATH"
    }
}
if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set work [file normalize $env(SIGNOFF_DIR)]
} else {
    set work [file join $root build flow]
}
file mkdir $work
set make [list make -C $env(FLOW_HOME) DESIGN_CONFIG=$config WORK_HOME=$work]

# FLOW VARIABLES
set folders {RESULTS_DIR LOG_DIR REPORTS_DIR OBJECTS_DIR}
set corners {slow fast}
set names [concat $folders CORNERS SLOW_LIB_FILES FAST_LIB_FILES]
set printed [exec -ignorestderr {*}$make -s --no-print-directory {*}[lmap name $names {list print-$name}]]
set variables [flow::make_variables $printed $names]
if {[dict get $variables CORNERS] ne $corners} {
    error "the flow repairs corners [dict get $variables CORNERS], not $corners"
}
set results [dict get $variables RESULTS_DIR]

# A rerun starts from nothing, so that no figure comes from an earlier run.
foreach folder $folders {
    set path [dict get $variables $folder]
    if {[string first $work/ $path] != 0} {
        error "the flow's $folder $path is not inside $work"
    }
    file delete -force $path
}

# STOCK FLOW
set started [clock seconds]
set flow_log [file join $work flow.log]
if {[catch {exec {*}$make finish >& $flow_log} message]} {
    set channel [open $flow_log]
    set lines [split [string trimright [read $channel]] \n]
    close $channel
    puts stderr [join [lrange $lines end-29 end] \n]
    error "the flow failed ($message), see $flow_log"
}
puts stderr "flow took [expr {[clock seconds] - $started}] s"

# ROUTING
set violations [flow::route_violations \
    [file join [dict get $variables LOG_DIR] 5_2_route.log] \
    [file join [dict get $variables REPORTS_DIR] 5_route_drc.rpt]]

# TIMING
# each corner in a session of its own, on the routed design and the flow's extracted parasitics
foreach path [list [file join $results 6_final.odb] [file join $results 6_final.spef]] {
    if {![file readable $path]} {
        error "the flow wrote no $path"
    }
}
set slacks [dict create]
foreach corner $corners {
    set script [file join $work sta_$corner.tcl]
    set channel [open $script w]
    puts $channel [list read_db [file join $results 6_final.odb]]
    foreach library [dict get $variables [string toupper $corner]_LIB_FILES] {
        puts $channel [list read_liberty $library]
    }
    puts $channel [list read_sdc $sdc]
    puts $channel {set_propagated_clock [all_clocks]}
    puts $channel [list read_spef [file join $results 6_final.spef]]
    puts $channel {puts "== setup"}
    puts $channel {report_checks -path_delay max -format end -group_path_count 100000 -digits 4}
    puts $channel {puts "== hold"}
    puts $channel {report_checks -path_delay min -format end -group_path_count 100000 -digits 4}
    puts $channel {puts "== end"}
    close $channel

    set sta_log [file join $work sta_$corner.log]
    if {[catch {exec openroad -exit -no_init -threads 1 $script >& $sta_log} message]} {
        error "timing at the $corner corner failed ($message), see $sta_log"
    }
    foreach section {setup hold} {
        dict set slacks ${section}_slack_${corner}_ns [flow::worst_slack $sta_log $section]
    }
}

# AREA
set area [flow::cell_area [file join [dict get $variables LOG_DIR] 6_report.log]]

puts "route_violations = $violations"
foreach corner $corners {
    foreach section {setup hold} {
        set name ${section}_slack_${corner}_ns
        puts "$name = [dict get $slacks $name]"
    }
}
puts "area_um2 = [dict get $area area_um2]"
puts "instances = [dict get $area instances]"
