package require Tcl 8.6

source [file join [file dirname [info script]] lahmeas.tcl]
source [file join [file dirname [info script]] mc.tcl]

namespace eval model {
    namespace export sweep_currents trim_table compress fit_compression \
        model_card dbm read_band
}

proc model::CheckNumber {name value} {
    if {![lahmeas::IsNumber $value]} {
        error "$name is not a number: $value"
    }
}

# DC SWEEPS

# Stack current at each point of a DC sweep written by wrdata (v-sweep,
# istack). The sweep must run through the given values in order.
proc model::sweep_currents {path values} {
    set data [lahmeas::read_wrdata $path {v-sweep istack}]
    set steps [lahmeas::column $data v-sweep]
    set currents [lahmeas::column $data istack]
    if {[llength $steps] != [llength $values]} {
        error "$path has [llength $steps] sweep points, expected [llength $values]"
    }
    foreach step $steps value $values current $currents {
        CheckNumber "current in $path" $current
        if {abs($step - $value) > 1e-6} {
            error "$path: a sweep point is at $step where $value was expected"
        }
    }
    return $currents
}

# Q TRIM

# Gain of the Q reference at every trim code relative to code 16 (10000, the
# state in which the code tables are measured), and the step that the half cell
# adds. loaded holds the stack current with Q+ at code 12 for trims 0 to 31 with
# half low, then trim 16 with half high; idle the current with every DAC at 0 at
# trims 0 and 31. The keep-alive currents of the Q DACs follow the trim, so the
# idle current is taken as linear in the trim units between its two ends.
proc model::trim_table {loaded idle} {
    if {[llength $loaded] != 33} {
        error "the trim sweep has 33 points (32 codes and the half cell), got [llength $loaded]"
    }
    if {[llength $idle] != 2} {
        error "the idle current is taken at trims 0 and 31, got [llength $idle] points"
    }
    foreach value [concat $loaded $idle] {
        CheckNumber "trim sweep current" $value
    }
    lassign $idle idle_low idle_high
    set above {}
    for {set code 0} {$code < 33} {incr code} {
        set units [expr {$code < 32 ? double($code) : 16.5}]
        set idle [expr {$idle_low + ($idle_high - $idle_low) * $units / 31.0}]
        lappend above [expr {[lindex $loaded $code] - $idle}]
    }
    set reference [lindex $above 16]
    if {$reference <= 0} {
        error "the Q+ current at trim 16 is not above the idle current"
    }
    set gains {}
    foreach value [lrange $above 0 31] {
        lappend gains [expr {$value / $reference}]
    }
    for {set code 1} {$code < 32} {incr code} {
        if {[lindex $gains $code] <= [lindex $gains $code-1]} {
            error "the trim gain does not rise from code [expr {$code - 1}] to $code"
        }
    }
    set half [expr {([lindex $above 32] - $reference) / $reference}]
    return [dict create gains $gains half $half]
}

# COMPRESSION

# G(r) = g r / (1 + (g r / asat)^(2p))^(1/2p)
proc model::compress {gain asat p r} {
    set linear [expr {$gain * $r}]
    return [expr {$linear * pow(1.0 + pow($linear / $asat, 2.0 * $p), -1.0 / (2.0 * $p))}]
}

proc model::FitError {points gain asat p} {
    set sum 0.0
    foreach point $points {
        lassign $point r y
        set error [expr {log([compress $gain $asat $p $r] / $y)}]
        set sum [expr {$sum + $error * $error}]
    }
    return $sum
}

