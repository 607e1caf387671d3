# Design failures

Each entry gives what failed, its cause and the fix. Figures are from schematic runs at tt_1v80_27c unless a corner is named.

## Symmetric load cannot reach a 0.6 V swing

The delay cell was planned for a swing of about 0.6 V below vdd. A pfet_01v8 at L = 0.15 um carries only about 0.24 uA per um at a source-gate voltage of 0.6 V, because its threshold is near 0.85 V, so the diode-connected half of the load would need hundreds of microns to carry 150 uA. The swing reference was moved to vdd/2, which gives a swing of about 0.9 V with 4 um load devices. The larger swing also steepens the interpolated crossings.

## Reference did not start

The first run of rt_replica_bias left vbref at 0 V. The power-down clamp of the start-up node was gated by en instead of its complement, so it held the start-up device off whenever the block was enabled. The clamp now takes en_b.

## DAC starved by a series enable switch

An NMOS enable switch between the DAC sources and the bias diode lost most of its drive to the body effect with its source near 0.93 V, so the PMOS sources ran in triode and the diode received about a third of the intended current. The switch was removed, because the PMOS sources are already off in power-down with their gate clamped to vdd.

## No headroom in the vctrl transconductor

A degenerated NMOS pair with current-sink tails, biased at vmid = 0.9 V, left its tail devices in triode and delivered 3 uA instead of 10 uA. It was replaced by a single NMOS with a source resistor, whose current is monotonic over the whole control range and needs no tail.

## Slow tail after a DAC step

After a code change from 10000 to 01111 the tail current took 27.7 ns to settle within 0.5 %. The switched PMOS sources swung their drains between vdd and vbn, which kicked the shared mirror gate, and the 64 kohm vmid divider recovered slowly. The DAC now steers every source either into the bias diode or to ground, so its drains stay put, and the divider is 68 kohm in all. The step settles in 2.4 ns.

## Jitter bench measure

ngspice rejected `meas ... deriv` in a control block, so the slope at the crossing was missing. The bench now differentiates the waveform into a vector and finds its value at the crossing.

## Pump charge from the complement inputs

Transmission-gate steering driven by nor2 and nand2 gates left 7.6 fC of net charge and 3.2 % mismatch, because the gate outputs never reached the rail within 150 ps and the switch drop followed vctrl. The pump now steers with one switch type a side, so the source and sink drains stay still. When the idle switches took their timing from up_b and dn_b, a gap with both switches off dumped the stored charge into vctrl. Every switch now takes its timing from up and dn, and the idle switch follows one inverter later. Sizing the NMOS switches down to 1 um brought the net charge of a 150 ps overlap to 0.48 fC or less.

## Pump buffer gain and mismatch

The idle-node buffer with an L = 0.15 um PMOS pair had a gain of only 7 to 14, which left the idle node 46 mV low at ff and 1.2 V. Folding the PMOS pair onto L = 1 um mirrors raised the gain to 20 to 86 at a phase margin of 60 degrees. UP against DN current first differed by 2.1 to 3.4 %, because the reference devices sat at other drain voltages than the output devices. Replica switches in the reference branch and L = 2 um units brought it to 1.3 % at most.

## Slow PFD reset

The first detector reset in 226 ps at tt through a three-high set stack and a NAND of the outputs. Driving the reset from the early inverters through a two-NMOS clear stack, with a static NAND and a weak keeper, brought it to 126 ps at tt and 158 ps at ss_1v71_0c.

## lead from a flip-flop's setup time

Taking lead from a flip-flop that samples the reference on the tap edge put its threshold 32 ps early to 25 ps late over corners and edge rates. Symmetric arbiters now decide lead and near, and kit flip-flops only hold the result.

## Converter threshold at ff

Two gain stages into a kit inverter gave a 7.4 mV threshold at ff, because the mirror rest level and the inverter trip point drift apart. A third gain stage and a custom trip inverter brought it to 1.6 mV, and a fourth stage added against mismatch keeps it there.

## Slice hysteresis

The first slice gave the same decision at plus and minus 10 mV. The SR latch loaded the two StrongARM outputs unequally, depending on its state. Each output now drives an identical nand2, and a nor2 latch behind them holds the decision.

