package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. benches hits.tcl]

# a ring difference whose period is base before the train start and base plus step from it,
# with a hit column that rises at each given time and stays high 4 ns
proc ring_table {base step hits {drift 0.0}} {
    set times {}
    set ring {}
    set hit {}
    set phase 0.0
    set pi [expr {acos(-1.0)}]
    for {set index 0} {$index <= 2050} {incr index} {
        set time [expr {$index * 10e-12}]
        set period [expr {$base + $drift * $time + ($time >= $::hits::train_start ? $step : 0.0)}]
        lappend times $time
        lappend ring [expr {sin($phase)}]
        set level 0.0
        foreach rise $hits {
            if {$time >= $rise && $time < $rise + 4e-9} {
                set level 1.8
            }
        }
        lappend hit $level
        set phase [expr {$phase + 2 * $pi * 10e-12 / $period}]
    }
    return [dict create time $times ringdiff $ring hit $hit]
}

proc period_change {table twin} {
    set ::printed {}
    rename ::rt::figure ::rt::figure_printed
    proc ::rt::figure {name value} {
        dict set ::printed $name $value
    }
    set failed [catch {::hits::period_figures $table $twin 1.8} message]
    rename ::rt::figure {}
    rename ::rt::figure_printed ::rt::figure
    if {$failed} {
        error $message
    }
    return [dict get $::printed hit_train_period_change_pct]
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

set train_hits [list [expr {$::hits::train_start + 10e-12}] [expr {$::hits::train_start + 8.01e-9}]]

test period-faster {a ring 8 ps faster under hits reads -0.2 %} -body {
    near [period_change [ring_table 4e-9 -8e-12 $train_hits] [ring_table 4e-9 0 {}]] -0.2 0.01
} -result 1

test period-slower {a ring 8 ps slower under hits reads +0.2 %} -body {
    near [period_change [ring_table 4e-9 8e-12 $train_hits] [ring_table 4e-9 0 {}]] 0.2 0.01
} -result 1

test period-settling {a drift that both runs share reads as no change} -body {
    near [period_change [ring_table 4e-9 0 $train_hits 1e-3] [ring_table 4e-9 0 {} 1e-3]] 0.0 0.002
} -result 1

test period-twin-hit {a twin that carries hits fails} -body {
    period_change [ring_table 4e-9 0 $train_hits] [ring_table 4e-9 0 $train_hits]
} -returnCodes error -result {2 hits reached the converter in the twin run, not 0}

test period-train-quiet {a train run without hits fails} -body {
    period_change [ring_table 4e-9 0 {}] [ring_table 4e-9 0 {}]
} -returnCodes error -result {0 hits reached the converter in the train run, not 2}

test period-missing {a run without the ring difference fails} -body {
    period_change [dict remove [ring_table 4e-9 0 $train_hits] ringdiff] [ring_table 4e-9 0 {}]
} -returnCodes error -result {no column ringdiff}

test period-short {a run that stops inside the window fails} -body {
    set short [dict create]
    dict for {name values} [ring_table 4e-9 0 {}] {
        dict set short $name [lrange $values 0 1500]
    }
    period_change [ring_table 4e-9 0 $train_hits] $short
} -returnCodes error -match glob -result {fewer than 3 crossings after 9*}

cleanupTests
