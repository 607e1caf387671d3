package require Tcl 8.6

namespace eval ::rt {
    variable codes 64
}

# read an ngspice wrdata file written with wr_singlescale and wr_vecnames
proc ::rt::read_table {path} {
    if {![file readable $path]} {
        error "no data file $path"
    }
    set channel [open $path r]
    set header [gets $channel]
    set names {}
    foreach word $header {
        lappend names $word
    }
    if {[llength $names] < 2} {
        close $channel
        error "no column names in $path"
    }
    set columns [dict create]
    foreach name $names {
        dict set columns $name {}
    }
    set count 0
    while {[gets $channel line] >= 0} {
        if {[string trim $line] eq ""} continue
        if {[llength $line] != [llength $names]} {
            close $channel
            error "line [expr {$count + 2}] of $path has [llength $line] fields, not [llength $names]"
        }
        foreach name $names value $line {
            if {![string is double -strict $value]} {
                close $channel
                error "line [expr {$count + 2}] of $path holds '$value'"
            }
            dict lappend columns $name $value
        }
        incr count
    }
    close $channel
    if {$count == 0} {
        error "no data in $path"
    }
    return $columns
}

proc ::rt::column {table name} {
    if {![dict exists $table $name]} {
        error "no column $name"
    }
    return [dict get $table $name]
}

# time and slope of a waveform at each crossing through a level, by linear interpolation
proc ::rt::crossing_points {times values {edge rise} {level 0.0}} {
    if {[llength $times] != [llength $values] || [llength $times] < 2} {
        error "crossings need two equal lists of at least two points"
    }
    if {$edge ni {rise fall}} {
        error "edge must be rise or fall"
    }
    set found {}
    set previous_time [lindex $times 0]
    set previous_value [expr {[lindex $values 0] - $level}]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        set value [expr {$value - $level}]
        set rising [expr {$previous_value < 0 && $value >= 0}]
        set falling [expr {$previous_value > 0 && $value <= 0}]
        if {($edge eq "rise" && $rising) || ($edge eq "fall" && $falling)} {
            set share [expr {$previous_value / ($previous_value - $value)}]
            lappend found [list [expr {$previous_time + $share * ($time - $previous_time)}] \
                [expr {($value - $previous_value) / ($time - $previous_time)}]]
        }
        set previous_time $time
        set previous_value $value
    }
    return $found
}

# crossing times of a waveform through a level
proc ::rt::crossings {times values {edge rise} {level 0.0}} {
    return [lmap point [crossing_points $times $values $edge $level] {lindex $point 0}]
}

# circular thermometer: the start of the run of ones, fitted by least bubbles
proc ::rt::decode {bits} {
    variable codes
    if {[llength $bits] != $codes} {
        error "a code needs $codes bits, got [llength $bits]"
    }
    foreach bit $bits {
        if {$bit ni {0 1}} {
            error "bit '$bit' is neither 0 nor 1"
        }
    }
    set half [expr {$codes / 2}]
    set best -1
    set best_errors [expr {$codes + 1}]
    for {set start 0} {$start < $codes} {incr start} {
        set errors 0
        for {set index 0} {$index < $codes} {incr index} {
            set expected [expr {(($index - $start + $codes) % $codes) < $half}]
            if {[lindex $bits $index] != $expected} {
                incr errors
            }
        }
        if {$errors < $best_errors} {
            set best $start
            set best_errors $errors
        }
    }
    if {$best_errors > $codes / 8} {
        error "code [join $bits {}] is no circular thermometer"
    }
    return [list $best $best_errors]
}

proc ::rt::wrap {value} {
    variable codes
    set half [expr {$codes / 2.0}]
    set wrapped [expr {fmod($value + $half, $codes)}]
    if {$wrapped < 0} {
        set wrapped [expr {$wrapped + $codes}]
    }
    return [expr {$wrapped - $half}]
}

# ring phase at each hit, in codes, from the ring's rising reference crossings
proc ::rt::ring_phase {hit_times ring_crossings} {
    variable codes
    if {[llength $ring_crossings] < 2} {
        error "the ring needs at least two crossings"
    }
    set phases {}
    foreach hit $hit_times {
        set previous ""
        set next ""
        foreach crossing $ring_crossings {
            if {$crossing <= $hit} {
                set previous $crossing
            } elseif {$next eq ""} {
                set next $crossing
            }
        }
        if {$previous eq "" || $next eq ""} {
            error "hit at $hit lies outside the ring crossings"
        }
        lappend phases [expr {$codes * ($hit - $previous) / ($next - $previous)}]
    }
    return $phases
}

