package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl mc.tcl]
set cases [file join $here cases]
set pi [expr {acos(-1.0)}]

# HELPERS

proc near {expected actual} {
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach pair $expected value $actual {
        lassign $pair want tolerance
        if {![string is double -strict $value] || abs($value - $want) > $tolerance} {
            return 0
        }
    }
    return 1
}
customMatch near near

# A sine of the given amplitude at 915 MHz on 5 ps steps, as a wrdata dict.
proc sine_data {amplitude stop} {
    set times {}
    set values {}
    for {set k 0} {$k * 5e-12 <= $stop} {incr k} {
        set t [expr {$k * 5e-12}]
        lappend times $t
        lappend values [expr {$amplitude * sin(2.0 * $::pi * 915e6 * $t + 0.4) + 0.3}]
    }
    return [dict create time $times v(rf) $values]
}

# Bisection over a modelled chain: g V/dB at the holds, hold asymmetry d,
# preamp input offset e, preamp gain G and comparator offset c at its input.
proc chain_steps {g d e G c} {
    set low -0.15
    set high 0.15
    set steps {}
    for {set count 0} {$count < 11} {incr count} {
        set delta [expr {$count == 0 ? $low : $count == 1 ? $high : 0.5 * ($low + $high)}]
        set hold_diff [expr {$d - $g * $delta}]
        set out_diff [expr {$G * ($hold_diff + $e)}]
        set decision [expr {$out_diff + $c > 0}]
        lappend steps [dict create delta $delta decision $decision hold_diff $hold_diff out_diff $out_diff]
        if {$count >= 2} {
            if {$decision} { set low $delta } else { set high $delta }
        }
    }
    return $steps
}

# AMPLITUDE

test amplitude-1.1 {0.55 V sine over 16 cycles} -body {
    mc::amplitude [sine_data 0.55 40e-9] v(rf) 915e6 16 40e-9
} -match near -result {{0.55 1e-4}}

test amplitude-2.1 {missing column} -body {
    mc::amplitude [sine_data 0.55 40e-9] v(outp) 915e6 16 40e-9
} -returnCodes error -match glob -result {no column v(outp)*}

# SIGN PAIRS

test pairs-1.1 {I- high by 1 %} -body {
    set pairs [mc::sign_pairs 1.0 1.01 1.0 1.0]
    list [dict get $pairs im_db] [dict get $pairs qm_db] [dict get $pairs worst_db]
} -match near -result {{0.08643 1e-5} {0 1e-9} {0.08643 1e-5}}

test pairs-1.2 {worst is Q- low by 2 %, in both orders} -body {
    set first [mc::sign_pairs 1.0 0.995 1.0 0.98]
    set second [mc::sign_pairs 1.0 0.98 1.0 0.995]
    list [dict get $first worst_db] [dict get $second worst_db] [dict get $first qm_db] [dict get $second im_db]
} -match near -result {{0.17548 1e-5} {0.17548 1e-5} {-0.17548 1e-5} {-0.17548 1e-5}}

test pairs-1.3 {opposite signs add once I+ and Q+ are trimmed} -body {
    set pairs [mc::sign_pairs 1.0 1.01 1.0 0.99]
    list [dict get $pairs worst_db] [dict get $pairs trimmed_db]
} -match near -result {{0.08730 1e-5} {0.17373 1e-5}}

test pairs-1.4 {I/Q ratio is I+ over Q+} -body {
    dict get [mc::sign_pairs 1.0 1.0 1.1 1.1] iq_db
} -match near -result {{-0.82785 1e-5}}

test pairs-2.1 {garbled amplitude} -body {
    mc::sign_pairs 1.0 abc 1.0 1.0
} -returnCodes error -result {i_minus amplitude is not a number: abc}

test pairs-2.2 {zero amplitude} -body {
    mc::sign_pairs 1.0 1.0 0 1.0
} -returnCodes error -result {q_plus amplitude is not positive: 0}

# FLIP POINT

test flip-1.1 {bracket from a bisection} -body {
    mc::flip_point {{-0.15 1} {0.15 0} {0 1} {0.075 0} {0.0375 0}}
} -result {0 0.0375}

