Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and were given only the specification, the plan and the locked limits. A second reading of the plan and the specification followed, and its cases are listed after the first table. Each case names the test or run that covers it and its status in the current tree.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 25 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and status
   * - R1
     - Start-up left to the chaotic orbit. A 12.5 mV kick at slope 1.945 gives stage A its first -1 after 24.5 periods, and about 2.5% of slopes from 1.90 to 1.97 need more than 20.
     - high
     - A designed start sequence. For three periods after release each stage samples ladder taps (A +0.5 V, B 0, A -0.5 V, B +0.5 V, A 0, B -0.5 V), then the loop closes on the -0.025 V residue.
     - Startup bench at every corner, with the free-run periods after loop closure as a supporting figure. tests/start_sweep.test runs the start sequence on the model, noise off, over slopes 1.90, 1.93, 1.95 and 1.97, each threshold moved by -25, 0 and +25 mV and DAC steps scaled by 0.97, 1.00 and 1.03, at four release instants (432 cases): every case takes 3.0008 to 3.9992 periods, the worst for a release 0.1 ns after a falling edge of ph2, held to 4. The count depends on the release instant only, because every start tap lies 0.25 V from its threshold.
   * - R2
     - Reset shorts the differential state only, so the CMFB capacitors keep a rail charge and the output common mode is wrong for 10 to 18 periods.
     - high
     - rst ties both OTA outputs to VCM and refreshes the CMFB capacitors to their references.
     - Startup and loop benches print cm_error_mv at the end of each stage's first amplify phase a period after release. Aim missed: 13.8 to 30.4 mV over the five start cases at the four corners, and 25.4 mV in the loop bench at tt, which now releases rst at 405 ns (sign-off run D). The benches hold rst from power-up until the bias line has settled, so the rail starts see three to four periods of rst, not one.
   * - R3
     - No tap pair gives a +-0.25 V reference at the signal's common mode, so the trip point moves to about 0.34 V and the range guard fires in normal operation.
     - medium
     - Eight Vref/8 segments. Each reference pair sits on VCM +-Vref/8.
     - Comparator bench prints trip_hi_v and trip_lo_v. At the four corners the trips lay within 1.2 mV of Vref/4 in a single run of the comparator bench each, and the mean offsets over 50 samples at tt are 0.84 and -0.85 mV (sign-off run C). Startup bench prints peak_state (at most 0.999 over the five starts at the four corners, sign-off run C) and guard_events (none, except the single event that the start beyond the range is built to cause).
   * - R4
     - With 1e6 raw bits only 2.5e5 leave the XOR-4, and the window is two standard deviations.
     - medium
     - 4e6 raw bits, so that 1e6 bits leave the XOR-4.
     - The model bench streams until 1e6 post-processed bits are kept (a little over 4e6 raw bits) and prints kept_bits. tests/stats.test fails a stream four times short of its judgement.
   * - R5
     - The ladder cannot supply the DAC charge. The outer-branch slope falls to 1.87 to 1.90 at ss_2v7_125, and the thresholds of the other stage move with the last decision.
     - high
     - Ladder current 150 uA, DAC taps at 12 kOhm or less, threshold taps within 0.5 mV at every decision.
     - Stage bench with the real ladder and a loaded next stage prints slope_lo and slope_hi: the lowest outer slope is 1.916, on the upper branch at ss_2v7_125 (sign-off run C). Loop bench prints tap_dev_latch_mv and tap_dev_dac_mv, taken from the tap levels at release. The loop bench at tt gave 44.6 and 44.1 mV (sign-off run C), which includes the shift of the taps by the average DAC charge that the running loop draws, so the 0.5 mV aim is not shown to be met.
   * - R6
     - chep_post could not see the analog reset or the range guard.
     - high
     - A fourth level shifter carries run, low in reset, sequence and guard.
     - Startup and loop benches count a core run flag that differs from the analog one, or is high during rst, in bit_errors. The Icarus bench of chep_post (logic bench) holds run low for ten words after rst_n, makes four guard events and four rst pulses of the model mid-stream with run falling mid-word, lets ack come early and up to 64 cycles late, and checks that no valid word holds a bit taken within 64 periods of a rise of run.
   * - R7
     - The model's rms error taken with the circuit's own decision hides breakpoint error.
     - medium
     - The model decides by itself with its noise off, breakpoints by bisection, check points 2 mV either side.
     - tests/model_check.test: a synthetic cloud whose breakpoint is 5 mV off gives 8.8 % of full scale on the check set with points 2 mV either side of each breakpoint (limit 1 %), and 2.6e-12 % on the random points alone. The model bench takes its rms figure the same way on the extracted stage.
   * - R8
     - The comparator offset budget was read as a pair coefficient.
     - high
     - Input devices sized for 6 mV from 2 sigma_VT / sqrt(WL).
     - Comparator bench over 50 mismatch samples: sigma 5.48 and 4.65 mV (sign-off run C). The 4 mV stretch is missed.
   * - R9
     - CI time did not close.
     - high
     - The 200-period loop runs at the typical corner only. The every-corner rows come from the startup bench, one run per start case.
     - Run times of every bench are recorded in the verification notes. Sign-off run D took 86 minutes on eight cores, over the 60-minute limit, and two cores would take far longer than CI's 120 minutes.
   * - R10
     - The loopgain bench has no DC operating point, and a bisection measure listed in may_fail can take the wrong branch.
     - high
     - Bias from the sampling phase held by bench-only 1 GOhm paths, a transient operating point fails the bench, and each bisection step decides from a measure that cannot fail.
     - Loopgain bench prints the operating-point and transient common modes, 0.0 to 14.4 mV apart (sign-off run C), and runs optran so that no transient operating point is taken. Comparator bench decides each step from q at the last point of a run.
   * - R11
     - No bench drives the loop past the range, so a range guard with a wiring slip passes.
     - medium
     - A fourth start at 1.5 Vref with rst never asserted.
     - Startup bench case beyond. Twelve periods after a normal start, bench-only switches hold stage B's outputs at 1.5 Vref for one sampling phase of stage A, and rst is never asserted again. The bench prints guard_events_beyond and guard_recovery_periods_beyond. The sequencer bench checks the decision pairs in both orders (A+B+ and B-A- fire, A+B-, A0B+ and A-B+ do not). The planted guard fault is pending.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 25 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and status
   * - S1
     - Start-up from a rail passes even if an amplifier never recovers. The three periods of the start sequence see ladder taps, not OTA outputs, so a common mode latched at vdda would pass the startup row, and the free-run figures were taken from the shorted start only.
     - high
     - Every start case runs well past loop closure, and the startup bench prints the fewest closed-loop decisions and the largest peak state over all cases. A fourth start puts both outputs of both stages at vdda (common-mode rail).
     - Startup bench, cases short, rail_p, rail_n, rail_cm and beyond. decisions and peak_state are the worst over the cases.
   * - S2
     - Reset release is not aligned to the phases. With a stage logic of its own per stage, a release 1 ns before ph1 falls costs A its first +1, and a release in ph2 lets B sample first, which trips the guard in a healthy loop.
     - high
     - One sequencer for both stages. The stages leave reset together on a falling edge of ph2, so stage A always gets a full first sample, and stage B's selects are copied on the falling edge of ph1.
     - Startup bench releases rst mid-ph1 (short), 1.5 ns before ph2 falls (rail_p), 1.5 ns after ph2 falls (rail_n) and mid-ph2 (rail_cm). The sequencer bench releases rst 30 ns and 0.3 ns before and 0.5 ns after a falling edge of ph2, and mid-ph1.

