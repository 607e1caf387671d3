* rt_pfd
.subckt rt_pfd tap_p tap_n ref_p ref_n vbref en up up_b dn dn_b lead near vdd vss

* reference converter gain stages
xref_in1p ref_stage1_n ref_p ref_tail1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 5 fF on the cell
xref_in1n ref_stage1_p ref_n ref_tail1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 5 fF on the cell
xref_tail1 ref_tail1 vbref vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 80 uA, four vbref units, a faster first stage for less edge-rate skew
xref_load1n vdd ref_stage1_n vss sky130_fd_pr__res_high_po w=0.35 l=5.25 $ 4.5 kohm, 0.36 V swing
xref_load1p vdd ref_stage1_p vss sky130_fd_pr__res_high_po w=0.35 l=5.25 $ 4.5 kohm, 0.36 V swing
xref_in2p ref_stage2_n ref_stage1_p ref_tail2 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ gain near 3 at 60 uA
xref_in2n ref_stage2_p ref_stage1_n ref_tail2 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ gain near 3 at 60 uA
xref_tail2 ref_tail2 vbref vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 60 uA, three vbref units
xref_load2n vdd ref_stage2_n vss sky130_fd_pr__res_high_po w=0.35 l=7 $ 6 kohm, 0.36 V swing
xref_load2p vdd ref_stage2_p vss sky130_fd_pr__res_high_po w=0.35 l=7 $ 6 kohm, 0.36 V swing
xref_in3p ref_stage3_n ref_stage2_p ref_tail3 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ gain near 3 at 60 uA
xref_in3n ref_stage3_p ref_stage2_n ref_tail3 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ gain near 3 at 60 uA
xref_tail3 ref_tail3 vbref vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 60 uA, three vbref units
xref_load3n vdd ref_stage3_n vss sky130_fd_pr__res_high_po w=0.35 l=7 $ 6 kohm, 0.36 V swing
xref_load3p vdd ref_stage3_p vss sky130_fd_pr__res_high_po w=0.35 l=7 $ 6 kohm, 0.36 V swing
xref_in4p ref_stage4_n ref_stage3_p ref_tail4 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ gain near 3 at 60 uA
xref_in4n ref_stage4_p ref_stage3_n ref_tail4 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ gain near 3 at 60 uA
xref_tail4 ref_tail4 vbref vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 60 uA, three vbref units
xref_load4n vdd ref_stage4_n vss sky130_fd_pr__res_high_po w=0.35 l=7 $ 6 kohm, 0.36 V swing
xref_load4p vdd ref_stage4_p vss sky130_fd_pr__res_high_po w=0.35 l=7 $ 6 kohm, 0.36 V swing

* reference single-ended stage
xref_pairp ref_single ref_stage4_n ref_pair vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ threshold sigma near 10 mV
xref_pairn ref_diode ref_stage4_p ref_pair vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ threshold sigma near 10 mV
xref_pairtail ref_pair vbref vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 80 uA, four vbref units, for a fast output slew
xref_diode ref_diode ref_diode vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide for mirror matching
xref_mirror ref_single ref_diode vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ equal to the diode
xref_park ref_single en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, power-down only
xref_tripp ref_trip ref_single vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ trip point near the mirror rest level
xref_tripn ref_trip ref_single vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ trip point near the mirror rest level

* reference clock gate
* The clock is held high in power-down, so the precharge devices of the detector never
* fight its clear devices and no edge reaches it when en rises.
xref_gatep1 ck_ref ref_trip vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ sharp edge into the detector and sampler
xref_gatep2 ck_ref en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, power-down only
xref_gaten1 ck_ref ref_trip ref_gate vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ falling edge not timed
xref_gaten2 ref_gate en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ falling edge not timed

