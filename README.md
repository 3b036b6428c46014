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

The rows of signoff/chep.toml are simulated with the drawn stage, extracted from its layout (capacitance only, layout/extract.tcl), in every bench that instantiates it: stage, startup and loop. The comparator and loopgain benches simulate the leaf schematics, and the bias, ladder, sequencer and level shifters are schematics with estimated wire loads between the blocks. The run column names the run that made each figure.

| row | limit | result | corners | source | run |
|---|---|---|---|---|---|
| stage_slope | 1.90 to 1.97 | 1.918 to 1.955, lowest on the upper branch at ss_2v7_125 | all four | extracted stage | sign-off run E, stage bench |
| stage_slope_mismatch | 1.90 to 1.97 in every sample | 1.941 to 1.955 over 20 samples | tt | extracted stage | sign-off run E, stage bench |
| stage_slope_extracted | 1.90 to 1.97 | 1.918 to 1.955 | all four | extracted stage | sign-off run E, stage bench of signoff/stage.toml |
| comparator_offset_high | sigma at most 8 mV | 5.67 mV over 50 samples, mean -0.30 mV, untrimmed | tt | schematic | sign-off run E, comparator bench |
| comparator_offset_low | sigma at most 8 mV | 5.69 mV over 50 samples, mean -0.03 mV, untrimmed | tt | schematic | sign-off run E, comparator bench |
| comparator offset, stretch | sigma at most 4 mV | not met (5.67 and 5.69 mV) | tt | schematic | sign-off run E, comparator bench |
| phase_margin | at least 60 deg | 88.2 to 99.4 deg | all four | schematic | sign-off run E, loopgain bench |
| cm_phase_margin | at least 45 deg | 95.9 to 98.3 deg | all four | schematic | sign-off run E, loopgain bench |
| startup | at most 20 periods | after the mux fix: 3.01 to 3.99 at ff_3v6_m40 and 3.21 to 4.01 at ss_2v7_125 (five cases each), 3.73 at tt (cases 1 and 5) and ss_2v7_m40 (case 1). Before it, in run E: 3.01 to 3.99 at tt, ss_2v7_m40 and ff_3v6_m40, 4.71 to 5.51 at ss_2v7_125 | all four, five start cases | extracted stage | single start runs of this tree with `signoff sim` (gear, reltol 1e-3; trtol 5 at ff_3v6_m40 and for tt case 5); sign-off run E |
| free_run_decisions | at least 3 | 3 in all 20 runs | all four, five start cases | extracted stage | sign-off run E, startup bench |
| free_run_peak_state | at most 1.1 | after the mux fix: 0.982 to 0.995 at ss_2v7_125 and 0.940 to 0.984 at ff_3v6_m40 (five cases each), 0.969 and 0.965 at tt (cases 1 and 5), 1.003 at ss_2v7_m40 (case 1). Before it, in run E: 0.919 to 1.029 at tt, ss_2v7_m40 and ff_3v6_m40, missed at ss_2v7_125 with 1.103 to 1.108 from an overshoot of the start (design notes) | all four, five start cases | extracted stage | single start runs of this tree as above; sign-off run E |
| core_bit_errors | 0 | 0 in every run | all four, five start cases | extracted stage | sign-off run E, startup bench |
| supply_current | at most 1.0 mA | 0.966 mA, against 0.841 mA in run D with the schematic stage and the ladder before its cascode, whose bias adds about 14 uA | tt | extracted stage | sign-off run E, loop bench |
| loop_raw_ones | 0.35 to 0.65 | 0.4975 of 400 bits | tt | extracted stage | sign-off run E, loop bench |
| model_rms_error, xor4_ones, raw_ones_stretch | | not built yet | | model | |
| logic_failures, logic_unknown_outputs, logic_checked_bits | | not built yet | | | |
| flow_setup_slack, flow_hold_slack, flow_route_violations | | not built yet | | | |

