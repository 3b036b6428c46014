Verification
============

Every locked row of the specification has its bench in signoff/chep.toml, and `signoff run signoff/chep.toml` runs them at the four corners of the lock (tt, ss_2v7_125, ss_2v7_m40, ff_3v6_m40), with fixed-seed mismatch samples where a row asks for them. Every bench that instantiates the stage (stage, startup, loop and model) simulates the drawn stage, extracted from its layout with capacitance only. The other blocks are transistors on sg13_hv devices from their schematics, with the kit's rppd and cap_cmim, junction areas from the kit's subcircuits and the estimated wire loads between the blocks in spice/chep.spice. The comparator and loopgain benches simulate the leaf schematics.

The stage is drawn (layout/stage.tcl), and signoff/stage.toml signs the drawn stage off on its own: DRC in the kit's KLayout deck, LVS with Magic and netgen against spice/stage.spice, and the row stage_slope_extracted on the extracted netlist at the four corners. Both configurations simulate the same extraction, build/layout/stage_extracted.spice, which `make layout-gds` writes with Magic (layout/extract.tcl). It merges the parallel fingers of each device into one device with a multiplier and marks every transistor as drawn (pre_layout=0), so that the models leave out the overlap and fringe capacitance that the extraction already holds. signoff checks that it matches the schematic and holds Magic's capacitance.

Benches
-------

