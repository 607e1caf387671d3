package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. scripts rtmeasure.tcl]

proc near {a b {tolerance 1e-9}} {
    expr {abs($a - $b) <= $tolerance}
}

proc ramp_wave {period cycles points_per_cycle} {
    set times {}
    set values {}
    set total [expr {$cycles * $points_per_cycle}]
    for {set index 0} {$index <= $total} {incr index} {
        set time [expr {$index * $period / $points_per_cycle}]
        lappend times $time
        lappend values [expr {sin(6.283185307179586 * $time / $period)}]
    }
    return [list $times $values]
}

test crossings-rise {rising crossings of a sine fall on whole periods} -body {
    lassign [ramp_wave 4e-9 3 400] times values
    set found [::rt::crossings $times $values rise]
    list [llength $found] [near [lindex $found 0] 4e-9 1e-12] [near [lindex $found 1] 8e-9 1e-12]
} -result {2 1 1}

test crossings-fall {falling crossings lie half a period later} -body {
    lassign [ramp_wave 4e-9 3 400] times values
    set found [::rt::crossings $times $values fall]
    list [llength $found] [near [lindex $found 0] 2e-9 1e-12]
} -result {3 1}

test crossings-level {a level shifts the crossing} -body {
    set found [::rt::crossings {0 1 2} {0.0 1.0 2.0} rise 0.5]
    near [lindex $found 0] 0.5
} -result 1

test crossings-garbled {unequal lists fail} -body {
    ::rt::crossings {0 1 2} {0 1} rise
} -returnCodes error -match glob -result {crossings need*}

test crossings-edge {an unknown edge fails} -body {
    ::rt::crossings {0 1} {0 1} up
} -returnCodes error -match glob -result {edge must be*}

proc thermometer {start} {
    set bits {}
    for {set index 0} {$index < 64} {incr index} {
        lappend bits [expr {(($index - $start + 64) % 64) < 32}]
    }
    return $bits
}

test decode-clean {a clean code decodes to its start} -body {
    list [::rt::decode [thermometer 0]] [::rt::decode [thermometer 17]] [::rt::decode [thermometer 63]]
} -result {{0 0} {17 0} {63 0}}

test decode-inverted {the inverted pattern is half a period away} -body {
    set bits {}
    foreach bit [thermometer 5] {
        lappend bits [expr {1 - $bit}]
    }
    ::rt::decode $bits
} -result {37 0}

test decode-bubble {one bubble keeps the start and counts} -body {
    set bits [lreplace [thermometer 20] 30 30 0]
    ::rt::decode $bits
} -result {20 1}

test decode-short {63 bits fail} -body {
    ::rt::decode [lrange [thermometer 3] 1 end]
} -returnCodes error -match glob -result {a code needs 64 bits*}

test decode-garbled {a bit that is not 0 or 1 fails} -body {
    ::rt::decode [lreplace [thermometer 3] 4 4 x]
} -returnCodes error -match glob -result {bit 'x'*}

test decode-noise {an alternating pattern is no thermometer} -body {
    set bits {}
    for {set index 0} {$index < 64} {incr index} {
        lappend bits [expr {$index % 2}]
    }
    ::rt::decode $bits
} -returnCodes error -match glob -result {*no circular thermometer}

test wrap-range {wrapping lands in half a period either side} -body {
    list [::rt::wrap 63.0] [::rt::wrap -40.0] [::rt::wrap 10.0]
} -result {-1.0 24.0 10.0}

test ring-phase {a hit a quarter period after a crossing is code 16} -body {
    set phases [::rt::ring_phase {1e-9 6e-9} {0 4e-9 8e-9}]
    list [near [lindex $phases 0] 16.0 1e-9] [near [lindex $phases 1] 32.0 1e-9]
} -result {1 1}

test ring-phase-outside {a hit before the first crossing fails} -body {
    ::rt::ring_phase {1e-9} {2e-9 6e-9}
} -returnCodes error -match glob -result {*outside the ring crossings}

test code-errors-ideal {an ideal quantiser stays within half a code} -body {
    set phases {}
    set codes {}
    for {set index 0} {$index < 100} {incr index} {
        set phase [expr {fmod($index * 32.64, 64.0)}]
        lappend phases $phase
        lappend codes [expr {(int(floor($phase)) + 7) % 64}]
    }
    lassign [::rt::code_errors $codes $phases] offset errors
    list [expr {[::rt::worst $errors] <= 0.5}] [near $offset 6.5 0.1]
} -result {1 1}

