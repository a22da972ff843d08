package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl datasheet.tcl]
set root [file normalize [file join $here ..]]
set cases [file join $here cases]
set corners {ss_cold tt ff_hot}

proc case_run {} {
    datasheet::load [file join $::cases datasheet_run] [file join $::cases datasheet_config.toml] $::root
}

proc row_of {run name} {
    foreach row [dict get $run rows] {
        if {[dict get $row name] eq $name} {
            return $row
        }
    }
    error "no row $name"
}

# CONFIGURATION

test config-1.1 {included rows first, with their group, corners slow to fast} -body {
    set config [datasheet::read_config [file join $cases datasheet_config.toml] $root]
    list [lmap row [dict get $config rows] {dict get $row name}] \
        [lmap row [dict get $config rows] {dict get $row group}] \
        [datasheet::CornerNames $config]
} -result {{psat_2v4 supply_power_3v0 iq_after_cal flow_route psat_stretch sign_pair envdet_cm pad_peak_3v0 pad_clamp_off} {specification specification specification specification specification project project project project} {ss_cold tt ff_hot}}

test config-1.2 {values of every kind} -body {
    set config [datasheet::read_config [file join $cases datasheet_config.toml] $root]
    set row [lindex [dict get $config rows] 1]
    list [dict get $row at] [dict get $row corners] [dict get $row max] [dict get $row bench] \
        [dict get [lindex [dict get $config rows] 4] stretch] [dict get [lindex [dict get $config cells] 0] parasitics] \
        [dict get [lindex [dict get $config corners] 0] params]
} -result {{vdd 3.0} tt 100 pa 1 c {vdd_lo 1.8}}

