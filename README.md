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
| stage_slope | 1.90 to 1.97 | 1.917 to 1.955, lowest on the upper branch at ss_2v7_125 | all four | extracted stage | sign-off run K, stage bench |
| stage_slope_mismatch | 1.90 to 1.97 in every sample | 1.941 to 1.955 over 20 samples | tt | extracted stage | sign-off run K, stage bench |
| stage_slope_extracted | 1.90 to 1.97 | 1.917 to 1.955 | all four | extracted stage | sign-off run K, stage bench of signoff/stage.toml |
| comparator_offset_high | sigma at most 8 mV | 5.67 mV over 50 samples, untrimmed | tt | schematic | sign-off run K, comparator bench |
| comparator_offset_low | sigma at most 8 mV | 5.70 mV over 50 samples, untrimmed | tt | schematic | sign-off run K, comparator bench |
| comparator offset, stretch | sigma at most 4 mV | not met (5.67 and 5.70 mV) | tt | schematic | sign-off run K, comparator bench |
| phase_margin | at least 60 deg | 88.2 to 99.4 deg | all four | schematic | sign-off run K, loopgain bench |
| cm_phase_margin | at least 45 deg | 95.9 to 98.3 deg | all four | schematic | sign-off run K, loopgain bench |
| startup | at most 20 periods | 3.01 to 4.01 in all 20 runs | all four, five start cases | extracted stage | sign-off run K, startup bench |
| free_run_decisions | at least 3 | 3 in all 20 runs | all four, five start cases | extracted stage | sign-off run K, startup bench |
| free_run_peak_state | at most 1.1 | 0.937 to 1.007, highest at tt in start case 2; 0.937 to 1.006 at ss_2v7_125, where run E missed with 1.103 to 1.108 before the mux fix (design notes) | all four, five start cases | extracted stage | sign-off run K, startup bench |
| core_bit_errors | 0 | 0 in every run, each bit read across its capture edge | all four, five start cases | extracted stage | sign-off run K, startup bench |
| supply_current | at most 1.0 mA | 0.966 mA | tt | extracted stage | sign-off run K, loop bench |
| loop_raw_ones | 0.35 to 0.65 | 0.4575 of 400 bits (0.4800 in run J and 0.5575 in run F, whose loops took other paths through the chaotic orbit) | tt | extracted stage | sign-off run K, loop bench |
| model_rms_error, xor4_ones, raw_ones_stretch | | not built yet | | model | |
| logic_failures, logic_unknown_outputs, logic_checked_bits | | not built yet | | | |
| flow_setup_slack, flow_hold_slack, flow_route_violations | | not built yet | | | |

Sign-off run K is `bash .ci/run` with an empty HOME on a clean clone of the commit "Read the core bits across their capture edges instead of simulating the core register", with the locked files beside it, on the eight cores of the development machine. Its start-up and loop benches integrate with gear at trtol 10 and chgtol 1e-15, which resolves the logic edges that had stopped earlier runs at random with a time step too small (design notes), and they load raw_a, raw_b and clk_core with the core register's pins instead of simulating it; each core bit is read from its level shifter 1 ns before and 0.5 ns after its capture edge. All twenty start runs and the 200-period loop ran through. The whole design's sign-off ended SIGNOFF OPEN with every built binding row met, only rows of parts not built yet open, and the planted comparator fault failing its row (sigma 14.7 mV against 8 mV). The drawn stage's sign-off (signoff/stage.toml) ended SIGNOFF PASS: DRC found nothing in the kit's KLayout deck, LVS matched, the extraction passed, stage_slope_extracted was met at every corner (1.9173 to 1.9549), and the planted Cs fault failed LVS. .ci/run took 79.6 minutes, over the project's 60-minute limit, because the 200-period loop alone takes about 74 CPU-minutes beside the other runs (doc/verification.rst). Every figure of a run is written to build/signoff/chep/spec/table.md and build/signoff/stage/spec/table.md.

Rows that are not met at every corner, and every part that is not built yet, stand in [signoff/pending](signoff/pending) with their reason.

## Getting started

You need the IHP SG13G2 PDK under `$PDK_ROOT` (`ihp-sg13g2`), ngspice 45, xschem, Magic, netgen, KLayout with its Python module under `$PYTHON_EXE`, Tcl 8.6 with tcltest and tcllib, GNU make, and `signoff`, the project's sign-off command. Only a run of `signoff` whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

Two commands do all the set-up and checking on a fresh machine:

| command | what it does |
|---|---|
| `make loop` | netlists every cell from its xschem schematic, draws and extracts the stage, and runs the whole loop on transistors for 200 clock periods from reset at the typical corner, about 62 CPU-minutes on a quiet machine (run L) and 74 beside the other runs of a sign-off (run K) (`make loop CORNER=ff_3v6_m40` for another corner of the lock) |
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
