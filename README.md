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
| rt_charge_pump | spice/rt_charge_pump.spice | current-steering pump, idle-node buffer, 150 fF cap_mim_m3_1 |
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

The figures below come from one `signoff run` of signoff/rimtimer.toml in a clean clone (`bash .ci/run` on the commit that brought in the drawn core, the preamplified slices and the new bias DAC). The whole-circuit benches (lock, transfer, linearity, hitphase, hittrain, powerdown) simulate the drawn core as extracted by Magic (capacitance only) with the schematics of the other blocks, although sign-off's own table labels every figure of a command bench as schematic. The block benches (stability, startup, bias, jitter, pfd, converter, pump, slice) simulate schematics. The table was printed by scripts/results_table.tcl from that run's spec/values.csv, with the mismatch samples left out. The ten fixed-seed samples at tt gave tap-to-tap intervals from 47.3 to 81.2 ps. No figure comes from the real-number model, which does not exist yet. That run ended in SIGNOFF FAIL: the two missed rows below were not yet on the pending list, and the patch of the planted hit-gate fault no longer applied to the changed slice array. Both were mended after it, and the whole sign-off has not been run again since.

| row | tt_1v80_27c | ss_1v71_0c | ff_1v89_85c |
|---|---|---|---|
| lock_time | 345.8 ns | 345.9 ns | 345.7 ns |
| phase_error | -3.938 ps | -38.8 ps | -0.4349 ps |
| ring_frequency | 248.5 MHz | 246.8 MHz | 248 MHz |
| conversion | 0.5853 LSB | 0.6452 LSB | 0.5314 LSB |
| transfer_codes | 1 codes |  |  |
| interval_min | 51.02 ps | 51.58 ps | 50.12 ps |
| interval_max | 76.45 ps | 80.79 ps | 76.94 ps |
| power | 17.5 mW |  |  |
| powerdown |  |  | 1.632 uA |
| replica_stability | 81.33 deg | 71.26 deg | 85.1 deg |
| pump_stability | 60.31 deg | 65.94 deg | 60.76 deg |
| startup | 37.34 ns | 45.61 ns | 32.78 ns |
| jitter | 1.657 ps rms | 1.102 ps rms | 1.232 ps rms |
| logic_reset | 0 outputs |  |  |
| flow_setup | 0.188 ns |  |  |
| flow_hold | 0.117 ns |  |  |
| flow_violations | 0 violations |  |  |
| divider_frequency | 250 MHz | 250 MHz | 250 MHz |
| reference_delay | 2.01 ns | 2.018 ns | 2.01 ns |
| lock_bubbles | 0 bits | 0 bits | 0 bits |
| dac_step | 0.6613 ns | 2.265 ns | 3.01 ns |
| pfd_reset | 125.6 ps | 158.6 ps | 107.5 ps |
| converter_skew | 0.074 ps | 0.082 ps | 0.455 ps |
| pump_mismatch | 1.227 % | 0.8511 % | 1.261 % |
| pfd_lead | 1 pass | 1 pass | 1 pass |
| pfd_near | 1 pass | 1 pass | 1 pass |
| slice_decisions | 0 errors | 0 errors | 0 errors |
| hit_load | 0.03395 % | 0.03422 % | 0.03685 % |
| search_code | 25 code | 24 code | 17 code |
| fine_range_up | 5.475 steps | 5.051 steps | 5.196 steps |
| fine_range_down | 4.308 steps | 3.399 steps | 5.099 steps |
| line_delay_code0 | 3.308 ns | 3.684 ns | 2.61 ns |
| line_delay_code31 | 1.783 ns | 1.97 ns | 1.537 ns |
| unit_stability | 65.27 deg | 68.7 deg | 62.98 deg |
| startup_wait | 37.34 ns | 45.61 ns | 32.78 ns |
| bias_power | 0.7106 mW | 0.558 mW | 0.9229 mW |
| hit_phase_loss | 2.854 ps | 2.982 ps | -5.132 ps |
| hit_train_period | -0.02933 % | 0.05142 % | -0.1974 % |

