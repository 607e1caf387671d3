# rimtimer

rimtimer is a self-calibrating time-to-digital converter IP for a SKY130 optical-link transceiver. It measures lane skew and recovered-clock phase with a 62.5 ps bin over a 4 ns range. A differential ring oscillator of eight delay cells gives sixteen phases 250 ps apart, and a passive network of res_high_po units interpolates four nodes between each pair of neighbouring phases. Every node drives one half of a preamplifier that stays biased through every hit, and a StrongARM latch behind it compares the node with the node half a period away when the hit edge arrives, so the 64 slices give a circular thermometer code. The ring cells are copies of the cells of a delay-locked loop (DLL) that locks eight cells to one period of the 500 MHz bench clock, so the bin tracks process, supply and temperature without trimming. A start-up sequencer searches the coarse bias at every enable, and the DLL locks within 600 ns of power-down.

## Block diagram

```
clk_ref 500 MHz -> rt_ref_divider -> ck_line 250 MHz -> shaper -> pre-cell -> VCDL, 8 cells -> tap 8 -+
                                  -> ck_ref  250 MHz -> shaper -> pre-cell --------------------------+-> rt_pfd -> up, dn -> rt_charge_pump -> vctrl
                                  -> ck_div  250 MHz -> rt_startup <- lead, near --------------------+
rt_startup -> dac[4:0], hold, kick -> rt_replica_bias <- vctrl
rt_replica_bias -> vbn, vbp -> every delay cell
ring, 8 cells -> 16 phases -> 64 interpolated nodes -> rt_slice_array (64 preamplified StrongARM slices) -> code[63:0]
VCDL taps -> rt_line_load (the same network, preamplifiers and latch inputs) <- the same hit tree
```

| block | file | content |
|---|---|---|
| rt_delay_cell | spice/rt_delay_cell.spice | NMOS pair, symmetric PMOS loads, tail at vbn, start switch |
| rt_replica_bias | spice/rt_replica_bias.spice | beta-multiplier reference with start-up, DAC unit from vmid across res_high_po, 5-bit steered DAC, vctrl transconductor, vmid, centring switch, replica half cell and swing amplifier |
| rt_ref_divider | spice/rt_ref_divider.spice | en-gated clock, toggle and sampling flip-flops |
| rt_core | spice/rt_core.spice, layout/rt_core.tcl | shapers, pre-cells, VCDL of eight cells and the end cell, ring of eight cells, dummy cells, replica bias, drawn in Magic |
| rt_pfd | spice/rt_pfd.spice | two differential-to-CMOS converters, three-state PFD, arbiter phase sampler |
| rt_charge_pump | spice/rt_charge_pump.spice | current-steering pump, idle-node buffer, 240 fF cap_mim_m3_1 |
| rt_slice | spice/rt_slice.spice | four interpolator units, cascoded preamplifier half, StrongARM latch, SR latch |
| rt_slice_array | spice/rt_slice_array.spice | 64 folded slices and flip-flops, en-gated hit tree |
| rt_line_load | spice/rt_line_load.spice | the interpolator network, preamplifiers and latch input stages on the VCDL taps |
| rt_analog | spice/rt_analog.spice | every analog block |
| rt_startup | rtl/rt_startup.sv | counted start-up sequence: wait, kick, five-bit search, settle, lock detect |

The start-up sequence waits 20 compares for the bias, kicks the ring, tries each DAC bit for 3 settling and 2 deciding compares, lets the loop settle for 8 compares and asserts lock after 16 consecutive near compares, 69 compares (276 ns) in all.

## Drawn core

layout/rt_core.tcl draws one delay cell from the kit's Magic device generators and places the line and the ring in two rows, both folded in the order 0, 7, 1, 6, 2, 5, 3, 4, so that the ring's wrap wire is as short as any stage wire. Dummy cells with their tails off stand beyond the functional cells at both ends. The reference shaper, pre-cell and load cell mirror the line's entry path. Both pre-cell outputs carry 5 by 18 um MIMs, so the first line cell sees a ring-like edge and the PFD's converters see the reference edge about as steep as tap 8's. The replica bias is drawn from a device list in the script, with every DAC source a separate finger, and the kick inverter is the kit's own cell. `make layout` writes build/layout/rt_core.gds, and `make layout-plot` renders doc/plots/rt_core.png. The whole-circuit benches simulate the extracted core (capacitance only), and the configuration of kind analog holds the core's own ring-frequency row with DRC and LVS.

