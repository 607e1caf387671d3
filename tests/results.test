package require tcltest
namespace import ::tcltest::*

set script [file join [file dirname [info script]] .. scripts results_table.tcl]
set cases [file join [file dirname [info script]] cases]

test results-table {a row a line, a corner a column, an empty cell where a row has no corner} -body {
    exec tclsh $script [file join $cases values.csv]
} -result {| row | tt_1v80_27c | ss_1v71_0c |
|---|---|---|
| interval_min | 55.53 ps (schematic) | 54.1 ps (schematic) |
| power | 16.5 mW (schematic) |  |}

test results-garbled {a file with other columns fails} -body {
    exec tclsh $script [file join $cases values_garbled.csv]
} -returnCodes error -match glob -result {*does not start with row,where,value,unit,netlist*}

test results-missing {a missing file fails} -body {
    exec tclsh $script [file join $cases no_such_values.csv]
} -returnCodes error -match glob -result {*cannot read*}

set report [file join [file dirname [info script]] .. scripts crossings_report.tcl]

test crossings-report {figures and rows of a run are kept, and a failed run keeps its message and exit} -body {
    set text [exec tclsh $report [file join $cases crossings]]
    list [regexp {\| ss_1v71_85c \| 0 \| settle_ns=55.1; dac_step_settle_ns=3.2<br>row startup, met} $text] \
        [regexp {\| ff_1v71_85c \| 1 \| the command failed \|} $text]
} -result {1 1}

test crossings-report-empty {a folder without runs fails} -body {
    exec tclsh $report [file join $cases no_such_folder]
} -returnCodes error -match glob -result {*no crossing runs*}

cleanupTests