test code-errors-wrong {one code two steps off shows as near two} -body {
    set phases {}
    set codes {}
    for {set index 0} {$index < 64} {incr index} {
        lappend phases [expr {$index + 0.5}]
        lappend codes $index
    }
    lset codes 10 12
    lassign [::rt::code_errors $codes $phases] offset errors
    near [::rt::worst $errors] 2.0 0.05
} -result 1

test code-errors-sign {a converter running backwards fails badly} -body {
    set phases {}
    set codes {}
    for {set index 0} {$index < 64} {incr index} {
        lappend phases [expr {$index + 0.5}]
        lappend codes [expr {(64 - $index) % 64}]
    }
    lassign [::rt::code_errors $codes $phases] offset errors
    expr {[::rt::worst $errors] > 8}
} -result 1

test code-errors-count {unequal lists fail} -body {
    ::rt::code_errors {1 2} {1.0}
} -returnCodes error -match glob -result {codes and phases differ*}

test worst-order {the worst is found in either order} -body {
    list [::rt::worst {0.2 -0.7 0.5}] [::rt::worst {0.5 -0.7 0.2}] [::rt::worst {-0.7 0.2}]
} -result {0.7 0.7 0.7}

test worst-empty {no values fail} -body {
    ::rt::worst {}
} -returnCodes error -result {no values}

test stimulated {phases round to the codes they reach} -body {
    ::rt::codes_stimulated {0.2 1.6 63.7 2.4} 0.0
} -result {0 2}

test missing {missing codes are listed} -body {
    set read {}
    for {set code 0} {$code < 64} {incr code} {
        if {$code != 5 && $code != 40} {
            lappend read $code
        }
    }
    ::rt::missing_codes $read
} -result {5 40}

test intervals-even {even crossings give equal intervals} -body {
    set crossings {}
    for {set index 0} {$index < 64} {incr index} {
        lappend crossings [expr {$index * 62.5e-12}]
    }
    set intervals [::rt::intervals $crossings 4e-9]
    list [near [::rt::minimum $intervals] 62.5e-12 1e-15] [near [::rt::maximum $intervals] 62.5e-12 1e-15]
} -result {1 1}

test intervals-shifted {one late node gives one long and one short interval, in either place} -body {
    set result {}
    foreach late {3 60} {
        set crossings {}
        for {set index 0} {$index < 64} {incr index} {
            lappend crossings [expr {$index * 62.5e-12 + ($index == $late ? 20e-12 : 0.0)}]
        }
        set intervals [::rt::intervals $crossings 4e-9]
        lappend result [near [::rt::minimum $intervals] 42.5e-12 1e-15] [near [::rt::maximum $intervals] 82.5e-12 1e-15]
    }
    set result
} -result {1 1 1 1}

test intervals-wrap {the last interval wraps to the first node} -body {
    set crossings {}
    for {set index 0} {$index < 4} {incr index} {
        lappend crossings [expr {1e-9 + $index * 1e-9}]
    }
    near [lindex [::rt::intervals $crossings 4e-9] 3] 1e-9 1e-15
} -result 1

test intervals-period {a zero period fails} -body {
    ::rt::intervals {0 1} 0
} -returnCodes error -result {period must be positive}

test level-ambiguous {a level between thresholds fails} -body {
    list [::rt::level 1.7 1.8] [::rt::level 0.1 1.8] [catch {::rt::level 0.9 1.8}]
} -result {1 0 1}

set table_dir [makeDirectory tables]

test table-read {a wrdata table reads by column name} -body {
    set path [makeFile "time v(a) v(b)\n0 1 2\n1e-9 3 4\n" table.txt $table_dir]
    set table [::rt::read_table $path]
    list [::rt::column $table v(b)] [::rt::column $table time]
} -result {{2 4} {0 1e-9}}

test table-missing {a missing file fails} -body {
    ::rt::read_table [file join $table_dir none.txt]
} -returnCodes error -match glob -result {no data file*}

test table-garbled {a short line fails} -body {
    set path [makeFile "time v(a)\n0 1\n1e-9\n" short.txt $table_dir]
    ::rt::read_table $path
} -returnCodes error -match glob -result {*has 1 fields, not 2}