.. list-table::
   :header-rows: 1

   * - Bench
     - What it simulates
     - Figures
   * - stage
     - Stage A with the real ladder and bias, loaded by a copy of stage B that samples it, both drawn and extracted. Thirteen inputs from -0.45 V to +0.45 V, one a period, driven through 500 ohm around the ladder's VCM. KLU, reltol 3e-4 and a 2 ns step limit. signoff/stage.toml runs the same deck, with the bias and the ladder as plain netlists.
     - slope once per branch, slope_lo, slope_mid, slope_hi, offset of each branch in % of full scale
   * - comparator
     - Both comparators of a stage on the real threshold taps, signal through 2 kOhm, trip points by bisection to 0.1 mV, each step read at a fixed time. Gear integration.
     - offset_hi_mv, offset_lo_mv, trip_hi_v, trip_lo_v, vref_v
   * - loopgain
     - The OTA in the amplify configuration, loaded by the next stage's input network, with the stage's own Cs, Cf and switches from spice/sc_network.spice. Bias from the sampling phase held by bench-only high-value paths, loops broken by voltage and current injection, no transient operating point.
     - pm_dm_deg, pm_cm_deg, unity-gain frequencies, DC loop gains, operating-point and transient output common modes
   * - startup
     - The whole loop from the one start that the parameter case names: 1 shorted capacitors (rst released mid-ph1), 2 positive differential rail (1.5 ns before a falling edge of ph2), 3 negative rail (1.5 ns after it), 4 common-mode rail (mid-ph2), 5 a state of 1.5 Vref forced by bench-only switches onto stage B's outputs for one sampling phase of stage A two periods after a normal start, with rst never asserted again. rst is held from power-up for 405 to 498 ns, while the bias settles. Every run stops about 31 periods after the loop closes, and case 5 about 31 periods after the loop closes again behind its guard event. The core register is present as the pin loads of sg13g2_dfrbp_1 and sg13g2_inv_1 on raw_a, raw_b and clk_core, and each core bit is the level shifter's output read 1 ns before and 0.5 ns after its capture edge of clk_core (rising for raw_a, falling for raw_b), a window wider than the register's setup and hold times in the kit's slow library (0.84 and 0.31 ns); a bit that differs at the two instants counts as a bit error. Both instants are read from the waveform written every 1 ns, so a glitch that comes and goes inside the window is not seen; in the 21 start and loop runs of sign-off run K, each of the 1,799 bits that were counted changed at least 51 ns before and 62 ns after its capture edge. The first capture edge after the release of rst in start cases 2 and 3 came within 1 to 7 ns of a change of raw_a, where the comparators leave the level that rst precharges them to; that capture belongs to no decision, run is still low, and it is not counted. Gear integration at reltol 1e-3, trtol 10 and chgtol 1e-15, KLU and a 2 ns step limit.
     - periods, decisions, peak_state, bit_errors, free_run_periods, cm_error_mv, guard_events, guard_recovery_periods (case 5) and the tap differentials below
   * - loop
     - The whole loop for 200 periods after rst is released at 405 ns at the typical corner, core bits read and integration as in the start-up bench.
     - idd_ma, raw_ones, raw_bits, tap_dev_latch_mv, tap_dev_dac_mv, the start-up figures of this run and the tap differentials below, and the supply current of each block: idd_stage_a_ua, idd_stage_b_ua, idd_ladder_ua and idd_sequencer_ua from the current in each block's vdda strap in spice/chep.spice, their sum idd_blocks_ma, and iddd_level_shifters_ua from vddd
   * - model
     - A command (scripts/model_bench.tcl) at every corner. It simulates stage A of the drawn stage, extracted, with the real ladder and bias and loaded by a copy of stage B, as the stage bench does, through the header and netlist that signoff gives it, in two transients with KLU, reltol 3e-4 and a 2 ns step limit. The first feeds 9 cloud levels and 6 seeded random check inputs in a seeded scrambled order, then a coarse staircase of 12 levels 1 mV apart (-2 to +9 mV around each tap difference), both thresholds alternating. The second feeds a fine staircase of 9 levels 0.1 mV apart inside each coarse bracket and the check inputs 2 mV either side of each breakpoint, placed from the coarse bracket, which is 1 mV wide. Each trip point is the middle of its finest bracket, and the bench fails if that is wider than 0.15 mV or the decisions are not monotonic. benches/comparator_noise.sp (sparse solver) estimates each comparator's input-referred noise. scripts/fit.tcl fits each branch by least squares (tcllib's linear model) on the cloud and staircase points, scripts/model_check.tcl runs the model's own map with its noise off on the check set, which the fit never reads, and scripts/stream.tcl runs the model through chep_post with a fixed seed until 1e6 post-processed bits are kept. About 69 simulated periods.
     - rms_pct_fs, xor4_ones, raw_ones, kept_bits, xor4_spaced, xor4_consecutive, trip_lo_v, trip_hi_v, vref_v, slope_lo, slope_mid, slope_hi, comparator_noise_uv (an estimate), and the CPU time of each part
   * - logic
     - A command (scripts/logic_bench.tcl) with no corner: a self-checking Icarus testbench (benches/logic_tb.sv) of chep_post around the model with the nominal parameters of tests/cases/model_nominal.params and a fixed seed. It builds its own reference words bit by bit from the raw stream on the model's pins and compares every word. run is held low for ten words after rst_n, the model makes four guard events (a forced state beyond the range) and four rst pulses mid-stream, rst_n is pulsed four times, and ack comes in the same cycle as valid, held high, or up to 64 cycles late, so that words are overwritten. Every published word is also checked against the times at which run changed, so that no valid word holds a bit taken within 64 periods of a rise of run. After each reset an unknown output bit counts as a failure.
     - failures, unknown_outputs, checked_bits
   * - flow
     - A command (scripts/flow.tcl) with no corner: chep_post through the stock OpenROAD flow of the kit's platform (flow/config.mk, flow/chep_post.sdc), repaired at the slow and fast corners, then timed by OpenSTA on the final database and parasitics at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) libraries with a 5% early and late derate. The flow's own `make lvs` is not run, because it fails as installed.
     - setup_slack_ns, hold_slack_ns (worst of both corners), route_violations

The tap differentials are read 1 ns before every falling edge of ph1 and ph2 after the loop has closed, which is the latch instant of one stage and the end of the other stage's amplify phase. tap_ratio is the mean of (thp - thm) / (dacp - dacm), ideally 0.25, and tap_ratio_spread_ppm its standard deviation. th_diff_shift_mv and dac_diff_shift_mv are the mean of each difference less its level at the release of rst, and th_diff_spread_mv and dac_diff_spread_mv its standard deviation from decision to decision. Common-mode movements of the taps are left out, because only the differences move the map.

Up to sign-off run K, start case 2 at ss_2v7_125 was the one start run in which the range guard fired without being driven to it: rst fell 1.5 ns before a falling edge of ph2, and the guard read stage B's comparator outputs, still at the level that rst precharges them to, as two outer decisions at the next rise of ph1. The guard now judges only decisions that both stages have latched since the release (design notes). The sequencer bench holds both stages' outputs at their precharge level through a release 0.05 ns before a falling edge of ph2 and counts 0 errors, against 1 with the old guard (`signoff sim signoff/chep.toml sequencer --corner tt`, 46 s). In sign-off run M the guard fired in start case 5 once at every corner (guard_recovery_periods 3.94 to 4.43) and in no other start run or the loop.

