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
    puts "Each bench below was run once at the crossings of process, supply, temperature and passives that the"
    puts "specification's ranges allow, outside the sign-off corners (crossings/rimtimer_crossings.toml). A crossing"
    puts "missing from a bench's table was not run for that bench. The lock bench simulates the whole circuit and"
    puts "the linearity bench the line search and node crossings, both with the drawn core as extracted. The"
    puts "block benches simulate schematics, except the bias bench's line, which is the extracted core. This"
    puts "file is written by scripts/crossings_report.tcl from the output of those runs, and every figure and row"
    puts "verdict they printed is kept, failures too. An exit of 1 marks a run in which a row missed or a figure"
    puts "was not measured."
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
