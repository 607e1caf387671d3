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
    set queue {}
    foreach corner [corners_of $config] {
        foreach bench $benches {
            lappend queue [list $bench $corner]
        }
    }

    # one signoff sim a job, at most jobs at once
    set running {}
    while {[llength $queue] > 0 || [llength $running] > 0} {
        while {[llength $running] < $jobs && [llength $queue] > 0} {
            lassign [lindex $queue 0] bench corner
            set queue [lrange $queue 1 end]
            set log [file join $folder $bench.$corner.txt]
            set pid [exec sh -c "signoff sim $config $bench --corner $corner --samples 0 > $log 2>&1; echo \$? > $log.status" &]
            lappend running $pid
        }
        after 2000
        set still {}
        foreach pid $running {
            if {[file exists /proc/$pid]} {
                lappend still $pid
            }
        }
        set running $still
    }
}

if {$argc < 4} {
    puts stderr "usage: tclsh scripts/crossings.tcl CONFIG FOLDER JOBS BENCH..."
    exit 2
}
main [lindex $argv 0] [lindex $argv 1] [lindex $argv 2] [lrange $argv 3 end]
