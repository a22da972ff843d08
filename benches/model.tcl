source [file join [file dirname [info script]] .. tcl model.tcl]
source [file join [file dirname [info script]] .. tcl spicerun.tcl]

# The envelope model's benches. Each fits lah_env to transistor runs of its own corner and
# sample, made here through the sign-off header and netlist, and then runs the model.
#   agree      full-code output power of the model against the transistors
#   cal        the wake calibration on the model over one mismatch sample
#   trim_step  the true I/Q ratio swept across one trim step at three places in the range
#   qam        16-QAM after the calibration, on the model
#   qam_table  the 16-QAM predistortion table searched on the model after the calibration

if {[llength $argv] != 1 || [lindex $argv 0] ni {agree cal trim_step qam qam_table}} {
    error "usage: tclsh benches/model.tcl agree|cal|trim_step|qam|qam_table"
}
set mode [lindex $argv 0]
foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD_LO SIGNOFF_CORNER} {
    if {![info exists env($name)]} {
        error "$name is not set; run this as a signoff command bench"
    }
}
set root [pwd]
set folder [file normalize $env(SIGNOFF_DIR)]
set includes ".include $env(SIGNOFF_HEADER)\n.include $env(SIGNOFF_NETLIST)\n"
set vdd_lo $env(SIGNOFF_VDD_LO)
set corner $env(SIGNOFF_CORNER)
set started [clock milliseconds]
set flo 915e6

proc wrapped {angle} {
    set pi [expr {acos(-1.0)}]
    return [expr {$angle - 2.0 * $pi * round($angle / (2.0 * $pi))}]
}

proc transistor_deck {name {changes {}}} {
    global root includes folder
    spicerun::run $folder $name [spicerun::deck [file join $root benches $name.sp] $includes $root $changes]
}

proc model_deck {name {changes {}}} {
    global root folder vdd_lo
    set text [spicerun::deck [file join $root benches $name.sp] ".param vdd_lo=$vdd_lo\n" $root $changes]
    return [spicerun::run $folder $name $text]
}

# DAC CODE TABLES
# RF current of each DAC alone at each code; the keep-alive currents of a sign pair
# cancel in the mixer, so code 0 is 0. Each DAC's phase is taken against its own axis,
# the axes set by I+ at code 12, with Q+ a quarter turn ahead of I+.

proc rf_current {name} {
    global folder flo
    set data [lahmeas::read_wrdata [file join $folder $name.txt] {time idiff}]
    set times [lahmeas::column $data time]
    return [lahmeas::fundamental $times [lahmeas::column $data idiff] $flo 8 [lindex $times end]]
}

proc rf_amplitude {name} {
    return [lindex [rf_current $name] 0]
}

proc rf_tables {codes} {
    set changes {}
    if {$codes ne "all"} {
        set changes [list [list {set codes = ( 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 )} "set codes = ( $codes )"]]
    }
    transistor_deck model_rf $changes
    set tables {}
    set reference [lindex [rf_current model_rf_ip12] 1]
    set pi [expr {acos(-1.0)}]
    foreach dac {ip im qp qm} axis {0 2 1 3} {
        set table {0.0}
        set phases {0.0}
        for {set code 1} {$code < 16} {incr code} {
            if {$codes eq "all" || $code in $codes} {
                lassign [rf_current model_rf_$dac$code] amplitude phase
                lappend table $amplitude
                lappend phases [wrapped [expr {$phase - $reference - $axis * $pi / 2.0}]]
            } else {
                lappend table 0.0
                lappend phases 0.0
            }
        }
        dict set tables $dac $table
        dict set tables p$dac $phases
        puts [format "rf12_%s_ma = %.5f" $dac [expr {[lindex $table 12] * 1e3}]]
    }
    foreach dac {ip qp} {
        foreach code {4 15} {
            if {$codes eq "all"} {
                puts [format "phase_%s%d_deg = %.3f" $dac $code [expr {[lindex [dict get $tables p$dac] $code] * 180.0 / $pi}]]
            }
        }
    }
    set quadrature [expr {[lindex [dict get $tables pqp] 12] - [lindex [dict get $tables pip] 12]}]
    puts [format "quadrature_error_deg = %.3f" [expr {$quadrature * 180.0 / $pi}]]
    if {abs($quadrature) > $pi / 6.0} {
        error "Q+ is not 90 degrees ahead of I+ at code 12 in model_rf"
    }
    foreach trim {0 31} {
        dict set tables trim$trim [rf_amplitude model_rf_trim$trim]
    }
    return $tables
}

