source [file join [file dirname [info script]] .. tcl lahmeas.tcl]
source [file join [file dirname [info script]] .. tcl spicerun.tcl]
source [file join [file dirname [info script]] .. tcl qam.tcl]

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
    if {![info exists env($name)]} {
        error "$name is not set; run this as a signoff command bench"
    }
}
set root [pwd]
set folder [file normalize $env(SIGNOFF_DIR)]
set table_path [file join $root benches qam_table_tt.txt]
set started [clock milliseconds]
set flo 915e6
set cycles 25

# STIMULUS
set table [qam::read_table $table_path]
puts "table: $table_path"
set plan [qam::sequence $table]
spicerun::write_file [file join $folder qamrun.vec] [qam::stimulus [dict get $plan events]]

# RUN
set includes ".include $env(SIGNOFF_HEADER)\n.include $env(SIGNOFF_NETLIST)\n"
spicerun::run $folder qamrun [spicerun::deck [file join $root benches qamrun.sp] $includes $root]

# DEMODULATION
set data [lahmeas::read_wrdata [file join $folder qamrun.txt] {time v(rf)}]
set points [lahmeas::demodulate [lahmeas::column $data time] [lahmeas::column $data v(rf)] \
    $flo $cycles [dict get $plan windows]]
set ideal [qam::points]

# FIGURES
set rows [list "# pass entry i_sent q_sent i_measured q_measured"]
foreach pass {reset table} measured [list [lrange $points 0 15] [lrange $points 16 31]] {
    puts [format "evm_%s_pct = %.3f" $pass [lahmeas::evm_percent $measured $ideal]]
    puts "symbol_errors_$pass = [lahmeas::symbol_errors $measured $ideal]"
    puts [format "pout_%s_dbm = %.4f" $pass [qam::power_dbm $measured]]
    set entry 0
    foreach point [lahmeas::normalise $measured $ideal] sent $ideal {
        lappend rows [format "%-5s %2d %2d %2d %9.5f %9.5f" $pass $entry {*}$sent {*}$point]
        incr entry
    }
}
spicerun::write_file [file join $folder qamrun_points.txt] "[join $rows \n]\n"

puts [format "run_s = %.1f" [expr {([clock milliseconds] - $started) / 1000.0}]]
puts [format "cpu_s = %.1f" [spicerun::child_cpu_seconds]]