# Least-squares fit of g, asat and p to points {r y}, on the logarithm of y, by
# Nelder-Mead over log g, log asat and log p. p is held within 0.3 to 8, where
# the knee stays a knee. Returns a dict with gain, asat, p and rms_db.
proc model::fit_compression {points} {
    if {[llength $points] < 3} {
        error "three parameters need at least three points, got [llength $points]"
    }
    set slope 0.0
    set largest 0.0
    foreach point $points {
        if {[llength $point] != 2} {
            error "a point is {r y}, got {$point}"
        }
        lassign $point r y
        CheckNumber "drive r" $r
        CheckNumber "output y" $y
        if {$r <= 0 || $y <= 0} {
            error "a point needs a positive drive and output, got {$point}"
        }
        set slope [expr {max($slope, $y / $r)}]
        set largest [expr {max($largest, $y)}]
    }

    set cost {{vector} {
        upvar 1 points points
        lassign $vector log_gain log_asat log_p
        if {$log_p < log(0.3) || $log_p > log(8.0)} {
            return 1e30
        }
        return [model::FitError $points [expr {exp($log_gain)}] [expr {exp($log_asat)}] [expr {exp($log_p)}]]
    }}
    set start [list [expr {log($slope)}] [expr {log(2.0 * $largest)}] [expr {log(2.0)}]]
    set simplex [list $start]
    foreach axis {0 1 2} {
        set vertex $start
        lset vertex $axis [expr {[lindex $start $axis] + 0.3}]
        lappend simplex $vertex
    }
    set values {}
    foreach vertex $simplex {
        lappend values [apply $cost $vertex]
    }

    for {set iteration 0} {$iteration < 4000} {incr iteration} {
        # order
        set order [lsort -real -indices $values]
        set simplex [lmap index $order {lindex $simplex $index}]
        set values [lmap index $order {lindex $values $index}]
        if {[lindex $values end] - [lindex $values 0] < 1e-16} {
            break
        }

        # centroid of all but the worst
        set centroid {0.0 0.0 0.0}
        foreach vertex [lrange $simplex 0 2] {
            set centroid [lmap c $centroid v $vertex {expr {$c + $v / 3.0}}]
        }
        set worst [lindex $simplex 3]
        set reflected [lmap c $centroid w $worst {expr {2.0 * $c - $w}}]
        set reflected_value [apply $cost $reflected]
        if {$reflected_value < [lindex $values 0]} {
            set expanded [lmap c $centroid w $worst {expr {3.0 * $c - 2.0 * $w}}]
            set expanded_value [apply $cost $expanded]
            if {$expanded_value < $reflected_value} {
                lset simplex 3 $expanded
                lset values 3 $expanded_value
            } else {
                lset simplex 3 $reflected
                lset values 3 $reflected_value
            }
        } elseif {$reflected_value < [lindex $values 2]} {
            lset simplex 3 $reflected
            lset values 3 $reflected_value
        } else {
            set contracted [lmap c $centroid w $worst {expr {0.5 * ($c + $w)}}]
            set contracted_value [apply $cost $contracted]
            if {$contracted_value < [lindex $values 3]} {
                lset simplex 3 $contracted
                lset values 3 $contracted_value
            } else {
                set best [lindex $simplex 0]
                for {set index 1} {$index < 4} {incr index} {
                    set vertex [lmap b $best v [lindex $simplex $index] {expr {0.5 * ($b + $v)}}]
                    lset simplex $index $vertex
                    lset values $index [apply $cost $vertex]
                }
            }
        }
    }

    set order [lsort -real -indices $values]
    lassign [lindex $simplex [lindex $order 0]] log_gain log_asat log_p
    set rms [expr {sqrt([lindex $values [lindex $order 0]] / [llength $points]) * 20.0 / log(10.0)}]
    return [dict create gain [expr {exp($log_gain)}] asat [expr {exp($log_asat)}] \
        p [expr {exp($log_p)}] rms_db $rms]
}

# MODEL CARD

# A .model line for lah_env from the four code tables (dict ip im qp qm), the
# trim table of trim_table and the compression and band figures.
proc model::model_card {name tables trim gain asat p band} {
    set words [list .model $name lah_env]
    foreach dac {ip im qp qm} {
        if {![dict exists $tables $dac] || [llength [dict get $tables $dac]] != 16} {
            error "the $dac code table is missing or not 16 entries long"
        }
        set code 0
        foreach entry [dict get $tables $dac] {
            CheckNumber "a$dac$code" $entry
            lappend words [format "a%s%d=%.6e" $dac $code $entry]
            incr code
        }
    }
    set code 0
    foreach gain_entry [dict get $trim gains] {
        lappend words [format "gt%d=%.7f" $code $gain_entry]
        incr code
    }
    lappend words [format "gth=%.7f" [dict get $trim half]]
    foreach {key value} [list gain $gain asat $asat p $p band $band] {
        CheckNumber $key $value
        lappend words [format "%s=%.6g" $key $value]
    }

    # wrapped for ngspice's line length
    set lines {}
    set line ""
    foreach word $words {
        if {[string length $line] + [string length $word] > 100} {
            lappend lines $line
            set line "+ "
        }
        append line [expr {$line eq "" || $line eq "+ " ? "" : " "}] $word
    }
    lappend lines $line
    return "[join $lines \n]\n"
}

# Power in dBm of a sine of amplitude a across 50 ohm.
proc model::dbm {amplitude} {
    CheckNumber amplitude $amplitude
    if {$amplitude <= 0} {
        error "amplitude $amplitude V is not positive"
    }
    return [expr {10.0 * log10($amplitude * $amplitude / 100.0 / 1e-3)}]
}