# Q TRIM

proc trim_table {rf} {
    global folder
    transistor_deck model_trim
    set codes {}
    for {set code 0} {$code < 32} {incr code} {
        lappend codes $code
    }
    set loaded [model::sweep_currents [file join $folder model_trim.txt] $codes]
    lappend loaded [lindex [model::sweep_currents [file join $folder model_trim_half.txt] {0 1}] 1]
    set idle [model::sweep_currents [file join $folder model_trim_idle.txt] {0 31}]
    set qp [lindex [dict get $rf qp] 12]
    set trim [model::map_trim [model::trim_table $loaded $idle] \
        [expr {[dict get $rf trim0] / $qp}] [expr {[dict get $rf trim31] / $qp}]]
    set gains [dict get $trim gains]
    puts [format "trim_span_db = %.4f" [expr {20.0 * log10([lindex $gains 31] / [lindex $gains 0])}]]
    puts [format "trim_half_step = %.4f" [expr {[dict get $trim half] / ([lindex $gains 17] - [lindex $gains 16])}]]
    return $trim
}

# DETECTOR BAND
# the signed flip of the detector, preamp and comparator in dB of drive, by the bisection
# of make mc with four halvings and a 20 ps step

proc detector_band {} {
    global folder
    transistor_deck mc_detector {
        {{set trials = ( 0 1 2 3 4 5 6 7 8 )} {set trials = ( 0 1 2 3 4 5 )}}
        {{set step = 10p} {set step = 20p}}
    }
    set result [mc::detector_offset [mc::read_steps [file join $folder mc_detector.txt]]]
    set band [dict get $result flip_db]
    puts [format "band_db = %.5f" $band]
    return $band
}

# COMPRESSION
# I+ = Q+ through codes 4, 8, 11 and 13 into the board, then full code, then the mixed
# levels of mixed_codes; the full-code point is not fitted. Each point is {amplitude phase}.

set mixed_codes {{15 5} {15 -5} {5 15} {-5 15}}

proc loaded_points {} {
    global folder flo
    transistor_deck model_load
    set windows {}
    foreach end {30e-9 65e-9 100e-9 135e-9 170e-9 205e-9 240e-9 275e-9 310e-9} {
        lappend windows [list [expr {$end - 10e-9}] [expr {$end - 0.3e-9}]]
    }
    return [model::load_points [file join $folder model_load.txt] $flo 8 $windows]
}

proc drive {tables ip qp} {
    lassign [model::code_current $tables 1.0 $ip $qp] ci cq
    return [expr {hypot($ci, $cq)}]
}

# g, Asat and p from the four reduced codes of model_load
proc compression_fit {tables measured} {
    set points {}
    foreach code {4 8 11 13} point [lrange $measured 0 3] {
        lappend points [list [drive $tables $code $code] [lindex $point 0]]
    }
    set fit [model::fit_compression $points]
    puts [format "gain_ohm = %.3f" [dict get $fit gain]]
    puts [format "asat_v = %.4g" [dict get $fit asat]]
    puts [format "sharpness = %.4f" [dict get $fit p]]
    puts [format "fit_rms_db = %.4f" [dict get $fit rms_db]]
    return $fit
}

# AM-PM
# The output's phase at each code less the phase of x there, with I+ = Q+ at trim 16, where
# the Q gain is 1. Returns the compression fit with c1 and c2 added, and the transistors'
# phase at full code against the small-signal phase (phase_full).

