#!/usr/bin/env tclsh
# run from the project root by signoff, which sets SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR

source [file join [file dirname [info script]] .. scripts rtmeasure.tcl]
source [file join [file dirname [info script]] .. scripts deckrun.tcl]
source [file join [file dirname [info script]] .. scripts offsets.tcl]

# ramp run timing and levels
set hit_period 2.5e-9
set first_hit 2e-9
set ramp_hits 8
set ramp_peak 0.07
set ramp_spread 2.0

# crossing run length, and the time after which the ring and the line have settled
set crossing_stop 15e-9
set crossing_settled 9.5e-9

# The ring and the line pull each other in the drawn core, so the intervals move by up to 1.3 ps with the
# ring's phase against the line, which drifts only 5 to 40 ps a period. The snapshot is advanced so that
# node 0 crosses 0.8 to 1.1 ns ahead of the reference at the reading, at every corner and sample alike.
set crossing_advance 0.385

# The ring carries a second rt_line_load, which is the slice array's interpolator and latch inputs
# without the flip-flops and hit tree. The line is set exactly as at the end of the trim, whose deck
# places the same devices first and so draws the same mismatch for them.
proc crossing_run {supply point} {
    set code [dict get $point code]
    set control [list "alter vhold dc = 0" "alter rtrim 1k" "alter vtrim dc = [dict get $point vctrl]"]
    for {set bit 0} {$bit < 5} {incr bit} {
        lappend control "alter vdac$bit dc = [expr {($code >> $bit) & 1 ? $supply : 0}]"
    }
    set pairs [lmap node [::deckrun::range 32] {
        string cat "v(xringload.node$node) v(xringload.node[expr {$node + 32}])"
    }]
    set differences [lmap node [::deckrun::range 32] {
        string cat "let d$node = v(xringload.node$node) - v(xringload.node[expr {$node + 32}])"
    }]
    set names [join [lmap node [::deckrun::range 32] {string cat d $node}]]
    lappend control \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "save v(ref_p) v(ref_n) v(lt7) v(lt15) [join $pairs]" \
        "tran 0.1n [format %g $::crossing_stop] 0 20p" \
        "meas tran reference when v(ref_p)=v(ref_n) rise=1 from=[format %g $::crossing_settled]" \
        "let window = reference - 2e-9" \
        "meas tran tap when v(lt7)=v(lt15) rise=1 from=\$&window" \
        "let lag = tap - reference" \
        {echo "crossing_lag = $&lag"} \
        {*}$differences \
        "wrdata linearity_nodes.txt $names"
    set body "[::deckrun::line_circuit lineload]\n[::rt::ring_snapshot $supply $::crossing_advance]\n.options klu\n.control\n[join $control \n]\n.endc\n"
    set output [::deckrun::run linearity [::deckrun::deck "rimtimer linearity, node crossings at the trimmed line" $body]]
    return [list [::rt::read_table [file join [::deckrun::environment SIGNOFF_DIR] linearity_nodes.txt]] \
        [::deckrun::value $output crossing_lag]]
}

# every node's rising crossing of its difference to the node half a period away, from the first
# crossing of node 0 once the ring has settled, and the slope there in V/s
proc node_crossings {table settled} {
    set times [::rt::column $table time]
    set rising {}
    set falling {}
    foreach node [::deckrun::range 32] {
        set values [::rt::column $table d$node]
        lappend rising [list [::rt::crossings $times $values rise] [::rt::crossing_slopes $times $values rise]]
        lappend falling [list [::rt::crossings $times $values fall] [::rt::crossing_slopes $times $values fall]]
    }
    set late {}
    foreach crossing [lindex $rising 0 0] {
        if {$crossing > $settled} {
            lappend late $crossing
        }
    }
    if {[llength $late] < 2} {
        error "the ring gave too few crossings after [expr {$settled * 1e9}] ns"
    }
    set start [lindex $late 0]
    set period [expr {[lindex $late 1] - [lindex $late 0]}]
    set node_times {}
    set slopes {}
    foreach kind {rising falling} sign {1 -1} {
        foreach node [::deckrun::range 32] {
            set found ""
            foreach crossing [lindex [set $kind] $node 0] slope [lindex [set $kind] $node 1] {
                if {$crossing >= $start - 0.02e-9} {
                    set found $crossing
                    break
                }
            }
            if {$found eq ""} {
                error "node [expr {$node + ($kind eq "falling" ? 32 : 0)}] has no crossing after $start"
            }
            lappend node_times $found
            lappend slopes [expr {$sign * $slope}]
        }
    }
    return [dict create period $period times $node_times slopes $slopes]
}

