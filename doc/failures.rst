Design failures
===============

Each entry gives what failed, its cause and the fix. The newest entries are at the end.

Reference buffer inverted the reference
   The loop testbench fed the reference through three inverters, so the detector and the controller saw the falling edge as the reference edge and the restart came 2 ns off. The buffer now has two inverters, as the reference input is specified.

Behavioural divider held the operating point at mid-supply
   The behavioural divider started its integrators from a step function of div_rst_n. At the operating point the bridge output sits at half the supply, exactly on the step, and drove 1 A into the integrator. The gate threshold is now 0.6 of the supply.

Transient stalled on a reference corner
   ngspice stopped with a time step of about 1e-24 s at a corner of the reference's PWL source. Setting minbreak to 1e-14 s clears it. A stop time that falls on a round nanosecond gave the same stall at the last point, so the benches stop 0.3 ps later.

Detector operating point did not converge
   The TSPC flip-flops and the NOR reset of the phase detector have no unique DC solution, and gmin and source stepping both failed. The loop and settling decks ramp the supply from zero over 100 ps, which makes the operating point trivial.

Transient step was capped by the print step
   The first decks set a print step of 1 ps with a separate maximum-step option, and ngspice capped its internal step at the print step. The settling run took 4 s a reference cycle. The maximum step is now the fourth argument of .tran (10 ps for the settling run, 2 ps for the transistor loop), which cut the settling run by more than ten times.

Phase step came out 14 ps short
   The loop testbench placed the reference source edge at the wanted offset from the first divided edge, but the detector sees the reference after its two-inverter buffer, 13.7 ps later at tt. The +20 ps run started at +6 ps and crossed zero inside the detector's offset, which gave one wrong-signed correction. The buffer delay is now measured in the restart run and taken off the source edge.

Controller outputs were unknown at the operating point
   The code registers load their presets on the first reference edge, so the operating point was solved with every code line low and the oscillator at its top frequency. The code change that followed disturbed the bias filter and the bottom plates of the off coarse units, and the ring drifted by 0.025 ps a period for tens of nanoseconds. The co-simulation wrapper now presents the preset levels until the first reference edge.

Slow behavioural divider edge shifted the detector's trip point
   The behavioural divider drove the detector straight from a tanh edge of about 30 ps, and the TSPC flip-flop fired later on it than on the buffered reference. The detector read up for errors down to -5 ps. The behavioural output now passes through two kit-size inverters like the reference.

ACQUIRE mean is biased by the limit cycle
   At the end of a gear the accumulator was loaded with the mean of the last eight applied codes. With a six-cycle limit cycle this mean can sit a whole gear step off, and the next gear then kicks exactly to the neutral code, sees no reversal and waits 128 cycles for a timeout. The mean is now taken over one whole limit cycle, between the second and the fourth reversal, through a table of reciprocals of the cycle count.

Oscillator drifts after start-up in the transistor loop
   After the ring starts, the bias filter and the floating bottom plates of the off coarse units took several nanoseconds to settle, and the period kept drifting by about 0.01 ps a nanosecond during the 55 ns loop run. The +20 ps run ended at +26 ps and the -20 ps run at -4 ps, although every correction had the right sign. The off plates are now tied to vss, the loop deck lets the ring settle for 10 ns with the divider held, and the start code is fitted in the whole-loop deck itself.

Detector read up for early divided edges in its first cut
   The first detector read up with the divided clock up to 3.7 ps early, because a late ref-side output could stop the sign flip-flop from sampling. Slowing the ref-side output inverter and the sign flip-flop's input device (32 nm gates) centred the trip point within 0.3 ps at every corner.

Output buffer duty at ss_hot
   The output buffer gave 48.85% duty at 7 GHz at ss_hot, because the last PMOS is weaker when hot. The last PMOS went from 40 to 43 fins, which gives 49.85%.

Divider's first edge came a period early
   With a plain NOR of clock and reset, a release while the input clock was low made an immediate edge, and the first divided edge came N - 1.5 to N - 0.5 periods after release. A release latch now starts the count half a period after a rising input edge.

Divider operating point failed
   The release latch output floated at the operating point. A PMOS on rst_n now sets it during reset, and the divider testbench starts from a 50 ps supply ramp.

Co-simulated ports wider than 32 bits were scrambled
   The Icarus bridge of d_cosim carries at most 32 bits a port, and a 41-bit port came through scrambled. The wrapper splits its 141 outputs into five ports.

Controller testbench passed without running
   Icarus does not match strings in a case statement, so every case first passed with no check made. The testbench uses an if chain, and a run that makes no check fails.

Oscillator operating point with off coarse units
   The bottom plates of the off coarse units floated and the operating point failed. Each bottom plate has a 2 MΩ bleeder to vss, which is far above the reactance of the inner net at the band frequencies.

Operating point with dynamic nodes at ss_hot
   The TSPC dynamic nodes of the loads and the inner nodes of the MOS capacitors have almost no DC path. The operating point failed at tt with no shunt and at ss_hot with 1 GΩ, so the oscillator decks set rshunt to 100 MΩ.

Oscillator time step
   A maximum step above 4 ps stalled the kit models at a MOS capacitor's inner node. The oscillator decks use 50 steps a period, capped at 3 ps.

MSB step short of 32 LSB
   The MSB first measured 0.966 of 32 LSB because its code line rippled twice as much as an LSB line. The MSB line buffer went from m = 16 to m = 30, which gives 0.997.

Tap duty at 57%
   The ring swings from 0 to about 0.58 V behind its header, while the taps run from the full supply, so the taps switched off-centre. The tap NMOS is now six times the PMOS, and the ring PMOS was widened.

Speed guess at ff_cold
   ff_cold runs about 1.2 times tt, not 1.42 as planned, so the first ff_cold runs lacked edges and retried. The run length now rescales from the period that the short run measured.

Lock codes fitted on unsettled periods
   The lock-code search first measured the oscillator over its first periods after start-up, before the bias filter and the coarse bottom plates had settled. In the transistor loop the oscillator then ran 2 to 3 ps a reference cycle slow, about 14 LSB, and the -20 ps run crossed zero. The fine code is now fitted on periods 40 to 52, which put the restart run at tt within 0.06 ps a reference cycle of N times the reference.

Bottom plates of off coarse units drifted for tens of nanoseconds
   An off coarse unit's plate floated on a 2 MΩ bleeder, so after a band step its average decayed over about 80 ns and moved the period by 0.02%, about 1 ps a reference cycle at N = 24. The plate is now tied to vss through a one-fin NMOS of about 6 kΩ, which is still far above the plate net's reactance at the band frequencies. The period settles within about 2 ns of a band step.

Multiplier on a subcircuit instance was ignored
   An MSB unit written as one fine-unit instance with m = 32 simulated as a single LSB, because the kit's devices ignore an m passed to the subcircuit. The unit takes a units parameter that sets m on each device inside.