proc input_phase {tables code {cross 0.0}} {
    lassign [model::code_current $tables 1.0 $code $code $cross] ci cq
    return [expr {atan2($cq, $ci)}]
}

proc am_pm_fit {tables measured fit} {
    set cross [expr {[dict exists $fit cross] ? [dict get $fit cross] : 0.0}]
    set points {}
    foreach code {4 8 11 13} point [lrange $measured 0 3] {
        lappend points [list [drive $tables $code $code] [expr {[lindex $point 1] - [input_phase $tables $code $cross]}]]
    }
    set phase_fit [model::fit_am_pm $points [dict get $fit gain]]
    dict set fit c1 [dict get $phase_fit c1]
    dict set fit c2 [dict get $phase_fit c2]
    if {![dict exists $fit cross]} {
        return $fit
    }
    set degree [expr {180.0 / acos(-1.0)}]
    puts [format "pm1_deg_per_v = %.4f" [expr {[dict get $phase_fit c1] * $degree}]]
    puts [format "pm2_deg_per_v2 = %.4f" [expr {[dict get $phase_fit c2] * $degree}]]
    puts [format "phase_fit_rms_deg = %.4f" [dict get $phase_fit rms_deg]]
    foreach code {4 8 11 13 15} point [lrange $measured 0 4] {
        set relative [wrapped [expr {[lindex $point 1] - [input_phase $tables $code $cross] - [dict get $phase_fit phase0]}]]
        puts [format "phase_code%d_deg = %.4f" $code [expr {$relative * $degree}]]
    }
    dict set fit phase_full [wrapped [expr {[lindex $measured 4 1] - [input_phase $tables 15 $cross] - [dict get $phase_fit phase0]}]]
    return $fit
}

# CROSS-AXIS TURN
# Fitted to the mixed levels and the I+ = Q+ points from code 8 to full code, after the
# AM-PM, which a turn common to both axes does not change; the AM-PM is then fitted again
# against the turned input, for its small-signal phase.

proc cross_fit {tables measured fit} {
    global mixed_codes
    set points {}
    foreach pair [concat {{8 8} {11 11} {13 13} {15 15}} $mixed_codes] point [lrange $measured 1 end] {
        lassign $point amplitude phase
        lappend points [list {*}$pair [expr {$amplitude * cos($phase)}] [expr {$amplitude * sin($phase)}]]
    }
    set turn [model::fit_cross [am_pm_fit $tables $measured $fit] $tables 1.0 $points]
    puts [format "cross_deg = %.4f" [expr {[dict get $turn cross] * 180.0 / acos(-1.0)}]]
    puts [format "cross_fit_rms_pct = %.4f" [dict get $turn rms_pct]]
    dict set fit cross [dict get $turn cross]
    return [am_pm_fit $tables $measured $fit]
}

# CALIBRATION ON THE MODEL
# Reset, released through the two synchronizer flops by 45 ns, the four single-axis
# symbols at code 12 before the wake, the wake, the same four
# after done, then any further symbols. Symbols are given mid-cycle and take the next
# rising edge; each is read 1 ns before the next one takes effect.

set symbol_start 95e-9
set symbol_time 40e-9
set wake_time 270e-9
set after_start 1255e-9
set single_axis {{12 0} {-12 0} {0 12} {0 -12}}

