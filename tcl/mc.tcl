package require Tcl 8.6
source [file join [file dirname [info script]] lahmeas.tcl]

namespace eval mc {
    namespace export amplitude sign_pairs flip_point slope detector_offset \
        read_steps sampled_noise window_noise read_echo statistics read_figures netlist_kinds
}

proc mc::CheckNumber {name value} {
    if {![lahmeas::IsNumber $value]} {
        error "$name is not a number: $value"
    }
}

# AMPLITUDES

# Fundamental amplitude of one column over the last cycles whole periods
# of f0 before t_end.
proc mc::amplitude {data name f0 cycles t_end} {
    set times [lahmeas::column $data time]
    set values [lahmeas::column $data $name]
    return [lindex [lahmeas::fundamental $times $values $f0 $cycles $t_end] 0]
}

# SIGN PAIRS

# Ratios in dB of the four code-12 amplitudes. worst_db is the worst
# untrimmed sign pair. trimmed_db is the worst of the four I/Q pairs once
# the trim has made Q+ equal to I+ exactly.
proc mc::sign_pairs {i_plus i_minus q_plus q_minus} {
    foreach name {i_plus i_minus q_plus q_minus} {
        set value [set $name]
        CheckNumber "$name amplitude" $value
        if {$value <= 0} {
            error "$name amplitude is not positive: $value"
        }
    }
    set im [expr {20.0 * log10($i_minus / $i_plus)}]
    set qm [expr {20.0 * log10($q_minus / $q_plus)}]
    set iq [expr {20.0 * log10($i_plus / $q_plus)}]
    set worst [expr {max(abs($im), abs($qm))}]
    set trimmed [expr {max($worst, abs($qm - $im))}]
    return [dict create im_db $im qm_db $qm iq_db $iq worst_db $worst trimmed_db $trimmed]
}

# DETECTOR OFFSET

# steps is a list of {delta decision}, decision 1 where the chain read hold
# A above hold B. A decides high below the flip and low above it. Returns
# {below above}, the closest steps on either side of the flip.
proc mc::flip_point {steps} {
    if {[llength $steps] < 2} {
        error "a flip needs at least two steps, got [llength $steps]"
    }
    set below -Inf
    set above Inf
    foreach step $steps {
        if {[llength $step] != 2} {
            error "a step is {delta decision}, got {$step}"
        }
        lassign $step delta decision
        CheckNumber "step delta" $delta
        if {$decision ni {0 1}} {
            error "decision at delta $delta is not 0 or 1: $decision"
        }
        if {$decision} {
            set below [expr {max($below, $delta)}]
        } else {
            set above [expr {min($above, $delta)}]
        }
    }
    if {$below == -Inf || $above == Inf} {
        error "every step decided the same way, so the flip lies outside the steps"
    }
    if {$below >= $above} {
        error "decisions are not monotonic: high at $below, low at $above"
    }
    return [list $below $above]
}

# Least-squares slope and intercept of ys against xs.
proc mc::slope {xs ys} {
    if {[llength $xs] != [llength $ys]} {
        error "[llength $xs] x values against [llength $ys] y values"
    }
    if {[llength $xs] < 2} {
        error "a slope needs at least two points"
    }
    set count [llength $xs]
    set sum_x 0.0
    set sum_y 0.0
    foreach x $xs y $ys {
        CheckNumber x $x
        CheckNumber y $y
        set sum_x [expr {$sum_x + $x}]
        set sum_y [expr {$sum_y + $y}]
    }
    set mean_x [expr {$sum_x / $count}]
    set mean_y [expr {$sum_y / $count}]
    set sxx 0.0
    set sxy 0.0
    foreach x $xs y $ys {
        set sxx [expr {$sxx + ($x - $mean_x) ** 2}]
        set sxy [expr {$sxy + ($x - $mean_x) * ($y - $mean_y)}]
    }
    if {$sxx == 0} {
        error "every x value is the same, so there is no slope"
    }
    set gradient [expr {$sxy / $sxx}]
    return [list $gradient [expr {$mean_y - $gradient * $mean_x}]]
}

