* rimtimer coarse and fine range of the replica bias, and line delay at the end codes
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $ROOT/spice/rt_core.spice
.options num_threads=1 klu

vdd vdd 0 {vdd}
ven en 0 {vdd}

* bias block on its own supply, loaded with the 22 cells of the core
vbias vdd_bias 0 {vdd}
venb enb_source 0 {vdd}
renb enb_source enb 500
vholdb holdb 0 0
vcode0 code0 0 0
vcode1 code1 0 0
vcode2 code2 0 0
vcode3 code3 0 0
vcode4 code4 0 0
vfine fine_source 0 {vdd/2}
rfine fine_source fine 1k
xbias enb holdb code0 code1 code2 code3 code4 fine vmid vbref vbn vbp vrep vrep vdd_bias 0 rt_replica_bias
* bias rail wiring of the drawn core, as extracted
cwbn vbn 0 133f
cwbp vbp 0 72f
vinp inp 0 {vdd}
vinn inn 0 {vdd/2}
vtail tail_ground 0 0
xprobe inp inn lop0 lon0 vbn vbp vdd vdd tail_ground rt_delay_cell
xload1 inp inn lop1 lon1 vbn vbp vdd vdd 0 rt_delay_cell
xload2 inp inn lop2 lon2 vbn vbp vdd vdd 0 rt_delay_cell
xload3 inp inn lop3 lon3 vbn vbp vdd vdd 0 rt_delay_cell
xload4 inp inn lop4 lon4 vbn vbp vdd vdd 0 rt_delay_cell
xload5 inp inn lop5 lon5 vbn vbp vdd vdd 0 rt_delay_cell
xload6 inp inn lop6 lon6 vbn vbp vdd vdd 0 rt_delay_cell
xload7 inp inn lop7 lon7 vbn vbp vdd vdd 0 rt_delay_cell
xload8 inp inn lop8 lon8 vbn vbp vdd vdd 0 rt_delay_cell
xload9 inp inn lop9 lon9 vbn vbp vdd vdd 0 rt_delay_cell
xload10 inp inn lop10 lon10 vbn vbp vdd vdd 0 rt_delay_cell
xload11 inp inn lop11 lon11 vbn vbp vdd vdd 0 rt_delay_cell
xload12 inp inn lop12 lon12 vbn vbp vdd vdd 0 rt_delay_cell
xload13 inp inn lop13 lon13 vbn vbp vdd vdd 0 rt_delay_cell
xload14 inp inn lop14 lon14 vbn vbp vdd vdd 0 rt_delay_cell
xload15 inp inn lop15 lon15 vbn vbp vdd vdd 0 rt_delay_cell
xload16 inp inn lop16 lon16 vbn vbp vdd vdd 0 rt_delay_cell
xload17 inp inn lop17 lon17 vbn vbp vdd vdd 0 rt_delay_cell
xload18 inp inn lop18 lon18 vbn vbp vdd vdd 0 rt_delay_cell
xload19 inp inn lop19 lon19 vbn vbp vdd vdd 0 rt_delay_cell
xload20 inp inn lop20 lon20 vbn vbp vdd vdd 0 rt_delay_cell
xload21 inp inn lop21 lon21 vbn vbp vdd vdd 0 rt_delay_cell

* core with the line clocked at 125 MHz, so a line delay up to 4 ns is read without aliasing
vck ck_source 0 pulse(0 {vdd} 1n 80p 80p 3.92n 8n)
vckb ckb_source 0 pulse({vdd} 0 1n 80p 80p 3.92n 8n)
rck ck_source ck_line 300
rckb ckb_source ck_line_b 300
rref ck_source ck_ref 300
rrefb ckb_source ck_ref_b 300
vhold hold 0 {vdd}
vkick kick 0 0
vdac0 dac0 0 0
vdac1 dac1 0 0
vdac2 dac2 0 0
vdac3 dac3 0 0
vdac4 dac4 0 0
xcore ck_line ck_line_b ck_ref ck_ref_b en hold kick dac0 dac1 dac2 dac3 dac4 vctrl vbref_core ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15 lt0 lt1 lt2 lt3 lt4 lt5 lt6 lt7 lt8 lt9 lt10 lt11 lt12 lt13 lt14 lt15 ref_p ref_n vdd 0 rt_core
xloop vctrl 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=6
xlineload lt0 lt1 lt2 lt3 lt4 lt5 lt6 lt7 lt8 lt9 lt10 lt11 lt12 lt13 lt14 lt15 lhit0 lhit1 lhit2 lhit3 lhit4 lhit5 lhit6 lhit7 lhitb0 lhitb1 lhitb2 lhitb3 lhitb4 lhitb5 lhitb6 lhitb7 vdd 0 rt_line_load
vidle idle 0 0
vbusy busy 0 {vdd}
rlhit0 lhit0 idle 300
rlhit1 lhit1 idle 300
rlhit2 lhit2 idle 300
rlhit3 lhit3 idle 300
rlhit4 lhit4 idle 300
rlhit5 lhit5 idle 300
rlhit6 lhit6 idle 300
rlhit7 lhit7 idle 300
rlhitb0 lhitb0 busy 300
rlhitb1 lhitb1 busy 300
rlhitb2 lhitb2 busy 300
rlhitb3 lhitb3 busy 300
rlhitb4 lhitb4 busy 300
rlhitb5 lhitb5 busy 300
rlhitb6 lhitb6 busy 300
rlhitb7 lhitb7 busy 300
cloadph0 ph0 0 60f
cloadph1 ph1 0 60f
cloadph2 ph2 0 60f
cloadph3 ph3 0 60f
cloadph4 ph4 0 60f
cloadph5 ph5 0 60f
cloadph6 ph6 0 60f
cloadph7 ph7 0 60f
cloadph8 ph8 0 60f
cloadph9 ph9 0 60f
cloadph10 ph10 0 60f
cloadph11 ph11 0 60f
cloadph12 ph12 0 60f
cloadph13 ph13 0 60f
cloadph14 ph14 0 60f
cloadph15 ph15 0 60f