test table-text {a word in place of a number fails} -body {
    set path [makeFile "time v(a)\n0 nan-ish\n" word.txt $table_dir]
    ::rt::read_table $path
} -returnCodes error -match glob -result {*holds 'nan-ish'}

test table-empty {a header alone fails} -body {
    set path [makeFile "time v(a)\n" empty.txt $table_dir]
    ::rt::read_table $path
} -returnCodes error -match glob -result {no data in*}

test table-column {an unknown column fails} -body {
    set path [makeFile "time v(a)\n0 1\n" one.txt $table_dir]
    ::rt::column [::rt::read_table $path] v(z)
} -returnCodes error -result {no column v(z)}



proc exponential {tau start stop step final} {
    set times {}
    set values {}
    for {set time 0.0} {$time <= $stop} {set time [expr {$time + $step}]} {
        lappend times $time
        lappend values [expr {$time < $start ? 0.0 : $final * (1 - exp(-($time - $start) / $tau))}]
    }
    return [list $times $values]
}

test settle-exponential {a first-order rise settles to 0.5% after 5.3 time constants} -body {
    lassign [exponential 4e-9 10e-9 200e-9 0.05e-9 300e-6] times values
    set settle [::rt::settle_time $times $values 10e-9 200e-9 0.005]
    near $settle [expr {4e-9 * log(200.0)}] 0.1e-9
} -result 1

test settle-tolerance {a tolerance twice as wide settles 0.69 time constants sooner} -body {
    lassign [exponential 4e-9 10e-9 200e-9 0.05e-9 300e-6] times values
    set tight [::rt::settle_time $times $values 10e-9 200e-9 0.005]
    set wide [::rt::settle_time $times $values 10e-9 200e-9 0.01]
    near [expr {$tight - $wide}] [expr {4e-9 * log(2.0)}] 0.1e-9
} -result 1

test settle-falling {a falling step settles the same way} -body {
    lassign [exponential 4e-9 10e-9 200e-9 0.05e-9 300e-6] times values
    set falling {}
    foreach value $values {
        lappend falling [expr {400e-6 - $value}]
    }
    set settle [::rt::settle_time $times $falling 10e-9 200e-9 0.005]
    near $settle [expr {4e-9 * log(300.0 / 0.5)}] 0.1e-9
} -result 1

test settle-never {a ramp that never settles fails} -body {
    set times {}
    set values {}
    for {set index 0} {$index <= 100} {incr index} {
        lappend times [expr {$index * 1e-9}]
        lappend values [expr {$index % 2 ? 1.0 : 1.2}]
    }
    ::rt::settle_time $times $values 0 100e-9 0.005
} -returnCodes error -match glob -result {*never settles*}

test settle-window {an empty final window fails} -body {
    ::rt::settle_time {0 1e-9} {0 1} 0 50e-9 0.005
} -returnCodes error -match glob -result {no samples*}

proc code_table {starts times} {
    set table [dict create time $times]
    for {set slice 0} {$slice < 64} {incr slice} {
        set column {}
        foreach start $starts {
            lappend column [expr {(($slice - $start + 64) % 64) < 32 ? 1.8 : 0.0}]
        }
        dict set table v(code$slice) $column
    }
    return $table
}

test codes-after {each hit reads the sample just before hit plus delay} -body {
    set table [code_table {5 9 40 41} {0 1e-9 2e-9 3e-9}]
    list [::rt::codes_after $table {0 1e-9} 1e-9 1.8] [::rt::codes_after $table {0.5e-9} 2.5e-9 1.8]
} -result {{9 40} 41}

test codes-after-exact {a sample on the exact target time is taken, not the one before} -body {
    set table [code_table {5 9 40} {0 4.125e-9 8.25e-9}]
    ::rt::codes_after $table {0.125e-9 4.25e-9} 4.0e-9 1.8
} -result {9 40}

test codes-after-late {a hit whose sample lies far before the target fails} -body {
    set table [code_table {5 9} {0 1e-9}]
    ::rt::codes_after $table {3e-9} 1e-9 1.8
} -returnCodes error -match glob -result {no code sample*}

