* rt_charge_pump
.subckt rt_charge_pump up up_b dn dn_b hold vbref en vctrl vdd vss

* pump current is four times the set branch, about 38 uA per um of wset
.param wset=2.5

* enable and hold inverters
xinv_en en vss vss vdd vdd en_b sky130_fd_sc_hd__inv_1
xinv_hold hold vss vss vdd vdd hold_b sky130_fd_sc_hd__inv_1

* up switch drivers
* Each driver gate rises and falls in equal times, so the up and dn switches pass pulses of equal width.
* Each idle switch follows its vctrl switch through one inverter, so a gap between them as a pulse ends drains into idle.
xup_nand_p1 up_nand up vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ rise equals fall
xup_nand_p2 up_nand hold_b vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ rise equals fall
xup_nand_n1 up_nand up up_stack vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two in series
xup_nand_n2 up_stack hold_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two in series
xup_inv1_p up_mid up_nand vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ rise equals fall
xup_inv1_n up_mid up_nand vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ rise equals fall
xup_inv2_p up_off up_mid vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ fast edge at the switch
xup_inv2_n up_off up_mid vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fast edge at the switch
xup_inv3_p up_on up_off vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ rise equals fall
xup_inv3_n up_on up_off vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ rise equals fall

* dn switch drivers
xdn_nand_p1 dn_nand dn vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ rise equals fall
xdn_nand_p2 dn_nand hold_b vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ rise equals fall
xdn_nand_n1 dn_nand dn dn_stack vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two in series
xdn_nand_n2 dn_stack hold_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two in series
xdn_inv2_p dn_on dn_nand vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ fast edge at the switch
xdn_inv2_n dn_on dn_nand vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fast edge at the switch
xdn_inv3_p dn_off dn_on vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ rise equals fall
xdn_inv3_n dn_off dn_on vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ rise equals fall

* up_b and dn_b drive nothing, and carry the load of up and dn to keep the phase detector balanced
xup_b_load_p vdd up_b vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as the nand input
xup_b_load_n vss up_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the nand input
xdn_b_load_p vdd dn_b vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as the nand input
xdn_b_load_n vss dn_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the nand input

* reference branch
xmset set vbref vss vss sky130_fd_pr__nfet_01v8 w={wset} l=1 ad={0.29*wset} as={0.29*wset} pd={2*(wset+0.29)} ps={2*(wset+0.29)} $ same length as the vbref diode
xmen bias_p en set vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series switch, small drop
xmp0 bias_p bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ unit, long for output resistance
xmp2 replica_p bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ unit
xsp_replica replica_p vss bias_n vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ quarter of an up switch at a quarter of the current
xsn_replica bias_n vdd replica_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width, near the current density of a dn switch
xmn0 replica_n bias_n vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit, long for output resistance

* power-down clamps
xmpu bias_p en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, static node
xmpd bias_n en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, static node

* up source, four units
xmup1 up_source bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ unit
xmup2 up_source bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ unit
xmup3 up_source bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ unit
xmup4 up_source bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ unit

* dn sink, four units
xmdn1 dn_sink bias_n vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit
xmdn2 dn_sink bias_n vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit
xmdn3 dn_sink bias_n vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit
xmdn4 dn_sink bias_n vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit

* steering switches
* The switches run saturated over most of the vctrl range and hold the source and sink drains still.
xsup1 up_source up_off vctrl vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ sized with the dn switch for equal charge
xsup2 up_source up_on idle vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of the vctrl side
xsdn1 vctrl dn_on dn_sink vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sized with the up switch for equal charge
xsdn2 idle dn_off dn_sink vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of the vctrl side

* idle buffer, nmos pair for the high end of vctrl
xmbt_n tail_n bias_n vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit
xmbn1 mirror_p vctrl tail_n vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ weak inversion for a low vgs
xmbn2 idle sense tail_n vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ weak inversion for a low vgs
xmbp3 mirror_p mirror_p vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ short for headroom
xmbp4 idle mirror_p vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ short for headroom

* idle buffer, pmos pair for the low end of vctrl, folded onto mirrors for output resistance
xmbt_p tail_p bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ unit
xmbp1 fold_a vctrl tail_p vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ minimum length, long channels need 1 V of vsg
xmbp2 fold_b sense tail_p vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ minimum length, long channels need 1 V of vsg
xmbn3 fold_a fold_a vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ output resistance
xmbn4 idle fold_a vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ output resistance
xmbn5 fold_b fold_b vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ output resistance
xmbn6 fold_c fold_b vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ output resistance
xmbp7 fold_c fold_c vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ short for headroom
xmbp8 idle fold_c vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ short for headroom

* buffer feedback
* The input gates sense idle through one poly resistor, which gives the stability bench two nodes to inject between.
xrsense idle sense vss sky130_fd_pr__res_high_po w=0.35 l=0.5 $ shortest, about 1.5 kohm with its heads

* capacitors, loop value scales with the width of xcloop
xcloop vctrl vss sky130_fd_pr__cap_mim_m3_1 w=20 l=6 $ 240 fF, a loop gain near 0.3 per compare with the line gain near 0.9 ns/V
xcidle idle vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 200 fF, dominant pole of the buffer
.ends rt_charge_pump