## Hit and inverted hit apart

Hit and inverted hit arrived 45 to 100 ps apart, so the latch and its complementary dummy kicked the node by 0.6 V at every hit. A splitter with a transmission gate beside an inverter and a tree of inverters only, where rise and fall alternate down the tree, keep them within 8 ps. Since the preamplified slices replaced the latches on the nodes, hit drives the latches and inverted hit only the flip-flop clocks, and the hits bench reads the pair 57 to 95 ps apart at the leaves over the three corners. The preamplifier keeps that charge off the nodes, and the phase lost per hit stays within its row.

## Leakage of the tail precharge devices

The short tail precharge PFETs leaked about 100 nA each at ff_1v89_85c while they blocked the full supply, which happened when inverted hit sat high in power-down. Both hit and inverted hit are now low in power-down, and the slice array leaks 53 nA there.

## Slice offset

Minimum-length regenerative NFETs gave an input-referred offset of about 18 mV. Lengthening them to 0.3 um brought it to about 10 mV. The 3 mV sigma in the budgets of the rimtimer architecture is not reached, because at a 1.35 V common mode the input pair gains little before regeneration.

## Logic never left reset

The start-up logic's synchroniser cleared only on a falling edge of en. A simulation that powers up with en already low sees no such edge, and the divided clock does not run in power-down, so every output stayed unknown. en now reaches the flops through an always_comb copy, which runs once at time zero.

## Double clock edges in the logic bridge

An adc_bridge with a gap between its thresholds turned every slow edge of ck_div into two events (0 to unknown, then unknown to 1), so the sequence counted at twice the rate and asserted lock 200 ns early. Every bridge into the logic now has a single threshold at vdd/2.

## Whole-circuit runs too slow for CI

With the step held to 20 ps the whole converter advanced about 6 CPU-s per ns, so the lock bench would take over an hour a corner. A 50 ps cap runs 1.65 times faster, and the ring period of the ring with the slice array agreed within 0.15 % between the two caps, so whole-circuit runs use 50 ps. Block benches and the node-crossing run keep 20 ps.

## Command benches wrote into the project root

The first linearity run left its data file in the project root, because ngspice ran in the folder the command started in. The deck runner now changes into the bench folder.

## Interval rows away from lock

The linearity bench read the node crossings with hold asserted, so vctrl sat at vmid and the ring ran at the searched code alone (4.12 ns at tt and 3.85 ns at ff_1v89_85c instead of 4 ns). The bench now trims vctrl after the DAC search until tap 8 crosses with the reference, so the eight line cells delay one bench clock period, and reads the ring there. At tt the ring then runs at 4.020 ns.

## Trim stopped on a zero lag

The first vctrl trim took a fixed number of secant steps. When the lag reached exactly zero, two equal lags made the next step divide by zero and ngspice stopped with an error. The trim now ends once the lag is under 0.1 ps, and the delay slope comes from its first two points.

## Jitter estimate at a fixed code

The jitter bench held the DAC at code 16 with vctrl at vmid, counted the noise of the driver cell through the gain of the cell under test, integrated from 1 MHz, and loaded each output with half a ring stage, so the estimate followed the code's distance from lock rather than the corner (6.7 ps at tt against 3.8 ps at ss_1v71_0c). The bench now searches the DAC and trims vctrl on the cell itself until it delays 250 ps with a ring stage's load, takes the noise from a copy whose inputs sit at the balanced point through a bench source, and integrates from 40 MHz (one ring period). It reads 1.66 ps at tt.

## Whole-circuit runs over the CI budget

A whole-circuit lock run of 716 ns cost 70 to 85 CPU-minutes. Raising the step cap from 50 ps to 100 ps saved only 8 % over the first 300 ns at tt (1323 s against 1434 s with xtrtol at 7), because truncation error sets the step. Device bypass saved 17 % on the line but moved the tap lag by 7 ps, so it is not used. The lock bench now keeps xtrtol at 7, stops at lock and places its hits from there, and the other whole-circuit benches start at the operating point instead of locking.

## DAC unit against the cells' need