test codes-after-level {a code bit between the logic levels fails} -body {
    set table [code_table {5} {0}]
    dict set table v(code3) {0.9}
    ::rt::codes_after $table {0} 0 1.8
} -returnCodes error -match glob -result {level 0.9*}
test words-after-bubbles {the bubbles of each word are counted and summed} -body {
    set table [code_table {5 9} {0 1e-9}]
    set column [dict get $table v(code20)]
    dict set table v(code20) [lreplace $column 1 1 [expr {1.8 - [lindex $column 1]}]]
    set words [::rt::words_after $table {0 1e-9} 0 1.8]
    list [::rt::codes_of $words] [::rt::bubbles_of $words]
} -result {{5 9} 1}

test bubbles-clean {clean words carry no bubble} -body {
    ::rt::bubbles_of {{3 0} {40 0}}
} -result 0

test bubbles-garbled {a word without its bubble count fails} -body {
    ::rt::bubbles_of {{3 0} 40}
} -returnCodes error -match glob -result {word '40'*}

test delay-ratio {a ring of exactly twice the line delay reads 1} -body {
    list [::rt::delay_ratio 4e-9 2e-9] [near [::rt::delay_ratio 4.08e-9 2e-9] 1.02 1e-9]
} -result {1.0 1}

test delay-ratio-order {a line slower than the ring reads below 1, the swapped delays above} -body {
    list [expr {[::rt::delay_ratio 4e-9 2.2e-9] < 1}] [expr {[::rt::delay_ratio 4.4e-9 2e-9] > 1}]
} -result {1 1}

test delay-ratio-garbled {a zero delay fails} -body {
    ::rt::delay_ratio 4e-9 0
} -returnCodes error -match glob -result {delays must be*}

test follow-ratio {a ring that follows a 1 % slower line exactly reads 1, one held at its period 0} -body {
    list [near [::rt::follow_ratio 4e-9 4.04e-9 0 20e-12 2e-9] 1.0 1e-6] \
        [near [::rt::follow_ratio 4e-9 4e-9 0 20e-12 2e-9] 0.0 1e-9] \
        [near [::rt::follow_ratio 4e-9 3.96e-9 0 -20e-12 2e-9] 1.0 1e-6]
} -result {1 1 1}

test follow-ratio-sign {a ring that moves against the line reads negative} -body {
    expr {[::rt::follow_ratio 4e-9 3.96e-9 0 20e-12 2e-9] < 0}
} -result 1

test follow-ratio-still {a line that did not move fails} -body {
    ::rt::follow_ratio 4e-9 4.04e-9 1e-12 1e-12 2e-9
} -returnCodes error -match glob -result {the line delay did not change}

proc edges {start step count} {
    set result {}
    for {set index 0} {$index < $count} {incr index} {
        lappend result [expr {$start + $index * $step}]
    }
    return $result
}

test divider {a 250 MHz ck_line with ck_ref 2 ns behind} -body {
    lassign [::rt::divider [edges 0.3e-9 4e-9 30] [edges 2.3e-9 4e-9 30]] frequency delay
    list [near $frequency 250e6 1] [near $delay 2e-9 1e-15]
} -result {1 1}

test divider-order {ck_ref ahead of ck_line reads the delay to the next ck_ref edge} -body {
    lassign [::rt::divider [edges 2.3e-9 4e-9 30] [edges 0.3e-9 4e-9 31]] frequency delay
    near $delay 2e-9 1e-15
} -result 1

test divider-short {too few edges fail} -body {
    ::rt::divider [edges 0 4e-9 10] [edges 2e-9 4e-9 10]
} -returnCodes error -match glob -result {the divider gave too few*}

test phase-error {a tap 3 ps late reads +3 ps, 3 ps early -3 ps} -body {
    set references [edges 100e-9 4e-9 20]
    list [near [::rt::phase_error $references [edges 100.003e-9 4e-9 20] 100e-9 170e-9] 3e-12 1e-16] \
        [near [::rt::phase_error $references [edges 99.997e-9 4e-9 20] 100e-9 170e-9] -3e-12 1e-16]
} -result {1 1}

test phase-error-window {compares outside the window are left out} -body {
    set references [edges 0 4e-9 40]
    set taps {}
    foreach reference $references {
        lappend taps [expr {$reference + ($reference < 80e-9 ? 50e-12 : 2e-12)}]
    }
    near [::rt::phase_error $references $taps 80e-9 160e-9] 2e-12 1e-16
} -result 1

test phase-error-few {a window with too few compares fails} -body {
    ::rt::phase_error [edges 0 4e-9 5] [edges 0 4e-9 5] 0 20e-9
} -returnCodes error -match glob -result {only 5 compares*}

