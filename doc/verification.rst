Verification
============

Every locked row of the specification has its bench in signoff/chep.toml, and `signoff run signoff/chep.toml` runs them at the four corners of the lock (tt, ss_2v7_125, ss_2v7_m40, ff_3v6_m40), with fixed-seed mismatch samples where a row asks for them. All figures on this page come from the schematic: transistors on sg13_hv devices, the kit's rppd and cap_cmim, junction areas from the kit's subcircuits and estimated wire loads in the SPICE levels. No layout is drawn yet.

Benches
-------

.. list-table::
   :header-rows: 1

   * - Bench
     - What it simulates
     - Figures
   * - stage
     - Stage A with the real ladder and bias, loaded by a copy of stage B that samples it. Thirteen inputs from -0.45 V to +0.45 V, one a period, driven through 500 ohm around the ladder's VCM.
     - slope once per branch, slope_lo, slope_mid, slope_hi, offset of each branch in % of full scale
   * - comparator
     - Both comparators of a stage on the real threshold taps, signal through 2 kOhm, trip points by bisection to 0.1 mV, each step read at a fixed time.
     - offset_hi_mv, offset_lo_mv, trip_hi_v, trip_lo_v, vref_v
   * - loopgain
     - The OTA in the amplify configuration, loaded by the next stage's sampling network and two comparators, bias from the sampling phase held by bench-only high-value paths, loops broken by voltage and current injection. ngspice's transient operating point is switched off with optran, so a failed operating point voids the run.
     - pm_dm_deg, pm_cm_deg, unity-gain frequencies, DC loop gains, operating-point and transient output common modes
   * - startup
     - The whole loop from five starts: shorted capacitors (rst released mid-ph1, 64 closed-loop periods), differential rail of either sign (rst held from power-up, released 1.5 ns before and after a falling edge of ph2), common-mode rail (released mid-ph2), and a state of 1.5 Vref forced by bench-only switches onto stage B's outputs for one sampling phase of stage A, twelve periods after a normal start, with rst never asserted again. Every start other than the shorted one runs about 30 periods past loop closure, and the last one about 30 periods past its guard event.
     - periods, decisions, peak_state, bit_errors as the worst over the cases, and per case with its name appended, free_run_periods, cm_error_mv, guard_events, and for the start beyond the range guard_recovery_periods from the guard event until both stages show all three decisions again
   * - loop
     - The whole loop for 200 periods from reset at the typical corner, core bits captured by sg13g2 flip-flops.
     - idd_ma, raw_ones, raw_bits, tap_dev_latch_mv, tap_dev_dac_mv and the start-up figures of this run

The benches stage_logic, sequencer, logic_cells, level_shifter and ladder check single blocks while they are designed. They have no locked row, so `signoff run` does not run them.

The figure scripts (scripts/stage_figures.tcl and scripts/loop_figures.tcl) read the waveforms that a deck writes and are tested by `make test` on synthetic waveforms with known answers.

CPU time
--------

Wall-clock times of single runs in sign-off run C (see the README), with up to eight runs sharing eight cores, one ngspice thread each:

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs in a sign-off
     - Time of one run
   * - stage
     - 4 corners and 20 mismatch samples at tt
     - 3.3 to 4.2 minutes
   * - comparator
     - 50 mismatch samples at tt
     - 14 to 17 s
   * - loopgain
     - 4 corners
     - 6 to 9 s
   * - startup
     - 4 corners
     - 57 to 65 minutes for the five starts (29.05 us at reltol 3e-4)
   * - loop
     - tt
     - 58 minutes (25.65 us at reltol 3e-4)

The stage, comparator and loopgain runs took the first 13 minutes, then the startup and loop runs ran side by side, so the benches of run C took 78 minutes on 8 cores. On 2 cores the short benches take about four times as long, which puts a sign-off past two hours. At reltol 1e-4 (sign-off run A, an earlier tree) the shorted start alone took 33 minutes for 9.05 us.

The block benches, run on their own outside the sign-off, took: logic_cells 2 s, level_shifter 2 s, stage_logic 9 to 10 s and sequencer 55 to 78 s of CPU a corner.

