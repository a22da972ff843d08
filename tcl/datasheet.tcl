package require Tcl 8.6
package require json
package require csv
package require fileutil
package require textutil::adjust
source [file join [file dirname [info script]] mc.tcl]
source [file join [file dirname [info script]] qam.tcl]

namespace eval datasheet {
    namespace export parse_toml read_config read_values read_table read_report where_of \
        summarise number thousands read_dac_codes read_pa read_cal read_qam_table read_qamrun load pads \
        markdown generate
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable plots {datasheet_dac.png datasheet_pa.png datasheet_cal.png datasheet_qam.png}
    variable colours {ss_cold "#1f5fbf" tt "#2a9d3a" ff_hot "#c8341f"}
}

proc datasheet::ReadFile {path what} {
    if {![file isfile $path] || [catch {fileutil::cat $path} text]} {
        error "$what $path is missing or unreadable"
    }
    return $text
}

# TOML SUBSET
# Enough of TOML for the signoff configurations: tables, arrays of tables, strings, numbers,
# booleans, arrays and inline tables. Anything else is an error, never skipped.

proc datasheet::LineOf {text index} {
    return [expr {[regexp -all \n [string range $text 0 $index-1]] + 1}]
}

proc datasheet::SkipSpace {text index {newlines 0}} {
    set length [string length $text]
    while {$index < $length} {
        set char [string index $text $index]
        if {$char in {" " "\t" "\r"}} {
            incr index
        } elseif {$newlines && $char eq "\n"} {
            incr index
        } elseif {$newlines && $char eq "#"} {
            set end [string first \n $text $index]
            set index [expr {$end < 0 ? $length : $end}]
        } else {
            break
        }
    }
    return $index
}

proc datasheet::ParseString {text index} {
    set quote [string index $text $index]
    if {[string range $text $index $index+2] eq [string repeat $quote 3]} {
        error "line [LineOf $text $index]: multi-line strings are not read"
    }
    set value ""
    incr index
    set length [string length $text]
    while {$index < $length} {
        set char [string index $text $index]
        if {$char eq $quote} {
            return [list $value [expr {$index + 1}]]
        }
        if {$char eq "\n"} {
            break
        }
        if {$char eq "\\" && $quote eq "\""} {
            set next [string index $text $index+1]
            switch -- $next {
                n { append value \n }
                t { append value \t }
                \" { append value \" }
                \\ { append value \\ }
                default { error "line [LineOf $text $index]: escape \\$next is not read" }
            }
            incr index 2
            continue
        }
        append value $char
        incr index
    }
    error "line [LineOf $text $index]: string not closed"
}

proc datasheet::ParseKey {text index} {
    set char [string index $text $index]
    if {$char eq "\"" || $char eq "'"} {
        return [ParseString $text $index]
    }
    if {![regexp -start $index {\A[A-Za-z0-9_.-]+} $text key]} {
        error "line [LineOf $text $index]: expected a key"
    }
    return [list $key [expr {$index + [string length $key]}]]
}

# Returns {value next_index}. Arrays come back as Tcl lists, inline tables as dicts and
# booleans as 1 or 0.
proc datasheet::ParseValue {text index} {
    set char [string index $text $index]
    if {$char eq "\"" || $char eq "'"} {
        return [ParseString $text $index]
    }
    if {$char eq "\["} {
        set items {}
        set index [SkipSpace $text [expr {$index + 1}] 1]
        while {[string index $text $index] ne "\]"} {
            lassign [ParseValue $text $index] item index
            lappend items $item
            set index [SkipSpace $text $index 1]
            set char [string index $text $index]
            if {$char eq ","} {
                set index [SkipSpace $text [expr {$index + 1}] 1]
            } elseif {$char ne "\]"} {
                error "line [LineOf $text $index]: expected , or \] in an array"
            }
        }
        return [list $items [expr {$index + 1}]]
    }
    if {$char eq "\{"} {
        set table [dict create]
        set index [SkipSpace $text [expr {$index + 1}]]
        while {[string index $text $index] ne "\}"} {
            lassign [ParseKey $text $index] key index
            set index [SkipSpace $text $index]
            if {[string index $text $index] ne "="} {
                error "line [LineOf $text $index]: expected = after $key"
            }
            lassign [ParseValue $text [SkipSpace $text [expr {$index + 1}]]] item index
            dict set table $key $item
            set index [SkipSpace $text $index]
            set char [string index $text $index]
            if {$char eq ","} {
                set index [SkipSpace $text [expr {$index + 1}]]
            } elseif {$char ne "\}"} {
                error "line [LineOf $text $index]: expected , or \} in an inline table"
            }
        }
        return [list $table [expr {$index + 1}]]
    }
    if {![regexp -start $index {\A[-+0-9A-Za-z_.:]+} $text word]} {
        error "line [LineOf $text $index]: no value"
    }
    set next [expr {$index + [string length $word]}]
    if {$word eq "true" || $word eq "false"} {
        return [list [expr {$word eq "true"}] $next]
    }
    set number [string map {_ ""} $word]
    if {![lahmeas::IsNumber $number]} {
        error "line [LineOf $text $index]: $word is not a value"
    }
    return [list $number $next]
}