The tail current that the line needs for 2 ns is nearly flat over corners (229 to 250 uA at 125 MHz over the nine corners and crossings), while the beta-multiplier unit scaled as 1/(mu R^2), so the searched code ran from 0 to 20. The unit is now vmid held across a res_high_po by a small amplifier, and the remaining spread comes mostly from the res_high_po corners. The searched code on the schematic lies between 7 and 21 at seven of the nine corners and crossings.

## Unit loop rang and slewed

With only the DAC gates on the unit amplifier's output, its phase margin was 1 degree (unity gain at 115 MHz against a 38 MHz pole at a 60 kohm node). A 1.4 pF MIM on the shared gate sets the dominant pole and gives 63 to 70 degrees. The amplifier then slewed 2 pF from vdd, so the tail current took 121 ns at tt and 216 ns at ss_1v71_0c to settle. A pull on the gate, released by a detector on the resistor node, and a vbp clamp to ground in power-down bring start-up to 31 to 50 ns.

## Narrow DAC fingers against a wide mirror

0.42 um DAC fingers against a wide unit device moved the LSB by 26 % against the base between tt and ss at 1.71 V and 85 C. Every source on the unit gate is now built from the same finger, drawn as a separate instance so that mismatch averages.

## Fine range below vmid

The vctrl transconductor nearly cut off at 0.6 V, which left 2.7 coarse steps below vmid at ss_1v71_0c. A wider input device with a longer source resistor gives 3.0 steps or more at every corner and crossing.

## Line delay ceiling at the fast hot corner

On the schematic at ff_1v89_85c, the eight-cell delay at 250 MHz peaks at 1.964 ns and falls again at lower tail current, because the swing collapses, so every search ends at code 0 whatever the DAC does. With res and cap high the curve is flat. Setting the swing reference 0.1 V above vmid gave a monotonic curve and 2.037 ns at code 0 in one trial run. The drawn core's wiring slows the cells enough that the search on the extracted core ends clear of code 0. Not fixed in the cell yet.

## Mirrored cells missing from the layout

Magic's getcell takes no orientation, so the five mirrored reference-end cells were never placed and LVS counted 22 of 27 cells. Each cell is now placed and then flipped in place.

## Cap net shorted to a tap

Routing tracks were assigned before the cap risers were known, so el_n shared a track with lt15 and the two shorted. The risers' positions now enter each net's span before tracks are assigned.

## Notches between via pads

Via3 pads 0.34 um tall on 0.3 um tracks left slivers under 0.3 um between two pads on one track (met3.2). Tracks are now 0.34 um, as wide as the via.

## Kit inverter over the tap rail

The bias row's own substrate-tap rail overlapped the kit tap cell (li.3, diff/tap.3). In the inverter slots the rail is now met1 only.

## Resistor on the straps

A resistor placed by scanning rightwards ran past the bias block into the vbn strap and shorted ndiv to vbn. The search for a free place now runs both ways and stays inside the block.

## Extracted bias starts late

With its wiring the drawn bias settled 10 to 24 ns later than the schematic, mostly from about 100 fF on the mirror gate and 72 fF on vbp. Placing the start-up devices together and putting the start-up node on the lowest track gained only about 2 ns.

## Layout build hung

With the bias sources drawn as single-finger slots, the device row was left with no gap wide enough for a resistor's pair of risers, and the placement search never ran out of steps, so Magic spun instead of stopping. Resistors may now also stand above the MIM cap, left of the row where nothing else rises, and the search stops with an error after a fixed number of steps.

## Hits stole ring phase

The complementary dummy stages balanced the node capacitance but not the timing of the channel charge. The evaluating input device formed its channel late at a low node voltage while the resetting one released its channel early, so each hit edge left a node-dependent charge on the node for about 200 ps (1.5 fF ns per node in a charge probe at tt), and a 1 ns hit cost about 27 ps of ring phase. The node now drives only one half of a continuously biased, cascoded preamplifier shared by slices j and j + 32, and the latch, without dummies, sits on the preamplifier outputs (0.01 to 0.06 fF ns).

## Preamplifier Miller capacitance followed hit

Without a cascode, the latch inputs on the preamplifier outputs changed its gain with hit, so each node lost about 0.3 fF while hit was high and the ring ran 0.15 % fast under a 125 MHz hit train at tt. A cascode with its gate at vdd holds the input drains still, and the change is now -0.045 %.