The comparator noise is an estimate, because ngspice has no periodic noise analysis and its devices are silent in transient. benches/comparator_noise.sp holds the comparator schematic at the operating point of its preamplification phase and adds two parts: the noise sampled onto its hold capacitors, in which the ladder's rppd resistors appear (106 uV of 572 uV at tt), and the noise of the preamplification phase integrated over its bandwidth (718 uV at tt, a phase of 0.61 ns, which ends when the mean of the middle nodes has fallen 0.6 V). The model takes the sum as the width of its decision thresholds. Its state noise is the kT/C noise of Cs carried through the stage gain, also an estimate (260 uV at tt).

Inside the extracted stage both trip points lie 2 to 6 mV above the tap difference of the unloaded ladder, the upper one highest (+6.0 mV at ss_2v7_125), while the comparator bench, which drives the comparators alone, finds them within 0.65 mV of Vref/4. The offset has the same sign for both comparators, so it is most likely an input-referred offset of the stage from kickback or switch injection. At ss_2v7_125 the upper trip point also moves by 1 to 2 mV with the previous decision, and inputs 2 mV past it leave up to 9 mV of residue error, most likely a late decision that shortens the DAC settling. That sets the model's largest error, 0.24% of full scale at that corner, where the row allows 1%. The fit takes the trip points as they are in the stage.

tests/start_sweep.test runs the start sequence of the model over the spreads of review R1 (432 cases, below 4 s of CPU), and `make test` runs it with the other suites.

The benches stage_logic, sequencer, logic_cells, level_shifter and ladder check single blocks while they are designed. They have no locked row, so `signoff run` does not run them. `make crossings` runs them with the comparator, loopgain and stage benches at the crossings of the ranges (see below).

The figure scripts (scripts/stage_figures.tcl, scripts/loop_figures.tcl and layout/summing_loads.tcl) read what a deck or the extraction writes and are tested by `make test` on synthetic inputs with known answers.

Planted faults
--------------

.. list-table::
   :header-rows: 1

   * - Fault
     - Slip
     - Caught by
     - Trial on a copy of the tree
   * - comparator_input_width
     - The comparator's four input devices drawn 1.2 um wide instead of 12 um (tests/faults/comparator_input_width.patch).
     - Row comparator_offset_high, 50 mismatch samples at tt.
     - Offset sigma 13.7 mV (high) and 11.0 mV (low) against the 8 mV limit, bench finished in every sample. 29 CPU-minutes for the 50 samples on a shared machine. Caught again in sign-off run D (faults check, 249 s). In sign-off run E, with trapezoidal integration, 2 of its 50 samples stopped with a time step too small, the row gave no value and the faults check failed. With gear integration, as the bench now has it, all 50 samples ran on a copy and gave 14.69 and 14.71 mV (2,137 CPU-seconds). Caught in sign-off run M with 14.69 mV (10.6 CPU-minutes on the faster host of run M).
   * - threshold_tap
     - Both DAC tap labels of the ladder schematic placed one segment in, on the nodes of tap7 and tap1, so that dacp - dacm spans six segments and the threshold taps sit at Vref/6 about VCM instead of Vref/8 (tests/faults/threshold_tap.patch). The comparators trip near a third of Vref instead of a quarter.
     - Row xor4_ones, model bench at every corner.
     - On a copy of the tree with the patch and `make netlists`: xor4_ones 0.48932 (tt), 0.48920 (ss_2v7_125), 0.48976 (ss_2v7_m40) and 0.49036 (ff_3v6_m40) against 0.498 to 0.502, raw_ones 0.306 to 0.312, the bench finished at every corner with 1e6 kept bits and rms_pct_fs 0.0095 to 0.183, 300 to 331 CPU-seconds a corner (`signoff sim signoff/chep.toml model`). Caught in sign-off run M with 0.48868 to 0.49019 at the four corners.
   * - xor_spacing
     - chep_post's accumulator indexed without its spacing: raw bit k into accumulator bit k div 4 instead of k mod 8, which is the consecutive XOR-4 (tests/faults/xor_spacing.patch).
     - Row logic_failures, logic bench.
     - On a copy of the tree: 15,316 failures of 123,472 checked bits, no unknown output, the bench finished (10 CPU-seconds). Caught in sign-off run M with 15,316 failures. Six more slips of chep_post tried on copies also failed the bench: raw_a and raw_b swapped, three words discarded instead of four, run through one flip-flop fewer, ack ignored, valid not cleared when run falls, and valid without a reset (unknown_outputs 10).
   * - cs_unit
     - One Cs unit of the positive side left out of the drawn array (tests/faults/cs_unit.patch).
     - LVS of signoff/stage.toml.
     - LVS fails with the positive Cs array at 288 um2 of cap_cmim in the layout against 304 um2 in the schematic, and the drawing and extraction run through. About a minute of CPU. Caught again in sign-off run D (faults check, 85 s) and in run E on the current drawing (206 s).