* tap converter gain stages
xtap_in1p tap_stage1_n tap_p tap_tail1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 5 fF on the cell
xtap_in1n tap_stage1_p tap_n tap_tail1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 5 fF on the cell
xtap_tail1 tap_tail1 vbref vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 80 uA, four vbref units, a faster first stage for less edge-rate skew
xtap_load1n vdd tap_stage1_n vss sky130_fd_pr__res_high_po w=0.35 l=5.25 $ 4.5 kohm, 0.36 V swing
xtap_load1p vdd tap_stage1_p vss sky130_fd_pr__res_high_po w=0.35 l=5.25 $ 4.5 kohm, 0.36 V swing
xtap_in2p tap_stage2_n tap_stage1_p tap_tail2 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ gain near 3 at 60 uA
xtap_in2n tap_stage2_p tap_stage1_n tap_tail2 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ gain near 3 at 60 uA
xtap_tail2 tap_tail2 vbref vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 60 uA, three vbref units
xtap_load2n vdd tap_stage2_n vss sky130_fd_pr__res_high_po w=0.35 l=7 $ 6 kohm, 0.36 V swing
xtap_load2p vdd tap_stage2_p vss sky130_fd_pr__res_high_po w=0.35 l=7 $ 6 kohm, 0.36 V swing
xtap_in3p tap_stage3_n tap_stage2_p tap_tail3 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ gain near 3 at 60 uA
xtap_in3n tap_stage3_p tap_stage2_n tap_tail3 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ gain near 3 at 60 uA
xtap_tail3 tap_tail3 vbref vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 60 uA, three vbref units
xtap_load3n vdd tap_stage3_n vss sky130_fd_pr__res_high_po w=0.35 l=7 $ 6 kohm, 0.36 V swing
xtap_load3p vdd tap_stage3_p vss sky130_fd_pr__res_high_po w=0.35 l=7 $ 6 kohm, 0.36 V swing
xtap_in4p tap_stage4_n tap_stage3_p tap_tail4 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ gain near 3 at 60 uA
xtap_in4n tap_stage4_p tap_stage3_n tap_tail4 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ gain near 3 at 60 uA
xtap_tail4 tap_tail4 vbref vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 60 uA, three vbref units
xtap_load4n vdd tap_stage4_n vss sky130_fd_pr__res_high_po w=0.35 l=7 $ 6 kohm, 0.36 V swing
xtap_load4p vdd tap_stage4_p vss sky130_fd_pr__res_high_po w=0.35 l=7 $ 6 kohm, 0.36 V swing

* tap single-ended stage
xtap_pairp tap_single tap_stage4_n tap_pair vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ threshold sigma near 10 mV
xtap_pairn tap_diode tap_stage4_p tap_pair vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ threshold sigma near 10 mV
xtap_pairtail tap_pair vbref vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 80 uA, four vbref units, for a fast output slew
xtap_diode tap_diode tap_diode vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide for mirror matching
xtap_mirror tap_single tap_diode vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ equal to the diode
xtap_park tap_single en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, power-down only
xtap_tripp tap_trip tap_single vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ trip point near the mirror rest level
xtap_tripn tap_trip tap_single vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ trip point near the mirror rest level

* tap clock gate
xtap_gatep1 ck_tap tap_trip vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ sharp edge into the detector and sampler
xtap_gatep2 ck_tap en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, power-down only
xtap_gaten1 ck_tap tap_trip tap_gate vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ falling edge not timed
xtap_gaten2 tap_gate en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ falling edge not timed

* enable
xenablep en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static
xenablen en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static

* up half
xup_arm up_arm ck_ref vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ precharge, not timed
xup_keep up_arm up_set_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, loses to the reset
xup_reset1 up_arm up_early up_reset vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ reset path, two in series
xup_reset2 up_reset dn_early vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ reset path, two in series
xup_clear up_arm en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, power-down only
xup_setp1 up_set_b ck_ref vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ not timed
xup_setp2 up_set_b up_arm vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ reset path
xup_setn1 up_set_b ck_ref up_stack vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ set path, clock next to the output
xup_setn2 up_stack up_arm vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ set path
xup_earlyp up_early up_set_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ reset path and both outputs
xup_earlyn up_early up_set_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ reset path and both outputs
xup_midp up_mid up_early vdd vdd sky130_fd_pr__pfet_01v8 w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ matches the pass gate
xup_midn up_mid up_early vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ matches the pass gate
xup_passn up_pass vdd up_early vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches one inverter
xup_passp up_pass vss up_early vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches one inverter
xup_drivep up up_mid vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 fF switch pair
xup_driven up up_mid vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 10 fF switch pair
xup_drivebp up_b up_pass vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 fF switch pair
xup_drivebn up_b up_pass vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 10 fF switch pair

