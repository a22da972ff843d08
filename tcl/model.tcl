package require Tcl 8.6

source [file join [file dirname [info script]] lahmeas.tcl]
source [file join [file dirname [info script]] qam.tcl]
source [file join [file dirname [info script]] mc.tcl]

namespace eval model {
    namespace export sweep_currents trim_table compress fit_compression \
        am_pm fit_am_pm load_points envelope model_card dbm read_band \
        search_table format_table fit_cross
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

# AM-PM

# Phi(r) = c1 u + c2 u^2 with u = g r, the small-signal output amplitude, in radians
proc model::am_pm {gain c1 c2 r} {
    set u [expr {$gain * $r}]
    return [expr {$c1 * $u + $c2 * $u * $u}]
}

# Amplitude and phase of v(rf) in each window {start end} of a wrdata file (time v(rf)),
# over its last cycles LO periods. The phase is in radians, referred to t = 0.
proc model::load_points {path flo cycles windows} {
    set data [lahmeas::read_wrdata $path {time v(rf)}]
    set points {}
    foreach point [lahmeas::demodulate [lahmeas::column $data time] [lahmeas::column $data v(rf)] \
            $flo $cycles $windows] {
        lassign $point re im
        lappend points [list [expr {hypot($re, $im)}] [expr {atan2($im, $re)}]]
    }
    return $points
}

# Least-squares fit of phase = phase0 + Phi(r) to points {r phase}, the phase in radians
# and taken as the output's phase less the input's. phase0, the small-signal phase, is
# where the fit meets r = 0. Returns a dict with phase0, c1, c2 and rms_deg.
proc model::fit_am_pm {points gain} {
    variable ::lahmeas::pi
    CheckNumber "gain" $gain
    if {[llength $points] < 4} {
        error "the AM-PM fit has three parameters and needs at least four points, got [llength $points]"
    }

    # normal equations of {1 u u^2}
    set first {}
    set rows {}
    foreach point $points {
        if {[llength $point] != 2} {
            error "an AM-PM point is {r phase}, got {$point}"
        }
        lassign $point r phase
        CheckNumber "drive r" $r
        CheckNumber "phase" $phase
        if {$r <= 0} {
            error "an AM-PM point needs a positive drive, got {$point}"
        }
        # every phase is taken within half a turn of the first, to avoid a wrap between points
        if {$first eq ""} {
            set first $phase
        }
        set phase [expr {$phase - 2.0 * $pi * round(($phase - $first) / (2.0 * $pi))}]
        set u [expr {$gain * $r}]
        lappend rows [list 1.0 $u [expr {$u * $u}] $phase]
    }
    for {set j 0} {$j < 3} {incr j} {
        for {set k 0} {$k < 4} {incr k} {
            set sum 0.0
            foreach row $rows {
                set sum [expr {$sum + [lindex $row $j] * [lindex $row $k]}]
            }
            set normal($j,$k) $sum
        }
    }

    # Gauss-Jordan with partial pivoting
    for {set column 0} {$column < 3} {incr column} {
        set pivot $column
        for {set j [expr {$column + 1}]} {$j < 3} {incr j} {
            if {abs($normal($j,$column)) > abs($normal($pivot,$column))} {
                set pivot $j
            }
        }
        if {abs($normal($pivot,$column)) < 1e-12 * abs($normal(0,0))} {
            error "the AM-PM points do not span enough drive to fit"
        }
        for {set k 0} {$k < 4} {incr k} {
            set swap $normal($column,$k)
            set normal($column,$k) $normal($pivot,$k)
            set normal($pivot,$k) $swap
        }
        for {set j 0} {$j < 3} {incr j} {
            if {$j == $column} {
                continue
            }
            set factor [expr {$normal($j,$column) / $normal($column,$column)}]
            for {set k $column} {$k < 4} {incr k} {
                set normal($j,$k) [expr {$normal($j,$k) - $factor * $normal($column,$k)}]
            }
        }
    }
    set solution [lmap j {0 1 2} {expr {$normal($j,3) / $normal($j,$j)}}]
    lassign $solution phase0 c1 c2

    set sum 0.0
    foreach row $rows {
        lassign $row one u u2 phase
        set error [expr {$phase - $phase0 - $c1 * $u - $c2 * $u2}]
        set sum [expr {$sum + $error * $error}]
    }
    set rms [expr {sqrt($sum / [llength $rows]) * 180.0 / $pi}]
    return [dict create phase0 $phase0 c1 $c1 c2 $c2 rms_deg $rms]
}

# ENVELOPE

# The model's output {yi yq} for an input current {ci cq}, as lah_env computes it. fit holds
# gain, asat, p, c1 and c2.
proc model::envelope {fit ci cq} {
    dict with fit {}
    set r [expr {hypot($ci, $cq)}]
    if {$r == 0} {
        return {0.0 0.0}
    }
    set scale [expr {[compress $gain $asat $p $r] / $r}]
    set phase [am_pm $gain $c1 $c2 $r]
    set c [expr {cos($phase)}]
    set s [expr {sin($phase)}]
    return [list [expr {$scale * ($ci * $c - $cq * $s)}] [expr {$scale * ($ci * $s + $cq * $c)}]]
}

# Input current {ci cq} of a signed code pair, the Q axis through the trim gain gq. The
# tables dict holds the amplitudes ip im qp qm and, where known, each DAC's phase against
# its own axis in pip pim pqp pqm (radians, zero where absent). Each axis is then turned by
# cross (radians) times the other axis's share of the summed squared axis currents.
proc model::code_current {tables gq i q {cross 0.0}} {
    foreach value [list $i $q] {
        if {![string is integer -strict $value] || abs($value) > 15} {
            error "a code is a signed magnitude of at most 15, got $value"
        }
    }
    CheckNumber "cross-axis turn" $cross
    set axes {0.0 0.0 0.0 0.0}
    foreach dac {ip im qp qm} code [list $i [expr {-$i}] $q [expr {-$q}]] axis {0 2 1 3} scale [list 1.0 1.0 $gq $gq] {
        if {$code <= 0} {
            continue
        }
        set amplitude [expr {$scale * [lindex [dict get $tables $dac] $code]}]
        set phase [expr {$axis * acos(-1.0) / 2.0}]
        if {[dict exists $tables p$dac]} {
            set phase [expr {$phase + [lindex [dict get $tables p$dac] $code]}]
        }
        set slot [expr {$axis % 2 == 0 ? 0 : 2}]
        lset axes $slot [expr {[lindex $axes $slot] + $amplitude * cos($phase)}]
        lset axes $slot+1 [expr {[lindex $axes $slot+1] + $amplitude * sin($phase)}]
    }

    # cross-axis turn
    lassign $axes ir ii qr qi
    set power_i [expr {$ir * $ir + $ii * $ii}]
    set power [expr {$power_i + $qr * $qr + $qi * $qi}]
    set share_i [expr {$power > 0 ? $power_i / $power : 0.5}]
    set turn_i [expr {$cross * (1.0 - $share_i)}]
    set turn_q [expr {$cross * $share_i}]
    return [list \
        [expr {$ir * cos($turn_i) - $ii * sin($turn_i) + $qr * cos($turn_q) - $qi * sin($turn_q)}] \
        [expr {$ir * sin($turn_i) + $ii * cos($turn_i) + $qr * sin($turn_q) + $qi * cos($turn_q)}]]
}

# Cross-axis turn of the model fitted to points {i q re im} measured on transistors at
# signed code pairs, with the run's common rotation and gain removed as lahmeas::evm_percent
# removes them. A scan in steps of 0.25 degrees from -30 to 30 degrees is refined by golden
# sections. Returns a dict with cross (radians) and rms_pct.
proc model::fit_cross {fit tables gq points} {
    if {[llength $points] < 3} {
        error "the cross-axis fit needs at least three points, got [llength $points]"
    }
    set measured {}
    foreach point $points {
        if {[llength $point] != 4} {
            error "a cross-axis point is {i q re im}, got {$point}"
        }
        lassign $point i q re im
        CheckNumber "measured re" $re
        CheckNumber "measured im" $im
        lappend measured [list $re $im]
    }
    set degree [expr {acos(-1.0) / 180.0}]
    set best_turn 0.0
    set best Inf
    for {set step -120} {$step <= 120} {incr step} {
        set turn [expr {0.25 * $step * $degree}]
        set error [CrossError $fit $tables $gq $points $measured $turn]
        if {$error < $best} {
            set best $error
            set best_turn $turn
        }
    }
    set low [expr {$best_turn - 0.25 * $degree}]
    set high [expr {$best_turn + 0.25 * $degree}]
    set ratio [expr {(sqrt(5.0) - 1.0) / 2.0}]
    for {set round 0} {$round < 40} {incr round} {
        set a [expr {$high - $ratio * ($high - $low)}]
        set b [expr {$low + $ratio * ($high - $low)}]
        if {[CrossError $fit $tables $gq $points $measured $a] < [CrossError $fit $tables $gq $points $measured $b]} {
            set high $b
        } else {
            set low $a
        }
    }
    set turn [expr {($low + $high) / 2.0}]
    return [dict create cross $turn rms_pct [CrossError $fit $tables $gq $points $measured $turn]]
}

proc model::CrossError {fit tables gq points measured turn} {
    set modelled [lmap point $points {
        envelope $fit {*}[code_current $tables $gq [lindex $point 0] [lindex $point 1] $turn]
    }]
    return [lahmeas::evm_percent $measured $modelled]
}

# MODEL CARD

# A .model line for lah_env from the four code tables (dict ip im qp qm, and the phase
# tables pip pim pqp pqm where known), the trim table of trim_table and the compression,
# band and AM-PM figures.
proc model::model_card {name tables trim gain asat p band {c1 0.0} {c2 0.0} {cross 0.0}} {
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
    foreach dac {ip im qp qm} {
        set phases [expr {[dict exists $tables p$dac] ? [dict get $tables p$dac] : [lrepeat 16 0.0]}]
        if {[llength $phases] != 16} {
            error "the $dac phase table is not 16 entries long"
        }
        set code 0
        foreach entry $phases {
            CheckNumber "p$dac$code" $entry
            lappend words [format "p%s%d=%.6f" $dac $code $entry]
            incr code
        }
    }
    set code 0
    foreach gain_entry [dict get $trim gains] {
        lappend words [format "gt%d=%.7f" $code $gain_entry]
        incr code
    }
    lappend words [format "gth=%.7f" [dict get $trim half]]
    foreach {key value} [list gain $gain asat $asat p $p band $band pm1 $c1 pm2 $c2 pmx $cross] {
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

# 16-QAM TABLE
# The entry is 8 si + 4 li + 2 sq + lq (sign 1 negative, level 1 outer), as lah_ctrl indexes
# its table, and holds the signed codes sent on I and Q.

proc model::Cross {fit} {
    return [expr {[dict exists $fit cross] ? [dict get $fit cross] : 0.0}]
}

proc model::Outputs {fit tables gq table} {
    return [lmap pair $table {envelope $fit {*}[code_current $tables $gq {*}$pair [Cross $fit]]}]
}

proc model::Codes {} {
    set codes {}
    for {set code -15} {$code <= 15} {incr code} {
        lappend codes $code
    }
    return $codes
}

# The code from -15 to 15 whose value in a list of 31 lies nearest the target
proc model::Nearest {values target} {
    set best 0
    set best_distance Inf
    set code -15
    foreach value $values {
        if {abs($value - $target) < $best_distance} {
            set best_distance [expr {abs($value - $target)}]
            set best $code
        }
        incr code
    }
    return $best
}

# Table of signed codes whose model outputs come closest to the 16-QAM points with a unit
# level of amplitude volts, by lahmeas::evm_percent. Each entry first takes the code pair
# nearest its target, with the targets turned by -8 to 8 degrees in steps of 1 and the
# turn of lowest EVM kept, and then every entry in turn moves by up to two codes on either
# axis while that lowers the EVM. Returns a dict with table, evm_pct and pout_dbm.
proc model::search_table {fit tables gq amplitude} {
    CheckNumber "amplitude" $amplitude
    if {$amplitude <= 0} {
        error "the unit level must be a positive amplitude, got $amplitude"
    }
    set sent [qam::points]

    # every code pair, at index 31 (i + 15) + q + 15
    set outputs {}
    for {set i -15} {$i <= 15} {incr i} {
        for {set q -15} {$q <= 15} {incr q} {
            lappend outputs [envelope $fit {*}[code_current $tables $gq $i $q [Cross $fit]]]
        }
    }
    set axis_i [lmap i [Codes] {lindex $outputs [expr {31 * ($i + 15) + 15}] 0}]
    set axis_q [lmap q [Codes] {lindex $outputs [expr {15 * 31 + $q + 15}] 1}]

    # nearest pairs at each rotation
    # Each target looks within four codes of the code that reaches it on its axis alone,
    # which holds the pairs that compression and AM-PM move it to.
    set degree [expr {acos(-1.0) / 180.0}]
    set table {}
    set evm Inf
    for {set step -8} {$step <= 8} {incr step} {
        set c [expr {$amplitude * cos($step * $degree)}]
        set s [expr {$amplitude * sin($step * $degree)}]
        set chosen {}
        set points {}
        foreach point $sent {
            lassign $point i q
            set target_i [expr {$c * $i - $s * $q}]
            set target_q [expr {$s * $i + $c * $q}]
            set guess_i [Nearest $axis_i $target_i]
            set guess_q [Nearest $axis_q $target_q]
            set best {}
            set best_distance Inf
            for {set ni [expr {max(-15, $guess_i - 4)}]} {$ni <= min(15, $guess_i + 4)} {incr ni} {
                for {set nq [expr {max(-15, $guess_q - 4)}]} {$nq <= min(15, $guess_q + 4)} {incr nq} {
                    lassign [lindex $outputs [expr {31 * ($ni + 15) + $nq + 15}]] yi yq
                    set distance [expr {($yi - $target_i) ** 2 + ($yq - $target_q) ** 2}]
                    if {$distance < $best_distance} {
                        set best_distance $distance
                        set best [list $ni $nq]
                    }
                }
            }
            lappend chosen $best
            lappend points [lindex $outputs [expr {31 * ([lindex $best 0] + 15) + [lindex $best 1] + 15}]]
        }
        set trial_evm [lahmeas::evm_percent $points $sent]
        if {$trial_evm < $evm} {
            set evm $trial_evm
            set table $chosen
        }
    }

    # moves of up to two codes
    set moves {}
    foreach di {-2 -1 0 1 2} {
        foreach dq {-2 -1 0 1 2} {
            if {$di != 0 || $dq != 0} {
                lappend moves $di $dq
            }
        }
    }
    set points [Outputs $fit $tables $gq $table]
    set evm [lahmeas::evm_percent $points $sent]
    set moved 1
    while {$moved} {
        set moved 0
        for {set entry 0} {$entry < 16} {incr entry} {
            lassign [lindex $table $entry] i q
            foreach {di dq} $moves {
                set ni [expr {$i + $di}]
                set nq [expr {$q + $dq}]
                if {abs($ni) > 15 || abs($nq) > 15} {
                    continue
                }
                set trial $points
                lset trial $entry [envelope $fit {*}[code_current $tables $gq $ni $nq [Cross $fit]]]
                set trial_evm [lahmeas::evm_percent $trial $sent]
                if {$trial_evm < $evm - 1e-12} {
                    set evm $trial_evm
                    set points $trial
                    lset table $entry [list $ni $nq]
                    set i $ni
                    set q $nq
                    set moved 1
                }
            }
        }
    }
    return [dict create table $table evm_pct $evm pout_dbm [qam::power_dbm $points]]
}

# Text of a table file: the header, then one line an entry. make qam-table keeps the tt
# table, so its header says so.
proc model::format_table {table corner} {
    if {[llength $table] != 16} {
        error "a 16-QAM table has 16 entries, got [llength $table]"
    }
    set title "# 16-QAM predistortion table found by the qam_table bench at corner $corner"
    if {$corner eq "tt"} {
        append title " (generated by make qam-table)"
    }
    set lines [list $title "# entry  i_code  q_code"]
    set entry 0
    foreach pair $table {
        lappend lines [format "%d  %d  %d" $entry {*}$pair]
        incr entry
    }
    return "[join $lines \n]\n"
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
