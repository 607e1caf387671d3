#!/usr/bin/env tclsh
# prints a markdown table of a sign-off run's figures, a row a line and a corner a column

package require csv

proc main {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path r]
    set header [::csv::split [gets $channel]]
    if {$header ne {row where value unit netlist}} {
        close $channel
        error "$path does not start with row,where,value,unit,netlist"
    }
    set rows {}
    set corners {}
    while {[gets $channel line] >= 0} {
        if {[string trim $line] eq ""} continue
        set fields [::csv::split $line]
        if {[llength $fields] != 5} {
            close $channel
            error "line '$line' of $path has [llength $fields] fields"
        }
        lassign $fields row where value unit netlist
        if {$row ni $rows} {
            lappend rows $row
        }
        if {$where ni $corners} {
            lappend corners $where
        }
        dict set cells $row $where [format "%.4g %s (%s)" $value $unit $netlist]
    }
    close $channel
    puts "| row | [join $corners { | }] |"
    puts "|---[string repeat {|---} [llength $corners]]|"
    foreach row $rows {
        set line "| $row"
        foreach corner $corners {
            if {[dict exists $cells $row $corner]} {
                append line " | [dict get $cells $row $corner]"
            } else {
                append line " | "
            }
        }
        puts "$line |"
    }
}

if {$argc != 1} {
    puts stderr "usage: tclsh scripts/results_table.tcl VALUES_CSV"
    exit 2
}
if {[catch {main [lindex $argv 0]} message]} {
    puts stderr "results_table: $message"
    exit 1
}
