#!/usr/bin/env tclsh
# run from the project root by signoff, which sets SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR

source [file join [file dirname [info script]] .. scripts rtmeasure.tcl]
source [file join [file dirname [info script]] .. scripts deckrun.tcl]

# The divider starts with ck_line and ck_ref low, so the reference pre-cell crosses near 3 ns and every
# 4 ns after. The ring starts from its snapshot with ph0-ph8 falling near 1.8 to 2 ns. Each stop lies
# at least 0.5 ns after the last crossing that a figure reads at every corner, and a run that ends too
# early fails for want of crossings.
namespace eval ::hits {
    variable enable 8e-9
    variable first_hit 20.325e-9
    variable hit_spacing 11e-9
    variable phase_stop 63.3e-9

    # The ring still settles from its snapshot through the train (by about 20 ps a period at
    # ff_1v89_85c), so the busy period is read against a twin run without hits over the same window.
    variable train_start 9e-9
    variable train_stop 20.5e-9
}

proc ::hits::step {name default} {
    if {[info exists ::env($name)] && $::env($name) ne ""} {
        return $::env($name)
    }
    return $default
}

# the ring, line, divider, slice array and line load at the operating point, shared by both runs
proc ::hits::circuit {supply point hit_source} {
    set nets [::deckrun::line_nets]
    dict with nets {}
    set lines [list \
        "vdd vdd 0 {vdd}" \
        "ven en 0 {vdd}" \
        "vclock clock_source 0 pulse(0 {vdd} 0.3n 50p 50p 0.95n 2n)" \
        "rclock clock_source clk_ref 100" \
        "vhold hold 0 0" \
        "vkick kick 0 0" \
        "vhit hit_source 0 $hit_source" \
        "rhit hit_source hit 100"]
    set code [dict get $point code]
    for {set bit 0} {$bit < 5} {incr bit} {
        lappend lines "vdac$bit dac$bit 0 [expr {($code >> $bit) & 1 ? $supply : 0}]"
    }
    set codes [join [lmap index [::deckrun::range 64] {string cat code $index}]]
    lappend lines \
        "xdivider clk_ref en ck_line ck_line_b ck_ref ck_ref_b ck_div vdd 0 rt_ref_divider" \
        "xcore ck_line ck_line_b ck_ref ck_ref_b en hold kick dac0 dac1 dac2 dac3 dac4 vctrl vbref $phases $taps ref_p ref_n vdd 0 rt_core" \
        "xslices $phases hit en $codes $hits vdd 0 rt_slice_array" \
        "xlineload $taps $hits vdd 0 rt_line_load" \
        {*}[::deckrun::route_wires [concat $phases $taps]] \
        [::rt::ring_snapshot $supply] \
        ".ic v(vctrl)=[dict get $point vctrl] v(ck_line)=0 v(ck_line_b)={vdd} v(ck_ref)=0 v(ck_ref_b)={vdd}" \
        ".options klu"
    return [join $lines \n]
}

# hit rise times of the phase run, each hit 1 ns further round the reference cycle than the last
proc ::hits::phase_starts {} {
    variable first_hit
    variable hit_spacing
    return [lmap index {0 1 2 3} {expr {$first_hit + $hit_spacing * $index}}]
}

# The PFD is enabled 1 ns after the second reference crossing, so the loop starts without the false
# compares of a line that starts from rest.
proc ::hits::phase_deck {supply point step} {
    variable enable
    variable phase_stop
    set points {0 0}
    foreach start [phase_starts] {
        set rise [expr {$start - 25e-12}]
        foreach time [list $rise [expr {$rise + 50e-12}] [expr {$rise + 1e-9}] [expr {$rise + 1.05e-9}]] level [list 0 $supply $supply 0] {
            lappend points [format %.6g $time] $level
        }
    }
    set lines [list [circuit $supply $point "pwl($points)"] \
        "vpfd pfd_source 0 pwl(0 0 $enable 0 [expr {$enable + 50e-12}] {vdd})" \
        "rpfd pfd_source enpfd 200" \
        "xpfd lt7 lt15 ref_p ref_n vbref enpfd up up_b dn dn_b lead near vdd 0 rt_pfd" \
        "xpump up up_b dn dn_b hold vbref en vctrl vdd 0 rt_charge_pump" \
        ".tran 0.1n $phase_stop 0 $step"]
    lappend lines [string trim {
.control
set wr_singlescale
set wr_vecnames
save v(ph0) v(ph8) v(hit) v(ref_p) v(ref_n)
run
let ringdiff = v(ph0)-v(ph8)
let hit = v(hit)
let reference = v(ref_p)-v(ref_n)
wrdata hits_phase_waves.txt ringdiff hit reference
.endc
}]
    return [join $lines \n]
}

