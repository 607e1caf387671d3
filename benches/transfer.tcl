#!/usr/bin/env tclsh
# run from the project root by signoff, which sets SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR

source [file join [file dirname [info script]] .. scripts rtmeasure.tcl]
source [file join [file dirname [info script]] .. scripts deckrun.tcl]

# the whole converter at the operating point: logic outputs held, loop closed, vctrl and the divider
# set for the operating point, so the run starts locked, and the ring started either by the kick or
# from a snapshot of its travelling wave
proc locked_circuit {supply point hit_source start} {
    set lines [list \
        "vdd vdd 0 {vdd}" \
        "ven en_source 0 {vdd}" \
        "ren en_source en 500" \
        "vclock clock_source 0 pulse(0 {vdd} 0.3n 50p 50p 0.95n 2n)" \
        "rclock clock_source clk_ref 100" \
        "vhit hit_source 0 $hit_source" \
        "rhit hit_source hit 100" \
        "vhold hold_source 0 0" \
        "rhold hold_source hold 300" \
        "vkick kick_source 0 [expr {$start eq "kick" ? "pwl(0 0 1n 0 1.1n {vdd} 5n {vdd} 5.1n 0)" : 0}]" \
        "rkick kick_source kick 300"]
    set code [dict get $point code]
    for {set bit 0} {$bit < 5} {incr bit} {
        lappend lines "vdac$bit dac${bit}_source 0 [expr {($code >> $bit) & 1 ? $supply : 0}]" \
            "rdac$bit dac${bit}_source dac$bit 300"
    }
    set codes [join [lmap index [::deckrun::range 64] {string cat code $index}]]
    lappend lines \
        "xdut en clk_ref hit dac0 dac1 dac2 dac3 dac4 hold kick ck_div lead near $codes vdd 0 rt_analog" \
        ".ic v(xdut.vctrl)=[dict get $point vctrl] v(xdut.ck_line)=0 v(xdut.ck_line_b)={vdd} v(xdut.ck_ref)=0 v(xdut.ck_ref_b)={vdd}" \
        ".options klu"
    if {$start eq "snapshot"} {
        lappend lines [string map {v(ph v(xdut.ph} [::rt::ring_snapshot $supply]]
    }
    return [join $lines \n]
}

proc main {} {
    set supply [::deckrun::environment SIGNOFF_VDD]
    set folder [::deckrun::environment SIGNOFF_DIR]
    set point [::deckrun::operating_point $supply]
    ::rt::figure search_code [dict get $point code]
    ::rt::figure trim_vctrl_v [dict get $point vctrl]
    set vectors [join [lmap index [::deckrun::range 64] {string cat v(code $index )}]]

    # 100 hits spaced 0.51 ring periods, measured over two periods once the ring has left its snapshot,
    # with the slice flip-flops in XSPICE
    set control [string map [list @VDD@ $supply @VECTORS@ $vectors] {
.control
set xtrtol=7
set wr_singlescale
set wr_vecnames
save v(hit) v(xdut.ph0) v(xdut.ph8) v(xdut.vctrl) @VECTORS@
stop when time = 19n
tran 0.1n 250n 0 50p
meas tran ring_first when v(xdut.ph0)=v(xdut.ph8) rise=1 from=6n
meas tran ring_last when v(xdut.ph0)=v(xdut.ph8) rise=3 from=6n
let period = (ring_last - ring_first)/2
let spacing = 0.51*period
let stop_time = 20e-9 + 100*spacing + 3e-9
echo "transfer_ring_period = $&period"
echo "transfer_spacing = $&spacing"
delete all
alter @vhit[pulse] = [ 0 @VDD@ 20n 50p 50p 1n $&spacing 100 ]
stop when time = $&stop_time
resume
let ringdiff = v(xdut.ph0) - v(xdut.ph8)
let hit = v(hit)
let control = v(xdut.vctrl)
wrdata transfer_waves.txt ringdiff hit control
linearize @VECTORS@
wrdata transfer_codes.txt @VECTORS@
.endc
}]
    set body "[locked_circuit $supply $point {pulse(0 0 1u 50p 50p 1n 4n 1)} snapshot]\n$control"
    set output [::deckrun::run codes [::deckrun::deck "rimtimer transfer curve" $body {benches/slice_ff_xspice.inc}]]
    set period [::deckrun::value $output transfer_ring_period]
    ::rt::figure ring_period_ns [expr {1e9 * $period}]
    ::rt::figure hit_spacing_ns [expr {1e9 * [::deckrun::value $output transfer_spacing]}]

    set waves [::rt::read_table [file join $folder transfer_waves.txt]]
    set times [::rt::column $waves time]
    set hit_edges [::rt::crossings $times [::rt::column $waves hit] rise [expr {$supply / 2.0}]]
    if {[llength $hit_edges] != 100} {
        error "[llength $hit_edges] hits reached the converter, not 100"
    }
    set ring [::rt::crossings $times [::rt::column $waves ringdiff] rise]
    set words [::rt::words_after [::rt::read_table [file join $folder transfer_codes.txt]] $hit_edges 2.8e-9 $supply]
    set codes_read [::rt::codes_of $words]
    set ring_phases [::rt::ring_phase $hit_edges $ring]
    lassign [::rt::code_errors $codes_read $ring_phases] offset errors
    set stimulated [::rt::codes_stimulated $ring_phases $offset]
    ::rt::figure codes_stimulated [llength $stimulated]
    ::rt::figure missing_codes [llength [::rt::missing_codes $codes_read]]
    ::rt::figure bubbles [::rt::bubbles_of $words]
    ::rt::figure transfer_code_error_lsb [::rt::worst $errors]
    puts "missing: [::rt::missing_codes $codes_read]"
    puts "not stimulated: [::rt::missing_codes $stimulated]"

    # supply power over one period of 125 MHz hits (two ring periods), with the slice flip-flops as
    # kit transistors
    set control {
.control
save i(vdd)
tran 0.1n 16n 0 50p
meas tran supply_current avg i(vdd) from=8n to=16n
echo "transfer_supply = $&supply_current"
.endc
}
    set body "[locked_circuit $supply $point {pulse(0 {vdd} 8n 50p 50p 4n 8n)} snapshot]\n$control"
    set output [::deckrun::run power [::deckrun::deck "rimtimer supply power" $body {benches/slice_ff_kit.inc}]]
    ::rt::figure power_mw [expr {-1e3 * [::deckrun::value $output transfer_supply] * $supply}]
}

if {[catch main message]} {
    puts stderr "transfer: $message"
    exit 1
}