# slice number, node and clock net of every slice, as rt_slice_array places them
proc slice_places {} {
    set text [::deckrun::slurp [file join $::deckrun::root spice rt_slice_array.spice]]
    set places {}
    foreach line [split $text \n] {
        if {[llength $line] == 15 && [lindex $line end] eq "rt_slice" && [regexp {^xslice(\d+)$} [lindex $line 0] -> slice]} {
            dict set places $slice [list [lindex $line 5] [lindex $line 9]]
        }
    }
    if {[dict size $places] != 64} {
        error "rt_slice_array places [dict size $places] slices, not 64"
    }
    return $places
}

# Phase i moves by its sign times half the node difference. Pattern a splits the phases 0 to 7 from
# 8 to 15, so the nodes between phases 7 and 8 see little of the ramp, and pattern b turns the split
# by a quarter period.
proc phase_sign {pattern phase} {
    if {$pattern eq "a"} {
        return [expr {$phase < 8 ? 1 : -1}]
    }
    return [expr {$phase >= 4 && $phase < 12 ? 1 : -1}]
}

# Node differences of the hits, as fractions of the peak. The rising ramp and the falling ramp that
# follows it each hold levels symmetric about zero, those of the falling ramp between those of the
# rising one, so a slice that sees both ramps is resolved to half a step whichever way it sees them.
# The levels are spread so that they are finest around zero, where most offsets lie.
proc ramp_levels {} {
    set rising {}
    set falling {}
    set last [expr {$::ramp_hits - 1}]
    for {set index 0} {$index <= $last} {incr index} {
        lappend rising [spread_level [expr {-1.0 + 2.0 * $index / $last}]]
        if {$index < $last} {
            set falling [linsert $falling 0 [spread_level [expr {-1.0 + (2.0 * $index + 1) / $last}]]]
        }
    }
    return [concat $rising $falling]
}

proc spread_level {position} {
    return [expr {sinh($::ramp_spread * $position) / sinh($::ramp_spread)}]
}