Review of the revised plan
--------------------------

The Verification and Layout sections of the plan were rewritten after the whole loop first ran on transistors, with measured run times, and read again by a reviewer who had no part in them.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 25 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and status
   * - D1
     - A circuit fault patched into spice/stage.spice never reaches the benches once the stage is drawn, because every bench then simulates the extraction of the layout.
     - high
     - Each fault is planted where its bench simulates it. The comparator fault is a patch of the comparator schematic, which the comparator bench reads directly. The Cs fault is a patch of the layout script. The model fault is a patch of the ladder schematic, which the model bench reads directly (verification notes).
     - The faults check of both sign-off runs. Each fault was first run on a copy of the tree, with the figures listed in the verification notes.
   * - D2
     - CI does not close. The measured rates give 410 to 480 CPU-minutes, and two cores take far more than CI's 120 minutes.
     - high
     - The startup bench makes one start a run, so that its twenty runs go side by side. The stage bench integrates trapezoidally, the comparator bench with gear, and the start and loop runs with gear at reltol 1e-3, trtol 10 and chgtol 1e-15, KLU and a 2 ns step limit, which resolves the logic edges whose runaway Newton iterations stopped earlier runs at random with a time step too small (design notes). The benches simulate an extraction of the drawn stage whose parallel fingers are merged into one device each. .ci/run starts every run of the whole design at once and raises the loop's priority, so that the longest run never waits for a core.
     - CPU time per bench of sign-off run K in the verification notes, with run H and the loop run by itself (run J) beside it. The start and loop benches no longer simulate the core register's 70 transistors. Run K took 502 CPU-minutes of ngspice, 286.6 of them in the twenty start runs and 73.6 in the loop, and .ci/run took 79.6 minutes on eight cores, over the 60-minute limit, because the loop is one run; on a quiet machine it took 62.1 CPU-minutes (run L). In sign-off run M, with the model, logic and flow benches and their faults added, .ci/run took 42.7 minutes on eight cores, within the 60-minute limit (G5).
   * - D3
     - The summing-node budget ignored coupling, which changes the capacitor ratio directly (about 0.004 of slope per fF to its own output).
     - high
     - Coupling is budgeted apart from capacitance to ground. `make pex` prints each summing node's capacitance to ground and its coupling to both outputs and to the other side's plates beside the extracted slope.
     - `make pex` and the row stage_slope_extracted at every corner. On the drawn stage of sign-off run E (`make pex CORNER=ss_2v7_125`), each summing node couples at most 0.092 fF to either output and 0.82 fF (sump) and 0.76 fF (sumn) to the other side's plates, within the 1 fF budget. Their capacitance to ground is 45.3 fF (sump) and 40.6 fF (sumn), under the 50 fF aim, and 4.7 fF apart because the positive columns sit next to the dummy ring. Run D's drawing had 66.3 and 54.3 fF. stage_slope_extracted is met at every corner in run E.
   * - D4
     - signoff/stage.toml cannot pass with the stage bench as built, because the bench instantiates the undrawn bias and ladder.
     - high
     - signoff/stage.toml lists only the stage. The bench's other leaves (bias, ladder, tgate, comparator) come in through its own netlist include as plain netlists, not as listed cells.
     - `signoff run signoff/stage.toml` whole in CI.
   * - D5
     - 4e6 raw bits do not leave 1e6 bits after the start sequence and the four-word discard.
     - medium
     - The stream runs until 1e6 post-processed bits have been kept.
     - tests/stats.test fails a stream of 999,968 bits judged at 1e6 bits. The model bench prints kept_bits, 1,000,000 at every corner.

