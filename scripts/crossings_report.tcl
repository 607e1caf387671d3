#!/usr/bin/env tclsh

proc slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc main {folder} {
    set runs [lsort [glob -nocomplain -directory $folder *.txt]]
    if {[llength $runs] == 0} {
        error "no crossing runs in $folder"
    }
    puts "# Crossings"
    puts ""
    puts "Each block's shortest bench and the searching linearity bench were run once by `make crossings` at the"
    puts "crossings of process, supply, temperature and passives that the specification's ranges allow, outside the"
    puts "sign-off corners (crossings/rimtimer_crossings.toml). The block benches simulate schematics, and the"
    puts "linearity bench simulates the drawn core as extracted. This file is written by scripts/crossings_report.tcl"
    puts "from the output of that run, and every figure and row verdict it printed is kept, failures too. An exit of 1"
    puts "marks a run in which a row missed or a figure was not measured."
    set current ""
    foreach path $runs {
        set name [file rootname [file tail $path]]
        set bench [lindex [split $name .] 0]
        set corner [join [lrange [split $name .] 1 end] .]
        if {$bench ne $current} {
            puts ""
            puts "## $bench"
            puts ""
            puts "| corner | exit | figures and rows |"
            puts "|---|---|---|"
            set current $bench
        }
        set status "missing"
        if {[file exists $path.status]} {
            set status [string trim [slurp $path.status]]
        }
        set lines {}
        foreach line [split [slurp $path] \n] {
            if {[regexp "^$bench $corner: (.*)$" $line -> figures]} {
                lappend lines [string map {, ;} $figures]
            } elseif {[regexp {^row (.*)$} $line -> row]} {
                lappend lines "row [string map {| /} $row]"
            }
        }
        if {[llength $lines] == 0} {
            set lines [list "no figure printed: [string map {| /} [string trim [lindex [split [string trim [slurp $path]] \n] end]]]"]
        }
        puts "| $corner | $status | [join $lines {<br>}] |"
    }
}

if {$argc != 1} {
    puts stderr "usage: tclsh scripts/crossings_report.tcl FOLDER"
    exit 2
}
if {[catch {main [lindex $argv 0]} message]} {
    puts stderr "crossings_report: $message"
    exit 1
}