![core layout](doc/plots/rt_core.png)

## Ports

| port | direction | meaning |
|---|---|---|
| vdd, vss | supply | 1.8 V (1.71 to 1.89 V) |
| en | in | enable, power-down when low |
| clk_ref | in | 500 MHz bench clock |
| hit | in | hit edge, the rising edge is measured |
| code[63:0] | out | slice flip-flops, a circular thermometer code |
| lock | out | lock detect |

## Results

The figures below come from one `bash .ci/run` in a clean clone with an empty HOME, at commit 78fb5b8, which ran `signoff run` on both configurations with the six jobs that this 8-core, 23 GB machine gives. The whole-circuit benches (lock, transfer, linearity, hits, powerdown) and the core bench simulate the drawn core as extracted by Magic (capacitance only) with the schematics of the other blocks, although sign-off's own table labels every figure of a command bench as schematic. The block benches (stability, startup, bias, jitter, pfd, converter, pump, slice) simulate schematics. The table was printed by scripts/results_table.tcl from that run's spec/values.csv, with the mismatch samples left out. No figure comes from the real-number model, which does not exist yet.

That run ended in SIGNOFF OPEN for both configurations: every row that failed stands in signoff/pending (transfer_codes, dnl, model_agreement and logic_bench for signoff/rimtimer.toml, ring_follow for signoff/rimtimer_core.toml).

| row | tt_1v80_27c | ss_1v71_0c | ff_1v89_85c |
|---|---|---|---|
| lock_time | 281.7 ns (schematic) | 281.9 ns (schematic) | 281.6 ns (schematic) |
| phase_error | 9.35 ps (schematic) | 5.509 ps (schematic) | 4.409 ps (schematic) |
| ring_frequency | 250.9 MHz (schematic) | 249.7 MHz (schematic) | 250.5 MHz (schematic) |
| conversion | 0.4355 LSB (schematic) | 0.5871 LSB (schematic) | 0.5824 LSB (schematic) |
| transfer_codes | 2 codes (schematic) |  |  |
| interval_min | 50.36 ps (schematic) | 50.53 ps (schematic) | 50.3 ps (schematic) |
| interval_max | 74.99 ps (schematic) | 76.43 ps (schematic) | 74.69 ps (schematic) |
| power | 17.78 mW (schematic) |  |  |
| powerdown |  |  | 1.636 uA (schematic) |
| replica_stability | 81.85 deg (schematic) | 74.81 deg (schematic) | 85.02 deg (schematic) |
| pump_stability | 60.31 deg (schematic) | 65.94 deg (schematic) | 60.76 deg (schematic) |
| startup | 46.21 ns (schematic) | 57.31 ns (schematic) | 40.46 ns (schematic) |
| jitter | 1.657 ps rms (schematic) | 1.102 ps rms (schematic) | 1.234 ps rms (schematic) |
| logic_reset | 0 outputs (configured) |  |  |
| flow_setup | 0.139 ns (configured) |  |  |
| flow_hold | 0.085 ns (configured) |  |  |
| flow_violations | 0 violations (configured) |  |  |
| divider_frequency | 250 MHz (schematic) | 250 MHz (schematic) | 250 MHz (schematic) |
| reference_delay | 2.012 ns (schematic) | 2.016 ns (schematic) | 2.013 ns (schematic) |
| lock_bubbles | 0 bits (schematic) | 0 bits (schematic) | 0 bits (schematic) |
| dac_step | 1.16 ns (schematic) | 3.174 ns (schematic) | 3.514 ns (schematic) |
| pfd_reset | 125.6 ps (schematic) | 158.7 ps (schematic) | 107.7 ps (schematic) |
| converter_skew | 0.163 ps (schematic) | 0.172 ps (schematic) | 0.323 ps (schematic) |
| pump_mismatch | 1.227 % (schematic) | 0.8511 % (schematic) | 1.261 % (schematic) |
| pfd_lead | 1 pass (schematic) | 1 pass (schematic) | 1 pass (schematic) |
| pfd_near | 1 pass (schematic) | 1 pass (schematic) | 1 pass (schematic) |
| slice_decisions | 0 errors (schematic) | 0 errors (schematic) | 0 errors (schematic) |
| hit_load | 0.03395 % (schematic) | 0.03422 % (schematic) | 0.03685 % (schematic) |
| search_code | 15 code (schematic) | 14 code (schematic) | 10 code (schematic) |
| fine_range_up | 5.295 steps (schematic) | 4.782 steps (schematic) | 5.024 steps (schematic) |
| fine_range_down | 4.217 steps (schematic) | 3.287 steps (schematic) | 4.998 steps (schematic) |
| line_delay_code0 | 2.827 ns (schematic) | 3.098 ns (schematic) | 2.4 ns (schematic) |
| line_delay_code31 | 1.326 ns (schematic) | 1.468 ns (schematic) | 1.147 ns (schematic) |
| unit_stability | 58.92 deg (schematic) | 62.95 deg (schematic) | 56.39 deg (schematic) |
| startup_wait | 46.21 ns (schematic) | 57.31 ns (schematic) | 40.46 ns (schematic) |
| bias_power | 0.727 mW (schematic) | 0.5752 mW (schematic) | 0.9362 mW (schematic) |
| hit_phase_loss | 5.672 ps (schematic) | 2.384 ps (schematic) | -6.919 ps (schematic) |
| hit_train_period | -0.01338 % (schematic) | -0.02712 % (schematic) | -0.006938 % (schematic) |