test flip-1.2 {order of the steps does not matter} -body {
    mc::flip_point {{0.0375 0} {0 1} {0.15 0} {0.075 0} {-0.15 1}}
} -result {0 0.0375}

test flip-2.1 {decision inverted} -body {
    mc::flip_point {{-0.15 0} {0.15 1}}
} -returnCodes error -match glob -result {decisions are not monotonic*}

test flip-2.2 {no flip inside the range} -body {
    mc::flip_point {{-0.15 1} {0.15 1} {0 1}}
} -returnCodes error -match glob -result {every step decided the same way*}

test flip-2.3 {decision not a bit} -body {
    mc::flip_point {{-0.15 1} {0.15 0.5}}
} -returnCodes error -match glob -result {decision at delta 0.15 is not 0 or 1*}

test flip-2.4 {one step} -body {
    mc::flip_point {{-0.15 1}}
} -returnCodes error -match glob -result {a flip needs at least two steps*}

# SLOPE

test slope-1.1 {line with negative slope} -body {
    mc::slope {-1 0 2 5} {7 3 -5 -17}
} -match near -result {{-4 1e-12} {3 1e-12}}

test slope-2.1 {one x value} -body {
    mc::slope {1 1 1} {1 2 3}
} -returnCodes error -match glob -result {every x value is the same*}

# DETECTOR OFFSET

test offset-1.1 {split of a modelled chain} -body {
    set result [mc::detector_offset [chain_steps 0.016 200e-6 -50e-6 25 2e-3]]
    lmap name {offset_uv envdet_uv preamp_uv sacmp_uv gain_mv_per_db preamp_gain} {dict get $result $name}
} -match near -result {{230 6} {200 1e-6} {-50 6} {80 6} {16 1e-9} {25 1e-9}}

test offset-1.2 {same chain with every sign turned} -body {
    set result [mc::detector_offset [chain_steps 0.016 -200e-6 50e-6 25 -2e-3]]
    list [dict get $result offset_uv] [dict get $result flip_db] [dict get $result sacmp_uv]
} -match near -result {{-230 6} {-0.014375 4e-4} {-80 6}}

test offset-1.3 {comparator offset over twice the gain} -body {
    set result [mc::detector_offset [chain_steps 0.016 0 0 50 2e-3]]
    list [dict get $result sacmp_uv] [dict get $result offset_uv]
} -match near -result {{40 6} {40 6}}

test offset-2.1 {holds that rise with the drive on B} -body {
    mc::detector_offset [list \
        [dict create delta -0.15 decision 1 hold_diff -0.002 out_diff -0.05] \
        [dict create delta 0.15 decision 0 hold_diff 0.002 out_diff 0.05]]
} -returnCodes error -match glob -result {hold A minus hold B does not fall*}

test offset-2.2 {step without its preamp output} -body {
    mc::detector_offset [list [dict create delta -0.15 decision 1 hold_diff 0.002]]
} -returnCodes error -match glob -result {a step has no out_diff*}

# STEP FILES

test steps-1.1 {three steps of a bench run} -body {
    set steps [mc::read_steps [file join $cases mc_steps.txt]]
    list [llength $steps] [dict get [lindex $steps 2] decision] [dict get [lindex $steps 2] hold_diff]
} -result {3 1 4.56E-05}

test steps-2.1 {comparator not resolved} -body {
    mc::read_steps [file join $cases mc_steps_unresolved.txt]
} -returnCodes error -match glob -result {*line 3: the comparator did not resolve}

test steps-2.2 {no header} -body {
    mc::read_steps [file join $cases mc_steps_no_header.txt]
} -returnCodes error -match glob -result {*does not start with the header*}

test steps-2.3 {short line} -body {
    mc::read_steps [file join $cases mc_steps_garbled.txt]
} -returnCodes error -match glob -result {*line 3 has 4 fields, expected 5}

test steps-2.4 {decision that is not a bit} -body {
    mc::read_steps [file join $cases mc_steps_half.txt]
} -returnCodes error -match glob -result {*line 2: decision 0.5 is not 0 or 1}