# The slice array alone, its phases driven through the ring's output resistance in steps, each after
# a hit has fallen, and the line leaves loaded by a line load on quiet taps.
proc ramp_circuit {supply places} {
    set centre [expr {0.75 * $supply}]
    set high 1e-9
    set levels [ramp_levels]
    set count [llength $levels]
    set lines [list \
        "vdd vdd 0 {vdd}" \
        "ven en_source 0 {vdd}" \
        "ren en_source en 500" \
        "vhit hit_source 0 pulse(0 {vdd} $::first_hit 50p 50p [expr {$high - 50e-12}] $::hit_period $count)" \
        "rhit hit_source hit 100"]
    set stop [expr {$::first_hit + $count * $::hit_period + 0.5e-9}]
    set phases {}
    for {set phase 0} {$phase < 16} {incr phase} {
        set points {}
        foreach level $levels index [::deckrun::range $count] {
            set pattern [expr {$index < $::ramp_hits ? "a" : "b"}]
            set value [expr {$centre + [phase_sign $pattern $phase] * $level * $::ramp_peak / 2.0}]
            if {$index == 0} {
                lappend points 0 $value
            } else {
                set change [expr {$::first_hit + ($index - 1) * $::hit_period + $high + 0.2e-9}]
                lappend points $change $previous [expr {$change + 0.1e-9}] $value
            }
            set previous $value
        }
        lappend points $stop $previous
        lappend lines "vph$phase ph${phase}_source 0 pwl([join [lmap value $points {format %.6g $value}]])" \
            "rph$phase ph${phase}_source ph$phase 2.5k"
        lappend phases ph$phase
    }
    set codes [lmap slice [::deckrun::range 64] {string cat code $slice}]
    set nets [::deckrun::line_nets]
    lappend lines \
        "xslices [join $phases] hit en [join $codes] [join [dict get $nets hits]] vdd 0 rt_slice_array" \
        "xlineload [join [lrepeat 16 taps]] [join [dict get $nets hits]] vdd 0 rt_line_load" \
        "vtaps taps_source 0 [format %.6g $centre]" \
        "rtaps taps_source taps 100"
    set clocks [lsort -unique [lmap slice [dict keys $places] {lindex [dict get $places $slice] 1}]]
    set differences [lmap slice [::deckrun::range 32] {
        string cat "let d$slice = v(xslices.[lindex [dict get $places $slice] 0]) - v(xslices.[lindex [dict get $places [expr {$slice + 32}]] 0])"
    }]
    set saved [concat v(hit) [lmap clock $clocks {string cat v(xslices.$clock)}] \
        [lmap slice [::deckrun::range 64] {string cat v(xslices.[lindex [dict get $places $slice] 0])}] \
        [lmap code $codes {string cat v($code)}]]
    set control [list \
        "set xtrtol=7" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "save [join $saved]" \
        "tran 0.5n [format %.6g $stop] 0 0.5n" \
        {*}$differences \
        "wrdata ramp_edges.txt v(hit) [join [lmap clock $clocks {string cat v(xslices.$clock)}]]" \
        "wrdata ramp_levels.txt [join [lmap slice [::deckrun::range 32] {string cat d $slice}]] [join [lmap code $codes {string cat v($code)}]]" \
        "rusage all"]
    return "[join $lines \n]\n.options klu\n.control\n[join $control \n]\n.endc\n"
}

# hit skew and input offset of every slice from the ramp run
proc ramp_results {folder supply places} {
    set edges [::rt::read_table [file join $folder ramp_edges.txt]]
    set levels [::rt::read_table [file join $folder ramp_levels.txt]]
    set times [::rt::column $edges time]
    set hits [::rt::crossings $times [::rt::column $edges v(hit)] rise [expr {$supply / 2.0}]]
    set expected [expr {2 * $::ramp_hits - 1}]
    if {[llength $hits] != $expected} {
        error "[llength $hits] hits reached the slice array, not $expected"
    }

    # each clock's arrivals, one for every hit, within a nanosecond of it
    set arrivals [dict create]
    foreach clock [lsort -unique [lmap slice [dict keys $places] {lindex [dict get $places $slice] 1}]] {
        set found {}
        set crossings [::rt::crossings $times [::rt::column $edges v(xslices.$clock)] rise [expr {$supply / 2.0}]]
        foreach hit $hits {
            set index [lsearch -sorted -real -bisect $crossings $hit]
            set arrival [lindex $crossings [expr {$index + 1}]]
            if {$arrival eq "" || $arrival - $hit > 1e-9} {
                error "hit at [expr {$hit * 1e9}] ns never reached $clock"
            }
            lappend found $arrival
        }
        dict set arrivals $clock $found
    }

    # Each decision is read from the flip-flop a quarter nanosecond after the next hit, and the input
    # when the clock reaches the slice. A ramp counts for a slice only where its input swings over at
    # least half the peak, because the slice in the middle of a pattern's split sees almost none of it.
    set level_times [::rt::column $levels time]
    set reads [lmap hit $hits {expr {$hit + $::hit_period + 0.25e-9}}]
    set ramps [list [::rt::count_from 0 $::ramp_hits] [::rt::count_from $::ramp_hits [expr {$::ramp_hits - 1}]]]
    set offsets {}
    set slice_arrivals {}
    foreach slice [::deckrun::range 64] {
        lassign [dict get $places $slice] node clock
        set clock_times [dict get $arrivals $clock]
        lappend slice_arrivals $clock_times
        set row [expr {$slice % 32}]
        set sign [expr {$slice < 32 ? 1 : -1}]
        set inputs [lmap value [::rt::values_at $level_times [::rt::column $levels d$row] $clock_times] {expr {$sign * $value}}]
        set decisions [lmap value [::rt::values_at $level_times [::rt::column $levels v(code$slice)] $reads] {::rt::level $value $supply}]
        set used_inputs {}
        set used_decisions {}
        foreach ramp $ramps {
            set ramp_inputs [lmap index $ramp {lindex $inputs $index}]
            if {[::rt::maximum $ramp_inputs] - [::rt::minimum $ramp_inputs] >= 0.5 * $::ramp_peak} {
                lappend used_inputs {*}$ramp_inputs
                lappend used_decisions {*}[lmap index $ramp {lindex $decisions $index}]
            }
        }
        if {[llength $used_inputs] == 0} {
            error "slice $slice sees neither ramp"
        }
        if {[catch {::rt::slice_offset $used_inputs $used_decisions} offset]} {
            error "slice $slice: $offset"
        }
        lappend offsets $offset
    }
    return [list $offsets [::rt::skews $slice_arrivals]]
}

