#!/usr/bin/env tclsh
# run from the project root by signoff, which sets SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR

source [file join [file dirname [info script]] .. scripts rtmeasure.tcl]
source [file join [file dirname [info script]] .. scripts deckrun.tcl]

# ring period over eight periods from a start time, its halves, and the tap 8 lag there.
# Every measure has its own name, because a failed meas keeps the value of an earlier one.
proc ring_measure {name from} {
    return [join [list \
        "meas tran ${name}_first when v(ph0)=v(ph8) rise=1 from=$from" \
        "meas tran ${name}_middle when v(ph0)=v(ph8) rise=5 from=$from" \
        "meas tran ${name}_last when v(ph0)=v(ph8) rise=9 from=$from" \
        "let period = (${name}_last - ${name}_first)/8" \
        "let drift = (${name}_last - 2*${name}_middle + ${name}_first)/(${name}_last - ${name}_first)" \
        "meas tran ${name}_reference when v(ref_p)=v(ref_n) rise=2 from=$from" \
        "let window = ${name}_reference - 2e-9" \
        "meas tran ${name}_tap when v(lt7)=v(lt15) rise=1 from=\$&window" \
        "let lag = ${name}_tap - ${name}_reference" \
        "echo \"${name}_period = \$&period\"" \
        "echo \"${name}_drift = \$&drift\"" \
        "echo \"${name}_lag = \$&lag\""] \n]
}

# The ring period settles within 0.1 % by 10 ns after the kick at 2 ns, so each run reads it from 14 ns,
# and 53 ns hold nine crossings down to 231 MHz.
# A 50 ps step cap gave the same period as 20 ps within 0.05 %.
proc ring_run {name trim} {
    return [join [list \
        "alter vtrim dc = $trim" \
        "tran 0.1n 53n 0 50p" \
        [ring_measure $name 14n]] \n]
}

proc main {} {
    set supply [::deckrun::environment SIGNOFF_VDD]

    # search and trim with plain caps on the ring, which is not kicked there and loads the bias only at dc
    set point [::deckrun::operating_point $supply]
    set code [dict get $point code]
    set trim [dict get $point vctrl]
    set detuned [format %.6g [expr {$trim + 20e-12 / [dict get $point slope]}]]

    # trimmed and detuned ring beside the line, each from its own operating point
    set lines [list "setplot const" "let code = $code"]
    lappend lines {*}[::deckrun::dac_lines code $supply]
    lappend lines \
        "alter vhold dc = 0" \
        "alter rtrim 1k" \
        "alter @vkick\[pulse\] = \[ 0 $supply 2n 100p 100p 4n 1u \]" \
        "save v(ph0) v(ph8) v(ref_p) v(ref_n) v(lt7) v(lt15)" \
        [ring_run trimmed $trim] \
        [ring_run detuned $detuned]
    set body "[::deckrun::line_circuit lineload]\n.options klu\n.control\n[join $lines \n]\n.endc\n"
    set output [::deckrun::run core [::deckrun::deck "rimtimer core, ring beside the trimmed line" $body]]

    foreach name {trimmed detuned} {
        set drift [::deckrun::value $output ${name}_drift]
        if {abs($drift) > 2e-3} {
            error "the $name ring period moved by [expr {100 * $drift}] % between the halves of its window"
        }
    }
    set period [::deckrun::value $output trimmed_period]
    set lag [::deckrun::value $output trimmed_lag]
    set detuned_period [::deckrun::value $output detuned_period]
    set detuned_lag [::deckrun::value $output detuned_lag]
    if {abs($detuned_lag - $lag) < 5e-12} {
        error "the detuned trim moved the line by only [expr {1e12 * ($detuned_lag - $lag)}] ps"
    }
    ::rt::figure search_code $code
    ::rt::figure trim_vctrl_v $trim
    ::rt::figure ring_period_ns [expr {1e9 * $period}]
    ::rt::figure ring_freq_mhz [expr {1e-6 / $period}]
    ::rt::figure ring_line_ratio [::rt::delay_ratio $period [expr {2e-9 + $lag}]]
    ::rt::figure ring_follow [::rt::follow_ratio $period $detuned_period $lag $detuned_lag 2e-9]
}

if {[catch main message]} {
    puts stderr "core: $message"
    exit 1
}