Bias noise dominated the ring's phase noise
   The model bench estimated -79 dBc/Hz at 1 MHz and 6 GHz at tt, 98.6% of it from the bias block. The header's transconductance is tens of millisiemens, and the bias mirrored its reference branch 88 times onto the header gate through a filter with its pole near 80 MHz, so the filter resistor's and the mirror's noise reached the ring above the loop bandwidth. The filter is now 30 kΩ and 800 pF, with its pole at 6.6 kHz, and the ring estimates -97.3 dBc/Hz with 3.6% from the bias. The cost is about 0.25 ms of settling after enable, which the reset covers.

Loss of reference was flagged late
   The first monitor synchronised a toggle that flipped on every second reference edge and waited for four quiet mon_clk periods, so ref_lost came up to 6 mon_clk periods after the first missing edge. The monitor now synchronises a 3-bit Gray count of every edge and raises ref_lost on the second quiet mon_clk edge in a row, which no mon_clk period from 2.4 to 15 ns can mistake for a running reference.

Re-band landed far from the target with a real band step
   A re-band offset the accumulator by 512 LSB and passed through the 8 and 2 LSB gears. With a band step of 715 LSB it landed 200 LSB off, both gears timed out, start-up reran from BAND and the same plant then looped through BAND and TRACK without a flag. A re-band now enters the 32 LSB gear, a run of 8 equal signs moves the gear's centre, and a failed re-band count survives the rerun from BAND.

BAND left the target next to the top fine rail
   BAND searched with every fine unit on, so the target always lay in the upper half of the kept band. At N = 26 it landed at fine 1019.7, the 32 LSB gear clamped at 1023, and 3 of 32 restart phases ended in start_err. BAND now searches at fine 768.

Lock dropped after the handover to TRACK
   The shaped gear (KP 8, KI 3) wound the accumulator up while the phase left at TRACK entry unwound, and KI 5 then needed about 120 cycles to walk back, so the run-of-120 rule dropped lock in a few percent of hand-overs. The shaped gear is now KP 12, KI 2, and the tracking step is scaled by N like the kick, which removed the drops at N = 16 in the model.

Transistor loop started 3 ps off instead of 20 ps
   The reference edge was placed from the first divided edge of an open-loop run at a code 26 LSB away from the start code, and the ring's phase at the divider release differs between codes. The +20 ps run started at +37 ps and the -20 ps run at -3.1 ps. The first divided edge is now predicted from a line through the three open-loop runs that fit the start code.

Proportional step read a third of its size at ff_cold
   The settling bench fitted the proportional unit from 12 oscillator periods at a 3 ps time step, and at ff_cold it read 0.32 LSB, so the behavioural loop's kick was too weak and its lock flag dropped at cycle 216. A 3 ps step beats with the period by more than 10 fs, against a 50 fs step for the six units. The fit now uses a 1 ps step and 24 periods.

Divider runs stalled at ff_cold
   At ff_cold the kit models stopped with a time step too small at any maximum step above 1 ps in the divider bench. A stalled run is repeated at 1 ps, and every later run at that corner starts at 1 ps.

Multiplexer stayed in its reference leg at power-up
   With no reference edge the reference synchroniser never clocks, and the old cell kept whatever leg its operating point found, which gave no core clock at all. A low sel_ref now closes the reference leg under the same rule as force_dco.

Noise operating points failed with tied plates
   With the new coarse unit the operating point of the held-bias noise decks failed at some bias points. The noise decks set rshunt to 10 MΩ, which is invisible at the analysis frequencies.

Closed-loop deck lost its operating point at ff_cold
   At ff_cold the +20 ps step run of the transistor loop stopped at time zero with a time step too small, so the loop bench printed no figure at that corner, where the first loop had met every row. The open-loop runs of the same deck at that corner solved. The log named floating inner nodes of the coarse units, which the oscillator decks already shunt. The loop deck now sets rshunt to 100 MΩ like them (a few nA a node at 0.7 V), and in a `signoff sim ... loop --corner ff_cold` run both step runs solved and every loop row was met (0 wrong cycles, 19.75 ps step, 0.014 ps a cycle, -74.3 dBc, model error 2.5%).

Start code off by 0.45 ps a cycle at ss_hot
   The plane fit of the start code through three open-loop runs left the ss_hot loop 0.45 ps a cycle from frequency lock, against 0.014 at tt, and that drift entered the model comparison (37.9%). The fine guess came from a band sketch over the whole fine range, 64 codes below the answer at ss_hot, so the fit reached 40 codes beyond the held codes and its proportional unit came out 1.56 LSB instead of about 1. The guess is now refined on the oscillator alone (two fine codes 32 apart), and a fit that lands outside the held codes gets a second round of open runs around it. In a `signoff sim ... loop --corner ss_hot` run one round sufficed: start code 860.4, drift 0.025 ps a cycle, model error 1.9%.

Lock dropped during a fast temperature ramp
   The model's ramp at 20 °C/ms from the corner to the far end of the range dropped the lock flag 2, 11 and 25 times at tt, ss_hot and ff_cold. The drops were not at the band steps: reading the ff_cold trace, they fell in TRACK at any code, where the ramp asks the integrator for about 0.001 LSB a cycle and tilts the noise-driven signs enough that a run reached 120. With KI 5, the model's first choice at ff_cold, the held 1 ms at N = 28 also reached a run of 120. A larger accumulator step in long runs was tried first and made it far worse (633 drops at ss_hot), because a step that grows during a run winds the integrator up and overshoots. The kick is now four times larger (at most one LSB) from the 49th equal sign until the sign turns, which leaves the small-signal loop alone and shortens the long runs: with KP 3 and KI 4 the ramp's longest run is 78, 90 and 76 and no flag drops, in model runs on the blocks measured by `signoff sim ... model` at each corner.

Register reset gains failed the model's screen
   The register reset gains KP 4 and KI 5 did not pass the model's gain screen at any corner (longest run above 105). KP 3 with KI 4 passes it at every corner with the boosted kick (bandwidth 3.8 to 4.5 MHz, longest run 67 to 75 in 1 ms), so they are the reset values now, and the model's figures use them.


Proportional unit misfit at tt
   In the signoff run that .ci/run made of the revision before this fix the tt loop met every row but model_agreement (45.5%, against 8.3% in the run before). The exact plane through the guess, the codes 24 either side and the guess with a unit on gave a proportional unit of 0.31 LSB where the oscillator alone measures 1.00, because the fine bank's MSB steps between the far codes (406 to 454 at tt) went into the one run that carried the unit. The start code then came out a third of an LSB off its applied value, and the model predicted a kick a third the size. A third attempt held the guess, the guess with a unit on and the guess plus 24, so that the unit is the difference of two runs at one fine code: in `signoff sim ... loop` runs it gave 5.1% at ss_hot and 8.5% at ff_cold, with units of 1.04 and 1.15, but at tt the first divided edge, now extrapolated from two distinct codes, crossed a wrap of the ring's phase at release (the run at guess plus 24 counted from one ring period earlier), so the steps started 27.6 ps off and the run gave 100%. That attempt is not kept. Fix: the open runs hold the guess, the guess with a unit on and the guess plus 24, as in the third attempt, and a short run at the guess minus 24 gives only its first divided edge. The first divided edge at the start code is interpolated between the two held codes around it, and two neighbours whose edges differ by more than a quarter of a ring period have a wrap between them, which sends the bench to a short run at the start codes instead (tests/test_loop.py has the tt case). In `signoff sim ... loop` runs at the three corners the tt run interpolated between 406 and 430 (the wrap lies between 430 and 454) and the model error came out 2.0% at tt, 5.0% at ss_hot and 8.4% at ff_cold, with units of 1.00, 1.04 and 1.15 LSB and drifts of 0.018, 0.043 and 0.015 ps a cycle. The signoff run that .ci/run made of the fix printed the same figures, and neither it nor the `signoff sim` runs needed the short run at the start codes.