The core's own configuration (signoff/rimtimer_core.toml, extracted core alone, run in the project tree from the same commit) gives a ring frequency of 248.5 MHz at tt and 242.9 MHz at ss_1v71_0c with the line trimmed to one bench clock period, ring-to-line delay ratios of 1.006 and 1.029, and ring_follow of 0.92 and 1.55. DRC (Magic and the kit's KLayout deck), LVS (417 devices, 50 ports) and extraction (2,648 fF of wiring) pass.

Two locked rows miss and stand in signoff/pending with their figures. The static phase error at ss_1v71_0c is -38.8 ps: the start-up search ends at code 30 there, 6 codes above the line search of the command benches, and the loop then holds tap 8 39 ps early. The transfer run at tt stimulated all 64 codes through the ring's own phase, but code 48 never appeared. The DNL, model agreement and logic bench rows wait for the real-number model. The ring jitter estimate meets its stretch goal at every corner.

The hit rows show the preamplified slice at work: an isolated 1 ns hit moves the ring's phase by at most 5.1 ps, and a 125 MHz hit train changes the ring period by at most 0.197 % (at ff_1v89_85c, against the 0.2 % row). The searched code lies between 17 and 25 at the three corners on the extracted core. The crossing runs outside sign-off (doc/crossings.md) record the misses there: the converter skew at ff, 1.71 V and 85 C (1.77 ps), and the searched code of 31 at ss, 1.71 V and 85 C and at ff, 1.89 V and 85 C with res and cap high, so the DAC needs recentring for the drawn core. Both are listed.

The drawn core passes DRC in Magic and in the kit's KLayout deck, and LVS matches 417 devices and 50 ports. Its area is 97,100 um², most of it the bias row, where every DAC source is a separate finger with its own well tap.

## CPU time

Each run uses one thread. The figures are the wall minutes of each run in the sign-off run above, on an 8-core machine that ran five to nine such runs at once, so they stand close to CPU minutes.

| bench | tt_1v80_27c | ss_1v71_0c | ff_1v89_85c |
|---|---|---|---|
| lock (whole circuit from power-down, 16 quiet compares, 32 hits) | 37 | 37 | 39 |
| transfer (operating point, 100 hits, power window) | 31 | | |
| linearity (operating point, node crossings) | 8 | 8 | 10 |
| linearity, ten fixed-seed samples at tt | 9 to 12 each, 103 in all | | |
| hitphase | 16 | 8 | 16 |
| hittrain | 7 | 8 | about 20 |
| core (configuration of kind analog) | about 18 | about 18 | about 18 |
| powerdown, and the same under the planted hit-gate fault | | | 5 and 5 |
| stability, startup, bias, jitter, pfd, converter, pump, slice | under 3 each (converter up to 9 on the loaded machine) | | |
| logic, flow | 0.1 and 4 | | |

One sign-off run of both configurations sums to about 480 CPU-minutes, and the lock bench alone to 37 to 39 a corner. Both miss the budget of 180 CPU-minutes in all and 30 for any run, so a sign-off run takes about 80 minutes on eight cores and would not finish within CI's 120 minutes on two. `make test` runs the core's configuration beside the main one with two jobs, and the main one with one job for every core and every 3.5 GB of memory.

## Use

| command | what it does |
|---|---|
| `make sim` | runs the whole converter at typical (the lock and transfer benches at tt_1v80_27c) and prints its figures |
| `make test` | builds the start-up logic and the core layout, runs the unit tests of the scripts, and runs `signoff run` on each configuration in signoff/ with one job for every core and every 3.5 GB of memory, and the core's configuration beside it with two jobs |
| `make layout`, `make layout-plot` | draws the core into build/layout/ and renders doc/plots/rt_core.png |
| `make crossings` | runs the block benches and the linearity search once at the crossings of crossings/rimtimer_crossings.toml and writes doc/crossings.md |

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
