# CHEP entropy source

CHEP is the entropy source IP of a microcontroller family on IHP SG13G2. Two fully differential switched-capacitor 1.5-bit stages are closed into a loop, so that the pair iterates a piecewise-affine chaotic map of slope 1.95 twice per clock period. Each stage compares its input with plus and minus Vref/4, subtracts the matching reference and hands the residue to the other stage:

    x(k+1) = 1.95 x(k) - 0.95 d(k) Vref,   d(k) = +1 above Vref/4, -1 below -Vref/4, else 0

A raw bit is 1 when either comparator of the deciding stage trips. At 8 MHz the loop gives 16 Mbit/s raw. The analog part runs on sg13_hv devices from 2.7 to 3.6 V over -40 to 125 C, and four level shifters hand the raw bits, the clock and a run flag to 1.2 V core logic.

## Block diagram

```
             ibias                     ph1   ph2   rst
               |                        |     |     |
           +--------+   +-----------+   |     |     |
           |  bias  |-->|  ladder   |   |     |     |
           +--------+   | rppd 8 x  |   |     |     |
               |  |     | Vref/8    |   |     |     |
               |  |     +-----------+   |     |     |
               |  |       taps |        v     v     v
               |  |            |     +------------------+
               |  |            +---->|    sequencer     |--- run ----> level shifter --> run
               |  |            |     | reset, start,    |
               |  |            |     | range guard      |
               |  |            |     +------------------+
               |  |            |        | selects, rst_s
               v  |            v        v
           +----------+  x_A  +----------+
      +--->| stage A  |------>| stage B  |---+
      |    | ota, 2 x |       | ota, 2 x |   |
      |    | strongarm|       | strongarm|   |
      |    +----------+       +----------+   |
      |        | raw_a            | raw_b    |
      +--------|------------------|---- x_B -+
               v                  v
         level shifter      level shifter      level shifter (ph1)
               |                  |                  |
             raw_a              raw_b             clk_core        1.2 V core
```

## Results

Every figure below comes from the schematic (transistors, estimated wire loads, no layout yet). The run column names the command that made it.

| row | limit | result | corners | source | run |
|---|---|---|---|---|---|
| stage_slope | 1.90 to 1.97 | 1.916 to 1.950, lowest on the upper branch at ss_2v7_125 | all four | schematic | sign-off run A, stage bench |
| stage_slope_mismatch | 1.90 to 1.97 in every sample | 1.941 to 1.951 over 20 samples | tt | schematic | sign-off run A, stage bench |
| comparator_offset_high | sigma at most 8 mV | 5.42 mV over 50 samples, mean 0.84 mV | tt | schematic | sign-off run A, comparator bench |
| comparator_offset_low | sigma at most 8 mV | 4.61 mV over 50 samples, mean -0.85 mV | tt | schematic | sign-off run A, comparator bench |
| comparator offset, stretch | sigma at most 4 mV | not met (5.42 and 4.61 mV) | tt | schematic | sign-off run A, comparator bench |
| phase_margin | at least 60 deg | 88.3 to 97.1 deg | all four | schematic | sign-off run A, loopgain bench |
| cm_phase_margin | at least 45 deg | 99.2 to 101.9 deg | all four | schematic | sign-off run A, loopgain bench |
| startup | at most 20 periods | 3.73 shorted, 3.01 positive rail, 3.99 negative rail | all four | schematic | sign-off run A, startup bench, first three starts |
| free_run_decisions | at least 3 | 3 | all four | schematic | sign-off run A, startup bench, first three starts |
| free_run_peak_state | at most 1.1 | 0.913 to 0.987 | all four | schematic | sign-off run A, startup bench, first three starts |
| core_bit_errors | 0 | 0 | all four | schematic | sign-off run A, startup bench, first three starts |
| supply_current | at most 1.0 mA | 0.621 mA | tt | schematic | loop run B |
| loop_raw_ones | 0.35 to 0.65 | 0.515 of 400 bits | tt | schematic | loop run B |
| model_rms_error, xor4_ones, raw_ones_stretch | | not built yet | | model | |
| logic_failures, logic_unknown_outputs, logic_checked_bits | | not built yet | | | |
| flow_setup_slack, flow_hold_slack, flow_route_violations | | not built yet | | | |