proc calibrate {more} {
    global symbol_start symbol_time wake_time after_start single_axis folder vdd_lo
    set events [list {0 0 0 0 0} {12e-9 1 0 0 0}]
    set reads {}
    set time $symbol_start
    foreach symbol $single_axis {
        lappend events [list $time 1 0 {*}$symbol]
        lappend reads [expr {$time + 10e-9 + $symbol_time - 1e-9}]
        set time [expr {$time + $symbol_time}]
    }
    lappend events [list $time 1 0 0 0] [list $wake_time 1 1 0 0] [list [expr {$wake_time + 40e-9}] 1 0 0 0]
    set time $after_start
    foreach symbol [concat $single_axis $more] {
        lappend events [list $time 1 0 {*}$symbol]
        lappend reads [expr {$time + 10e-9 + $symbol_time - 1e-9}]
        set time [expr {$time + $symbol_time}]
    }
    lappend events [list $time 1 0 0 0]
    spicerun::write_file [file join $folder model_cal.vec] [model::stimulus $events]

    # the deck's 2.1 us holds 20 symbols after done, and more run longer
    set changes {}
    if {$time > 2.05e-6} {
        set stop [expr {ceil(($time + 50e-9) / 100e-9) / 10.0}]
        set changes [list [list {tran 0.1n 2.1u 0 0.5n} "tran 0.1n ${stop}u 0 0.5n"]]
    }
    model_deck model_cal $changes

    set data [lahmeas::read_wrdata [file join $folder model_cal.txt] \
        {time v(env) v(yi) v(yq) v(done) v(t4) v(t3) v(t2) v(t1) v(t0) v(half)}]
    set threshold [expr {$vdd_lo / 2.0}]
    set done_read [lindex $reads 4]
    if {[model::sample $data v(done) $done_read] < $threshold} {
        error "the calibration on the model had not ended by [expr {$done_read * 1e9}] ns"
    }
    set outputs {}
    foreach t $reads {
        lappend outputs [list [model::sample $data v(env) $t] [model::sample $data v(yi) $t] [model::sample $data v(yq) $t]]
    }
    set state [model::trim_state $data $done_read $threshold]
    return [dict create outputs $outputs code [dict get $state code] half [dict get $state half]]
}

proc mismatch_db {outputs} {
    return [lahmeas::iq_balance_db {*}[lmap output $outputs {lindex $output 0}]]
}

proc write_card {tables trim gain asat p band {c1 0.0} {c2 0.0} {cross 0.0}} {
    global folder vdd_lo
    set card [model::model_card lah_env_fit $tables $trim $gain $asat $p $band $c1 $c2 $cross]
    spicerun::write_file [file join $folder model_card.inc] \
        "$card+ vth=[expr {$vdd_lo / 2.0}] vhigh=$vdd_lo\n"
}

# The whole model at the corner, its card written; a dict of tables, trim, band and fit
proc fitted_model {} {
    set tables [rf_tables all]
    set trim [trim_table $tables]
    set band [detector_band]
    set measured [loaded_points]
    set fit [cross_fit $tables $measured [compression_fit $tables $measured]]
    dict with fit {}
    write_card $tables $trim $gain $asat $p $band $c1 $c2 $cross
    return [dict create tables $tables trim $trim band $band fit $fit]
}

# SCALE CHOICE
# The highest mean output power among the unit levels whose EVM lies within 0.5 % of the
# lowest EVM of the sweep. Returns that level's search.
proc scale_choice {sweep} {
    set lowest [tcl::mathfunc::min {*}[lmap search $sweep {dict get $search evm_pct}]]
    set chosen {}
    foreach search $sweep {
        if {[dict get $search evm_pct] <= $lowest + 0.5
            && ($chosen eq "" || [dict get $search pout_dbm] > [dict get $chosen pout_dbm])} {
            set chosen $search
        }
    }
    return $chosen
}

# The calibration compares single DACs at code 12, where compression acts alike on the
# two levels, so cal and trim_step run the model linear: 100 ohm, no knee.
set linear {100.0 1e6 1.0}

