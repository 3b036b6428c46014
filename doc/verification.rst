Verification
============

Every locked row of the specification has its bench in signoff/chep.toml, and `signoff run signoff/chep.toml` runs them at the four corners of the lock (tt, ss_2v7_125, ss_2v7_m40, ff_3v6_m40), with fixed-seed mismatch samples where a row asks for them. The stage is drawn, so every bench of signoff/chep.toml that instantiates the stage simulates its extracted netlist (capacitance only). The bias, ladder, sequencer, level shifters and the wiring between the blocks are not drawn, so they are simulated from their schematics with the estimated wire loads of spice/chep.spice. signoff/stage.toml signs the drawn stage off on its own: DRC in the kit's KLayout deck, LVS with Magic and netgen, and the row stage_slope_extracted on the extracted netlist at the four corners.

Benches
-------

.. list-table::
   :header-rows: 1

   * - Bench
     - What it simulates
     - Figures
   * - stage
     - Stage A with the real ladder and bias, loaded by a copy of stage B that samples it. Thirteen inputs from -0.45 V to +0.45 V, one a period, driven through 500 ohm around the ladder's VCM. KLU, reltol 3e-4 and a 2 ns step limit. signoff/stage.toml runs the same deck on the drawn stage, with bias, ladder and the next stage's leaves as plain netlists.
     - slope once per branch, slope_lo, slope_mid, slope_hi, offset of each branch in % of full scale
   * - comparator
     - Both comparators of a stage on the real threshold taps, signal through 2 kOhm, trip points by bisection to 0.1 mV, each step read at a fixed time.
     - offset_hi_mv, offset_lo_mv, trip_hi_v, trip_lo_v, vref_v
   * - loopgain
     - The OTA in the amplify configuration, loaded by the next stage's input network, with the stage's own Cs, Cf and switches from spice/sc_network.spice. Bias from the sampling phase held by bench-only high-value paths, loops broken by voltage and current injection, no transient operating point.
     - pm_dm_deg, pm_cm_deg, unity-gain frequencies, DC loop gains, operating-point and transient output common modes
   * - startup
     - The whole loop from the one start that the parameter case names: 1 shorted capacitors (rst released mid-ph1), 2 positive differential rail (1.5 ns before a falling edge of ph2), 3 negative rail (1.5 ns after it), 4 common-mode rail (mid-ph2), 5 a state of 1.5 Vref forced by bench-only switches onto stage B's outputs for one sampling phase of stage A two periods after a normal start, with rst never asserted again. rst is held from power-up for 405 to 498 ns, while the bias settles. Every run stops about 31 periods after the loop closes, and case 5 about 31 periods after its guard event. KLU, reltol 3e-4 and a 2 ns step limit.
     - periods, decisions, peak_state, bit_errors, free_run_periods, cm_error_mv, guard_events, guard_recovery_periods (case 5) and the tap differentials below
   * - loop
     - The whole loop for 200 periods after rst is released at 405 ns at the typical corner, core bits captured by sg13g2 flip-flops. KLU, reltol 3e-4 and a 2 ns step limit.
     - idd_ma, raw_ones, raw_bits, tap_dev_latch_mv, tap_dev_dac_mv, the start-up figures of this run and the tap differentials below

The tap differentials are read 1 ns before every falling edge of ph1 and ph2 after the loop has closed, which is the latch instant of one stage and the end of the other stage's amplify phase. tap_ratio is the mean of (thp - thm) / (dacp - dacm), ideally 0.25, and tap_ratio_spread_ppm its standard deviation. th_diff_shift_mv and dac_diff_shift_mv are the mean of each difference less its level at the release of rst, and th_diff_spread_mv and dac_diff_spread_mv its standard deviation from decision to decision. Common-mode movements of the taps are left out, because only the differences move the map.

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
     - Offset sigma 13.7 mV (high) and 11.0 mV (low) against the 8 mV limit, bench finished in every sample. 29 CPU-minutes for the 50 samples on a shared machine.
   * - cs_unit
     - One Cs unit of the positive side left out of the drawn array (tests/faults/cs_unit.patch).
     - LVS of signoff/stage.toml.
     - CS_UNIT_TRIAL

The threshold-tap fault waits for the model, and the XOR-4 spacing fault for chep_post (signoff/pending). The range guard is covered by start case 5 at every corner, which is too long a run to repeat for a fault.

CPU time
--------

CPU_TABLE

Time spent per run
~~~~~~~~~~~~~~~~~~

About 80% of each transient is spent evaluating the PSP devices, and the number of time points follows the switching edges, so the options below save a part of the matrix time only. Each figure comes from single runs of this tree at tt on the development machine while other simulations shared it, so only the ratios between runs of one line are meaningful.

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
   * - trtol=20
     - start case 1
     - stopped at 4.4 ns with "timestep too small", not kept
   * - sequencer flip-flops clocked only while run is low
     - start case 1, first 2.5 us
     - 526 s against 523 s, 11,744 and 11,632 time points. Every device is evaluated at every time point whether its nodes move or not, so the gated clock saves nothing, and the sequencer is left as it is.
   * - next stage in the stage bench replaced by its input network (switches, comparators, Cs and Cf, phases from the bench)
     - stage bench, first 600 ns
     - 7.4 Newton iterations a time point against 3.7 with the whole next stage, about three times the CPU time, and slope_hi moved from 1.9446 to 1.9464. Not kept, so the stage bench still loads stage A with a whole stage B.