# Offset of the detector chain referred to the holds, from the steps of a
# bisection. Each step is a dict with delta (dB of drive on B over A),
# decision, hold_diff (A minus B before the compare, V) and out_diff (the
# preamp outputs at the cclk edge, V). The offset is positive where the chain
# favours A. It splits into the hold asymmetry (envdet), the preamp residual
# after auto-zero (preamp) and the comparator offset over the preamp gain
# (sacmp). Voltages come back in uV.
proc mc::detector_offset {steps} {
    set pairs {}
    set deltas {}
    set holds {}
    set outs {}
    foreach step $steps {
        foreach key {delta decision hold_diff out_diff} {
            if {![dict exists $step $key]} {
                error "a step has no $key: $step"
            }
        }
        lappend pairs [list [dict get $step delta] [dict get $step decision]]
        lappend deltas [dict get $step delta]
        lappend holds [dict get $step hold_diff]
        lappend outs [dict get $step out_diff]
    }
    lassign [flip_point $pairs] below above
    set flip [expr {0.5 * ($below + $above)}]

    lassign [slope $deltas $holds] hold_slope hold_at_zero
    set gain [expr {-$hold_slope}]
    if {$gain <= 0} {
        error "hold A minus hold B does not fall as B is driven harder (slope $hold_slope V/dB)"
    }
    lassign [slope $holds $outs] preamp_gain out_at_zero
    if {$preamp_gain <= 0} {
        error "the preamp outputs do not follow the holds (gain $preamp_gain)"
    }

    set hold_at_flip [expr {$hold_at_zero + $hold_slope * $flip}]
    set out_at_flip [expr {$out_at_zero + $preamp_gain * $hold_at_flip}]
    set total [expr {$gain * $flip}]
    set envdet $hold_at_zero
    set sacmp [expr {-$out_at_flip / $preamp_gain}]
    set preamp [expr {$total - $envdet - $sacmp}]
    return [dict create flip_db $flip resolution_db [expr {$above - $below}] \
        offset_uv [expr {1e6 * $total}] envdet_uv [expr {1e6 * $envdet}] \
        preamp_uv [expr {1e6 * $preamp}] sacmp_uv [expr {1e6 * $sacmp}] \
        gain_mv_per_db [expr {1e3 * $gain}] preamp_gain $preamp_gain]
}

# Steps of the detector bisection as written by the mc_detector bench: a
# header line, then delta, decision, resolved, hold_diff and out_diff. A step
# whose comparator did not reach both rails is an error.
proc mc::read_steps {path} {
    if {![file readable $path]} {
        error "step file $path is missing or unreadable"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set names {delta decision resolved hold_diff out_diff}
    if {[regexp -all -inline {\S+} [lindex $lines 0]] ne $names} {
        error "step file $path does not start with the header: $names"
    }
    set steps {}
    set line_number 1
    foreach line [lrange $lines 1 end] {
        incr line_number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $names]} {
            error "step file $path line $line_number has [llength $fields] fields, expected [llength $names]"
        }
        set step [dict create]
        foreach name $names field $fields {
            CheckNumber "$name on line $line_number" $field
            dict set step $name $field
        }
        if {[dict get $step resolved] != 1} {
            error "step file $path line $line_number: the comparator did not resolve"
        }
        if {[dict get $step decision] ni {0 1}} {
            error "step file $path line $line_number: decision [dict get $step decision] is not 0 or 1"
        }
        lappend steps $step
    }
    return $steps
}

# NOISE

# The segments {f0 p0 f1 p1} of a spectral density (V/sqrt(Hz)) given at
# increasing frequencies, with p the power density (V^2/Hz) at each end.
proc mc::Segments {frequencies density} {
    if {[llength $frequencies] != [llength $density] || [llength $frequencies] < 2} {
        error "a spectrum needs two or more frequencies, each with a density"
    }
    set segments {}
    set f0 {}
    foreach f $frequencies value $density {
        CheckNumber frequency $f
        CheckNumber density $value
        set p [expr {$value * $value}]
        if {$f0 ne ""} {
            if {$f <= $f0} {
                error "frequencies do not increase at $f"
            }
            lappend segments [list $f0 $p0 $f $p]
        }
        set f0 $f
        set p0 $p
    }
    return $segments
}

# RMS of the difference of two samples of a noise, taken delay seconds
# apart, from its spectral density (V/sqrt(Hz)) at increasing frequencies.
# The power density is linear between points, and the weight
# 2 (1 - cos(2 pi f delay)) is integrated exactly on each segment. A delay
# of 0 gives the RMS of one sample instead.
proc mc::sampled_noise {frequencies density delay} {
    variable ::lahmeas::pi
    set segments [Segments $frequencies $density]
    CheckNumber delay $delay
    if {$delay < 0} {
        error "delay must not be negative, got $delay"
    }
    set k [expr {2.0 * $pi * $delay}]
    set sum 0.0
    foreach segment $segments {
        lassign $segment f0 p0 f p
        set slope [expr {($p - $p0) / ($f - $f0)}]
        set plain [expr {0.5 * ($p + $p0) * ($f - $f0)}]
        if {$delay == 0} {
            set sum [expr {$sum + $plain}]
        } else {
            # integral of (p0 + slope (x - f0)) cos(k x) over the segment
            set cosine [expr {($p * sin($k * $f) - $p0 * sin($k * $f0)) / $k
                + $slope * (cos($k * $f) - cos($k * $f0)) / ($k * $k)}]
            set sum [expr {$sum + 2.0 * ($plain - $cosine)}]
        }
    }
    return [expr {sqrt(max($sum, 0.0))}]
}

