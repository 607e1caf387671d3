* pump: rt_charge_pump currents, matching and charge per compare
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../spice/rt_charge_pump.spice
.options num_threads=1

.param vdd=1.8
* The fine range tops out at 1.2 V at 1.8 V and at 1.1 V at 1.71 V.
.param vtop={min(1.2, 1.2-(1.8-vdd)*10/9)}

vsupply vdd 0 {vdd}
vsupply_off vdd_off 0 {vdd}
vrange top 0 {vtop}
vcentre vmid 0 {vdd/2}

* bias reference
iref vdd vbref 20u
xmref vbref vbref 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* static levels
rhigh high vdd 300
rlow low 0 300

* pulse drive through kit inverters
.subckt drive pulse out out_b vdd vss
rsource pulse first 300
xfirst first vss vss vdd vdd out_b sky130_fd_sc_hd__inv_1
xsecond out_b vss vss vdd vdd out sky130_fd_sc_hd__inv_1
.ends drive

* vctrl load
* The centring switch is off, and cgate is an estimate of the replica transconductor gate.
.subckt vctrl_load vctrl vmid vdd vss
xmcentre_n vctrl vss vmid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmcentre_p vctrl vdd vmid vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cgate vctrl vss 40f
.ends vctrl_load

* static up and static down, vctrl swept
vsweep sweep 0 0.9
vmeas_up sweep vctrl_up 0
vmeas_dn sweep vctrl_dn 0
xup high low low high low vbref high vctrl_up vdd 0 rt_charge_pump
xdn low high high low low vbref high vctrl_dn vdd 0 rt_charge_pump
xload_up vctrl_up vmid vdd 0 vctrl_load
xload_dn vctrl_dn vmid vdd 0 vctrl_load

* 150 ps up and dn pulses, one compare every 4 ns
vpulse_up pulse_up 0 pulse(0 {vdd} 2n 60p 60p 90p 4n)
vpulse_dn pulse_dn 0 pulse(0 {vdd} 2n 60p 60p 90p 4n)

* pulsed pumps at the bottom, middle and top of the range
vhold_low hold_low 0 0.6
vhold_mid hold_mid 0 0.9
vhold_top hold_top 0 {vtop}
vmeas_low hold_low vctrl_low 0
vmeas_mid hold_mid vctrl_mid 0
vmeas_top hold_top vctrl_top 0
xdrive_up_low pulse_up up_low up_b_low vdd 0 drive
xdrive_dn_low pulse_dn dn_low dn_b_low vdd 0 drive
xdrive_up_mid pulse_up up_mid up_b_mid vdd 0 drive
xdrive_dn_mid pulse_dn dn_mid dn_b_mid vdd 0 drive
xdrive_up_top pulse_up up_top up_b_top vdd 0 drive
xdrive_dn_top pulse_dn dn_top dn_b_top vdd 0 drive
xlow up_low up_b_low dn_low dn_b_low low vbref high vctrl_low vdd 0 rt_charge_pump
xmid up_mid up_b_mid dn_mid dn_b_mid low vbref high vctrl_mid vdd 0 rt_charge_pump
xtop up_top up_b_top dn_top dn_b_top low vbref high vctrl_top vdd 0 rt_charge_pump
xload_low vctrl_low vmid vdd 0 vctrl_load
xload_mid vctrl_mid vmid vdd 0 vctrl_load
xload_top vctrl_top vmid vdd 0 vctrl_load

* hold asserted, pulses still running
vhold_park hold_park 0 0.9
vmeas_park hold_park vctrl_park 0
xdrive_up_park pulse_up up_park up_b_park vdd 0 drive
xdrive_dn_park pulse_dn dn_park dn_b_park vdd 0 drive
xpark up_park up_b_park dn_park dn_b_park high vbref high vctrl_park vdd 0 rt_charge_pump
xload_park vctrl_park vmid vdd 0 vctrl_load

* power-down, vbref at 0 V, en low and the phase detector quiet
rbias_off vbref_off 0 300
xoff low high low high high vbref_off low vctrl_off vdd_off 0 rt_charge_pump
xload_off vctrl_off vmid vdd 0 vctrl_load

.control
dc vsweep 0.6 1.2 0.05
let iup = -i(vmeas_up)
let idn = i(vmeas_dn)
let inrange = v(sweep) le v(top)+1e-6
let mismatch = 100*abs(iup-idn)/(0.5*(iup+idn))
meas dc current_up find iup at=0.9
meas dc current_dn find idn at=0.9
let pump_up_ua = 1e6*current_up
let pump_dn_ua = 1e6*current_dn
let pump_mismatch_pct = vecmax(mismatch*inrange)
print pump_up_ua pump_dn_ua pump_mismatch_pct
print v(sweep) iup idn mismatch

tran 2p 20n
meas tran charge_low integ i(vmeas_low) from=16n to=20n
meas tran charge_mid integ i(vmeas_mid) from=16n to=20n
meas tran charge_top integ i(vmeas_top) from=16n to=20n
meas tran charge_park integ i(vmeas_park) from=16n to=20n
meas tran supply_off avg i(vsupply_off) from=16n to=20n
let pump_charge_fc = -1e15*charge_mid
let pump_charge_low_fc = -1e15*charge_low
let pump_charge_top_fc = -1e15*charge_top
let pump_hold_charge_fc = -1e15*charge_park
let pump_pd_na = -1e9*supply_off
print pump_charge_fc pump_charge_low_fc pump_charge_top_fc pump_hold_charge_fc pump_pd_na

* worst charge as a static phase offset at the pump current
let worst = abs(pump_charge_fc)
if abs(pump_charge_low_fc) > worst
  let worst = abs(pump_charge_low_fc)
end
if abs(pump_charge_top_fc) > worst
  let worst = abs(pump_charge_top_fc)
end
let pump_offset_ps = 1e3*worst/(0.5*(dc1.pump_up_ua+dc1.pump_dn_ua))
print pump_offset_ps
.endc
.end
