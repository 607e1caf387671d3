* rt_slice
.subckt rt_slice u0 u1 u2 u3 node pre prepartner common hit en decision vdd vss

* The units are 24 kohm. The ring then loses about 4 % of swing to them, a quarter unit with the node
* load smooths the phase harmonics at about 130 ps, and each unit adds under 1 fF of poly.
xr0 node u0 vss sky130_fd_pr__res_high_po w=0.35 l=23
xr1 node u1 vss sky130_fd_pr__res_high_po w=0.35 l=23
xr2 node u2 vss sky130_fd_pr__res_high_po w=0.35 l=23
xr3 node u3 vss sky130_fd_pr__res_high_po w=0.35 l=23

* The node drives only this half of a preamplifier, which stays biased through every hit. A latch
* on the node itself moved its gate channel charge at each hit edge, and the ring lost phase.
* Slice j and slice j + 32 share the other half through common. The cascode keeps the latch load on
* pre, which changes with hit, out of the Miller capacitance that the node sees.
xp1 cascode node common vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ near weak inversion for gain, 2 mV pair sigma
xp5 pre vdd cascode vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ gate at vdd leaves the input device 0.4 V of drain
xp2 pre vdd vss sky130_fd_pr__res_high_po w=0.35 l=23 $ 24 kohm, gain near 2
xp3 common tailres vss sky130_fd_pr__res_high_po w=0.35 l=150 $ 150 kohm, twice the shared tail, about 4 uA a slice
xp4 tailres en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ long, leaks little in power-down

* The preamplifier gate follows the node through its source, so it loads the node less than the latch
* inputs did. This gate capacitor restores the former tap load, and with it the DAC range.
xc1 vss node vss vss sky130_fd_pr__nfet_01v8 w=0.76 l=0.85 ad=0.22 as=0.22 pd=2.1 ps=2.1 $ line delay at code 16 within 5 ps of the former load at tt

* input pair
xm1 drainp prepartner tail vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.5 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ small load on the preamplifier, 6 mV pair sigma before its gain
xm2 drainn pre tail vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.5 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ small load on the preamplifier, 6 mV pair sigma before its gain

* regeneration
xm3 outn outp drainp vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 13 mV pair sigma, still fast
xm4 outp outn drainn vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 13 mV pair sigma, still fast
xm5 outn outp vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ short, its offset hardly reaches the input
xm6 outp outn vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ short, its offset hardly reaches the input

* tail switch
xm7 tail hit vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ small clock load

* reset
xm8 outn hit vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, output reset
xm9 outp hit vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, output reset
xm10 drainp hit vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long, as slow as the drains fall
xm11 drainn hit vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long, as slow as the drains fall
xm12 tail hit vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as fast as the tail switch

* The outputs see one nand2 each, so the SR latch state never loads one side more than the other.
* A latch loaded directly by the SR gates keeps its last decision beyond 10 mV of input.
xb1 outn vdd vss vss vdd vdd set sky130_fd_sc_hd__nand2_1 $ same load as xb2
xb2 outp en vss vss vdd vdd clear sky130_fd_sc_hd__nand2_1 $ same load as xb1

* hold, cleared while en is low
xs1 clear decisionb vss vss vdd vdd decision sky130_fd_sc_hd__nor2_1 $ minimum
xs2 set decision vss vss vdd vdd decisionb sky130_fd_sc_hd__nor2_1 $ minimum
.ends rt_slice
