#!/usr/bin/env tclsh
# run from the project root by signoff, which sets SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR

source [file join [file dirname [info script]] .. scripts rtmeasure.tcl]
source [file join [file dirname [info script]] .. scripts deckrun.tcl]

# The ring carries a second rt_line_load, which is the slice array's interpolator and latch inputs
# without the flip-flops and hit tree, so every node crossing is read at the trimmed control voltage.
proc main {} {
    set supply [::deckrun::environment SIGNOFF_VDD]
    set pairs [lmap node [::deckrun::range 32] {
        string cat "v(xringload.node$node) v(xringload.node[expr {$node + 32}])"
    }]
    set differences [lmap node [::deckrun::range 32] {
        string cat "let d$node = v(xringload.node$node) - v(xringload.node[expr {$node + 32}])"
    }]
    set names [join [lmap node [::deckrun::range 32] {string cat d $node}]]

    set control [join [list \
        [::deckrun::operating_point_control $supply] \
        "alter @vkick\[pulse\] = \[ 0 $supply 2n 100p 100p 4n 1u \]" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "save [join $pairs]" \
        "tran 0.1n 44n 0 20p" \
        {*}$differences \
        "wrdata linearity_nodes.txt $names"] \n]
    set body "[::deckrun::line_circuit lineload]\n.options klu\n.control\n$control\n.endc\n"
    set output [::deckrun::run linearity [::deckrun::deck "rimtimer linearity, node crossings at the trimmed line" $body]]
    set point [::deckrun::operating_values $output]
    ::rt::figure search_code [dict get $point code]
    ::rt::figure trim_vctrl_v [dict get $point vctrl]

    set table [::rt::read_table [file join [::deckrun::environment SIGNOFF_DIR] linearity_nodes.txt]]
    set times [::rt::column $table time]
    set rising {}
    set falling {}
    foreach node [::deckrun::range 32] {
        set values [::rt::column $table d$node]
        lappend rising [::rt::crossings $times $values rise]
        lappend falling [::rt::crossings $times $values fall]
    }
    set late {}
    foreach crossing [lindex $rising 0] {
        if {$crossing > 30e-9} {
            lappend late $crossing
        }
    }
    if {[llength $late] < 2} {
        error "the ring gave too few crossings after 30 ns"
    }
    set start [lindex $late 0]
    set period [expr {[lindex $late 1] - [lindex $late 0]}]
    set node_times {}
    foreach kind {rising falling} {
        foreach node [::deckrun::range 32] {
            set found ""
            foreach crossing [lindex [set $kind] $node] {
                if {$crossing >= $start - 0.02e-9} {
                    set found $crossing
                    break
                }
            }
            if {$found eq ""} {
                error "node [expr {$node + ($kind eq "falling" ? 32 : 0)}] has no crossing after $start"
            }
            lappend node_times $found
        }
    }
    set intervals [::rt::intervals $node_times $period]
    ::rt::figure ring_period_ns [expr {1e9 * $period}]
    ::rt::figure interval_min_ps [expr {1e12 * [::rt::minimum $intervals]}]
    ::rt::figure interval_max_ps [expr {1e12 * [::rt::maximum $intervals]}]
}

if {[catch main message]} {
    puts stderr "linearity: $message"
    exit 1
}
