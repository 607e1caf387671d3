# DAC search with hold asserted, then vctrl trimmed with hold low so that the eight line cells delay
# one bench period; the hit benches start their runs from this point

proc search_trial {lines volts} {
    lappend lines "setplot const"
    for {set index 0} {$index < 5} {incr index} {
        lappend lines "let volts$index = $volts*(floor(trial/[expr {1 << $index}]) - 2*floor(trial/[expr {2 << $index}]))"
        lappend lines "alter vdac$index dc = \$&volts$index"
    }
    return $lines
}

# unrolled, because alter takes a source's name literally; search vectors live in the const plot
proc search_control {supply trim} {
    set lines {.control setplot\ const "let code = 0"}
    foreach bit {4 3 2 1 0} {
        lappend lines "setplot const"
        lappend lines "let trial = code + [expr {1 << $bit}]"
        set lines [search_trial $lines $supply]
        lappend lines "save v(ref_p) v(ref_n) v(lt7) v(lt15) v(vctrl)"
        lappend lines "tran 0.1n 16n 0 50p"
        lappend lines "meas tran reference when v(ref_p)=v(ref_n) rise=1 from=8n"
        lappend lines "let window = reference - 2e-9"
        lappend lines "meas tran tap when v(lt7)=v(lt15) rise=1 from=\$&window"
        lappend lines "meas tran centre find v(vctrl) at=15n"
        lappend lines "echo \"search_vmid = \$&centre\""
        lappend lines "let lag = tap - reference"
        lappend lines "echo \"trial \$&trial lag \$&lag\""
        lappend lines "if lag > 0"
        lappend lines "setplot const"
        lappend lines "let code = trial"
        lappend lines "end"
    }
    lappend lines "let trial = code"
    set lines [search_trial $lines $supply]
    lappend lines "echo \"search_code = \$&code\""
    if {!$trim} {
        lappend lines ".endc"
        return [join $lines \n]
    }

    # two trial levels of vctrl with hold low, from which the caller finds where the lag crosses zero
    lappend lines "alter vhold dc = 0"
    foreach {name level} [list low [expr {$supply / 2.0}] high [expr {$supply / 2.0 + 0.1}]] {
        lappend lines "alter vtrim dc = $level"
        lappend lines "tran 0.1n 16n 0 50p"
        lappend lines "meas tran reference when v(ref_p)=v(ref_n) rise=1 from=8n"
        lappend lines "let window = reference - 2e-9"
        lappend lines "meas tran tap when v(lt7)=v(lt15) rise=1 from=\$&window"
        lappend lines "let lag = tap - reference"
        lappend lines "echo \"trim_level_$name = $level\""
        lappend lines "echo \"trim_lag_$name = \$&lag\""
        lappend lines "echo \"trim_reference = \$&reference\""
    }
    lappend lines ".endc"
    return [join $lines \n]
}

proc operating_point {supply nets {trim 1}} {
    dict with nets {}
    set search [string map [list @PHASES@ $phases @TAPS@ $taps @HITS@ $hits @IDLE@ [join $idle_lines \n] @LOADS@ [join $load_lines \n]] {
vdd vdd 0 {vdd}
ven en 0 {vdd}
vclock clock_source 0 pulse(0 {vdd} 0.3n 50p 50p 0.95n 2n)
rclock clock_source clk_ref 100
vhold hold 0 {vdd}
vkick kick 0 0
vdac0 dac0 0 0
vdac1 dac1 0 0
vdac2 dac2 0 0
vdac3 dac3 0 0
vdac4 dac4 0 0
xdivider clk_ref en ck_line ck_line_b ck_ref ck_ref_b ck_div vdd 0 rt_ref_divider
xcore ck_line ck_line_b ck_ref ck_ref_b en hold kick dac0 dac1 dac2 dac3 dac4 vctrl vbref @PHASES@ @TAPS@ ref_p ref_n vdd 0 rt_core
xlineload @TAPS@ @HITS@ vdd 0 rt_line_load
* the slice array is left out, so the line load's hit inputs rest at their idle levels
vidle idle 0 0
vbusy busy 0 {vdd}
@IDLE@
@LOADS@
xloop vctrl 0 sky130_fd_pr__cap_mim_m3_1 w=12.5 l=6
* The trim source stands in for the pump, which is left out. It starts near vmid and is too weak to
* move vctrl while hold centres it during the search.
vtrim trim_source 0 {vdd/2}
rtrim trim_source vctrl 1meg
.options klu
}]
    append search [search_control $supply $trim] \n
    set output [::deckrun::run search [::deckrun::deck "rimtimer hit benches, operating point" $search]]
    set code [expr {int([::deckrun::value $output search_code])}]
    set point [dict create code $code vmid [::deckrun::value $output search_vmid]]
    if {$trim} {
        set low [::deckrun::value $output trim_level_low]
        set high [::deckrun::value $output trim_level_high]
        set lag_low [::deckrun::value $output trim_lag_low]
        set lag_high [::deckrun::value $output trim_lag_high]
        if {$lag_high >= $lag_low} {
            error "the line does not speed up with vctrl (lag $lag_low s at $low V, $lag_high s at $high V)"
        }
        dict set point vctrl [expr {$low - $lag_low * ($high - $low) / ($lag_high - $lag_low)}]
        dict set point reference [::deckrun::value $output trim_reference]
    }
    return $point
}
