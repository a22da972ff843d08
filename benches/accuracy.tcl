# Writes copies of the pa, dac and txrun decks at trtol 7 and a 10 ps maximum step, with a
# configuration that runs them, under build/accuracy/. make accuracy runs them at tt beside
# the configuration's own settings.

set folder build/accuracy
file mkdir $folder
set config "include = \"signoff/lahstack.toml\"\nname = \"lahstack-accuracy\"\n"

foreach {bench post} {
    pa {tclsh benches/stack_stress.tcl 95e-9}
    dac {tclsh benches/dac_post.tcl}
    txrun {tclsh benches/txrun_post.tcl}
} {
    set channel [open benches/$bench.sp]
    set text [read $channel]
    close $channel

    # The deck's own .option line overrides the configuration's, and xtrtol overrides the
    # trtol that ngspice forces on decks with XSPICE devices.
    set count [regsub -line {^(\.tran \S+ \S+ \S+) 40p$} $text {\1 10p} text]
    if {$count != 1} {
        error "benches/$bench.sp: expected one .tran line with a 40p maximum step, found $count"
    }
    set count [regsub -line {^\.control$} $text ".control\nset xtrtol=7" text]
    if {$count != 1} {
        error "benches/$bench.sp: expected one .control line, found $count"
    }
    set title_end [string first \n $text]
    set text "[string range $text 0 $title_end].option trtol=7\n[string range $text $title_end+1 end]"

    set channel [open $folder/$bench.sp w]
    puts -nonewline $channel $text
    close $channel
    append config "\n\[\[bench\]\]\nname = \"${bench}_tight\"\ndeck = \"$folder/$bench.sp\"\npost = \"$post\"\nminutes = 120\n"
}

set channel [open $folder/accuracy.toml w]
puts -nonewline $channel $config
close $channel