## Preamplifier lightened the taps

The preamplifier's input gate follows the node through its source, so the taps lost about a fifth of their load and the line at code 16 ran 400 ps fast. A gate capacitor of 0.76 by 0.85 um on each node restores the former load to within half a code at tt.

## Phase-loss bench saw the loop start

With the PFD enabled from the start, false compares while the line filled dropped vctrl by 50 mV, and the drifting period read as -71 to +28 ps of loss. The PFD is now enabled 1 ns after the second reference crossing, and the loss is taken across the hit from the periods before and after it, which cancels a steady drift.

## Start-up search ends high in the whole circuit

In the whole circuit from power-down, the start-up logic's search ended 5 to 6 codes above the line search of the command benches on the same extracted core (31 against 25 at tt, 30 against 24 at ss_1v71_0c, 22 against 17 at ff_1v89_85c). rt_analog carries an 8 fF route from the core to the array on every phase and tap, beside the wires that rt_slice_array and rt_line_load carry along their rows, and the PFD's converters load tap 8 and the reference, but the line circuit of the command benches had neither, so its line ran about 150 ps fast at the same code and vctrl. The line circuit now carries both.

## Codes missing in the transfer run

With the preamplified slices on the extracted core the ring's own phase reached all 64 codes under the 100 hits, but code 48 was never produced, while the worst code error was 0.59 LSB with no bubble. The operating point had been searched on a line without the route wires and PFD converters of the whole circuit, so the loop was still pumping vctrl from 0.91 V towards 1.2 V under the train, and the interleaved halves of the train slipped by 0.91 LSB across bin 48. With the operating point right, vctrl still wanders by about 25 mV under the hits, and because hits that neighbour in phase lie about 100 ns apart in time, gaps of up to 1.5 LSB left codes unstimulated and missing (5 missing at tt on the former DAC). Not mended. The stimulus needs a ring phase that stays uniform over the train, which the loop's limit cycle of about 8 compares prevents.

## Runs killed for memory

Three whole-circuit lock runs were stopped by the kernel when more than seven runs of 2.5 to 2.9 GB each ran at once on a 24 GB machine, and `signoff sim` of the linearity bench at tt starts its ten mismatch samples at once. The job count now allows one job for every 3.5 GB, and single-corner checks during design take `--samples 0`.

## Detune inside one transient

The core bench first changed the trim source with alter during a paused transient and resumed, but the line's lag moved by -4.4 ps instead of the +20 ps that the trim slope predicts, and the ring barely moved. `stop when time = 72n` at a 20 ps step cap never paused, because ngspice pauses only on a time point equal to the value, so the transient ran to its end, the alter came after it, and both readings came from one undetuned run 48 ns apart. A dc alter at a real pause (`stop when time > t`) moves the lag as the slope predicts. The bench runs the trimmed and the detuned ring as two transients, each from its own operating point, and reads both 56 ns after the kick.

## Crossing runner waited for ever

The crossing runner counted a job as running while its process id existed in /proc, but a finished background child stays there until Tcl reaps it, so the runner stopped after its first two jobs. A job now ends when its status file appears, and a bench never runs at two corners at once, because both runs would share its sim folder.

## Converter skew at fast, hot and low supply

At ff, 1.71 V and 85 C the PFD's converter delayed a ring-like edge 1.77 ps more than a sharp one, against 1.5 ps, because its first stage (60 uA into 6 kohm) limits slowly on a slow edge. The first stage now takes 80 uA into 4.5 kohm with the same swing, and the skew there reads 1.15 ps (0.16, 0.17 and 0.32 ps at tt_1v80_27c, ss_1v71_0c and ff_1v89_85c).

## Static phase error at the slow corner

