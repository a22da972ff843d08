package require Tcl 8.6

namespace eval spicerun {}

proc spicerun::write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc spicerun::read_file {path} {
    if {![file readable $path]} {
        error "$path is missing or unreadable"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# A deck of benches/ for a command bench: the sign-off header and netlist go in
# after the title line, and $ROOT becomes the project's root. Each {from to} of
# changes replaces one line, which must be there.
proc spicerun::deck {path includes root {changes {}}} {
    set text [read_file $path]
    foreach change $changes {
        lassign $change from to
        set lines [split $text \n]
        set index [lsearch -exact $lines $from]
        if {$index < 0} {
            error "$path has no line \"$from\" to change"
        }
        set text [join [lreplace $lines $index $index $to] \n]
    }
    set title_end [string first \n $text]
    if {$title_end < 0} {
        error "$path has no title line"
    }
    set text "[string range $text 0 $title_end]$includes[string range $text $title_end+1 end]"
    return [string map [list {$ROOT} $root] $text]
}

# Runs one deck in the folder and echoes its log, so that signoff reads its
# figures and errors. A non-zero exit of ngspice fails the bench.
proc spicerun::run {folder name text} {
    write_file [file join $folder $name.sp] $text
    set here [pwd]
    cd $folder
    set status [catch {exec -ignorestderr ngspice -b $name.sp > $name.log 2>@1} message]
    cd $here
    set log [read_file [file join $folder $name.log]]
    puts $log
    if {$status} {
        error "ngspice failed on $name.sp: $message"
    }
    return $log
}

# CPU seconds of the finished child processes (ngspice runs) of this process, from Linux's
# /proc, because a wall clock counts the other runs that share the cores.
proc spicerun::child_cpu_seconds {{path ""}} {
    if {$path eq ""} {
        set path /proc/[pid]/stat
    }
    set text [read_file $path]
    set close [string last ")" $text]
    if {$close < 0} {
        error "$path is not a process status line"
    }
    set fields [split [string trim [string range $text $close+1 end]]]
    set child_user [lindex $fields 13]
    set child_system [lindex $fields 14]
    if {![string is integer -strict $child_user] || ![string is integer -strict $child_system]} {
        error "$path has no child CPU times"
    }
    return [expr {($child_user + $child_system) / 100.0}]
}
