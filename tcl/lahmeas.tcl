package require Tcl 8.6

namespace eval lahmeas {
    namespace export read_wrdata column fourier fundamental demodulate \
        normalise symbol_errors evm_percent iq_balance_db dac_linearity \
        stack_stress stress_after lowest_sample pad_clamp edges
    variable pi [expr {acos(-1.0)}]
}

# WAVEFORM FILES

proc lahmeas::IsNumber {value} {
    return [expr {[regexp {^[-+0-9.eE]+$} $value] && [string is double -strict $value]}]
}

# Reads a table written by ngspice's wrdata with wr_singlescale and
# wr_vecnames set. Returns a dict from column name to list of values.
proc lahmeas::read_wrdata {path {required {}}} {
    if {![file readable $path]} {
        error "wrdata file $path is missing or unreadable"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    # Header
    set header_end [string first \n $text]
    if {$header_end < 0} {
        error "wrdata file $path has fewer than two rows"
    }
    set names [regexp -all -inline {\S+} [string range $text 0 $header_end]]
    set width [llength $names]
    if {$width < 2} {
        error "wrdata file $path has no vector columns"
    }
    set seen [dict create]
    foreach name $names {
        if {[string is double -strict $name]} {
            error "wrdata file $path has no header line (set wr_vecnames)"
        }
        if {[dict exists $seen $name]} {
            error "wrdata file $path repeats column $name (set wr_singlescale)"
        }
        dict set seen $name 1
    }

    # Tcl also takes nan, inf and hex as doubles, so the characters of
    # the body are checked first.
    set body [string range $text $header_end+1 end]
    if {[regexp -indices {[^-+0-9.eE \t\r\n]} $body where]} {
        set line_number [expr {[regexp -all \n [string range $body 0 [lindex $where 0]]] + 2}]
        error "wrdata file $path line $line_number is not numeric"
    }

    # Rows
    set rows 0
    set line_number 1
    foreach line [split $body \n] {
        incr line_number
        if {[string trim $line] eq ""} {
            continue
        }
        if {[llength $line] != $width} {
            error "wrdata file $path line $line_number has [llength $line] fields, expected $width"
        }
        set index 0
        foreach field $line {
            if {![string is double -strict $field]} {
                error "wrdata file $path line $line_number field [expr {$index + 1}] is not a number: $field"
            }
            lappend column($index) $field
            incr index
        }
        incr rows
    }
    if {$rows < 2} {
        error "wrdata file $path has fewer than two rows"
    }

    set data [dict create]
    set index 0
    foreach name $names {
        dict set data $name $column($index)
        incr index
    }
    foreach name $required {
        column $data $name
    }
    return $data
}

proc lahmeas::column {data name} {
    if {![dict exists $data $name]} {
        error "no column $name among [dict keys $data]"
    }
    return [dict get $data $name]
}

# FOURIER COEFFICIENT

# Index of the last sample at or before t, or strictly before t, by
# bisection. Both stop one short of the last sample.
proc lahmeas::Locate {times t {strict 0}} {
    set low 0
    set high [expr {[llength $times] - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        set sample [lindex $times $middle]
        if {$sample < $t || (!$strict && $sample == $t)} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return $low
}

proc lahmeas::Interpolate {times values index t} {
    set t0 [lindex $times $index]
    set t1 [lindex $times $index+1]
    set x0 [lindex $values $index]
    set x1 [lindex $values $index+1]
    if {$t1 == $t0} {
        return $x1
    }
    return [expr {$x0 + ($x1 - $x0) * ($t - $t0) / ($t1 - $t0)}]
}

# Complex coefficient c = (2/T) * integral of x(t) exp(-j w t) over the
# cycles whole periods of f0 ending at t_end, with x taken as piecewise
# linear between samples. A cosine A cos(w t + phi) gives A exp(j phi),
# with the phase referred to t = 0. Returns {re im}.
proc lahmeas::fourier {times values f0 cycles t_end} {
    variable pi
    set count [llength $times]
    if {$count != [llength $values]} {
        error "times and values differ in length ($count, [llength $values])"
    }
    if {$count < 2} {
        error "a waveform needs at least two samples"
    }
    if {![IsNumber $f0] || $f0 <= 0} {
        error "f0 must be a positive frequency, got $f0"
    }
    if {![string is integer -strict $cycles] || $cycles < 1} {
        error "cycles must be a whole number of at least 1, got $cycles"
    }
    if {![IsNumber $t_end]} {
        error "t_end must be a number, got $t_end"
    }

    set omega [expr {2.0 * $pi * $f0}]
    set span [expr {double($cycles) / $f0}]
    set t_start [expr {$t_end - $span}]
    set first [lindex $times 0]
    set last [lindex $times end]
    # Allow rounding of a millionth of a period at either end.
    set slack [expr {1e-6 / $f0}]
    if {$t_start < $first - $slack || $t_end > $last + $slack} {
        error "window $t_start to $t_end lies outside the samples $first to $last"
    }
    if {$t_start < $first} { set t_start $first }
    if {$t_end > $last} { set t_end $last }

    # Window points
    # The start takes the value just after a jump and the end the value
    # just before it, so a step on either edge stays outside the window.
    set start_index [Locate $times $t_start]
    set end_index [Locate $times $t_end 1]
    set window_times [list $t_start]
    set window_values [list [Interpolate $times $values $start_index $t_start]]
    for {set index [expr {$start_index + 1}]} {$index <= $end_index} {incr index} {
        set t [lindex $times $index]
        if {$t > $t_start} {
            lappend window_times $t
            lappend window_values [lindex $values $index]
        }
    }
    set end_value [Interpolate $times $values $end_index $t_end]
    lappend window_times $t_end
    lappend window_values $end_value

    # Piecewise-linear integral. Over a segment from a to b,
    #   integral = j (xb Eb - xa Ea) / w + (xb - xa) (Eb - Ea) / (w^2 h)
    # with E = exp(-j w t). The first terms telescope, and Eb - Ea is
    # formed from half-angle sines to keep short segments exact.
    set sum_re 0.0
    set sum_im 0.0
    set ta [lindex $window_times 0]
    set xa [lindex $window_values 0]
    set start_value $xa
    foreach tb [lrange $window_times 1 end] xb [lrange $window_values 1 end] {
        if {![IsNumber $tb] || ![IsNumber $xb]} {
            error "value $xb at $tb is not a number"
        }
        set h [expr {$tb - $ta}]
        if {$h < 0} {
            error "sample times decrease at $tb"
        }
        set phase [expr {$omega * $ta}]
        set ea_re [expr {cos($phase)}]
        set ea_im [expr {-sin($phase)}]
        set step [expr {$xb - $xa}]
        if {$h == 0} {
            # A jump contributes the limit -j (xb - xa) Ea / w.
            set sum_re [expr {$sum_re + $step * $ea_im / $omega}]
            set sum_im [expr {$sum_im - $step * $ea_re / $omega}]
        } else {
            set theta [expr {$omega * $h}]
            set half_sine [expr {sin(0.5 * $theta)}]
            set d_re [expr {-2.0 * $half_sine * $half_sine}]
            set d_im [expr {-sin($theta)}]
            set scale [expr {$step / ($omega * $omega * $h)}]
            set sum_re [expr {$sum_re + $scale * ($ea_re * $d_re - $ea_im * $d_im)}]
            set sum_im [expr {$sum_im + $scale * ($ea_re * $d_im + $ea_im * $d_re)}]
        }
        set ta $tb
        set xa $xb
    }

    # Telescoped terms
    set phase_start [expr {$omega * $t_start}]
    set phase_end [expr {$omega * $t_end}]
    set edge_re [expr {$end_value * cos($phase_end) - $start_value * cos($phase_start)}]
    set edge_im [expr {-$end_value * sin($phase_end) + $start_value * sin($phase_start)}]
    set sum_re [expr {$sum_re - $edge_im / $omega}]
    set sum_im [expr {$sum_im + $edge_re / $omega}]

    set norm [expr {2.0 / ($t_end - $t_start)}]
    return [list [expr {$norm * $sum_re}] [expr {$norm * $sum_im}]]
}

# Returns {amplitude phase} of the fundamental, phase in radians.
proc lahmeas::fundamental {times values f0 cycles t_end} {
    lassign [fourier $times $values $f0 $cycles $t_end] re im
    return [list [expr {hypot($re, $im)}] [expr {atan2($im, $re)}]]
}

# Complex amplitude of each window {start end}, over the last cycles
# whole periods of f0 before its end. Returns a list of {re im}.
proc lahmeas::demodulate {times values f0 cycles windows} {
    if {[llength $windows] == 0} {
        error "no symbol windows given"
    }
    set points {}
    foreach window $windows {
        if {[llength $window] != 2} {
            error "a window is {start end}, got {$window}"
        }
        lassign $window start end
        if {![IsNumber $start] || ![IsNumber $end]} {
            error "window {$window} is not numeric"
        }
        if {$end - $start < $cycles / double($f0) * (1.0 - 1e-9)} {
            error "$cycles cycles of $f0 Hz do not fit in window {$window}"
        }
        lappend points [fourier $times $values $f0 $cycles $end]
    }
    return $points
}

# SYMBOL DECISIONS

proc lahmeas::CheckPoints {points what} {
    if {[llength $points] == 0} {
        error "no $what points"
    }
    foreach point $points {
        if {[llength $point] != 2
            || ![IsNumber [lindex $point 0]] || ![IsNumber [lindex $point 1]]} {
            error "$what point {$point} is not {re im}"
        }
    }
}

# Removes the common rotation and scale a that minimises the sum of
# |m - a s|^2. Returns the measured points divided by a.
proc lahmeas::normalise {measured sent} {
    CheckPoints $measured measured
    CheckPoints $sent sent
    if {[llength $measured] != [llength $sent]} {
        error "[llength $measured] measured points against [llength $sent] sent"
    }
    set cross_re 0.0
    set cross_im 0.0
    set power 0.0
    foreach m $measured s $sent {
        lassign $m m_re m_im
        lassign $s s_re s_im
        set cross_re [expr {$cross_re + $m_re * $s_re + $m_im * $s_im}]
        set cross_im [expr {$cross_im + $m_im * $s_re - $m_re * $s_im}]
        set power [expr {$power + $s_re * $s_re + $s_im * $s_im}]
    }
    if {$power <= 0} {
        error "the sent points have no power"
    }
    set a_re [expr {$cross_re / $power}]
    set a_im [expr {$cross_im / $power}]
    set a_power [expr {$a_re * $a_re + $a_im * $a_im}]
    if {$a_power <= 0} {
        error "the measured points do not correlate with the sent points"
    }
    set corrected {}
    foreach m $measured {
        lassign $m m_re m_im
        lappend corrected [list \
            [expr {($m_re * $a_re + $m_im * $a_im) / $a_power}] \
            [expr {($m_im * $a_re - $m_re * $a_im) / $a_power}]]
    }
    return $corrected
}

# Counts symbols decided wrong by minimum distance. The constellation
# defaults to the distinct points among those sent.
proc lahmeas::symbol_errors {measured sent {constellation {}}} {
    set corrected [normalise $measured $sent]
    if {[llength $constellation] == 0} {
        set constellation $sent
    } else {
        CheckPoints $constellation constellation
    }

    # Distinct points
    set scale 0.0
    foreach point $constellation {
        set scale [expr {max($scale, hypot([lindex $point 0], [lindex $point 1]))}]
    }
    set tolerance [expr {1e-9 * $scale}]
    set distinct {}
    foreach point $constellation {
        set known 0
        foreach other $distinct {
            if {hypot([lindex $point 0] - [lindex $other 0],
                      [lindex $point 1] - [lindex $other 1]) <= $tolerance} {
                set known 1
                break
            }
        }
        if {!$known} {
            lappend distinct $point
        }
    }

    set errors 0
    foreach m $corrected s $sent {
        set best {}
        set best_distance Inf
        foreach point $distinct {
            set distance [expr {hypot([lindex $m 0] - [lindex $point 0],
                                      [lindex $m 1] - [lindex $point 1])}]
            if {$distance < $best_distance} {
                set best_distance $distance
                set best $point
            }
        }
        if {hypot([lindex $best 0] - [lindex $s 0], [lindex $best 1] - [lindex $s 1]) > $tolerance} {
            incr errors
        }
    }
    return $errors
}

# RMS error vector over RMS sent point, in percent, after normalise.
proc lahmeas::evm_percent {measured sent} {
    set corrected [normalise $measured $sent]
    set error_power 0.0
    set power 0.0
    foreach m $corrected s $sent {
        lassign $m m_re m_im
        lassign $s s_re s_im
        set error_power [expr {$error_power + ($m_re - $s_re) ** 2 + ($m_im - $s_im) ** 2}]
        set power [expr {$power + $s_re ** 2 + $s_im ** 2}]
    }
    return [expr {100.0 * sqrt($error_power / $power)}]
}

# BALANCE AND LINEARITY

# Worst |20 log10(|Q|/|I|)| in dB over the four sign pairs.
proc lahmeas::iq_balance_db {i_plus i_minus q_plus q_minus} {
    foreach name {i_plus i_minus q_plus q_minus} {
        set value [set $name]
        if {![IsNumber $value]} {
            error "$name amplitude is not a number: $value"
        }
        if {$value == 0} {
            error "$name amplitude is zero"
        }
    }
    set worst 0.0
    foreach i [list $i_plus $i_minus] {
        foreach q [list $q_plus $q_minus] {
            set mismatch [expr {abs(20.0 * log10(abs($q) / abs($i)))}]
            set worst [expr {max($worst, $mismatch)}]
        }
    }
    return $worst
}

# DNL over codes 0 to 11 and the smallest of all 15 steps, in LSB of
# (a11 - a0) / 11. Returns a dict.
proc lahmeas::dac_linearity {amplitudes} {
    if {[llength $amplitudes] != 16} {
        error "a DAC has 16 codes, got [llength $amplitudes] amplitudes"
    }
    foreach value $amplitudes {
        if {![IsNumber $value]} {
            error "DAC amplitude is not a number: $value"
        }
    }
    set lsb [expr {([lindex $amplitudes 11] - [lindex $amplitudes 0]) / 11.0}]
    if {$lsb <= 0} {
        error "code 11 is not above code 0, so the LSB is not positive"
    }
    set steps {}
    for {set code 1} {$code < 16} {incr code} {
        lappend steps [expr {([lindex $amplitudes $code] - [lindex $amplitudes $code-1]) / $lsb}]
    }
    set dnl_max 0.0
    foreach step [lrange $steps 0 10] {
        set dnl_max [expr {max($dnl_max, abs($step - 1.0))}]
    }
    set step_min [tcl::mathfunc::min {*}$steps]
    return [dict create lsb $lsb dnl_max_lsb $dnl_max step_min_lsb $step_min steps_lsb $steps]
}

# STACK STRESS

# index of the first sample at or after time `from`, with at least one more after it
proc lahmeas::first_sample {data from} {
    set times [column $data time]
    set first [llength $times]
    set index 0
    foreach t $times {
        if {$t >= $from} {
            set first $index
            break
        }
        incr index
    }
    if {$first >= [llength $times] - 1} {
        error "fewer than two samples after $from s"
    }
    return $first
}

# Worst |Vds| and |Vgd| over every listed FET from time `from` on, and
# before time `to` where one is given. A FET is a list {name drain gate
# source}; node 0 is ground. Returns a dict.
proc lahmeas::stack_stress {data fets {from 0.0} {to ""}} {
    if {[llength $fets] == 0} {
        error "no FETs to judge"
    }
    set first [first_sample $data $from]
    set count [expr {[llength [column $data time]] - $first}]
    if {$to ne ""} {
        set count 0
        foreach t [lrange [column $data time] $first end] {
            if {$t >= $to} break
            incr count
        }
        if {$count < 2} {
            error "fewer than two samples from $from s to $to s"
        }
    }
    set result [dict create vds_max -1.0 vgd_max -1.0 vds_max_fet {} vgd_max_fet {}]
    foreach fet $fets {
        if {[llength $fet] != 4} {
            error "FET entry needs name drain gate source: $fet"
        }
        lassign $fet name drain gate source
        foreach node [list $drain $gate $source] {
            if {$node eq "0"} {
                set wave($node) {}
            } else {
                set wave($node) [lrange [column $data $node] $first end]
            }
        }
        set vds_peak 0.0
        set vgd_peak 0.0
        for {set k 0} {$k < $count} {incr k} {
            foreach node [list $drain $gate $source] {
                set v($node) [expr {$node eq "0" ? 0.0 : [lindex $wave($node) $k]}]
            }
            set vds [expr {$v($drain) - $v($source)}]
            set vgd [expr {$v($gate) - $v($drain)}]
            set vds_peak [expr {max($vds_peak, abs($vds))}]
            set vgd_peak [expr {max($vgd_peak, abs($vgd))}]
        }
        if {$vds_peak > [dict get $result vds_max]} {
            dict set result vds_max $vds_peak
            dict set result vds_max_fet $name
        }
        if {$vgd_peak > [dict get $result vgd_max]} {
            dict set result vgd_max $vgd_peak
            dict set result vgd_max_fet $name
        }
    }
    return $result
}

# Worst |Vds| and |Vgd| after each kind of event. events is a list of
# {time kind}; each event's window runs to the next event in time, the
# last one to the end of the record. Returns a dict from kind to a dict of
# vds_max, vgd_max, the FET and the event's count among its kind at each
# worst (vds_fet, vds_event, vgd_fet, vgd_event), and the events seen.
proc lahmeas::stress_after {data fets events} {
    if {[llength $events] == 0} {
        error "no events to judge"
    }
    foreach event $events {
        if {[llength $event] != 2 || ![string is double -strict [lindex $event 0]]} {
            error "event needs a time and a kind: $event"
        }
    }
    set events [lsort -real -index 0 $events]
    set t_end [expr {[lindex [column $data time] end] + 1.0}]
    set result [dict create]
    for {set k 0} {$k < [llength $events]} {incr k} {
        lassign [lindex $events $k] from kind
        set to [expr {$k + 1 < [llength $events] ? [lindex $events $k+1 0] : $t_end}]
        set stress [stack_stress $data $fets $from $to]
        if {![dict exists $result $kind]} {
            dict set result $kind [dict create vds_max -1.0 vgd_max -1.0 events 0]
        }
        set entry [dict get $result $kind]
        set index [dict get $entry events]
        foreach quantity {vds vgd} {
            set value [dict get $stress ${quantity}_max]
            if {$value > [dict get $entry ${quantity}_max]} {
                dict set entry ${quantity}_max $value
                dict set entry ${quantity}_fet [dict get $stress ${quantity}_max_fet]
                dict set entry ${quantity}_event $index
            }
        }
        dict set entry events [expr {$index + 1}]
        dict set result $kind $entry
    }
    return $result
}

# EDGES

# Times at which a column crosses its threshold, by linear interpolation,
# as a list of {time rising} or {time falling}. The threshold defaults to
# halfway between the column's lowest and highest values.
proc lahmeas::edges {data name {threshold ""}} {
    set times [column $data time]
    set values [column $data $name]
    if {$threshold eq ""} {
        set low [tcl::mathfunc::min {*}$values]
        set high [tcl::mathfunc::max {*}$values]
        if {$high - $low <= 0.0} {
            error "$name never moves, so it has no edges"
        }
        set threshold [expr {($low + $high) / 2.0}]
    }
    set found {}
    set above [expr {[lindex $values 0] > $threshold}]
    for {set k 1} {$k < [llength $values]} {incr k} {
        set x [lindex $values $k]
        set now [expr {$x > $threshold}]
        if {$now != $above} {
            set x0 [lindex $values $k-1]
            set t0 [lindex $times $k-1]
            set t1 [lindex $times $k]
            set t [expr {$t0 + ($t1 - $t0) * ($threshold - $x0) / ($x - $x0)}]
            lappend found [list $t [expr {$now ? "rising" : "falling"}]]
            set above $now
        }
    }
    return $found
}

# Sample index of the lowest value of a column from time `from` on; the
# first one where the lowest value repeats.
proc lahmeas::lowest_sample {data name {from 0.0}} {
    set times [column $data time]
    set values [column $data $name]
    set best -1
    set index 0
    foreach t $times value $values {
        if {$t >= $from && ($best < 0 || $value < $lowest)} {
            set best $index
            set lowest $value
        }
        incr index
    }
    if {$best < 0} {
        error "no sample of $name after $from s"
    }
    return $best
}

# PAD CLAMP

# Highest and lowest pad voltage and the clamp's largest forward conduction from `from` on,
# zero where every diode only leaks. Each clamp diode comes as NAME[id] and NAME[capcur]:
# ngspice's diode current includes the junction's charging current, which is taken out here.
proc lahmeas::pad_clamp {data pads {from 0.0}} {
    if {[llength $pads] == 0} {
        error "no pads to judge"
    }
    set diodes {}
    foreach name [dict keys $data] {
        if {[regexp {^(.*)\[id\]$} $name -> diode]} {
            lappend diodes $diode
        }
    }
    if {[llength $diodes] == 0} {
        error "no clamp diode currents (NAME\[id\]) among [dict keys $data]"
    }
    set first [first_sample $data $from]

    # pads
    set result [dict create]
    foreach pad $pads {
        set wave [lrange [column $data $pad] $first end]
        set high [tcl::mathfunc::max {*}$wave]
        set low [tcl::mathfunc::min {*}$wave]
        if {![dict exists $result pad_max] || $high > [dict get $result pad_max]} {
            dict set result pad_max $high
            dict set result pad_max_node $pad
        }
        if {![dict exists $result pad_min] || $low < [dict get $result pad_min]} {
            dict set result pad_min $low
            dict set result pad_min_node $pad
        }
    }

    # conduction
    dict set result clamp_max 0.0
    dict set result clamp_max_diode none
    foreach diode $diodes {
        set total [lrange [column $data "$diode\[id\]"] $first end]
        set charging [lrange [column $data "$diode\[capcur\]"] $first end]
        set peak [tcl::mathfunc::max {*}[lmap i $total c $charging {expr {$i - $c}}]]
        if {$peak > [dict get $result clamp_max]} {
            dict set result clamp_max $peak
            dict set result clamp_max_diode $diode
        }
    }
    return $result
}

package provide lahmeas 1.0
