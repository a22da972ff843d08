package require Tcl 8.6

namespace eval qam {
    namespace export entry_point points reset_table read_table sequence stimulus power_dbm
}

proc qam::IsNumber {value} {
    return [expr {[regexp {^[-+0-9.eE]+$} $value] && [string is double -strict $value]}]
}

# ENTRIES
# entry = 8 si + 4 li + 2 sq + lq, sign 1 negative, level 1 outer

proc qam::CheckEntry {entry} {
    if {![string is integer -strict $entry] || $entry < 0 || $entry > 15} {
        error "a 16-QAM entry is 0 to 15, got $entry"
    }
}

# Ideal point {i q} of an entry, levels 1 and 3
proc qam::entry_point {entry} {
    CheckEntry $entry
    set i [expr {($entry & 4) ? 3 : 1}]
    set q [expr {($entry & 1) ? 3 : 1}]
    if {$entry & 8} { set i [expr {-$i}] }
    if {$entry & 2} { set q [expr {-$q}] }
    return [list $i $q]
}

# Ideal points of the 16 entries in entry order
proc qam::points {} {
    set points {}
    for {set entry 0} {$entry < 16} {incr entry} {
        lappend points [entry_point $entry]
    }
    return $points
}

# The mapping that reset loads, levels 1 and 3 as codes 5 and 15
proc qam::reset_table {} {
    set table {}
    for {set entry 0} {$entry < 16} {incr entry} {
        lappend table [lmap level [entry_point $entry] {expr {5 * $level}}]
    }
    return $table
}

# TABLE FILE
# Lines of "entry i_code q_code", # lines and blank lines skipped. Every entry must be
# given once, and each code must be non-zero with the sign of its entry, so a table written
# in another entry order or with I and Q swapped is refused rather than sent.
proc qam::read_table {path} {
    if {![file readable $path]} {
        error "16-QAM table $path is missing or unreadable"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set codes [dict create]
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 3} {
            error "16-QAM table $path line $line_number has [llength $fields] fields, expected entry i_code q_code"
        }
        foreach field $fields {
            if {![regexp {^[-+]?[0-9]+$} $field]} {
                error "16-QAM table $path line $line_number field $field is not a whole number"
            }
        }
        lassign [lmap field $fields {scan $field %d}] entry i_code q_code
        if {$entry < 0 || $entry > 15} {
            error "16-QAM table $path line $line_number names entry $entry, not 0 to 15"
        }
        if {[dict exists $codes $entry]} {
            error "16-QAM table $path line $line_number repeats entry $entry"
        }
        lassign [entry_point $entry] i_level q_level
        foreach name {I Q} code [list $i_code $q_code] level [list $i_level $q_level] {
            if {abs($code) > 15 || $code == 0} {
                error "16-QAM table $path line $line_number has $name code $code, not -15 to 15 without 0"
            }
            if {($code < 0) != ($level < 0)} {
                error "16-QAM table $path line $line_number has $name code $code against the sign of entry $entry"
            }
        }
        dict set codes $entry [list $i_code $q_code]
    }
    if {[dict size $codes] != 16} {
        set missing {}
        for {set entry 0} {$entry < 16} {incr entry} {
            if {![dict exists $codes $entry]} {
                lappend missing $entry
            }
        }
        error "16-QAM table $path lacks entries $missing"
    }
    set table {}
    for {set entry 0} {$entry < 16} {incr entry} {
        lappend table [dict get $codes $entry]
    }
    return $table
}