# A list of {header kind keys}: the top level first as {"" table KEYS}, then each [table]
# and [[array]] entry in file order.
proc datasheet::parse_toml {text} {
    set entries {}
    set header ""
    set kind table
    set keys [dict create]
    set length [string length $text]
    set index [SkipSpace $text 0 1]
    while {$index < $length} {
        if {[regexp -start $index {\A\[\[\s*([A-Za-z0-9_.-]+)\s*\]\]} $text match name]
            || [regexp -start $index {\A\[\s*([A-Za-z0-9_.-]+)\s*\]} $text match name]} {
            lappend entries [list $header $kind $keys]
            set header $name
            set kind [expr {[string match {\[\[*} $match] ? "array" : "table"}]
            set keys [dict create]
            set index [expr {$index + [string length $match]}]
        } else {
            set start $index
            lassign [ParseKey $text $index] key index
            set index [SkipSpace $text $index]
            if {[string index $text $index] ne "="} {
                error "line [LineOf $text $index]: expected = after $key"
            }
            lassign [ParseValue $text [SkipSpace $text [expr {$index + 1}]]] value index
            if {[dict exists $keys $key]} {
                error "line [LineOf $text $start]: $key is given twice"
            }
            dict set keys $key $value
        }
        set index [SkipSpace $text $index]
        set char [string index $text $index]
        if {$index < $length && $char ne "\n" && $char ne "#"} {
            error "line [LineOf $text $index]: unexpected text after an entry"
        }
        set index [SkipSpace $text $index 1]
    }
    lappend entries [list $header $kind $keys]
    return $entries
}

# CONFIGURATION

# Corners, [[spec]] rows and [[cell]] entries of a signoff configuration and the files that it
# includes, included ones first. Each row gets its bench, its figure name and its group:
# specification for rows of an included (locked) file, project for the file's own.
proc datasheet::read_config {path root {group project}} {
    set entries [parse_toml [ReadFile $path configuration]]
    set config [dict create corners {} rows {} cells {}]
    set top [lindex $entries 0 2]
    if {[dict exists $top include]} {
        foreach include [dict get $top include] {
            set part [read_config [file join $root $include] $root specification]
            foreach key {corners rows cells} {
                dict lappend config $key {*}[dict get $part $key]
            }
        }
    }
    foreach entry [lrange $entries 1 end] {
        lassign $entry header kind keys
        if {$kind ne "array"} {
            continue
        }
        switch -- $header {
            corner {
                if {![dict exists $keys name]} {
                    error "a \[\[corner\]\] in $path has no name"
                }
                dict lappend config corners $keys
            }
            cell {
                dict lappend config cells $keys
            }
            spec {
                foreach key {name figure} {
                    if {![dict exists $keys $key]} {
                        error "a \[\[spec\]\] in $path has no $key"
                    }
                }
                if {![regexp {^(\w+)\.(\w+)$} [dict get $keys figure] -> bench figure]} {
                    error "row [dict get $keys name] in $path has the figure\
                        [dict get $keys figure], not BENCH.NAME"
                }
                dict set keys bench $bench
                dict set keys quantity $figure
                dict set keys group $group
                dict lappend config rows $keys
            }
        }
    }
    return $config
}

# Corner names from slow to fast, the configuration's order among equals.
proc datasheet::CornerNames {config} {
    set ranked {}
    set position 0
    foreach corner [dict get $config corners] {
        set rank 1
        if {[dict exists $corner process] && [dict get $corner process] in {ss ff}} {
            set rank [expr {[dict get $corner process] eq "ss" ? 0 : 2}]
        }
        lappend ranked [list $rank [incr position] [dict get $corner name]]
    }
    return [lmap item [lsort -integer -index 0 [lsort -integer -index 1 $ranked]] {lindex $item 2}]
}

# RUN FILES

# Splits a run's "where" (corner, at-points, sample) as values.csv writes it.
proc datasheet::where_of {where corners} {
    if {![regexp {^(\w+)((?: \w+=\S+)*)(?: sample (\d+))?$} $where -> corner points sample]} {
        error "unreadable place '$where'"
    }
    if {$corner ni $corners} {
        error "place '$where' names no corner of the configuration ([join $corners {, }])"
    }
    return [dict create corner $corner at [string trim $points] sample $sample]
}

# values.csv: a list of dicts row, corner, at, sample, value, unit.
proc datasheet::read_values {path corners} {
    set lines [split [string trimright [ReadFile $path "values file"] \n] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "values file $path does not start with row,where,value,unit,netlist"
    }
    set values {}
    set line_number 1
    foreach line [lrange $lines 1 end] {
        incr line_number
        set fields [csv::split $line]
        if {[llength $fields] != 5} {
            error "values file $path line $line_number has [llength $fields] fields, expected 5"
        }
        lassign $fields row where value unit
        if {![regexp {^\w+$} $row]} {
            error "values file $path line $line_number has no row name"
        }
        if {![lahmeas::IsNumber $value]} {
            error "values file $path line $line_number gives $value, not a number"
        }
        if {[catch {where_of $where $corners} place]} {
            error "values file $path line $line_number: $place"
        }
        lappend values [dict merge $place [dict create row $row value $value unit $unit]]
    }
    return $values
}

proc datasheet::SplitCells {line} {
    if {![regexp {^\|(.*)\|$} [string trim $line] -> inner]} {
        return {}
    }
    set cells {}
    foreach cell [split [string map {\\| \x00} $inner] |] {
        lappend cells [string trim [string map {\x00 |} $cell]]
    }
    return $cells
}

# table.md: a dict from the row's about text to limit, unit, state (met, missed, measured or
# not measured) and stretch.
proc datasheet::read_table {path} {
    set lines [split [string trim [ReadFile $path "table"]] \n]
    set header {Row Limit Worst Unit Where Least Greatest Status}
    if {[SplitCells [lindex $lines 0]] ne $header || ![regexp {^(\|---)+\|$} [lindex $lines 1]]} {
        error "table $path does not start with the header | [join $header { | }] |"
    }
    set table [dict create]
    set line_number 2
    foreach line [lrange $lines 2 end] {
        incr line_number
        set cells [SplitCells $line]
        if {[llength $cells] != 8} {
            error "table $path line $line_number has [llength $cells] cells, expected 8"
        }
        lassign $cells about limit worst unit where least greatest status
        if {![regexp {^(met|missed|measured|not measured)(?: on the schematic)?( \(stretch\))?$} $status -> state stretch]} {
            error "table $path line $line_number has the status '$status'"
        }
        if {[dict exists $table $about]} {
            error "table $path line $line_number repeats the row '$about'"
        }
        dict set table $about [dict create limit $limit unit $unit state $state stretch [expr {$stretch ne ""}]]
    }
    return $table
}

# report.json as a dict, with the verdict required.
proc datasheet::read_report {path} {
    set text [ReadFile $path report]
    if {![json::validate $text] || [catch {json::json2dict $text} report]} {
        error "report $path is not JSON"
    }
    if {![dict exists $report verdict] || ![dict exists $report checks]} {
        error "report $path has no verdict or no checks"
    }
    return $report
}

proc datasheet::Check {report name path} {
    if {![dict exists $report checks $name]} {
        error "report $path has no $name check"
    }
    return [dict get $report checks $name]
}

proc datasheet::Item {check name what} {
    foreach item [dict get $check items] {
        if {[dict get $item name] eq $name} {
            return $item
        }
    }
    error "$what has no item $name"
}

# BENCH OUTPUT

# dac_codes.txt of one dac run: a dict from DAC (ip im qp qm) to its 16 amplitudes.
proc datasheet::read_dac_codes {path} {
    set lines [split [string trim [ReadFile $path "DAC table"]] \n]
    set names {code ip im qp qm}
    if {[regexp -all -inline {\S+} [lindex $lines 0]] ne $names} {
        error "DAC table $path does not start with the header: $names"
    }
    if {[llength $lines] != 17} {
        error "DAC table $path has [expr {[llength $lines] - 1}] codes, expected 16"
    }
    set table [dict create ip {} im {} qp {} qm {}]
    for {set code 0} {$code < 16} {incr code} {
        set fields [regexp -all -inline {\S+} [lindex $lines $code+1]]
        if {[llength $fields] != 5 || [lindex $fields 0] ne $code} {
            error "DAC table $path line [expr {$code + 2}] is not code $code with four amplitudes"
        }
        foreach name {ip im qp qm} value [lrange $fields 1 end] {
            if {![lahmeas::IsNumber $value]} {
                error "DAC table $path line [expr {$code + 2}] gives $value, not a number"
            }
            dict lappend table $name $value
        }
    }
    return $table
}

# Figures that a log printed once each as "name = value", as a dict.
proc datasheet::Echoed {text names what} {
    set figures [dict create]
    foreach name $names {
        if {[catch {mc::read_echo $text $name} value]} {
            error "$what: $value"
        }
        dict set figures $name $value
    }
    return $figures
}

# Output power and drain efficiency of every pa run under a bench folder: a list of dicts
# corner, vdd, pout_dbm, de_pct, sorted by corner and supply.
proc datasheet::read_pa {folder corners} {
    set points {}
    foreach run [lsort [glob -nocomplain -type d [file join $folder *]]] {
        set name [file tail $run]
        if {![regexp {^(\w+?)_vdd_([0-9.]+)$} $name -> corner vdd] || $corner ni $corners} {
            error "pa run folder $name is not CORNER_vdd_V of a known corner"
        }
        set text ""
        foreach log {run.log post.log} {
            if {[file exists [file join $run $log]]} {
                append text [ReadFile [file join $run $log] "pa log"] \n
            }
        }
        if {$text eq ""} {
            error "pa run $name has neither run.log nor post.log"
        }
        lappend points [dict merge [dict create corner $corner vdd $vdd] \
            [Echoed $text {pout_dbm de_pct} "pa run $name"]]
    }
    if {[llength $points] == 0} {
        error "no pa runs in $folder"
    }
    return [lsort -command [list datasheet::ByCornerVdd $corners] $points]
}

proc datasheet::ByCornerVdd {corners first second} {
    set order [expr {[lsearch $corners [dict get $first corner]] - [lsearch $corners [dict get $second corner]]}]
    if {$order != 0} {
        return $order
    }
    set low [dict get $first vdd]
    set high [dict get $second vdd]
    return [expr {$low < $high ? -1 : $low > $high}]
}

# Mismatch before and after calibration of every cal sample under a bench folder: a list of
# dicts sample, before_db, after_db, trim_code, by sample number.
proc datasheet::read_cal {folder} {
    set samples {}
    foreach run [glob -nocomplain -type d [file join $folder *]] {
        set name [file tail $run]
        if {![regexp {_sample_(\d+)$} $name -> sample]} {
            error "cal run folder $name is not one mismatch sample"
        }
        set figures [Echoed [ReadFile [file join $run command.log] "cal log"] \
            {mismatch_before_db mismatch_after_db trim_code} "cal sample $sample"]
        lappend samples [dict create sample $sample before_db [dict get $figures mismatch_before_db] \
            after_db [dict get $figures mismatch_after_db] trim_code [dict get $figures trim_code]]
    }
    if {[llength $samples] == 0} {
        error "no cal samples in $folder"
    }
    return [lsort -integer -index 1 $samples]
}

# 16-QAM

# Figures and found table of every qam_table run under a bench folder: a dict from corner to
# a dict of the printed figures and the table.
proc datasheet::read_qam_table {folder corners} {
    set runs [dict create]
    foreach run [lsort [glob -nocomplain -type d [file join $folder *]]] {
        set corner [file tail $run]
        if {$corner ni $corners} {
            error "qam_table run folder $corner is not a known corner"
        }
        set figures [Echoed [ReadFile [file join $run command.log] "qam_table log"] \
            {scale evm_reset_pct evm_table_pct evm_tt_table_pct pout_reset_dbm pout_table_dbm \
                pout_tt_table_dbm evm_quantisation_pct} "qam_table run $corner"]
        if {[catch {qam::read_table [file join $run qam_table.txt]} table]} {
            error "qam_table run $corner: $table"
        }
        dict set figures table $table
        dict set runs $corner $figures
    }
    if {[dict size $runs] == 0} {
        error "no qam_table runs in $folder"
    }
    return $runs
}

# Figures and normalised points of one qamrun run folder. The points are a dict from pass
# (reset, table) to 16 lists {i_sent q_sent i_measured q_measured} in entry order.
proc datasheet::read_qamrun {run} {
    set figures [Echoed [ReadFile [file join $run command.log] "qamrun log"] \
        {evm_reset_pct evm_table_pct symbol_errors_reset symbol_errors_table pout_reset_dbm \
            pout_table_dbm trim_code} "qamrun run [file tail $run]"]
    set path [file join $run qamrun_points.txt]
    set points [dict create reset {} table {}]
    set number 0
    foreach line [split [ReadFile $path "qamrun points"] \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        lassign $fields pass entry
        if {[llength $fields] != 6 || $pass ni {reset table} || ![string is integer -strict $entry]
                || $entry != [llength [dict get $points $pass]]} {
            error "$path line $number is not the next point of a pass: $line"
        }
        foreach value [lrange $fields 2 end] {
            if {![string is double -strict $value]} {
                error "$path line $number has $value, which is not a number"
            }
        }
        dict lappend points $pass [lrange $fields 2 end]
    }
    foreach pass {reset table} {
        if {[llength [dict get $points $pass]] != 16} {
            error "$path has [llength [dict get $points $pass]] points of pass $pass, not 16"
        }
    }
    dict set figures points $points
    return $figures
}

# SUMMARY

proc datasheet::number {value} {
    if {abs($value) >= 1e4} {
        return [thousands $value]
    }
    return [format %.4g $value]
}

proc datasheet::thousands {value} {
    set digits [format %.0f $value]
    set sign ""
    if {[string index $digits 0] eq "-"} {
        set sign -
        set digits [string range $digits 1 end]
    }
    while {[regexp {^(\d+)(\d{3})} $digits -> head tail]} {
        regsub {^\d+\d{3}} $digits "$head,$tail" digits
    }
    return $sign$digits
}

# Least and greatest over every value of a row, and the cell of each corner: its value, or
# the range over its samples or supply points.
proc datasheet::summarise {values corners} {
    if {[llength $values] == 0} {
        return [dict create min "" max "" cells [dict create]]
    }
    set all [lmap value $values {dict get $value value}]
    set result [dict create min [tcl::mathfunc::min {*}$all] max [tcl::mathfunc::max {*}$all] cells [dict create]]
    foreach corner $corners {
        set here [lmap value $values {
            if {[dict get $value corner] ne $corner} continue
            set value
        }]
        if {[llength $here] == 0} {
            continue
        }
        set numbers [lmap value $here {dict get $value value}]
        if {[llength $numbers] == 1} {
            set cell [number [lindex $numbers 0]]
        } else {
            set samples [lmap value $here {dict get $value sample}]
            set kind [expr {"" in $samples ? "runs" : "samples"}]
            set low [number [tcl::mathfunc::min {*}$numbers]]
            set high [number [tcl::mathfunc::max {*}$numbers]]
            set cell "[expr {$low eq $high ? $low : "$low to $high"}] ([llength $numbers] $kind)"
        }
        dict set result cells $corner $cell
    }
    return $result
}

proc datasheet::SourceOf {row core} {
    if {[dict get $row quantity] in {area_um2 width_um height_um}} {
        return "drawn layout"
    }
    switch -- [dict get $row bench] {
        model_agree - cal - trim_step - qam { return model }
        rc_return { return "extracted core with resistance" }
        logic { return "RTL in Icarus" }
        flow { return OpenROAD }
        default { return $core }
    }
}

# LOADING A RUN

# Everything that the datasheet shows, read from a signoff folder holding lahstack/ and
# lah_core/. Any file that is missing or unreadable is an error.
proc datasheet::load {folder config_path root} {
    if {![file isdirectory $folder]} {
        error "run folder $folder is missing"
    }
    set config [read_config $config_path $root]
    set corners [CornerNames $config]
    set stack [file join $folder lahstack]
    set core [file join $folder lah_core]

    set run [dict create folder $folder corners $corners config $config]
    dict set run report [read_report [file join $stack report.json]]
    dict set run core_report [read_report [file join $core report.json]]
    set table [read_table [file join $stack spec table.md]]
    set values [read_values [file join $stack spec values.csv] $corners]
    set core_values [read_values [file join $core spec values.csv] $corners]

    # netlists of the run
    set kinds [mc::netlist_kinds $stack]
    dict set run netlist [expr {"lah_core" in [dict get $kinds extracted] ? "extracted core" : "schematic"}]
    dict set run schematic_cells [dict get $kinds schematic]
    dict set run parasitics ""
    foreach cell [dict get $config cells] {
        if {[dict get $cell name] eq "lah_core" && [dict exists $cell parasitics]} {
            dict set run parasitics [dict get $cell parasitics]
        }
    }

    # rows with their figures and states
    set names [lmap row [dict get $config rows] {dict get $row name}]
    foreach value $values {
        if {[dict get $value row] ni $names} {
            error "values file has the row [dict get $value row], which the configuration does not have"
        }
    }
    set spec [Check [dict get $run report] spec [file join $stack report.json]]
    set rows {}
    foreach row [dict get $config rows] {
        set name [dict get $row name]
        set about [expr {[dict exists $row about] ? [dict get $row about] : $name}]
        if {![dict exists $table $about]} {
            error "table has no row '$about' ($name), so the run does not match the configuration"
        }
        set line [dict get $table $about]
        dict unset table $about
        set mine [lmap value $values {
            if {[dict get $value row] ne $name} continue
            set value
        }]
        set state [dict get $line state]
        if {($state eq "not measured") != ([llength $mine] == 0)} {
            error "row $name is '$state' in the table with [llength $mine] values in values.csv"
        }
        dict set row values $mine
        dict set row summary [summarise $mine $corners]
        dict set row expected [ExpectedCorners $row $config $corners]
        dict set row source [SourceOf $row [dict get $run netlist]]
        dict set row reason [expr {$state in {met measured} ? [list {} {}] : [Reason $spec $name]}]
        set row [dict merge $row $line]
        lappend rows $row
    }
    if {[dict size $table] > 0} {
        error "table has rows that the configuration does not: [join [dict keys $table] {; }]"
    }
    dict set run rows $rows

    # drawn core
    set path [file join $core report.json]
    set core_report [dict get $run core_report]
    foreach name {drc lvs} {
        set item [Item [Check $core_report $name $path] lah_core "$name check of $path"]
        dict set run $name "[dict get $item status], [dict get $item text]"
    }
    set item [Item [Check $core_report pex $path] lah_core "pex check of $path"]
    if {![regexp {(\d+) resistors} [dict get $item text] -> resistors]} {
        error "pex check of $path does not count resistors: [dict get $item text]"
    }
    dict set run resistors $resistors
    foreach figure {area_um2 wiring_fF} {
        if {![dict exists $core_report figures lah_core.$figure]} {
            error "report $path has no figure lah_core.$figure"
        }
        dict set run $figure [dict get $core_report figures lah_core.$figure]
    }
    set efficiency [lmap value $core_values {
        if {[dict get $value row] ne "drain_eff_2v4"} continue
        set value
    }]
    if {[llength $efficiency] == 0} {
        error "the core's values file has no drain_eff_2v4"
    }
    dict set run core_efficiency [summarise $efficiency $corners]

    # curves
    set benches [file join $stack spec]
    dict set run dac [dict create]
    foreach corner $corners {
        set path [file join $benches dac $corner dac_codes.txt]
        if {[file isdirectory [file join $benches dac $corner]]} {
            dict set run dac $corner [read_dac_codes $path]
        }
    }
    dict set run pa {}
    if {[file isdirectory [file join $benches pa]]} {
        dict set run pa [read_pa [file join $benches pa] $corners]
    }
    dict set run cal {}
    if {[file isdirectory [file join $benches cal]]} {
        dict set run cal [read_cal [file join $benches cal]]
    }

    # 16-QAM
    dict set run qam_table {}
    if {[file isdirectory [file join $benches qam_table]]} {
        dict set run qam_table [read_qam_table [file join $benches qam_table] $corners]
    }
    dict set run qamrun {}
    if {[file isdirectory [file join $benches qamrun tt]]} {
        dict set run qamrun [read_qamrun [file join $benches qamrun tt]]
    }
    if {[catch {qam::read_table [file join $root benches qam_table_tt.txt]} table]} {
        error "the committed tt table: $table"
    }
    dict set run tt_table $table
    return $run
}

proc datasheet::ExpectedCorners {row config corners} {
    if {[dict exists $row corners]} {
        return [dict get $row corners]
    }
    if {[dict exists $row samples]} {
        foreach corner [dict get $config corners] {
            if {[dict exists $corner process] && [dict get $corner process] eq "tt"} {
                return [list [dict get $corner name]]
            }
        }
    }
    return $corners
}

# What the report says of a row that was not met, from its item or its stretch note, and its
# entry on the pending list: {text pending}.
proc datasheet::Reason {spec name} {
    foreach item [dict get $spec items] {
        if {[dict get $item name] eq $name} {
            set pending [expr {[dict exists $item pending] ? [dict get $item pending] : ""}]
            return [list [dict get $item text] $pending]
        }
    }
    foreach note [dict get $spec notes] {
        if {[regexp "^stretch row $name, \[^:\]+: (.*)\$" $note -> text]} {
            return [list $text ""]
        }
    }
    return [list {} {}]
}

# OUTPUT PADS

# The pad section: every row that measures the pad voltage or the clamp's conduction, and the
# voltage that the pads must withstand, the highest measured peak rounded up to 0.1 V.
proc datasheet::pads {run} {
    set corners [dict get $run corners]
    set table {}
    lappend table "| Figure (row) | Bench | Unit | [join $corners { | }] |"
    lappend table [string repeat "|---" [expr {3 + [llength $corners]}]]|
    set peak ""
    foreach row [dict get $run rows] {
        set quantity [dict get $row quantity]
        if {$quantity ni {pad_peak_v clamp_peak_ua}} {
            continue
        }
        set summary [dict get $row summary]
        set about [expr {[dict exists $row about] ? [dict get $row about] : [dict get $row name]}]
        set cells [list "[string map {| \\|} $about] (`[dict get $row name]`)" [dict get $row bench] [dict get $row unit]]
        foreach corner $corners {
            lappend cells [expr {[dict exists $summary cells $corner] ? [dict get $summary cells $corner] : ""}]
        }
        lappend table "| [join $cells { | }] |"
        if {$quantity ne "pad_peak_v"} {
            continue
        }
        foreach value [dict get $row values] {
            if {$peak eq "" || [dict get $value value] > [lindex $peak 0]} {
                set where [string trim "[dict get $value corner] [dict get $value at]"]
                set peak [list [dict get $value value] [dict get $row name] [dict get $row bench] $where]
            }
        }
    }
    if {$peak eq ""} {
        error "no row measured the pad voltage (pad_peak_v), so the pads' rating can't be stated"
    }
    lassign $peak highest name bench where
    set rating [format %.1f [expr {ceil(10.0 * $highest - 1e-9) / 10.0}]]
    set lines {}
    lappend lines [Wrap "outp and outm are open drains fed from vdd through the off-chip inductors, so\
        they swing above the supply. The benches give each pad an ESD clamp of the kit's diodes\
        (lah_board): an n+ to p-well diode to vss, reverse biased over the whole swing, and a\
        string of five p+ to n-well diodes to vdd, long enough to stay off at the peak at 85 C.\
        The string charges its own wells on the first peaks after the output starts, so its\
        conduction is taken over the last 50 LO cycles of pa."] ""
    lappend lines {*}$table ""
    lappend lines [Wrap "The output pads and everything bonded to them must withstand $rating V\
        against vss, the highest peak measured ([number $highest] V, row `$name`, bench $bench at\
        $where, [dict get $run netlist]) rounded up to 0.1 V."] ""
    return $lines
}

# MARKDOWN

proc datasheet::Qam {run plots} {
    set lines {}
    lappend lines [Wrap "With qam high, lah_ctrl sends each symbol through a 16-entry table. The symbol\
        names its entry as 8 si + 4 li + 2 sq + lq from the sign bits (tx_i\[4\], tx_q\[4\], high for\
        negative) and the level bits (tx_i\[3\], tx_q\[3\], high for the outer level), so the words\
        of magnitude 5 and 15 name the same points in both modes. An entry holds the two codes\
        sent, each as sign and magnitude like tx_i, so every point can be moved in amplitude and\
        angle. Reset loads levels 1 and 3 as codes 5 and 15. The microcontroller writes one half\
        entry a clock edge through table_write, table_address\[4:0\] (the entry, then 0 for I or 1\
        for Q) and table_data\[4:0\] (doc/logic.md). With qam low every output is as in QPSK."] ""

    # tables
    set found [dict get $run qam_table]
    set corners [lmap corner [dict get $run corners] {
        if {![dict exists $found $corner]} continue
        set corner
    }]
    set header "| Entry | Point | Reset | benches/qam_table_tt.txt |"
    set rule "|---|---|---|---|"
    foreach corner $corners {
        append header " Found at $corner |"
        append rule "---|"
    }
    lappend lines [Wrap "Codes (I, Q) of each entry. The committed table is the one that make qam-table\
        found on the envelope model at tt, and the others are those that the qam_table bench\
        found at each corner in this run."] "" $header $rule
    set reset [qam::reset_table]
    for {set entry 0} {$entry < 16} {incr entry} {
        set cells [list $entry "([join [qam::entry_point $entry] {, }])" "[join [lindex $reset $entry] {, }]" \
            "[join [lindex [dict get $run tt_table] $entry] {, }]"]
        foreach corner $corners {
            lappend cells [join [lindex [dict get $found $corner table] $entry] {, }]
        }
        lappend lines "| [join $cells { | }] |"
    }
    lappend lines ""

    # EVM
    if {[llength $corners] == 0 && [dict size [dict get $run qamrun]] == 0} {
        lappend lines [Wrap "Neither qam_table nor qamrun ran in this sign-off, so no 16-QAM figure is\
            given."] ""
        return $lines
    }
    set header "| Figure | Made by |"
    set rule "|---|---|"
    foreach corner [dict get $run corners] {
        append header " $corner |"
        append rule "---|"
    }
    lappend lines [Wrap "EVM after the wake calibration, with the common rotation and gain of each pass\
        removed, and the mean output power of the 16 symbols into 50 ohm, each corner at its own\
        supply. The model's figures come from lah_env fitted at each corner to transistor runs of\
        the [dict get $run netlist]. qamrun runs at tt alone in the sign-off, and\
        `make qamrun-corners` runs the other corners."] "" $header $rule
    set model_rows {
        evm_reset_pct "EVM through the reset table, %"
        evm_table_pct "EVM through the table found at the corner, %"
        evm_tt_table_pct "EVM through the tt table, %"
        pout_reset_dbm "Output power through the reset table, dBm"
        pout_table_dbm "Output power through the table found at the corner, dBm"
        evm_quantisation_pct "EVM left by 4-bit codes on a linear stack, %"
    }
    foreach {key label} $model_rows {
        set cells [list $label "qam_table, model"]
        foreach corner [dict get $run corners] {
            lappend cells [expr {[dict exists $found $corner] ? [number [dict get $found $corner $key]] : ""}]
        }
        lappend lines "| [join $cells { | }] |"
    }
    set qamrun [dict get $run qamrun]
    if {[dict size $qamrun]} {
        foreach {key label} {
            evm_reset_pct "EVM through the reset table, %"
            evm_table_pct "EVM through the tt table, %"
            symbol_errors_table "Symbols decided wrong through the tt table"
            pout_reset_dbm "Output power through the reset table, dBm"
            pout_table_dbm "Output power through the tt table, dBm"
        } {
            set cells [list $label "qamrun, [dict get $run netlist]"]
            foreach corner [dict get $run corners] {
                lappend cells [expr {$corner eq "tt" ? [number [dict get $qamrun $key]] : ""}]
            }
            lappend lines "| [join $cells { | }] |"
        }
    }
    lappend lines ""
    if {"datasheet_qam.png" in $plots} {
        lappend lines [Wrap "The 16 symbols at tt through the reset table and through the tt table,\
            after the common rotation and gain of each pass are removed (bench qamrun,\
            [dict get $run netlist])."] "" {![16-QAM constellation at tt](datasheet_qam.png)} ""
    } else {
        lappend lines [Wrap "qamrun has no run at tt in this sign-off, so the constellation is not\
            shown."] ""
    }
    return $lines
}

proc datasheet::Heading {run} {
    set report [dict get $run report]
    set core [dict get $run core_report]
    set named {}
    foreach key {date commit} {
        if {[dict exists $report $key]} {
            lappend named "$key [dict get $report $key]"
        }
    }
    set from "the sign-off run in `[dict get $run folder]`"
    if {[llength $named]} {
        append from " ([join $named {, }])"
    }
    return "This file is generated by tcl/datasheet.tcl from $from, which ended in SIGNOFF\
        [dict get $report verdict] for signoff/lahstack.toml and SIGNOFF [dict get $core verdict]\
        for signoff/lah_core.toml. It must not be edited by hand. Change the generator or the benches\
        and run `make datasheet` again."
}

proc datasheet::ResultTable {run group} {
    set corners [dict get $run corners]
    set lines {}
    lappend lines "| Figure (row) | Bench, source | Limit | Unit | Min | Max | [join $corners { | }] | Status |"
    lappend lines [string repeat "|---" [expr {7 + [llength $corners]}]]|
    foreach row [dict get $run rows] {
        if {[dict get $row group] ne $group} {
            continue
        }
        set summary [dict get $row summary]
        set measured [expr {[dict get $row state] ne "not measured"}]
        set about [expr {[dict exists $row about] ? [dict get $row about] : [dict get $row name]}]
        set cells [list "[string map {| \\|} $about] (`[dict get $row name]`)" \
            "[dict get $row bench], [dict get $row source]" [dict get $row limit] [dict get $row unit]]
        if {$measured} {
            lappend cells [number [dict get $summary min]] [number [dict get $summary max]]
        } else {
            lappend cells "" ""
        }
        foreach corner $corners {
            if {[dict exists $summary cells $corner]} {
                lappend cells [dict get $summary cells $corner]
            } elseif {$measured && $corner in [dict get $row expected]} {
                lappend cells "not measured"
            } else {
                lappend cells ""
            }
        }
        set status [dict get $row state]
        if {$status ni {met measured}} {
            set status "**$status**"
        }
        if {[dict get $row stretch]} {
            append status " (stretch)"
        }
        lappend cells $status
        lappend lines "| [join $cells { | }] |"
    }
    return $lines
}

proc datasheet::Wrap {text} {
    return [textutil::adjust::adjust $text -length 95 -strictlength true]
}

proc datasheet::Pins {} {
    return {
| Pin | Type | Function |
|---|---|---|
| vdd | supply | Stack supply from the battery, 2.4 to 3.0 V. outp and outm reach it through the off-chip feed inductors. |
| vss | ground | Common ground |
| vdd_lo | supply | 1.8 V rail (1.62 to 1.98 V) for the LO drivers, switch drivers, bias, detector, comparator and logic |
| outp, outm | output | Open drains of the top stacked FETs, to the off-chip match and balun into 50 ohm |
| loip, loim, loqp, loqm | input | Quadrature LO at 915 MHz, sines of 0.3 V amplitude from 50 ohm, AC-coupled on chip |
| iref | input | 50 uA reference current |
| clk | input | 50 MHz logic clock |
| rst_n | input | Reset, active low, asserted asynchronously and released on clk |
| wake | input | Starts the calibration, synchronous to clk. Assert it at least 20 us after vdd_lo has reached 1.62 V. An earlier wake can end the calibration on a wrong trim. |
| tx_i[4:0], tx_q[4:0] | input | Symbol in sign and magnitude, bit 4 set for negative. The logic splits it onto the class-B DAC pairs. |
| done | output | High once the calibration has finished |
| trim[4:0] | output | Q trim code that the calibration found |}
}

# The datasheet text, given the run and the plots that were drawn.
proc datasheet::markdown {run plots} {
    set lines {}
    lappend lines "# Lahstack datasheet" "" [Wrap [Heading $run]] ""
    lappend lines [Wrap "Lahstack is a 915 MHz digital-to-RF transmitter IP for a sub-GHz microcontroller\
        on SKY130. Four 4-bit class-B current DACs (I+, I-, Q+ and Q-), a double-balanced common-gate\
        mixer and a two-high stacked-FET buffer share one DC current from a 2.4 to 3.0 V battery, so\
        only 1.8 V core FETs are needed. The open drains drive an off-chip match and balun into 50\
        ohm. At each wake the logic trims the Q reference until the I-only and Q-only output\
        amplitudes agree, then raises done."] ""

    lappend lines "## Pins" "" [string trim [Pins]] ""

    # results
    lappend lines "## Results" ""
    if {[dict get $run netlist] eq "extracted core"} {
        set extraction "its extracted layout"
        if {[dict get $run parasitics] eq "c"} {
            append extraction " with wiring capacitance only"
        }
        set text "Transistor figures (\"extracted core\") come from ngspice with the RF core lah_core\
            (the four DACs, the mixer and the stacked pair) simulated from $extraction, and the\
            other blocks ([join [dict get $run schematic_cells] {, }]) from their schematics.\
            rc_return alone (\"extracted core with resistance\") simulates lah_core as extracted\
            with the resistance of its wiring as well."
    } else {
        set text "Transistor figures (\"schematic\") come from ngspice on the schematics of every\
            block, because this run did not simulate the extracted core."
    }
    append text " Figures marked \"model\" come from the Verilog-A envelope model fed by transistor\
        runs, \"RTL in Icarus\" from the logic's bench and \"OpenROAD\" from the flow of the logic.\
        Min and max are taken over every corner, supply point and mismatch sample of a row, and a\
        corner with several runs shows their range. A stretch row gates nothing."
    lappend lines [Wrap $text] ""
    lappend lines "### Rows of the specification" "" {*}[ResultTable $run specification] ""
    lappend lines "### Rows of the project and its design review" "" {*}[ResultTable $run project] ""
    set open {}
    foreach row [dict get $run rows] {
        if {[dict get $row state] in {met measured}} {
            continue
        }
        lassign [dict get $row reason] text pending
        set line "- `[dict get $row name]` ([dict get $row bench]) is [dict get $row state]."
        if {$text ne ""} {
            append line " The report says \"$text\"."
        }
        if {$pending ne ""} {
            append line " Pending: $pending."
        }
        lappend open [string map {\n "\n  "} [Wrap $line]]
    }
    if {[llength $open]} {
        lappend lines "Rows not met in this run:" "" {*}$open ""
    } else {
        lappend lines "Every row was met in this run." ""
    }

    lappend lines "## Output pads" "" {*}[pads $run]

    lappend lines "## 16-QAM mode" "" {*}[Qam $run $plots]

    # drawn core
    lappend lines "## Drawn core" ""
    lappend lines [Wrap "lah_core is signed off by `signoff run signoff/lah_core.toml` on the netlist\
        that Magic extracts from its layout, finger by finger."] ""
    set efficiency [dict get $run core_efficiency]
    set parts [lmap corner [dict get $run corners] {
        if {![dict exists $efficiency cells $corner]} continue
        set text "$corner [dict get $efficiency cells $corner]"
    }]
    set wiring "[thousands [dict get $run wiring_fF]] fF"
    if {[dict get $run resistors] == 0} {
        append wiring ", no resistors"
    }
    lappend lines "| Figure | Value | Made by |" "|---|---|---|"
    lappend lines "| Sign-off verdict | SIGNOFF [dict get $run core_report verdict] | every check of signoff/lah_core.toml |"
    lappend lines "| Area | [thousands [dict get $run area_um2]] um2 | lvs check |"
    lappend lines "| DRC | [dict get $run drc] | drc check |"
    lappend lines "| LVS | [dict get $run lvs] | lvs check |"
    lappend lines "| Extracted wiring | $wiring | pex check |"
    lappend lines "| Stack drain efficiency at full code and 2.4 V, % | [join $parts {, }] | pa bench |" ""

    # curves
    lappend lines "## Curves" ""
    lappend lines "### DAC amplitude against code" ""
    if {"datasheet_dac.png" in $plots} {
        set missing [lmap corner [dict get $run corners] {
            if {[dict exists $run dac $corner]} continue
            set corner
        }]
        set text "Output amplitude at 915 MHz into 50 ohm of each DAC through its 16 codes with the\
            other three at zero (bench dac, [dict get $run netlist])."
        if {[llength $missing]} {
            append text " The dac bench has no run at [join $missing {, }]."
        }
        lappend lines [Wrap $text] "" {![DAC amplitude against code](datasheet_dac.png)} ""
    } else {
        lappend lines [Wrap "The dac bench has no run in this sign-off, so there is no plot of its\
            amplitudes."] ""
    }
    lappend lines "### Output power and efficiency against supply" ""
    if {"datasheet_pa.png" in $plots} {
        lappend lines [Wrap "Output power into 50 ohm and stack drain efficiency at full code, at each\
            supply that the pa bench ran ([dict get $run netlist])."] "" \
            {![Output power and drain efficiency against supply](datasheet_pa.png)} ""
    } else {
        lappend lines [Wrap "The pa bench has no run in this sign-off, so there is no plot of power and\
            efficiency."] ""
    }
    lappend lines "### Calibration over mismatch samples" ""
    if {"datasheet_cal.png" in $plots} {
        lappend lines [Wrap "I/Q mismatch of each sample before and after the wake calibration, worst of\
            the four sign pairs (bench cal, model fed by transistor samples)."] "" \
            {![Mismatch before and after calibration](datasheet_cal.png)} ""
    } else {
        lappend lines [Wrap "The cal bench has no run in this sign-off, so the mismatch before and after\
            calibration over the mismatch samples is not shown."] ""
    }
    lappend lines "### Layout" ""
    lappend lines [Wrap "The drawn core lah_core, plotted from its GDS by layout/lah_core_png.py."] "" \
        {![Layout of lah_core](lah_core.png)}
    return [join $lines \n]\n
}

# PLOTS

proc datasheet::Gnuplot {script folder} {
    if {[auto_execok gnuplot] eq ""} {
        error "gnuplot is not installed (Debian package gnuplot-nox)"
    }
    set path [file join $folder plot.gp]
    set channel [open $path w]
    puts $channel $script
    close $channel
    if {[catch {exec gnuplot $path 2>@1} message]} {
        error "gnuplot failed: $message"
    }
}

proc datasheet::WriteData {path lines} {
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

proc datasheet::Colour {corner index} {
    variable colours
    if {[dict exists $colours $corner]} {
        return [dict get $colours $corner]
    }
    return [lindex {"#7a3fb0" "#b07a1f" "#3f9fb0"} [expr {$index % 3}]]
}

proc datasheet::Terminal {width height} {
    return "set terminal pngcairo size $width,$height font 'sans,10' noenhanced\nset grid\n"
}

proc datasheet::PlotDac {run folder} {
    set corners [lmap corner [dict get $run corners] {
        if {![dict exists $run dac $corner]} continue
        set corner
    }]
    set top 0.0
    foreach corner $corners {
        dict for {name amplitudes} [dict get $run dac $corner] {
            set top [tcl::mathfunc::max $top {*}$amplitudes]
        }
    }
    set script [Terminal 900 340]
    append script "set output '[file join $folder datasheet_dac.png]'\n"
    append script "set multiplot layout 1,[llength $corners]\n"
    append script "set xlabel 'code'\nset ylabel 'amplitude (V)'\nset xrange \[-0.5:15.5\]\n"
    append script "set yrange \[0:[format %.3g [expr {1.05 * $top}]]\]\nset key top left Left reverse\n"
    foreach corner $corners {
        set table [dict get $run dac $corner]
        set data [list "# code ip im qp qm"]
        for {set code 0} {$code < 16} {incr code} {
            lappend data [join [list $code {*}[lmap name {ip im qp qm} {lindex [dict get $table $name] $code}]]]
        }
        WriteData [file join $folder dac_$corner.txt] $data
        set file [file join $folder dac_$corner.txt]
        append script "set title '$corner'\n"
        set series {}
        foreach name {ip im qp qm} label {I+ I- Q+ Q-} column {2 3 4 5} point {5 7 9 11} {
            lappend series "'$file' using 1:$column with linespoints pointtype $point pointsize 0.7 title '$label'"
        }
        append script "plot [join $series {, }]\n"
    }
    append script "unset multiplot\n"
    return $script
}

proc datasheet::PlotPa {run folder} {
    set script [Terminal 900 380]
    append script "set output '[file join $folder datasheet_pa.png]'\n"
    append script "set multiplot layout 1,2\nset xlabel 'stack supply vdd (V)'\nset xrange \[2.3:3.1\]\n"
    set power {}
    set efficiency {}
    set index 0
    foreach corner [dict get $run corners] {
        set data {}
        foreach point [dict get $run pa] {
            if {[dict get $point corner] eq $corner} {
                lappend data "[dict get $point vdd] [dict get $point pout_dbm] [dict get $point de_pct]"
            }
        }
        if {[llength $data] == 0} {
            continue
        }
        set file [file join $folder pa_$corner.txt]
        WriteData $file $data
        set colour [Colour $corner [incr index]]
        lappend power "'$file' using 1:2 with linespoints pointtype 7 linecolor rgb '$colour' title '$corner'"
        lappend efficiency "'$file' using 1:3 with linespoints pointtype 7 linecolor rgb '$colour' title '$corner'"
    }
    append script "set title 'output power'\nset ylabel 'dBm'\nset key top left\nplot [join $power {, }]\n"
    append script "set title 'stack drain efficiency'\nset ylabel '%'\nset key top right\nplot [join $efficiency {, }]\n"
    append script "unset multiplot\n"
    return $script
}

proc datasheet::PlotCal {run folder} {
    set file [file join $folder cal.txt]
    WriteData $file [lmap sample [dict get $run cal] {
        join [list [dict get $sample sample] [dict get $sample before_db] [dict get $sample after_db]]
    }]
    set script [Terminal 720 400]
    append script "set output '[file join $folder datasheet_cal.png]'\n"
    append script "set xlabel 'mismatch sample'\nset ylabel 'I/Q amplitude mismatch (dB)'\nset key top left horizontal\n"
    append script "set autoscale xfix\nset offsets 1, 1, graph 0.2, graph 0.05\n"
    set series [list "'$file' using 1:2 with points pointtype 7 linecolor rgb '#c8341f' title 'before calibration'" \
        "'$file' using 1:3 with points pointtype 5 linecolor rgb '#1f5fbf' title 'after calibration'"]
    foreach row [dict get $run rows] {
        if {[dict get $row figure] eq "cal.mismatch_after_db" && [dict exists $row max]} {
            set limit [dict get $row max]
            append script "set label 'limit after calibration' at graph 0.99, first $limit right offset 0,0.7\n"
            lappend series "$limit with lines dashtype 2 linecolor rgb 'black' notitle"
        }
    }
    append script "plot [join $series {, }]\n"
    return $script
}

proc datasheet::PlotQam {run folder} {
    set points [dict get $run qamrun points]
    foreach pass {reset table} {
        WriteData [file join $folder qam_$pass.txt] [lmap point [dict get $points $pass] {join $point}]
    }
    set script [Terminal 520 500]
    append script "set output '[file join $folder datasheet_qam.png]'\n"
    append script "set size square\nset xrange \[-4:4\]\nset yrange \[-4:4\]\n"
    append script "set xlabel 'I (unit level)'\nset ylabel 'Q (unit level)'\nset key top center horizontal outside\n"
    set reset [file join $folder qam_reset.txt]
    set table [file join $folder qam_table.txt]
    append script "plot '$reset' using 1:2 with points pointtype 2 pointsize 2 linecolor rgb 'black' title 'ideal',\
        '$reset' using 3:4 with points pointtype 6 pointsize 1.2 linecolor rgb '#c8341f' title 'reset table',\
        '$table' using 3:4 with points pointtype 7 pointsize 1.0 linecolor rgb '#1f5fbf' title 'tt table'\n"
    return $script
}

# OUTPUT

# Reads the run, draws the plots and writes datasheet.md, all in a scratch folder first, so
# that an error leaves the output folder as it was.
proc datasheet::generate {folder output config_path root} {
    variable plots
    if {![file isdirectory $output]} {
        error "output folder $output is missing"
    }
    if {![file exists [file join $output lah_core.png]]} {
        error "the layout plot [file join $output lah_core.png] is missing (layout/lah_core_png.py)"
    }
    set run [load $folder $config_path $root]
    set scratch [file join $output .datasheet.[pid]]
    file mkdir $scratch
    try {
        set drawn {}
        if {[dict size [dict get $run dac]]} {
            Gnuplot [PlotDac $run $scratch] $scratch
            lappend drawn datasheet_dac.png
        }
        if {[llength [dict get $run pa]]} {
            Gnuplot [PlotPa $run $scratch] $scratch
            lappend drawn datasheet_pa.png
        }
        if {[llength [dict get $run cal]]} {
            Gnuplot [PlotCal $run $scratch] $scratch
            lappend drawn datasheet_cal.png
        }
        if {[dict size [dict get $run qamrun]]} {
            Gnuplot [PlotQam $run $scratch] $scratch
            lappend drawn datasheet_qam.png
        }
        WriteData [file join $scratch datasheet.md] [list [string trimright [markdown $run $drawn] \n]]
        foreach name $plots {
            if {$name in $drawn} {
                file rename -force [file join $scratch $name] [file join $output $name]
            } else {
                file delete [file join $output $name]
            }
        }
        file rename -force [file join $scratch datasheet.md] [file join $output datasheet.md]
    } finally {
        file delete -force $scratch
    }
    return $drawn
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] > 2} {
        puts stderr "usage: tclsh tcl/datasheet.tcl \[RUN_FOLDER \[OUTPUT_FOLDER\]\]"
        exit 2
    }
    set folder [expr {[llength $argv] > 0 ? [lindex $argv 0] : "build/signoff"}]
    set output [expr {[llength $argv] > 1 ? [lindex $argv 1] : "doc"}]
    set config [file join $datasheet::root signoff lahstack.toml]
    if {[catch {datasheet::generate $folder $output $config $datasheet::root} message]} {
        puts stderr "datasheet: $message"
        exit 1
    }
    puts "datasheet: wrote [file join $output datasheet.md] and [join [concat $message] {, }]"
}

package provide datasheet 1.0
