#!/usr/bin/env tclsh
# run from the project root by signoff, which sets SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR

source [file join [file dirname [info script]] .. scripts rtmeasure.tcl]
source [file join [file dirname [info script]] .. scripts deckrun.tcl]

# unrolled, because alter takes a source's name literally; search vectors live in the const plot
# A failed meas keeps the value it had, so each trial starts both crossings at -1 and stops on one left there.
proc search_control {supply} {
    set lines {.control setplot\ const "let code = 0"}
    foreach bit {4 3 2 1 0} {
        lappend lines "setplot const"
        lappend lines "let trial = code + [expr {1 << $bit}]"
        for {set index 0} {$index < 5} {incr index} {
            lappend lines "let volts$index = $supply*(floor(trial/[expr {1 << $index}]) - 2*floor(trial/[expr {2 << $index}]))"
            lappend lines "alter vdac$index dc = \$&volts$index"
        }
        lappend lines "save v(ref_p) v(ref_n) v(lt7) v(lt15)"
        lappend lines "tran 0.1n 40n 0 50p"
        lappend lines "let reference = -1"
        lappend lines "let tap = -1"
        lappend lines "meas tran reference when v(ref_p)=v(ref_n) rise=3 from=24n"
        lappend lines "let window = reference - 2e-9"
        lappend lines "meas tran tap when v(lt7)=v(lt15) rise=1 from=\$&window"
        lappend lines "if reference < 0 or tap < 0"
        lappend lines "echo \"Error: trial \$&trial found no crossing\""
        lappend lines "end"
        lappend lines "let lag = tap - reference"
        lappend lines "echo \"trial \$&trial lag \$&lag\""
        lappend lines "if lag > 0"
        lappend lines "setplot const"
        lappend lines "let code = trial"
        lappend lines "end"
    }
    return [join $lines \n]
}

proc main {} {
    set supply [::deckrun::environment SIGNOFF_VDD]
    set nets [::deckrun::line_nets]
    dict with nets {}

    # VCDL search with hold asserted: each trial bit stays when tap 8 still trails the reference
    set search [string map [list @PHASES@ $phases @TAPS@ $taps @HITS@ $hits @IDLE@ [join $idle_lines \n] @LOADS@ [join $load_lines \n]] {
vdd vdd 0 {vdd}
ven en 0 {vdd}
vclock clock_source 0 pulse(0 {vdd} 0.3n 50p 50p 0.95n 2n)
rclock clock_source clk_ref 100
vhold hold 0 {vdd}
vkick kick 0 0
vdac0 dac0 0 0
vdac1 dac1 0 0
vdac2 dac2 0 0
vdac3 dac3 0 0
vdac4 dac4 0 0
xdivider clk_ref en ck_line ck_line_b ck_ref ck_ref_b ck_div vdd 0 rt_ref_divider
xcore ck_line ck_line_b ck_ref ck_ref_b en hold kick dac0 dac1 dac2 dac3 dac4 vctrl vbref @PHASES@ @TAPS@ ref_p ref_n vdd 0 rt_core
xlineload @TAPS@ @HITS@ vdd 0 rt_line_load
* the slice array is left out, so the line load's hit inputs rest at their idle levels
vidle idle 0 0
vbusy busy 0 {vdd}
@IDLE@
@LOADS@
xloop vctrl 0 sky130_fd_pr__cap_mim_m3_1 w=12.5 l=6
.options klu
@CONTROL@
echo "search_code = $&code"
.endc
}]
    set search [string map [list @CONTROL@ [search_control $supply]] $search]
    set output [::deckrun::run search [::deckrun::deck "rimtimer linearity, line search" $search]]
    set code [expr {int([::deckrun::value $output search_code])}]
    ::rt::figure search_code $code

    # free-running ring with the slice array at that code, hold still asserted
    set dac_lines {}
    for {set bit 0} {$bit < 5} {incr bit} {
        lappend dac_lines "vdac$bit dac$bit 0 [expr {($code >> $bit) & 1 ? $supply : 0}]"
    }
    set codes {}
    for {set index 0} {$index < 64} {incr index} {
        lappend codes code$index
    }
    set differences {}
    set saves {}
    for {set node 0} {$node < 32} {incr node} {
        lappend differences "let d$node = v(xslices.node$node)-v(xslices.node[expr {$node + 32}])"
        lappend saves "v(xslices.node$node) v(xslices.node[expr {$node + 32}])"
    }
    set names {}
    for {set node 0} {$node < 32} {incr node} {
        lappend names d$node
    }
    set ring [string map [list @PHASES@ $phases @TAPS@ $taps @HITS@ $hits @IDLE@ [join $idle_lines \n] @DACS@ [join $dac_lines \n] @CODES@ $codes @DIFFERENCES@ [join $differences \n] @SAVES@ [join $saves " "] @NAMES@ $names] {
vdd vdd 0 {vdd}
ven en 0 {vdd}
vclock clock_source 0 pulse(0 {vdd} 0.3n 50p 50p 0.95n 2n)
rclock clock_source clk_ref 100
vhold hold 0 {vdd}
vkick kick_source 0 pwl(0 0 2n 0 2.1n {vdd} 6n {vdd} 6.1n 0)
rkick kick_source kick 300
vhit hit 0 0
@DACS@
xdivider clk_ref en ck_line ck_line_b ck_ref ck_ref_b ck_div vdd 0 rt_ref_divider
xcore ck_line ck_line_b ck_ref ck_ref_b en hold kick dac0 dac1 dac2 dac3 dac4 vctrl vbref @PHASES@ @TAPS@ ref_p ref_n vdd 0 rt_core
xslices @PHASES@ hit en @CODES@ @HITS@ vdd 0 rt_slice_array
xlineload @TAPS@ @HITS@ vdd 0 rt_line_load
xloop vctrl 0 sky130_fd_pr__cap_mim_m3_1 w=12.5 l=6
.options klu
.tran 0.1n 44n 0 20p
.control
set wr_singlescale
set wr_vecnames
save @SAVES@
run
@DIFFERENCES@
wrdata linearity_nodes.txt @NAMES@
.endc
}]
    ::deckrun::run ring [::deckrun::deck "rimtimer linearity, node crossings" $ring {benches/slice_ff_xspice.inc}]

    set table [::rt::read_table [file join [::deckrun::environment SIGNOFF_DIR] linearity_nodes.txt]]
    set times [::rt::column $table time]
    set rising {}
    set falling {}
    for {set node 0} {$node < 32} {incr node} {
        set values [::rt::column $table d$node]
        lappend rising [::rt::crossings $times $values rise]
        lappend falling [::rt::crossings $times $values fall]
    }
    set reference [lindex $rising 0]
    set late {}
    foreach crossing $reference {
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
        for {set node 0} {$node < 32} {incr node} {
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