test steps-2.5 {missing file} -body {
    mc::read_steps [file join $cases no_such_steps.txt]
} -returnCodes error -match glob -result {*missing or unreadable}

# FIGURE LOGS

test figures-1.1 {figures of a post script log} -body {
    set figures [mc::read_figures [file join $cases mc_post.log]]
    list [dict get $figures amp_ip_v] [dict get $figures worst_db] [dict size $figures]
} -result {0.549817 0.00008 3}

test figures-2.1 {nan as a figure} -body {
    mc::read_figures [file join $cases mc_post_garbled.log]
} -returnCodes error -match glob -result {*gives worst_db as nan, not a number}

test figures-2.2 {missing log} -body {
    mc::read_figures [file join $cases no_such.log]
} -returnCodes error -match glob -result {*missing or unreadable}

# NOISE

proc white_spectrum {density} {
    set frequencies {}
    set values {}
    for {set i 0} {$i <= 300} {incr i} {
        lappend frequencies [expr {1e6 * 10 ** ($i / 100.0)}]
        lappend values $density
    }
    return [list $frequencies $values]
}

test noise-1.1 {one sample of white noise, 10 nV per root hertz over 1 MHz to 1 GHz} -body {
    lassign [white_spectrum 10e-9] frequencies values
    mc::sampled_noise $frequencies $values 0
} -match near -result {{3.16069e-4 1e-9}}

test noise-1.2 {two samples 40 ns apart of the same noise} -body {
    lassign [white_spectrum 10e-9] frequencies values
    set k [expr {2.0 * $pi * 40e-9}]
    set expected [expr {sqrt(2.0 * 1e-16 * ((1e9 - 1e6) - (sin($k * 1e9) - sin($k * 1e6)) / $k))}]
    expr {[mc::sampled_noise $frequencies $values 40e-9] / $expected}
} -match near -result {{1 1e-9}}

test noise-1.3 {power rising linearly between two points} -body {
    set frequencies {1e6 1e8}
    set values [list [expr {sqrt(1e-16)}] [expr {sqrt(3e-16)}]]
    set slope [expr {2e-16 / (1e8 - 1e6)}]
    set k [expr {2.0 * $pi * 25e-9}]
    set plain [expr {1e-16 * (1e8 - 1e6) + 0.5 * $slope * (1e8 - 1e6) ** 2}]
    set cosine [expr {(3e-16 * sin($k * 1e8) - 1e-16 * sin($k * 1e6)) / $k + $slope * (cos($k * 1e8) - cos($k * 1e6)) / ($k * $k)}]
    list [expr {[mc::sampled_noise $frequencies $values 0] / sqrt($plain)}] \
        [expr {[mc::sampled_noise $frequencies $values 25e-9] / sqrt(2.0 * ($plain - $cosine))}]
} -match near -result {{1 1e-12} {1 1e-9}}

test noise-1.4 {slow noise nearly cancels between close samples} -body {
    set k [expr {2.0 * $pi * 10e-9}]
    set expected [expr {sqrt(1e-12 * $k * $k * (1e12 - 1e9) / 3.0)}]
    expr {[mc::sampled_noise {1e3 1e4} {1e-6 1e-6} 10e-9] / $expected}
} -match near -result {{1 1e-3}}

test noise-1.5 {white noise through a 1 ns integration window: density^2 / (2 window)} -body {
    # 10 nV per root hertz from 1 Hz to 1 THz at 50 points a decade; the part above 1 THz is
    # 1e-4 of the power
    set frequencies {}
    set values {}
    for {set i 0} {$i <= 600} {incr i} {
        lappend frequencies [expr {10 ** ($i / 50.0)}]
        lappend values 10e-9
    }
    list [expr {[mc::window_noise $frequencies $values 1e-9] / sqrt(1e-16 / 2e-9)}] \
        [expr {[mc::window_noise $frequencies $values 4e-9] / sqrt(1e-16 / 8e-9)}]
} -match near -result {{1 1e-3} {1 1e-3}}

