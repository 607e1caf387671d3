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
test operating-values {code, vctrl, lag and slope are read from the printed lines} -body {
    set point [::deckrun::operating_values "search_code = 25\ntrim_vctrl = 0.909461\ntrim_lag = 4E-14\ntrim_slope = -7.18169E-10\n"]
    list [dict get $point code] [dict get $point vctrl] [dict get $point lag] [dict get $point slope]
} -result {25 0.909461 4E-14 -7.18169E-10}

test operating-values-late {a trim that leaves tap 8 late by more than 2 ps fails} -body {
    ::deckrun::operating_values "search_code = 25\ntrim_vctrl = 0.9\ntrim_lag = 2.5e-12\ntrim_slope = -7e-10\n"
} -returnCodes error -match glob -result {the trim left tap 8 2.5* ps from the reference}

test operating-values-early {a trim that leaves tap 8 early by more than 2 ps fails} -body {
    ::deckrun::operating_values "search_code = 25\ntrim_vctrl = 0.9\ntrim_lag = -2.5e-12\ntrim_slope = -7e-10\n"
} -returnCodes error -match glob -result {the trim left tap 8 -2.5* ps from the reference}

test operating-values-code {a search code outside the DAC fails} -body {
    ::deckrun::operating_values "search_code = 32\ntrim_vctrl = 0.9\ntrim_lag = 0\ntrim_slope = -7e-10\n"
} -returnCodes error -result {search code 32 is no DAC code}

test operating-values-missing {a trim that printed no lag fails} -body {
    ::deckrun::operating_values "search_code = 25\ntrim_vctrl = 0.9\ntrim_slope = -7e-10\n"
} -returnCodes error -result {no value of trim_lag}

# the control lines as ngspice reads them: every block closed, and no stop of one trial left for the next transient
proc control_blocks {text} {
    set depth 0
    set stopped 0
    foreach line [split $text \n] {
        set word [lindex [string trim $line] 0]
        if {$word in {if repeat}} {
            incr depth
        } elseif {$word eq "end"} {
            incr depth -1
        } elseif {$word eq "stop"} {
            set stopped 1
        } elseif {$line eq "delete all"} {
            set stopped 0
        } elseif {$word eq "tran" && $stopped} {
            if {$stopped == 2} {
                return "a transient starts with the last stop still set"
            }
            set stopped 2
        }
        if {$depth < 0} {
            return "an end without a block"
        }
    }
    return [list $depth $stopped]
}

test control-blocks {the operating point control closes every block and clears every stop} -body {
    control_blocks [::deckrun::operating_point_control 1.8]
} -result {0 0}

test control-printed {the operating point control prints the trim result} -body {
    set text [::deckrun::operating_point_control 1.8]
    lmap name {search_code trim_vctrl trim_lag trim_slope} {regexp "echo \"$name = " $text}
} -result {1 1 1 1}

test control-early {only search trials stop early, each once} -body {
    set text [::deckrun::operating_point_control 1.8]
    list [regexp -all {if abs\(lag\) < 40e-12} $text] [regexp -all {search trial} $text]
} -result {5 5}

test line-loads {tap 8 and the reference carry the PFD and every tap its route wire} -body {
    set text [::deckrun::line_circuit caps]
    list [regexp -all -line {^xpfd lt7 lt15 ref_p ref_n } $text] [regexp -all -line {^cwirelt\d+ lt\d+ 0 8f$} $text]
} -result {1 16}

test route-wires {every net gets its own 8 fF route wire} -body {
    ::deckrun::route_wires {ph0 lt15}
} -result {{cwireph0 ph0 0 8f} {cwirelt15 lt15 0 8f}}

cleanupTests