The comparator fault reruns the comparator's 50 mismatch samples, about 26 CPU-minutes. Three OTA and switch slips were tried on copies of the tree for a fault that the loopgain bench, four runs of about 15 s, would catch instead: the PMOS cascodes drawn 5 um long instead of 0.5 um (pm_dm_deg 72.5 at tt, 66.9 at ff_3v6_m40 and 79.8 at ss_2v7_125), the feedback switches drawn 0.8 and 1.6 um wide instead of 8 and 16 um (80.2 deg at tt, 80.6 at ff_3v6_m40), and the NMOS cascodes drawn 10 um long instead of 1 um (pm_cm_deg 73.8 at tt, 73.1 at ff_3v6_m40). None left its window, because the load-compensated single-stage OTA keeps 88 deg of phase margin or more, so the circuit fault stays on the comparator bench.

The model fault was first tried as a slip of the threshold taps themselves, and none of those served. Each threshold tap lies one ladder segment (Vref/8) from its neighbours, so a label one segment off moves the thresholds by far more than the 20 mV that the XOR-4 tolerates: the threshold pair on (startp, thm) made the comparators trip near 0.39 Vref inside the stage, past the 0.34 Vref at which two equal outer decisions in a row become possible, so the model's range guard fired at every step, no bit was kept and the bench failed, which is no catch. Swapping the start and threshold labels puts the thresholds at 3/8 Vref, past the same limit. A single DAC label one segment in leaves the thresholds at Vref/3.5 and the XOR-4 fraction near 0.4988, inside its window. The planted slip therefore moves both DAC labels one segment in, which sets the ratio of threshold to DAC step wrong in the same way as a threshold tap that is a third of Vref from VCM, the one window (about 0.30 to 0.335 of Vref) in which the loop still runs and the XOR-4 fraction moves.

The range guard is covered by start case 5 at every corner, which is too long a run to repeat for a fault.

CPU time
--------

Sign-off run M is `bash .ci/run` with an empty HOME on a clean clone of the commit "Note the range guard's read of precharged outputs and the tests that now cover R1, R4, R6, R7 and D5", with the locked files beside it, on the eight cores of the development machine. .ci/run starts every run of signoff/chep.toml at once (`-j 100`), so the model, logic and flow runs start beside the 200-period loop, and raises the loop's priority so that it keeps a core of its own, while signoff/stage.toml runs beside it two runs at a time. The CPU time of every process of the runs was read from /proc every 10 s, so a run's figure can be short by up to 10 s, and a process of under 10 s can be missed. .ci/run passed, with SIGNOFF PASS for both configurations, in 42.7 minutes (2,559 s) from its start to its end. The whole design's spec check took 2,074 s, in which the loop ran from the start to the end (2,034 CPU-seconds), and its faults check 462 s after it. The drawn stage's sign-off ran beside them (DRC 212 s, LVS 32 s, extraction 28 s, its rows 1,130 s and its fault 82 s).