Co-simulated logic was not loaded from a path with capitals
   ngspice lowercases the d_cosim model line, so in a clone whose path held a capital letter it could not open the compiled logic, printed "Unable to open input file" and "mismatched XSPICE/co-simulator input counts", and ran on with every logic output at its preset level. The logic is now named by its path relative to the run folder, a relative path with a capital letter is refused before the run, and a run whose log holds either message fails.

Loop bench could not fail on a gain or latency error
   The proportional unit and the start code were fitted in the closed deck itself and handed to the model, so a unit built twice too large was simply measured as such, and the two ±20 ps runs, which never reverse the sign, left one more cycle of latency within 14%. The model now takes the LSB and the unit from the oscillator alone and the detector's trip from a detector run, a third run starts 1 ps from the trip and lasts past the fourth sign reversal, and a first correction on another compare than the model's counts as a disagreement.

A coarser time step moves the ring
   To shorten the transistor loop, its deck was run for 8 ns at a 3 ps maximum step against 2 ps at tt. It took 31% less CPU, but the ring's period came out 52 fs (about 6 LSB) longer, so the loop deck keeps its 2 ps step, and the start code is taken in the deck at that step.

First-code estimate too far from the oscillator's code
   The loop bench first ran its open whole-deck run at the fine code of the band search (380.8 at tt), 49 codes from the refined oscillator code (430.0), so the start code would have been extrapolated over 45 codes and the folded units would not have covered it. The open run now waits for the refined code, and the fold check runs at the first code alongside the refinement.

Settling bench spent most of its time on the oscillator fit
   The settling bench took 23 to 31 minutes a corner under CI's load, about 2300 CPU seconds at tt, and about 1800 of them went to 18 oscillator runs, four of them 64 periods long at a 1 ps step while the start-up drift settled. Three runs of 12 periods now start together, and the fine and proportional steps come from the difference of their edges over the same periods, where the shared drift cancels. The proportional unit read 1.00 LSB at tt both ways. The main run was cut from 300 to 200 reference cycles and saves 8 vectors instead of 138.

Settling run stalled above a 5 ps step
   With a maximum step above 5 ps the settling run stopped with a time step too small within a few cycles, at the supply ramp, at the divider release or after a detector compare, and a plain 5 ps step took about 830 time points a cycle, almost all of them between edges. Breakpoints every 5 ps now keep the steps short around each reference edge, and the rest of the cycle runs at 40 ps, about 410 points a cycle. Over the first nine compares the time errors agree with a run at a plain 1 ps step within 0.9 ps, against 0.7 ps for a plain 2 ps step. A stalled run is repeated at a plain 5 ps and then 2 ps maximum step.

Model bench past its time
   The model bench took 20 to 24 minutes a corner under CI's load and about 2190 CPU seconds at tt. About 1750 of them went to oscillator runs with all 131 bank units written out, and another 270 to screening 39 gain pairs, although the register reset gains are kept whenever they pass. Alike bank units are now folded, the reset gains are screened first, and settled TRACK and HOLD run in a lean copy of the logic that gives the same trace. The bench took 5.0 minutes and 846 CPU seconds at tt in a `signoff sim` run.

Folded decks without an operating point
   Folding puts m in the thousands on a few devices. ngspice then found no operating point at the bias diode node for a few decks that converge written out, and no single pivot threshold suited all 186 decks of a sweep. Group ports are tied through 1 Ω instead of 0 V sources. A deck that finds no operating point runs again at pivrel 1e-5 and 1e-7 and at last written out.

Relock worst case moves with the block figures
   The band runs at their 3 ps step move a band period by up to 0.27 ps between two copies of the same circuit. The worst of the 312 relock cases at tt moved between 0.78 and 1.12 µs under such changes, while the median stayed at 0.45 µs. The margin of relock_from_hold at tt therefore rests on simulator noise in the band table, and the repair of the relock path with the measured temperature drift is listed as relock-drift in signoff/pending.

Detector trip lies 2 ps late in the loop
   The first run of the loop bench that starts near the trip at tt took the trip from a detector deck whose inputs both come through identical inverter pairs (-0.18 ps). On transistors the logic read dn up to +2.6 ps, so the run reversed three times in 24 compares instead of four, 14 of its signs were counted wrong against that trip, and the model, fed with it, missed by 164%. With the detector behind the divider, clocked through a tap-like inverter, the trip came out at +0.79 ps; with the multiplexer also hanging on the reference, as it does in the loop, it came out at +2.29 ps with 0.12 ps of hysteresis, where the transistor run reverses (between 2.17 and 2.61 ps). The loop bench now measures the trip in that deck. The detector bench's own drivers stay as they are for its sign rows, because its sweep leaves the ±1 ps around the trip unjudged.