# SEQUENCE
# Reset and wake as in txrun, then the 16 entries in order through the reset table and
# again after the table is written. Inputs change 1 ns after a rising edge and take the next
# one, and a symbol holds for two edges. Entry k is written at the two edges of the next
# symbol of the first pass, its I half and then its Q half: the DAC codes are registered
# again at each edge, so a write at the symbol's own edges would change the code it sends
# halfway through its window. Entry 15 goes in with the first symbol of the second pass,
# which maps through entry 0.
# Returns a dict of events {time rst_n wake i q qam write address data} and of the
# windows {start end} of the 32 symbols, each its last 0.5 ns short of the next edge.
proc qam::sequence {table} {
    if {[llength $table] != 16} {
        error "a 16-QAM table has 16 entries, got [llength $table]"
    }
    set first_change 1006e-9
    set first_edge 1025e-9
    set symbol_time 40e-9
    set edge_time 20e-9

    set events [list {0 0 0 0 0 0 0 0 0} {12e-9 1 0 0 0 0 0 0 0} \
        {66e-9 1 1 0 0 0 0 0 0} {86e-9 1 0 0 0 0 0 0 0}]
    set windows {}
    for {set slot 0} {$slot < 32} {incr slot} {
        set entry [expr {$slot % 16}]
        lassign [lmap level [entry_point $entry] {expr {5 * $level}}] i q
        set start [expr {$first_change + $slot * $symbol_time}]
        set written [expr {$slot - 1}]
        if {$written >= 0 && $written < 16} {
            lassign [lindex $table $written] i_code q_code
            lappend events [list $start 1 0 $i $q 1 1 [expr {2 * $written}] $i_code]
            lappend events [list [expr {$start + $edge_time}] 1 0 $i $q 1 1 [expr {2 * $written + 1}] $q_code]
        } else {
            lappend events [list $start 1 0 $i $q 1 0 0 0]
        }
        set end [expr {$first_edge + ($slot + 1) * $symbol_time - 0.5e-9}]
        lappend windows [list [expr {$end - $symbol_time}] $end]
    }
    lappend events [list [expr {$first_change + 32 * $symbol_time}] 1 0 0 0 0 0 0 0]
    return [dict create events $events windows $windows]
}

# D_SOURCE VECTOR
# columns rst_n wake tx_i[4:0] tx_q[4:0] qam table_write table_address[4:0] table_data[4:0]

proc qam::Word {value name} {
    if {![string is integer -strict $value] || abs($value) > 15} {
        error "$name is a signed magnitude of at most 15, got $value"
    }
    return [expr {($value < 0 ? 16 : 0) + abs($value)}]
}

proc qam::Bits {word width} {
    set states {}
    for {set bit [expr {$width - 1}]} {$bit >= 0} {incr bit -1} {
        lappend states [expr {($word >> $bit) & 1}]s
    }
    return $states
}

proc qam::stimulus {events} {
    set lines [list "* time rst_n wake txi4 txi3 txi2 txi1 txi0 txq4 txq3 txq2 txq1 txq0 qam write addr4 addr3 addr2 addr1 addr0 data4 data3 data2 data1 data0"]
    set previous -Inf
    foreach event $events {
        if {[llength $event] != 9} {
            error "an event is {time rst_n wake i q qam write address data}, got {$event}"
        }
        lassign $event time reset wake i q mode write address data
        if {![IsNumber $time]} {
            error "event time is not a number: $time"
        }
        if {$time <= $previous} {
            error "event times must rise, got $time after $previous"
        }
        set previous $time
        set states {}
        foreach name {rst_n wake} bit [list $reset $wake] {
            if {$bit ni {0 1}} {
                error "$name is 0 or 1, got {$event}"
            }
            lappend states ${bit}s
        }
        lappend states {*}[Bits [Word $i tx_i] 5] {*}[Bits [Word $q tx_q] 5]
        foreach name {qam table_write} bit [list $mode $write] {
            if {$bit ni {0 1}} {
                error "$name is 0 or 1, got {$event}"
            }
            lappend states ${bit}s
        }
        if {![string is integer -strict $address] || $address < 0 || $address > 31} {
            error "table_address is 0 to 31, got $address"
        }
        lappend states {*}[Bits $address 5] {*}[Bits [Word $data table_data] 5]
        lappend lines [format "%-11s %s" [format %.12g $time] [join $states " "]]
    }
    return "[join $lines \n]\n"
}

# OUTPUT POWER
# Mean power of the points, each the complex amplitude of the voltage across the load,
# in dBm
proc qam::power_dbm {points {load 50.0}} {
    if {[llength $points] == 0} {
        error "no points for the output power"
    }
    if {![IsNumber $load] || $load <= 0} {
        error "the load must be a positive resistance, got $load"
    }
    set sum 0.0
    foreach point $points {
        if {[llength $point] != 2 || ![IsNumber [lindex $point 0]] || ![IsNumber [lindex $point 1]]} {
            error "point {$point} is not {re im}"
        }
        lassign $point re im
        set sum [expr {$sum + ($re * $re + $im * $im) / (2.0 * $load)}]
    }
    set power [expr {$sum / [llength $points]}]
    if {$power <= 0} {
        error "the points have no power"
    }
    return [expr {10.0 * log10($power / 1e-3)}]
}

package provide qam 1.0