test noise-1.6 {narrow bands below the window's first null and on a side lobe} -body {
    # 1 MHz wide bands of 1 uV per root hertz at 1 MHz and at 10.5 GHz, window 1 ns: the low one
    # passes whole, the high one by sinc(10.5 pi) = 1 / (10.5 pi)
    set low [mc::window_noise {1e6 2e6} {1e-6 1e-6} 1e-9]
    set high [mc::window_noise {10.5e9 10.501e9} {1e-6 1e-6} 1e-9]
    list [expr {$low / 1e-3}] [expr {$high / (1e-3 / (10.5 * acos(-1)))}]
} -match near -result {{1 1e-4} {1 1e-3}}

test noise-1.7 {a value that the deck echoed is read once, by its exact name} -body {
    set text "phase_ps = 231.32\nphase_ps_end = 5\ngm_us = 863.0\n"
    list [mc::read_echo $text phase_ps] [mc::read_echo $text gm_us]
} -result {231.32 863.0}

test noise-2.1 {frequencies out of order} -body {
    mc::sampled_noise {1e6 1e8 1e7} {1e-9 1e-9 1e-9} 0
} -returnCodes error -result {frequencies do not increase at 1e7}

test noise-2.2 {garbled density} -body {
    mc::sampled_noise {1e6 1e8} {1e-9 nan} 0
} -returnCodes error -result {density is not a number: nan}

test noise-2.3 {lengths differ} -body {
    mc::sampled_noise {1e6 1e8} {1e-9} 0
} -returnCodes error -match glob -result {a spectrum needs two or more frequencies*}

test noise-2.4 {negative delay} -body {
    mc::sampled_noise {1e6 1e8} {1e-9 1e-9} -1e-9
} -returnCodes error -match glob -result {delay must not be negative*}

# NETLISTS

test netlists-1.1 {schematic and extracted cells of a run} -body {
    mc::netlist_kinds [file join $cases mc_run]
} -result {schematic {lah_ladder lah_trim} extracted lah_core}

test netlists-2.1 {run folder without netlists} -body {
    mc::netlist_kinds [file join $cases no_such_run]
} -returnCodes error -match glob -result {no netlists in *}

# STATISTICS

test statistics-1.1 {mean, sigma and the largest magnitude} -body {
    set result [mc::statistics {0.01 -0.03 0.02}]
    lmap name {mean sigma worst worst_index} {dict get $result $name}
} -match near -result {{0 1e-12} {0.026458 1e-6} {0.03 1e-12} {1 0}}

test statistics-1.2 {largest magnitude in the other order} -body {
    dict get [mc::statistics {-0.03 0.02 0.01 0.031}] worst_index
} -result 3

test statistics-2.1 {one value} -body {
    mc::statistics {0.01}
} -returnCodes error -match glob -result {statistics need at least two values*}

test statistics-2.2 {garbled value} -body {
    mc::statistics {0.01 x}
} -returnCodes error -result {value is not a number: x}

test noise-3.1 {a window that is not positive fails} -body {
    mc::window_noise {1e6 1e8} {1e-9 1e-9} 0
} -returnCodes error -result {window must be positive, got 0}

test noise-3.2 {a garbled density fails in the window too} -body {
    mc::window_noise {1e6 1e8} {1e-9 x} 1e-9
} -returnCodes error -result {density is not a number: x}

test noise-3.3 {frequencies out of order fail in the window too} -body {
    mc::window_noise {1e6 1e8 1e7} {1e-9 1e-9 1e-9} 1e-9
} -returnCodes error -result {frequencies do not increase at 1e7}

test noise-3.4 {an echoed value missing, twice, or garbled fails} -body {
    list [catch {mc::read_echo "gm_us = 1\n" phase_ps} a] $a \
        [catch {mc::read_echo "phase_ps = 1\nphase_ps = 2\n" phase_ps} b] $b \
        [catch {mc::read_echo "phase_ps = 1.2.3\n" phase_ps} c] $c
} -result {1 {expected one line 'phase_ps = value', found 0} 1 {expected one line 'phase_ps = value', found 2} 1 {phase_ps is not a number: 1.2.3}}

cleanupTests