# With hold low and no pump, the loop capacitor holds vctrl at the operating point. The twin holds hit low.
proc ::hits::train_deck {supply point step {twin 0}} {
    variable train_start
    variable train_stop
    set source [expr {$twin ? "0" : "pulse(0 {vdd} $train_start 50p 50p 3.95n 8n 2)"}]
    set waves [expr {$twin ? "hits_twin_waves.txt" : "hits_train_waves.txt"}]
    set lines [list [circuit $supply $point $source] \
        "xloop vctrl 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=6" \
        ".tran 0.1n $train_stop 0 $step"]
    lappend lines [string trim {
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
wrdata WAVES ringdiff hit hitnear hitbnear hitfar hitbfar hitline hitbline
.endc
}]
    return [string map [list WAVES $waves] [join $lines \n]]
}

proc ::hits::phase_figures {table supply} {
    variable enable
    set times [::rt::column $table time]
    set difference [::rt::column $table ringdiff]
    set rising [::rt::crossings $times $difference rise]
    set falling [::rt::crossings $times $difference fall]
    foreach crossing [::rt::crossings $times [::rt::column $table reference] rise] {
        if {abs($crossing - $enable) < 0.5e-9} {
            error "the PFD was enabled [expr {($enable - $crossing) * 1e12}] ps from a reference edge"
        }
    }
    set level [expr {$supply / 2.0}]
    set hit_rises [::rt::crossings $times [::rt::column $table hit] rise $level]
    set hit_falls [::rt::crossings $times [::rt::column $table hit] fall $level]
    set count [llength [phase_starts]]
    if {[llength $hit_rises] != $count || [llength $hit_falls] != $count} {
        error "[llength $hit_rises] hits reached the converter in the phase run, not $count"
    }

    # rising and falling crossings apart, so that a duty error of the ring cannot enter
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

# mean ring period over two periods (one hit period) from the train start, rising and falling
# crossings apart, in the train run and in its twin
proc ::hits::period_figures {table twin supply} {
    variable train_start
    set level [expr {$supply / 2.0}]
    set periods {}
    foreach run [list $twin $table] count {0 2} name {twin train} {
        set times [::rt::column $run time]
        set hits [llength [::rt::crossings $times [::rt::column $run hit] rise $level]]
        if {$hits != $count} {
            error "$hits hits reached the converter in the $name run, not $count"
        }
        set difference [::rt::column $run ringdiff]
        set window_end [expr {$train_start + 12e-9}]
        lappend periods [::rt::mean [list \
            [::rt::mean_period [::rt::crossings $times $difference rise] $train_start 2 $window_end] \
            [::rt::mean_period [::rt::crossings $times $difference fall] $train_start 2 $window_end]]]
    }
    lassign $periods quiet busy
    ::rt::figure hit_train_quiet_period_ns [expr {1e9 * $quiet}]
    ::rt::figure hit_train_busy_period_ns [expr {1e9 * $busy}]
    ::rt::figure hit_train_period_change_pct [::rt::change_pct $quiet $busy]
}

proc ::hits::train_figures {table supply} {
    set times [::rt::column $table time]
    set level [expr {$supply / 2.0}]

    # hit against inverted hit at the first and last slice leaves and at a line leaf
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

proc main {} {
    set supply [::deckrun::environment SIGNOFF_VDD]
    set folder [::deckrun::environment SIGNOFF_DIR]
    set point [::deckrun::operating_point $supply]
    ::rt::figure search_code [dict get $point code]
    ::rt::figure trim_vctrl_v [dict get $point vctrl]

    set deck [::hits::phase_deck $supply $point [::hits::step HITS_PHASE_STEP 20p]]
    ::deckrun::run phase [::deckrun::deck "rimtimer phase lost per hit" $deck {benches/slice_ff_load.inc}]
    ::hits::phase_figures [::rt::read_table [file join $folder hits_phase_waves.txt]] $supply

    set step [::hits::step HITS_TRAIN_STEP 5p]
    set deck [::hits::train_deck $supply $point $step]
    ::deckrun::run train [::deckrun::deck "rimtimer hit train" $deck {benches/slice_ff_load.inc}]
    set deck [::hits::train_deck $supply $point $step 1]
    ::deckrun::run twin [::deckrun::deck "rimtimer hit train twin" $deck {benches/slice_ff_load.inc}]
    set train [::rt::read_table [file join $folder hits_train_waves.txt]]
    ::hits::period_figures $train [::rt::read_table [file join $folder hits_twin_waves.txt]] $supply
    ::hits::train_figures $train $supply
}

# the tests source the procedures alone
if {[file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch main message]} {
        puts stderr "hits: $message"
        exit 1
    }
}