# code errors against the ring phase, after removing the mean offset
proc ::rt::code_errors {codes_read phases} {
    if {[llength $codes_read] != [llength $phases] || [llength $phases] == 0} {
        error "codes and phases differ in number"
    }
    set first [::rt::wrap [expr {[lindex $codes_read 0] - [lindex $phases 0]}]]
    set sum 0.0
    foreach code $codes_read phase $phases {
        set sum [expr {$sum + [::rt::wrap [expr {$code - $phase - $first}]]}]
    }
    set offset [expr {$first + $sum / [llength $phases]}]
    set errors {}
    foreach code $codes_read phase $phases {
        lappend errors [::rt::wrap [expr {$code - $phase - $offset}]]
    }
    return [list $offset $errors]
}

proc ::rt::worst {values} {
    if {[llength $values] == 0} {
        error "no values"
    }
    set worst 0.0
    foreach value $values {
        if {abs($value) > abs($worst)} {
            set worst $value
        }
    }
    return [expr {abs($worst)}]
}

# codes an ideal converter with the same offset produces from these phases
proc ::rt::codes_stimulated {phases offset} {
    variable codes
    set stimulated {}
    foreach phase $phases {
        set code [expr {int(floor($phase + $offset + 0.5)) % $codes}]
        if {$code < 0} {
            incr code $codes
        }
        if {$code ni $stimulated} {
            lappend stimulated $code
        }
    }
    return [lsort -integer $stimulated]
}

proc ::rt::missing_codes {codes_read} {
    variable codes
    set missing {}
    for {set code 0} {$code < $codes} {incr code} {
        if {$code ni $codes_read} {
            lappend missing $code
        }
    }
    return $missing
}

# tap-to-tap intervals from one rising crossing per node, over one ring period
proc ::rt::intervals {node_crossings period} {
    set count [llength $node_crossings]
    if {$count < 2} {
        error "intervals need at least two nodes"
    }
    if {$period <= 0} {
        error "period must be positive"
    }
    set result {}
    for {set index 0} {$index < $count} {incr index} {
        set this [lindex $node_crossings $index]
        set next [lindex $node_crossings [expr {($index + 1) % $count}]]
        set interval [expr {fmod($next - $this, $period)}]
        if {$interval < 0} {
            set interval [expr {$interval + $period}]
        }
        lappend result $interval
    }
    return $result
}

proc ::rt::minimum {values} {
    return [tcl::mathfunc::min {*}$values]
}

proc ::rt::maximum {values} {
    return [tcl::mathfunc::max {*}$values]
}

