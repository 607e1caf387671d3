package require Tcl 8.6

namespace eval ::rt {}

# values of a sampled waveform at given times, by linear interpolation
proc ::rt::values_at {times values at} {
    if {[llength $times] != [llength $values] || [llength $times] < 2} {
        error "sampling needs two equal lists of at least two points"
    }
    set first [lindex $times 0]
    set last [lindex $times end]
    set result {}
    foreach time $at {
        if {![string is double -strict $time]} {
            error "'$time' is no time"
        }
        if {$time < $first || $time > $last} {
            error "[expr {$time * 1e9}] ns lies outside the waveform"
        }
        set index [lsearch -sorted -real -bisect $times $time]
        if {$index >= [llength $times] - 1} {
            set index [expr {[llength $times] - 2}]
        }
        set start [lindex $times $index]
        set stop [lindex $times [expr {$index + 1}]]
        set low [lindex $values $index]
        set high [lindex $values [expr {$index + 1}]]
        if {$stop == $start} {
            lappend result $high
        } else {
            lappend result [expr {$low + ($high - $low) * ($time - $start) / ($stop - $start)}]
        }
    }
    return $result
}

# slope of a waveform at each crossing through a level, from the two samples around it
proc ::rt::crossing_slopes {times values {edge rise} {level 0.0}} {
    if {[llength $times] != [llength $values] || [llength $times] < 2} {
        error "slopes need two equal lists of at least two points"
    }
    return [lmap point [::rt::crossing_points $times $values $edge $level] {lindex $point 1}]
}

# Input offset of one slice from a ramp: the input difference where its decision flips, as the
# middle of the two hits around the flip, and the step between them. Decisions must be 0 below the
# offset and 1 above it, so a slice that reads the ramp the wrong way round fails.
proc ::rt::slice_offset {inputs decisions} {
    if {[llength $inputs] != [llength $decisions] || [llength $inputs] < 2} {
        error "an offset needs equal lists of at least two inputs and decisions"
    }
    set pairs {}
    foreach input $inputs decision $decisions {
        if {![string is double -strict $input]} {
            error "input '$input' is no number"
        }
        if {$decision ni {0 1}} {
            error "decision '$decision' is neither 0 nor 1"
        }
        lappend pairs [list $input $decision]
    }
    set pairs [lsort -real -index 0 $pairs]
    set flips {}
    for {set index 1} {$index < [llength $pairs]} {incr index} {
        set below [lindex $pairs [expr {$index - 1}] 1]
        set above [lindex $pairs $index 1]
        if {$below != $above} {
            lappend flips $index
        }
    }
    if {[llength $flips] == 0} {
        error "the decision never flips between [lindex $pairs 0 0] and [lindex $pairs end 0]"
    }
    # Two neighbouring levels from different ramps can land in swapped order by less than their spacing,
    # because each ramp sets its own common mode. Such a swap counts as one flip between the two, and the
    # bracket then reaches from the last clean 0 to the first clean 1.
    set swapped [expr {[llength $flips] == 3 && [lindex $flips 1] == [lindex $flips 0] + 1
        && [lindex $flips 2] == [lindex $flips 0] + 2}]
    if {[llength $flips] > 1 && !$swapped} {
        error "the decision flips [llength $flips] times along the ramp"
    }
    set index [lindex $flips 0]
    lassign [lindex $pairs [expr {$index - 1}]] low low_decision
    lassign [lindex $pairs $index] high
    if {$low_decision != 0} {
        error "the decision falls as the input rises near $low"
    }
    if {$swapped} {
        set centre [expr {([lindex $pairs $index 0] + [lindex $pairs [expr {$index + 1}] 0]) / 2.0}]
        set last_high [lindex $pairs [expr {$index + 2}] 0]
        return [list $centre [expr {$last_high - $low}]]
    }
    return [list [expr {($low + $high) / 2.0}] [expr {$high - $low}]]
}

# arrival of each slice's clock against the mean over the array, from its mean arrival over the hits
proc ::rt::skews {arrivals} {
    if {[llength $arrivals] == 0} {
        error "no arrivals"
    }
    set means {}
    set count ""
    foreach list $arrivals {
        if {$count eq ""} {
            set count [llength $list]
        }
        if {[llength $list] == 0 || [llength $list] != $count} {
            error "every slice needs the same number of arrivals"
        }
        lappend means [::rt::mean $list]
    }
    set centre [::rt::mean $means]
    return [lmap mean $means {expr {$mean - $centre}}]
}

proc ::rt::rms {values} {
    if {[llength $values] == 0} {
        error "no values"
    }
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value * $value}]
    }
    return [expr {sqrt($sum / [llength $values])}]
}

# the table of slice offsets and hit skews that the model reads
proc ::rt::write_offsets {path offsets_mv offsets_ps skews_ps} {
    set count [llength $offsets_mv]
    if {$count == 0 || [llength $offsets_ps] != $count || [llength $skews_ps] != $count} {
        error "offsets and skews differ in number"
    }
    set channel [open $path w]
    puts $channel "slice offset_mv offset_ps skew_ps"
    set slice 0
    foreach millivolts $offsets_mv picoseconds $offsets_ps skew $skews_ps {
        puts $channel [format "%d %.4f %.4f %.4f" $slice $millivolts $picoseconds $skew]
        incr slice
    }
    close $channel
}

# the table back as a dict of columns, each of exactly count values, slices in order
proc ::rt::read_offsets {path {count 64}} {
    if {![file readable $path]} {
        error "no offset table $path"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    if {[lindex $lines 0] ne "slice offset_mv offset_ps skew_ps"} {
        error "$path has no offset table header"
    }
    set columns [dict create offset_mv {} offset_ps {} skew_ps {}]
    set slice 0
    foreach line [lrange $lines 1 end] {
        if {[llength $line] != 4} {
            error "line [expr {$slice + 2}] of $path has [llength $line] fields, not 4"
        }
        lassign $line number millivolts picoseconds skew
        if {$number ne $slice} {
            error "line [expr {$slice + 2}] of $path is slice '$number', not $slice"
        }
        foreach name {offset_mv offset_ps skew_ps} value [list $millivolts $picoseconds $skew] {
            if {![string is double -strict $value]} {
                error "slice $slice of $path holds '$value'"
            }
            dict lappend columns $name $value
        }
        incr slice
    }
    if {$slice != $count} {
        error "$path holds $slice slices, not $count"
    }
    return $columns
}

proc ::rt::count_from {start count} {
    set result {}
    for {set index $start} {$index < $start + $count} {incr index} {
        lappend result $index
    }
    return $result
}
