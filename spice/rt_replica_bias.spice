* rt_replica_bias
.subckt rt_replica_bias en hold dac0 dac1 dac2 dac3 dac4 vctrl vmid vbref vbn vbp vrep vsense vdd vss

* enable
xien en vss vss vdd vdd en_b sky130_fd_sc_hd__inv_1

* bias reference, beta multiplier, for the amplifier tails and vbref
xmr1 vbref vbref vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit reference diode, 20 uA at tt and the pattern every mirror copies
xmr2 nr2 vbref rs vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ four times xmr1, so rs alone sets the unit current
xrs rs vss vss sky130_fd_pr__res_high_po w=0.35 l=5 $ about 5 kohm with xmr2 four times wider gives the 20 uA unit
xmr3 nr2 nr2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long pmos mirror
xmr4 vbref nr2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twin of xmr3

* reference start-up
xms1 nst en_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak pull-up, about 1 uA while the reference is off
xms2 nst vbref vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pulls the start-up node down once vbref rises
xms3 nr2 nst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ injects current into the mirror while the reference is off

* power-down clamps
xmp1 nr2 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum clamp, power-down only
xmp2 vbref en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum clamp, power-down only
xmp3 nst en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum clamp, power-down only
xmp4 vbn en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum clamp, power-down only
xmp5 vbp en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ clamps vbp low, so the swing amplifier starts near its level instead of slewing from vdd

* unit current, vmid across res_high_po
* Every source on nu is a separate 0.42 by 2 um finger, so mismatch averages over the fingers of each group.
xmu_0 nux nu vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 27 dac fingers, so every source keeps its ratio to the unit over the corners
xmu_1 nux nu vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xmu_0
xmu_2 nux nu vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xmu_0
xmu_3 nux nu vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xmu_0
xmu_4 nux nu vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xmu_0
xmu_5 nux nu vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xmu_0
xmu_6 nux nu vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xmu_0
xmu_7 nux nu vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xmu_0
xmu_8 nux nu vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xmu_0
xmu_9 nux nu vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xmu_0
xmu_10 nux nu vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xmu_0
xmu_11 nux nu vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xmu_0
xmu_12 nux nu vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xmu_0
xmu_13 nux nu vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xmu_0
xmu_14 nux nu vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xmu_0
xmu_15 nux nu vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xmu_0
xmu_16 nux nu vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xmu_0
xmu_17 nux nu vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xmu_0
xmu_18 nux nu vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xmu_0
xmu_19 nux nu vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xmu_0
xmu_20 nux nu vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xmu_0
xmu_21 nux nu vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xmu_0
xmu_22 nux nu vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xmu_0
xmu_23 nux nu vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xmu_0
xmu_24 nux nu vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xmu_0
xmu_25 nux nu vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xmu_0
xmu_26 nux nu vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xmu_0
xru nux vss vss sky130_fd_pr__res_high_po w=0.35 l=31 $ about 31 kohm, 29 uA at vmid keeps the bias power at full scale under 1 mW at ff
xmua1 nua nux nut vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ nmos pair at the 0.9 V level
xmua2 nu vmid nut vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twin of xmua1
xmua3 nut vbref vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 40 uA tail from the beta multiplier, for slew into the source gates
xmua4 nua nua vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror load
xmua5 nu nua vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror load, output drives every source gate
xmp6 nu en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum clamp, power-down only
xcu nu vdd sky130_fd_pr__cap_mim_m3_1 w=26 l=26 $ dominant pole of the unit loop, the pole at nux lies near 350 MHz

* unit start-up, pulls the source gates down until nux nears vmid
xmk1 nk en_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak pull-up of a few microamps, off in power-down
xmk2 nk nux vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds nk low once nux passes about two thirds of vmid
xmk3 nu nk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a few hundred microamps of pull, far beyond the amplifier slew
xmp7 nk en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum clamp, power-down only

* base current into the bias diode
xmb0_0 vbn nu vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 24 fingers, which centre the searched codes of the extracted core between the corners and crossings
xmb0_1 vbn nu vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xmb0_0
xmb0_2 vbn nu vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xmb0_0
xmb0_3 vbn nu vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xmb0_0
xmb0_4 vbn nu vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xmb0_0
xmb0_5 vbn nu vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xmb0_0
xmb0_6 vbn nu vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xmb0_0
xmb0_7 vbn nu vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xmb0_0
xmb0_8 vbn nu vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xmb0_0
xmb0_9 vbn nu vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xmb0_0
xmb0_10 vbn nu vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xmb0_0
xmb0_11 vbn nu vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xmb0_0
xmb0_12 vbn nu vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xmb0_0
xmb0_13 vbn nu vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xmb0_0
xmb0_14 vbn nu vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xmb0_0
xmb0_15 vbn nu vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xmb0_0
xmb0_16 vbn nu vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xmb0_0
xmb0_17 vbn nu vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xmb0_0
xmb0_18 vbn nu vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xmb0_0
xmb0_19 vbn nu vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xmb0_0
xmb0_20 vbn nu vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xmb0_0
xmb0_21 vbn nu vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xmb0_0
xmb0_22 vbn nu vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xmb0_0
xmb0_23 vbn nu vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xmb0_0

