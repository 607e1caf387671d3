#!/usr/bin/env tclsh
# run from the project root by signoff, which sets SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR

source [file join [file dirname [info script]] .. scripts rtmeasure.tcl]
source [file join [file dirname [info script]] .. scripts deckrun.tcl]

# One cell biased so that it delays a ring stage (250 ps) with a ring stage's load: the DAC is searched and
# vctrl trimmed on the cell itself, which costs seconds where a search of the whole line costs minutes.
# The crossing slope comes from a transient in which a driver cell shapes the edge as a ring stage would.
# The noise comes from a second copy whose inputs sit at the balanced point through a bench source, so
# the driver's noise, which belongs to its own crossing, is not counted twice. Noise slower than one
# ring period moves neighbouring periods alike and is left out of period jitter.
proc delay_trial {} {
    return [join {
        "tran 2p 3n"
        "meas tran crossing when v(bp)=v(bn) cross=1"
        "meas tran driven when v(ap)=v(an) cross=1"
        "let delay = crossing - driven"
        "set delaytext = \"$&delay\""
    } \n]
}

proc main {} {
    set supply [::deckrun::environment SIGNOFF_VDD]
    set centre [expr {$supply / 2.0}]
    set lines {"setplot const" "let code = 0"}
    foreach bit {4 3 2 1 0} {
        lappend lines "setplot const" "let trial = code + [expr {1 << $bit}]"
        lappend lines {*}[::deckrun::dac_lines trial $supply]
        lappend lines [delay_trial] "if delay > 250e-12" "setplot const" "let code = trial" "end"
    }
    lappend lines "setplot const" {*}[::deckrun::dac_lines code $supply] {echo "search_code = $&code"}
    lappend lines "let trim0 = $centre" "alter vvctrl dc = \$&trim0" [delay_trial] {set delay0 = "$delaytext"}
    lappend lines "setplot const" "let trim1 = [format %.6g [expr {$centre + 0.05}]]" "alter vvctrl dc = \$&trim1" \
        [delay_trial] {set delay1 = "$delaytext"}
    lappend lines "repeat 4" "setplot const" {let d0 = $delay0 - 250e-12} {let d1 = $delay1 - 250e-12}
    lappend lines "if abs(d1) < 0.05e-12" "break" "end"
    lappend lines "let trim2 = trim1 - d1*(trim1 - trim0)/(d1 - d0)" "let trim0 = trim1" "let trim1 = trim2" \
        {set delay0 = "$delay1"} "alter vvctrl dc = \$&trim1" [delay_trial] {set delay1 = "$delaytext"} "end"
    lappend lines "setplot const" {echo "trim_vctrl = $&trim1"}
    set search [join $lines \n]

    set dacs [join [lmap bit {0 1 2 3 4} {string cat "vdac$bit dac$bit 0 0"}] \n]
    set common [expr {0.75 * $supply}]
    set body [string map [list @DACS@ $dacs @CENTRE@ $centre @CM@ $common @SEARCH@ $search] {
vdd vdd 0 {vdd}
ven en 0 {vdd}
vhold hold 0 0
@DACS@
vvctrl vctrl_source 0 @CENTRE@
rvctrl vctrl_source vctrl 1k
xbias en hold dac0 dac1 dac2 dac3 dac4 vctrl vmid vbref vbn vbp vrep vrep vdd 0 rt_replica_bias
cwbn vbn 0 133f
cwbp vbp 0 72f

* slope: a ring-like edge through a driver cell
vrampp rampp 0 pwl(0 {@CM@-0.45} 1n {@CM@-0.45} 1.25n {@CM@+0.45})
vrampn rampn 0 pwl(0 {@CM@+0.45} 1n {@CM@+0.45} 1.25n {@CM@-0.45})
rrampp rampp inp 300
rrampn rampn inn 300
xdriver inp inn ap an vbn vbp vdd vdd 0 rt_delay_cell
xcell ap an bp bn vbn vbp vdd vdd 0 rt_delay_cell
xnext bp bn cp cn vbn vbp vdd vdd 0 rt_delay_cell
xcap ap 0 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcan an 0 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcbp bp 0 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcbn bn 0 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xccp cp 0 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xccn cn 0 sky130_fd_pr__cap_mim_m3_1 w=6 l=6

* noise: the same cell and load with its inputs balanced
vbalance balance 0 dc @CM@ ac 1
rbalancep balance qinp 300
rbalancen balance qinn 300
xquiet qinp qinn qp qn vbn vbp vdd vdd 0 rt_delay_cell
xquietnext qp qn qcp qcn vbn vbp vdd vdd 0 rt_delay_cell
xcqp qp 0 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcqn qn 0 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcqcp qcp 0 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcqcn qcn 0 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
.control
@SEARCH@
tran 2p 3n
let diff = v(bp) - v(bn)
meas tran crossing when diff=0 cross=1
let ddiff = deriv(diff)
meas tran slope find ddiff when diff=0 cross=1
meas tran driven when v(ap)=v(an) cross=1
let cell_delay = crossing - driven
echo "cell_delay = $&cell_delay"
echo "crossing_slope = $&slope"
noise v(qp,qn) vbalance dec 40 40e6 20e9
echo "output_noise = $&onoise_total"
.endc
}]
    set output [::deckrun::run jitter [::deckrun::deck "rimtimer ring jitter estimate from the noise of one cell" $body]]
    set slope [::deckrun::value $output crossing_slope]
    set noise [::deckrun::value $output output_noise]
    set delay [::deckrun::value $output cell_delay]
    ::rt::figure search_code [::deckrun::value $output search_code]
    ::rt::figure trim_vctrl_v [::deckrun::value $output trim_vctrl]
    ::rt::figure cell_delay_ps [expr {1e12 * $delay}]
    ::rt::figure output_noise_uv [expr {1e6 * $noise}]
    ::rt::figure cell_jitter_ps [::rt::crossing_jitter $noise $slope 1]
    ::rt::figure period_jitter_ps [::rt::crossing_jitter $noise $slope 16]
}

if {[catch main message]} {
    puts stderr "jitter: $message"
    exit 1
}
