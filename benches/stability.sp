* rimtimer stability of the replica amplifier and the pump buffer
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../spice/rt_charge_pump.spice
.include ../spice/rt_replica_bias.spice
.include ../spice/rt_delay_cell.spice
.options num_threads=1

.param vdd=1.8
* The fine range tops out at 1.2 V at 1.8 V and at 1.1 V at 1.71 V.
.param vtop={min(1.2, 1.2-(1.8-vdd)*10/9)}

vsupply vdd 0 {vdd}
vcentre vmid 0 dc {vdd/2} ac 0

* bias references, one each so that no injection reaches another pump
.subckt reference vbref vdd vss
iref vdd vbref 20u
xmref vbref vbref vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends reference
xref_ql vbref_ql vdd 0 reference
xref_qm vbref_qm vdd 0 reference
xref_qt vbref_qt vdd 0 reference
xref_bl vbref_bl vdd 0 reference
xref_bm vbref_bm vdd 0 reference
xref_bt vbref_bt vdd 0 reference

* static levels
rhigh high vdd 300
rlow low 0 300

* vctrl load
* The centring switch is off, and cgate is an estimate of the replica transconductor gate.
.subckt vctrl_load vctrl vmid vdd vss
xmcentre_n vctrl vss vmid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmcentre_p vctrl vdd vmid vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cgate vctrl vss 40f
.ends vctrl_load

* vctrl held at the bottom, middle and top of the range
vhold_low vctrl_low 0 0.6
vhold_mid vctrl_mid 0 0.9
vhold_top vctrl_top 0 {vtop}

* pumps quiet, both currents in the idle node
xquiet_low low high low high low vbref_ql high vctrl_low vdd 0 rt_charge_pump
xquiet_mid low high low high low vbref_qm high vctrl_mid vdd 0 rt_charge_pump
xquiet_top low high low high low vbref_qt high vctrl_top vdd 0 rt_charge_pump

* up and dn both on, nothing in the idle node but the buffer
xbusy_low high low high low low vbref_bl high vctrl_low vdd 0 rt_charge_pump
xbusy_mid high low high low low vbref_bm high vctrl_mid vdd 0 rt_charge_pump
xbusy_top high low high low low vbref_bt high vctrl_top vdd 0 rt_charge_pump

xload_low vctrl_low vmid vdd 0 vctrl_load
xload_mid vctrl_mid vmid vdd 0 vctrl_load
xload_top vctrl_top vmid vdd 0 vctrl_load

* injection across the sense resistor and into the buffer input gates
* A current across the resistor is a series voltage source in its Norton form, so the loop stays closed through the resistor.
iacross_ql xquiet_low.idle xquiet_low.sense dc 0 ac 1
iacross_qm xquiet_mid.idle xquiet_mid.sense dc 0 ac 1
iacross_qt xquiet_top.idle xquiet_top.sense dc 0 ac 1
iacross_bl xbusy_low.idle xbusy_low.sense dc 0 ac 1
iacross_bm xbusy_mid.idle xbusy_mid.sense dc 0 ac 1
iacross_bt xbusy_top.idle xbusy_top.sense dc 0 ac 1
iinto_ql 0 xquiet_low.sense dc 0 ac 0
iinto_qm 0 xquiet_mid.sense dc 0 ac 0
iinto_qt 0 xquiet_top.sense dc 0 ac 0
iinto_bl 0 xbusy_low.sense dc 0 ac 0
iinto_bm 0 xbusy_mid.sense dc 0 ac 0
iinto_bt 0 xbusy_top.sense dc 0 ac 0

* replica amplifier loop, broken at its input
ven en 0 {vdd}
vhold hold 0 {vdd}
vd4 dac4 0 {vdd}
vd0 dac0 0 0
vd1 dac1 0 0
vd2 dac2 0 0
vd3 dac3 0 0