test frequency {crossings 4 ns apart read 250 MHz inside the window only} -body {
    set crossings [concat [edges 0 3.9e-9 10] [edges 40e-9 4e-9 10]]
    near [::rt::frequency $crossings 40e-9 80e-9] 250e6 1
} -result 1

test frequency-few {a window with too few crossings fails} -body {
    ::rt::frequency [edges 0 4e-9 3] 0 20e-9
} -returnCodes error -match glob -result {only 3 crossings*}

test crossing-jitter {1 mV over 1 V/ns is 1 ps, and 16 crossings are 4 ps} -body {
    list [near [::rt::crossing_jitter 1e-3 1e9 1] 1.0 1e-9] [near [::rt::crossing_jitter 1e-3 -1e9 16] 4.0 1e-9]
} -result {1 1}

test crossing-jitter-flat {a flat crossing fails} -body {
    ::rt::crossing_jitter 1e-3 0 1
} -returnCodes error -match glob -result {a crossing with no slope*}

test mean-period-window {the mean runs over count periods from the first crossing at or after start} -body {
    set first [::rt::mean_period {0 4e-9 8e-9 12e-9 16e-9} 3e-9 2]
    set second [::rt::mean_period {0 4e-9 8.2e-9 12.6e-9} 0 3]
    list [near $first 4e-9 1e-15] [near $second 4.2e-9 1e-15]
} -result {1 1}

test mean-period-exact {a crossing exactly at start is the first one} -body {
    near [::rt::mean_period {0 4e-9 9e-9} 4e-9 1] 5e-9 1e-15
} -result 1

test mean-period-short {too few crossings after start fail} -body {
    ::rt::mean_period {0 4e-9 8e-9} 1e-9 2
} -returnCodes error -match glob -result {fewer than 3 crossings*}

test mean-period-count {a count of no periods fails} -body {
    ::rt::mean_period {0 4e-9 8e-9} 0 0
} -returnCodes error -match glob -result {count must be*}

test mean-period-stop {a window that ends by stop is read, one that ends after it fails} -body {
    set inside [::rt::mean_period {0 4e-9 8.4e-9 12.6e-9} 1e-9 2 12.6e-9]
    list [near $inside 4.3e-9 1e-15] [catch {::rt::mean_period {0 4e-9 8.4e-9 12.6e-9} 1e-9 2 12e-9} message] $message
} -result {1 1 {the window from 1.0 ns ends at 12.6 ns, after 12.0 ns}}

test change-pct-sign {a longer period is a positive change, a shorter one negative} -body {
    list [near [::rt::change_pct 4e-9 4.008e-9] 0.2] [near [::rt::change_pct 4.008e-9 4e-9] -0.19960 1e-5]
} -result {1 1}

test change-pct-zero {a zero reference fails} -body {
    ::rt::change_pct 0 4e-9
} -returnCodes error -result {the reference is zero}

test ring-snapshot-wave {each phase lags the one before, ph4 at the low level and ph12 at vdd} -body {
    set lines [split [::rt::ring_snapshot 1.8] \n]
    list [llength $lines] [lindex $lines 0] [lindex $lines 4] [lindex $lines 8] [lindex $lines 12] [lindex $lines 2]
} -result {16 {.ic v(ph0)=1.3500} {.ic v(ph4)=0.9000} {.ic v(ph8)=1.3500} {.ic v(ph12)=1.8000} {.ic v(ph2)=1.0318}}

test ring-snapshot-advance {a wave a quarter period ahead holds at each phase what the phase four behind held} -body {
    set ahead [split [::rt::ring_snapshot 1.8 0.25] \n]
    set behind [split [::rt::ring_snapshot 1.8 -0.25] \n]
    list [lindex $ahead 0] [lindex $ahead 4] [lindex $ahead 8] [lindex $ahead 6] [lindex $behind 0] [lindex $behind 6]
} -result {{.ic v(ph0)=1.8000} {.ic v(ph4)=1.3500} {.ic v(ph8)=0.9000} {.ic v(ph6)=1.0318} {.ic v(ph0)=0.9000} {.ic v(ph6)=1.6682}}

test ring-snapshot-garbled {an advance that is no number fails} -body {
    ::rt::ring_snapshot 1.8 quarter
} -returnCodes error -result {advance 'quarter' is no fraction of a period}