.control
let supply = @vdd[dc]
* the pump is proven from 0.6 V to 1.2 V at 1.8 V and to 1.1 V at 1.71 V
let top = min(1.2, 1.2-(1.8-supply)*10/9)

* centre of the fine range
* Values are kept as control variables, because each op starts a plot of its own.
op
let centre = v(vmid)
set centre = "$&centre"

alter vcode0 dc = 0
alter vcode1 dc = 0
alter vcode2 dc = 0
alter vcode3 dc = 0
alter vcode4 dc = 0
alter vfine dc = $centre
op
let tail = i(vtail)
set tail0_mid = "$&tail"
alter vfine dc = $&top
op
let tail = i(vtail)
set tail0_up = "$&tail"
alter vfine dc = 0.6
op
let tail = i(vtail)
set tail0_down = "$&tail"

alter vcode0 dc = $&supply
alter vcode1 dc = $&supply
alter vcode2 dc = $&supply
alter vcode3 dc = $&supply
alter vcode4 dc = 0
alter vfine dc = $centre
op
let tail = i(vtail)
set tail15_mid = "$&tail"
alter vfine dc = $&top
op
let tail = i(vtail)
set tail15_up = "$&tail"
alter vfine dc = 0.6
op
let tail = i(vtail)
set tail15_down = "$&tail"

alter vcode0 dc = $&supply
alter vcode1 dc = $&supply
alter vcode2 dc = $&supply
alter vcode3 dc = $&supply
alter vcode4 dc = $&supply
alter vfine dc = $centre
op
let tail = i(vtail)
set tail31_mid = "$&tail"
let power = -1e3*supply*i(vbias)
set bias_power_mw = "$&power"
alter vfine dc = $&top
op
let tail = i(vtail)
set tail31_up = "$&tail"
alter vfine dc = 0.6
op
let tail = i(vtail)
set tail31_down = "$&tail"

* coarse step and fine range at the three codes
let lsb = ($tail31_mid - $tail0_mid)/31
let up0 = ($tail0_up - $tail0_mid)/lsb
let up15 = ($tail15_up - $tail15_mid)/lsb
let up31 = ($tail31_up - $tail31_mid)/lsb
let down0 = ($tail0_mid - $tail0_down)/lsb
let down15 = ($tail15_mid - $tail15_down)/lsb
let down31 = ($tail31_mid - $tail31_down)/lsb
let fine_steps_up = min(min(up0, up15), up31)
let fine_steps_down = min(min(down0, down15), down31)
let bias_power_mw = $bias_power_mw
let tail_lsb_ua = 1e6*lsb
let tail_code0_ua = 1e6*$tail0_mid
let tail_code31_ua = 1e6*$tail31_mid
print tail_code0_ua tail_code31_ua tail_lsb_ua fine_steps_up fine_steps_down bias_power_mw

* power-down, hold asserted as the sequencer holds it in reset, so vctrl follows vmid to ground
alter venb dc = 0
alter vholdb dc = $&supply
alter vfine dc = 0
op
let bias_powerdown_ua = -1e6*i(vbias)
print bias_powerdown_ua
alter venb dc = $&supply

* eight-cell delay at code 0, vctrl at vmid
alter vdac0 dc = 0
alter vdac1 dc = 0
alter vdac2 dc = 0
alter vdac3 dc = 0
alter vdac4 dc = 0
tran 0.1n 28n 0 50p
meas tran lp_rise0 when v(xcore.lp_p)=v(xcore.lp_n) rise=1 from=16n
meas tran tap_rise0 when v(lt7)=v(lt15) rise=1 from=lp_rise0
meas tran lp_fall0 when v(xcore.lp_p)=v(xcore.lp_n) fall=1 from=20n
meas tran tap_fall0 when v(lt7)=v(lt15) fall=1 from=lp_fall0
let line_delay_code0_ns = 0.5e9*(tap_rise0-lp_rise0+tap_fall0-lp_fall0)
print line_delay_code0_ns

* eight-cell delay at code 31, vctrl at vmid
alter vdac0 dc = $&supply
alter vdac1 dc = $&supply
alter vdac2 dc = $&supply
alter vdac3 dc = $&supply
alter vdac4 dc = $&supply
tran 0.1n 28n 0 50p
meas tran lp_rise31 when v(xcore.lp_p)=v(xcore.lp_n) rise=1 from=16n
meas tran tap_rise31 when v(lt7)=v(lt15) rise=1 from=lp_rise31
meas tran lp_fall31 when v(xcore.lp_p)=v(xcore.lp_n) fall=1 from=20n
meas tran tap_fall31 when v(lt7)=v(lt15) fall=1 from=lp_fall31
let line_delay_code31_ns = 0.5e9*(tap_rise31-lp_rise31+tap_fall31-lp_fall31)
print line_delay_code31_ns
.endc
.end
