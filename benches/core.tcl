#!/usr/bin/env tclsh
# run from the project root by signoff, which sets SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR

source [file join [file dirname [info script]] .. scripts rtmeasure.tcl]
source [file join [file dirname [info script]] .. scripts deckrun.tcl]

# period of the free-running ring over eight periods from a start time, and the tap 8 lag there
proc ring_measure {name from} {
    return [join [list \
        "meas tran ring_first when v(ph0)=v(ph8) rise=1 from=$from" \
        "meas tran ring_last when v(ph0)=v(ph8) rise=9 from=$from" \
        "let period = (ring_last - ring_first)/8" \
        "meas tran reference when v(ref_p)=v(ref_n) rise=2 from=$from" \
        "let window = reference - 2e-9" \
        "meas tran tap when v(lt7)=v(lt15) rise=1 from=\$&window" \
        "let lag = tap - reference" \
        "echo \"${name}_period = \$&period\"" \
        "echo \"${name}_lag = \$&lag\""] \n]
}

proc main {} {
    set supply [::deckrun::environment SIGNOFF_VDD]

    # Trim, kick the ring and read it long after the kick, then the same with the trim detuned by 1 % of
    # the line delay. Each run starts from its own operating point, so both see the same start.
    set control [join [list \
        [::deckrun::operating_point_control $supply] \
        "setplot const" \
        "let detuned = trim1 + 20e-12/slope" \
        "alter @vkick\[pulse\] = \[ 0 $supply 2n 100p 100p 4n 1u \]" \
        "save v(ph0) v(ph8) v(ref_p) v(ref_n) v(lt7) v(lt15)" \
        "tran 0.1n 100n 0 20p" \
        [ring_measure trimmed 56n] \
        "setplot const" \
        "alter vtrim dc = \$&detuned" \
        "tran 0.1n 100n 0 20p" \
        [ring_measure detuned 56n]] \n]
    set body "[::deckrun::line_circuit lineload]\n.options klu\n.control\n$control\n.endc\n"
    set output [::deckrun::run core [::deckrun::deck "rimtimer core, ring beside the trimmed line" $body]]
    set point [::deckrun::operating_values $output]

    set period [::deckrun::value $output trimmed_period]
    set lag [::deckrun::value $output trimmed_lag]
    set detuned_period [::deckrun::value $output detuned_period]
    set detuned_lag [::deckrun::value $output detuned_lag]
    if {abs($detuned_lag - $lag) < 5e-12} {
        error "the detuned trim moved the line by only [expr {1e12 * ($detuned_lag - $lag)}] ps"
    }
    ::rt::figure search_code [dict get $point code]
    ::rt::figure trim_vctrl_v [dict get $point vctrl]
    ::rt::figure ring_period_ns [expr {1e9 * $period}]
    ::rt::figure ring_freq_mhz [expr {1e-6 / $period}]
    ::rt::figure ring_line_ratio [::rt::delay_ratio $period 2e-9]
    ::rt::figure ring_follow [::rt::follow_ratio $period $detuned_period $lag $detuned_lag 2e-9]
}

if {[catch main message]} {
    puts stderr "core: $message"
    exit 1
}
