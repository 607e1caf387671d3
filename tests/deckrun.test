package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. scripts deckrun.tcl]

test value-last {the last printed value of a name is taken} -body {
    ::deckrun::value "search_code = 3\nsearch_code = 15\nother = 2" search_code
} -result 15

test value-missing {a name never printed fails} -body {
    ::deckrun::value "other = 2" search_code
} -returnCodes error -result {no value of search_code}

test value-garbled {a value that is no number fails} -body {
    ::deckrun::value "search_code = failed" search_code
} -returnCodes error -result {search_code is 'failed'}

test kit-cells-comment {a kit cell behind a trailing comment is found, a defined one is not copied} -body {
    set text ".subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y\n.ends\nxgate a b 0 0 v v y sky130_fd_sc_hd__and2_2 \$ light load\nxi a 0 0 v v y sky130_fd_sc_hd__inv_1\n"
    set cells [::deckrun::kit_cells $text]
    list [regexp -all {(?n)^\.subckt} $cells] [string match "*sky130_fd_sc_hd__and2_2 A B*" $cells]
} -result {1 1}

test kit-cells-unknown {a cell the kit lacks fails} -body {
    ::deckrun::kit_cells "x1 a b sky130_fd_sc_hd__nokit_9\n"
} -returnCodes error -result {the kit has no cell sky130_fd_sc_hd__nokit_9}

set headers [file join [file dirname [info script]] cases headers]

test mismatch-sample {a sample header draws mismatch and a nominal one does not} -body {
    list [::deckrun::mismatch_sample [file join $headers sample.spice]] [::deckrun::mismatch_sample [file join $headers nominal.spice]]
} -result {1 0}

test mismatch-unset {a header without the switch fails} -body {
    ::deckrun::mismatch_sample [file join $headers unset.spice]
} -returnCodes error -match glob -result {*sets MC_MM_SWITCH 0 times, not once}

test mismatch-garbled {a switch that is no 0 or 1 fails} -body {
    ::deckrun::mismatch_sample [file join $headers garbled.spice]
} -returnCodes error -match glob -result {*sets MC_MM_SWITCH to '{mm}'}

test mismatch-missing {a missing header fails} -body {
    ::deckrun::mismatch_sample [file join $headers none.spice]
} -returnCodes error -match glob -result {cannot read *}

cleanupTests