At ss_1v71_0c the loop settled with tap 8 about 30 ps ahead of the reference. A run of the line, PFD and pump alone, loop closed at code 25, split the error into 13 ps from the PFD's converters, 7 ps from the detector core and 10 ps from the pump. The converter part came from unlike edges: the tap crossed at 1.29 mV/ps and the reference at 2.4 mV/ps, because the 5 by 5 um MIM on the reference pre-cell output still stood for a ring phase's load from before the preamplified slices roughly doubled a tap's. The faster first converter stage cut that part to 10 ps, and 5 by 18 um MIMs on both pre-cell outputs (line and reference alike, so the entry paths still match) slow the reference edge to about the tap's. The whole circuit from power-down then reads -3.5, -4.1 and 14.4 ps at tt_1v80_27c, ss_1v71_0c and ff_1v89_85c. The loop still runs a limit cycle of about 8 compares and 10 to 15 ps, which the mean over the quiet compares averages.

## First line cell outran the ring

The pre-cell output carried only a 5 by 5 um MIM and one cell's gates, lighter than a ring tap with its interpolator network. At ss_1v71_0c the first counted cell therefore saw a 0.88 V swing instead of 0.735 V and delayed 215 ps instead of 265 ps, and the ring ran 2.6 % slower than the trimmed line on the extracted core. Both pre-cell outputs now carry 5 by 18 um MIMs, and the ring-to-line ratio is 0.992 to 0.999 over the three corners.

## Ring follows the detune 1.35 times at the slow corner

At ss_1v71_0c the cell outputs do not settle within half a period, so a cell's delay grows with the period it runs at: the line clocked 2 % slower gained 0.58 %. The free ring feeds its period back into its cell delay and the clocked line does not, so it moves about 1.4 times as much, which matches the 1.35 measured. Not mended: the cell must settle within a half period at ss, and the row stands in signoff/pending.

## Searched codes moved with the drawn core

Wire capacitance of the drawn core raised the tail current the line needs, so the line search railed at code 31 at two crossings. Nine more base fingers in the DAC moved every code down by 7 to 9, and the heavier pre-cell loads added about one back.

## Core bench took 18 CPU-minutes

The core bench searched with a second line load on the idle ring and ran each ring for 100 ns at a 20 ps step cap. The search now uses capped ring phases, and each ring run reads 39 ns at a 50 ps cap, which gave the same period as 20 ps within 0.05 % at ss_1v71_0c.

## Ramp across a pattern's split

One phase pattern left the slices in the middle of its split with no input, and their decisions flipped twice with the common mode. The ramp run drives two patterns a quarter period apart, and a ramp counts for a slice only where its input swings over half the peak.

## Interleaved ramp levels lost under a sign change

The falling ramp first took the odd points of a grid symmetric about zero, so a slice that sees the two patterns with opposite signs got the even points twice and no finer resolution. Both ramps now hold level sets symmetric about zero, the falling ramp's between the rising ramp's.

## Ramp drive loaded across the split

Through 2.5 kohm sources the interpolator's resistive path across each split brings node differences down to 0.65 to 0.97 of the drive. Offsets are read against the node differences at each hit, not against the drive.

## Offsets beyond a 30 mV ramp

A slice of the first mismatch sample never flipped, because offsets spread at about 13 mV rms and up to 42 mV. The ramp's peak is now 70 mV.

## Lag not settled within a search trial

Near lock, the lag of tap 8 still wanders by up to 3 ps at tt and drifts by 8 ps at ss_1v71_0c between 19 and 35 ns of a trial, as the bias settles after a start from its operating point. Trials therefore keep their length. Only a search trial whose lag in its third cycle lies beyond 40 ps stops early, since the lag moved by at most 7.5 ps from the third to the fifth cycle and only its sign is used, and the trim stops at 0.5 ps.

## Hit-train quiet window on a drifting ring

From the ring snapshot at ff_1v89_85c, with no hits, the ring period falls by 10.5, 7.2, 3.0 and 0.9 ps over the first four periods of the train run of the hits bench, mostly because the line starts from rest and vbn and vbp dip by 2 and 4 mV and recover over about 10 ns. The quiet window therefore reads about 0.15 % long there, and the hits themselves change the period by about -0.01 %. Not mended at first: quiet windows from about 13.5 ns would cost about 3 CPU-minutes a corner.

