#!/usr/bin/env tclsh
# run from the project root by signoff, which sets SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR

source [file join [file dirname [info script]] .. scripts rtmeasure.tcl]
source [file join [file dirname [info script]] .. scripts deckrun.tcl]

proc main {} {
    set supply [::deckrun::environment SIGNOFF_VDD]
    set step [expr {[info exists ::env(HITTRAIN_STEP)] ? $::env(HITTRAIN_STEP) : "5p"}]
    set nets [::deckrun::line_nets]
    dict with nets {}

    set point [::deckrun::operating_point $supply]
    set code [dict get $point code]
    ::rt::figure search_code $code
    ::rt::figure trim_vctrl_v [dict get $point vctrl]

    # With hold low and no pump, the loop capacitor holds vctrl at the operating point through both
    # windows. The ring starts from a snapshot of its own travelling wave, which saves the kick.
    set dac_lines {}
    for {set bit 0} {$bit < 5} {incr bit} {
        lappend dac_lines "vdac$bit dac$bit 0 [expr {($code >> $bit) & 1 ? $supply : 0}]"
    }
    set codes {}
    for {set index 0} {$index < 64} {incr index} {
        lappend codes code$index
    }
    set wires [::deckrun::route_wires [concat $phases $taps]]

    set train [string map [list @PHASES@ $phases @TAPS@ $taps @HITS@ $hits @DACS@ [join $dac_lines \n] @CODES@ $codes @STEP@ $step @RING@ [::rt::ring_snapshot $supply] @VCTRL@ [dict get $point vctrl] @WIRES@ [join $wires \n]] {
vdd vdd 0 {vdd}
ven en 0 {vdd}
vclock clock_source 0 pulse(0 {vdd} 0.3n 50p 50p 0.95n 2n)
rclock clock_source clk_ref 100
vhold hold 0 0
vkick kick 0 0
vhit hit_source 0 pulse(0 {vdd} 17n 50p 50p 3.95n 8n 2)
rhit hit_source hit 100
@DACS@
xdivider clk_ref en ck_line ck_line_b ck_ref ck_ref_b ck_div vdd 0 rt_ref_divider
xcore ck_line ck_line_b ck_ref ck_ref_b en hold kick dac0 dac1 dac2 dac3 dac4 vctrl vbref @PHASES@ @TAPS@ ref_p ref_n vdd 0 rt_core
xslices @PHASES@ hit en @CODES@ @HITS@ vdd 0 rt_slice_array
xlineload @TAPS@ @HITS@ vdd 0 rt_line_load
xloop vctrl 0 sky130_fd_pr__cap_mim_m3_1 w=12.5 l=6
@WIRES@
@RING@
.ic v(vctrl)=@VCTRL@ v(ck_line)=0 v(ck_line_b)={vdd} v(ck_ref)=0 v(ck_ref_b)={vdd}
.options klu
.tran 0.1n 30n 0 @STEP@


.control
set wr_singlescale
set wr_vecnames
save v(ph0) v(ph8) v(hit) v(xslices.hit0) v(xslices.hitb0) v(xslices.hit7) v(xslices.hitb7) v(lhit0) v(lhitb0)
run
let ringdiff = v(ph0)-v(ph8)
let hit = v(hit)
let hitnear = v(xslices.hit0)
let hitbnear = v(xslices.hitb0)
let hitfar = v(xslices.hit7)
let hitbfar = v(xslices.hitb7)
let hitline = v(lhit0)
let hitbline = v(lhitb0)
wrdata hittrain_waves.txt ringdiff hit hitnear hitbnear hitfar hitbfar hitline hitbline
.endc
}]
    ::deckrun::run train [::deckrun::deck "rimtimer hit train" $train {benches/slice_ff_load.inc}]

    set table [::rt::read_table [file join [::deckrun::environment SIGNOFF_DIR] hittrain_waves.txt]]
    set times [::rt::column $table time]
    set rising [::rt::crossings $times [::rt::column $table ringdiff] rise]
    set falling [::rt::crossings $times [::rt::column $table ringdiff] fall]
    set hit_edges [::rt::crossings $times [::rt::column $table hit] rise [expr {$supply / 2.0}]]
    if {[llength $hit_edges] != 2} {
        error "[llength $hit_edges] hits reached the converter, not 2"
    }

    # Two ring periods once the ring has settled from the snapshot, and two ring periods (one hit
    # period) from the first crossing in the train, each from rising and from falling crossings.
    set quiet [expr {([::rt::mean_period $rising 5e-9 2] + [::rt::mean_period $falling 5e-9 2]) / 2.0}]
    set busy [expr {([::rt::mean_period $rising 17e-9 2] + [::rt::mean_period $falling 17e-9 2]) / 2.0}]
    ::rt::figure hit_train_quiet_period_ns [expr {1e9 * $quiet}]
    ::rt::figure hit_train_busy_period_ns [expr {1e9 * $busy}]
    ::rt::figure hit_train_period_change_pct [::rt::change_pct $quiet $busy]

    # hit against inverted hit at the first and last slice leaves and at a line leaf
    set level [expr {$supply / 2.0}]
    foreach leaf {near far line} {
        set edges {}
        foreach net [list hit$leaf hitb$leaf] {
            set both {}
            foreach edge {rise fall} {
                lappend both {*}[::rt::crossings $times [::rt::column $table $net] $edge $level]
            }
            lappend edges [lsort -real $both]
        }
        ::rt::figure hit_skew_${leaf}_ps [expr {1e12 * [::rt::pair_skew {*}$edges 100e-12]}]
    }
}

if {[catch main message]} {
    puts stderr "hittrain: $message"
    exit 1
}