* replica loop broken at the amplifier input
vinject vsense vrep dc 0 ac 1
xbias en hold dac0 dac1 dac2 dac3 dac4 vctrl vmid vbref vbn vbp vrep vsense vdd 0 rt_replica_bias
xloop vctrl 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* bias rail wiring of the drawn core, as extracted
cwbn vbn 0 133f
cwbp vbp 0 72f
vinp inp 0 {vdd}
vinn inn 0 {vdd/2}
xload0 inp inn op0 on0 vbn vbp vdd vdd 0 rt_delay_cell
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

.control
set probes = ( ql qm qt bl bm bt )
set senses = ( xquiet_low.sense xquiet_mid.sense xquiet_top.sense xbusy_low.sense xbusy_mid.sense xbusy_top.sense )
set idles = ( xquiet_low.idle xquiet_mid.idle xquiet_top.idle xbusy_low.idle xbusy_mid.idle xbusy_top.idle )

* injection across the resistor
ac dec 20 1k 10g
let replica_loop = -v(vrep)/v(vsense)
let replica_db = db(replica_loop)
let replica_phase = 180/pi*cph(replica_loop)
meas ac replica_ugf when replica_db=0 fall=1
meas ac replica_phase_ugf find replica_phase at=replica_ugf
let replica_pm_deg = 180+replica_phase_ugf
let replica_ugf_mhz = replica_ugf/1e6
print replica_pm_deg replica_ugf_mhz
let k = 1
while k <= 6
  set probe = $probes[$&k]
  set sense = $senses[$&k]
  set idle = $idles[$&k]
  let vx1_$probe = v($sense)
  let vy1_$probe = v($idle)
  alter iacross_$probe ac=0
  alter iinto_$probe ac=1
  let k = k + 1
end

* injection into the gates
ac dec 20 1k 10g

* Tian's formula, worst case over the six
* The resistor value comes from the second run at 1 kHz, where the gates draw no current.
let pump_pm_deg = 1000
let pump_ugf_mhz = 0
let k = 1
while k <= 6
  set probe = $probes[$&k]
  set sense = $senses[$&k]
  set idle = $idles[$&k]
  let resistance = real(v($sense)[0]-v($idle)[0])
  let x1 = ac1.vx1_$probe
  let y1 = ac1.vy1_$probe
  let vx1 = x1/resistance
  let ip1 = ((x1-y1)/resistance-1)/resistance
  let vx2 = v($sense)
  let ip2 = (v($sense)-v($idle))/resistance
  let loop_$probe = -1/(1-1/(2*(ip1*vx2-vx1*ip2)+vx1+ip2))
  let magnitude_$probe = mag(loop_$probe)
  let phase_$probe = 180/pi*cph(loop_$probe)
  meas ac ugf_$probe when magnitude_$probe=1 fall=1
  meas ac phase_ugf_$probe find phase_$probe at=ugf_$probe
  meas ac dc_gain_$probe find magnitude_$probe at=1k
  let pm_$probe = 180+phase_ugf_$probe
  print pm_$probe
  if pm_$probe < pump_pm_deg
    let pump_pm_deg = pm_$probe
    let pump_ugf_mhz = 1e-6*ugf_$probe
  end
  let k = k + 1
end
print pump_pm_deg pump_ugf_mhz

* unit current loop, driven from vmid
* With the loop as a follower from vmid to nux, its gain is H/(1-H) for the closed-loop transfer H.
alter vinject ac=0
alter vcentre ac=1
ac dec 20 1k 10g
let unit_closed = v(xbias.nux)/v(vmid)
let unit_loop = unit_closed/(1-unit_closed)
let unit_db = db(unit_loop)
let unit_phase = 180/pi*cph(unit_loop)
meas ac unit_ugf when unit_db=0 fall=1
meas ac unit_phase_ugf find unit_phase at=unit_ugf
let unit_pm_deg = 180+unit_phase_ugf
let unit_ugf_mhz = unit_ugf/1e6
print unit_pm_deg unit_ugf_mhz
.endc
.end