After the bias diode was cut to 1.25 um (commit 94bda2c) the sign-off run read hit_train_period at -0.313 % at ff_1v89_85c, beyond its 0.2 % row. The same train deck with hit held low read -0.306 % (3.99497 ns quiet, 3.98276 ns over the train window), while vbn still rose by 3 mV between 3 and 28 ns, so the ring's settling from its snapshot, not the hits, made the figure. The train run's own ring read 3.98248 ns, -0.007 % against the hit-free run over the same window. The hits bench now runs that twin without hits and reads the busy period against it. Since the twin takes out the settling, the train starts at 9 ns instead of 17 ns and both runs stop at 20.5 ns, so the pair costs about 4.5 CPU-minutes a corner more than the one run did when run alone, and the hits bench rose from 19 or 20 to 26 or 27 CPU-minutes a corner in the sign-off run at commit 78fb5b8. At ff_1v89_85c the twin figure read -0.0070 % with the train at 17 ns and -0.0069 % at 9 ns (`signoff sim` of the hits bench).

## Swapped decisions at a slice's threshold

In the sign-off run the seventh mismatch sample stopped the linearity bench, because slice 29 decided 1 at 12.13 mV and 0 at 13.10 mV, two levels from different ramps whose common modes differ, so its decision flipped three times along the merged levels and no interval figure of that sample was printed. A single swap of two neighbouring levels now counts as one flip at their midpoint, with the bracket widened to the last clean 0 and the first clean 1 (17.8 mV for that slice), and any other repeated flip still fails. Run again on the saved ramp tables of all ten samples of that sign-off run, every slice gives an offset, and `signoff sim` of samples 1 to 7 runs through.

## Intervals follow the ring's phase against the line

Started from an unshifted snapshot, the crossing run read interval_max rising from 75.1 to 76.3 ps at tt at a constant ring period, and settling at 76.5 ps at ss_1v71_0c against 75.58 ps from the kicked run. The ring and the line pull each other in the drawn core, and their relative phase drifts by only 5 to 40 ps a period, so the kick had set the phase at which the intervals were read. The crossing run now starts from a snapshot advanced by 0.385 of a period, which places node 0 0.8 to 1.1 ns ahead of the reference at the reading at every corner and sample. The interval rows read that one phase, not the worst over the beat, which would take several crossing runs.

## Ramp run kept at full length

Dropping the line load from the ramp run saved about 9 % of it but moved single slice offsets by up to 9 mV, because the mismatch draws follow device order. A 2.0 ns hit period moved offsets by up to 7.8 mV, since the inputs had not settled after each level step, and 0.6 ns hits left one slice flipping three times. The ramp run is kept as it was.

## Slow settling at ss comes from the diode half of the load

At ss_1v71_0c the diode half of the symmetric load carries 5 uA at the 0.855 V low level (37 uA at tt, 133 uA at ff), because the PMOS threshold lies above the swing, so the load acts nearly as a current source there. Ring phases bottom out near 0.97 V, the last 0.4 ns of a fall settles with a time constant of about 0.76 ns, and the eight line cells delay 0.24 % more per % of clock period. A res_high_po of about 8.7 kohm from vdd to every cell output (copied into the replica) brought the eight-cell detune ratio from 1.24 to 1.05, but the restored swing railed the search at code 31 at ss and took the ff code to 6, and the bench still read 1.287. Doubling the diode halves read 1.230 at ss but the line ran 480 ps fast at code 0 at ff_1v89_85c and could not lock. A 1 pF capacitor on vbn, and on vbn and vbp, left the figure at 1.305 and 1.300, so the bias rails do not carry the effect. None of the three was kept.

## Scratch decks without the sign-off run's init file

A train deck copied out of a sign-off run folder and run by hand gave a settled ring of 4.0225 ns at ff_1v89_85c against 3.9796 ns under signoff, and a crossing deck put the line 20 ps late. The run's spice/.spiceinit (ngbehavior=hsa, numdgt=10 and others) is read only when SPICE_USERINIT_DIR or HOME points at that folder. Scratch reruns now set it and reproduce the sign-off figures.

## Phase run of the hits bench at a 50 ps step cap

At a 50 ps cap the four per-phase losses moved from 0.13, 2.38, -2.75 and 4.35 ps to -2.81, 2.30, 3.89 and -2.73 ps at ff_1v89_85c while the run took only 25 % less CPU, so the phase run keeps its 20 ps cap.