* coarse dac, binary pmos sources steered to vbn or to ground
xid0 dac0 vss vss vdd vdd dac0_b sky130_fd_sc_hd__inv_1
xid1 dac1 vss vss vdd vdd dac1_b sky130_fd_sc_hd__inv_1
xid2 dac2 vss vss vdd vdd dac2_b sky130_fd_sc_hd__inv_1
xid3 dac3 vss vss vdd vdd dac3_b sky130_fd_sc_hd__inv_1
xid4 dac4 vss vss vdd vdd dac4_b sky130_fd_sc_hd__inv_1
xmd0_0 nd0 nu vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ lsb of about 1 uA into the diode (6.4 uA of tail)
xmd1_0 nd1 nu vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ bit 1, two fingers
xmd1_1 nd1 nu vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xmd1_0
xmd2_0 nd2 nu vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ bit 2, four fingers
xmd2_1 nd2 nu vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xmd2_0
xmd2_2 nd2 nu vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xmd2_0
xmd2_3 nd2 nu vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xmd2_0
xmd3_0 nd3 nu vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ bit 3, eight fingers
xmd3_1 nd3 nu vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xmd3_0
xmd3_2 nd3 nu vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xmd3_0
xmd3_3 nd3 nu vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xmd3_0
xmd3_4 nd3 nu vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xmd3_0
xmd3_5 nd3 nu vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xmd3_0
xmd3_6 nd3 nu vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xmd3_0
xmd3_7 nd3 nu vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xmd3_0
xmd4_0 nd4 nu vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ bit 4, sixteen fingers
xmd4_1 nd4 nu vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xmd4_0
xmd4_2 nd4 nu vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xmd4_0
xmd4_3 nd4 nu vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xmd4_0
xmd4_4 nd4 nu vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xmd4_0
xmd4_5 nd4 nu vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xmd4_0
xmd4_6 nd4 nu vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xmd4_0
xmd4_7 nd4 nu vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xmd4_0
xmd4_8 nd4 nu vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xmd4_0
xmd4_9 nd4 nu vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xmd4_0
xmd4_10 nd4 nu vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xmd4_0
xmd4_11 nd4 nu vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xmd4_0
xmd4_12 nd4 nu vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xmd4_0
xmd4_13 nd4 nu vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xmd4_0
xmd4_14 nd4 nu vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xmd4_0
xmd4_15 nd4 nu vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xmd4_0
xmsw0 vbn dac0_b nd0 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 m=1 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ switch to vbn, small to keep nd0 quiet
xmsw1 vbn dac1_b nd1 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 m=2 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ switch scaled with its source
xmsw2 vbn dac2_b nd2 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 m=4 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ switch scaled with its source
xmsw3 vbn dac3_b nd3 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 m=8 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ switch scaled with its source
xmsw4 vbn dac4_b nd4 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 m=16 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ switch scaled with its source
xmdump0 vss dac0 nd0 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 m=1 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ steers the unused current away so nd0 never swings
xmdump1 vss dac1 nd1 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 m=2 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ twin of xmsw1
xmdump2 vss dac2 nd2 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 m=4 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ twin of xmsw2
xmdump3 vss dac3 nd3 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 m=8 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ twin of xmsw3
xmdump4 vss dac4 nd4 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 m=16 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ twin of xmsw4

* vctrl transconductor, source degenerated
xmg1 ng1 vctrl sg1 vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ wide, so it still conducts with vctrl at 0.6 V and the range below vmid holds
xrg sg1 vss vss sky130_fd_pr__res_high_po w=0.35 l=33 $ about 31 kohm, sets the fine gain and with it the loop gain of the DLL
xmg5 ng1 ng1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror of the fine current
xmg6 vbn ng1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unity copy into the bias diode

* bias diode, 1.25 of the 8 um of a cell tail
xmn vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=0.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ tails at 6.4 times the diode current, so 32 codes span the res and cap corners with the temperature range

* vmid, also the swing reference
xmv1 ndiv en_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ enable switch of the divider
xrv1 ndiv vmid vss sky130_fd_pr__res_high_po w=0.35 l=40 $ about 34 kohm, 26 uA keeps vmid stiff against kicks
xrv2 vmid vss vss sky130_fd_pr__res_high_po w=0.35 l=40 $ twin of xrv1 for vdd/2

* centring switch
xmh vctrl hold vmid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls vctrl to vmid while hold is asserted

* replica half cell, half of a cell
xmq1 vrep vdd nqt vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half of a cell input device, fully on
xmq2 nqt vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ half of a cell tail
xmq3 vrep vrep vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half of a cell diode load
xmq4 vrep vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half of a cell biased load

* swing amplifier driving vbp
xma1 na1 vsense nat vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ nmos pair suits the 0.9 V input level, long for offset
xma2 vbp vmid nat vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twin of xma1
xma3 nat vbref vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 20 uA tail from the unit reference
xma4 na1 na1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror load
xma5 vbp na1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror load, output drives every vbp gate
.ends rt_replica_bias
