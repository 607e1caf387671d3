#!/usr/bin/env tclsh
# run from the project root by signoff, which sets SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR

source [file join [file dirname [info script]] .. scripts rtmeasure.tcl]
source [file join [file dirname [info script]] .. scripts deckrun.tcl]

proc names {prefix count} {
    set result {}
    for {set index 0} {$index < $count} {incr index} {
        lappend result $prefix$index
    }
    return $result
}

proc main {} {
    set supply [::deckrun::environment SIGNOFF_VDD]
    set folder [::deckrun::environment SIGNOFF_DIR]
    set codes [names code 64]
    set vectors [lmap name $codes {string cat v( $name )}]

    # From power-down until lock asserts, then 8 quiet compares and 16 hits that step 250 ps
    # against the ring. The hits are placed once lock is seen, because the lock time is the result.
    # The step cap is 20 ps: at 50 ps the reference converter's delay read 18 ps longer and the loop
    # held a 30 ps phase error at tt for 45 compares in a periodic steady state (see the design failures).
    set body [string map [list @CODES@ $codes @VECTORS@ $vectors @HALF@ [expr {$supply / 2.0}] @VDD@ $supply] {
vdd vdd 0 {vdd}
ven en_source 0 pwl(0 0 10n 0 10.1n {vdd})
ren en_source en 500
vclock clock_source 0 pulse(0 {vdd} 0.3n 50p 50p 0.95n 2n)
rclock clock_source clk_ref 100
vhit hit_source 0 pulse(0 0 1u 50p 50p 1.5n 4.25n 16)
rhit hit_source hit 100
xdut en clk_ref hit dac0 dac1 dac2 dac3 dac4 hold kick ck_div lead near @CODES@ vdd 0 rt_analog
xlogic en ck_div lead near dac0 dac1 dac2 dac3 dac4 hold kick lock vdd 0 rt_startup_cosim
.model level_input adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=20p fall_delay=20p)
.model level_output dac_bridge(out_low=0 out_high={vdd} t_rise=80p t_fall=80p input_load=2f)
.model startup_logic d_cosim(simulation="ivlng" sim_args=["$ROOT/build/rtl/rt_startup.vvp"])
.options klu
.control
set xtrtol=7
set wr_singlescale
set wr_vecnames
save v(en) v(lock) v(hit) v(xdut.ck_line) v(xdut.ck_ref) v(xdut.ref_p) v(xdut.ref_n) v(xdut.lt7) v(xdut.lt15) v(xdut.ph0) v(xdut.ph8) v(xdut.vctrl) v(dac0) v(dac1) v(dac2) v(dac3) v(dac4) @VECTORS@
stop when v(lock) > @HALF@
tran 0.1n 700n 0 20p
let lock_seen = time[length(time) - 1]
echo "lock_seen = $&lock_seen"
let hits_start = lock_seen + 36e-9
let stop_time = hits_start + 16*4.25e-9 + 5e-9
delete all
alter @vhit[pulse] = [ 0 @VDD@ $&hits_start 50p 50p 1.5n 4.25n 16 ]
stop when time = $&stop_time
resume
let en = v(en)
let lock = v(lock)
let hit = v(hit)
let ck_line = v(xdut.ck_line)
let ck_ref = v(xdut.ck_ref)
let refdiff = v(xdut.ref_p) - v(xdut.ref_n)
let tapdiff = v(xdut.lt7) - v(xdut.lt15)
let ringdiff = v(xdut.ph0) - v(xdut.ph8)
let vctrl = v(xdut.vctrl)
let dac0 = v(dac0)
let dac1 = v(dac1)
let dac2 = v(dac2)
let dac3 = v(dac3)
let dac4 = v(dac4)
wrdata lock_waves.txt en lock hit ck_line ck_ref refdiff tapdiff ringdiff vctrl dac0 dac1 dac2 dac3 dac4
linearize @VECTORS@
wrdata lock_codes.txt @VECTORS@
.endc
}]
    ::deckrun::run lock [::deckrun::deck "rimtimer lock from power-down, quiet compares and hits" $body \
        {benches/slice_ff_xspice.inc benches/startup_logic.inc}]

    set waves [::rt::read_table [file join $folder lock_waves.txt]]
    set times [::rt::column $waves time]
    set half [expr {$supply / 2.0}]

    # divider
    lassign [::rt::divider [::rt::crossings $times [::rt::column $waves ck_line] rise $half] \
        [::rt::crossings $times [::rt::column $waves ck_ref] rise $half]] frequency delay
    ::rt::figure divider_freq_mhz [expr {1e-6 * $frequency}]
    ::rt::figure ck_ref_delay_ns [expr {1e9 * $delay}]

    # lock time from en, and the code and vctrl that the search left
    set en_edge [lindex [::rt::crossings $times [::rt::column $waves en] rise $half] 0]
    if {$en_edge eq ""} {
        error "en never rose"
    }
    set lock_edge [lindex [::rt::crossings $times [::rt::column $waves lock] rise $half] 0]
    set end [lindex $times end]

    # A run that never locks ends at 700 ns without hits. lock_time_ns then stays unprinted, so its
    # row fails as not measured, and the loop is read over the last 8 compares and 64 ns of the run.
    if {$lock_edge ne ""} {
        ::rt::figure lock_time_ns [expr {1e9 * ($lock_edge - $en_edge)}]
        set quiet_start $lock_edge
    } else {
        puts stderr "lock: lock never asserted"
        set quiet_start [expr {$end - 34e-9}]
    }
    set row [lsearch -sorted -real -bisect $times $quiet_start]
    set code 0
    for {set bit 0} {$bit < 5} {incr bit} {
        set level [::rt::level [lindex [::rt::column $waves dac$bit] $row] $supply]
        set code [expr {$code | ($level << $bit)}]
    }
    ::rt::figure search_code $code
    ::rt::figure lock_vctrl_v [lindex [::rt::column $waves vctrl] $row]
    if {$lock_edge ne ""} {
        set lost 0
        foreach fall [::rt::crossings $times [::rt::column $waves lock] fall $half] {
            if {$fall > $lock_edge} {
                incr lost
            }
        }
        ::rt::figure lock_losses $lost
    }

    # static phase error over the 8 quiet compares
    set phase [::rt::phase_error [::rt::crossings $times [::rt::column $waves refdiff] rise] \
        [::rt::crossings $times [::rt::column $waves tapdiff] rise] $quiet_start [expr {$quiet_start + 32e-9}] 8]
    ::rt::figure phase_error_ps [expr {1e12 * $phase}]

    # ring over the hit window, codes read against its phase
    set ring [::rt::crossings $times [::rt::column $waves ringdiff] rise]
    if {$lock_edge eq ""} {
        ::rt::figure ring_freq_mhz [expr {1e-6 * [::rt::frequency $ring [expr {$end - 66e-9}] [expr {$end - 2e-9}]]}]
        return
    }
    set hit_edges [::rt::crossings $times [::rt::column $waves hit] rise $half]
    if {[llength $hit_edges] != 16} {
        error "[llength $hit_edges] hits reached the converter, not 16"
    }
    if {[lindex $hit_edges 0] < $quiet_start + 32e-9} {
        error "the hits began inside the quiet compares"
    }
    ::rt::figure ring_freq_mhz [expr {1e-6 * [::rt::frequency $ring \
        [expr {[lindex $hit_edges 0] - 4.5e-9}] [expr {[lindex $hit_edges end] + 4.5e-9}]]}]
    set table [::rt::read_table [file join $folder lock_codes.txt]]
    set words [::rt::words_after $table $hit_edges 4.1e-9 $supply 1.6e-9]
    lassign [::rt::code_errors [::rt::codes_of $words] [::rt::ring_phase $hit_edges $ring]] offset errors
    ::rt::figure hits [llength $hit_edges]
    ::rt::figure bubbles [::rt::bubbles_of $words]
    ::rt::figure code_error_lsb [::rt::worst $errors]
}

if {[catch main message]} {
    puts stderr "lock: $message"
    exit 1
}
