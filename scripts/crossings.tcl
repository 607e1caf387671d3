#!/usr/bin/env tclsh

proc corners_of {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set names {}
    foreach {match name} [regexp -all -inline {\[\[corner\]\]\s*\nname\s*=\s*"([^"]+)"} $text] {
        lappend names $name
    }
    if {[llength $names] == 0} {
        error "$path defines no corner"
    }
    return $names
}

proc main {config folder jobs benches} {
    file mkdir $folder
    # benches in the order given, so the long ones named first start first
    set queue {}
    foreach bench $benches {
        foreach corner [corners_of $config] {
            lappend queue [list $bench $corner]
        }
    }

    # One signoff sim a job in its own folder, at most jobs at once. A job has ended once its status
    # file exists, because a finished background child stays in /proc until Tcl reaps it.
    set running {}
    while {[llength $queue] > 0 || [llength $running] > 0} {
        while {[llength $queue] > 0 && [llength $running] < $jobs} {
            set queue [lassign $queue entry]
            lassign $entry bench corner
            set log [file join $folder $bench.$corner.txt]
            set out [file join $folder sim $bench.$corner]
            file delete $log.status
            exec sh -c "signoff sim $config $bench --corner $corner --samples 0 --out $out > $log 2>&1; echo \$? > $log.status" &
            lappend running $log
        }
        after 2000
        set running [lmap log $running {expr {[file exists $log.status] ? [continue] : $log}}]
    }
}

if {$argc < 4} {
    puts stderr "usage: tclsh scripts/crossings.tcl CONFIG FOLDER JOBS BENCH..."
    exit 2
}
main [lindex $argv 0] [lindex $argv 1] [lindex $argv 2] [lrange $argv 3 end]
