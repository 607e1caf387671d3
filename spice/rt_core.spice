* rt_core
.subckt rt_core ck_line ck_line_b ck_ref ck_ref_b en hold kick dac0 dac1 dac2 dac3 dac4 vctrl vbref ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15 lt0 lt1 lt2 lt3 lt4 lt5 lt6 lt7 lt8 lt9 lt10 lt11 lt12 lt13 lt14 lt15 ref_p ref_n vdd vss

* bias
xbias en hold dac0 dac1 dac2 dac3 dac4 vctrl vmid vbref vbn vbp vrep vrep vdd vss rt_replica_bias

* kick for ring cell 0
xik kick vss vss vdd vdd kick_b sky130_fd_sc_hd__inv_1

* reference path: shaper, pre-cell and its own load cell
xsr ck_ref ck_ref_b sr_p sr_n vbn vbp vdd vdd vss rt_delay_cell
xpr sr_p sr_n ref_p ref_n vbn vbp vdd vdd vss rt_delay_cell
xer ref_p ref_n er_p er_n vbn vbp vdd vdd vss rt_delay_cell

* line path: shaper, pre-cell, eight counted cells, end cell
xsl ck_line ck_line_b sl_p sl_n vbn vbp vdd vdd vss rt_delay_cell
xpl sl_p sl_n lp_p lp_n vbn vbp vdd vdd vss rt_delay_cell
xl1 lp_p lp_n lt0 lt8 vbn vbp vdd vdd vss rt_delay_cell
xl2 lt0 lt8 lt1 lt9 vbn vbp vdd vdd vss rt_delay_cell
xl3 lt1 lt9 lt2 lt10 vbn vbp vdd vdd vss rt_delay_cell
xl4 lt2 lt10 lt3 lt11 vbn vbp vdd vdd vss rt_delay_cell
xl5 lt3 lt11 lt4 lt12 vbn vbp vdd vdd vss rt_delay_cell
xl6 lt4 lt12 lt5 lt13 vbn vbp vdd vdd vss rt_delay_cell
xl7 lt5 lt13 lt6 lt14 vbn vbp vdd vdd vss rt_delay_cell
xl8 lt6 lt14 lt7 lt15 vbn vbp vdd vdd vss rt_delay_cell
xel lt7 lt15 el_p el_n vbn vbp vdd vdd vss rt_delay_cell

* ring, crossed at the wrap
xr0 ph15 ph7 ph0 ph8 vbn vbp kick_b vdd vss rt_delay_cell
xr1 ph0 ph8 ph1 ph9 vbn vbp vdd vdd vss rt_delay_cell
xr2 ph1 ph9 ph2 ph10 vbn vbp vdd vdd vss rt_delay_cell
xr3 ph2 ph10 ph3 ph11 vbn vbp vdd vdd vss rt_delay_cell
xr4 ph3 ph11 ph4 ph12 vbn vbp vdd vdd vss rt_delay_cell
xr5 ph4 ph12 ph5 ph13 vbn vbp vdd vdd vss rt_delay_cell
xr6 ph5 ph13 ph6 ph14 vbn vbp vdd vdd vss rt_delay_cell
xr7 ph6 ph14 ph7 ph15 vbn vbp vdd vdd vss rt_delay_cell

* dummy cells beyond both ends of the line and the ring, off and loading neither bias
xdl0 vss vss dl0_p dl0_n vss vdd vdd vdd vss rt_delay_cell
xdl1 vss vss dl1_p dl1_n vss vdd vdd vdd vss rt_delay_cell
xdl2 vss vss dl2_p dl2_n vss vdd vdd vdd vss rt_delay_cell
xdr0 vss vss dr0_p dr0_n vss vdd vdd vdd vss rt_delay_cell
xdr1 vss vss dr1_p dr1_n vss vdd vdd vdd vss rt_delay_cell

* tap-like loads where no interpolator hangs
xcsr_p sr_p vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ about the interpolator and latch load of a ring phase
xcsr_n sr_n vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ about the interpolator and latch load of a ring phase
xcref_p ref_p vss sky130_fd_pr__cap_mim_m3_1 w=5 l=18 $ pre-cell output, heavy enough that the first line cell sees a ring-like edge and swing
xcref_n ref_n vss sky130_fd_pr__cap_mim_m3_1 w=5 l=18 $ pre-cell output, heavy enough that the first line cell sees a ring-like edge and swing
xcer_p er_p vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ about the interpolator and latch load of a ring phase
xcer_n er_n vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ about the interpolator and latch load of a ring phase
xcsl_p sl_p vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ about the interpolator and latch load of a ring phase
xcsl_n sl_n vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ about the interpolator and latch load of a ring phase
xclp_p lp_p vss sky130_fd_pr__cap_mim_m3_1 w=5 l=18 $ pre-cell output, heavy enough that the first line cell sees a ring-like edge and swing
xclp_n lp_n vss sky130_fd_pr__cap_mim_m3_1 w=5 l=18 $ pre-cell output, heavy enough that the first line cell sees a ring-like edge and swing
xcel_p el_p vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ about the interpolator and latch load of a ring phase
xcel_n el_n vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ about the interpolator and latch load of a ring phase
.ends rt_core