proc ring_crossings {period count shift after} {
    set result {}
    for {set index 0} {$index < $count} {incr index} {
        set time [expr {$index * $period}]
        if {$time > $after} {
            set time [expr {$time + $shift}]
        }
        lappend result $time
    }
    return $result
}

test phase-loss-late {a ring that runs 27 ps late after the hit has lost 27 ps} -body {
    set crossings [ring_crossings 3.9e-9 8 27e-12 9e-9]
    near [::rt::phase_loss $crossings 9e-9 10e-9 0.5e-9 2] 27e-12 1e-15
} -result 1

test phase-loss-early {a ring that runs ahead after the hit shows a negative loss} -body {
    set crossings [ring_crossings 4e-9 8 -15e-12 9e-9]
    near [::rt::phase_loss $crossings 9e-9 10e-9 0.5e-9 2] -15e-12 1e-15
} -result 1

test phase-loss-none {a ring the hit left alone loses nothing over several periods} -body {
    set crossings [ring_crossings 4.1e-9 10 0 0]
    near [::rt::phase_loss $crossings 13e-9 14e-9 0.5e-9 3] 0 1e-15
} -result 1

test phase-loss-inside {a crossing during the hit is skipped but still counted as a period} -body {
    set crossings [ring_crossings 4e-9 8 10e-12 8.2e-9]
    near [::rt::phase_loss $crossings 7.9e-9 8.5e-9 0.5e-9 2] 10e-12 1e-15
} -result 1

test phase-loss-drift {a period that drifts steadily, as while the loop settles, loses nothing} -body {
    set crossings {}
    for {set index 0} {$index < 6} {incr index} {
        lappend crossings [expr {4e-9 * $index + 3e-12 * $index * $index}]
    }
    set middle [expr {[lindex $crossings 2] + 0.5 * ([lindex $crossings 2] - [lindex $crossings 1])}]
    near [::rt::phase_loss $crossings [expr {$middle - 0.5e-9}] [expr {$middle + 0.5e-9}] 0 2] 0 1e-16
} -result 1

test phase-loss-after {too few crossings after the hit fail} -body {
    ::rt::phase_loss {0 4e-9 8e-9 12e-9} 9e-9 10e-9 0.5e-9 2
} -returnCodes error -match glob -result {1 crossings after the hit*}

test phase-loss-before {too few crossings before the hit fail} -body {
    ::rt::phase_loss {2e-9 12e-9 16e-9} 3e-9 4e-9 0.5e-9 2
} -returnCodes error -match glob -result {1 crossings before the hit*}

test phase-loss-backwards {a hit that ends before it starts fails} -body {
    ::rt::phase_loss {0 4e-9 8e-9 12e-9 16e-9} 9e-9 8e-9 0.5e-9 2
} -returnCodes error -result {the hit ends before it starts}

test worst-signed-order {the value of largest magnitude keeps its sign in either order} -body {
    list [::rt::worst_signed {3.0 -7.0 5.0}] [::rt::worst_signed {5.0 -7.0 3.0}] [::rt::worst_signed {-2.0 2.5}] [::rt::worst_signed {2.5 -2.0}]
} -result {-7.0 -7.0 2.5 2.5}

test worst-signed-garbled {a value that is no number fails} -body {
    ::rt::worst_signed {1.0 x}
} -returnCodes error -result {'x' is no number}

test worst-signed-empty {no values fail} -body {
    ::rt::worst_signed {}
} -returnCodes error -result {no values}

test pair-skew-worst {the worst signed skew is found in either order} -body {
    set late [::rt::pair_skew {1e-9 5e-9 9e-9} {0.995e-9 5.012e-9 9.003e-9} 100e-12]
    set early [::rt::pair_skew {9e-9 5e-9 1e-9} {9.003e-9 5.012e-9 0.995e-9} 100e-12]
    list [near $late -12e-12 1e-16] [near $early -12e-12 1e-16]
} -result {1 1}

test pair-skew-late {an edge after its partner gives a positive skew} -body {
    near [::rt::pair_skew {1.03e-9} {1e-9 5e-9} 100e-12] 30e-12 1e-16
} -result 1

test pair-skew-missing {an edge without a partner inside the window fails} -body {
    ::rt::pair_skew {1e-9 5e-9} {1e-9} 100e-12
} -returnCodes error -match glob -result {the edge at 5.0 ns has no partner*}

cleanupTests
