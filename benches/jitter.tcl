#!/usr/bin/env tclsh
# run from the project root by signoff, which sets SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR

source [file join [file dirname [info script]] .. scripts rtmeasure.tcl]
source [file join [file dirname [info script]] .. scripts deckrun.tcl]

# One cell at the locked bias, each output loaded so that the cell delays about a ring stage. The
# crossing slope comes from a transient in which a driver cell shapes the edge as a ring stage would.
# The noise comes from a second copy whose inputs sit at the balanced point through a bench source, so
# the driver's noise, which belongs to its own crossing, is not counted twice. Noise slower than one
# ring period moves neighbouring periods alike and is left out of period jitter.
proc main {} {
    set supply [::deckrun::environment SIGNOFF_VDD]
    set point [::deckrun::operating_point $supply]
    ::rt::figure search_code [dict get $point code]
    set code [dict get $point code]
    set dacs [join [lmap bit {0 1 2 3 4} {
        string cat "vdac$bit dac$bit 0 " [expr {($code >> $bit) & 1 ? $supply : 0}]
    }] \n]
    set common [expr {0.75 * $supply}]
    set body [string map [list @DACS@ $dacs @VCTRL@ [dict get $point vctrl] @CM@ $common] {
vdd vdd 0 {vdd}
ven en 0 {vdd}
vhold hold 0 0
@DACS@
vvctrl vctrl_source 0 @VCTRL@
rvctrl vctrl_source vctrl 1k
xbias en hold dac0 dac1 dac2 dac3 dac4 vctrl vmid vbref vbn vbp vrep vrep vdd 0 rt_replica_bias
cwbn vbn 0 60f
cwbp vbp 0 60f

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
setplot noise2
echo "output_noise = $&onoise_total"
.endc
}]
    set output [::deckrun::run jitter [::deckrun::deck "rimtimer ring jitter estimate from the noise of one cell" $body]]
    set slope [::deckrun::value $output crossing_slope]
    set noise [::deckrun::value $output output_noise]
    set delay [::deckrun::value $output cell_delay]
    ::rt::figure cell_delay_ps [expr {1e12 * $delay}]
    ::rt::figure output_noise_uv [expr {1e6 * $noise}]
    ::rt::figure cell_jitter_ps [::rt::crossing_jitter $noise $slope 1]
    ::rt::figure period_jitter_ps [::rt::crossing_jitter $noise $slope 16]
}

if {[catch main message]} {
    puts stderr "jitter: $message"
    exit 1
}
