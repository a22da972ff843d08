package require Tcl 8.6

namespace eval crossed {
    namespace export parse_log corners_of
}

# Reads what one `signoff sim` printed, with the "exit status N" line that make appends.
# Returns a dict: status, netlist, figures (point -> list of name value), rows (name -> list
# of {state text}). A point is the bench's at-list, or "" when it has none.
proc crossed::parse_log {text} {
    set result [dict create figures [dict create] rows [dict create] netlist ""]
    set status ""
    foreach line [split $text \n] {
        set line [string trimright $line]
        if {$line eq ""} {
            continue
        }
        if {[regexp {^(SIGNOFF ERROR|Traceback|Error)} $line]} {
            error "the run failed: $line"
        }
        if {[regexp {^exit status (\d+)$} $line -> code]} {
            set status $code
        } elseif {[regexp {^row (\w+), ([^:]+): (.*)$} $line -> name state rest]} {
            set entries {}
            if {[dict exists $result rows $name]} {
                set entries [dict get $result rows $name]
            }
            lappend entries [list $state $rest]
            dict set result rows $name $entries
        } elseif {[regexp {^Not a sign-off\. (\w+) of } $line -> netlist]} {
            dict set result netlist [string tolower $netlist]
        } elseif {[regexp {^(\w+) (\w+)((?: \w+=[-0-9.e+]+)*)(?: mismatch)?: (.*)$} $line -> bench corner at pairs]} {
            set figures {}
            foreach pair [split $pairs ,] {
                if {![regexp {^\s*(\w+)=(\S+)$} $pair -> name value]} {
                    error "unreadable figure '$pair' in: $line"
                }
                lappend figures $name $value
            }
            dict set result figures [string trim $at] $figures
        }
    }
    if {$status eq ""} {
        error "no exit status line, so the run did not finish"
    }
    if {[dict size [dict get $result figures]] == 0} {
        error "no figures in the run's output"
    }
    dict set result status $status
    return $result
}

# Corner entries of a configuration file, name -> dict of its keys, in file order.
proc crossed::corners_of {text} {
    set corners [dict create]
    foreach block [lrange [regexp -all -inline -indices {\[\[corner\]\]} $text] 0 end] {
        set start [lindex $block 1]
        set rest [string range $text $start+1 end]
        set end [string first {[[} $rest]
        if {$end >= 0} {
            set rest [string range $rest 0 $end-1]
        }
        set entry [dict create]
        foreach {-> key value} [regexp -all -inline -line {^(\w+)\s*=\s*(.+?)\s*$} $rest] {
            dict set entry $key [string trim $value \"]
        }
        if {![dict exists $entry name]} {
            error "a corner entry has no name"
        }
        dict set corners [dict get $entry name] $entry
    }
    return $corners
}