# RMS of a noise integrated over a window of window seconds and divided by
# the window, as an integrating comparator sees it, from its spectral
# density (V/sqrt(Hz)) at increasing frequencies: the power density,
# linear between points, weighted by sinc^2(pi f window). Each segment is
# integrated by Simpson's rule on a fixed 32 intervals.
proc mc::window_noise {frequencies density window} {
    variable ::lahmeas::pi
    set segments [Segments $frequencies $density]
    CheckNumber window $window
    if {$window <= 0} {
        error "window must be positive, got $window"
    }
    set intervals 32
    set sum 0.0
    foreach segment $segments {
        lassign $segment f0 p0 f p
        set h [expr {($f - $f0) / $intervals}]
        set part 0.0
        for {set i 0} {$i <= $intervals} {incr i} {
            set x [expr {$f0 + $i * $h}]
            set power [expr {$p0 + ($p - $p0) * $i / double($intervals)}]
            set arg [expr {$pi * $x * $window}]
            set weight [expr {$arg == 0 ? 1.0 : pow(sin($arg) / $arg, 2)}]
            set factor [expr {($i == 0 || $i == $intervals) ? 1 : (($i % 2) ? 4 : 2)}]
            set part [expr {$part + $factor * $power * $weight}]
        }
        set sum [expr {$sum + $part * $h / 3.0}]
    }
    return [expr {sqrt($sum)}]
}

# The value that a deck printed with echo as "name = value", once.
proc mc::read_echo {text name} {
    set values [regexp -all -inline -line "^[string map {. \\.} $name] = (\\S+)\$" $text]
    if {[llength $values] != 2} {
        error "expected one line '$name = value', found [expr {[llength $values] / 2}]"
    }
    set value [lindex $values 1]
    CheckNumber $name $value
    return $value
}

# SAMPLES

# Mean, sample sigma, and the largest magnitude with its index.
proc mc::statistics {values} {
    if {[llength $values] < 2} {
        error "statistics need at least two values, got [llength $values]"
    }
    set sum 0.0
    set worst -1.0
    set worst_index -1
    set index 0
    foreach value $values {
        CheckNumber value $value
        set sum [expr {$sum + $value}]
        if {abs($value) > $worst} {
            set worst [expr {abs($value)}]
            set worst_index $index
        }
        incr index
    }
    set mean [expr {$sum / [llength $values]}]
    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $mean) ** 2}]
    }
    set sigma [expr {sqrt($squares / ([llength $values] - 1))}]
    return [dict create mean $mean sigma $sigma worst $worst worst_index $worst_index]
}

# Figures printed as "name = number" in a log. Returns a dict; a missing or
# unreadable log is an error, and a line whose value is not a number is too.
proc mc::read_figures {path} {
    if {![file readable $path]} {
        error "log $path is missing or unreadable"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set figures [dict create]
    foreach line [split $text \n] {
        if {![regexp {^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$} $line -> name value]} {
            continue
        }
        if {![lahmeas::IsNumber $value]} {
            error "log $path gives $name as $value, not a number"
        }
        dict set figures $name $value
    }
    return $figures
}

# Cells of a signoff run folder by the netlist that was simulated: the
# schematic (CELL.schematic.spice) or the extracted layout (CELL.spice).
proc mc::netlist_kinds {folder} {
    set files [glob -nocomplain -type f [file join $folder netlists *.spice]]
    if {[llength $files] == 0} {
        error "no netlists in [file join $folder netlists]"
    }
    set schematic {}
    set extracted {}
    foreach path [lsort $files] {
        set name [file tail $path]
        if {[regexp {^(\w+)\.schematic\.spice$} $name -> cell]} {
            lappend schematic $cell
        } elseif {[regexp {^(\w+)\.spice$} $name -> cell]} {
            lappend extracted $cell
        } else {
            error "netlist $name is neither CELL.schematic.spice nor CELL.spice"
        }
    }
    return [dict create schematic $schematic extracted $extracted]
}

# REPORT ARGUMENTS

# RUN_FOLDER COUNT OUTPUT of a report script, or a usage message and exit 2.
proc mc::report_arguments {arguments script count_name} {
    if {[llength $arguments] != 3} {
        puts stderr "usage: tclsh $script RUN_FOLDER $count_name OUTPUT"
        exit 2
    }
    set count [lindex $arguments 1]
    if {![string is integer -strict $count] || $count < 2} {
        puts stderr "$count_name must be a whole number of at least 2, got $count"
        exit 2
    }
    return $arguments
}

package provide mc 1.0