* down half
xdn_arm dn_arm ck_tap vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ precharge, not timed
xdn_keep dn_arm dn_set_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, loses to the reset
xdn_reset1 dn_arm dn_early dn_reset vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ reset path, two in series
xdn_reset2 dn_reset up_early vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ reset path, two in series
xdn_clear dn_arm en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, power-down only
xdn_setp1 dn_set_b ck_tap vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ not timed
xdn_setp2 dn_set_b dn_arm vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ reset path
xdn_setn1 dn_set_b ck_tap dn_stack vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ set path, clock next to the output
xdn_setn2 dn_stack dn_arm vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ set path
xdn_earlyp dn_early dn_set_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ reset path and both outputs
xdn_earlyn dn_early dn_set_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ reset path and both outputs
xdn_midp dn_mid dn_early vdd vdd sky130_fd_pr__pfet_01v8 w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ matches the pass gate
xdn_midn dn_mid dn_early vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ matches the pass gate
xdn_passn dn_pass vdd dn_early vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches one inverter
xdn_passp dn_pass vss dn_early vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches one inverter
xdn_drivep dn dn_mid vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 fF switch pair
xdn_driven dn dn_mid vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 10 fF switch pair
xdn_drivebp dn_b dn_pass vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 fF switch pair
xdn_drivebn dn_b dn_pass vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 10 fF switch pair

* sampler edges
* lead and near are decided by arbiters, because a flip-flop setup time moves by 15 ps over the
* corners. The window half-width is the delay difference between the long-channel and the
* short-channel inverter pairs, about 35 ps.
xref_buffer1p ref_buffer ck_ref vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ light load on the converter
xref_buffer1n ref_buffer ck_ref vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ light load on the converter
xref_buffer2p ref_edge ref_buffer vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two arbiters and two delays
xref_buffer2n ref_edge ref_buffer vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ two arbiters and two delays
xref_fast1p ref_fast_b ref_edge vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ reference for the window delay
xref_fast1n ref_fast_b ref_edge vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ reference for the window delay
xref_fast2p ref_fast ref_fast_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ reference for the window delay
xref_fast2n ref_fast ref_fast_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ reference for the window delay
xref_window1p ref_window_b ref_edge vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.38 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel sets half the window
xref_window1n ref_window_b ref_edge vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.38 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel sets half the window
xref_window2p ref_window ref_window_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ equal to the reference
xref_window2n ref_window ref_window_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ equal to the reference
xtap_buffer1p tap_buffer ck_tap vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ light load on the converter
xtap_buffer1n tap_buffer ck_tap vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ light load on the converter
xtap_buffer2p tap_edge tap_buffer vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two arbiters and two delays
xtap_buffer2n tap_edge tap_buffer vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ two arbiters and two delays
xtap_fast1p tap_fast_b tap_edge vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ reference for the window delay
xtap_fast1n tap_fast_b tap_edge vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ reference for the window delay
xtap_fast2p tap_fast tap_fast_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ reference for the window delay
xtap_fast2n tap_fast tap_fast_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ reference for the window delay
xtap_window1p tap_window_b tap_edge vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.38 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel sets half the window
xtap_window1n tap_window_b tap_edge vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.38 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel sets half the window
xtap_window2p tap_window tap_window_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ equal to the reference
xtap_window2n tap_window tap_window_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ equal to the reference

* phase arbiter
xorder_ref_p1 order_ref ref_edge vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ symmetric pair
xorder_ref_p2 order_ref order_tap vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ symmetric pair
xorder_ref_p3 order_ref en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, power-down only
xorder_ref_n1 order_ref order_tap order_ref_m1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ symmetric pair
xorder_ref_n2 order_ref_m1 ref_edge order_ref_m2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ symmetric pair
xorder_ref_n3 order_ref_m2 en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ symmetric pair
xorder_tap_p1 order_tap tap_edge vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ symmetric pair
xorder_tap_p2 order_tap order_ref vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ symmetric pair
xorder_tap_p3 order_tap en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, power-down only
xorder_tap_n1 order_tap order_ref order_tap_m1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ symmetric pair
xorder_tap_n2 order_tap_m1 tap_edge order_tap_m2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ symmetric pair
xorder_tap_n3 order_tap_m2 en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ symmetric pair
xref_firstp ref_first order_ref vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ equal loads on both nodes
xref_firstn ref_first order_ref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ equal loads on both nodes
xtap_firstp tap_first order_tap vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ equal loads on both nodes
xtap_firstn tap_first order_tap vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ equal loads on both nodes