The same loop took 427,992 Newton iterations in run M and 428,530 in run K, but 2,034 CPU-seconds against 4,416, and every start run took about half its run K figure too, so the host ran about twice as fast in run M. Times of different runs are therefore comparable only as counts of iterations; the budgets of the plan were measured on the slower host.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs in a sign-off
     - CPU time of one run, run M
     - CPU time in a sign-off, run M (run K)
   * - stage (signoff/chep.toml)
     - 4 corners and 20 mismatch samples at tt, extracted stage
     - 74 to 91 s
     - 33.3 minutes (74.9)
   * - comparator
     - 50 mismatch samples at tt
     - 13 to 14 s
     - 11.4 minutes (30.0)
   * - loopgain
     - 4 corners
     - 5 to 10 s
     - 0.5 minutes (1.4)
   * - startup
     - 5 start cases at 4 corners, extracted stage
     - 353 to 546 s, the longest for case 5 at ff_3v6_m40
     - 140.5 minutes (286.6)
   * - loop
     - tt, extracted stage
     - 2,034 s (427,992 Newton iterations, 126,527 time points)
     - 33.9 minutes (73.6)
   * - model
     - 4 corners, extracted stage, new in run M
     - 380 to 456 s by the bench's own count: noise 2 to 4 s, first transient 193 to 246 s, second 122 to 146 s, stream of 1e6 kept bits 61 to 63 s, fit and model check under 0.1 s
     - 27.0 minutes
   * - logic
     - once, new in run M
     - 9 s
     - 0.2 minutes
   * - flow
     - once, new in run M
     - about 96 s of OpenROAD and Yosys processes that the sampling caught (152 s user and 21 s system in a single run of `signoff sim signoff/chep.toml flow`)
     - 1.6 minutes
   * - stage (signoff/stage.toml)
     - 4 corners on the extracted stage
     - 75 to 94 s
     - 5.6 minutes (12.7)
   * - faults of signoff/chep.toml
     - comparator_input_width (50 comparator runs), threshold_tap (4 model runs), xor_spacing (1 logic run)
     - 10 to 15 s, 290 to 367 s with the stream, 9 s
     - 10.6, 21.8 and 0.2 minutes

The runs of both configurations and their faults took about 290 CPU-minutes in run M, without DRC, LVS and extraction, against 502 in run K before the model, logic and flow were added. On eight cores the loop, one run that nothing can split, still sets the spec check's wall time, and the faults check follows it, so .ci/run ended at 42.7 minutes, within the project's 60-minute limit and over its 30-minute aim (signoff/pending). A machine with two cores would need about 145 minutes for these runs at the speed of run M, beyond CI's 120. The sequencer's flip-flops, 176 of the about 780 PSP devices that every start and loop iteration evaluates, were left as they are: before run M the model bench's 5 to 6 CPU-minutes a corner and the faults after the loop were estimated to leave .ci/run at about 90 minutes on the host of run K, within the 100 that CI allows, and a smaller sequencer would need all twenty start runs again.

Sign-off run N is the same script on a clean clone of the commit "Read files in the plot script through one plain helper", which follows run M with the model's two stages sharing one decide-and-amplify task and changes to documents and plot scripts only. .ci/run passed again with SIGNOFF PASS for both configurations, in 46.2 minutes (2,770 s; spec check 2,266 s, faults check 463 s), with every binding row met and every fault caught. Some figures moved from run M, although the transistor netlists are the same: free_run_peak_state 0.898 to 1.037, supply_current 0.96518 mA, loop_raw_ones 0.460, rms_pct_fs 0.017 to 0.243%, xor4_ones 0.49936 to 0.50016 and raw_ones 0.496 to 0.506. Its CPU time was not sampled. The figures quoted elsewhere in this project are those of run M.

The record of run K, on the slower host, follows for comparison. Its CPU time of every ngspice run was read the same way. .ci/run passed with SIGNOFF OPEN for signoff/chep.toml (the parts not built then were pending) and SIGNOFF PASS for signoff/stage.toml in 79.6 minutes. The 200-period loop took 73.6 CPU-minutes beside the other runs, 62.1 on a quiet machine (run L, `signoff sim signoff/chep.toml loop --corner tt` on the same commit), and 69.0 by itself with the core register's flip-flops (run J). Each start or loop run evaluates about 780 PSP devices at every Newton iteration, each with seven internal nodes, whether its nodes move or not, so the CPU time follows the iterations. The settings that cost less (time-step table below) left more time points at which Newton started outside the rails, where earlier runs had stopped, most of them at the level shifters' outputs; with the core wiring that the level shifters were sized for on those outputs, gear at trtol 15 took 19% fewer iterations than the kept setting and left 9 such time points in 8 us, all in the sequencer. That lever is not taken.

Time spent per run
~~~~~~~~~~~~~~~~~~

About 80% of each transient is spent evaluating the PSP devices, so the CPU time follows the number of Newton iterations, and the number of time points follows the switching edges. The counts below come from single runs of this tree at tt on the development machine. The times of runs that shared the machine are only comparable within one line.

