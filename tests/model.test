package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl model.tcl]
set cases [file join $here cases]

proc close_to {expected actual} {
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
customMatch close close_to

# DC SWEEPS

test sweep-1 {currents of a sweep in order} -body {
    model::sweep_currents [file join $cases model_sweep.txt] {0 1 2}
} -match close -result {{4e-4 1e-12} {9e-4 1e-12} {1.4e-3 1e-12}}

test sweep-2 {a sweep out of order fails} -body {
    model::sweep_currents [file join $cases model_sweep_order.txt] {0 1 2}
} -returnCodes error -match glob -result {*sweep point is at 2*}

test sweep-3 {a short sweep fails} -body {
    model::sweep_currents [file join $cases model_sweep.txt] {0 1 2 3}
} -returnCodes error -match glob -result {*3 sweep points, expected 4}

test sweep-4 {a nan current fails} -body {
    model::sweep_currents [file join $cases model_sweep_nan.txt] {0 1 2}
} -returnCodes error -match glob -result {*line 3 is not numeric}

test sweep-5 {a missing column fails} -body {
    model::sweep_currents [file join $cases model_sweep_header.txt] {0 1}
} -returnCodes error -match glob -result {*istack*}

test sweep-6 {a missing file fails} -body {
    model::sweep_currents [file join $cases no_such_sweep.txt] {0}
} -returnCodes error -match glob -result {*missing or unreadable}

# TRIM

# stack current of a trim whose Q reference is 70 units plus the code, on an idle
# current that rises from 0.40 to 0.50 mA across the range
proc trim_currents {{swap {}}} {
    set loaded {}
    for {set code 0} {$code < 32} {incr code} {
        set idle [expr {4e-4 + 1e-4 * $code / 31.0}]
        lappend loaded [expr {$idle + 6e-3 * (70.0 + $code) / 86.0}]
    }
    lappend loaded [expr {4e-4 + 1e-4 * 16.5 / 31.0 + 6e-3 * 86.5 / 86.0}]
    if {[llength $swap] == 2} {
        lassign $swap first second
        set value [lindex $loaded $first]
        lset loaded $first [lindex $loaded $second]
        lset loaded $second $value
    }
    return $loaded
}

test trim-1 {gains relative to trim 16 and the half cell} -body {
    set trim [model::trim_table [trim_currents] {4e-4 5e-4}]
    set gains [dict get $trim gains]
    list [lindex $gains 0] [lindex $gains 16] [lindex $gains 31] [dict get $trim half]
} -match close -result [list [list [expr {70.0 / 86.0}] 1e-9] {1.0 1e-12} \
    [list [expr {101.0 / 86.0}] 1e-9] [list [expr {0.5 / 86.0}] 1e-9]]

test trim-2 {a trim that falls from one code to the next fails} -body {
    model::trim_table [trim_currents {7 8}] {4e-4 5e-4}
} -returnCodes error -match glob -result {*does not rise from code 7 to 8}

test trim-3 {a short sweep fails} -body {
    model::trim_table [lrange [trim_currents] 0 31] {4e-4 5e-4}
} -returnCodes error -match glob -result {*33 points*}

test map-1 {RF anchors equal to the DC gains leave the table as it is} -body {
    set trim [model::trim_table [trim_currents] {4e-4 5e-4}]
    set gains [dict get $trim gains]
    set mapped [model::map_trim $trim [lindex $gains 0] [lindex $gains 31]]
    list [lindex [dict get $mapped gains] 5] [dict get $mapped half] [dict get $mapped bend]
} -match close -result [list [list [expr {75.0 / 86.0}] 1e-9] [list [expr {0.5 / 86.0}] 1e-9] {0 1e-9}]

test map-2 {RF gains that go as the DC gains to the power 1.25 are recovered at every code} -body {
    set trim [model::trim_table [trim_currents] {4e-4 5e-4}]
    set gains [dict get $trim gains]
    set mapped [model::map_trim $trim [expr {[lindex $gains 0] ** 1.25}] [expr {[lindex $gains 31] ** 1.25}]]
    list [lindex [dict get $mapped gains] 9] [dict get $mapped scale]
} -match close -result [list [list [expr {(79.0 / 86.0) ** 1.25}] 1e-9] {1.25 1e-9}]

test map-3 {anchors on the wrong side of trim 16 fail} -body {
    set trim [model::trim_table [trim_currents] {4e-4 5e-4}]
    model::map_trim $trim 1.1 0.9
} -returnCodes error -match glob -result {*below and above trim 16*}

# COMPRESSION

test compress-1 {linear well below the knee, 3 dB down at it for p = 1} -body {
    list [model::compress 100.0 1.0 1.0 1e-5] [model::compress 100.0 1.0 1.0 1e-2]
} -match close -result [list {1e-3 1e-9} [list [expr {1.0 / sqrt(2.0)}] 1e-12]]

test fit-1 {a known curve is found again, and its full-code point follows} -body {
    set points {}
    foreach r {2e-3 4e-3 6e-3 8e-3} {
        lappend points [list $r [model::compress 80.0 1.2 1.5 $r]]
    }
    set fit [model::fit_compression $points]
    dict with fit {}
    list $gain $asat $p [model::compress $gain $asat $p 1.1e-2]
} -match close -result [list {80.0 0.05} {1.2 0.002} {1.5 0.01} [list [model::compress 80.0 1.2 1.5 1.1e-2] 1e-5]]

test fit-2 {two points are too few} -body {
    model::fit_compression {{1e-3 0.1} {2e-3 0.2}}
} -returnCodes error -match glob -result {*at least three points*}

test fit-3 {a negative output fails} -body {
    model::fit_compression {{1e-3 0.1} {2e-3 -0.2} {3e-3 0.3}}
} -returnCodes error -match glob -result {*positive drive and output*}

# AM-PM

# points {r phase} of a known AM-PM on a small-signal phase of 2 rad
proc am_pm_points {gain c1 c2 {phase0 2.0}} {
    set points {}
    foreach r {4e-3 8e-3 1.1e-2 1.3e-2} {
        lappend points [list $r [expr {$phase0 + [model::am_pm $gain $c1 $c2 $r]}]]
    }
    return $points
}

test am_pm-1 {linear and quadratic terms in the small-signal output} -body {
    model::am_pm 80.0 0.1 -0.05 1e-2
} -match close -result {{0.048 1e-12}}

test am_pm_fit-1 {a known AM-PM is found again} -body {
    set fit [model::fit_am_pm [am_pm_points 80.0 0.12 -0.09] 80.0]
    dict with fit {}
    list $phase0 $c1 $c2 $rms_deg
} -match close -result {{2.0 1e-9} {0.12 1e-9} {-0.09 1e-9} {0.0 1e-6}}

test am_pm_fit-2 {the opposite AM-PM keeps its signs} -body {
    set fit [model::fit_am_pm [am_pm_points 80.0 -0.12 0.09] 80.0]
    list [dict get $fit c1] [dict get $fit c2]
} -match close -result {{-0.12 1e-9} {0.09 1e-9}}

test am_pm_fit-3 {a point wrapped by a whole turn fits as the others} -body {
    set points [am_pm_points 80.0 0.12 -0.09 3.1]
    lset points 3 1 [expr {[lindex $points 3 1] - 2.0 * acos(-1.0)}]
    set fit [model::fit_am_pm $points 80.0]
    list [dict get $fit c2] [dict get $fit phase0]
} -match close -result {{-0.09 1e-9} {3.1 1e-9}}

test am_pm_fit-4 {the residual is the rms of the points about the fit, in degrees} -body {
    set points [am_pm_points 80.0 0.12 -0.09]
    lset points 0 1 [expr {[lindex $points 0 1] + 0.01}]
    set fit [model::fit_am_pm $points 80.0]
    set sum 0.0
    foreach point $points {
        lassign $point r phase
        set error [expr {$phase - [dict get $fit phase0] - [model::am_pm 80.0 [dict get $fit c1] [dict get $fit c2] $r]}]
        set sum [expr {$sum + $error * $error}]
    }
    set rms [expr {sqrt($sum / 4.0) * 180.0 / acos(-1.0)}]
    list [expr {[dict get $fit rms_deg] - $rms}] [expr {$rms > 0.01}]
} -match close -result {{0.0 1e-9} {1 0}}

test am_pm_fit-5 {three points are too few} -body {
    model::fit_am_pm [lrange [am_pm_points 80.0 0.12 -0.09] 0 2] 80.0
} -returnCodes error -match glob -result {*at least four points*}

test am_pm_fit-6 {a phase that is not a number fails} -body {
    set points [am_pm_points 80.0 0.12 -0.09]
    lset points 2 1 nan
    model::fit_am_pm $points 80.0
} -returnCodes error -match glob -result {*phase is not a number*}

# two steps of v(rf) at 915 MHz: 0.8 V at 0.3 rad to 10 ns, then 1.5 V at 0.5 rad
test load-1 {amplitude and phase of each step} -body {
    set points [model::load_points [file join $cases model_load_steps.txt] 915e6 7 {{1e-9 9.7e-9} {11e-9 19.7e-9}}]
    concat {*}$points
} -match close -result {{0.8 1e-3} {0.3 1e-3} {1.5 2e-3} {0.5 1e-3}}

test load-2 {a garbled sample fails} -body {
    model::load_points [file join $cases model_load_garbled.txt] 915e6 7 {{1e-9 9.7e-9} {11e-9 19.7e-9}}
} -returnCodes error -match glob -result {*line 701 is not numeric}

test load-3 {a file without v(rf) fails} -body {
    model::load_points [file join $cases model_sweep.txt] 915e6 7 {{1e-9 9.7e-9}}
} -returnCodes error -match glob -result {*no column time*}

# ENVELOPE

test envelope-1 {linear below the knee and turned by the AM-PM} -body {
    set fit [dict create gain 10.0 asat 1e30 p 1.0 c1 50.0 c2 0.0]
    model::envelope $fit 1e-3 0.0
} -match close -result [list [list [expr {1e-2 * cos(0.5)}] 1e-12] [list [expr {1e-2 * sin(0.5)}] 1e-12]]

test envelope-2 {compression scales both axes alike} -body {
    set fit [dict create gain 100.0 asat 1.0 p 1.0 c1 0.0 c2 0.0]
    model::envelope $fit 6e-3 8e-3
} -match close -result [list [list [expr {0.6 / sqrt(2.0)}] 1e-12] [list [expr {0.8 / sqrt(2.0)}] 1e-12]]

test code-1 {negative codes take the minus tables, Q the trim gain} -body {
    set tables [dict create ip [lrepeat 16 1.0] im [lrepeat 16 2.0] qp [lrepeat 16 3.0] qm [lrepeat 16 4.0]]
    concat [model::code_current $tables 1.1 5 -5] [model::code_current $tables 1.1 -5 5]
} -match close -result {{1.0 1e-12} {-4.4 1e-12} {-2.0 1e-12} {3.3 1e-12}}

test code-3 {each DAC turns by its own phase about its own axis} -body {
    set tables [dict create ip [lrepeat 16 1.0] im [lrepeat 16 1.0] qp [lrepeat 16 1.0] qm [lrepeat 16 1.0] \
        pip [lrepeat 16 0.1] pqm [lrepeat 16 0.1]]
    concat [model::code_current $tables 2.0 5 0] [model::code_current $tables 2.0 0 -5]
} -match close -result [list [list [expr {cos(0.1)}] 1e-12] [list [expr {sin(0.1)}] 1e-12] \
    [list [expr {2.0 * sin(0.1)}] 1e-12] [list [expr {-2.0 * cos(0.1)}] 1e-12]]

test code-2 {a code of 16 fails} -body {
    model::code_current [dict create ip [lrepeat 16 1.0]] 1.0 16 0
} -returnCodes error -match glob -result {*at most 15*}

# 16-QAM TABLE

proc uniform_tables {} {
    set tables {}
    foreach dac {ip im qp qm} {
        dict set tables $dac [lmap code {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} {expr {$code * 5e-4}}]
    }
    return $tables
}

test code-4 {each axis turns by the cross-axis turn times the other axis's share} -body {
    set tables [dict create ip [lrepeat 16 3.0] im [lrepeat 16 3.0] qp [lrepeat 16 1.0] qm [lrepeat 16 1.0]]
    model::code_current $tables 1.0 5 5 0.2
} -match close -result [list [list [expr {3.0 * cos(0.02) - sin(0.18)}] 1e-12] \
    [list [expr {3.0 * sin(0.02) + cos(0.18)}] 1e-12]]

test code-5 {one axis alone is not turned} -body {
    set tables [dict create ip [lrepeat 16 3.0] im [lrepeat 16 3.0] qp [lrepeat 16 1.0] qm [lrepeat 16 1.0]]
    concat [model::code_current $tables 1.0 -5 0 0.3] [model::code_current $tables 1.0 0 5 0.3]
} -match close -result {{-3.0 1e-12} {0.0 1e-12} {0.0 1e-12} {1.0 1e-12}}

# CROSS-AXIS FIT

proc cross_points {tables fit turn gain rotation} {
    set points {}
    foreach pair {{15 15} {11 11} {15 5} {15 -5} {5 15} {-5 15}} {
        lassign [model::envelope $fit {*}[model::code_current $tables 1.0 {*}$pair $turn]] yi yq
        set re [expr {$gain * ($yi * cos($rotation) - $yq * sin($rotation))}]
        set im [expr {$gain * ($yi * sin($rotation) + $yq * cos($rotation))}]
        lappend points [list {*}$pair $re $im]
    }
    return $points
}

test cross-1 {a known turn is found through a common rotation and gain} -body {
    set tables [uniform_tables]
    set fit [dict create gain 100.0 asat 0.8 p 1.5 c1 0.05 c2 -0.04]
    set found [model::fit_cross $fit $tables 1.0 [cross_points $tables $fit 0.12 2.0 0.7]]
    list [dict get $found cross] [dict get $found rms_pct]
} -match close -result {{0.12 1e-5} {0.0 1e-4}}

test cross-2 {a negative turn keeps its sign} -body {
    set tables [uniform_tables]
    set fit [dict create gain 100.0 asat 0.8 p 1.5 c1 0.0 c2 0.0]
    dict get [model::fit_cross $fit $tables 1.0 [cross_points $tables $fit -0.08 0.5 -1.1]] cross
} -match close -result {{-0.08 1e-5}}

test cross-3 {a point without its measured value fails} -body {
    set tables [uniform_tables]
    set fit [dict create gain 100.0 asat 0.8 p 1.5 c1 0.0 c2 0.0]
    model::fit_cross $fit $tables 1.0 {{15 15 0.1 0.1} {15 5 0.1} {5 15 0.05 0.1}}
} -returnCodes error -match glob -result {*is {i q re im}*}

test cross-4 {a garbled value fails} -body {
    set tables [uniform_tables]
    set fit [dict create gain 100.0 asat 0.8 p 1.5 c1 0.0 c2 0.0]
    model::fit_cross $fit $tables 1.0 {{15 15 0.1 0.1} {15 5 0.1 x} {5 15 0.05 0.1}}
} -returnCodes error -match glob -result {*measured im*}


test search-1 {a linear model with uniform DACs keeps the reset table at code 5 a level} -body {
    set fit [dict create gain 100.0 asat 1e30 p 1.0 c1 0.0 c2 0.0]
    set search [model::search_table $fit [uniform_tables] 1.0 0.25]
    list [expr {[dict get $search table] eq [qam::reset_table]}] [dict get $search evm_pct] \
        [dict get $search pout_dbm]
} -match close -result [list {1 0} {0.0 1e-6} [list [expr {10.0 * log10(0.25 ** 2 * 10.0 / 100.0 / 1e-3)}] 1e-9]]

test search-2 {a Q gain of 0.8 is made up by the Q codes} -body {
    set fit [dict create gain 100.0 asat 1e30 p 1.0 c1 0.0 c2 0.0]
    set search [model::search_table $fit [uniform_tables] 0.8 0.2]
    lindex [dict get $search table] 5
} -result {12 15}

test search-3 {the table lowers the EVM that compression and AM-PM leave in the reset table} -body {
    set fit [dict create gain 100.0 asat 1.0 p 1.0 c1 0.0 c2 0.3]
    set tables [uniform_tables]
    set reset [lahmeas::evm_percent [model::Outputs $fit $tables 1.0 [qam::reset_table]] [qam::points]]
    set search [model::search_table $fit $tables 1.0 0.15]
    list [expr {$reset > 5.0}] [expr {[dict get $search evm_pct] < 0.5 * $reset}]
} -result {1 1}

test table-1 {a table written is read back} -body {
    set path [makeFile [model::format_table [qam::reset_table] tt] qam_table_written.txt]
    set first [lindex [split [viewFile $path] \n] 0]
    list [expr {[qam::read_table $path] eq [qam::reset_table]}] $first \
        [lindex [split [model::format_table [qam::reset_table] ss_cold] \n] 0]
} -result {1 {# 16-QAM predistortion table found by the qam_table bench at corner tt (generated by make qam-table)} {# 16-QAM predistortion table found by the qam_table bench at corner ss_cold}}

# MODEL CARD

test card-1 {every table entry, trim gain and figure is named} -body {
    set tables {}
    foreach dac {ip im qp qm} {
        dict set tables $dac [lrepeat 16 1e-3]
    }
    set trim [dict create gains [lrepeat 32 1.0] half 0.006]
    set card [model::model_card lah_env_fit $tables $trim 90.0 1.5 2.0 0.012]
    list [regexp -all {\maqm15=1\.000000e-03} $card] [regexp -all {\mgt31=1\.0000000} $card] \
        [regexp -all {\mband=0\.012\M} $card] [string match ".model lah_env_fit lah_env *" $card]
} -result {1 1 1 1}

test card-3 {phase tables and AM-PM terms are named, and zero where there are none} -body {
    set tables {}
    foreach dac {ip im qp qm} {
        dict set tables $dac [lrepeat 16 1e-3]
    }
    dict set tables pqm [lrepeat 16 -0.02]
    set card [model::model_card lah_env_fit $tables [dict create gains [lrepeat 32 1.0] half 0.006] \
        90.0 1.5 2.0 0.0 0.08 -0.1]
    list [regexp -all {\mpqm7=-0\.020000\M} $card] [regexp -all {\mpip15=0\.000000\M} $card] \
        [regexp -all {\mpm1=0\.08\M} $card] [regexp -all {\mpm2=-0\.1\M} $card]
} -result {1 1 1 1}

test card-2 {a short table fails} -body {
    set tables {}
    foreach dac {ip im qp qm} {
        dict set tables $dac [lrepeat 16 1e-3]
    }
    dict set tables im [lrepeat 12 1e-3]
    model::model_card lah_env_fit $tables [dict create gains [lrepeat 32 1.0] half 0.006] 90.0 1.5 2.0 0.0
} -returnCodes error -match glob -result {*im code table*}

test dbm-1 {1 V across 50 ohm is 10 dBm} -body {
    model::dbm 1.0
} -match close -result {{10.0 1e-12}}

test dbm-2 {no amplitude fails} -body {
    model::dbm 0.0
} -returnCodes error -match glob -result {*not positive}

# STIMULUS

test stimulus-1 {signed magnitudes become sign and magnitude bits} -body {
    set lines [split [string trim [model::stimulus {{0 0 0 0 0} {1.5e-8 1 0 -12 5}}]] \n]
    regsub -all { +} [lindex $lines 2] " "
} -result {1.5e-8 1s 0s 1s 1s 1s 0s 0s 0s 0s 1s 0s 1s}

test stimulus-2 {times that do not rise fail} -body {
    model::stimulus {{2e-8 1 0 0 0} {1e-8 1 0 0 0}}
} -returnCodes error -match glob -result {*must rise*}

test stimulus-3 {a magnitude of 16 fails} -body {
    model::stimulus {{0 1 0 16 0}}
} -returnCodes error -match glob -result {*at most 15*}

# SAMPLES

test sample-1 {linear between samples, trim bits read at a threshold} -body {
    set data [dict create time {0 1e-9 2e-9} v(env) {0.0 1.0 3.0} \
        v(t4) {0 0 1.8} v(t3) {0 0 0} v(t2) {0 0 1.8} v(t1) {0 0 0} v(t0) {0 0 1.8} v(half) {0 0 1.8}]
    list [expr {abs([model::sample $data v(env) 1.5e-9] - 2.0) < 1e-12}] [model::trim_state $data 2e-9 0.9]
} -result {1 {code 21 half 1}}

test sample-2 {a time outside the run fails} -body {
    model::sample [dict create time {0 1e-9} v(env) {0 1}] v(env) 2e-9
} -returnCodes error -match glob -result {*outside the run*}

# CAL RECORDS

proc read_case {name} {
    set channel [open [file join $::cases $name]]
    set text [read $channel]
    close $channel
    return $text
}

test cal-1 {the figures of one sample} -body {
    set figures [model::cal_figures [read_case model_cal_good.log]]
    list [dict get $figures mismatch_before_db] [dict get $figures mismatch_after_db] \
        [dict get $figures trim_code] [dict get $figures band_db]
} -result {0.2991 0.0740 12 -0.01050}

test cal-2 {a sample without its figure after the calibration fails} -body {
    model::cal_figures [read_case model_cal_missing.log]
} -returnCodes error -match glob -result {*mismatch_after_db*found 0}

test cal-3 {a nan figure fails} -body {
    model::cal_figures [read_case model_cal_nan.log]
} -returnCodes error -match glob -result {*nan*}

cleanupTests