Model disagrees with the transistor loop near the trip
   Three attempts at model_agreement with the run near the trip, all at tt in `signoff sim ... loop` runs. First, with the trip of a detector deck whose inputs both come through inverter pairs (-0.18 ps): 164%, with 14 signs counted wrong, because the trip in the loop lies near +2.3 ps ("Detector trip lies 2 ps late in the loop"). Second, with the detector behind the divider alone (+0.79 ps): 224%, 9 signs counted wrong. Third, with the multiplexer on the reference as well (+2.29 ps, hysteresis 0.12 ps): no sign counted wrong, first corrections on the predicted compares in all three runs, the step runs within 0.07 ps of the model, but near the trip the transistor error moved 10 to 15% less a cycle than the model's at the same applied codes (0.22 to 0.26 ps against 0.27 ps for a code 1.37 LSB below the start), so the reversals came at compares 8, 12 and 16 against the model's 7, 10 and 13, with a worst gap of 3.0 LSB-cycles (26% of the step runs' response) and the fourth reversal outside the 20 compares that were run. Applying the logic's own codes to the model's plant gives the same codes as the transistor run, so the gap lies in the plant. The step runs, whose codes change at another phase of the ring, agree, which points at the charge that a switching code line injects into the ring through the driven unit's gate, whose phase kick depends on where in the ring's cycle the switch falls. The row stays pending with that figure, and the run is now four compares longer than the model's fourth reversal.

Oscillator bench took 30 minutes a corner
   The dco bench took 30 minutes a corner under CI's load and 3030 CPU seconds at tt, with all 131 bank units written out in each of its 13 runs. Its runs now fold the bank units as bench model does, the five MSB runs with one folding for all of them, so that their decks differ in the held levels alone. A `signoff sim` run took 13.2 minutes and 1530 CPU seconds at tt and 14.3 minutes and 1660 CPU seconds at ss_hot. The divider, multiplexer, prescaler and buffer that load the ring are now two thirds of each folded deck.

Detector runs stalled in their last step
   At a 2 ps step one restart run of the detector bench stopped at its stop time with a time step too small. The steps after the last reference edge fall on a grid of round times, and the stop time lay on it. The detector runs now stop 0.37 of a step after their last window. At 2 ps the bench makes the same decisions as at 1 ps (1 to 4 ps agree, 5 ps moves the trip by more than 1 ps) and took 408 CPU seconds at tt instead of 608.

Divider runs stalled at 3 and 4 ps
   With a 4 ps step for the clocks of 5 GHz and below, three of the four divider runs at 2.5 and 4 GHz stopped at tt with a time step too small at the clock inverter (ck1), as did one run at 3 ps. The reruns at 2 ps cost more than the coarser step saved, so the divider bench keeps its steps. Its 1155 CPU seconds at tt are set by the 13 ratios at the top of the sweep at 50 steps a period.

Fold check failed at ff_cold
   The loop bench first required the folded deck's mean period to agree with the written-out deck's within 1 fs. At tt and ss_hot they agreed within 0.37 and 0.10 fs, but at ff_cold they parted by 3.38 fs, and the bench stopped. Both decks run at a 2 ps step, and a coarser step moved the ring by 52 fs at tt, so two decks that differ in their matrices part by a few fs where the ring is fastest. The offset run in the folded deck takes a constant gap out, so the check is now 5 fs, still below one fine unit (8 fs), which a unit lost or doubled in folding would move.

   A fourth attempt measured the trip in three rounds, each span covering the bracket before it (2.34 ps with 0.23 ps of hysteresis at tt), and ran the near-trip run four compares past the model's fourth reversal. At tt the transistor reversals came at compares 8, 12, 16 and 20 against the model's 8, 12, 16 and 21, and the model agreed within 12.2% (a worst gap of 1.44 LSB-cycles). At ff_cold they came at 7, 11, 16 and 20 against 7, 11, 15 and 19, and the model agreed within 13.0%. At ss_hot (trip 4.00 ps, hysteresis 0.12 ps) they came at 9, 14 and 18 against 6, 9, 12 and 15, and the row missed at 100%, so it stays pending there.

Unit test hung on a missing logic file
   A first test of the rule that fails a run without its logic deleted the compiled logic after writing the deck. Once, in a full test run, ngspice then waited with no output and no CPU until it was stopped after 15 minutes, instead of printing "Unable to open input file" and running on. The test now checks the rule on two logs in tests/cases, and the smoke deck runs with its logic present, in a folder with capitals and in one without.

Model bench stopped at ff_cold in CI
   The first CI run of the folded benches ended SIGNOFF FAIL after 63 minutes. The model bench at ff_cold stopped at its fold check, because its folded ring ran 1.47 fs a period off the written-out one against a limit of 1 fs, so the five model rows had no figure there and the proportional-unit fault could catch nothing. The model and dco benches had not been run at ff_cold since their runs were folded. This is the same parting of two decks that differ in their matrices that the loop bench met at ff_cold (3.38 fs). The model, dco and loop benches now share one limit of 5 fs, below the fine unit of 8.2 fs at ff_cold.

Relock missed after a 100 µs hold
   With relock judged after a 100 µs hold in which the ring drifts by 2 °C (the model's ramp of 20 °C/ms), the logic relocked in up to 3.66 µs over N = 16 to 28 at the typed -0.066 %/°C, and in 1.36 µs at tt and 3.14 µs at ff_cold at the coefficients the model bench then measured (-568 and -725 ppm/°C), worst at N = 16. The drift is 31 to 45 LSB at N = 16, and the 32 LSB gear cannot pull that while it unwinds up to one oscillator period of phase. A resume now starts in a gear of 64 LSB whose first run never moves its centre, and the model bench gave 0.81, 0.84 and 0.84 µs at the three corners. At 3 °C low N still misses (up to 1.56 µs at ff_cold at the typed coefficient), so the margin is about 1.5 times the drift.

Near-trip run cut short by a coarse hysteresis
   To take the detector's last sweep round off the loop bench's longest chain, the near-trip run was once started from the trip of the round before the last, 0.6 ps resolved, with its length planned by the model at that round's hysteresis. At ff_cold the trip moved by only 0.02 ps, but the coarse hysteresis made the model reverse sooner, the run was planned 17 compares long instead of 24, and the transistors reversed only twice in it, so the agreement read 100%. The near-trip run again waits for the last round. A second attempt planned the run by the longer of the model's plans at that round's hysteresis and at none; at ff_cold that round read a hysteresis of -0.001 ps, the run was planned 17 compares long against 24 and the transistors again reversed twice, because a smaller hysteresis shortens the model's limit cycle as well. Only the final round's hysteresis bounds the plan, so the run waits for it. The oscillator-alone runs now fold their bank units and the step runs start before the trip is known, and with these changes the agreement read 12.3% at tt (12.2% before) and 14.5% at ff_cold (13.0% before); the cause of the move at ff_cold was not isolated.

CI past an hour, and the divider past its time-out
   The first CI run of the folded benches took 63 minutes, with the model bench at ff_cold stopped early. With the model bench's new runs a CI run needs about 526 CPU-minutes on 8 cores, and signoff starts them in the order of the specification's rows, so the three loop runs, the longest chain, start 22 to 29 minutes in. To let that chain finish sooner, the other benches were once run at a lower priority. In the CI run the loop benches took 42 to 46 minutes, but the other benches starved while the nine loop runs held the cores: the model bench took 13 to 34 minutes a corner and the divider bench at ff_cold ran past its 45-minute time-out, so divider_counts and prescaler_counts had no figure there and the run, 80 minutes in all with a spec stage of 73, failed on those two rows alone; both faults were caught. The benches again run at one priority, and the divider bench has the 60 minutes of the other block benches. The CPU of the loop bench (4100 to 5300 seconds a corner) stays the item to cut for CI to come within an hour.

   A second round cut repeated work bench by bench. The settle bench folds the held units of its fit runs, with a written-out twin of the first fit run checked to 5 fs a period (fit CPU about 40% lower), and its breakpoint window after a falling reference edge reaches 190 ps, because at ss_hot the run stalled 140 ps after one and was repeated at a plain 5 ps step. The divider counts two output periods after the first edge instead of three and starts at the 1 ps step at the fast corner instead of failing first at 2 ps (about 17% fewer time points, every printed figure unchanged). The dco bench waits 1 ns before its first band window instead of 2 and 0.3 ns before the MSB windows instead of 1 (8% fewer time points). The loop's near-trip run stops two compares after the model's fourth reversal instead of four. A CI run then took 75 minutes and 478 CPU-minutes, against 80 and 526, with a spec stage of 64.5 minutes and a fault stage of 8. The cuts that were measured and dropped are written above: a 3 ps step in the loop decks, the detector trip at N = 16, shorter step runs and two early starts of the near-trip run. In every run examined the accepted steps sit at the maximum step, a tighter truncation tolerance, KLU and device bypass left the time points unchanged, and about 90% of the CPU is device evaluation, so the CPU follows the simulated time. In the oscillator-alone runs of the dco and model benches 276 of 381 devices are the divider, prescaler, multiplexer and buffer that load the taps. The loop starts 18 to 26 minutes into the spec stage, when the dco and divider benches free their places, and its critical chain under load is the detector's four sweep runs (25 minutes at tt, 9 minutes past the offset run) and then the near-trip run (about 20 minutes). CI within an hour is not met.

   A third round took the near-trip run off the detector's last rounds and off the model's plan ("Near-trip run planned by the model it was compared with"), made the coarse trip round one falling sweep, and measured each band end of the dco bench over one period 0.4 ns after its code change instead of two periods after 0.5 ns, which cut that bench's CPU by 27% at tt (1143 to 833 CPU seconds in runs alone) and moved its figures by up to 3.2 points of overlap at ff_cold and 8% of the LSB step at 6 GHz, the scatter of single periods at a 2 to 3 ps step. The unit tests run beside the sign-off run, and every ngspice log gives its CPU. The first CI run of this took 59.4 minutes and 405 CPU-minutes: the loops started 13.5 to 14 minutes into the spec stage instead of 18 to 24, the spec stage took 51.9 minutes and the fault stage 6.9, but the near-trip runs took 22 to 24 minutes, because the three corners' step runs and late detector rounds shared the cores with them, and the loop at ss_hot stopped in its finest trip round ("Finest trip round stopped the loop bench at ss_hot"). The step runs and the late rounds now run at a lower scheduling priority beside the near-trip run. The CI run of that revision took 56.8 minutes and 436 CPU-minutes, with a spec stage of 50.1 minutes, a fault stage of 5.8 and the loops at 32.0 to 32.6 minutes a corner. The machine ran slower in that run than in the one before (the dco bench took 16.8 to 17.9 minutes a corner against 13.9 to 14.9), so the margin under an hour is a few minutes. A divider at a coarser step at ff_cold was tried and not kept ("Divider at ff_cold held at a 1 ps step").

Folded ring apart at a 3 ps step
   The closed-loop decks run at a 2 ps maximum step, the oscillator-alone runs at 3 ps. At 3 ps a 18 ns open deck at tt took about a quarter less CPU, and its ring ran 52 fs a period slower than at 2 ps, which the offset run at the same step would take out. At ff_cold, though, the folded and the written-out deck then parted by 7.26 fs a period against the 5 fs that the fold check allows, so the loop bench stopped. The loop decks stay at 2 ps.

Detector trip taken at N = 16
   The loop bench's detector sweeps cost about a quarter of its CPU, and at N = 16 with the same 6 GHz clock each compare would take two thirds of the time. With the sweeps placed against the divided edges of that ratio, the trip came out 0.22 ps lower at tt (2.12 against 2.34 ps) and 0.13 ps lower at ff_cold (1.16 against 1.29 ps), about one LSB-cycle, so the divided edge at N = 16 is not the loop's. The sweeps stay at N = 24.

Step runs cut to fewer compares
   The agreement row weighs the worst model gap, which lies in the near-trip run, against the largest response of the step runs. Read again on the earlier runs with 10, 9 and 8 compares a step run, the agreement at tt came to 14.1%, 17.9% and 21.5% against 12.3% with 11, because a shorter step response is smaller while the gap stays, so the step runs keep 11 compares.

Near-trip run planned by the model it was compared with
   The near-trip run lasted until the model's fourth reversal and two compares more, so its length came from the model it is compared with, and it waited for the detector's last sweep round to plan it. At ss_hot, where the transistors reversed later than the model (at compares 9 and 14 against 6, 9, 12 and 15), it ended after two reversals and the row read 100%, and the wait made the loop bench's longest chain. The co-simulation wrapper now counts the turns of the kick's sign in TRACK and raises a stop output two reference edges after the fourth, and an ngspice `stop when` condition on that output ends the run, at most after 30 compares. The run starts from the trip of the detector's 0.6 ps round, while the last rounds run. In a `signoff sim` run at ss_hot, still with the three-round trip, it stopped after 25 compares with reversals at 8, 13, 17 and 21 against the model's 8, 12, 16 and 19, and the agreement read 16.8%. The bench took 22 minutes and 3375 CPU seconds there, against 38.9 minutes and 3966 CPU seconds in the CI run before, part of that from the lighter load of a run alone.

Hysteresis read in whole sweep steps
   The trip's last round placed the falling and the rising sweep on one grid of 0.11 ps around their common centre, so the hysteresis came out in whole steps: 0.23 ps at tt in the CI run before, and 0.105 ps in a run whose coarse round, now a falling sweep alone, moved the centre. The model's limit cycle near the trip moves by about four compares for 0.1 ps of hysteresis, and with 0.105 ps the agreement at tt read 27.5% against 10.8%. The trip now takes four rounds. The last two centre each sweep on its own direction's trip, lead it with a compare 1 ps beyond its end that sets the detector's memory, and end at a step of 0.02 ps; the measured errors then scatter by about 0.02 ps about where they were placed, so a finer step would tell no more. At tt the falling trip came out between 2.264 and 2.280 ps and the rising one between 2.385 and 2.405 ps, inside the brackets of the 0.1 ps round, for a hysteresis of 0.12 ps. With it the model reversed at compares 6, 10, 14 and 18 against the transistors' 8, 12, 16 and 20, and the agreement read 25.4%. The agreement met at tt before came from the coarse hysteresis, which delayed the model's first reversal by about as much as the weaker correction near the trip ("Model disagrees with the transistor loop near the trip") delays the transistors'. In the CI run of the final trip rule ("Finest trip round stopped the loop bench at ss_hot") the hysteresis came out at 0.07, 0.06 and 0.06 ps at tt, ss_hot and ff_cold, about the scatter of the measured errors, and the agreement at 27.5%, 14.5% and 29.7%. The row stays pending at tt and ff_cold with those figures.

Divider at ff_cold held at a 1 ps step
   At ff_cold the divider bench runs at 1 ps, and it cost 1623 CPU seconds in the CI run before against about 950 at the other corners. A 2 ps run of the 2.5 GHz, N = 16 case stopped with a time step too small at the bench's clock-shaping inverter, and so did 1.5 ps, gear integration, minbreak 1e-13, gmin 1e-10 and a 100 MOhm shunt, which moved the stall to the reset edge. At 1.25 ps that case ran, 13% cheaper than at 1 ps. The step stays at 1 ps, because the stall returns one step above and the other cases were not run at 1.25 ps.

Finest trip round stopped the loop bench at ss_hot
   The first CI run of the four-round trip ended SIGNOFF FAIL: at ss_hot the last round, 0.017 ps a step, read a dn at 3.938 ps after an up at 3.928 ps, and the trip rule, which wants every dn below every up, stopped the bench, so the five loop rows had no figure there. Near the trip the measured errors scatter by up to 0.05 ps about where they were placed (3.977, 3.928, 3.938 and 3.883 ps for points placed 0.017 ps apart), so a step that fine orders the points by noise. Each sweep's trip is now the middle of the compare where its sign first turns and the compare before it, in sweep order, since every later compare follows the other decision, and the last round steps 0.033 ps over 0.15 ps either side of the round before, which holds that round's half step, the scatter and margin. A unit test runs the four rounds on a hysteretic detector whose measured errors scatter by up to 0.04 ps.

Start-up and relock missed between the sampled release phases
   The model bench ran start-up at 32 release phases and relock at 8, and both rows read met. Between those samples a gear timed out twice and start-up reran from BAND (4.64 µs at ff_cold, N = 18), and the 2 LSB gear of a relock timed out and restarted the gears at 32 LSB (1.18 µs at ss_hot, N = 16). A repeated time-out now moves the centre by the gear's sign balance and goes on to the next gear, and a time-out of the 2 LSB gear enters the shaped TRACK gear, in the RTL and the port alike. The model bench now sweeps 256 start-up phases and 128 relock phases with drifts of 0 to ±2 °C, 3 seeds at every N. In `signoff sim` runs of the model bench at each corner the relock at the named ss_hot case came back within 1 µs, but the dense sweep still misses both rows: start-up 4.66 µs at ff_cold (N = 18, phase 108, seed 0) and relock 1.068 µs at ss_hot (N = 18, phase 116, -0.5 °C, seed 1). In the start-up case the 32 LSB gear hunts between slips of 64 LSB and landings for two whole time-outs, the 2 LSB gear then slips 12 LSB past the target while it unwinds the phase left by that hunt, and TRACK drops once on a run of 120 signs before lock. Both rows stay pending with these figures. A next attempt would take the time-out's move from the mean applied code rather than the sign balance, which slips bias, and would shorten the 32 LSB gear's slip so that it cannot hunt.

Start-up hunted in the 32 LSB gear, relock timed out in the 2 LSB gear
   A second attempt followed the missed cases above through the model. FINE leaves the target within -27 to +44 LSB of the gear's centre (832 start-ups a corner, one seed), but the 32 LSB gear slipped by 64 LSB, so a slip from a centre 20 to 30 LSB off put the target beyond the gear on the other side. Each landing then took the mean over half a limit cycle, from the second reversal through the slip, which missed the target by about 25 LSB the other way, and the gear hunted until it timed out twice. In the relock cases the 2 LSB gear slipped and landed on the same half-cycle mean until it timed out after 128 cycles. Three changes were made, in the RTL and the port alike. The 32 LSB gear now slips by one gear step, and by 64 LSB only in a re-band, which can start hundreds of LSB out and whose band step tests needed the wider slip. A repeated time-out, or one of the 2 LSB gear, moves the centre to the mean of every code applied in the gear, which slips cannot bias as they bias the sign balance. The 2 LSB gear times out after 48 cycles instead of 128, and its time-out keeps a re-band's lock flag, without which the ramp at 50 °C/ms dropped lock once at tt.

   Measured one change at a time with the port around the model on the block values of the model bench's `signoff sim` runs at each corner (model_params.json, KP 3, KI 4), over the bench's dense sweeps: the one-step slip alone brought start-up at ff_cold to 2.82 µs, the mean move alone to 3.08 µs, and neither moved relock (1.068 µs at ss_hot). With both, a 2 LSB gear that timed out after 64 cycles gave 0.85, 0.81 and 0.93 µs of relock, after 48 cycles 0.79, 0.76 and 0.87 µs, and after 32 cycles 0.84, 0.71 and 0.86 µs. With the sign balance in place of the mean and a 64-cycle time-out, relock came to 0.98 µs at tt.

   The dense sweeps of the final rules (256 start-up phases, 128 relock phases with drifts of 0 to ±2 °C, 3 seeds at every N, 9984 start-ups and 44928 relocks a corner, 601 CPU seconds on 3 workers) give no miss:

   ======== ====================================== ==========================================
   corner   start-up, worst (N, phase, seed)       relock, worst (N, phase, drift, seed)
   ======== ====================================== ==========================================
   tt       2.700 µs (19, 75 of 256, 1)            0.788 µs (18, 88 of 128, +1.5 °C, 0)
   ss_hot   2.492 µs (18, 19 of 256, 2)            0.760 µs (17, 104 of 128, +2.0 °C, 2)
   ff_cold  2.816 µs (18, 137 of 256, 2)           0.868 µs (16, 78 of 128, +2.0 °C, 0)
   ======== ====================================== ==========================================

   The start-up cases named above now lock in 2.30 µs (ff_cold, N = 18, phase 103, seed 0) and 2.40 µs (phase 108), and the relock cases in 0.50 to 0.54 µs (ss_hot, N = 16, +2 °C, phase 6 of 64, seeds 0 to 2) and 0.70 µs (ss_hot, N = 18, phase 116, -0.5 °C, seed 1). The logic bench runs these cases and the sweeps' worst on the corners' block values under Icarus and Verilator; its start-up from reset differs from the model's by the release synchroniser, and its hold lasts 100 cycles with the same drift, so its times differ slightly (2.31 to 2.82 µs of start-up, 0.48 to 0.90 µs of relock, `signoff sim` of bench logic). Lock drops in 1 ms of tracking at N = 16, 24 and 28 stay at none, and the ramps from each corner to the far end of the range drop no lock at 20, 50 and 100 °C/ms, as before, with the same drops at 200 °C/ms at tt and ff_cold as before the change (2 at tt, 82 against 75 at ff_cold). These are model figures from the port and the model driven outside the model bench, whose own run of these rules is still to come.

Settling and detector figures read on a grid locked to the reference
   The settle bench stepped every 5 ps around each reference edge and the detector bench at 2 ps, both on grids that the sources' corners place the same way every cycle. In `signoff sim` runs of the settle bench (schematic detector and buffers, behavioural oscillator and divider), the restart run read the first divided edge 3.15 ps off at ss_hot, so the run started at 36.85 ps instead of 40, and at ff_cold the lock flag first rose at cycle 124. Both benches now force points every 0.5 ps from 15 ps before the earlier edge of each compare, at its source, to 50 ps after the later. The settle bench's windows cover time errors of -15 to +45 ps over the first 16 compares, -10 to +15 ps over the next 16 and ±8 ps after, and a compare outside its window reruns the deck with the widest windows. With the windows the run starts at 40.0 ps at every corner and the flag first rises at cycles 100, 101 and 101 at tt, ss_hot and ff_cold. The windows cost about 8 time points a ps, because ngspice cuts the step to a tenth after each breakpoint. Two cuts stalled with a time step too small at ff_cold and were dropped: 10 ps breakpoints instead of 5 ps outside the settle bench's windows (on a falling reference edge), and a 4 ps maximum step in the detector bench without points over the supply ramp and the falling edges. The detector bench now runs at 4 ps with points every 2 ps over the supply ramp and every source edge that is not compared.

Model agreement on the forced step misses on the first correction alone
   The loop decks now force a step of 0.5 ps or less over every compare. In `signoff sim` runs of the loop bench the near-trip run reversed at compares 8, 12, 17 and 21 against the model's 8, 12, 16 and 20 at tt, and at 9, 14, 17 and 21 against 9, 13, 17 and 21 at ss_hot, and the worst gap was 15.2% and 9.4% of the step response (1.89 and 1.19 LSB-cycles). The row still reads 100% at both corners, because a first correction lands on another compare than the model's: in the first cycle the transistors move 0.10 to 0.13 ps at tt and 0.11 to 0.12 ps at ss_hot, where the model moves 0.076 and 0.088 ps with the shaper's fraction alone, and half a kick is 0.093 and 0.096 ps. The excess over the model in that cycle is 0.02 to 0.05 ps and was not traced. At ff_cold the first corrections agree, but the transistors reverse at compares 7, 11, 15 and 20 against the model's 7, 10, 14 and 18, and the agreement reads 24.9% (29.7% on the 2 ps grid). The row stays pending at the three corners.

   A first windowed run at tt forced a 205 ps span around each compare of the offset run, whose divided edge sat 128 ps from its reference edge, and about 90 ps in the closed runs. The ring runs about 0.035 ps a cycle faster for each 100 ps of a cycle on the forced step, so that start code was 0.05 ps a cycle off and the near-trip run reversed at compares 11, 14, 20 and 23. Every run now places its reference edges on its divided edges and forces one span around each divided edge.

Bandwidth tones sized by the detector's offset
   With the detector characterised in the loop's context its trip offset is 2.43 ps at tt, where the inverter-driven deck gave -0.41 ps. The model bench sized its bandwidth tones at half the loop's rms time error, and took that error about zero rather than about its mean, so the static offset raised it from about 0.76 to 2.52 ps. Tones three times larger drove the bang-bang loop at a lower gain, and the CI run of the forced time step printed a bandwidth of 2.90 MHz at tt against 3.76 MHz before. The rms error is now taken about its mean, as the gain screen already took it, and a unit test checks that a 2.4 ps offset leaves it unchanged.

Restart wait taken as a whole period at every N
   When the restart delay became a table over N, the model first took the wait for the next DCO edge as one whole period of the current setting. The logic bench's plant gives a stand-in delay range of 20 ps, an eighth of a period, and with a whole period its start-up kept band 29 instead of 30 in reband_step_715, reference_stop_reband and hold_during_reband. The wait now keeps the span of each measured range in periods of the setting where it was measured, which is one period for the measured ranges and the stand-in's eighth for the plant, and the logic bench passed all 33 cases again.

Bias filter not charged when the bypass opens
   The first bias with the 700,000-fin PMOS capacitor behind 6 kOhm had a 260 µA reference branch and an 8-unit bypass switch. In a `signoff sim` run of the bias bench at tt the switch's on-resistance and the diode's 1/gm together gave a time constant of about 40 ns on the 40 pF capacitor, so vstarve was still 37 mV above its final value when the bypass opened 72 ns after enable. The rest then settled through the filter's 240 ns time constant, and the bench read 1105 ns against the 1000 ns of bias_settle. The switch is now 48 units and the branch 390 µA (24 units, 500 Ohm), which brings vstarve within about 4 mV of its final value by 72 ns, and the same bench reads 228.5 ns at tt and 71.2 ns at ss_hot.

Multiplexer cut a returning reference edge into a runt
   In bypass, with the reference stopped low, force_dco set the close latch at once but shut the reference leg only through the close chain, about 43 ps to en_ref at ss_hot, while a reference edge reached the output within a few ps. In the sweep of `make clkmux-sweep` at ss_hot (schematic, oscillator clock at 7 GHz through the tap), the earlier cell passed high phases of 19.0, 12.9 and 8.6% of the shorter period for a returning edge 0, 5 and 10 ps after force_dco. The synchroniser and the reference leg now run on the reference delayed through four inverters, 97 to 104 ps at ss_hot, 67 to 70 ps at tt and 49 to 51 ps at ff_cold, while the close latch and its timer still see the reference itself, so an edge that returns while the leg closes reaches it after it has shut. On the new cell no point of the sweep (±100 ps in 5 ps steps, reference stopped low and high) came out below 43.4%, which is the shortest phase of the oscillator clock itself at the output at that corner.

Oscillator synchroniser settled 3 ps before its sampling edge at the top band
   Clocked through the tap at 8.71 GHz at ss_hot, 1.05 times the top band, the first flop's output and the second flop's input stage settled 2.9 ps before the falling edge that samples them, in a high phase of 51.6 ps that the tap's duty shortens. The first flop's evaluation stack now has three fins and its output stage and the second flop's input pull-down two, and in a run of the bench's top-band select case at ss_hot (schematic) the margin is 16.9 ps.

Returning-reference sweep misread a reference stopped high
   The first analysis of the sweep judged every phase from 4 ns on, where the low phase just before a reference stopped high had no whole period before it, so it was weighed against the period that spans the stop and read 28.4 to 29.0% at every point, on both cells alike. Each run is now judged from just before the reference's last edge before it stops. The same make run also reached signoff's 30-minute bench limit after 123 of its 164 points, so the bench is now allowed an hour. The remaining points were run by hand from the same decks, and all 164 were analysed with the sweep's own code.

Lightly starved ring ran with a 12 fs LSB and a 14.3 GHz top band
   With the header widened to drop under 2% of the supply and the ring devices narrowed to keep the bands, the ring nodes swing almost to vdd, so every driven fine unit sees a larger swing. In a `signoff sim` run of the dco bench at tt the LSB grew from 8.2 to 12.1 fs, which would have raised every loop gain by half, and at ff_cold the top band rose from 13.1 to 14.3 GHz, above what the divider and the multiplexer's synchroniser had been checked at. The fine and proportional units now have four fins instead of six, and the fixed load has 1450 units a node instead of 1313. The same bench then read an LSB of 8.17 fs at tt with the four-fin units, and with the added fixed load a top band of 13.35 GHz at ff_cold and f_low 1.90 GHz and f_high 7.78 GHz at ss_hot; the model bench read a top band of 10.4 GHz at tt.

Relock missed 1 µs after the ring's temperature coefficient doubled
   The lightly starved ring loses the partial compensation that the starving header gave, and its temperature coefficient at the setting of N = 16 went from -619 to -1127 ppm/°C at tt (model bench, `signoff sim` run). A hold of 100 µs at 20 °C/ms then moves the ring about twice as far, beyond the 64 LSB resume gear, and the model bench read a worst relock of 1.444 µs (N = 16, +2 °C, phase 60 of 64) against 1 µs. Three resume gears were tried, each with the model bench's relock scenarios on the block values of the corners' `signoff sim` runs. A gear of 128 LSB (slip 256) relocked within 0.92 µs at tt and 0.90 µs at ff_cold (model bench, every N, phase, drift and seed) but read 1.264 µs at ss_hot (N = 22, +0.5 °C, phase 86), where the wide gear's limit cycle left the 32 LSB gear too far out. A gear of 96 LSB (slip 192) relocked within 0.82 µs at tt and 0.764 µs at ss_hot (seeds 0 to 2) but took 2.7 µs at ff_cold, where the coefficient is -1426 ppm/°C at N = 16 and 2 °C moves the ring beyond it. Gears of 112 and 120 LSB and slips of 96 and 128 LSB missed at one corner or another (1.0 to 1.4 µs). The gear is 128 LSB, and relock_from_hold stays pending at ss_hot. A resume gear that follows the drift, or a ring with a smaller temperature coefficient, is the next attempt.

Model agreement at tt moved with the detector's rounds
   On the lightly starved ring the loop bench met model_agreement at all three corners in `signoff sim` runs (16.9% at tt, 10.2% at ss_hot, 18.8% at ff_cold). The tt run was made before the detector's second round was widened to 4 ps each side, which the ss_hot characterisation needed. In the CI run of 6df25c3 the near-trip run at tt started 0.93 ps above the trip and reversed at compares 7, 12, 16 and 23 against the model's 6, 9, 12 and 15, and the row read 29.3% (worst gap 3.35 LSB-cycles), while ss_hot and ff_cold stayed at 10.2% and 18.8%. The model turns faster than the transistors near the trip at tt. The row is pending at tt; the cause was not traced.

Loop decks measured a settling bias
   Every loop deck released its loop 5 ns after power-up, while the ring's start had lifted vstarve by about 0.25 mV and the filter took it back with its 242 ns time constant. In an open run of the closed runs' own folded oscillator at their start code (`make loop-drift`, tt, schematic) the per-cycle drift fell from 0.298 to 0.210 ps a cycle over 84 ns, -0.000917 ps a cycle for each ns. Each deck now starts vstarve at its own operating point, read from a 2 ps run of the same deck, less the lift measured in the bench's first deck, and the same run then drifted +0.000019 ps a cycle for each ns with vstarve within 0.3 µV. The start drift that the model is given now comes from a 4-compare open run at the start code in the closed runs' own folded oscillator (0.0108 ps a cycle at tt) rather than from the offset run at another code. The unsettled first deck had also placed the offset run's windows a whole ring period off at tt, so the offset run was always repeated; a settled placement run in the offset run's own deck now places them.

Detector trip depends on the compare before it
   The sweeps of the detector characterisation turned with the compare before the turn 30 fs away, and gave a trip of 1.761 ps after an up and 1.887 ps after a dn at tt. Probes conditioned only by the last sign contradicted each other by up to 40 fs: after an up at 1.98 ps a compare at 1.83 ps held, after one at 1.90 ps it turned. Every probe now follows a compare 1 ps beyond it on its own side, and with that the trips at tt are 1.6185 and 2.0900 ps, a hysteresis of 0.47 ps, resolved to 3 fs (detector bench, schematic). The trip therefore moves with how far the compare before it lay, by about 0.17 ps for each ps, and no single pair of trips describes both a slow sweep and the loop's limit cycle.

Probe run read its errors 10 fs coarse and its signs too early
   The first probe run measured each error as the difference of two `.meas` edge times, which ngspice keeps to seven digits, so edge times past 10 ns were 10 fs coarse and the bisection stalled at a 10 fs bracket. It also read the sign 3 ns after the compare, while near the trip the sign flop's outputs still turned up to 3.9 ns after it (a probe at 1.6165 ps read dn at 2.08 ns and up at 3.51 ns). Each error is now one trig/targ interval and the sign is read 3.9 ns after the compare and checked against the next reference edge.

Probe run at ff_cold lost its conditions
   At ff_cold the trip after an up lies near 0.86 ps, and the falling search widened downward from 2 ps until a condition 1 ps above a probe lay below the trip after a dn and came out dn after a turned probe. Every later pair was discarded and the run ended with the trip probed on one side only. A condition is now kept 1 ps beyond the nearest probe that held, and the same bench at ff_cold resolved both trips to 4.5 fs in 440 CPU s.

Divider bench ran most of its cases at the fallback step
   Once one run of a corner had stalled at the coarse step, every later run of that corner started at 1 ps, and ff started there always. At tt 27 of 29 runs of the bench took 1 ps because the third had stalled. The stall is sporadic and sits on the clock source node. Only the run that stalls is now repeated at 1 ps, and the whole sweep at ff_cold stalled in 6 of 29 runs, none at the top or at 2.5 GHz.

Detector bench's trip moved with the order of its points
   With the 19 points that CI keeps in a random order, the detector bench printed a trip of +0.477 ps at tt against -0.473 ps for the whole sweep, because the points near the trip followed other decisions. The points now run once falling from +500 ps and once rising from -500 ps, so every point next to the unjudged band is reached from each side, and the bench prints the trip after an up and after a dn.

Detector bench stalled past its stop time at ff_cold
   With a 40 ps step outside the compare windows the late-restart deck stalled 4 ps after its stop time. Every source ended with a point at the stop time placed after the falling edge of the last clock, a non-increasing time point that ngspice had always warned of. Edges that end after the stop are left out, and a run that still stalls is repeated at the old 4 ps step.

Duty read while the tap still settled
   The duty bench read ss_hot from 1.4 ns, while the tap's self-bias still moved the duty through the read (49.41 to 49.48% over it). Each read now starts after 1.4 ns, 1.85 ns at ss_hot, counts as settled only when its last two periods lie within 0.02 points of its first two, and a read that drifts runs once more from its own end state. At ss_hot the 7 GHz nominal duty then read 49.55% and the lowest seed 47.71%. A plain 1.5 ps step scattered single periods enough to trip that check, so the step is 1 ps.

Bias shut-down deck stalled with the folded ring's load
   With the ring decks of the sensitivity folded, the ring's stand-in load at ss_hot came out 126.70 Ohm against 126.02 Ohm written out, and the shut-down deck then stopped with a time step too small about 130 ns after enable fell, at every shunt, tolerance and finer step tried. A deck that stalls at every shunt now runs once more on a 1 ns step, which gives a turn-off of 27.82 ns against 27.79 ns on the written-out load.

Proportional-unit fault not caught by the jitter row
   With proportional units of 32 LSB the model bench at tt read a bandwidth of 15.0 MHz and a start-up of 4.18 µs, both missed, but an integrated jitter of 2.54 ps, within the 5 ps of the only model row judged at tt alone. The fault therefore reran the whole model bench at every corner. It is now aimed at row kick_bandwidth of bench kick, which measures the fine and proportional units at tt and runs the model's bandwidth on them: 2.77 MHz on the design, 15.0 MHz with the fault, 150 CPU s.

Probe read on the other side of its trip in the CI run
   In the whole CI run of 9a5d216 the probe run at tt closed both brackets in its control (1.3 and 3.3 fs), but the bench's reading put them at 1.3 and 24.9 fs and stopped the loop and model benches. The probe at 2.0901 ps lay about 2 fs from the trip after a dn; its sign stood at -0.26 of the supply 3.90 ns after the divided edge, where the reading took it, and at +0.39 at 3.92 ns, where the run's control paused and took it, and it was up by 3.95 ns. The reading now takes every sign where the control takes it, and the saved run of that CI then gives brackets of 1.3 and 3.2 fs.