# STIMULUS

# A d_source vector file for lah_ctrl's inputs. Each event is {time rst_n wake
# i q}, with the symbol i and q as signed magnitudes of at most 15.
proc model::stimulus {events} {
    set lines [list "* time rst_n wake txi4 txi3 txi2 txi1 txi0 txq4 txq3 txq2 txq1 txq0"]
    set previous -Inf
    foreach event $events {
        if {[llength $event] != 5} {
            error "an event is {time rst_n wake i q}, got {$event}"
        }
        lassign $event time reset wake i q
        CheckNumber "event time" $time
        if {$time <= $previous} {
            error "event times must rise, got $time after $previous"
        }
        set previous $time
        set states {}
        foreach bit [list $reset $wake] {
            if {$bit ni {0 1}} {
                error "rst_n and wake are 0 or 1, got {$event}"
            }
            lappend states ${bit}s
        }
        foreach value [list $i $q] {
            if {![string is integer -strict $value] || abs($value) > 15} {
                error "a symbol is a signed magnitude of at most 15, got $value"
            }
            set word [expr {($value < 0 ? 16 : 0) + abs($value)}]
            for {set bit 4} {$bit >= 0} {incr bit -1} {
                lappend states [expr {($word >> $bit) & 1}]s
            }
        }
        lappend lines [format "%-11s %s" $time [join $states " "]]
    }
    return "[join $lines \n]\n"
}

# SAMPLES

# Value of a column at time t, linear between samples.
proc model::sample {data name t} {
    set times [lahmeas::column $data time]
    set values [lahmeas::column $data $name]
    if {$t < [lindex $times 0] || $t > [lindex $times end]} {
        error "time $t lies outside the run ([lindex $times 0] to [lindex $times end])"
    }
    set index [lahmeas::Locate $times $t]
    return [lahmeas::Interpolate $times $values $index $t]
}

# Trim code and half read from the logic levels at time t.
proc model::trim_state {data t threshold} {
    set code 0
    foreach bit {4 3 2 1 0} {
        set code [expr {2 * $code + ([sample $data v(t$bit) $t] > $threshold)}]
    }
    return [dict create code $code half [expr {[sample $data v(half) $t] > $threshold}]]
}

# Gain of the Q reference with the trim and half found, from trim_table's dict.
proc model::trim_gain {trim code half} {
    if {![string is integer -strict $code] || $code < 0 || $code > 31} {
        error "trim code $code is outside 0 to 31"
    }
    return [expr {[lindex [dict get $trim gains] $code] + ($half ? [dict get $trim half] : 0.0)}]
}

# The stack current at DC, with the LO at rest, follows the trim less than the RF
# current does, because the DAC drains then sit lower. The DC gains keep the trim's
# steps and unit mismatch, and RF gains at trims 0 and 31 bend them onto the RF
# current: ln g_rf = a ln g_dc + b (ln g_dc)^2, which is 0 at trim 16 for both.
proc model::map_trim {trim rf_low rf_high} {
    CheckNumber "RF gain at trim 0" $rf_low
    CheckNumber "RF gain at trim 31" $rf_high
    if {!($rf_low > 0 && $rf_low < 1 && $rf_high > 1)} {
        error "RF gains at trims 0 and 31 must lie below and above trim 16, got $rf_low and $rf_high"
    }
    set gains [dict get $trim gains]
    set low [expr {log([lindex $gains 0])}]
    set high [expr {log([lindex $gains 31])}]
    set target_low [expr {log($rf_low)}]
    set target_high [expr {log($rf_high)}]
    set determinant [expr {$low * $high * ($high - $low)}]
    set a [expr {($target_low * $high * $high - $target_high * $low * $low) / $determinant}]
    set b [expr {($target_high * $low - $target_low * $high) / $determinant}]
    set mapped {}
    foreach gain [concat $gains [list [expr {1.0 + [dict get $trim half]}]]] {
        set level [expr {log($gain)}]
        lappend mapped [expr {exp($a * $level + $b * $level * $level)}]
    }
    return [dict create gains [lrange $mapped 0 31] half [expr {[lindex $mapped 32] - 1.0}] \
        bend $b scale $a]
}

# CAL RECORDS

# The figures that the cal bench prints for one sample, from its command log.
proc model::cal_figures {text} {
    set figures [dict create]
    foreach name {mismatch_before_db mismatch_after_db trim_code band_db cpu_s} {
        dict set figures $name [mc::read_echo $text $name]
    }
    return $figures
}