test config-1.3 {arrays over several lines and a string with a hash} -body {
    lindex [datasheet::parse_toml "cell = \[\n  \"a\",\n  \"b # c\", # note\n\]\nname = 'x'\n"] 0 2
} -result {cell {a {b # c}} name x}

test config-2.1 {a value with text after it fails} -body {
    datasheet::read_config [file join $cases datasheet_garbled.toml] $root
} -returnCodes error -result {line 3: unexpected text after an entry}

test config-2.2 {a key given twice fails} -body {
    datasheet::parse_toml "\[\[spec\]\]\nmin = 1\nmin = 2\n"
} -returnCodes error -result {line 3: min is given twice}

test config-2.3 {a string left open fails} -body {
    datasheet::parse_toml "about = \"open\n"
} -returnCodes error -result {line 1: string not closed}

test config-2.4 {a missing configuration fails} -body {
    datasheet::read_config [file join $cases no_such.toml] $root
} -returnCodes error -match glob -result {configuration * is missing or unreadable}

# RUN FILES

test values-1.1 {places split into corner, supply point and sample} -body {
    set values [datasheet::read_values [file join $cases datasheet_run lahstack spec values.csv] $corners]
    list [llength $values] [lindex $values 1] [lindex $values 5]
} -result {22 {corner ss_cold at vdd=2.4 sample {} row psat_2v4 value 9.70329 unit dBm} {corner ss_cold at {} sample 2 row iq_after_cal value 0.142 unit dB}}

test values-2.1 {a line short of a field fails} -body {
    datasheet::read_values [file join $cases datasheet_values_garbled.csv] $corners
} -returnCodes error -match glob -result {*line 3 has 4 fields, expected 5}

test values-2.2 {nan as a value fails} -body {
    datasheet::read_values [file join $cases datasheet_values_nan.csv] $corners
} -returnCodes error -match glob -result {*line 2 gives nan, not a number}

test values-2.3 {a corner that the configuration lacks fails} -body {
    datasheet::read_values [file join $cases datasheet_values_corner.csv] $corners
} -returnCodes error -match glob -result {*line 2: place 'ss_hot vdd=2.4' names no corner*}

test values-2.4 {a missing values file fails} -body {
    datasheet::read_values [file join $cases no_such.csv] $corners
} -returnCodes error -match glob -result {values file * is missing or unreadable}

test table-1.1 {states, stretch and an escaped bar} -body {
    set table [datasheet::read_table [file join $cases datasheet_run lahstack spec table.md]]
    list [dict get $table {Routing violations of the logic} state] \
        [dict get $table {Saturated output power at the worst corner} state] \
        [dict get $table {Saturated output power at the worst corner} stretch] \
        [dict get $table {I/Q mismatch after calibration, model | samples} limit]
} -result {{not measured} missed 1 {at most 0.2}}

test table-2.1 {an unknown status fails} -body {
    datasheet::read_table [file join $cases datasheet_table_status.md]
} -returnCodes error -match glob -result {*line 3 has the status 'skipped'}

test table-2.2 {a file that is not the table fails} -body {
    datasheet::read_table [file join $cases datasheet_run lahstack spec values.csv]
} -returnCodes error -match glob -result {*does not start with the header*}

test report-2.1 {a missing report fails} -body {
    datasheet::read_report [file join $cases datasheet_run no_such report.json]
} -returnCodes error -match glob -result {report * is missing or unreadable}

test report-2.2 {a report that is not JSON fails} -body {
    datasheet::read_report [file join $cases datasheet_run lahstack spec table.md]
} -returnCodes error -match glob -result {report * is not JSON*}

# BENCH OUTPUT

test dac-1.1 {amplitudes by DAC and code} -body {
    set table [datasheet::read_dac_codes [file join $cases datasheet_run lahstack spec dac tt dac_codes.txt]]
    list [lindex [dict get $table ip] 15] [lindex [dict get $table im] 15] [lindex [dict get $table qm] 0] \
        [llength [dict get $table qp]]
} -result {0.750000 0.735000 0.001000 16}

test dac-2.1 {fifteen codes fail} -body {
    datasheet::read_dac_codes [file join $cases datasheet_dac_short.txt]
} -returnCodes error -match glob -result {*has 15 codes, expected 16}

test pa-1.1 {points by corner, then supply} -body {
    lmap point [datasheet::read_pa [file join $cases datasheet_run lahstack spec pa] $corners] {
        dict values $point
    }
} -result {{ss_cold 2.4 9.70329 25.1178} {tt 2.4 10.2271 25.3624} {tt 3.0 10.8147 22.2416}}

test pa-2.1 {a run without de_pct fails} -body {
    datasheet::read_pa [file join $cases datasheet_pa_short] $corners
} -returnCodes error -result {pa run tt_vdd_2.4: expected one line 'de_pct = value', found 0}

test cal-1.1 {samples in order with before, after and trim} -body {
    lmap sample [datasheet::read_cal [file join $cases datasheet_run lahstack spec cal]] {
        dict values $sample
    }
} -result {{1 0.31 0.061 19} {2 -0.25 0.142 12} {3 0.05 0.09 16}}

test cal-1.2 {sample 10 after sample 9} -body {
    lmap sample [datasheet::read_cal [file join $cases datasheet_cal_order]] {
        dict get $sample sample
    }
} -result {2 9 10}

test cal-2.1 {nan after calibration fails} -body {
    datasheet::read_cal [file join $cases datasheet_cal_nan]
} -returnCodes error -result {cal sample 1: mismatch_after_db is not a number: nan}

test cal-2.2 {a bench folder without samples fails} -body {
    datasheet::read_cal [file join $cases datasheet_run lahstack spec pa]
} -returnCodes error -match glob -result {cal run folder * is not one mismatch sample}

# SUMMARY

test summary-1.1 {least and greatest in both orders} -body {
    set values {}
    foreach corner {tt ss_cold ff_hot} value {10.2271 9.70329 10.0958} {
        lappend values [dict create corner $corner sample "" value $value]
    }
    set forward [datasheet::summarise $values $corners]
    set backward [datasheet::summarise [lreverse $values] $corners]
    list [dict get $forward min] [dict get $forward max] [dict get $backward min] [dict get $backward max] \
        [dict get $forward cells]
} -result {9.70329 10.2271 9.70329 10.2271 {ss_cold 9.703 tt 10.23 ff_hot 10.1}}

test summary-1.2 {samples of one corner as a range, in both orders} -body {
    set values {}
    foreach sample {1 2 3} value {0.03532 0.00768 0.01876} {
        lappend values [dict create corner ss_cold sample $sample value $value]
    }
    list [datasheet::summarise $values $corners] [dict get [datasheet::summarise [lreverse $values] $corners] cells]
} -result {{min 0.00768 max 0.03532 cells {ss_cold {0.00768 to 0.03532 (3 samples)}}} {ss_cold {0.00768 to 0.03532 (3 samples)}}}

test summary-1.3 {numbers} -body {
    lmap value {0.0 14.0 919.195 0.0436403 -1.5 89758.062 -1234567} {datasheet::number $value}
} -result {0 14 919.2 0.04364 -1.5 89,758 -1,234,567}

# DATASHEET

test load-1.1 {rows with their source, state and reason} -body {
    set run [case_run]
    lmap name {psat_2v4 iq_after_cal flow_route psat_stretch} {
        set row [row_of $run $name]
        list [dict get $row source] [dict get $row state] [dict get $row reason]
    }
} -result {{{extracted core} met {{} {}}} {model met {{} {}}} {OpenROAD {not measured} {{there is no [[bench]] named flow yet} {the flow script is not built}}} {{extracted core} missed {{9.70329 dBm (at least 10) at ss_cold; 3 values from 9.7033 to 10.227, 1 outside} {}}}}

test load-1.2 {the return bench's rows name the resistive extraction, the others the core's} -body {
    set row [dict create quantity return_ohm bench rc_return]
    list [datasheet::SourceOf $row "extracted core"] \
        [datasheet::SourceOf [dict replace $row bench pa] "extracted core"] \
        [datasheet::SourceOf [dict replace $row bench trim_step] "extracted core"]
} -result {{extracted core with resistance} {extracted core} model}

test load-2.1 {a missing run folder fails} -body {
    datasheet::load [file join $cases no_such_run] [file join $cases datasheet_config.toml] $root
} -returnCodes error -match glob -result {run folder * is missing}

test load-2.2 {a table that does not match the configuration fails} -body {
    datasheet::load [file join $cases datasheet_run] [file join $cases datasheet_limits.toml] $root
} -returnCodes error -match glob -result {values file has the row sign_pair, which the configuration does not have}

test markdown-1.1 {rows of the specification table} -body {
    lrange [datasheet::ResultTable [case_run] specification] 0 end
} -result {{| Figure (row) | Bench, source | Limit | Unit | Min | Max | ss_cold | tt | ff_hot | Status |} |---|---|---|---|---|---|---|---|---|---| {| Full-code saturated output power into 50 ohm at 2.4 V (`psat_2v4`) | pa, extracted core | at least 8 | dBm | 9.703 | 10.23 | 9.703 | 10.23 | 10.1 | met |} {| Supply power at full code and 3.0 V (`supply_power_3v0`) | pa, extracted core | at most 100 | mW | 77.75 | 77.75 |  | 77.75 |  | met |} {| I/Q mismatch after calibration, model \| samples (`iq_after_cal`) | cal, model | at most 0.2 | dB | 0.061 | 0.142 | 0.061 to 0.142 (3 samples) |  |  | met |} {| Routing violations of the logic (`flow_route`) | flow, OpenROAD | at most 0 | violations |  |  |  |  |  | **not measured** |} {| Saturated output power at the worst corner (`psat_stretch`) | pa, extracted core | at least 10 | dBm | 9.703 | 10.23 | 9.703 | 10.23 | 10.1 | **missed** (stretch) |}}

test markdown-1.2 {rows of the design review table} -body {
    lrange [datasheet::ResultTable [case_run] project] 2 3
} -result {{| Worst untrimmed sign pair at code 12 (`sign_pair`) | signpair, extracted core | at most 0.06 | dB | 0.00768 | 0.03532 | 0.00768 to 0.03532 (3 samples) |  |  | met |} {| Envelope detector common-mode rejection (`envdet_cm`) | envdet, extracted core | at least 20 | dB | 28.17 | 43.01 | 28.17 | 35.43 | 43.01 | met |}}

test markdown-1.3 {a corner without its value shows as not measured} -body {
    set run [case_run]
    set rows [dict get $run rows]
    set index [lsearch -exact [lmap row $rows {dict get $row name}] envdet_cm]
    set row [lindex $rows $index]
    dict unset row summary cells ff_hot
    dict set run rows [lreplace $rows $index $index $row]
    lindex [datasheet::ResultTable $run project] 3
} -result {| Envelope detector common-mode rejection (`envdet_cm`) | envdet, extracted core | at least 20 | dB | 28.17 | 43.01 | 28.17 | 35.43 | not measured | met |}

test markdown-1.4 {first line names the generator, the run and both verdicts} -body {
    set lines [split [datasheet::markdown [case_run] {}] \n]
    set first [regsub -all {\s+} [join [lrange $lines 2 5]] " "]
    list [lindex $lines 0] [lindex $lines 1] \
        [regexp {^This file is generated by tcl/datasheet.tcl from the sign-off run in `[^`]*/datasheet_run`, which ended in SIGNOFF OPEN for signoff/lahstack.toml and SIGNOFF PASS for signoff/lah_core.toml. It must not be edited by hand.} $first]
} -result {{# Lahstack datasheet} {} 1}

test markdown-1.5 {drawn core, plots and the missing DAC corners} -body {
    set text [regsub -all {\s+} [datasheet::markdown [case_run] {datasheet_dac.png datasheet_pa.png datasheet_cal.png}] " "]
    list [regexp {\| Area \| 89,758 um2 \| lvs check \|} $text] \
        [regexp {\| Extracted wiring \| 5,186 fF, no resistors \| pex check \|} $text] \
        [regexp {ss_cold 25.12, tt 25.36, ff_hot 23.12 \| pa bench} $text] \
        [regexp {The dac bench has no run at ss_cold, ff_hot\.} $text] \
        [regexp {!\[Mismatch before and after calibration\]\(datasheet_cal.png\)} $text] \
        [regexp -- {- `flow_route` \(flow\) is not measured\. The report says "there is no \[\[bench\]\] named flow yet"\. Pending: the flow script is not built\.} $text]
} -result {1 1 1 1 1 1}

test markdown-1.6 {no cal run is said plainly} -body {
    set text [datasheet::markdown [case_run] {datasheet_dac.png datasheet_pa.png}]
    list [regexp {The cal bench has no run in this sign-off} $text] [string match *datasheet_cal.png* $text]
} -result {1 0}

# OUTPUT PADS

test pads-1.1 {pad rows by corner and the rating from the highest peak} -body {
    set lines [datasheet::pads [case_run]]
    set text [regsub -all {\s+} [join $lines " "] " "]
    list [lrange $lines 2 5] \
        [regexp {must withstand 4.7 V against vss, the highest peak measured \(4.695 V, row `pad_peak_3v0`, bench stress_full at ff_hot vdd=3.0, extracted core\)} $text]
} -result {{{| Figure (row) | Bench | Unit | ss_cold | tt | ff_hot |} |---|---|---|---|---|---| {| Highest voltage at outp and outm at 3.0 V (`pad_peak_3v0`) | stress_full | V | 4.521 | 4.61 | 4.695 |} {| Largest forward conduction of any pad clamp diode (`pad_clamp_off`) | pa | uA | 0 | 0 | 0.9821 |}} 1}

test pads-1.2 {highest peak in either order of rows and values} -body {
    set run [case_run]
    set rows [dict get $run rows]
    set index [lsearch -exact [lmap row $rows {dict get $row name}] pad_peak_3v0]
    set second [dict get [lindex $rows $index] values]
    set first [lreplace $second 2 2 [dict replace [lindex $second 2] value 4.83 corner tt]]
    set rows [linsert $rows $index [dict replace [lindex $rows $index] name pad_peak_trim31 values $first]]
    set texts {}
    foreach order [list $rows [lreverse $rows]] {
        dict set run rows $order
        lappend texts [regexp {withstand 4.9 V against vss, the highest peak measured \(4.83 V, row `pad_peak_trim31`, bench stress_full at tt vdd=3.0,} [regsub -all {\s+} [join [datasheet::pads $run] " "] " "]]
    }
    set texts
} -result {1 1}

test pads-1.3 {a peak on a tenth is its own rating} -body {
    set run [case_run]
    set rows [lmap row [dict get $run rows] {
        if {[dict get $row name] eq "pad_peak_3v0"} {
            dict set row values [list [dict create corner tt at vdd=3.0 sample {} value 4.7]]
        }
        set row
    }]
    dict set run rows $rows
    regexp {withstand 4.7 V against vss} [regsub -all {\s+} [join [datasheet::pads $run] " "] " "]
} -result 1

test pads-2.1 {no measured pad voltage fails} -body {
    set run [case_run]
    dict set run rows [lmap row [dict get $run rows] {
        if {[dict get $row quantity] eq "pad_peak_v"} continue
        set row
    }]
    datasheet::pads $run
} -returnCodes error -match glob -result {no row measured the pad voltage*}

# 16-QAM

test qam-1.1 {figures and table of each qam_table corner} -body {
    set runs [datasheet::read_qam_table [file join $cases datasheet_run lahstack spec qam_table] $corners]
    list [lsort [dict keys $runs]] [dict get $runs tt evm_table_pct] [dict get $runs ss_cold evm_tt_table_pct] \
        [lindex [dict get $runs tt table] 5] [lindex [dict get $runs ss_cold table] 5] [lindex [dict get $runs tt table] 12]
} -result {{ss_cold tt} 1.769 2.104 {15 15} {13 14} {-14 4}}

test qam-1.2 {a garbled found table fails} -body {
    datasheet::read_qam_table [file join $cases datasheet_qam_bad] $corners
} -returnCodes error -match glob -result {qam_table run tt: *line 12 field 1x is not a whole number}

test qam-1.3 {a folder of no known corner fails} -body {
    datasheet::read_qam_table [file join $cases datasheet_run lahstack spec] $corners
} -returnCodes error -match glob -result {qam_table run folder * is not a known corner}

test qam-1.4 {qamrun figures and both passes in entry order} -body {
    set run [datasheet::read_qamrun [file join $cases datasheet_run lahstack spec qamrun tt]]
    list [dict get $run evm_reset_pct] [dict get $run evm_table_pct] [dict get $run trim_code] \
        [lindex [dict get $run points reset] 1] [lindex [dict get $run points table] 14]
} -result {6.647 2.512 14 {1 3 1.12000 2.89200} {-3 -1 -2.98200 -1.02000}}

test qam-1.5 {a pass with a point missing fails} -body {
    datasheet::read_qamrun [file join $cases datasheet_qamrun_short]
} -returnCodes error -match glob -result {*line 26 is not the next point of a pass: table  9*}

test qam-1.6 {the 16-QAM section gives the tables and the EVM at each corner} -body {
    set text [datasheet::markdown [case_run] {datasheet_qam.png}]
    list [regexp {\| 5 \| \(3, 3\) \| 15, 15 \| [-0-9]+, [-0-9]+ \| 13, 14 \| 15, 15 \|} $text] \
        [regexp {\| EVM through the tt table, % \| qam_table, model \| [^|]*\| 1.769 \| [^|]*\|} $text] \
        [regexp {\| EVM through the tt table, % \| qamrun, [^|]* \| [^|]*\| 2.512 \| [^|]*\|} $text] \
        [string match {*datasheet_qam.png*} $text]
} -result {1 1 1 1}

# PLOT DATA

proc scratch_folder {} {
    close [file tempfile path]
    file delete $path
    file mkdir $path
    return $path
}

proc read_text {path} {
    set channel [open $path r]
    set text [string trim [read $channel]]
    close $channel
    return $text
}

test plot-1.1 {power and efficiency columns by corner} -setup {
    set folder [scratch_folder]
} -body {
    set script [datasheet::PlotPa [case_run] $folder]
    list [read_text [file join $folder pa_tt.txt]] [read_text [file join $folder pa_ss_cold.txt]] \
        [file exists [file join $folder pa_ff_hot.txt]] [regexp {set title 'output power'.*pa_tt.txt' using 1:2 .*set title 'stack drain efficiency'.*pa_tt.txt' using 1:3 } $script]
} -cleanup {
    file delete -force $folder
} -result {{2.4 10.2271 25.3624
3.0 10.8147 22.2416} {2.4 9.70329 25.1178} 0 1}

test plot-1.2 {cal samples with the limit after calibration} -setup {
    set folder [scratch_folder]
} -body {
    set script [datasheet::PlotCal [case_run] $folder]
    list [read_text [file join $folder cal.txt]] [regexp {using 1:2 [^,]* title 'before calibration'} $script] \
        [regexp {using 1:3 [^,]* title 'after calibration', 0.2 with lines} $script] \
        [regexp {set label 'limit after calibration' at graph 0.99, first 0.2 } $script]
} -cleanup {
    file delete -force $folder
} -result {{1 0.31 0.061
2 -0.25 0.142
3 0.05 0.09} 1 1 1}

test plot-1.3 {DAC amplitudes by code, one panel a corner that ran} -setup {
    set folder [scratch_folder]
} -body {
    set script [datasheet::PlotDac [case_run] $folder]
    set lines [split [read_text [file join $folder dac_tt.txt]] \n]
    list [llength $lines] [lindex $lines 16] [regexp {layout 1,1\n} $script] [regexp {yrange \[0:0.803\]} $script]
} -cleanup {
    file delete -force $folder
} -result {17 {15 0.750000 0.735000 0.765000 0.751000} 1 1}

test plot-1.4 {constellation points of both passes} -setup {
    set folder [scratch_folder]
} -body {
    set script [datasheet::PlotQam [case_run] $folder]
    set lines [split [read_text [file join $folder qam_table.txt]] \n]
    list [llength $lines] [lindex $lines 4] [regexp {qam_reset.txt' using 3:4 [^,]* title 'reset table'} $script] \
        [regexp {qam_table.txt' using 3:4 [^\n]* title 'tt table'} $script]
} -cleanup {
    file delete -force $folder
} -result {16 {3 1 2.98200 1.02000} 1 1}

# SCRIPT

test script-2.1 {a missing run folder fails and writes nothing} -setup {
    set output [scratch_folder]
    close [open [file join $output lah_core.png] w]
} -body {
    set code [catch {exec tclsh [file join $root tcl datasheet.tcl] [file join $cases no_such_run] $output 2>@1} message]
    list $code [string match {*run folder * is missing*} $message] [lsort [glob -tails -directory $output *]]
} -cleanup {
    file delete -force $output
} -result {1 1 lah_core.png}

cleanupTests
