* rimtimer slice: decisions, decision delay, node capacitance against hit
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../spice/rt_slice.spice
.include slice_ff_kit.inc
.options num_threads=1
.param vdd=1.8
.param cm={0.75*vdd}

vsupply vdd 0 {vdd}
vground vss 0 0

* en rises after a power-down window with the phases at vdd
venable enable_source 0 pwl(0 0 3.5n 0 3.6n {vdd})
renable enable_source en 200

* Slice 0 and its partner slice 32 are driven from phases 0 and 8 through the ring's output resistance.
* The difference ph0 - ph8 steps through +10, -10, +2 and -2 mV, one value for each hit.
* Each capacitance window steps ph0 up 20 mV and back, 3 ns after the last hit edge.
vphase0 phase0_source 0 pwl(0 {vdd} 3n {vdd} 3.1n {cm+5m} 8.5n {cm+5m} 8.6n {cm-5m} 13.5n {cm-5m} 13.6n {cm+1m}
+ 18.5n {cm+1m} 18.6n {cm-1m} 23.5n {cm-1m} 23.6n {cm+5m} 26n {cm+5m} 26.05n {cm+25m} 27.5n {cm+25m} 27.55n {cm+5m}
+ 33n {cm+5m} 33.05n {cm+25m} 34.5n {cm+25m} 34.55n {cm+5m})
vphase8 phase8_source 0 pwl(0 {vdd} 3n {vdd} 3.1n {cm-5m} 8.5n {cm-5m} 8.6n {cm+5m} 13.5n {cm+5m} 13.6n {cm-1m}
+ 18.5n {cm-1m} 18.6n {cm+1m} 23.5n {cm+1m} 23.6n {cm-5m})
rphase0 phase0_source ph0 2.5k
rphase8 phase8_source ph8 2.5k

* Hit and inverted hit pass two inverters each, like a trunk and a leaf of the hit tree, so their rise
* and fall delays balance. Both are low while en is low, and inverted hit rises with en, which clocks the
* cleared decision into the flip-flop.
vhit hit_source 0 pwl(0 0 6n 0 6.08n {vdd} 8n {vdd} 8.08n 0 11n 0 11.08n {vdd} 13n {vdd} 13.08n 0
+ 16n 0 16.08n {vdd} 18n {vdd} 18.08n 0 21n 0 21.08n {vdd} 23n {vdd} 23.08n 0 30n 0 30.08n {vdd})
vhitb hitb_source 0 pwl(0 0 3.5n 0 3.6n {vdd} 6n {vdd} 6.08n 0 8n 0 8.08n {vdd} 11n {vdd} 11.08n 0
+ 13n 0 13.08n {vdd} 16n {vdd} 16.08n 0 18n 0 18.08n {vdd} 21n {vdd} 21.08n 0 23n 0 23.08n {vdd} 30n {vdd} 30.08n 0)
rhit hit_source hit_in 200
rhitb hitb_source hitb_in 200
xhittrunk hit_in vss vss vdd vdd hit_trunk sky130_fd_sc_hd__inv_1
xhitbtrunk hitb_in vss vss vdd vdd hitb_trunk sky130_fd_sc_hd__inv_1
xhit hit_trunk vss vss vdd vdd hit sky130_fd_sc_hd__inv_2
xhitb hitb_trunk vss vss vdd vdd hitb sky130_fd_sc_hd__inv_2
cwirehit hit vss 2f $ estimated wire load
cwirehitb hitb vss 2f $ estimated wire load

x0 ph0 ph0 ph0 ph0 node0 pre0 pre32 common hit en decision0 vdd vss rt_slice
x32 ph8 ph8 ph8 ph8 node32 pre32 pre0 common hit en decision32 vdd vss rt_slice
xflop0 hitb decision0 code0 vdd vss rt_slice_ff
xflop32 hitb decision32 code32 vdd vss rt_slice_ff

.tran 5p 36n

* power-down current of one slice
.meas tran supply_powerdown avg i(vsupply) from=2n to=3n
.meas tran slice_powerdown_na param='-supply_powerdown*1e9/2'

* decision delay, hit to the held decision
.meas tran hit1 when v(hit)={vdd/2} rise=1
.meas tran hit2 when v(hit)={vdd/2} rise=2
.meas tran hit3 when v(hit)={vdd/2} rise=3
.meas tran hit4 when v(hit)={vdd/2} rise=4
.meas tran held1 when v(decision0)={vdd/2} rise=1 td=5.9n
.meas tran held2 when v(decision0)={vdd/2} fall=1 td=10.9n
.meas tran held3 when v(decision0)={vdd/2} rise=1 td=15.9n
.meas tran held4 when v(decision0)={vdd/2} fall=1 td=20.9n
.meas tran slice_delay_p10_ps param='(held1-hit1)*1e12'
.meas tran slice_delay_m10_ps param='(held2-hit2)*1e12'
.meas tran slice_delay_p2_ps param='(held3-hit3)*1e12'
.meas tran slice_delay_m2_ps param='(held4-hit4)*1e12'

* codes one nanosecond after each hit falls
.meas tran code_p10 find v(code0) at=9n
.meas tran code_m10 find v(code0) at=14n
.meas tran code_p2 find v(code0) at=19n
.meas tran code_m2 find v(code0) at=24n
.meas tran partner_p10 find v(code32) at=9n
.meas tran partner_m10 find v(code32) at=14n
.meas tran partner_p2 find v(code32) at=19n
.meas tran partner_m2 find v(code32) at=24n
.meas tran slice_code_p10 param='code_p10 > vdd/2 ? 1 : 0'
.meas tran slice_code_m10 param='code_m10 > vdd/2 ? 1 : 0'
.meas tran slice_code_p2 param='code_p2 > vdd/2 ? 1 : 0'
.meas tran slice_code_m2 param='code_m2 > vdd/2 ? 1 : 0'
.meas tran slice_errors param='(1 - slice_code_p10) + slice_code_m10 + (1 - slice_code_p2) + slice_code_m2
+ + (partner_p10 > vdd/2) + (partner_m10 < vdd/2) + (partner_p2 > vdd/2) + (partner_m2 < vdd/2)'

* node capacitance from the charge of an up and a down step, so slow leakage cancels
.meas tran charge_low_up integ i(vphase0) from=26n to=27.5n
.meas tran charge_low_down integ i(vphase0) from=27.5n to=29n
.meas tran charge_high_up integ i(vphase0) from=33n to=34.5n
.meas tran charge_high_down integ i(vphase0) from=34.5n to=36n
.meas tran slice_cap_low_ff param='(charge_low_down-charge_low_up)/40m*1e15'
.meas tran slice_cap_high_ff param='(charge_high_down-charge_high_up)/40m*1e15'
.meas tran slice_cap_change_pct param='abs(slice_cap_high_ff-slice_cap_low_ff)/slice_cap_low_ff*100'

* kickback on the node at both hit edges
.meas tran node_rest_rise find v(node0) at=29.9n
.meas tran node_max_rise max v(node0) from=29.9n to=31n
.meas tran node_min_rise min v(node0) from=29.9n to=31n
.meas tran node_rest_fall find v(node0) at=22.9n
.meas tran node_max_fall max v(node0) from=22.9n to=24n
.meas tran node_min_fall min v(node0) from=22.9n to=24n
.meas tran slice_kick_mv param='1e3*max(max(node_max_rise-node_rest_rise, node_rest_rise-node_min_rise),
+ max(node_max_fall-node_rest_fall, node_rest_fall-node_min_fall))'
.end