.. list-table::
   :header-rows: 1

   * - Change
     - Run
     - Result
   * - KLU
     - stage bench, reltol 3e-4, 2 ns step limit
     - analysis time 218 s against 271 s with the default solver, 9,900 and 9,926 time points
   * - KLU and a 2 ns step limit
     - start case 1, first 1.5 us
     - 320 s against 411 s with neither and 331 s with KLU alone (6,463, 7,069 and 7,098 time points)
   * - trapezoidal integration instead of gear (kept)
     - stage bench, first 700 ns, and the whole bench
     - 6,839 against 8,947 Newton iterations, slopes 1.9449, 1.9500 and 1.9468 against 1.9450, 1.9500 and 1.9469
   * - trapezoidal integration instead of gear (kept)
     - start case 1, whole run
     - 62,565 against 88,617 iterations, 710 s against 970 s, the same periods, decisions and bit errors
   * - reltol 5e-4 instead of 3e-4 in the start-up and loop benches
     - start case 1, first 2.5 us, trapezoidal, and all twenty start runs
     - 26,912 against 31,503 iterations, the same periods, decisions and bit errors, and a DAC spread of 0.761 against 0.744 mV. Of the twenty start runs, start case 1 at ff_3v6_m40 stopped at 2.81 us with "timestep too small" (node ibias). At 3e-4 that run went through (65,541 iterations), and so did gear at 5e-4 (79,595). Not kept.
   * - gear integration at reltol 1e-3 instead of trapezoidal at 3e-4 in the start-up and loop benches
     - start case 1 at tt, first 3 us, the stage before the mux fix; and start case 1 at ff_3v6_m40 after it
     - 34,487 against 37,866 iterations (424 s against 446 s), but start case 1 at ff_3v6_m40 stopped at 409.4 ns with "timestep too small" (node ibias), where both comparators of stage B flip their output latches 3.4 ns after the release. The stop stayed with gmin 1e-11, rshunt 1e9, abstol 1e-10 or 1e-13, vntol 1e-7, itl4 50, reltol 7e-4 and without KLU. Not kept.
   * - gear integration at reltol 3e-4 or 5e-4
     - the same two runs
     - 53,938 and 44,848 iterations over the 3 us at tt (692 s and 569 s), and both ran through 415 ns at ff_3v6_m40. Not kept, for the CPU time.
   * - gear integration at reltol 1e-3 with trtol 5 or 3
     - the same two runs, the tt run on the stage after the mux fix
     - trtol 5: 37,849 against 37,407 iterations of trapezoidal integration at 3e-4 (451 s against 443 s), and the run at ff_3v6_m40 went through 415 ns (3,887 iterations) as did trtol 3 (3,958). Kept in the start-up and loop benches until the next row, because trapezoidal integration at 3e-4 stopped three runs with "timestep too small" at node ph1 on the CI host in its run of commit 0c73735 (start case 1 at tt at 1.63 us, one more start run and the loop at 13.9 us), although sign-off run E had run every start and loop run through on the development machine with the same setting, and eight start runs of case 1 at tt with the release moved by 0 to 91 ps ran through the first 3 us here.
   * - trapezoidal integration with xmu=0.4 (damped), reltol 5e-4
     - start case 1 at ff_3v6_m40
     - stopped at 4.4 ns during the supply ramp with "timestep too small". Not kept.
   * - gear integration at reltol 1e-3 with trtol 10 and chgtol 1e-15 (kept)
     - loop bench at tt, first 2 us, with every Newton iterate's device voltages recorded (design notes)
     - 31,981 Newton iterations and no time point with an iterate outside -1 to 5 V, against 24,660 and 61 with trtol 5 and the default chgtol. Other settings on the same 2 us: chgtol 1e-15 with trtol 5, 7, 15 and 20: 43,471, 37,822, 26,339 and 22,217 iterations, 0, 0, 17 and 61 such time points; chgtol 2e-15 with trtol 7: 32,127 and 5; chgtol 5e-16 with trtol 20: 25,139 and 37; reltol 2e-3 with trtol 7 and chgtol 1e-15: 26,404 and 12; reltol 3e-4 with trtol 5: 38,179 and 6; reltol 5e-4, trtol 5 and chgtol 1e-15: 55,863 and 0; backward Euler (maxord 1): 80,526 and 4. With the kept setting, the first 4.5 us of the loop at tt (the run was stopped there) had 4 such time points, all in the bench's core flip-flops, none beyond -1.4 V and each back within 10 iterations, and start case 5 at ff_3v6_m40, ss_2v7_125 and ss_2v7_m40, stopped early to make room for a CI run, had 3, 1 and 2, none beyond 5.6 V.
   * - reltol 1e-3, or chgtol 1e-13, in the stage bench
     - stage bench, trapezoidal
     - 16,333 and 16,938 iterations against 27,005, but slopes moved by up to 0.005 and 0.004. Not kept.
   * - trtol=10 or 20
     - start case 1
     - stopped during the supply ramp with "timestep too small". Not kept.
   * - step limit of 1 ns or 4 ns instead of 2 ns
     - start case 1, first 2.5 us, trapezoidal
     - 33,545 and 30,363 iterations against 31,503. The 2 ns limit is kept.
   * - bisection steps of the comparator bench with a 2 ns print step instead of 0.5 ns (kept)
     - comparator bench at tt and ss_2v7_m40, trapezoidal
     - 26 and 21 s against 32 and 30 s, the same trip points, offsets and tap error
   * - trapezoidal integration in the comparator bench
     - 50 mismatch samples, the planted fault's 50 samples, and the crossings
     - 2 of the fault's 50 samples stopped at the first decision with "timestep too small" in sign-off run E, and so did the crossing ff_bcs_2v7_125. With gear all of them ran, with sigma 5.67 and 5.70 mV against 5.67 and 5.69 mV. Not kept, so the comparator bench integrates with gear.
   * - parallel fingers of the extraction merged into one device each (kept)
     - stage bench on the drawn stage at tt
     - 212 s against 395 s, 256 transistor lines against 439, slopes within 0.0016
   * - sequencer flip-flops clocked only while run is low
     - start case 1, first 2.5 us, gear
     - 526 s against 523 s, 11,744 and 11,632 time points. Every device is evaluated at every time point whether its nodes move or not, so the gated clock saves nothing, and the sequencer is left as it is.
   * - next stage in the stage bench replaced by its input network (switches, comparators, Cs and Cf, phases from the bench)
     - stage bench, first 600 ns, gear
     - 7.4 Newton iterations a time point against 3.7 with the whole next stage, about three times the CPU time, and slope_hi moved from 1.9446 to 1.9464. Not kept, so the stage bench still loads stage A with a whole stage B.
   * - core register's flip-flops replaced by their pin loads, each bit read from its level shifter across its capture edge (kept)
     - loop bench, first 2 us, gear at reltol 1e-3, trtol 10 and chgtol 1e-15, both runs side by side
     - 30,574 against 31,981 Newton iterations, 292 s against 332 s of analysis time. Over the first 3 us with the register still in place, the 39 bits read both ways agreed. The runs below without the register also leave out its pin loads.
   * - step limit of 5, 10 or 20 ns instead of 2 ns, abstol 1e-10, and abstol 1e-10 with 5 ns
     - the same 2 us without the register, every Newton iterate's device voltages recorded
     - 29,874, 29,769, 30,074, 29,985 and 29,550 iterations against 30,574, with 3, 13, 16, 2 and 4 time points with an iterate outside -1 to 5 V against 3. Not kept: at most 3% fewer iterations, and the longer steps left more such time points.
   * - trapezoidal integration with chgtol 1e-15 at trtol 5 and at its default of 7, and with chgtol 5e-16 at trtol 10; gear with chgtol 1e-15 at trtol 15; gear at trtol 5 with the default chgtol
     - the same 2 us without the register, recorded the same way
     - 26,233, 22,100, 20,825, 24,869 and 23,808 iterations against 30,574, with 8, 27, 38, 13 and 36 time points with an iterate outside -1 to 5 V against 3. Not kept, because those are the time points at which the runs stopped before the change of chgtol (design notes).
   * - trapezoidal integration at trtol 5 and gear at trtol 15, both with chgtol 1e-15, against the kept setting
     - loop bench without the register and its pin loads, first 8 us, recorded as above
     - 112,242 and 106,257 Newton iterations against 131,590 (15% and 19% fewer), with 22 and 32 time points with an iterate outside -1 to 5 V against 10, the worst at 4.81 and 5.78 V against 3.64 V. With the kept setting all 10 lay in the output device of the raw_a and raw_b level shifters (xm4), and so did 16 and 23 of the others. Not kept; the level shifters' output nodes are where a looser setting would have to be made safe first.
   * - 10 fF of core wiring on raw_a, raw_b and clk_core, as the level shifter was sized for, with the kept setting and with gear at trtol 15
     - loop bench without the register and its pin loads, first 8 us, recorded as above
     - 130,296 and 106,063 iterations, with 1 and 9 time points with an iterate outside -1 to 5 V (against 10 and 32 without them), none of them in the level shifters any more; the rest lay in the sequencer's flip-flops, the worst at 4.85 V. Not in the benches yet: the wiring load and a looser trtol would go in together, with a whole sign-off to show that the start runs still run through.
   * - where the iterations go
     - loop bench without the register and its pin loads, first 2 us, kept setting
     - 8,938 time points tried, of which 2,291 (26%) were rejected by the truncation error check and tried again with a shorter step; 92% of the tries converged in three or four Newton iterations. Loading the devices into the matrix took 233 s of the 292 s, its factorisation 34 s.