switch $mode {
    agree {
        set tables [rf_tables all]
        set trim [trim_table $tables]
        set measured [loaded_points]
        set fit [cross_fit $tables $measured [compression_fit $tables $measured]]
        dict with fit {}
        write_card $tables $trim $gain $asat $p 0.0 $c1 $c2 $cross
        set log [model_deck model_full]
        set pout_model [mc::read_echo $log pout_model_dbm]
        set phase_model [wrapped [expr {[mc::read_echo $log phase_model_rad] - [input_phase $tables 15 $cross]}]]
        set pout [model::dbm [lindex $measured 4 0]]
        set degree [expr {180.0 / acos(-1.0)}]
        puts [format "pout_dbm = %.4f" $pout]
        puts [format "dp_db = %.4f" [expr {abs($pout_model - $pout)}]]
        puts [format "phase_full_deg = %.4f" [expr {$phase_full * $degree}]]
        puts [format "phase_full_model_deg = %.4f" [expr {$phase_model * $degree}]]
    }
    cal {
        # the calibration drives codes 0 and 12 alone, so the tables hold those two
        set tables [rf_tables 12]
        set trim [trim_table $tables]
        set band [detector_band]
        write_card $tables $trim {*}$linear $band
        set result [calibrate {}]
        set outputs [dict get $result outputs]
        puts [format "mismatch_before_db = %.4f" [mismatch_db [lrange $outputs 0 3]]]
        puts [format "mismatch_after_db = %.4f" [mismatch_db [lrange $outputs 4 7]]]
        puts [format "trim_code = %d" [dict get $result code]]
        puts [format "half_after_done = %d" [dict get $result half]]
    }
    trim_step {
        # The Q tables are scaled so that I+ and Q+ balance at a chosen point between two
        # trim codes; eight points across one step at each end of the range and in its middle.
        set tables [rf_tables 12]
        set trim [trim_table $tables]
        set band [detector_band]
        set gains [dict get $trim gains]
        set worst_fraction 0.0
        set worst_residual 0.0
        set runs 0
        foreach low {1 15 29} {
            foreach fraction {0.0625 0.1875 0.3125 0.4375 0.5625 0.6875 0.8125 0.9375} {
                set balance [expr {[lindex $gains $low] + $fraction * ([lindex $gains $low+1] - [lindex $gains $low])}]
                set scale [expr {[lindex [dict get $tables ip] 12] / ($balance * [lindex [dict get $tables qp] 12])}]
                set scaled $tables
                foreach dac {qp qm} {
                    dict set scaled $dac [lmap entry [dict get $tables $dac] {expr {$entry * $scale}}]
                }
                write_card $scaled $trim {*}$linear $band
                set result [calibrate {}]
                set outputs [dict get $result outputs]
                set code [dict get $result code]
                set residual [expr {20.0 * log10([lindex $outputs 4 0] / [lindex $outputs 6 0])}]
                set step_code [expr {min($code, 30)}]
                set step [expr {20.0 * log10([lindex $gains $step_code+1] / [lindex $gains $step_code])}]
                set allowed [expr {0.5 * $step + abs($band)}]
                puts [format "point between %d and %d at %.4f: trim %d, residual %.4f dB, allowed %.4f dB" \
                    $low [expr {$low + 1}] $fraction $code $residual $allowed]
                set worst_fraction [expr {max($worst_fraction, abs($residual) / $allowed)}]
                set worst_residual [expr {max($worst_residual, abs($residual))}]
                incr runs
            }
        }
        puts [format "points = %d" $runs]
        puts [format "worst_residual_db = %.4f" $worst_residual]
        puts [format "worst_fraction = %.4f" $worst_fraction]
    }
    qam {
        set model [fitted_model]
        dict with model {}
        dict with fit {}

        # 16-QAM at levels 1 and 3, as codes 5 and 15
        set symbols {}
        set sent {}
        foreach i {-3 -1 1 3} {
            foreach q {-3 -1 1 3} {
                lappend symbols [list [expr {5 * $i}] [expr {5 * $q}]]
                lappend sent [list $i $q]
            }
        }
        set result [calibrate $symbols]
        set constellation [lmap output [lrange [dict get $result outputs] 8 end] {lrange $output 1 2}]
        puts [format "trim_code = %d" [dict get $result code]]
        puts [format "evm_pct = %.3f" [lahmeas::evm_percent $constellation $sent]]
    }
    qam_table {
        set model [fitted_model]
        dict with model {}
        dict with fit {}

        # trim reached by the calibration
        set result [calibrate {}]
        set code [dict get $result code]
        set half [dict get $result half]
        set gq [model::trim_gain $trim $code $half]
        puts [format "trim_code = %d" $code]
        puts [format "half_after_done = %d" $half]

        # SCALE
        # The unit level is swept against the largest that the corner points can reach, the
        # output at I = Q = 15 over 3 sqrt(2). The quantisation floor is the same search on the
        # amplitude tables alone with the stack linear.
        set linear_fit [dict create gain $gain asat 1e30 p 1.0 c1 0.0 c2 0.0]
        set amplitude_tables [dict filter $tables key ip im qp qm]
        set sweeps {}
        foreach name {model linear} model [list $fit $linear_fit] model_tables [list $tables $amplitude_tables] {
            lassign [model::envelope $model {*}[model::code_current $model_tables $gq 15 15]] yi yq
            set reach [expr {hypot($yi, $yq) / (3.0 * sqrt(2.0))}]
            set sweep {}
            set previous {}
            for {set step 0} {$step <= 120} {incr step} {
                set fraction [expr {0.60 + 0.005 * $step}]
                set search [model::search_table $model $model_tables $gq [expr {$fraction * $reach}]]
                dict set search fraction $fraction
                lappend sweep $search
                if {[dict get $search table] ne $previous} {
                    puts [format "%s scale %.3f: unit level %.4f V, evm %.3f %%, pout %.3f dBm" $name $fraction \
                        [expr {$fraction * $reach}] [dict get $search evm_pct] [dict get $search pout_dbm]]
                }
                set previous [dict get $search table]
            }
            dict set sweeps $name [scale_choice $sweep]
        }
        set chosen [dict get $sweeps model]
        set table [dict get $chosen table]
        set floor [dict get $sweeps linear]
        puts [format "scale = %.3f" [dict get $chosen fraction]]
        puts [format "evm_search_pct = %.3f" [dict get $chosen evm_pct]]
        puts [format "pout_search_dbm = %.3f" [dict get $chosen pout_dbm]]
        puts [format "scale_quantisation = %.3f" [dict get $floor fraction]]
        puts [format "evm_quantisation_pct = %.3f" [dict get $floor evm_pct]]
        puts [format "pout_quantisation_dbm = %.3f" [dict get $floor pout_dbm]]

        set text [model::format_table $table $corner]
        spicerun::write_file [file join $folder qam_table.txt] $text
        puts -nonewline $text

        # PASSES ON THE MODEL
        # the uncorrected table, the table found and the tt table, one after the other
        set passes [list reset [qam::reset_table] table $table]
        set tt_path [file join $root benches qam_table_tt.txt]
        if {[file exists $tt_path]} {
            lappend passes tt_table [qam::read_table $tt_path]
        } else {
            puts "$tt_path is not there yet, so the tt table is not run"
        }
        set symbols {}
        dict for {name codes} $passes {
            lappend symbols {*}$codes
        }
        set result [calibrate $symbols]
        if {[dict get $result code] != $code || [dict get $result half] != $half} {
            error "the second calibration reached trim [dict get $result code] and half [dict get $result half], the first $code and $half"
        }
        set sent [qam::points]
        set outputs [lrange [dict get $result outputs] 8 end]
        set index 0
        dict for {name codes} $passes {
            set constellation [lmap output [lrange $outputs $index [expr {$index + 15}]] {lrange $output 1 2}]
            incr index 16
            puts [format "evm_%s_pct = %.3f" $name [lahmeas::evm_percent $constellation $sent]]
            puts [format "symbol_errors_%s = %d" $name [lahmeas::symbol_errors $constellation $sent]]
            puts [format "pout_%s_dbm = %.3f" $name [qam::power_dbm $constellation]]
        }
    }
}
puts [format "run_s = %.1f" [expr {([clock milliseconds] - $started) / 1000.0}]]
puts [format "cpu_s = %.1f" [spicerun::child_cpu_seconds]]
