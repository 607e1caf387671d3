#!/usr/bin/env tclsh
# run from the project root by signoff, which sets SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR

source [file join [file dirname [info script]] .. scripts rtmeasure.tcl]
source [file join [file dirname [info script]] .. scripts deckrun.tcl]

proc main {} {
    set supply [::deckrun::environment SIGNOFF_VDD]
    set step [expr {[info exists ::env(HITPHASE_STEP)] ? $::env(HITPHASE_STEP) : "20p"}]
    set nets [::deckrun::line_nets]
    dict with nets {}

    set point [::deckrun::operating_point $supply]
    set code [dict get $point code]
    ::rt::figure search_code $code
    ::rt::figure trim_vctrl_v [dict get $point vctrl]

    # The divider starts with ck_line and ck_ref low, so the reference pre-cell crosses near 3 ns and
    # every 4 ns after. The PFD is enabled 1 ns after its second crossing, so the loop starts without
    # the false compares of a line that starts from rest. Four isolated 1 ns hits follow three compares
    # later, 11 ns apart, so each lands 1 ns further round the reference cycle.
    set dac_lines {}
    for {set bit 0} {$bit < 5} {incr bit} {
        lappend dac_lines "vdac$bit dac$bit 0 [expr {($code >> $bit) & 1 ? $supply : 0}]"
    }
    set codes {}
    for {set index 0} {$index < 64} {incr index} {
        lappend codes code$index
    }
    set enable 8e-9
    set first 20.325e-9
    set starts {}
    for {set index 0} {$index < 4} {incr index} {
        lappend starts [expr {$first + 11e-9 * $index}]
    }
    set stop [expr {[lindex $starts end] + 11e-9}]

    set wires [::deckrun::route_wires [concat $phases $taps]]
    set points {0 0}
    foreach start $starts {
        set rise [expr {$start - 25e-12}]
        lappend points $rise 0 [expr {$rise + 50e-12}] $supply [expr {$rise + 1e-9}] $supply [expr {$rise + 1.05e-9}] 0
    }
    set ring [string map [list @PHASES@ $phases @TAPS@ $taps @HITS@ $hits @DACS@ [join $dac_lines \n] @CODES@ $codes @STEP@ $step @RING@ [::rt::ring_snapshot $supply] @VCTRL@ [dict get $point vctrl] @POINTS@ $points @ENABLE@ $enable @STOP@ $stop @WIRES@ [join $wires \n]] {
vdd vdd 0 {vdd}
ven en 0 {vdd}
vclock clock_source 0 pulse(0 {vdd} 0.3n 50p 50p 0.95n 2n)
rclock clock_source clk_ref 100
vhold hold 0 0
vkick kick 0 0
vhit hit_source 0 pwl(@POINTS@)
rhit hit_source hit 100
@DACS@
xdivider clk_ref en ck_line ck_line_b ck_ref ck_ref_b ck_div vdd 0 rt_ref_divider
xcore ck_line ck_line_b ck_ref ck_ref_b en hold kick dac0 dac1 dac2 dac3 dac4 vctrl vbref @PHASES@ @TAPS@ ref_p ref_n vdd 0 rt_core
vpfd pfd_source 0 pwl(0 0 @ENABLE@ 0 {@ENABLE@+50e-12} {vdd})
rpfd pfd_source enpfd 200
xpfd lt7 lt15 ref_p ref_n vbref enpfd up up_b dn dn_b lead near vdd 0 rt_pfd
xpump up up_b dn dn_b hold vbref en vctrl vdd 0 rt_charge_pump
xslices @PHASES@ hit en @CODES@ @HITS@ vdd 0 rt_slice_array
xlineload @TAPS@ @HITS@ vdd 0 rt_line_load
@WIRES@
.ic v(vctrl)=@VCTRL@ v(ck_line)=0 v(ck_line_b)={vdd} v(ck_ref)=0 v(ck_ref_b)={vdd}
@RING@
.options klu
.tran 0.1n @STOP@ 0 @STEP@


.control
set wr_singlescale
set wr_vecnames
save v(ph0) v(ph8) v(hit) v(vctrl) v(ref_p) v(ref_n)
run
let ringdiff = v(ph0)-v(ph8)
let hit = v(hit)
let control = v(vctrl)
let reference = v(ref_p)-v(ref_n)
wrdata hitphase_waves.txt ringdiff hit control reference
.endc
}]
    ::deckrun::run ring [::deckrun::deck "rimtimer phase lost per hit" $ring {benches/slice_ff_load.inc}]

    set table [::rt::read_table [file join [::deckrun::environment SIGNOFF_DIR] hitphase_waves.txt]]
    set times [::rt::column $table time]
    set difference [::rt::column $table ringdiff]
    set rising [::rt::crossings $times $difference rise]
    set falling [::rt::crossings $times $difference fall]
    set level [expr {$supply / 2.0}]
    foreach crossing [::rt::crossings $times [::rt::column $table reference] rise] {
        if {abs($crossing - $enable) < 0.5e-9} {
            error "the PFD was enabled [expr {($enable - $crossing) * 1e12}] ps from a reference edge"
        }
    }
    set hit_rises [::rt::crossings $times [::rt::column $table hit] rise $level]
    set hit_falls [::rt::crossings $times [::rt::column $table hit] fall $level]
    if {[llength $hit_rises] != [llength $starts] || [llength $hit_falls] != [llength $starts]} {
        error "[llength $hit_rises] hits reached the converter, not [llength $starts]"
    }

    # each hit from the period before and the period after it, rising and falling crossings apart so
    # that a duty error of the ring cannot enter
    set losses {}
    foreach hit_rise $hit_rises hit_fall $hit_falls phase {0 1 2 3} {
        set from_rising [::rt::phase_loss $rising $hit_rise $hit_fall 0.5e-9 2]
        set from_falling [::rt::phase_loss $falling $hit_rise $hit_fall 0.5e-9 2]
        set loss [expr {1e12 * ($from_rising + $from_falling) / 2.0}]
        ::rt::figure hit_phase_loss_phase${phase}_ps $loss
        lappend losses $loss
    }
    ::rt::figure hit_phase_loss_ps [::rt::worst_signed $losses]
}

if {[catch main message]} {
    puts stderr "hitphase: $message"
    exit 1
}