Crossings
---------

`make crossings` runs each block's shortest bench once, without mismatch, at four crossings of the ranges that the lock's corners leave out. benches/crossings.toml holds these corners and the project's own rows for the block benches, and lies outside signoff/, so that CI does not run it. The figures below come from one run of `make crossings` (`signoff sim benches/crossings.toml` with the seven benches at the four crossings) on the commit of sign-off run F, with the resized mux buffers and start switches (1,406 CPU-seconds, 3.6 minutes of wall time beside no other work). The stage is the drawn stage, extracted, as in signoff/chep.toml, the ladder has its cascode, and the comparator bench integrates with gear. The run on the commit of sign-off run E gave the same figures within 0.0011 of slope, except that its comparator, then integrated trapezoidally, stopped at ff_bcs_2v7_125 with a time step too small.

.. list-table::
   :header-rows: 1

   * - Bench
     - ss, wcs, 3.6 V, -40 C
     - ff, bcs, 2.7 V, 125 C
     - ss, bcs, 2.7 V, 125 C
     - ff, wcs, 3.6 V, -40 C
   * - stage: slope lo / mid / hi
     - 1.9433 / 1.9528 / 1.9578
     - 1.9426 / 1.9511 / 1.9474
     - 1.9394 / 1.9498 / 1.9413
     - 1.9443 / 1.9526 / 1.9588
   * - loopgain: pm_dm_deg, pm_cm_deg
     - 90.6, 95.0
     - 92.6, 98.3
     - 95.4, 98.9
     - 89.6, 94.6
   * - comparator: trip points (V), delay (ns)
     - +-0.2863, 1.77
     - +-0.2370, 2.57
     - +-0.2350, 3.21
     - +-0.2894, 1.42
   * - ladder: Vref (V)
     - 1.1437
     - 0.9452
     - 0.9382
     - 1.1560
   * - level_shifter: errors, delay (ns), static current (nA)
     - 0, 1.02, 0.005
     - 0, 1.00, 12.9
     - 0, 1.13, 0.40
     - 0, 0.94, 0.08
   * - stage_logic: errors, bs to fa gap (ns), DAC break (ns), mux break (ns)
     - 0, 5.46, 0.16, 0.17
     - 0, 5.90, 0.27, 1.05
     - 0, 5.86, 0.34, 1.31
     - 0, 5.57, 0.13, 0.089
   * - sequencer: errors, longest select overlap (ns)
     - 0, 0.24
     - 0, 0.29
     - 0, 0.27
     - 0, 0.15

Every row held at every crossing: stage slope 1.9394 to 1.9588 against 1.90 to 1.97, phase margins at least 89.6 and 94.6 deg against 60 and 45 deg, no error in the level shifter, stage_logic or sequencer, and a level-shifter delay of at most 1.13 ns against its 10 ns budget. The comparator trip points lie within 0.65 mV of Vref/4 of their own corner, so no block needed a mend and no crossing became a row of signoff/chep.toml. The sequencer bench counts seven brief overlaps of the input selects at every crossing (0.15 to 0.29 ns at most), which its own check accepts. The mux break of the stage_logic bench, whose buffers drive switch gates but no wire, is 0.089 ns at ff_wcs_3v6_m40 with the 3 um buffer device; on the drawn stage the make comes 3.6 to 5.7 ns after the break at ff_3v6_m40 (design notes). An earlier run on the schematic stage with estimated wire loads and the ladder before its cascode also held every row (stage slope 1.9435 to 1.9506).
