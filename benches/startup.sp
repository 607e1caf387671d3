* rimtimer replica bias start-up and dac step
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/rt_replica_bias.spice
.include ../spice/rt_delay_cell.spice
.options num_threads=1

vdd vdd 0 {vdd}
ven en_source 0 pwl(0 0 10n 0 10.1n {vdd})
ren en_source en 500
vhold hold_source 0 {vdd}
rhold hold_source hold 500

* code 10000 from reset, 01111 after the step
vd4 d4_source 0 pwl(0 {vdd} 300n {vdd} 300.05n 0)
vd3 d3_source 0 pwl(0 0 300n 0 300.05n {vdd})
vd0 d0_source 0 pwl(0 0 300n 0 300.05n {vdd})
vd1 d1_source 0 pwl(0 0 300n 0 300.05n {vdd})
vd2 d2_source 0 pwl(0 0 300n 0 300.05n {vdd})
rd0 d0_source dac0 500
rd1 d1_source dac1 500
rd2 d2_source dac2 500
rd3 d3_source dac3 500
rd4 d4_source dac4 500

xbias en hold dac0 dac1 dac2 dac3 dac4 vctrl vmid vbref vbn vbp vrep vrep vdd 0 rt_replica_bias
xloop vctrl 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=6
* bias rail wiring of the drawn core, as extracted
cwbn vbn 0 133f
cwbp vbp 0 72f

* the 22 delay cells load vbn and vbp, one tail is measured
vinp inp 0 {vdd}
vinn inn 0 {vdd/2}
vtail tail_ground 0 0
xprobe inp inn op0 on0 vbn vbp vdd vdd tail_ground rt_delay_cell
xload1 inp inn op1 on1 vbn vbp vdd vdd 0 rt_delay_cell
xload2 inp inn op2 on2 vbn vbp vdd vdd 0 rt_delay_cell
xload3 inp inn op3 on3 vbn vbp vdd vdd 0 rt_delay_cell
xload4 inp inn op4 on4 vbn vbp vdd vdd 0 rt_delay_cell
xload5 inp inn op5 on5 vbn vbp vdd vdd 0 rt_delay_cell
xload6 inp inn op6 on6 vbn vbp vdd vdd 0 rt_delay_cell
xload7 inp inn op7 on7 vbn vbp vdd vdd 0 rt_delay_cell
xload8 inp inn op8 on8 vbn vbp vdd vdd 0 rt_delay_cell
xload9 inp inn op9 on9 vbn vbp vdd vdd 0 rt_delay_cell
xload10 inp inn op10 on10 vbn vbp vdd vdd 0 rt_delay_cell
xload11 inp inn op11 on11 vbn vbp vdd vdd 0 rt_delay_cell
xload12 inp inn op12 on12 vbn vbp vdd vdd 0 rt_delay_cell
xload13 inp inn op13 on13 vbn vbp vdd vdd 0 rt_delay_cell
xload14 inp inn op14 on14 vbn vbp vdd vdd 0 rt_delay_cell
xload15 inp inn op15 on15 vbn vbp vdd vdd 0 rt_delay_cell
xload16 inp inn op16 on16 vbn vbp vdd vdd 0 rt_delay_cell
xload17 inp inn op17 on17 vbn vbp vdd vdd 0 rt_delay_cell
xload18 inp inn op18 on18 vbn vbp vdd vdd 0 rt_delay_cell
xload19 inp inn op19 on19 vbn vbp vdd vdd 0 rt_delay_cell
xload20 inp inn op20 on20 vbn vbp vdd vdd 0 rt_delay_cell
xload21 inp inn op21 on21 vbn vbp vdd vdd 0 rt_delay_cell

.tran 50p 400n 0 50p
.control
set wr_singlescale
set wr_vecnames
run
let tail = i(vtail)
wrdata startup.txt tail
.endc
.end