Sign-off run E is `bash .ci/run` with an empty HOME on a clean clone of the commit "Name the inner nets of the drawn stage and keep reltol 3e-4 in the loop benches", with the locked files beside it, on the eight cores of the development machine. It took 95 minutes, over the project's 60-minute limit (doc/verification.rst). The drawn stage's sign-off (signoff/stage.toml) ended SIGNOFF PASS: DRC found nothing in the kit's KLayout deck, LVS matched, the extraction passed, stage_slope_extracted was met at every corner, and the planted Cs fault failed LVS. The whole design's sign-off ended SIGNOFF FAIL on two items. The row free_run_peak_state missed at ss_2v7_125 and now stands in the pending list. In the faults check, 2 of the comparator fault's 50 samples stopped with a time step too small under trapezoidal integration, so the row gave no value. The comparator bench now integrates with gear, and on a copy with the fault all 50 samples ran and gave 14.69 mV against the 8 mV limit, while the bench itself gave 5.67 and 5.70 mV. CI's own run of commit 0c73735, which carried these two changes and a redrawn plate strap, ended SIGNOFF FAIL on another host: the drawn stage signed off again, but three start and loop runs stopped with a time step too small under trapezoidal integration (design notes). The start-up and loop benches now integrate with gear at reltol 1e-3 and trtol 5, and the mux buffers and start switches of the stage were resized for the start overshoot at ss_2v7_125, with the single start runs in the table above as their check. Every figure of a run is written to build/signoff/chep/spec/table.md and build/signoff/stage/spec/table.md.

Rows that are not met at every corner, and every part that is not built yet, stand in [signoff/pending](signoff/pending) with their reason.

## Getting started

You need the IHP SG13G2 PDK under `$PDK_ROOT` (`ihp-sg13g2`), ngspice 45, xschem, Magic, netgen, KLayout with its Python module under `$PYTHON_EXE`, Tcl 8.6 with tcltest and tcllib, GNU make, and `signoff`, the project's sign-off command. Only a run of `signoff` whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

Two commands do all the set-up and checking on a fresh machine:

| command | what it does |
|---|---|
| `make loop` | netlists every cell from its xschem schematic, draws and extracts the stage, and runs the whole loop on transistors for 200 clock periods from reset at the typical corner, about 80 CPU-minutes (`make loop CORNER=ff_3v6_m40` for another corner of the lock) |
| `make test` | runs the tcltest suites of the measurement scripts |

Other targets:

| command | what it does |
|---|---|
| `make stage CORNER=NAME` | one stage with the real ladder and a loaded next stage, slope and offset of each branch |
| `make comparator`, `make loopgain`, `make startup` | the other benches of the sign-off, one corner (`make startup` runs all five start cases) |
| `make layout` | draws the stage with layout/stage.tcl in Magic and runs DRC (the kit's KLayout deck) and LVS (Magic and netgen) through signoff |
| `make layout-gds` | draws the stage and extracts it with its parallel fingers merged (build/layout/stage_extracted.spice), which every bench of the stage simulates |
| `make pex CORNER=NAME` | extracts the drawn stage (capacitance only), runs the stage bench on it and prints each summing node's capacitance to ground and coupling to the outputs and the other side's plates |
| `make crossings` | runs each block's bench once at the four crossings of the ranges, outside the sign-off |
| `make signoff` | the whole sign-off of the drawn stage and of the whole design, every bench at every corner and mismatch sample |
| `make stream`, `make datasheet` | not built yet, they stop with an error |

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
| spice | the hand-written levels above them: sc_network (Cs, Cf and their switches), stage and chep |
| layout | the Magic script that draws the stage, with the OTA and comparator cells it places |
| benches | ngspice decks of the sign-off and of the blocks |
| scripts | netlisting and the figures taken from bench waveforms (Tcl) |
| tests | tcltest suites, with their inputs in tests/cases |
| signoff | the locked limits, the project's configuration and the pending list |
| doc | design review, design notes and verification records |
