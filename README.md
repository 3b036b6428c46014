# CHEP entropy source

CHEP is the entropy source IP of a microcontroller family on IHP SG13G2. Two fully differential switched-capacitor 1.5-bit stages are closed into a loop, so that the pair iterates a piecewise-affine chaotic map of slope 1.95 twice per clock period. Each stage compares its input with plus and minus Vref/4, subtracts the matching reference and hands the residue to the other stage:

    x(k+1) = 1.95 x(k) - 0.95 d(k) Vref,   d(k) = +1 above Vref/4, -1 below -Vref/4, else 0

A raw bit is 1 when either comparator of the deciding stage trips. At 8 MHz the loop gives 16 Mbit/s raw. The analog part runs on sg13_hv devices from 2.7 to 3.6 V over -40 to 125 C, and four level shifters hand the raw bits, the clock and a run flag to 1.2 V core logic, where chep_post, an XOR-4 post-processor on sg13g2_stdcell, turns them into 4 Mbit/s of output words. A real-number model of the loop, fitted at each corner to the drawn and extracted stage, carries the long statistics that no transistor run can, and doc/datasheet.rst collects the figures of the last sign-off.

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

The rows of signoff/chep.toml are simulated with the drawn stage, extracted from its layout (capacitance only, layout/extract.tcl), in every bench that instantiates it: stage, startup, loop and model. The comparator and loopgain benches simulate the leaf schematics, and the bias, ladder, sequencer and level shifters are schematics with estimated wire loads between the blocks. The model rows come from the real-number model, whose parameters are fitted at each corner to the extracted stage. Offsets are untrimmed, and the comparator noise is an estimate from .noise. Every figure below comes from sign-off run M unless the row says otherwise.

| row | limit | result | corners | source |
|---|---|---|---|---|
| stage_slope | 1.90 to 1.97 | 1.917 to 1.955, lowest on the upper branch at ss_2v7_125 | all four | extracted stage |
| stage_slope_mismatch | 1.90 to 1.97 in every sample | 1.941 to 1.955 over 20 samples | tt | extracted stage |
| stage_slope_extracted | 1.90 to 1.97 | 1.917 to 1.955 (signoff/stage.toml) | all four | extracted stage |
| comparator_offset_high | sigma at most 8 mV | 5.67 mV over 50 samples, untrimmed | tt | schematic |
| comparator_offset_low | sigma at most 8 mV | 5.70 mV over 50 samples, untrimmed | tt | schematic |
| comparator offset, stretch | sigma at most 4 mV | not met (5.67 and 5.70 mV) | tt | schematic |
| phase_margin | at least 60 deg | 88.2 to 99.4 deg | all four | schematic |
| cm_phase_margin | at least 45 deg | 95.9 to 98.3 deg | all four | schematic |
| startup | at most 20 periods | 3.01 to 3.99 in all 20 runs | all four, five start cases | extracted stage |
| free_run_decisions | at least 3 | 3 in all 20 runs | all four, five start cases | extracted stage |
| free_run_peak_state | at most 1.1 | 0.926 to 1.022, highest at ss_2v7_m40 in start case 2 | all four, five start cases | extracted stage |
| core_bit_errors | 0 | 0 in every run, each bit read across its capture edge | all four, five start cases | extracted stage |
| supply_current | at most 1.0 mA | 0.965 mA (stages 364 uA each, ladder 231 uA, sequencer 6 uA) | tt | extracted stage |
| loop_raw_ones | 0.35 to 0.65 | 0.4875 of 400 bits | tt | extracted stage |
| model_rms_error | at most 1% of full scale | 0.017 to 0.243%, highest at ss_2v7_125 | all four | model against extracted stage |
| xor4_ones | 0.498 to 0.502 | 0.4997 to 0.5007 over 1e6 kept bits | all four | model |
| raw_ones_stretch | 0.49 to 0.51 | 0.496 to 0.506 | all four | model |
| logic_failures, logic_unknown_outputs | 0 | 0 and 0 | no corner | RTL with the model, Icarus |
| logic_checked_bits | at least 1e5 | 123,472 | no corner | RTL with the model, Icarus |
| flow_setup_slack, flow_hold_slack | at least 0 ns | 11.377 and 0.236 ns, 5% derate | slow and fast libraries | routed netlist, OpenROAD |
| flow_route_violations | 0 | 0 |  | routed netlist, OpenROAD |

Sign-off run M is `bash .ci/run` with an empty HOME on a clean clone of the commit "Note the range guard's read of precharged outputs and the tests that now cover R1, R4, R6, R7 and D5", with the locked files beside it, on the eight cores of the development machine. Every start run, the 200-period loop, the four model runs, the logic bench and the flow ran through. The whole design's sign-off ended SIGNOFF PASS, with every binding row met at every corner and all three of its planted faults caught: the narrow comparator inputs (sigma 14.7 mV against 8 mV), the DAC taps one segment in (xor4_ones 0.4887 to 0.4902 against 0.498 to 0.502) and the XOR-4 without its spacing (15,316 failures). The drawn stage's sign-off ended SIGNOFF PASS too: DRC found nothing in the kit's KLayout deck, LVS matched 357 devices and 25 ports, stage_slope_extracted was met at every corner, and the planted Cs fault failed LVS. The range guard fired once in start case 5 at every corner and in no other start run. .ci/run took 42.7 minutes, within the project's 60-minute limit and over its 30-minute aim, and the ngspice, Icarus and flow runs took about 290 CPU-minutes (doc/verification.rst). Every figure of a run is written to build/signoff/chep/spec/table.md and build/signoff/stage/spec/table.md, and `make datasheet` turns them into doc/datasheet.rst.