Sign-off run A is `bash .ci/run` on a clean clone of this tree's sign-off configuration (commit "Ramp the supplies at power-up and release rst after the bias line has settled", reltol 1e-4). The start-up figures above are its shorted and differential-rail starts at each corner (the common-mode rail start at ss_2v7_125, the only one finished, gave 3.21 periods, 3 decisions and a peak state of 0.978), recomputed from the run's waveforms by the current scripts/loop_figures.tcl. The other starts and the loop bench of that run had not finished when this page was written. Since run A the startup and loop benches run at reltol 3e-4 instead of 1e-4, every start runs about 30 periods past loop closure, and the start beyond the range is forced by bench switches after a normal start, so the next sign-off run is the first of the benches as they now stand. Loop run B is `signoff sim signoff/chep.toml loop --corner tt` on the same circuit with the earlier bench settings (reltol 1e-3, supplies stepped at power-up, release 100 ns after power-up). The sign-off writes every figure of a run to build/signoff/chep/spec/table.md.

Rows that are not met at every corner, and every part that is not built yet, stand in [signoff/pending](signoff/pending) with their reason.

## Getting started

You need the IHP SG13G2 PDK under `$PDK_ROOT` (`ihp-sg13g2`), ngspice 45, xschem, Tcl 8.6 with tcltest, GNU make, and `signoff`, the project's sign-off command. Only a run of `signoff` whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

Two commands do all the set-up and checking on a fresh machine:

| command | what it does |
|---|---|
| `make loop` | netlists every cell from its xschem schematic and runs the whole loop on transistors for 200 clock periods from reset at the typical corner (`make loop CORNER=ff_3v6_m40` for another corner of the lock) |
| `make test` | runs the tcltest suites of the measurement scripts |

Other targets:

| command | what it does |
|---|---|
| `make stage CORNER=NAME` | one stage with the real ladder and a loaded next stage, slope and offset of each branch |
| `make comparator`, `make loopgain`, `make startup` | the other benches of the sign-off, one corner |
| `make signoff` | the whole sign-off, every bench at every corner and mismatch sample (about an hour on 8 cores) |
| `make layout`, `make pex`, `make stream`, `make datasheet` | not built yet, they stop with an error |

## Ports of chep

| pin | direction | domain | function |
|---|---|---|---|
| vdda | supply | 2.7 to 3.6 V | analog supply |
| vddd | supply | 1.08 to 1.32 V | core supply, level-shifter outputs only |
| vss | ground | | one ground for both domains |
| ibias | input | analog | 10 uA sunk by the bias master |
| ph1, ph2 | input | 3.3 V | non-overlapping phases, stage A samples in ph1 |
| rst | input | 3.3 V | reset, active high, asynchronous; hold it high while the supplies rise |
| raw_a, raw_b | output | 1.2 V | raw bits of stage A and stage B |
| clk_core | output | 1.2 V | ph1 in the core domain |
| run | output | 1.2 V | high while the loop runs freely |

While rst is high the stages are parked and their comparators stay precharged, so hold it from power-up until the supplies and the bias current have settled (the benches release it 400 ns or more after a 20 ns supply ramp). The start sequence begins on the first falling edge of ph2 after rst falls. Capture raw_a on the rising edge of clk_core and raw_b on its falling edge, from a register that is held in reset with the source. Every bit taken while run is low belongs to the reset, the start sequence or a range-guard event and must be discarded.

## Repository

| folder | content |
|---|---|
| xschem | leaf cells: ota, comparator, tgate, stage_logic, sequencer, ladder, bias, level_shifter and the hv gates |
| spice | the hand-written levels above them, stage and chep |
| benches | ngspice decks of the sign-off and of the blocks |
| scripts | netlisting and the figures taken from bench waveforms (Tcl) |
| tests | tcltest suites, with their inputs in tests/cases |
| signoff | the locked limits, the project's configuration and the pending list |
| doc | design review, design notes and verification records |
