Design review
=============

The architecture was reviewed before design work by reviewers who had no part in it. They worked concrete cases through the rimtimer architecture by hand and reported only faults they could show. Later cases came from a second reading of the architecture and from the first schematic runs. The table keeps each case, its severity, the fix and the run that covers it. Bench names are those of the sign-off configuration (signoff/rimtimer.toml).

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - A two-stage Johnson counter divides the 500 MHz clock by four, so the sequence takes 704 ns and taps 1 and 8 carry loads no ring cell sees.
     - serious
     - One toggle flip-flop gives ck_line at 250 MHz, and a second flip-flop on the same clock samples it, so ck_ref follows one clock period later through the same clock-to-Q arc.
     - lock bench prints divider_freq_mhz and ck_ref_delay_ns at every corner.
   * - At ss_1v71_0c a bias that is still 16 % low when the first bit is decided makes the search keep the MSB and end beyond the fine range.
     - serious
     - The sequencer waits 40 compares (160 ns), the start-up row is defined to 0.5 % of the final current, and the DAC steers its currents so a code step settles in a few ns.
     - startup bench (settle_ns, dac_step_settle_ns) and the lock bench at every corner.
   * - 100 hits exactly 2.04 ns apart stimulate only 47 codes when the ring runs at 3.995 ns, so missing codes appear with a perfect converter.
     - serious
     - The transfer bench measures the ring period in the same run and spaces the hits at 0.51 periods.
     - transfer bench prints the spacing and the codes the ring's phase stimulated beside the missing codes.
   * - With en low and hit running at 125 MHz, the hit tree and 64 latches draw about 0.7 mA at ff_1v89_85c.
     - serious
     - hit is gated by en at its first gate, like clk_ref.
     - powerdown bench with clk_ref and hit toggling.
   * - Holding the ring in an asymmetric state through power-down pulls an output against its load and across the interpolator.
     - serious
     - Nothing is held in power-down. A small pull-up in ring cell 0, driven by kick for one cycle after the bias wait, starts the ring, and every other cell carries the same switch turned off.
     - powerdown bench, and ring_freq_mhz in the lock bench at every corner.
   * - Each output carries about 140 fF, which needs about 300 uA at the planned swing, so a DAC sized near 100 uA never reaches 250 ps.
     - serious
     - Tails near 300 uA with a DAC covering about 2.1 to 1, and a folded slice array.
     - lock bench at every corner and the transfer bench's power window.
   * - The StrongARM input pair gains capacitance while it evaluates, so the ring slows during every hit while static line dummies do not.
     - serious
     - First complementary dummy stages clocked by inverted hit, which held the static load but not the charge timing. Now every node drives a continuously biased, cascoded preamplifier and the latch sits behind it. The line carries the same network and preamplifiers.
     - ring_freq_mhz in the lock bench, measured over its hits, and the hits bench.
   * - A rail-driven reference edge against a ring-like tap edge turns a 5 to 10 mV converter threshold into 3 to 6 ps of skew.
     - serious
     - Both clocks pass a shaper and a pre-cell, and both converters have a high-gain differential first stage.
     - converter bench (converter_skew_ps) and phase_error_ps at every corner.
   * - The run times of the architecture's own benches summed to about 237 CPU-minutes.
     - serious
     - Whole-circuit runs use a 20 ps step cap, KLU and few saved nodes, and mismatch samples run at typical only.
     - CPU minutes of every bench recorded from each sign-off run.
   * - The PFD reset path grows to about 210 ps at ss_1v71_0c, so a 5 % pump mismatch gives 10.5 ps.
     - minor
     - Reset path under 200 ps at the slow corner and pump mismatch under 3 % over the fine range.
     - pfd and pump benches.
   * - With a loop gain of 0.1 a 60 ps residual still holds 5 to 10 ps when lock asserts.
     - minor
     - Loop gain between 0.2 and 0.5, and 24 compares of settling before lock asserts (8 before near is counted, then 16 near compares).
     - phase_error_ps in the lock bench.
   * - A delay range of 1.0 to 3.0 ns at every code conflicts with a 1.8 to 1 current spread.
     - minor
     - The eight cells stay within 0.5 to 3.7 ns at every code, inside what the PFD and sampler resolve.
     - pfd bench at 1.5 ns of offset either way.
   * - XSPICE flip-flops and the co-simulated logic draw no supply current.
     - minor
     - The power window runs the slice flip-flops as kit transistors. The logic's own power is not simulated yet and is stated so.
     - transfer bench power window.
   * - With the start-up logic active, the transfer run would leave reset and search again.
     - minor
     - The transfer bench finds the operating point by a VCDL search and holds the logic's outputs at that code with hold low.
     - transfer bench.
   * - A symmetric load with a 0.6 V swing needs hundreds of microns of pfet_01v8, whose threshold is near 0.85 V.
     - serious
     - The swing reference is vdd/2, a swing of about 0.9 V.
     - replica stability and the lock bench at every corner.
   * - Each hit slows the ring while it is high, and that lost phase misreads the next hit of another lane, while code rows that read against the ring's own phase still pass.
     - serious
     - Every node drives a continuously biased, cascoded preamplifier, so hit moves no gate channel charge on the ring.
     - hit_load row of the slice bench, and the phase lost per isolated hit (hits bench) at every corner.
   * - Whole-circuit runs at a 20 ps step cap advance about 6 CPU-s per ns, so the lock bench alone takes over an hour a corner.
     - serious
     - Whole-circuit runs use a 50 ps cap, which ran 1.65 times faster with the ring period within 0.15 % of the 20 ps run, except the lock bench, whose pump pulses need 20 ps (see the design failures). Block benches and node crossings keep 20 ps.
     - CPU minutes of every bench recorded from each sign-off run.
   * - Each ring phase carries about 100 fF (eight latch inputs, eight dummies, 16 units and wire), not 60 to 80 fF, and the slice offset is near 10 mV rather than 3 mV.
     - minor
     - The DAC covers the larger current at every corner. The offset enters the DNL budget through the model.
     - lock bench at every corner; the DNL row, listed in signoff/pending until the model exists.
   * - The landed circuit lost about 27 ps of ring phase per 1 ns hit at tt and up to 2.9 LSB between two successive hits at ss_1v71_0c, while every code still read within 0.53 LSB of the ring's own slowed phase, so no code row showed it.
     - serious
     - Every node drives only one half of a continuously biased, cascoded preamplifier, and the latch sits behind it, so a hit edge moves no gate channel charge on the ring. The line load copies the same preamplifiers.
     - hits bench (phase lost per isolated 1 ns hit at four hit phases, loop closed, and ring period under a 125 MHz hit train against a hit-free twin run, vctrl held, 5 ps step cap) at every corner, and transfer_codes.
   * - The searched DAC code was 0 (railed) at ff_1v89_85c and 20 at ss_1v71_0c, because the beta-multiplier unit does not follow the C (vdd/2) / t_d that the cells need.
     - serious
     - The DAC unit current follows the cells' need (see the design failures), so every corner and crossing ends inside the code range with fine range left either way.
     - search_code row of the linearity bench at every corner, the bias bench, and the crossing runs of doc/crossings.md.
   * - At ss, 1.71 V, 85 C, res and cap high, the search railed at code 31; no lock.
     - serious
     - Diode cut to 1.25 um, tails at 6.4 times its current; 240 fF loop cap.
     - lock, linearity and bias benches at the crossings.
   * - The interval rows were read with hold asserted, so the ring ran at 4.12 ns at tt and 3.85 ns at ff instead of 4 ns.
     - serious
     - The linearity bench trims vctrl after the DAC search until the eight line cells delay one bench clock period, then reads the node crossings and prints the ring period beside them.
     - linearity bench at every corner and in the ten fixed-seed samples.
   * - A 716 ns whole-circuit lock run cost 70 to 85 CPU-minutes, and the runs summed to over 210 CPU-minutes, while a machine may have two cores and CI stops at 120 minutes.
     - serious
     - xtrtol is kept at 7 wherever XSPICE devices run, the lock bench places 8 quiet compares and 16 hits of 1.5 ns spaced 4.25 ns right after lock, the wait before the search is 20 compares and a search step settles for 3 compares, the transfer and power runs start at the trimmed operating point with the ring from a snapshot, search trials far from the reference stop early, the crossing run starts from an advanced ring snapshot and reads from 9.5 ns, one hits bench serves both hit rows from one search, mismatch samples carry the line-load copy instead of the slice array, and the job count follows the machine's cores and memory. The sum still misses 180 CPU-minutes (see the README).
     - CPU minutes of every bench recorded in the README from the sign-off run.
   * - A code decoder that fits the nearest thermometer accepts up to eight wrong slice decisions without a word.
     - minor
     - The lock and transfer benches print the number of bubbles, the bits that disagree with the decoded thermometer.
     - lock_bubbles row of the lock bench at every corner, and bubbles of the transfer bench.
   * - The jitter estimate was larger at tt (6.7 ps) than at ss_1v71_0c (3.8 ps).
     - minor
     - The bench biased the cell at a fixed code, counted the driver's noise through the cell's gain, integrated from 1 MHz and loaded half a ring stage. It now biases the cell so that it delays 250 ps with a ring stage's load, reads the noise of a copy held at its balanced point and integrates from one ring period.
     - jitter bench (stretch) at every corner.
   * - Two integer codes carry their own quantization, so a code difference cannot show a phase loss under half an LSB.
     - serious
     - The phase lost to a hit is read in ps from the ring's crossings against the phase extrapolated from before the hit, loop closed, at four hit phases.
     - hits bench.
   * - A linear interleave of line and ring puts the ring's wrap wire across about 15 cell pitches, and the shapers, pre-cells and end cells cannot serve as dummies.
     - serious
     - Line and ring are folded in the same order (0, 7, 1, 6, 2, 5, 3, 4) with real dummy cells at both ends, and the reference and line entry paths match.
     - core configuration (ring frequency on the extracted core), DRC and LVS.
   * - The line runs at exactly 250 MHz beside the free-running ring, so injection could pull the ring and hide a mismatch.
     - minor
     - The core bench detunes the trim by 1 % of the line delay and compares the ring's change with the line's.
     - ring_follow row of the core bench.
   * - A bias wait cut from 40 towards 20 compares brings back the coarse search on a rising bias unless start-up stays inside the wait.
     - minor
     - The wait is 20 compares (80 ns) and a row holds the start-up time under it.
     - startup_wait row of the startup bench at every corner.
   * - Mismatch draws follow device order, which extraction changes.
     - minor
     - Schematic and extracted samples are not the same draws and are not compared sample by sample.
     - none needed.
   * - The line circuit of the command benches lacked the route wires from core to array and the PFD's converters on tap 8 and the reference, so the start-up search in the whole circuit ended 5 to 6 codes above theirs and the loop left tap 8 39 ps early at ss_1v71_0c.
     - serious
     - The line circuit carries both, as rt_analog does.
     - search_code printed by the lock and linearity benches at every corner.
   * - The reference pre-cell output carried a lighter load than a tap, so the PFD's converters saw a reference edge twice as steep as the tap's and delayed the two by 13 ps apart at ss_1v71_0c.
     - serious
     - Both pre-cell outputs carry 5 by 18 um MIMs, and the first converter stage runs faster.
     - phase_error row of the lock bench at every corner, converter bench at the corners and crossings.
   * - The first counted line cell, driven by a lightly loaded pre-cell, delayed 215 ps against 265 ps for a ring stage at ss_1v71_0c.
     - serious
     - The same pre-cell loads give the first cell a ring-like edge and swing.
     - ring_line_ratio of the core bench at every corner.
   * - At ss_1v71_0c a cell's outputs do not settle within half a period, so the free ring follows a trim change 1.35 times as much as the clocked line.
     - serious
     - Not mended. The diode half of the load is nearly off at the slow corner's low level, and the three changes tried (a load resistor to vdd, wider diode halves, bias decoupling) either railed the search at one corner or left the figure above 1.2 (see the design failures).
     - ring_follow row of the core configuration, listed in signoff/pending.