proc ::rt::mean {values} {
    if {[llength $values] == 0} {
        error "no values"
    }
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

# a logic level from an analog sample
proc ::rt::level {value supply} {
    if {$value > 0.7 * $supply} {
        return 1
    }
    if {$value < 0.3 * $supply} {
        return 0
    }
    error "level $value lies between the logic thresholds of a $supply V supply"
}

proc ::rt::figure {name value} {
    puts [format "%s = %.6g" $name $value]
}

# time after start until a waveform stays within a relative band of its final value
proc ::rt::settle_time {times values start stop tolerance {final_window 5e-9}} {
    if {[llength $times] != [llength $values] || [llength $times] < 2} {
        error "settling needs two equal lists of at least two points"
    }
    set window {}
    foreach time $times value $values {
        if {$time >= $stop - $final_window && $time <= $stop} {
            lappend window $value
        }
    }
    if {[llength $window] == 0} {
        error "no samples in the final window before $stop"
    }
    set final [::rt::mean $window]
    set band [expr {abs($final) * $tolerance}]
    if {$band == 0} {
        error "the final value is zero"
    }
    set last_outside ""
    set previous_time ""
    set previous_value ""
    foreach time $times value $values {
        if {$time < $start || $time > $stop} {
            set previous_time $time
            set previous_value $value
            continue
        }
        if {abs($value - $final) > $band} {
            set last_outside $time
            set outside_value $value
            set settled_time ""
        } elseif {$last_outside ne "" && $settled_time eq ""} {
            set boundary [expr {$final + ($outside_value > $final ? $band : -$band)}]
            set share [expr {($outside_value - $boundary) / ($outside_value - $value)}]
            set settled_time [expr {$last_outside + $share * ($time - $last_outside)}]
        }
    }
    if {$last_outside eq ""} {
        return 0.0
    }
    if {$settled_time eq ""} {
        error "the waveform never settles before $stop"
    }
    return [expr {$settled_time - $start}]
}

# the decoded word each hit left, as its code and its bubbles, read from the last sample at most
# delay after the hit and at most window before that
proc ::rt::words_after {table hits delay supply {window 0.5e-9} {codes 64}} {
    set times [::rt::column $table time]
    set columns {}
    for {set slice 0} {$slice < $codes} {incr slice} {
        lappend columns [::rt::column $table v(code$slice)]
    }
    set result {}
    foreach hit $hits {
        set target [expr {$hit + $delay}]
        set row [lsearch -sorted -real -bisect $times [expr {$target + 1e-12}]]
        if {$row < 0 || [lindex $times $row] < $target - $window} {
            error "no code sample within [expr {$window * 1e9}] ns before [expr {$target * 1e9}] ns"
        }
        set bits {}
        foreach column $columns {
            lappend bits [::rt::level [lindex $column $row] $supply]
        }
        lappend result [::rt::decode $bits]
    }
    return $result
}

proc ::rt::codes_of {words} {
    return [lmap word $words {lindex $word 0}]
}

# bits that disagree with the decoded thermometer, each a wrong slice decision
proc ::rt::bubbles_of {words} {
    set total 0
    foreach word $words {
        if {[llength $word] != 2} {
            error "word '$word' is no code and bubble count"
        }
        incr total [lindex $word 1]
    }
    return $total
}

proc ::rt::codes_after {table hits delay supply {window 0.5e-9} {codes 64}} {
    return [::rt::codes_of [::rt::words_after $table $hits $delay $supply $window $codes]]
}

# ring cell delay over line cell delay: sixteen ring delays a period against eight line delays
proc ::rt::delay_ratio {ring_period line_delay} {
    if {$ring_period <= 0 || $line_delay <= 0} {
        error "delays must be positive"
    }
    return [expr {($ring_period / 16.0) / ($line_delay / 8.0)}]
}

# relative change of the ring period over the relative change of the line delay between two trims
proc ::rt::follow_ratio {period detuned_period lag detuned_lag line_delay} {
    if {$period <= 0 || $detuned_period <= 0 || $line_delay <= 0} {
        error "periods and delays must be positive"
    }
    set line_change [expr {($detuned_lag - $lag) / ($line_delay + $lag)}]
    if {$line_change == 0} {
        error "the line delay did not change"
    }
    return [expr {($detuned_period / $period - 1.0) / $line_change}]
}

# reference divider: ck_line frequency after the first ten edges, and the mean delay of ck_ref behind ck_line
proc ::rt::divider {line_edges reference_edges} {
    if {[llength $line_edges] < 20 || [llength $reference_edges] < 20} {
        error "the divider gave too few edges"
    }
    set first [lindex $line_edges 10]
    set last [lindex $line_edges end]
    set frequency [expr {([llength $line_edges] - 11) / ($last - $first)}]
    set delays {}
    foreach edge [lrange $line_edges 10 end-1] {
        set index [lsearch -sorted -real -bisect $reference_edges $edge]
        set reference [lindex $reference_edges [expr {$index + 1}]]
        if {$reference eq ""} {
            error "no ck_ref edge after the ck_line edge at $edge"
        }
        lappend delays [expr {$reference - $edge}]
    }
    return [list $frequency [::rt::mean $delays]]
}

# mean time of the nearest tap crossing behind each reference crossing inside a window
proc ::rt::phase_error {reference_crossings tap_crossings start stop {least 12}} {
    if {[llength $tap_crossings] == 0} {
        error "no tap crossings"
    }
    set errors {}
    foreach reference $reference_crossings {
        if {$reference < $start || $reference > $stop} continue
        set nearest ""
        foreach tap $tap_crossings {
            if {$nearest eq "" || abs($tap - $reference) < abs($nearest - $reference)} {
                set nearest $tap
            }
        }
        lappend errors [expr {$nearest - $reference}]
    }
    if {[llength $errors] < $least} {
        error "only [llength $errors] compares in the window"
    }
    return [::rt::mean $errors]
}

# mean frequency over the crossings inside a window
proc ::rt::frequency {crossings start stop} {
    set window {}
    foreach crossing $crossings {
        if {$crossing >= $start && $crossing <= $stop} {
            lappend window $crossing
        }
    }
    if {[llength $window] < 4} {
        error "only [llength $window] crossings in the window"
    }
    return [expr {([llength $window] - 1) / ([lindex $window end] - [lindex $window 0])}]
}

# timing jitter of independent crossings from an rms noise voltage and the crossing slope
proc ::rt::crossing_jitter {noise slope crossings} {
    if {$noise < 0} {
        error "noise must not be negative"
    }
    if {$slope == 0} {
        error "a crossing with no slope has no jitter estimate"
    }
    if {$crossings < 1} {
        error "at least one crossing"
    }
    return [expr {1e12 * $noise / abs($slope) * sqrt($crossings)}]
}


# mean period over count periods from the first crossing at or after start, which must end by stop
proc ::rt::mean_period {crossings start count {stop ""}} {
    if {$count < 1} {
        error "count must be at least one period"
    }
    set first [lsearch -sorted -real -bisect $crossings $start]
    if {$first < 0 || [lindex $crossings $first] < $start} {
        incr first
    }
    set last [expr {$first + $count}]
    if {$last >= [llength $crossings]} {
        error "fewer than [expr {$count + 1}] crossings after [expr {$start * 1e9}] ns"
    }
    if {$stop ne "" && [lindex $crossings $last] > $stop} {
        error "the window from [expr {$start * 1e9}] ns ends at [expr {[lindex $crossings $last] * 1e9}] ns, after [expr {$stop * 1e9}] ns"
    }
    return [expr {([lindex $crossings $last] - [lindex $crossings $first]) / $count}]
}

proc ::rt::change_pct {reference value} {
    if {$reference == 0} {
        error "the reference is zero"
    }
    return [expr {100.0 * ($value - $reference) / $reference}]
}

# .ic lines that start the ring as a travelling wave, each phase one sixteenth of a period behind the
# last, and the whole wave the given fraction of a period ahead, so that its crossings come that much early
proc ::rt::ring_snapshot {supply {advance 0.0}} {
    if {![string is double -strict $advance]} {
        error "advance '$advance' is no fraction of a period"
    }
    set lines {}
    for {set index 0} {$index < 16} {incr index} {
        set level [expr {0.75 * $supply + 0.25 * $supply * sin(6.283185307179586 * ($advance - $index / 16.0))}]
        lappend lines [format ".ic v(ph%d)=%.4f" $index $level]
    }
    return [join $lines \n]
}

# Ring phase lost to a hit, in seconds and positive when the ring runs late. The phase extrapolated
# from the count crossings before the hit is compared, at the middle of the hit, with the phase of the
# count crossings after it has ended and settled, taken back at their own period. A steady drift of
# the period while the loop settles then cancels, and only the step across the hit remains.
proc ::rt::phase_loss {crossings hit_start hit_end settle count} {
    if {$count < 2} {
        error "a period needs at least two crossings"
    }
    if {$hit_end <= $hit_start} {
        error "the hit ends before it starts"
    }
    set before {}
    set after {}
    set index 0
    foreach crossing $crossings {
        if {$crossing < $hit_start} {
            lappend before [list $index $crossing]
        } elseif {$crossing >= $hit_end + $settle && [llength $after] < $count} {
            lappend after [list $index $crossing]
        }
        incr index
    }
    if {[llength $before] < $count} {
        error "[llength $before] crossings before the hit at [expr {$hit_start * 1e9}] ns, need $count"
    }
    if {[llength $after] < $count} {
        error "[llength $after] crossings after the hit at [expr {$hit_start * 1e9}] ns, need $count"
    }
    set before [lrange $before end-[expr {$count - 1}] end]
    lassign [lindex $before 0] first_index first_time
    lassign [lindex $before end] last_index last_time
    set period_before [expr {($last_time - $first_time) / ($last_index - $first_index)}]
    lassign [lindex $after 0] next_index next_time
    lassign [lindex $after end] end_index end_time
    set period_after [expr {($end_time - $next_time) / ($end_index - $next_index)}]
    set middle [expr {($hit_start + $hit_end) / 2.0}]
    set position [expr {$last_index + ($middle - $last_time) / $period_before}]
    return [expr {$next_time + ($position - $next_index) * $period_after - $middle}]
}

# the value of largest magnitude, with its sign
proc ::rt::worst_signed {values} {
    if {[llength $values] == 0} {
        error "no values"
    }
    set worst [lindex $values 0]
    foreach value $values {
        if {![string is double -strict $value]} {
            error "'$value' is no number"
        }
        if {abs($value) > abs($worst)} {
            set worst $value
        }
    }
    return $worst
}

# worst signed time from each edge of a signal to the nearest edge of its complement, within a window
proc ::rt::pair_skew {edges partner_edges window} {
    if {[llength $edges] == 0} {
        error "no edges"
    }
    set skews {}
    foreach edge $edges {
        set nearest ""
        foreach partner $partner_edges {
            if {$nearest eq "" || abs($partner - $edge) < abs($nearest - $edge)} {
                set nearest $partner
            }
        }
        if {$nearest eq "" || abs($nearest - $edge) > $window} {
            error "the edge at [expr {$edge * 1e9}] ns has no partner within [expr {$window * 1e12}] ps"
        }
        lappend skews [expr {$edge - $nearest}]
    }
    return [::rt::worst_signed $skews]
}
