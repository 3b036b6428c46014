Design notes
============

Each note records a failure met while the design was brought up, with its cause and the fix that is now in the tree. Figures name the bench that showed them.

OTA
---

Output common mode 42 mV low in real switching
   The CMFB refresh sampled vcm and the sink bias at the phase edges, where every switch kicks them (vcm is a ladder tap of about 8 kOhm). The refresh levels now pass through 28 kOhm rppd and 0.49 pF cap_cmim filters inside the OTA, with smaller switches and larger flying capacitors. The loopgain bench shows 1 to 6 mV between the operating point and the end of the amplify phase.

Hold path on the CMFB node too weak at 125 C
   Switch junction leakage of 15 to 20 pA moved the loopgain bench's operating point by up to 20 mV through a 1 GOhm hold. The bench holds that node through 20 MOhm, which is under a twentieth of the flying capacitors' conductance at 8 MHz.

Output common mode spread of 40 mV sigma over mismatch
   The fold sources were fed from a small unit and only a quarter of each sink was under CMFB. Mirroring the ibias diode directly and putting the whole sink under CMFB brought the spread to 5.9 mV sigma over 20 seeds at tt.

Reset pushed current into vcm
   The imbalance current of the core flowed through the reset switches into vcm and left about 50 mV of common-mode error after release. Reset now parks the core at vdda, away from the outputs.

Operating point singular on the first Newton step
   The rppd ladder gives a singular matrix from an all-zero start. The loopgain bench gives the ladder taps starting values with .nodeset.