proc main {} {
    set supply [::deckrun::environment SIGNOFF_VDD]
    set folder [::deckrun::environment SIGNOFF_DIR]
    set places [slice_places]

    # operating point on the line alone, then the ring's node crossings there
    set point [::deckrun::operating_point $supply]
    ::rt::figure search_code [dict get $point code]
    ::rt::figure trim_vctrl_v [dict get $point vctrl]
    lassign [crossing_run $supply $point] table lag
    ::rt::figure crossing_lag_ps [expr {1e12 * $lag}]

    # With the ring running, the line reads a few ps off its trim (-2.4 to 2.3 ps over the corners and
    # the first samples), while one code step moves it by 35 ps or more, so the bound lies between the two.
    if {abs($lag) > 20e-12} {
        error "tap 8 lies [expr {1e12 * $lag}] ps from the reference in the crossing run, so the line left its trim"
    }
    set ring [node_crossings $table $::crossing_settled]
    set intervals [::rt::intervals [dict get $ring times] [dict get $ring period]]
    ::rt::figure ring_period_ns [expr {1e9 * [dict get $ring period]}]
    ::rt::figure interval_min_ps [expr {1e12 * [::rt::minimum $intervals]}]
    ::rt::figure interval_max_ps [expr {1e12 * [::rt::maximum $intervals]}]

    # Slice offsets and hit skew, the offsets turned into time by each node's slope in the ring. Only a
    # mismatch sample has offsets to find, so the nominal corners skip the ramp run.
    if {![::deckrun::mismatch_sample [::deckrun::environment SIGNOFF_HEADER]]} {
        return
    }
    ::deckrun::run ramp [::deckrun::deck "rimtimer linearity, slice offsets from a ramp" [ramp_circuit $supply $places] {benches/slice_ff_xspice.inc}]
    lassign [ramp_results $folder $supply $places] offsets skews
    set millivolts [lmap offset $offsets {expr {1e3 * [lindex $offset 0]}}]
    set picoseconds [lmap offset $offsets slope [dict get $ring slopes] {
        if {$slope <= 0} {
            error "a node crosses the wrong way in the ring"
        }
        expr {1e12 * [lindex $offset 0] / $slope}
    }]
    set skews [lmap skew $skews {expr {1e12 * $skew}}]
    ::rt::figure slice_offset_max_mv [::rt::worst $millivolts]
    ::rt::figure slice_offset_rms_mv [::rt::rms $millivolts]
    ::rt::figure slice_offset_max_ps [::rt::worst $picoseconds]
    ::rt::figure slice_offset_bracket_mv [expr {1e3 * [::rt::maximum [lmap offset $offsets {lindex $offset 1}]]}]
    ::rt::figure hit_skew_max_ps [::rt::worst $skews]
    ::rt::write_offsets [file join $folder slice_offsets.txt] $millivolts $picoseconds $skews
}

if {[catch main message]} {
    puts stderr "linearity: $message"
    exit 1
}
