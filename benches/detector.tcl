source [file join [file dirname [info script]] .. tcl lahmeas.tcl]
source [file join [file dirname [info script]] .. tcl spicerun.tcl]

# The detector benches drive the drains with the code-12 amplitude of their own corner and
# sample, so this runs the whole transmitter at I+ code 12 first and passes the amplitude on
# as .param a12 in code12.inc, which benches/envdet.sp and benches/decide.sp include.

if {[llength $argv] != 1} {
    error "usage: tclsh benches/detector.tcl envdet|decide"
}
set bench [lindex $argv 0]
foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
    if {![info exists env($name)]} {
        error "$name is not set; run this as a signoff command bench"
    }
}
set root [pwd]
set folder [file normalize $env(SIGNOFF_DIR)]
set deck [file join $root benches $bench.sp]
if {![file readable $deck]} {
    error "no deck $deck"
}

# CODE 12
cd $folder
set includes ".include $env(SIGNOFF_HEADER)\n.include $env(SIGNOFF_NETLIST)\n"
spicerun::run $folder code12 "code12: drain amplitude of the whole transmitter at I+ code 12
$includes.include $root/spice/lah_tx.spice
.include $root/benches/lah_bench.spice

vsup vdds 0 {vdd}
rsup vdds vdd 0.05
vlo vlos 0 {vdd_lo}
rlo vlos vdd_lo 0.05

xtx outp outm loip loim loqp loqm iref
+ dip0 dip1 dip2 dip3 dim0 dim1 dim2 dim3 dqp0 dqp1 dqp2 dqp3 dqm0 dqm1 dqm2 dqm3
+ t0 t1 t2 t3 t4 half sa sb az pin cclk cmp vdd vdd_lo 0 lah_tx
xcodes dip0 dip1 dip2 dip3 dim0 dim1 dim2 dim3 dqp0 dqp1 dqp2 dqp3 dqm0 dqm1 dqm2 dqm3
+ t0 t1 t2 t3 t4 half 0 lah_codes cip=12 ctrim=16
rsa sa 0 100
rsb sb 0 100
raz az 0 100
rpin pin 0 100
rcclk cclk 0 100
ccmp cmp 0 5f

xlo loip loim loqp loqm 0 lah_lo
xiref iref 0 lah_iref
xboard outp outm rf vdd 0 lah_board

.tran 10p 80n 0 40p

.control
save v(outp) v(outm)
run
set wr_singlescale
set wr_vecnames
wrdata code12.txt v(outp) v(outm)
.endc
.end
"

# AMPLITUDE
# a side, from the differential fundamental over the last 30 LO cycles
set data [lahmeas::read_wrdata [file join $folder code12.txt] {time v(outp) v(outm)}]
set difference {}
foreach p [lahmeas::column $data v(outp)] m [lahmeas::column $data v(outm)] {
    lappend difference [expr {($p - $m) / 2.0}]
}
set times [lahmeas::column $data time]
lassign [lahmeas::fundamental $times $difference 915e6 30 [lindex $times end]] a12
if {!($a12 > 0.2 && $a12 < 2.0)} {
    error "code-12 amplitude $a12 V is out of any sane range"
}
puts [format "a12_v = %.5f" $a12]
spicerun::write_file [file join $folder code12.inc] [format ".param a12 = %.6f\n" $a12]

# DETECTOR
spicerun::run $folder $bench [spicerun::deck $deck $includes $root]