Every binding row of the specification is met. The stretch row of the comparator offset is not, and signoff prints it as missed without gating on it. The project's own aims that are still missed (a 30-minute CI run, the output common-mode error after release, the DAC tap spread) stand in [signoff/pending](signoff/pending) with their figures.

## Getting started

You need the IHP SG13G2 PDK under `$PDK_ROOT` (`ihp-sg13g2`), ngspice 45, xschem, Magic, netgen, KLayout with its Python module under `$PYTHON_EXE`, Icarus Verilog 13, the OpenROAD flow scripts under `$FLOW_HOME`, Tcl 8.6 with tcltest and tcllib, GNU make, gnuplot for the plots, and `signoff`, the project's sign-off command. Only a run of `signoff` whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

Two commands do all the set-up and checking on a fresh machine:

| command | what it does |
|---|---|
| `make stream` | netlists every cell, draws and extracts the stage, simulates one stage at the typical corner, fits its map, and runs the model through chep_post until 1e6 post-processed bits are kept, then prints the statistics of the raw and the post-processed bits; 337 CPU-seconds (336 s) in a single run on a fresh build |
| `make test` | runs the tcltest suites of the fit, statistics, model check, start sweep, figure, logic and flow scripts, 167 tests in about 10 s |

The five commands of an integrator:

| command | what it does | time |
|---|---|---|
| `make stage CORNER=ss_2v7_125` | simulates one stage of the drawn and extracted layout with the real ladder and a loaded next stage, finds both trip points to 0.1 mV, writes the (x_k, x_k+1) cloud, the check set and the fitted slope, offset and breakpoint of each branch to build/stage/CORNER/ | 4.4 CPU-minutes in a single run at tt (`signoff sim signoff/chep.toml model`, less its stream), 5.9 beside the other runs of sign-off run M |
| `make loop CORNER=ff_3v6_m40` | runs the whole loop on transistors for 200 clock periods from reset | 34 CPU-minutes in sign-off run M (427,992 Newton iterations) |
| `make layout`, `make pex CORNER=NAME` | draws the stage core in Magic, runs DRC (the kit's KLayout deck) and LVS (Magic and netgen), and simulates the extracted stage, printing each summing node's capacitance and coupling | DRC 212 s, LVS 32 s and extraction 28 s in sign-off run M; the stage bench 75 to 94 CPU-seconds a corner |
| `make stream N=1000000 CORNER=tt` | runs the model with that corner's fit through chep_post until N post-processed bits are kept and prints the statistics of both streams (runs `make stage` first when the corner has no fit) | 61 CPU-seconds for 1e6 kept bits after the fit (run M) |
| `make datasheet RUN="sign-off run M"` | plots the main curves of the last sign-off with gnuplot and writes doc/datasheet.rst from its tables | under a minute after a sign-off |

Other targets:

| command | what it does |
|---|---|
| `make slopes CORNER=NAME` | the stage bench at one corner: slope and offset of each branch |
| `make comparator`, `make loopgain`, `make startup` | the other transistor benches of the sign-off, one corner (`make startup` runs all five start cases) |
| `make logic`, `make flow` | the Icarus bench of chep_post around the model, and chep_post through the stock OpenROAD flow with its slack at the slow and fast corners |
| `make layout-gds` | draws the stage and extracts it with its parallel fingers merged (build/layout/stage_extracted.spice), which every bench of the stage simulates |
| `make crossings` | runs each block's bench once at the four crossings of the ranges, outside the sign-off |
| `make signoff` | the whole sign-off of the drawn stage and of the whole design, every bench at every corner and mismatch sample, and every planted fault |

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

## Ports of chep_post

| pin | direction | function |
|---|---|---|
| clk | input | clk_core of chep |
| rst_n | input | reset, active low, asynchronous |
| run, raw_a, raw_b | input | from chep; run passes two flip-flops before use |
| ack | input | the word on data has been read |
| data[7:0] | output | one word of eight post-processed bits |
| valid | output | a new word is on data; stays high until ack, and a new word overwrites an unread one |

chep_post captures raw_a on the rising and raw_b on the falling edge of clk. While run is low it clears its accumulator and holds valid low, and after each rise of run it discards four words (64 periods), because the first states follow the start sequence. Raw bit k of each 32-bit block, in chain order A, B, A, B, is XORed into accumulator bit k mod 8, so that the four bits of an output bit lie eight chain steps apart; XOR of four consecutive bits would leave about 0.506 to 0.511 ones (model bench, run M), because neighbouring raw bits are correlated. It is 200 cells of sg13g2_stdcell on a 160 by 160 um block in the stock flow.

## Repository

| folder | content |
|---|---|
| xschem | leaf cells: ota, comparator, tgate, stage_logic, sequencer, ladder, bias, level_shifter and the hv gates |
| spice | the hand-written levels above them: sc_network (Cs, Cf and their switches), stage and chep |
| layout | the Magic script that draws the stage, with the OTA and comparator cells it places |
| rtl | chep_model, the real-number model of the loop, and chep_post, the post-processor (SystemVerilog) |
| flow | the stock OpenROAD flow's configuration and constraints for chep_post |
| benches | ngspice decks of the sign-off and of the blocks, and the Icarus testbenches |
| scripts | netlisting, the figures taken from bench waveforms, the model bench, fit, statistics, stream, flow, plots and datasheet (Tcl) |
| tests | tcltest suites, with their inputs in tests/cases |
| signoff | the locked limits, the project's configuration and the pending list |
| doc | datasheet (generated), design review, design notes, verification records and plots |