The ten fixed-seed samples at tt gave tap-to-tap intervals from 45.6 to 51.3 ps (shortest) and 75.6 to 83.9 ps (longest), all within 37.5 to 87.5 ps, searched codes from 14 to 17, slice offsets of 9.4 to 14.4 mV rms and at most 26 to 42 mV, and a hit skew across the array of at most 3.2 ps.

The core's own configuration (extracted core alone) gives ring frequencies of 252.0, 250.2 and 251.0 MHz at tt, ss_1v71_0c and ff_1v89_85c with the line trimmed to one bench clock period, and ring_follow of 0.96, 1.30 and 0.94. DRC (Magic and the kit's KLayout deck), LVS and extraction pass, and the planted layout fault is caught by LVS. The drawn core's area is 86,480 um².

Two locked rows miss and stand in signoff/pending with their figures and three attempts each. The transfer run at tt missed 2 codes (20 and 51), neither of which the ring's own phase reached: the loop's vctrl wanders under the hits, and hits that neighbour in phase lie about 100 ns apart in time, so gaps open in the stimulus. ring_follow misses at ss_1v71_0c on the core, because the diode half of the cell's load is nearly off at the slow corner's low level, so a cell's delay grows with the period it runs at. The DNL, model agreement and logic bench rows wait for the real-number model. The static phase error is met at every corner (9.4, 5.5 and 4.4 ps at tt, ss_1v71_0c and ff_1v89_85c), read by the lock bench at a 20 ps step cap; at 50 ps the loop could hold a 30 ps error at tt (see the design failures). The ring jitter estimate meets its stretch goal at every corner. The interval rows read the crossings at one relative phase of ring and line, which pull each other in the drawn core, and interval_max moves by about 1.2 ps over that phase.

The crossing runs outside sign-off are recorded in doc/crossings.md, from runs at commit 94bda2c, each a `signoff sim` in its own folder as `make crossings` runs them: the bias, stability, startup, pump and linearity benches at all seven crossings, and the lock bench at ss, 1.71 V, 85 C with res and cap high. The pfd, converter and slice benches, and the lock bench at the other six crossings, were not run for that file; the three block benches drive blocks that this change left alone, and at commit b88f161 they met their rows at every crossing except the slice bench's first decision at ss, 1.71 V, 85 C with res and cap high, which stands in signoff/pending. The crossings are ss, 1.71 V, 0 C; ff, 1.71 V, 85 C; ss, 1.71 V, 85 C and ff, 1.89 V, 0 C with typical res and cap; ss, 1.71 V, 0 C with res and cap low; and ff, 1.89 V, 85 C and ss, 1.71 V, 85 C with res and cap high. Of the sign-off corners, ss_1v71_0c runs res and cap high and ff_1v89_85c runs them low. Every bench that ran meets its rows at every crossing, except the lock bench's model_agreement row, which waits for the real-number model. The line search ends between codes 6 and 25 (linearity bench, extracted core), and at ss, 1.71 V, 85 C with res and cap high the DLL locks 281.9 ns after en with code 25, a static phase error of 1.6 ps and the ring at 252.5 MHz (lock bench, extracted core).