## Bubble from a 1 ns hit at the slow corner

To save CPU time the lock bench once placed 16 hits of 1 ns spaced 2.125 ns after lock, and at ss_1v71_0c one of them read 31 ones instead of 32: slice 57 kept the 0 of the hit before when its input lay near balance. The slice decides 0.80 to 0.88 ns after the hit edge at ss (slice bench, 10 and 2 mV), and the flip-flops capture on the hit's falling edge, so a 1 ns hit leaves a near-balanced slice about 0.1 ns. The lock bench keeps its 1.5 ns hits spaced 4.25 ns, which gave no bubble at any corner, and a hit must stay high for at least 1.5 ns where the slow corner applies. The transfer bench's 1 ns hits run at tt, where the slice decides within 0.62 ns.

## Search in one transient cost as much as fresh trials

A line search in one transient, with the DAC code and trim altered at checked pauses, found the same codes (23, 22 and 13) but cost 236, 260 and 240 CPU-s against 228, 268 and 237 s. After a code step with hold asserted the lag still held 77, 37, 12 and 3 % of the step at the next four compares while vbn and vbp settled, so each trial must wait about three compares, and compare-to-compare scatter of about 0.7 ps made the trim take up to five steps. Reading trim trials at the third compare of a fresh trial instead of the fifth saved about a quarter but moved the trimmed vctrl by -3.9 mV at ss_1v71_0c and -6.9 mV at ff_1v89_85c, because the lag still drifts between them. The search is unchanged.

## Coarse range short at the slow, hot crossing with res and cap high

At ss, 1.71 V, 85 C with res and cap high the lock bench on the extracted core (crossing run at commit b88f161) ended its search at code 31, vctrl climbed to 1.42 V, tap 8 stayed 85.7 ps behind the reference, lock never asserted and the ring ran at 240.33 MHz. The linearity bench there found the line 263 ps longer than the period at code 31 with vctrl at vmid and still 103 ps long at 1.305 V. The DAC unit is vmid across res_high_po, which gives less current with res high just where the high capacitor corner slows the cells: the bias bench (schematic) gave 189 uA of tail at code 0 there against 252 uA at the fastest crossing, and the need spread wider than 31 steps of 4.3 uA could cover (about 34 were needed). The bias diode now has 1.25 of the tail's 8 um instead of 2, so the tails run at 6.4 times the diode current, the base current has 24 fingers instead of 46, and the unit branch runs about 29 uA in 27 fingers instead of 58 uA in 54. The fine path scales with the diode, so the line's slope against vctrl rose from -540 to -700 ps/V to -715 to -1078 ps/V (linearity bench, scratch runs), and the loop capacitor went from 150 to 240 fF to keep the loop gain per compare. The diode change alone took bias_power to 1.005 mW at ff_1v89_85c, hence the halved unit branch. A replica of quarter-size devices (1 um wide) fell into another width bin of the kit's models and lengthened the code-0 line to 3.62 ns at the slow crossing, so it was not kept. The bias now starts more slowly, 59.8 ns against 51.8 ns at ss_1v71_0c_rclow (startup bench, schematic), inside startup_wait's 70 ns.

## Loop held 30 ps off by a repeating time grid

With the mended DAC, the lock bench's deck at tt at a 50 ps step cap, run on to 700 ns without hits, held tap 8 about 30 ps behind the reference for 45 compares (221 to 400 ns) with vctrl flat at 0.808 V, although the PFD's up pulse ran 148.6 ps against 129.8 ps for down. The time points fell at the same offsets in every compare, 50 ps apart through the pump pulses, so the pump's charge came out the same each time and summed to nothing; the run then left that state and wandered within 13 ps of zero. The same deck at a 20 ps cap settled at +7 to +11 ps from 245 ns, and the reference converter's delay read 274.3 ps instead of 292.7 ps. A 150 fF loop capacitor, or 1 pF more on vbn, missed the stuck state at 50 ps only by where the grid fell, so neither was taken as a fix. The lock bench now runs at a 20 ps cap, which costs about 1.65 times the CPU. A 10 ps run to check convergence was stopped for memory before it ended, so the 20 ps figures are not checked against a finer grid.