* late arbiter
xlate_ref_p1 late_ref ref_window vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ symmetric pair
xlate_ref_p2 late_ref late_tap vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ symmetric pair
xlate_ref_p3 late_ref en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, power-down only
xlate_ref_n1 late_ref late_tap late_ref_m1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ symmetric pair
xlate_ref_n2 late_ref_m1 ref_window late_ref_m2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ symmetric pair
xlate_ref_n3 late_ref_m2 en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ symmetric pair
xlate_tap_p1 late_tap tap_fast vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ symmetric pair
xlate_tap_p2 late_tap late_ref vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ symmetric pair
xlate_tap_p3 late_tap en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, power-down only
xlate_tap_n1 late_tap late_ref late_tap_m1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ symmetric pair
xlate_tap_n2 late_tap_m1 tap_fast late_tap_m2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ symmetric pair
xlate_tap_n3 late_tap_m2 en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ symmetric pair
xtap_latep tap_late late_ref vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ equal loads on both nodes
xtap_laten tap_late late_ref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ equal loads on both nodes
xtap_insidep tap_inside late_tap vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ equal loads on both nodes
xtap_insiden tap_inside late_tap vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ equal loads on both nodes

* early arbiter
xearly_tap_p1 early_tap tap_window vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ symmetric pair
xearly_tap_p2 early_tap early_ref vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ symmetric pair
xearly_tap_p3 early_tap en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, power-down only
xearly_tap_n1 early_tap early_ref early_tap_m1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ symmetric pair
xearly_tap_n2 early_tap_m1 tap_window early_tap_m2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ symmetric pair
xearly_tap_n3 early_tap_m2 en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ symmetric pair
xearly_ref_p1 early_ref ref_fast vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ symmetric pair
xearly_ref_p2 early_ref early_tap vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ symmetric pair
xearly_ref_p3 early_ref en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, power-down only
xearly_ref_n1 early_ref early_tap early_ref_m1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ symmetric pair
xearly_ref_n2 early_ref_m1 ref_fast early_ref_m2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ symmetric pair
xearly_ref_n3 early_ref_m2 en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ symmetric pair
xtap_earlyp tap_early early_tap vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ equal loads on both nodes
xtap_earlyn tap_early early_tap vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ equal loads on both nodes
xref_insidep ref_inside early_ref vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ equal loads on both nodes
xref_insiden ref_inside early_ref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ equal loads on both nodes

* sample clock
* The flip-flops sample about 150 ps after the later window edge, which is before the earlier
* clock falls even at the 1.7 ns offset of the coarse search.
xsample_p1 sample_b ref_window vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ later window edge
xsample_p2 sample_b tap_window vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ later window edge
xsample_n1 sample_b ref_window sample_stack vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ later window edge
xsample_n2 sample_stack tap_window vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ later window edge
xsample_delay1p sample_delay sample_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ arbiters settle first
xsample_delay1n sample_delay sample_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ arbiters settle first
xsample_delay2p sample_delay_b sample_delay vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ arbiters settle first
xsample_delay2n sample_delay_b sample_delay vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ arbiters settle first
xsample_drivep sample sample_delay_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two clock pins
xsample_driven sample sample_delay_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ two clock pins

* held levels
xinside tap_inside ref_inside vss vss vdd vdd inside sky130_fd_sc_hd__and2_1 $ smallest
xlead sample ref_first en vss vss vdd vdd lead sky130_fd_sc_hd__dfrtp_1 $ 5 fF bridge input, cleared in power-down
xnear sample inside en vss vss vdd vdd near sky130_fd_sc_hd__dfrtp_1 $ 5 fF bridge input, cleared in power-down

* estimated wire loads
cwire_ck_ref ck_ref vss 4f $ estimated wire load
cwire_ck_tap ck_tap vss 4f $ estimated wire load
cwire_up_early up_early vss 3f $ estimated wire load
cwire_dn_early dn_early vss 3f $ estimated wire load
cwire_ref_edge ref_edge vss 3f $ estimated wire load
cwire_tap_edge tap_edge vss 3f $ estimated wire load
cwire_ref_fast ref_fast vss 2f $ estimated wire load
cwire_tap_fast tap_fast vss 2f $ estimated wire load
cwire_ref_window ref_window vss 2f $ estimated wire load
cwire_tap_window tap_window vss 2f $ estimated wire load
cwire_sample sample vss 3f $ estimated wire load
.ends rt_pfd
