package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. scripts rtmeasure.tcl]
source [file join [file dirname [info script]] .. scripts offsets.tcl]

proc near {a b {tolerance 1e-9}} {
    expr {abs($a - $b) <= $tolerance}
}

proc range {count} {
    set result {}
    for {set index 0} {$index < $count} {incr index} {
        lappend result $index
    }
    return $result
}

# a ramp of count hits from start in steps, and the decisions of a slice with this offset
proc ramp {start step count offset} {
    set inputs {}
    set decisions {}
    for {set index 0} {$index < $count} {incr index} {
        set input [expr {$start + $index * $step}]
        lappend inputs $input
        lappend decisions [expr {$input > $offset}]
    }
    return [list $inputs $decisions]
}

test values-at {a line is sampled exactly between its points} -body {
    set found [::rt::values_at {0 1 2 4} {0.0 2.0 4.0 8.0} {0.5 3.0 4.0}]
    list [near [lindex $found 0] 1.0] [near [lindex $found 1] 6.0] [near [lindex $found 2] 8.0]
} -result {1 1 1}

test values-at-outside {a time beyond the waveform fails} -body {
    ::rt::values_at {0 1 2} {0 1 2} {2.5}
} -returnCodes error -match glob -result {*outside the waveform}

test values-at-garbled {unequal lists fail} -body {
    ::rt::values_at {0 1 2} {0 1} {0.5}
} -returnCodes error -match glob -result {sampling needs*}

test slopes-sine {the slope of a sine at its crossings is its amplitude times omega, with its sign} -body {
    set times {}
    set values {}
    for {set index 0} {$index <= 800} {incr index} {
        set time [expr {$index * 4e-9 / 400}]
        lappend times $time
        lappend values [expr {0.3 * sin(6.283185307179586 * $time / 4e-9)}]
    }
    set expected [expr {0.3 * 6.283185307179586 / 4e-9}]
    set rising [::rt::crossing_slopes $times $values rise]
    set falling [::rt::crossing_slopes $times $values fall]
    list [llength $rising] [expr {abs([lindex $rising 0] / $expected - 1) < 1e-3}] \
        [llength $falling] [expr {abs([lindex $falling 0] / -$expected - 1) < 1e-3}]
} -result {1 1 2 1}

test slopes-garbled {unequal lists fail} -body {
    ::rt::crossing_slopes {0 1 2} {0 1} rise
} -returnCodes error -match glob -result {slopes need*}

test offset-rising {a known offset lies inside the step around the flip} -body {
    lassign [ramp -30e-3 2e-3 31 7.3e-3] inputs decisions
    lassign [::rt::slice_offset $inputs $decisions] offset step
    list [near $offset 7e-3 1e-9] [near $step 2e-3 1e-9] [expr {abs($offset - 7.3e-3) <= $step / 2}]
} -result {1 1 1}

test offset-tenth {an offset in the middle of a step is found within a tenth of the step} -body {
    lassign [ramp -30e-3 2e-3 31 -4.95e-3] inputs decisions
    lassign [::rt::slice_offset $inputs $decisions] offset step
    expr {abs($offset + 4.95e-3) < 0.1 * $step}
} -result 1

test offset-falling {a falling ramp gives the same offset} -body {
    lassign [ramp 30e-3 -2e-3 31 7.3e-3] inputs decisions
    lassign [::rt::slice_offset $inputs $decisions] offset step
    near $offset 7e-3 1e-9
} -result 1

test offset-merged {a falling ramp between the points of a rising one halves the step} -body {
    lassign [ramp -30e-3 2e-3 31 7.3e-3] inputs decisions
    lassign [ramp 29e-3 -2e-3 30 7.3e-3] more more_decisions
    lassign [::rt::slice_offset [concat $inputs $more] [concat $decisions $more_decisions]] offset step
    list [near $offset 7.5e-3 1e-9] [near $step 1e-3 1e-9]
} -result {1 1}

test offset-negative {a negative offset keeps its sign} -body {
    lassign [ramp -30e-3 2e-3 31 -12.6e-3] inputs decisions
    near [lindex [::rt::slice_offset $inputs $decisions] 0] -13e-3 1e-9
} -result 1

test offset-swapped {decisions that fall as the input rises fail} -body {
    lassign [ramp -30e-3 2e-3 31 7.3e-3] inputs decisions
    ::rt::slice_offset $inputs [lmap decision $decisions {expr {1 - $decision}}]
} -returnCodes error -match glob -result {*falls as the input rises*}

test offset-swapped-input {inputs of the wrong sign fail} -body {
    lassign [ramp -30e-3 2e-3 31 7.3e-3] inputs decisions
    ::rt::slice_offset [lmap input $inputs {expr {-$input}}] $decisions
} -returnCodes error -match glob -result {*falls as the input rises*}