## CPU time

Each run uses one thread. The figures are the CPU minutes of the ngspice processes of each run in the sign-off run above (commit 78fb5b8), sampled every 5 s from the process table from the start of the run, on an 8-core machine that ran eight such runs at once. The tclsh and signoff processes around them add a few seconds a run.

| bench | tt_1v80_27c | ss_1v71_0c | ff_1v89_85c |
|---|---|---|---|
| lock, at a 20 ps step cap (whole circuit from power-down until lock, 8 quiet compares, 16 hits) | 48 | 47 | 48 |
| transfer (operating point, 100 hits from 20 ns, one hit period of power) | 28 | | |
| linearity (operating point, node crossings from a ring snapshot) | 5 | 5 | 5 |
| linearity, ten fixed-seed samples at tt, with the offset ramp run | 7 to 8 each, 72 in all | | |
| hits (operating point, phase lost per hit, hit train and its hit-free twin at 5 ps) | 26 | 27 | 26 |
| core (configuration of kind analog) | 8 | 8 | 8 |
| powerdown, and the same under the planted hit-gate fault | | | 4 and 3.5 |
| stability, startup, bias, jitter, pfd, converter, pump, slice | under 2 each | | |

The ngspice runs of both configurations summed to about 390 CPU-minutes, and the flow (OpenROAD) adds about 4. The spec check of signoff/rimtimer.toml took 75 minutes and the whole `.ci/run` about 79 minutes on eight cores with six jobs. The sum misses the budget of 180 CPU-minutes in all, and every lock run exceeds 45 minutes, so a sign-off run would not finish within CI's 120 minutes on two cores. Moving the lock bench from a 50 ps to a 20 ps step cap added about 15 CPU-minutes a corner, and the hits bench's hit-free twin of its train run about 6 (see the design failures). Seventeen operating-point searches of 4 to 5 CPU-minutes each (hits, transfer, linearity and its samples) make up about a fifth of the sum, and a search in one transient cost as much. `make test` runs the core's configuration beside the main one with two jobs, and the main one with one job for every core and every 3.5 GB of memory.

## Use

| command | what it does |
|---|---|
| `make sim` | runs the whole converter at typical (the lock and transfer benches at tt_1v80_27c) and prints its figures |
| `make test` | builds the start-up logic and the core layout, runs the unit tests of the scripts, and runs `signoff run` on each configuration in signoff/ with one job for every core and every 3.5 GB of memory, and the core's configuration beside it with two jobs |
| `make layout`, `make layout-plot` | draws the core into build/layout/ and renders doc/plots/rt_core.png |
| `make crossings` | runs the lock bench, the linearity search and the block benches once at the crossings of crossings/rimtimer_crossings.toml, each in its own folder, and writes doc/crossings.md |

`signoff` is a required tool: it judges every row of the specification over the corners from the project's own benches. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending, which `.ci/run` prints. The other tools are ngspice 45 with XSPICE and d_cosim, Icarus Verilog, Magic, Netgen and KLayout with the SKY130 kit in $PDK_ROOT, OpenROAD-flow-scripts, and tclsh with tcllib.

| folder | content |
|---|---|
| spice/ | one block a file, hand-written SPICE |
| rtl/ | the start-up logic |
| layout/ | the Magic script of the delay core and its plot generator |
| benches/ | ngspice decks and command benches in Tcl |
| scripts/ | Tcl measurements, the crossing runner and the report generators |
| tests/ | tcltest files of the scripts, test inputs in tests/cases/, planted faults in tests/faults/ |
| flow/ | the OpenROAD flow of the start-up logic |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| crossings/ | the configuration of the crossing runs, kept out of sign-off |
| doc/ | design review, design failures, crossings and plots |