Circuit review of the landed loop
---------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 25 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and status
   * - C1
     - The loop bench's tap deviations (44.6 and 44.1 mV) mix the common-mode shift of the ladder with the differential errors that move the map, so the 0.5 mV threshold aim of R5 is neither met nor shown missed.
     - medium
     - The loop and startup benches print, just before every falling phase edge of the closed loop, the ratio of thp - thm to dacp - dacm with its spread, and the shift from release and the spread of each difference. A cascode on the ladder's mirror keeps the DAC kicks off its gate.
     - The slow node is the gate of the ladder's PMOS mirror, which each DAC kick reaches through the output device's gate-drain capacitance. The output device now has a matched cascode with its own low-voltage bias (design notes). Sign-off run K, startup bench, all 20 start runs: tap_ratio 0.2500 with a spread of 2.5 to 6.3 ppm, thp - thm spread 0.20 to 0.48 mV (under the 0.5 mV aim of R5), dacp - dacm spread 0.80 to 1.91 mV, over 1 mV (0.1% of Vref) in the 15 runs at tt, ss_2v7_125 and ss_2v7_m40 (run H: 0.19 to 0.49 and 0.76 to 1.95 mV). Short start runs on the schematic stage with the cascoded ladder gave 0.57 mV at tt and 0.67 to 0.89 mV at the slow corners, so the drawn stage adds the rest. Its DAC switching comes later and its Cs plates carry more wiring than the schematic's estimate, and the plates were also the largest wiring term of the extracted slope at ss_2v7_125 (design notes). Capacitors from dacp to dacm made it larger on the drawn stage too (design notes), so the taps would need a buffer. The DAC spread stays open.
   * - C2
     - The loop bench released rst at 350 ns, earlier than the README asks, and its common-mode error after release came from that.
     - low
     - The loop bench releases rst at 405 ns, mid-ph1, as start case 1 does, and prints cm_error_mv like every start case.
     - Loop bench at tt in sign-off run D: cm_error_mv 25.4 mV, against 55.7 mV with the release at 350 ns in run C. The 10 mV aim of R2 is still missed. The absolute tap deviations at the latch instants fell from 44.6 and 44.1 mV to 17.4 and 16.4 mV with the 200 uA ladder.
   * - C3
     - The loopgain bench typed the stage's Cs and Cf arrays and switch sizes a second time, so it would not follow a change of the stage.
     - low
     - spice/sc_network.spice holds the arrays and their bottom-plate, summing-node, output-short, feedback and DAC switches. The stage, the loopgain bench (for its own stage and for the next stage's input network) and the drawn stage's schematic all use it.
     - Loopgain bench at tt on the shared subcircuit: 90.6 and 99.6 deg, against 88.3 to 97.1 and 99.2 to 101.9 deg over the corners in sign-off run C.
   * - C4
     - CI took 78 minutes of benches on eight cores before the layout, model, logic and flow were added.
     - high
     - As D2.
     - As D2.

Review of the drawn stage
-------------------------

The drawn stage was reviewed by reading the netlists, decks, layout script and records of sign-off run K and by rerunning `make layout` and `make pex CORNER=ss_2v7_125`.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 25 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and status
   * - G1
     - The range guard took stage B's precharged comparator outputs at its first rising phase edge after a release as two outer decisions, so start case 2 at ss_2v7_125 restarted through the guard in every run.
     - medium
     - The guard's sample passes through q1 of the start register, so it judges only decisions that both stages have latched since the release (design notes).
     - The sequencer bench holds both stages' outputs at the precharge level through a release 0.05 ns before a falling edge of ph2: 0 errors, against 1 with the old guard (`signoff sim signoff/chep.toml sequencer --corner tt`). Start case 2 at ss_2v7_125 alone: guard_events 0 and 3.01 periods, against 1 and 4.01. Sign-off run M: guard_events 0 in start cases 1 to 4 and 1 in case 5 at all four corners, and 3.01 to 3.99 periods in all twenty start runs.
   * - G2
     - The supply current is 0.966 mA against 1.0 mA at tt, and the ladder carries about 200 uA of it, so an added DAC buffer has no room.
     - medium
     - Each block of chep draws vdda through its own estimated strap, and the loop bench prints the current in each strap and the level shifters' current from vddd. The datasheet gives the breakdown, with the OTA's and comparators' shares of a stage from their own benches.
     - Loop bench at tt in sign-off run M: 0.965 mA in all, stage A 364.1 uA, stage B 364.1 uA, ladder 231.4 uA, sequencer 5.9 uA, the straps adding up to the total, and 0.15 uA of the level shifters from vddd. Inside each stage the OTA draws 286.5 uA (loopgain bench at tt, schematic) and each comparator 5.4 uA (comparator bench). 35 uA are left within the 1.0 mA.
   * - G3
     - Vref follows the rppd sheet resistance, because the bench current biases the ladder, so a user reading "Vref = 1.0 V" would expect a fixed reference.
     - low
     - The datasheet gives the range and says why the map does not move with it.
     - Ladder bench at the four corners and the four crossings (`make datasheet` runs it): 0.938 to 1.156 V, 1.044 V at tt. The model bench measures 0.949 to 1.124 V at the four corners of sign-off run M.
   * - G4
     - The README's first command, `make loop`, took about an hour.
     - low
     - `make stream` is the first command: one stage at tt, its fit and the model stream through chep_post.
     - `make stream N=1000000 CORNER=tt` on a fresh build: 336 s of wall time and 337 CPU-seconds, xor4_ones 0.49957.
   * - G5
     - Sign-off run K took 79.6 minutes on 8 cores against the project's 60, before the model, logic, flow and their faults were added.
     - high
     - Every new run starts at once beside the 200-period loop (`signoff run -j 100` in .ci/run), the model bench was kept to about 69 simulated periods a corner, and the faults aim at short benches. The sequencer's flip-flops were left as they are: the model bench's 5 to 6 CPU-minutes a corner and the faults after the loop were estimated to leave .ci/run within 100 minutes, and a smaller sequencer would need every start run again.
     - Sign-off run M: .ci/run took 42.7 minutes on eight cores, within the 100 minutes that CI allows and the project's 60-minute limit, and over its 30-minute aim (signoff/pending). The whole design's spec check took 34.6 minutes, set by the loop (2,034 CPU-seconds), and its faults check 7.7 minutes. The runs took about 290 CPU-minutes in all (verification notes). The same loop took 73.6 CPU-minutes in run K with about the same number of Newton iterations, so the host ran about twice as fast in run M; the figures of the two runs are not comparable one for one.