test offset-never {a slice that never flips fails} -body {
    lassign [ramp -30e-3 2e-3 31 45e-3] inputs decisions
    ::rt::slice_offset $inputs $decisions
} -returnCodes error -match glob -result {*never flips*}

test offset-twice {a decision that flips back fails} -body {
    lassign [ramp -30e-3 2e-3 31 7.3e-3] inputs decisions
    ::rt::slice_offset $inputs [lreplace $decisions 25 25 0]
} -returnCodes error -match glob -result {*flips 3 times*}

test offset-swap {two neighbouring decisions in swapped order give their midpoint and a bracket over both} -body {
    lassign [ramp -30e-3 2e-3 31 7.3e-3] inputs decisions
    set decisions [lreplace $decisions 18 19 1 0]
    lassign [::rt::slice_offset $inputs $decisions] offset step
    list [near $offset 7e-3 1e-9] [near $step 6e-3 1e-9]
} -result {1 1}

test offset-swap-falling {a swap that starts with a falling decision fails} -body {
    lassign [ramp -30e-3 2e-3 31 7.3e-3] inputs decisions
    set decisions [lmap decision $decisions {expr {1 - $decision}}]
    ::rt::slice_offset $inputs [lreplace $decisions 18 19 0 1]
} -returnCodes error -match glob -result {*falls as the input rises*}

test offset-garbled {a decision that is no bit fails} -body {
    lassign [ramp -30e-3 2e-3 31 7.3e-3] inputs decisions
    ::rt::slice_offset $inputs [lreplace $decisions 3 3 0.5]
} -returnCodes error -match glob -result {decision '0.5'*}

test offset-short {unequal lists fail} -body {
    lassign [ramp -30e-3 2e-3 31 7.3e-3] inputs decisions
    ::rt::slice_offset $inputs [lrange $decisions 1 end]
} -returnCodes error -match glob -result {an offset needs*}

test skews-mean {skews are taken against the mean of the slices} -body {
    set found [::rt::skews {{1.0 1.2} {2.0 2.2} {3.0 3.2}}]
    list [near [lindex $found 0] -1.0] [near [lindex $found 1] 0.0] [near [lindex $found 2] 1.0]
} -result {1 1 1}

test skews-uneven {slices with unequal numbers of arrivals fail} -body {
    ::rt::skews {{1.0 1.2} {2.0}}
} -returnCodes error -match glob -result {every slice needs*}

test worst-orders {the worst magnitude is found in either order and either sign} -body {
    list [::rt::worst {1.0 -3.0 2.0}] [::rt::worst {2.0 -3.0 1.0}] [::rt::worst {-1.0 3.0 -2.0}] [::rt::worst {3.0 1.0 -2.0}]
} -result {3.0 3.0 3.0 3.0}

test rms-known {the rms of plus and minus two is two} -body {
    ::rt::rms {2.0 -2.0 2.0 -2.0}
} -result 2.0

test table-round {the offset table reads back as written} -body {
    set path [file join [temporaryDirectory] offsets.txt]
    set millivolts [lmap slice [range 64] {expr {0.5 * $slice - 16}}]
    set picoseconds [lmap value $millivolts {expr {$value / 0.94}}]
    set skews [lmap slice [range 64] {expr {0.01 * $slice}}]
    ::rt::write_offsets $path $millivolts $picoseconds $skews
    set table [::rt::read_offsets $path]
    list [llength [dict get $table offset_mv]] [lindex [dict get $table offset_mv] 1] \
        [lindex [dict get $table offset_ps] 0] [lindex [dict get $table skew_ps] 63]
} -cleanup {
    file delete $path
} -result {64 -15.5000 -17.0213 0.6300}

test table-missing {a missing table fails} -body {
    ::rt::read_offsets [file join [temporaryDirectory] none.txt]
} -returnCodes error -match glob -result {no offset table*}

test table-short {a table of 63 slices fails} -body {
    set path [file join [temporaryDirectory] short.txt]
    set values [lrepeat 63 1.0]
    ::rt::write_offsets $path $values $values $values
    ::rt::read_offsets $path
} -cleanup {
    file delete $path
} -returnCodes error -match glob -result {*holds 63 slices, not 64}

test table-garbled {a table with a word among its numbers fails} -body {
    set path [file join [temporaryDirectory] garbled.txt]
    set channel [open $path w]
    puts $channel "slice offset_mv offset_ps skew_ps"
    puts $channel "0 1.0 nan? 0.1"
    close $channel
    ::rt::read_offsets $path
} -cleanup {
    file delete $path
} -returnCodes error -match glob -result {slice 0 * holds 'nan?'}

test table-unequal {offsets and skews of unequal number are not written} -body {
    ::rt::write_offsets [file join [temporaryDirectory] unequal.txt] {1 2} {1 2} {1}
} -returnCodes error -match glob -result {*differ in number}

cleanupTests