Upper-branch slope of 1.916 at ss_2v7_125
   The first point of the upper branch was still moving 11 mV in the last 10 ns of the amplify phase. The OTA slewed at 40 uA a side into about 2 pF, and after the kicks at the start of the amplify phase (the next stage's bottom plates, the charge sharing onto Cf and the DAC step) its output started up to 0.5 V from its target and slewed for about 20 ns of the 47 ns phase. The DC loop gain (60.9 dB) cost only about 0.002 of slope, and the bottom plates were within 0.3 mV of their targets, so neither the gain nor the switches were the limit. The tail and the fold sources now carry 120 uA each, 1.5 times as much, with the cascodes and sinks scaled to match, and the NMOS cascodes are 1 um long for 2 dB more gain. The lowest slope of the stage bench at ss_2v7_125 rose to 1.943 (schematic copies of the stage bench). An output short held until the feedback switch closes did not help, because the kick arrives at the same edge.

Logic
-----

bs to fa gap down to 4.4 ns at ss_2v7_125
   The bs path has more gates than the fa path. The delay chains are skewed (2.6 um on the slow edges), which restores 5.5 to 5.8 ns at every corner.

Reset inside the amplify phase
   With a 1.4 ns delay chain, bs turned on 0.3 ns after fa and the DAC switch turned off. bs is now taken from the delayed ts with a longer chain, which gives 0.9 ns at worst.

Input mux break-before-make of 0.09 ns at ff_3v6_m40
   The turn-on edge of the mux buffers was too fast once the real switch loads were attached. The weak nmos that slows it was made 6 um long, which gave 0.81 ns. On the drawn stage that device made the start samples too late at ss_2v7_125, and it is now 3 um long (see the start overshoot below).

DAC hand-over margin of 0.073 ns at ff_3v6_m40
   The NAND3 pull-down was too strong against the interlock. Reducing its nmos from 3.6 um to 1.8 um gives 0.128 ns.

Range guard fired on precharged comparator outputs
   Start case 2 at ss_2v7_125 restarted once through the range guard in every sign-off run up to run K. rst fell 1.5 ns before a falling edge of ph2, and when ph1 rose 6 ns later stage B's comparators still held the level that rst precharges them to, both outputs high. The guard samples its pair on every rising phase edge and took those outputs as two outer decisions. Its sample now passes through q1 of the start register (a NAND2 and an inverter), so it judges only decisions that both stages have latched since the release: by the time q1 is set, stage B has latched twice and stage A once. The sequencer bench now holds both stages' outputs at the precharge level through a release 0.05 ns before a falling edge of ph2 and counts 0 errors, against 1 (the guard firing and the sequence starting a period late) with the old guard. Start case 2 at ss_2v7_125 then gave guard_events 0 and 3.01 periods, against 1 and 4.01 periods (`signoff sim signoff/chep.toml startup --corner ss_2v7_125 --at case=2`, 316 s of analysis). A guard event now resets q1 at once, so the guard clears at the next phase edge, which is where it cleared before in practice, because the stages decide 0 on their parked inputs.

Stage and loop
--------------

No operating point for a stage with its logic
   ngspice failed gmin and source stepping and then its transient fallback on the stage bench, because the latches and the switched-capacitor nodes have no unique DC state. The stage, startup and loop benches start from a power-up with uic, as the circuit does on silicon, and set the states they need with .ic.

Sampling tail at ss_2v7_125
   With 4u/8u bottom-plate switches and 2u/4u summing-node switches the next stage's sampling network left a tail of about 11 ns, and the OTA's output missed 0.1% within 47 ns (0.28% in the loopgain bench with the stage's switches). The bottom-plate and input-select switches are now 12u/24u and the summing-node switches 8u/16u.

Time step too small on the bias line
   With reltol=1e-3 the loop bench stopped at 10.7 us (tt) and the short start at 0.5 us (ff_3v6_m40) and 2.6 us (ss_2v7_m40), each time at a phase edge, with "timestep too small, trouble with node ibias". Decoupling the mirror gates with two cap_cmim units of 10 by 10 um did not cure it, nor did more Newton iterations (itl4=60) or a larger gmin. Three changes did, and all three are kept. The bench bias source has 10 MOhm of output resistance and the pin 1 pF of pad and routing, as in a system, because an ideal current source into the mirror's diode was the node that failed. The same 2.7 us start ran through at reltol=1e-4 (7.0 minutes) and at 3e-4 (5.0 minutes). The project runs at 1e-4, and the startup and loop benches at 3e-4 to keep the sign-off within its time. The figure scripts fail when the supply column sags, because ngspice writes zeros after a transient that stopped early.

Time step too small at power-up
   At reltol=1e-4 the loop bench stopped at 10 ps, when every supply stepped to its full value with all nodes at 0 V. The supplies now ramp in 20 ns, the phases start one period later, and rst is released no earlier than 400 ns after power-up, so that the bias line (10 uA into about 1.3 pF) has settled.

Time step too small while the latches powered up
   The sign-off run on a clean clone stopped the ss_2v7_m40 start at 12.4 ns, with the supply at about 1.6 V, with "timestep too small, trouble with node ibias". The same deck ran through on the development machine, so the failure depends on the last bits of the arithmetic. Rerunning the first 30 ns at ss_2v7_m40 with reltol between 2.6e-4 and 3.4e-4 and supply ramps of 18.5 to 21.5 ns stopped 4 of 280 power-ups between 11.4 and 13.0 ns. Listing the nodes that moved most in the last steps showed all four StrongARM cores deciding together with no input difference, because the comparator clock is the inverted sampling phase and is high while both phases are still low. Node ibias is only the first node in the list that failed to converge. The comparator clock is now NOR(phs, hold), where hold is the external rst, so the comparators stay precharged until the system releases its reset. A first try gated the clock with rst_s instead. The output latches then kept their power-up state with both comparators set, the range guard read that as a pair of outer decisions and held the internal reset, and rst_s never fell in a 1 us run at ss_2v7_m40. The internal reset also covers a range-guard restart, so comparators held through it would keep the decisions that fired the guard. With the gated clock 1 of 280 power-ups still stopped, at 21.7 ns, and there the nodes that moved were the bench's capture flops, whose reset was tied off. The fixture now holds them in reset with the source, as a core does with its register. With both changes, 216 power-ups over the same spread of reltol and ramps ran through 30 ns, and starts released mid-ph1, 1.5 ns before and after a ph2 fall and mid-ph2 released rst_s on the first ph2 fall after rst with no guard event (ss_2v7_m40, 1.3 us each).

Start beyond the range lost its state at power-up
   The start beyond the range set the stage outputs and a running sequencer with .ic at time zero. Once the supplies ramp from 0 V, nothing holds those nodes until the supply is up, so the start could not be relied on to begin beyond the range (found by reading the deck, not by a failing run). The state is now forced onto stage B's outputs by bench-only switches for one sampling phase of stage A, twelve periods after a normal start.

Bit errors counted from a latch held in reset
   Sign-off run D counted two bit errors in three start runs at ff_3v6_m40. Stage B's low comparator latch held its power-up state while rst was high, and the startup bench's script read that state as a -1 decision against a core register that is held in reset with the source. The script now counts only the instants after the release of rst, which gives 0 on the same waveforms.

Too few closed-loop periods after a guard restart
   In sign-off run D the start beyond the range at ss_2v7_m40 showed only two decisions of stage A in the 27 closed-loop periods after its guard restart, because the chaotic orbit stayed away from -Vref/4 that long. That case now runs to 5.75 us, 31 periods past the restart like the other cases, and a rerun showed all three decisions after 28.5 periods. The margin is small, because the free run reaches every decision only statistically.

Ladder droop at the end of the amplify phase
   At ss_2v7_125 Vref sat 2.3 to 3.6 mV below its resting value at the end of the amplify phase, and the shortfall grew with the DAC kick, which cost about 0.006 of slope on the outer branches. The DAC charge settles through the string, whose middle tap also carries the sampling network of the next stage. The ladder now runs at 200 uA with 625 Ohm segments, which halved the variation across a branch.

Tap differences that follow the decisions
   The loop's thp - thm and dacp - dacm varied from decision to decision while their ratio stayed at 0.25 within a few ppm, so the whole string current moved with the DAC charge drawn at the top tap. With the 200 uA ladder the DAC spread was 0.73 to 0.80 mV at tt and 1.00 to 1.11 mV at ss_2v7_125 and ss_2v7_m40 (start runs on the schematic stage), above the 1 mV aim, and the mean of dacp - dacm drifted up to 17 mV after the release of rst. Each DAC kick on dacp reached the mirror gate through the gate-drain capacitance of the 200 um output device, and the gate recovers over tens of nanoseconds. For a fixed mirror ratio the charge error does not depend on the gate capacitance, which is why 1 pF from the gate to vdda did not help. Capacitors on the taps made it worse (3.5 mV with 10 pF from dacp to dacm, 1.1 mV with 10 pF from vcm to vss), because the string then recovers more slowly than a phase. With the output device replaced by an ideal 200 uA source the spread fell from 0.74 to 0.55 mV at tt (start case 1, first 2.5 us), which is the string's own recovery. The output device now has a cascode (200u/0.5u) matched in the input branch, biased by a diode at 10 uA that a 2.5 uA copy of the mirror feeds through a 1:4 NMOS mirror. Both devices of the output keep 0.11 V or more above their saturation voltage with dacp at 1.93 V from 2.7 V at ss_2v7_125. The spread is now 0.57 mV at tt and 0.67 to 0.89 mV at the slow corners in the same short runs, and the drift after release is -1.9 to -3.6 mV. Vref moved by at most 0.4% at every corner and crossing, and the supply grows by about 14 uA. At ss_2v7_125 the taps still settle by 1 to 2 mV when rst is released, because the cascode bias comes up only after the mirror's own sink. With the drawn stage the taps still gave more: 1 and 4 pF from dacp to dacm raised the spread to 1.36 and 3.25 mV against 1.22 mV without them (loop bench at tt, first 3 us, 34 edges), so the DAC taps would need a buffer, whose current the supply row has little room for (0.966 mA against 1.0 mA).

Cheaper load in the stage bench converged poorly
   A stage bench whose next stage was only its input network (input select, comparators, Cs, Cf and switches, phases from the bench) took 7.4 Newton iterations a time point instead of 3.7 and about three times the CPU time, and moved slope_hi by 0.002. The stage bench keeps the whole next stage as its load.

Time step too small under trapezoidal integration
   Trapezoidal integration saves a quarter or more of the Newton iterations, but it stopped three kinds of run with "timestep too small" at node ibias: start case 1 at ff_3v6_m40 at 2.81 us with reltol 5e-4 (twenty start runs on the schematic stage), 2 of the comparator fault's 50 samples at their first decision in sign-off run E, and the comparator at the crossing ff_bcs_2v7_125. A damped form (xmu=0.4) stopped during the supply ramp. The start-up and loop benches therefore keep reltol 3e-4, with which that start ran through, and the comparator bench integrates with gear, with which all 50 fault samples, the 50 samples of the bench and every crossing ran. The CI host then stopped three start and loop runs of commit 0c73735 at reltol 3e-4 with "timestep too small" at node ph1, 2.5 to 2.7 ns after a phase edge, runs that had gone through on the development machine. Gear integration at reltol 1e-3 was cheaper, but it stopped start case 1 at ff_3v6_m40 at 409.4 ns, where both comparators of stage B flip their output latches just after the release, whatever gmin, rshunt, abstol, vntol or itl4 was set to. With trtol 5 instead of 7 gear takes finer steps through that flip and ran through it, at the Newton iterations of the trapezoidal setting, so the start-up and loop benches now integrate with gear at reltol 1e-3 and trtol 5. Sign-off run F ran every start and loop run through with that setting, but `.ci/run` on the next commit, with the same generated decks, stopped start cases 1 and 5 at ff_3v6_m40 at 409.47 ns and start case 4 at ss_2v7_m40 at 3.50 us, and the CI host's run of commit e2d5b0c stopped start case 5 at ff_3v6_m40 at 5.07 us and the loop at 23.9 us (node ph1). Each stop sat at a latch or phase edge; the next entry gives the cause.

Newton iterations that run away at logic edges
   The stop of start case 1 at ff_3v6_m40 at 409.4 ns (gear, reltol 1e-3, default trtol) was traced with a diagnostic run that recorded, at every Newton iteration, the terminal voltages at which ngspice evaluated each PSP device (a preload outside the project, not committed). At the trial point 409.496 ns, 50.7 ps after the last accepted one, the output latch node of stage B's low comparator started Newton at -0.49 V, predicted from the previous points of its falling edge. The kit's PSP devices have no voltage limiting, so the next iterations put the stack node above it at 7 V, then 44 V, 1,130 V and in the 23rd iteration 5e11 V, where the devices returned NaN. ngspice then cut the step eight times, but each retry starts Newton from the last iterate, which was NaN, so the run stopped with "timestep too small". The node named in the message (ibias, ph1 or ph2) is only the first node in the list that held NaN. The same record with that setting and trtol 5 (gear, reltol 1e-3) over the first 2 us of the loop bench at tt counted 61 time points at which some iterate left the range -1 to 5 V, and 106 over 4 us, about three a period after the start, most of them in the sequencer's flip-flops during the reset and in the bench's core flip-flops and level shifters afterwards. Nearly all came back within a few iterations (the largest excursion that recovered reached 920 V); the stops are the rare ones that do not, which is why they came at random edges and with the last bits of the arithmetic. The predicted start lies far outside the rails when a step spans most of a fast logic edge: the truncation error of a node's charge is held to trtol times the larger of reltol times the charge and chgtol, and the default chgtol of 1e-14 C is more than a small logic node holds, so the steps never resolved those edges. With chgtol 1e-15 C the same 2 us took 0 such time points at trtol 7 and at trtol 10 (31,981 Newton iterations against 24,660), and trtol 10 was kept for the start-up and loop benches (over 4.5 us of the loop it left 4 such time points, all in the bench's core flip-flops at no more than -1.4 V); tighter reltol alone (3e-4) still left 6, and looser trtol left 17 (trtol 15) to 61 (trtol 20). The cost is about 30% more Newton iterations in those benches (verification notes).

Range guard at the first edge after a reset
   Start case 2 at ss_2v7_125 restarts once through the range guard right after its release, in every run of it so far. In a single run of the current tree the stage reset fell at 498.6 ns and rose again at 505.1 ns; ph1 rose at 503 ns while stage B's comparator outputs still held the level that rst precharges them to (2.70 V, falling only between 504 and 505 ns), and the guard takes the decisions on the rising phase edges. Most likely it read the precharged outputs as two outer decisions. The restart costs about one period, and all three decisions still come 4.01 periods after release against the 20 of the startup row. Not yet mended: the guard would have to ignore its first edge after a reset, a change to the sequencer that needs its own bench and the twenty start runs again.

Core register in the start-up and loop benches
   The benches captured raw_a and raw_b in a core register of the kit's flip-flops (two sg13g2_dfrbp_1 and an sg13g2_inv_1, 70 transistors), which every Newton iteration evaluated. To take them out, the loop bench first captured the bits with XSPICE flip-flops behind analog-to-digital bridges. ngspice then printed "Reducing trtol to 1 for xspice 'A' devices": with any XSPICE device in the circuit it lowers trtol to 1, ten times finer than the benches' setting, and the loop run of sign-off run H had used 93 CPU-minutes without ending, against 67 for the whole loop of run F, when the sign-off was stopped after 95 minutes. The benches now keep only the register's pin capacitances on raw_a, raw_b and clk_core, and the figure script reads each bit from the level shifter's output 1 ns before and 0.5 ns after its capture edge, wider than the register's setup and hold times in the slow library. Over the first 3 us of the loop bench at tt with the register in place, the 39 bits read both ways agreed, and each raw bit changed at least 22 ns before and 64 ns after its capture edge. The first 2 us of the loop took 292 s without the register against 332 s with it, side by side (verification notes). The same 2 us without the register had 3 time points with an iterate outside -1 to 5 V, all in the output devices of the raw_a and raw_b level shifters at no worse than -1.5 V, against none with it.

Comparator
----------

Plain StrongARM on the ladder taps
   The trip point moved by -142 mV on the real taps. The tail node falling at the clock edge pulls all four input gates down, by about 300 mV on the 8.8 kOhm taps but much less on the 2 kOhm signal side, and the reference devices sit 125 mV apart, so the difference becomes a differential error. Each input now goes through a small tgate onto its own 48 fF hold capacitor, which opens on the rising edge of clk one inverter before the tail turns on, so the kick lands alike on all four held gates.

Triode-input core
   A Lewis-Gray core resisted the kickback, but its input gain was so low that the latch mismatch pushed the offsets to the limits of the search, and it took 3.8 ns at ss_2v7_125. It was dropped.

Latch memory
   The SR latch loaded the core outputs directly, so its state changed the load and moved the trip point by tens of mV. Inverters between the core and the latch give both sides the same load, and the hysteresis is now below the 0.1 mV resolution of the search.

Time step too small in the bisection
   One search step about 1.8 mV from the trip point stopped at ff_3v6_m40 with the project-wide reltol of 1e-3. The comparator deck sets reltol=1e-4 itself.

Layout
------

Multi-finger devices with a drain finger open
   The kit's generator labels only two source and drain columns of a multi-finger device, so LVS found one drain finger unconnected. The cell script now finds the columns from the diffusion contacts and joins them alternately as drain and source. The generator's w is the width of one finger, so the script passes w divided by the finger count; passing the total width drew every device twice as wide.

Guard rings too close to the gate
   With the generator's defaults the ring came close enough to the gate end for pSD.i and pSD.j errors, and dropping the lower gate contact moved it closer still (63 errors). The cells set the ring's distance to 0.9 um and keep both gate contacts, and the unused lower Metal2 pad is grown to the area rule. A ring drawn without contacts on its top side gave LU.d1 on a 22 um device, so every ring keeps its contacts.

Narrow nMOS inside a guard ring
   The 0.3 um nMOS of stage_logic's delay chains left their contact metal at 0.3 by 0.21 um inside the kit's ring (M1.d and M2.b). They are drawn without a ring, with their contact metal grown outwards, and each one is followed by a ringed nMOS, so that a substrate tie stays within the LU.b distance.

Resistors missing in DRC and LVS
   Magic streams the OTA's rppd without the EXTBlock layer, so the kit's decks saw no resistor. layout/extblock.py copies the resistor's pSD shape onto EXTBlock in every rppd cell after Magic writes the GDS.

Comparator threshold moved by the wiring
   The first extracted comparator tripped 11 to 19 mV off. Its threshold moves by about 5.5 mV per fF of imbalance between midn and midp or between outn and outp, and by a similar amount for about 8 fF between the signal and reference held gates. Each matched group now has equal wire lengths and track spans, which leaves 1.65 mV at tt on the extracted cell. Coupling from clkd to a held gate (17.6 fF), from qb to outp (21 fF) and from cmfb to corep (57 fF) is cut to 1.1 fF or less by grounded shields.

OTA output common mode moved by the flying-capacitor wiring
   100 to 120 fF of wiring on the CMFB flying-capacitor plates, against 75 fF of flying capacitance, moved the output common mode by 18.4 mV in the loopgain bench with the extracted OTA. The refresh and apply switches now sit under the flying capacitors, which leaves -6.8 mV.

Long phase and decision wiring in the stage
   The first extracted stage made no decisions and gave a middle-branch slope of about 2.05, because every net rose at the far left of the stage and the phase tracks ran 300 to 600 um with complementary pairs side by side. The risers now stand next to the logic row with the drivers at its right end, the comparators sit beside the input selects, complements are kept apart and the track pitch is 1.1 um.

Extracted stage slope at the slow corners
   The drawn stage missed its slope at ss_2v7_125 (upper branch about 1.5 to 1.6, middle about 1.8) and on the upper branch at ss_2v7_m40 (1.891). Two causes were found. The internal nodes of stage_logic's skewed delay chains (tsdb, tsd, phab, phad) reached the top channel through straps beside their own gate straps, about 45 fF each, which delayed bs and fa by about 19 ns at ss_2v7_125. They now stay inside the logic row on Metal4 jumpers, and each chain sits with the gates that it drives at the right end of the row, which leaves 7.4 to 8.5 fF a node. With that alone the upper branch reached 1.875, because the output side carried about twice the schematic's estimated wiring and the first point of the branch did not settle. The OTA's separate sense-capacitor ports ran the cell's height side by side (outp 176 fF, 50 fF of it to outm), the comparators' input and reference tracks lay side by side (xp 230 fF, 60 fF to xn), and channel zero put the two sides' plates next to each other. The sense capacitors now hang on the outputs inside the OTA, the OTA's cascodes and core switches sit next to its output pins, the comparators' sampling gates sit next to their shielded input pins, and channel zero runs the pairs xp and xn, csn and csp, cfp and cfn, outm and outp apart on grounded tracks with a spare pitch. The plate straps run on Metal3, the top-plate spine is 1.64 um wide, and the summing tracks run on Metal5 above their shields. outp now carries 96 fF (5.3 fF to outm) and xp 163 fF (0.6 fF to xn). `make pex` then gave 1.9146 to 1.9492 at ss_2v7_125, 1.9441 to 1.9531 at tt, 1.9481 to 1.9510 at ss_2v7_m40 and 1.9474 to 1.9522 at ff_3v6_m40, on signoff's own extraction with one device a finger and the ladder before its cascode. The upper branch at ss_2v7_125 stays the lowest, with a settling time constant of about 9 ns. Removing the remaining wiring of one net group from the extracted netlist raised it most for the Cs plates (1.9275), whose charge also settles through the ladder, so a next pass would shorten the bs and DAC switch wiring and the column straps first.

Start overshoot on the drawn stage at ss_2v7_125
   With the extracted stage in every bench (sign-off run E), free_run_peak_state reached 1.103 to 1.108 at ss_2v7_125 in all five start cases, against 1.1, while the schematic stage gave 0.93 to 0.99 there, and the start took 4.7 to 5.5 periods against 3.0 to 4.0. A start run of case 1 at ss_2v7_125 that saved the nodes of stage A showed the cause. The select for the +0.5 V start tap changes with the release, 2 ns before the sampling phase, and the mux buffer's weak 0.3u/6u nmos pulled the 112 fF drawn enable track (mpb) down so slowly that the start switch closed 32 ns into the 56 ns phase. Through the 1u/2u switch and the 8.8 kOhm tap, Cs and the comparators' hold capacitors (about 0.7 pF a side) then charged with a time constant of about 25 ns and reached 0.34 of 0.5 V when the phase ended. The decision was still right (+1), but the residue was -0.40 V instead of 0.025 V, and the next amplify phase of A ended at -0.61 V, the peak. Every select change of the start sequence lost the same time. The weak nmos of the four mux buffers is now 3 um long, and the start and zero switches are 4u/8u. With these, start runs of all five cases at ss_2v7_125 gave peak_state 0.982 to 0.995 and 3.2 to 4.0 periods, and case 1 gave 0.969 at tt and 1.003 at ss_2v7_m40 (single runs with `signoff sim` on the drawn stage, gear integration at reltol 1e-3), and sign-off run F met the row in all 20 start runs with 0.939 to 1.032, 0.939 to 1.012 at ss_2v7_125. On the drawn stage at ff_3v6_m40 the mux still breaks 3.6 to 5.7 ns before it makes at every select change of the start sequence (start case 1, stages A and B), because the drawn enable tracks slow the make at every corner. The stage_logic bench, which loads the buffers with switch gates but no wire, gives 0.089 ns there, the figure that once led to the 6 um device; the drawn stage is the one that the loop runs.