package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl lahmeas.tcl]
set cases [file join $here cases]
set pi [expr {acos(-1.0)}]

# HELPERS

# Expected result is a list of {value tolerance} pairs, one per element.
proc within {expected actual} {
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
customMatch within within

# Nonuniform time grid from start to stop, steps of 1 to 8 ps.
proc time_grid {start stop seed} {
    expr {srand($seed)}
    set times {}
    for {set t $start} {$t < $stop} {set t [expr {$t + 1e-12 + 7e-12 * rand()}]} {
        lappend times $t
    }
    lappend times $stop
    return $times
}

proc relative_error {value reference} {
    return [expr {abs($value - $reference) / abs($reference)}]
}

proc angle_error {a b} {
    return [expr {abs(atan2(sin($a - $b), cos($a - $b)))}]
}

set f0 915e6
set omega [expr {2.0 * $pi * $f0}]

# WRDATA READER

test read-1.1 {columns of an ngspice file, ramp of 2 V/ns} -body {
    set data [lahmeas::read_wrdata [file join $cases wrdata_sine.txt] {v(a) v(b)}]
    set worst 0.0
    foreach t [lrange [dict get $data time] 1 end] b [lrange [dict get $data v(b)] 1 end] {
        set worst [expr {max($worst, abs($b / $t - 2e9) / 2e9)}]
    }
    list [dict keys $data] [llength [dict get $data time]] [expr {$worst < 1e-6}] \
        [lindex [dict get $data v(b)] end]
} -result {{time v(a) v(b)} 59 1 2.00000000e+00}

test read-1.2 {sine column at its peak} -body {
    set data [lahmeas::read_wrdata [file join $cases wrdata_sine.txt]]
    set times [dict get $data time]
    set index [lsearch -exact -real $times 2.456e-10]
    lindex [dict get $data v(a)] $index
} -match within -result {{0.999617873 1e-9}}

test read-2.1 {missing file} -body {
    lahmeas::read_wrdata [file join $cases no_such_file.txt]
} -returnCodes error -match glob -result {*missing or unreadable*}

test read-2.2 {missing column} -body {
    lahmeas::read_wrdata [file join $cases wrdata_sine.txt] {v(a) v(c)}
} -returnCodes error -match glob -result {no column v(c)*}

test read-2.3 {nan field} -body {
    lahmeas::read_wrdata [file join $cases wrdata_nan.txt]
} -returnCodes error -match glob -result {*line 4 is not numeric}

test read-2.4 {cut number} -body {
    lahmeas::read_wrdata [file join $cases wrdata_bad_number.txt]
} -returnCodes error -match glob -result {*line 5 field 2 is not a number*}

test read-2.5 {short row} -body {
    lahmeas::read_wrdata [file join $cases wrdata_ragged.txt]
} -returnCodes error -match glob -result {*line 5 has 2 fields, expected 3}

test read-2.6 {a single row} -body {
    lahmeas::read_wrdata [file join $cases wrdata_one_row.txt]
} -returnCodes error -match glob -result {*fewer than two rows}

test read-2.7 {written without wr_singlescale} -body {
    lahmeas::read_wrdata [file join $cases wrdata_two_scales.txt]
} -returnCodes error -match glob -result {*repeats column time*}

test read-2.8 {written without wr_vecnames} -body {
    lahmeas::read_wrdata [file join $cases wrdata_no_header.txt]
} -returnCodes error -match glob -result {*no header line*}

test column-1.1 {column lookup} -body {
    set data [lahmeas::read_wrdata [file join $cases wrdata_sine.txt]]
    list [llength [lahmeas::column $data v(a)]] \
        [catch {lahmeas::column $data v(out)} message] $message
} -result {59 1 {no column v(out) among time v(a) v(b)}}

# FUNDAMENTAL
# Amplitude 2.0 before 30 ns, 1.25 from 30 to 52 ns and 0.5 after, with
# DC and a second harmonic throughout. The window of 14 cycles ends at
# 50 ns, so only the middle part may count.

set grid [time_grid 0.0 70e-9 11]

proc stepped_wave {times phase} {
    global omega
    set values {}
    foreach t $times {
        set amplitude [expr {$t < 30e-9 ? 2.0 : ($t < 52e-9 ? 1.25 : 0.5)}]
        lappend values [expr {0.4 + $amplitude * cos($omega * $t + $phase)
                              + 0.3 * cos(2.0 * $omega * $t + 1.0)}]
    }
    return $values
}

foreach phase {-2.5 -0.9 0.0 0.7 2.2} number {1 2 3 4 5} {
    test fundamental-1.$number "cosine at phase $phase, nonuniform steps" -body {
        lassign [lahmeas::fundamental $grid [stepped_wave $grid $phase] $f0 14 50e-9] amplitude angle
        list [expr {[relative_error $amplitude 1.25] < 5e-4}] \
            [expr {[angle_error $angle $phase] < 5e-4}]
    } -result {1 1}
}

test fundamental-1.6 {sine reads as phase -pi/2} -body {
    set values [lmap t $grid {expr {0.8 * sin($omega * $t)}}]
    lahmeas::fundamental $grid $values $f0 10 40e-9
} -match within -result [list {0.8 4e-4} [list [expr {-$pi / 2}] 5e-4]]

test fundamental-1.7 {triangle is exact as piecewise linear} -body {
    # Corners at every half period, with random points along the lines.
    set period [expr {1.0 / $f0}]
    set times {}
    set values {}
    expr {srand(5)}
    for {set k 0} {$k < 40} {incr k} {
        set t0 [expr {$k * $period / 2.0}]
        set x0 [expr {$k % 2 ? -1.0 : 1.0}]
        lappend times $t0
        lappend values $x0
        foreach fraction [lsort -real [list [expr {rand()}] [expr {rand()}]]] {
            lappend times [expr {$t0 + $fraction * $period / 2.0}]
            lappend values [expr {$x0 * (1.0 - 2.0 * $fraction)}]
        }
    }
    lahmeas::fundamental $times $values $f0 12 [expr {16 * $period}]
} -match within -result [list [list [expr {8.0 / $pi ** 2}] 1e-9] {0.0 1e-9}]

test fundamental-1.8 {square wave with jumps at repeated times} -body {
    set period [expr {1.0 / $f0}]
    set times {}
    set values {}
    for {set k 0} {$k < 20} {incr k} {
        set t0 [expr {($k - 0.25) * $period}]
        set t1 [expr {($k + 0.25) * $period}]
        lappend times $t0 $t0 $t1 $t1
        lappend values -1.0 1.0 1.0 -1.0
    }
    lahmeas::fundamental $times $values $f0 8 [expr {9.75 * $period}]
} -match within -result [list [list [expr {4.0 / $pi}] 1e-9] {0.0 1e-9}]

test fundamental-2.1 {window before the first sample} -body {
    lahmeas::fundamental $grid [stepped_wave $grid 0.0] $f0 14 10e-9
} -returnCodes error -match glob -result {window * outside the samples*}

test fundamental-2.2 {window after the last sample} -body {
    lahmeas::fundamental $grid [stepped_wave $grid 0.0] $f0 14 71e-9
} -returnCodes error -match glob -result {window * outside the samples*}

test fundamental-2.3 {lists of unequal length} -body {
    lahmeas::fundamental $grid [lrange [stepped_wave $grid 0.0] 1 end] $f0 14 50e-9
} -returnCodes error -match glob -result {times and values differ*}

test fundamental-2.4 {fraction of a cycle} -body {
    lahmeas::fundamental $grid [stepped_wave $grid 0.0] $f0 2.5 50e-9
} -returnCodes error -match glob -result {cycles must be a whole number*}

test fundamental-2.5 {text among the values} -body {
    set values [lreplace [stepped_wave $grid 0.0] 8000 8000 oops]
    lahmeas::fundamental $grid $values $f0 14 50e-9
} -returnCodes error -match glob -result {*oops*}

test fundamental-2.6 {infinite value} -body {
    set values [lreplace [stepped_wave $grid 0.0] 8000 8000 inf]
    lahmeas::fundamental $grid $values $f0 14 50e-9
} -returnCodes error -match glob -result {value inf at * is not a number}

test fundamental-2.7 {times decreasing} -body {
    set times [lreplace $grid 8000 8001 [lindex $grid 8001] [lindex $grid 8000]]
    lahmeas::fundamental $times [stepped_wave $times 0.0] $f0 14 50e-9
} -returnCodes error -match glob -result {sample times decrease*}

# DEMODULATION
# Each 40 ns window carries the previous symbol for its first 12 ns.

set symbols {{1.0 0.5} {-0.7 1.1} {0.2 -1.3} {-1.0 -0.4} {0.9 0.9} {0.05 -0.6}}
set symbol_grid [time_grid 0.0 240e-9 3]

proc symbol_wave {times symbols} {
    global omega
    set values {}
    set previous {0.0 0.0}
    foreach t $times {
        set index [expr {min(int($t / 40e-9), [llength $symbols] - 1)}]
        set within [expr {$t - $index * 40e-9}]
        if {$within < 12e-9 && $index > 0} {
            lassign [lindex $symbols $index-1] re im
        } else {
            lassign [lindex $symbols $index] re im
        }
        lappend values [expr {$re * cos($omega * $t) - $im * sin($omega * $t)}]
    }
    return $values
}

test demodulate-1.1 {six symbols over the last 14 cycles of each window} -body {
    set windows {}
    for {set k 0} {$k < 6} {incr k} {
        lappend windows [list [expr {$k * 40e-9}] [expr {($k + 1) * 40e-9}]]
    }
    set points [lahmeas::demodulate $symbol_grid [symbol_wave $symbol_grid $symbols] $f0 14 $windows]
    set worst 0.0
    foreach point $points symbol $symbols {
        set worst [expr {max($worst, hypot([lindex $point 0] - [lindex $symbol 0],
                                           [lindex $point 1] - [lindex $symbol 1]))}]
    }
    list [llength $points] [expr {$worst < 5e-4}]
} -result {6 1}

test demodulate-2.1 {cycles longer than the window} -body {
    lahmeas::demodulate $symbol_grid [symbol_wave $symbol_grid $symbols] $f0 14 {{0 10e-9}}
} -returnCodes error -match glob -result {14 cycles * do not fit*}

test demodulate-2.2 {window with one bound} -body {
    lahmeas::demodulate $symbol_grid [symbol_wave $symbol_grid $symbols] $f0 14 {{0 40e-9} 80e-9}
} -returnCodes error -match glob -result {a window is*}

test demodulate-2.3 {no windows} -body {
    lahmeas::demodulate $symbol_grid [symbol_wave $symbol_grid $symbols] $f0 14 {}
} -returnCodes error -result {no symbol windows given}

# SYMBOL DECISIONS

set qpsk {{1 1} {-1 1} {-1 -1} {1 -1} {1 1} {-1 -1} {1 -1} {-1 1}}

proc transform {points rotation scale {noise 0.0}} {
    set result {}
    set sign 1.0
    foreach point $points {
        lassign $point re im
        set re [expr {$re + $noise * $sign}]
        set im [expr {$im - 0.5 * $noise * $sign}]
        lappend result [list \
            [expr {$scale * ($re * cos($rotation) - $im * sin($rotation))}] \
            [expr {$scale * ($re * sin($rotation) + $im * cos($rotation))}]]
        set sign [expr {-$sign}]
    }
    return $result
}

test symbols-1.1 {QPSK rotated by 1.2 rad and scaled} -body {
    lahmeas::symbol_errors [transform $qpsk 1.2 0.37 0.2] $qpsk
} -result 0

test symbols-1.2 {one QPSK point in the wrong quadrant} -body {
    set measured [transform $qpsk 1.2 0.37 0.2]
    lset measured 2 [lindex [transform {{1 -1}} 1.2 0.37] 0]
    lahmeas::symbol_errors $measured $qpsk
} -result 1

test symbols-1.3 {16-QAM at a third of its scale} -body {
    set qam {}
    foreach re {-3 -1 1 3} {
        foreach im {-3 -1 1 3} {
            lappend qam [list $re $im]
        }
    }
    set sent [concat $qam [lreverse $qam]]
    lahmeas::symbol_errors [transform $sent -0.4 0.33 0.3] $sent
} -result 0

test symbols-1.4 {decision against a given constellation} -body {
    # Only two points are sent. The measured second point lies nearer
    # the unsent point -1-j of the full constellation.
    set sent {{1 1} {1 -1} {1 1} {1 -1}}
    set measured {{1 1} {-0.8 -0.9} {1 1} {1 -1}}
    list [lahmeas::symbol_errors $measured $sent] \
        [lahmeas::symbol_errors $measured $sent {{1 1} {-1 1} {-1 -1} {1 -1}}]
} -result {0 1}

test symbols-2.1 {counts differ} -body {
    lahmeas::symbol_errors [lrange $qpsk 1 end] $qpsk
} -returnCodes error -match glob -result {7 measured points against 8 sent}

test symbols-2.2 {garbled point} -body {
    lahmeas::symbol_errors [lreplace $qpsk 3 3 {1 nan}] $qpsk
} -returnCodes error -match glob -result {measured point {1 nan} is not*}

test symbols-2.3 {silent measurement} -body {
    lahmeas::symbol_errors [lrepeat 8 {0 0}] $qpsk
} -returnCodes error -match glob -result {*do not correlate*}

test evm-1.1 {10 % error vector orthogonal to the symbols} -body {
    set measured {}
    set sign 1.0
    foreach point $qpsk {
        lassign $point re im
        lappend measured [list [expr {$re - 0.1 * $sign * $im}] [expr {$im + 0.1 * $sign * $re}]]
        set sign [expr {-$sign}]
    }
    lahmeas::evm_percent [transform $measured 2.0 1.7] $qpsk
} -match within -result {{10.0 1e-9}}

test evm-2.1 {no sent power} -body {
    lahmeas::evm_percent $qpsk [lrepeat 8 {0 0}]
} -returnCodes error -result {the sent points have no power}

# I/Q BALANCE

test balance-1.1 {matched} -body {
    lahmeas::iq_balance_db 0.5 0.5 0.5 0.5
} -result 0.0

test balance-1.2 {Q+ high by 5 %} -body {
    lahmeas::iq_balance_db 1.0 1.0 1.05 1.0
} -match within -result {{0.42379 1e-5}}

test balance-1.3 {worst pair I- against Q+, in both orders} -body {
    list [lahmeas::iq_balance_db 1.0 1.03 0.98 1.01] \
        [lahmeas::iq_balance_db 1.03 1.0 1.01 0.98]
} -match within -result {{0.43222 1e-5} {0.43222 1e-5}}

test balance-1.4 {Q low reads as a positive mismatch} -body {
    list [lahmeas::iq_balance_db 1.0 1.0 0.9 0.99] \
        [lahmeas::iq_balance_db 1.0 1.0 0.99 0.9]
} -match within -result {{0.91515 1e-5} {0.91515 1e-5}}

test balance-2.1 {zero amplitude} -body {
    lahmeas::iq_balance_db 1.0 0.0 1.0 1.0
} -returnCodes error -result {i_minus amplitude is zero}

test balance-2.2 {garbled amplitude} -body {
    lahmeas::iq_balance_db 1.0 1.0 inf 1.0
} -returnCodes error -result {q_plus amplitude is not a number: inf}

# DAC LINEARITY

proc dac_amplitudes {steps {offset 0.2} {lsb 0.0123}} {
    set amplitudes [list $offset]
    set value $offset
    foreach step $steps {
        set value [expr {$value + $step * $lsb}]
        lappend amplitudes $value
    }
    return $amplitudes
}

proc linearity {steps} {
    set result [lahmeas::dac_linearity [dac_amplitudes $steps]]
    return [list [dict get $result lsb] [dict get $result dnl_max_lsb] [dict get $result step_min_lsb]]
}

test dac-1.1 {ideal DAC} -body {
    linearity {1 1 1 1 1 1 1 1 1 1 1 1 1 1 1}
} -match within -result {{0.0123 1e-12} {0.0 1e-9} {1.0 1e-9}}

test dac-1.2 {DNL worst is the short step, in both orders} -body {
    list {*}[linearity {1 1 1 1.3 1 1 1 0.6 1.1 1 1 1 1 1 1}] \
         {*}[linearity {1 1 1 0.6 1 1 1 1.3 1.1 1 1 1 1 1 1}]
} -match within -result {{0.0123 1e-12} {0.4 1e-9} {0.6 1e-9} {0.0123 1e-12} {0.4 1e-9} {0.6 1e-9}}

test dac-1.3 {DNL worst is the long step, in both orders} -body {
    list {*}[linearity {1.45 0.75 0.8 1 1 1 1 1 1 1 1 1 1 1 1}] \
         {*}[linearity {0.8 0.75 1 1 1 1 1 1 1 1 1.45 1 1 1 1}]
} -match within -result {{0.0123 1e-12} {0.45 1e-9} {0.75 1e-9} {0.0123 1e-12} {0.45 1e-9} {0.75 1e-9}}

test dac-1.4 {codes above 11 count for monotonicity only} -body {
    list {*}[linearity {1 1 1 1 1 1 1 1 1 1 1 1 3.0 1 -0.2}] \
         {*}[linearity {1 1 1 1 1 1 1 1 1 1 1 -0.2 3.0 1 1}]
} -match within -result {{0.0123 1e-12} {0.0 1e-9} {-0.2 1e-9} {0.0123 1e-12} {0.0 1e-9} {-0.2 1e-9}}

test dac-1.5 {smallest step in both orders} -body {
    list [lindex [linearity {1 0.5 1 1 1 1 1 1 1 1 1.5 1 1 0.3 1}] 2] \
         [lindex [linearity {1 0.3 1 1 1 1 1 1 1 1 1.7 1 1 0.5 1}] 2]
} -match within -result {{0.3 1e-9} {0.3 1e-9}}

test dac-2.1 {fifteen codes} -body {
    lahmeas::dac_linearity [lrange [dac_amplitudes [lrepeat 15 1]] 1 end]
} -returnCodes error -result {a DAC has 16 codes, got 15 amplitudes}

test dac-2.2 {garbled amplitude} -body {
    lahmeas::dac_linearity [lreplace [dac_amplitudes [lrepeat 15 1]] 5 5 nan]
} -returnCodes error -result {DAC amplitude is not a number: nan}

test dac-2.3 {code 11 below code 0} -body {
    lahmeas::dac_linearity [dac_amplitudes [lrepeat 15 1] 0.2 -0.01]
} -returnCodes error -match glob -result {code 11 is not above code 0*}

# STACK STRESS

# Two FETs in series on a 4-sample record, with a start-up spike at t = 0.
proc stack_record {} {
    dict create \
        time {0 1e-9 2e-9 3e-9} \
        v(top) {4.0 3.0 1.2 2.6} \
        v(mid) {0.5 1.4 0.9 1.0} \
        v(gup) {1.5 2.0 1.5 1.8} \
        v(glow) {1.0 1.0 1.0 1.0}
}
set upper {upper v(top) v(gup) v(mid)}
set lower {lower v(mid) v(glow) 0}

test stress-1.1 {worst Vds and Vgd after the start, upper FET first} -body {
    set r [lahmeas::stack_stress [stack_record] [list $upper $lower] 0.5e-9]
    list [dict get $r vds_max] [dict get $r vds_max_fet] [dict get $r vgd_max] [dict get $r vgd_max_fet]
} -result {1.6 upper 1.0 upper}

test stress-1.2 {same worst with the FETs in the other order} -body {
    set r [lahmeas::stack_stress [stack_record] [list $lower $upper] 0.5e-9]
    list [dict get $r vds_max] [dict get $r vds_max_fet] [dict get $r vgd_max] [dict get $r vgd_max_fet]
} -result {1.6 upper 1.0 upper}

test stress-1.3 {start-up spike counts from time 0} -body {
    set r [lahmeas::stack_stress [stack_record] [list $upper $lower]]
    list [dict get $r vds_max] [dict get $r vgd_max]
} -result {3.5 2.5}

test stress-1.5 {a gate above its drain counts by magnitude} -body {
    set record [dict create time {0 1e-9} v(d) {1.0 1.0} v(g) {2.2 1.5} v(s) {0.5 0.5}]
    dict get [lahmeas::stack_stress $record {{m v(d) v(g) v(s)}}] vgd_max
} -match within -result {{1.2 1e-12}}

test lowest-1.1 {lowest sample after the start, and before it} -body {
    list [lahmeas::lowest_sample [stack_record] v(top) 0.5e-9] \
        [lahmeas::lowest_sample [stack_record] v(mid)]
} -result {2 0}

test lowest-1.2 {lowest sample is the first of equal lows} -body {
    lahmeas::lowest_sample [dict create time {0 1 2} v(a) {1.0 0.5 0.5}] v(a)
} -result 1

test lowest-2.1 {lowest sample with nothing after the start} -body {
    lahmeas::lowest_sample [stack_record] v(top) 1.0
} -returnCodes error -match glob -result {no sample of v(top)*}

test stress-2.1 {missing node} -body {
    lahmeas::stack_stress [stack_record] {{m v(top) v(gate) v(mid)}}
} -returnCodes error -match glob -result {no column v(gate)*}

test stress-2.2 {window after the last sample} -body {
    lahmeas::stack_stress [stack_record] [list $upper] 5e-9
} -returnCodes error -match glob -result {fewer than two samples*}

test stress-2.3 {no FETs} -body {
    lahmeas::stack_stress [stack_record] {}
} -returnCodes error -result {no FETs to judge}

# STRESS AFTER EVENTS

# Samples every 0.5 ns. The upper FET holds 0.5 V but for its peaks at 2 ns (Vds 2.5) and at
# 5 ns (Vds 2.0), so an event at 1.5 ns owns the first peak and one at 4.5 ns the second.
proc event_record {} {
    set times {}
    set top {}
    for {set k 0} {$k <= 12} {incr k} {
        lappend times [expr {$k * 0.5e-9}]
        lappend top [expr {$k == 4 ? 3.0 : ($k == 10 ? 2.5 : 1.0)}]
    }
    dict create time $times v(top) $top \
        v(mid) [lrepeat 13 0.5] v(gup) [lrepeat 13 1.0] v(glow) [lrepeat 13 1.0]
}

test stress-3.1 {a window that ends before the first peak, and one after it} -body {
    set early [lahmeas::stack_stress [event_record] [list $upper $lower] 0 1.9e-9]
    set late [lahmeas::stack_stress [event_record] [list $upper $lower] 2.1e-9 6e-9]
    list [dict get $early vds_max] [dict get $late vds_max] [dict get $late vgd_max]
} -result {0.5 2.0 1.5}

test stress-3.2 {a window with one sample} -body {
    lahmeas::stack_stress [event_record] [list $upper] 1.9e-9 2.1e-9
} -returnCodes error -match glob -result {fewer than two samples from*}

test after-1.1 {each kind keeps its own worst, in either order of the events} -body {
    set a [lahmeas::stress_after [event_record] [list $upper $lower] {{1.5e-9 on} {4.5e-9 off}}]
    set b [lahmeas::stress_after [event_record] [list $upper $lower] {{4.5e-9 off} {1.5e-9 on}}]
    list [dict get $a on vds_max] [dict get $a off vds_max] [dict get $b on vds_max] [dict get $b off vds_max]
} -result {2.5 2.0 2.5 2.0}

test after-1.2 {the first of two events of one kind holds the larger peak} -body {
    set r [lahmeas::stress_after [event_record] [list $upper $lower] {{0.5e-9 on} {3.5e-9 sign} {4.5e-9 on}}]
    list [dict get $r on vds_max] [dict get $r on vds_event] [dict get $r on events] [dict get $r sign vds_max]
} -result {2.5 0 2 0.5}

test after-1.3 {a window ends at the next event, not at the next of its kind} -body {
    set r [lahmeas::stress_after [event_record] [list $upper $lower] {{0.5e-9 on} {1.5e-9 off} {3.5e-9 on}}]
    list [dict get $r on vds_max] [dict get $r on vds_event] [dict get $r off vds_max]
} -result {2.0 1 2.5}

test after-2.1 {no events} -body {
    lahmeas::stress_after [event_record] [list $upper] {}
} -returnCodes error -result {no events to judge}

test after-2.2 {garbled event} -body {
    lahmeas::stress_after [event_record] [list $upper] {{soon on}}
} -returnCodes error -result {event needs a time and a kind: soon on}

# EDGES

test edges-1.1 {a pulse gives one rising and one falling edge at the half level} -body {
    set record [dict create time {0 1e-9 2e-9 3e-9 4e-9} v(b) {0 0 1.8 1.8 0}]
    set found [lahmeas::edges $record v(b)]
    list [lmap edge $found {lindex $edge 1}] [lmap edge $found {expr {round([lindex $edge 0] * 1e12)}}]
} -result {{rising falling} {1500 3500}}

test edges-1.2 {given threshold, crossing interpolated between samples} -body {
    set record [dict create time {0 1e-9 2e-9} v(b) {1.8 0.9 0}]
    set found [lahmeas::edges $record v(b) 0.45]
    list [lmap edge $found {lindex $edge 1}] [lmap edge $found {expr {round([lindex $edge 0] * 1e12)}}]
} -result {falling 1500}

test edges-1.3 {a column that starts high and ends low} -body {
    set record [dict create time {0 1e-9 2e-9 3e-9} v(b) {2.0 0.0 2.0 0.0}]
    lmap edge [lahmeas::edges $record v(b)] {lindex $edge 1}
} -result {falling rising falling}

test edges-2.1 {a column that never moves} -body {
    lahmeas::edges [dict create time {0 1e-9} v(b) {1.8 1.8}] v(b)
} -returnCodes error -result {v(b) never moves, so it has no edges}

test edges-2.2 {missing column} -body {
    lahmeas::edges [dict create time {0 1e-9} v(b) {0 1.8}] v(c)
} -returnCodes error -match glob -result {no column v(c)*}

# PAD CLAMP

# Two pads and two diodes on a 5-sample record. Diode a carries 5 uA of charging current at
# 1 ns, so its 6 uA there is 1 uA of conduction, and conducts 2 uA at 4 ns; diode b conducts
# 3 uA at 2 ns.
proc clamp_record {} {
    dict create \
        time {0 1e-9 2e-9 3e-9 4e-9} \
        v(outp) {3.0 4.6 3.2 1.5 3.0} \
        v(outm) {3.0 1.4 2.8 4.4 3.0} \
        {@d.a[id]} {0 6e-6 0 -1e-6 2e-6} \
        {@d.a[capcur]} {0 5e-6 0 -1e-6 0} \
        {@d.b[id]} {0 -2e-6 3e-6 0 0} \
        {@d.b[capcur]} {0 -2e-6 0 0 0}
}

test clamp-1.1 {pad extremes and conduction without the charging current} -body {
    set r [lahmeas::pad_clamp [clamp_record] {v(outp) v(outm)}]
    list [dict get $r pad_max] [dict get $r pad_max_node] [dict get $r pad_min] \
        [dict get $r pad_min_node] [dict get $r clamp_max_diode]
} -result {4.6 v(outp) 1.4 v(outm) @d.b}

test clamp-1.2 {same worst with the pads in the other order} -body {
    set r [lahmeas::pad_clamp [clamp_record] {v(outm) v(outp)}]
    list [dict get $r pad_max_node] [dict get $r pad_min_node]
} -result {v(outp) v(outm)}

test clamp-1.3 {conduction in amperes} -body {
    dict get [lahmeas::pad_clamp [clamp_record] {v(outp)}] clamp_max
} -match within -result {{3e-6 1e-12}}

test clamp-1.4 {after the start only} -body {
    set r [lahmeas::pad_clamp [clamp_record] {v(outp) v(outm)} 2.5e-9]
    list [dict get $r pad_max] [dict get $r pad_max_node] [dict get $r clamp_max_diode]
} -result {4.4 v(outm) @d.a}

test clamp-1.5 {a diode with the larger total current loses to one with more conduction} -body {
    set record [clamp_record]
    dict set record @d.a\[id\] {0 9e-6 0 0 0}
    dict set record @d.a\[capcur\] {0 8.5e-6 0 0 0}
    dict get [lahmeas::pad_clamp $record {v(outp)}] clamp_max_diode
} -result {@d.b}

test clamp-1.6 {leakage alone reads zero} -body {
    set record [dict create time {0 1e-9} v(outp) {3.0 3.1} {@d.a[id]} {-1e-9 -2e-9} {@d.a[capcur]} {0 0}]
    set r [lahmeas::pad_clamp $record {v(outp)}]
    list [dict get $r clamp_max] [dict get $r clamp_max_diode]
} -result {0.0 none}

test clamp-2.1 {a diode without its charging current fails} -body {
    lahmeas::pad_clamp [dict remove [clamp_record] @d.b\[capcur\]] {v(outp)}
} -returnCodes error -match glob -result {no column @d.b\[capcur\]*}

test clamp-2.2 {no diode currents} -body {
    lahmeas::pad_clamp [dict remove [clamp_record] @d.a\[id\] @d.b\[id\]] {v(outp)}
} -returnCodes error -match glob -result {no clamp diode currents*}

test clamp-2.3 {no pads} -body {
    lahmeas::pad_clamp [clamp_record] {}
} -returnCodes error -result {no pads to judge}

test clamp-2.4 {window after the last sample} -body {
    lahmeas::pad_clamp [clamp_record] {v(outp)} 5e-9
} -returnCodes error -match glob -result {fewer than two samples*}

test clamp-2.5 {a garbled current fails} -body {
    set record [clamp_record]
    dict set record @d.b\[id\] {0 x 3e-6 0 0}
    lahmeas::pad_clamp $record {v(outp)}
} -returnCodes error -match glob -result {*non-numeric*}

cleanupTests
