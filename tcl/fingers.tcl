# Parallel fingers of an extracted netlist, merged into one device each.
#
# Magic writes every finger of a drawn transistor as a device of its own, each with the
# diffusion that it reads for that finger, so the fingers of one transistor differ in ad, as,
# pd and ps (and a shorted dummy may carry a large node). A group of fingers on the same gate,
# bulk and pair of source/drain nets, of one model, w and l, is one device with m equal to the
# number of fingers, whose ad, as, pd and ps share out each node's total evenly: m times each
# value gives back the node's total, so junction capacitance and leakage are unchanged. The
# kit's transistors draw one mismatch value an instance, with a sigma over sqrt(l w mult), so
# mult is set to m as well: the merged device gets the spread of the mean of its fingers' own
# draws, where m alone would give every finger the same draw at one finger's spread. A
# transistor with all four terminals on one net (a shorted dummy) carries no current and no
# charge, and is dropped. Every other line stays as it is, in its place.

namespace eval fingers {
    variable geometry {ad pd as ps w l}
}

# A SPICE number with an optional scale suffix, as Magic writes it.
proc fingers::number {text} {
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[fpnumk])?$} \
            $text -> mantissa suffix]} {
        error "unreadable number '$text'"
    }
    set scale [dict get {"" 1.0 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6} \
        [string tolower $suffix]]
    return [expr {$mantissa * $scale}]
}

# A transistor line, as a dict, or an empty string for any other line.
proc fingers::transistor {line} {
    variable geometry
    set words [regexp -all -inline {\S+} $line]
    if {[llength $words] < 6 || ![string match -nocase {x*} [lindex $words 0]]} {
        return ""
    }
    if {![regexp {^sky130_fd_pr__[np]fet_} [lindex $words 5]]} {
        return ""
    }
    lassign $words name d g s b model
    set values {}
    foreach word [lrange $words 6 end] {
        if {![regexp {^([a-zA-Z]+)=(.+)$} $word -> key value]} {
            error "unreadable parameter '$word' of $name"
        }
        set key [string tolower $key]
        if {$key ni $geometry} {
            error "parameter $key of $name is not one that a drawn finger has"
        }
        dict set values $key [number $value]
    }
    foreach key $geometry {
        if {![dict exists $values $key]} {
            error "$name has no $key"
        }
    }
    return [dict create name $name d $d g $g s $s b $b model $model values $values]
}

# One device line for a group of fingers: m fingers, each node's total area and perimeter
# shared evenly among them (a source joined to its drain gets half on each side).
proc fingers::write_group {group} {
    dict with group {}
    if {$d eq $s} {
        set ad [expr {[dict get $area $d] / (2.0 * $m)}]
        set as $ad
        set pd [expr {[dict get $perimeter $d] / (2.0 * $m)}]
        set ps $pd
    } else {
        set ad [expr {[dict get $area $d] / $m}]
        set as [expr {[dict get $area $s] / $m}]
        set pd [expr {[dict get $perimeter $d] / $m}]
        set ps [expr {[dict get $perimeter $s] / $m}]
    }
    return [format "%s %s %s %s %s %s ad=%.6g pd=%.6g as=%.6g ps=%.6g w=%.6g l=%.6g m=%d mult=%d" \
        $name $d $g $s $b $model $ad $pd $as $ps $w $l $m $m]
}

# Merges the fingers inside subcircuit CELL of the netlist TEXT. Returns a dict: text (the new
# netlist), fingers (transistors read), devices (transistors written) and dummies (dropped).
proc fingers::merge {text cell} {
    # continuation lines are joined first
    set lines {}
    foreach line [split $text \n] {
        if {[string match +* $line] && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }

    # each group's first finger leaves a mark in the output, replaced by the group at the end
    set out {}
    set inside 0
    set found 0
    set groups {}
    set order {}
    set fingers 0
    set dummies 0
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt" && [lindex $words 1] eq $cell} {
            if {$found} {
                error "subcircuit $cell is defined twice"
            }
            set inside 1
            set found 1
        } elseif {$inside && $first eq ".ends"} {
            set inside 0
        } elseif {$inside} {
            set device [transistor $line]
            if {$device ne ""} {
                incr fingers
                dict with device {}
                if {$d eq $g && $g eq $s && $s eq $b} {
                    incr dummies
                    continue
                }
                set key [list $model [dict get $values w] [dict get $values l] $g $b \
                    {*}[lsort [list $d $s]]]
                if {![dict exists $groups $key]} {
                    lappend order $key
                    lappend out [list @group $key]
                    dict set groups $key [dict create name $name d $d s $s g $g b $b \
                        model $model w [dict get $values w] l [dict get $values l] m 0 \
                        area [dict create $d 0.0 $s 0.0] perimeter [dict create $d 0.0 $s 0.0]]
                }
                set group [dict get $groups $key]
                dict incr group m
                foreach {node key_area key_perimeter} [list $d ad pd $s as ps] {
                    dict set group area $node \
                        [expr {[dict get $group area $node] + [dict get $values $key_area]}]
                    dict set group perimeter $node \
                        [expr {[dict get $group perimeter $node] + [dict get $values $key_perimeter]}]
                }
                dict set groups $key $group
                continue
            }
        }
        lappend out [list @line $line]
    }
    if {!$found} {
        error "no subcircuit $cell in the netlist"
    }
    if {$inside} {
        error "subcircuit $cell has no .ends"
    }

    set result {}
    foreach item $out {
        lassign $item kind value
        if {$kind eq "@group"} {
            lappend result [write_group [dict get $groups $value]]
        } else {
            lappend result $value
        }
    }
    return [dict create text [join $result \n] fingers $fingers \
        devices [llength $order] dummies $dummies]
}
