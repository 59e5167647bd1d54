Design review
=============

The plan was reviewed before design by reviewers who had only the specification and the plan. They worked concrete cases through it by reading and arithmetic and reported only faults they could show. A second reading of the plan and the specification added six cases (R1 to R6 below), which were also found by reading, not by simulation. Each row gives the failing case, its severity, the fix, and the run or test that covers it. "Open" means the part that carries the fix is not built yet, and the item is listed in signoff/pending.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - At tt, N = 24, a 32-cycle edge count resolves 3.1%, coarser than a band step, so BAND can keep a band whose slowest point lies above the target and the loop cycles through ACQUIRE with no flag.
     - breaks start-up
     - BAND searches with every fine unit on, takes each decision from the detector's sign at the end of a 32-cycle window that starts with a divider restart, and keeps the fastest band whose slowest point is at or below the target. A rail steps the band and retries, and two failures raise start_err.
     - model bench, row startup_to_lock (N = 16 to 28, 32 restart phases each); logic bench, cases with the target 0.6 of a fine span either side of a band's mid-scale and with no reachable band.
   * - 2
     - A hold entered during BAND, a write of N, or 7 C of drift after lock leaves the loop in a band that cannot reach the target, with no flag.
     - breaks relock and lock
     - Hold before TRACK, a write of N and RESTART rerun start-up from BAND. In TRACK an accumulator near a rail steps the band by one unit and offsets the accumulator by the band step measured in FINE.
     - logic bench, the reference stopped in each state and N written while locked; logic bench, re-band cases driven by a drift after lock; model bench, temperature ramp at 20 °C/ms to the far end of the range: no lock drop at tt, ss_hot and ff_cold through 2, 2 and 4 band steps, longest run 78, 90 and 76 (signoff run). The ramp first dropped the flag 2, 11 and 25 times, which the kick boosted in long runs mended ("Design failures").
   * - 3
     - The loss-of-reference monitor was clocked by the divider, which a dead reference can hold in reset, so force_dco never rises and the core clock stops.
     - breaks loss of reference
     - ref_monitor runs on mon_clk from a free-running prescaler that nothing resets.
     - divider bench, row prescaler_counts; logic bench, the reference stopped high and low in each ALIGN cycle (ref_lost within 5 mon_clk periods); tests/test_logic.py, monitor timing from 2.4 to 15 ns mon_clk periods.
   * - 4
     - In bypass, force_dco can cut a returning reference pulse into a runt.
     - breaks no_glitch
     - force_dco closes the reference leg only while the reference is low, or once it has been high for more than 1 ns, latched inside clkmux.
     - clkmux built with this rule, and its reference leg now runs on the reference delayed past the close chain (finding 48). `make clkmux-sweep` sweeps the returning edge ±100 ps around force_dco in 5 ps steps at ss_hot for both stopped levels. The glitch bench in the loop is open (row no_glitch in signoff/pending).
   * - 5
     - The register block accepts KP = 0, KI = 0 and N = 29 to 31, and a 16-sign loss-of-lock rule fires falsely about every 140 us.
     - breaks lock and output range
     - KP of 1 to 3 (0 reads as 1), KI of 2 or more, invalid N refused with start_err, and loss of lock judged on the last 64 signs only after lock.
     - logic bench, every KP and KI pair and N = 0 to 31 written while locked. The loss-of-lock rule was replaced after finding 19.
   * - 6
     - The ACQUIRE to TRACK handover leaves a 1 to 3 LSB accumulator error, and relock passes 1 us in most starting phases.
     - breaks relock_from_hold
     - Proportional gears of 32, 8 and 2 LSB with a frozen accumulator, each ending after four sign reversals, then the accumulator is loaded with its recent mean.
     - model bench, row relock_from_hold (N = 16 to 28, 8 phases, drift during the hold). The gear mean is taken over one whole limit cycle.
   * - 7
     - The planned ring walks 0.6 ps a reference cycle against a 0.2 to 0.3 ps tracking kick, so the lock flag chatters and jitter reaches 4.9 ps.
     - jitter at the limit
     - The ring is sized for noise (about 0.3 ps a cycle, 4 to 6 mW), and the kick is scaled by band to 0.35 to 0.6 ps.
     - model bench, rows integrated_jitter, lock_flag_held and loop_bandwidth, with the ring's noise estimated from its ISF and device noise.
   * - 8
     - A small switched unit loses most of its step to its 0.15 fF inner net, so the fine span falls short of a coarse step and bands leave gaps.
     - breaks band overlap
     - Fine and proportional units are driven MOS capacitors; only coarse units are switched, sized large against their inner net.
     - dco bench at every corner: overlap of every band pair and the MSB step against 32 LSB.
   * - 9
     - A whole transistor loop costs about 52 s a reference cycle, so it cannot reach the lock flag within 30 minutes a corner.
     - blocks verification
     - The rows were split: the loop bench runs every block as transistors for at least ten cycles from lock codes with phase steps, and the settle bench runs to a held lock flag with the oscillator and divider behavioural, fitted at the corner.
     - loop bench (prints CPU seconds a cycle and the device count) and settle bench (prints which blocks were transistors).
   * - 10
     - A sign check started exactly in lock is ambiguous, because the detector's trip point can sit further from zero than the limit cycle.
     - blocks verification
     - The transistor loop starts frequency-locked with a +20 ps and a -20 ps phase step, so the error keeps its sign for the whole run.
     - loop bench. A planted sign swap in the controller (tests/faults/controller_sign_swap.patch) is aimed at the logic bench's row logic_icarus, the cheapest run that sees it.

Cases of the second reading
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The detector had no reset, so a divider restart with no divided edge at reference edge k leaves it a whole reference period out, and BAND or ALIGN decides on a wrong sign.
     - breaks start-up and relock
     - The detector has an rst_n input driven by div_rst_n, which holds both tri-state flops cleared. It is released just after edge k, before any divided edge.
     - pfd bench, row detector_signs (restarts with the first divided edge 5 and 150 ps late and early). The model takes no compare on the release edge and starts from the measured restart delay.
   * - R2
     - A frequency drift of 0.3% during hold stalls an ACQUIRE gear, because the kick never reverses the sign, and nothing times out.
     - breaks relock
     - The accumulator is reloaded after each gear. A gear that sees fewer than four reversals in 128 cycles restarts the gears, a second timeout reruns start-up from BAND, and a failure of that run raises start_err. A run of equal signs also moves the gear's centre, which follows a drift.
     - tests/test_logic.py; logic bench, hold and relock; model bench, relock with drift during the hold.
   * - R3
     - With every fine unit on during BAND, a band 0.1% fast at its slowest point is kept when the restart lands late, and FINE can only go faster.
     - breaks start-up in a few starts in a hundred
     - To be decided with the band search: search with part of the fine bank off so the target has margin at both ends, and sweep the restart phase in the model start-up bench.
     - BAND searches at fine 768, so the target has margin at both rails, and a FINE rail steps the band once. Model bench, row startup_to_lock over 32 restart phases.
   * - R4
     - A band step in TRACK is compensated one unit a cycle or with an offset good to 1/(32 N), which slips phase and drops lock.
     - breaks lock under drift
     - To be decided with the re-band logic: switch the coarse unit and its compensating fine code on one edge, measure the step in the neighbouring band, and use a large gear briefly after the step.
     - The coarse unit and its accumulator offset change on one edge, followed by the 32 LSB gear with slips. tests/test_logic.py over band steps of 400 to 800 LSB; logic bench, re-band cases.
   * - R5
     - With a 0.4 ps kick and two cycles of latency the linearised bang-bang gain gives about 15 MHz, not 3 MHz, and no row checks it.
     - misses the loop bandwidth
     - The model will report the effective bandwidth, and the proportional unit will be resized if it confirms the case.
     - Confirmed by the review of the first loop (finding 13). Model bench, row loop_bandwidth.
   * - R6
     - With no reference at reset release, the sequencer never leaves RESET, the oscillator never starts, and ref_lost stays low.
     - hides a missing reference
     - ref_lost resets to 1 and clears only after the monitor has seen good reference edges.
     - logic bench, reset-value case and the reference stopped in BAND, FINE, ALIGN, ACQUIRE, TRACK and bypass.

Findings of the review of the first loop
----------------------------------------

The first closed loop was reviewed after it landed, by reading its netlists, benches and plots, by rerunning its CI, by an 80 ns oscillator run and by per-cycle sign-loop models. Findings 19 to 23 came from a further reading of the changed loop dynamics, finding 24 is the first loop's pending duty figure, and finding 25 came from the CI run.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 11
     - From +20 ps the tt transistor run ended at +28.1 ps and from -20 ps the ss_hot run at -27.4 ps, so the oscillator sat 4 to 6 LSB off its start codes.
     - the transistor runs do not show a loop that holds lock
     - The start codes, fraction included, are taken in the whole-loop deck from settled voltages.
     - loop bench, row loop_start_in_lock (drift_ps): 0.018, 0.043 and 0.015 ps a cycle at tt, ss_hot and ff_cold (signoff run), after the start guess was refined on the oscillator and the closed deck given a 100 MΩ node shunt at ff_cold.
   * - 12
     - After a code change an off coarse unit's bottom plate decayed on a 2 MΩ bleeder for tens of nanoseconds and moved the period by 0.02%.
     - BAND and re-band see a drifting oscillator
     - Each bank unit is one subcircuit, and an off coarse unit's bottom plate is tied to a rail through its own switch.
     - dco bench on settled periods, and the band-step settling run of 80 ns at tt and ss_hot.
   * - 13
     - A whole-LSB kick against the loop's own limit cycle gives an effective bandwidth of 20 to 30 MHz.
     - misses the bandwidth
     - Noise-shaped tracking: the fine bank carries the accumulator's integer part and the proportional bank its fraction plus a kick of KP sixteenths of an LSB, through a first-order shaper.
     - model bench, row loop_bandwidth; tests/test_logic.py for the shaper's range and running sum.
   * - 14
     - The lock flag rose 120 to 200 cycles after the phase had settled.
     - leaves no room for relock
     - ACQUIRE ends each gear on the mean applied code over one whole limit cycle, and TRACK is entered through a shaped gear.
     - model bench, row relock_from_hold; logic bench, hold and relock case.
   * - 15
     - On a fresh clone the main job needed four commands and failed for want of matplotlib.
     - the IP cannot be tried in two commands
     - make main and make test each build the virtual environment and the logic that they use.
     - .ci/run, which calls make test alone on a fresh clone.
   * - 16
     - The committed lock-transient plot showed the flag at cycle 290 against cycle 195 in the table.
     - a figure whose run cannot be named
     - Every plot is written by the bench run whose figures it shows and names that run in its title.
     - make main copies the plots from the runs it has just made.
   * - 17
     - The fastest band reaches 13 GHz at ff_cold, and the divider and prescaler were checked to 11 GHz.
     - a wrong band decision at the fast corner
     - The divider bench measures the top of the fastest band at the corner and checks both counters up to it.
     - divider bench, rows divider_counts and prescaler_counts.
   * - 18
     - With no reference from power-up the multiplexer stayed in its reference leg.
     - no core clock without a reference
     - The cell takes the oscillator leg without a reference edge, and the logic resets sel_ref to 0 and force_dco to 1.
     - clkmux bench, case with no reference at power-up.
   * - 19
     - Under a small kick the sum of the last 64 signs passes 48 hundreds of times in 1 ms.
     - breaks lock_flag_held
     - Lock asserts on the last 32 signs within 16 and drops on a run of 120 equal signs. The kick is four times larger from the 49th equal sign of a run.
     - model bench, row lock_flag_held: no drop in 1 ms at any corner, longest run 67 to 75 at N = 16, 24 and 28 with the reset gains KP 3 and KI 4 (signoff run); tests/test_logic.py, a run of 120 drops the flag.
   * - 20
     - With a small kick the lock flag takes a median of 96 cycles to assert and relock passes 1 µs in half the runs.
     - breaks relock_from_hold
     - TRACK is entered through a shaped gear for 32 cycles, built as KP 12 and KI 2 because KP 8 and KI 3 wound the accumulator up ("Design failures").
     - model bench, row relock_from_hold: 0.92, 0.90 and 0.83 µs at tt, ss_hot and ff_cold, worst of N (signoff run).
   * - 21
     - KP of 1 with KI of 2 diverges to hundreds of picoseconds.
     - a legal write loses lock
     - KP below 3 acts as 3, and KI is raised until the kick is at least eight accumulator steps.
     - logic bench, sweep of every KP and KI pair.
   * - 22
     - With an integer start code the shaped code stays unchanged in 9 of 12 cycles although every sign agrees.
     - a correct controller would fail loop_lock
     - The loop bench judges the decided value and the running sum of the applied code, and the start codes carry their fraction.
     - loop bench, rows loop_lock and loop_start_in_lock: 0 wrong cycles at tt, ss_hot and ff_cold (signoff run). The model comparison on the same runs is within 2.0, 5.0 and 8.4% (row model_agreement).
   * - 23
     - A re-band offset 0.5 LSB wrong gives runs of up to 139 equal signs.
     - every re-band drops the flag
     - A re-band passes through the gears from 32 LSB and the shaped gear with the flag held, and the settled accumulator difference is kept as the next band step.
     - tests/test_logic.py, re-band over band steps of 400 to 800 LSB with the flag held; logic bench, re-band cases after lock; model bench, temperature ramp with no lock drop through every band step at the three corners (signoff run).
   * - 24
     - The duty after the buffer was 44.2% at ss_hot and 7 GHz before mismatch.
     - breaks duty_low
     - A self-biased tap that servoes its duty to its own trip point (finding 29). No duty corrector was needed.
     - duty bench, rows duty_low and duty_high, 20 seeds at 4.0 and 7.0 GHz: 48.9 to 52.2% at tt, 47.6 to 51.9% at ss_hot and 49.8 to 52.8% at ff_cold in the CI run of 6df25c3.
   * - 25
     - CI printed that the divider, pfd and clkmux benches were not run, while the README gave their figures as CI's.
     - figures whose run is not the one named
     - Rows divider_counts, prescaler_counts and detector_signs put the divider and detector benches into every run.
     - The CI run itself.

Findings of the review of the logic and the model
-------------------------------------------------

The logic, the model and the repaired transistor loop were reviewed after they landed, by reading their netlists, benches, model and RTL, by rerunning CI on fresh clones, by short runs at tt and ss_hot, and by a self-checking bench of the logic with its own plant. "Open" names the part of the design that will carry the fix and its row in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 26
     - In a clone whose path holds a capital letter, ngspice lowercased the d_cosim path, printed "Unable to open input file" and ran the loop with no logic.
     - CI red, and a co-simulated run could judge a loop with no controller
     - The compiled logic is named by its path relative to the run folder, a relative path with a capital letter is refused, and every run fails when ngspice reports the logic file unopened or a port-count mismatch.
     - tests/test_cosim.py: the smoke deck in a folder named Cosim-Capitals-*, the refusal of a relative path with capitals, and the log rule on two logs in tests/cases that hold each message.
   * - 27
     - A proportional unit built twice too large was fitted in the whole deck and handed to the model, so model_agreement could not fail on a gain or latency error, and the ±20 ps runs never reversed the sign.
     - model_agreement cannot fail
     - The model takes the LSB and the proportional unit from oscillator-alone runs and the detector's trip from a deck that drives the detector through the loop's own reference buffer, multiplexer and divider, never from the closed loop; the trip and the hysteresis are resolved to a few hundredths of a ps, because the model's limit cycle moves by about four compares for 0.1 ps of hysteresis. A third closed run starts 1 ps above the trip at KP 15 and KI 7 and ends two compares after its own fourth sign reversal, on a stop output of the co-simulation wrapper, so its length never comes from the model it is compared with. All three runs are compared cycle by cycle, and a first correction on another compare than the model's counts as 100%.
     - loop bench, rows model_agreement and loop_lock: in the CI run named in the datasheet every first correction fell on the predicted compare and loop_lock had no wrong cycle; the near-trip run reversed four times at every corner and the model agreed within 14.5% at ss_hot but missed at tt (27.5%) and ff_cold (29.7%), because it reaches the trip sooner and turns faster than the transistors (pending, "Hysteresis read in whole sweep steps" in doc/failures.rst). tests/test_loop.py: a model with one more cycle of latency and one with twice the unit fail the comparison, the trip rounds resolve a hysteretic detector with scattered errors, and the loop deck ends on the stop output only when asked; tests/test_cosim.py: the stop output rises on the edge that the kick's fourth turn sets; tests/test_spice.py: a run ended by its stop condition passes and an interruption without one fails.
   * - 28
     - The loop bench spent about 70% of its CPU on fitting, 64 to 72 minutes a corner, and CI took 104 of its 120 minutes.
     - the rest of the specification cannot enter CI
     - The held units of the oscillator are folded, with a check of the folded deck's period against the written-out deck at every corner. One short open run at the oscillator's code replaces the fitting runs. The near-trip run ends on its own fourth reversal and starts while the detector's last rounds run, beside the step runs at a lower priority, the dco bench reads each band end over one period, and the unit tests run beside the sign-off run. The benches print their CPU seconds, and every ngspice log its own.
     - each bench prints cpu_s and wall_min. The CI run named in the datasheet took 56.8 minutes and 436 CPU-minutes (spec stage 50.1 minutes, fault stage 5.8), with loop 32.0 to 32.6 minutes a corner and 4143 to 4607 CPU seconds, dco 16.8 to 17.9 and 939 to 1002, divider 15.2 to 27.4 and 853 to 1410, model 11.9 to 13.1 and 753 to 907, settle 7.1 to 11.0 and 334 to 343, pfd 4.9 to 6.3 and 282 to 361, logic 2.6 and 117. Every transistor run is held at its maximum step, so its CPU follows the simulated time; the rounds of cuts are in "CI past an hour, and the divider past its time-out" in doc/failures.rst.
   * - 29
     - The tap inverters switch at a fixed trip point and set the duty at 44% at ss_hot and 7 GHz.
     - breaks duty_low
     - Each tap couples its ring node through 6 fF into a NAND whose output feeds its input back through 100 kΩ, so its duty follows its own trip point whatever the ring's swing. The NAND's other input clamps the tap high while the bias is off.
     - duty bench, rows duty_low and duty_high; dco bench, duty at 4 and 7 GHz with no mismatch; tests/test_duty.py.
   * - 30
     - The 800 pF bias filter cannot be built and settles 0.25 ms after enable.
     - unbuildable, and start-up is met only by a long reset
     - A PMOS capacitor of 700,000 fins (35 to 49 pF) from vstarve to vdd behind 6 kΩ, a switch across the resistor driven by bias_bypass, bias_en equal to rst_n (finding 46), and a header that drops under 2% (finding 47).
     - bias bench, row bias_settle: 237, 71 and 199 ns at tt, ss_hot and ff_cold in the CI run of 6df25c3, and the header off 8 to 28 ns after enable falls; model bench, startup_to_lock counted from rst_n rising through the 96-cycle BIAS state (2.73 to 3.12 µs).
   * - 31
     - The divider and multiplexer benches are clocked through symmetric inverters, not through the oscillator's tap.
     - block figures that need not hold in place
     - Both benches drive a copy of the oscillator's tap with the ring node's swing and edge shape, read from a folded oscillator run at the corner (moisa/ringclock.py), and the divider bench counts up to 1.05 times the top band measured there. The detector characterisation is clocked through the tap as well.
     - divider bench, rows divider_counts and prescaler_counts; clkmux bench (no row); tests/test_ringclock.py.
   * - 32
     - The detector's trip points lie on a sweep grid of 0.25 to 0.5 ps, and the jitter and peaking move with the hysteresis.
     - the headline jitter rests on a quantised input
     - The model bench brackets each trip in three rounds of five time errors to 40 to 45 fs and prints both trips, the offset and the hysteresis, with the jitter, peaking and bandwidth at no hysteresis beside the measured case. The loop bench resolves the trip behind the loop's own drivers to 0.11 ps for its comparison.
     - model bench, rows integrated_jitter and loop_bandwidth: hysteresis 0.51, 0.73 and 0.51 ps at the three corners, jitter 0.72 ps at tt and 0.62 ps at no hysteresis (`signoff sim` runs of this revision); tests/test_blocks.py checks the trip search against a known answer.
   * - 33
     - Relock is judged after a typed 0.5 °C of drift; 2 °C gives 3.04 µs at N = 16.
     - relock_from_hold holds only for short, cool holds
     - The model bench measures the coefficient at the corner (-568, -274 and -725 ppm/°C) and judges relock after a 100 µs hold with 2 °C of warming, cooling or none at every N. A resume starts in a new 64 LSB gear.
     - model bench, row relock_from_hold: 0.81, 0.84 and 0.84 µs worst over 312 cases a corner (3.14 µs at ff_cold with the earlier gears).
   * - 34
     - The ring's noise sum leaves out every device inside the bank units, the ties, the code buffers and the taps.
     - optimistic jitter
     - The noise walk counts every transistor and resistor of the oscillator and bias hierarchy (87 devices) and prints L(1 MHz) with flicker and the figure of merit.
     - model bench, row integrated_jitter: -95.7 dBc/Hz with flicker and 163.8 dB at tt, 0.3 dB above the sum that left the units out; the coarse units' ties give 4.7 to 9.2% of the white part.
   * - 35
     - The detector's and divider's 0.1 ps and the drift coefficient are typed values, called estimates from device noise.
     - assumptions shown as simulated figures
     - The temperature coefficient is measured at the corner. Every typed value is kept in one table of the model with its basis, the bench prints each, and the datasheet lists them. The detector's and divider's own noise stays typed.
     - model bench output (typed_* lines); datasheet, typed values of the model. Open: part detector-noise in signoff/pending.
   * - 36
     - A single missing reference edge leaves the detector a period out, and lock returns 3 µs later through the gear timeouts and BAND.
     - a single missing pulse costs microseconds of lock
     - A loss of lock in TRACK passes through ALIGN with the kept codes, which restarts the divider and clears the detector, and resumes in ACQUIRE.
     - logic bench cases missing_edge_n16, _n24 and _n28, a missing edge at both phases of the next divided edge: lock back 0.92, 0.88 and 0.90 µs after the missing edge; tests/test_logic.py scenario drop_realign against Icarus.
   * - 37
     - STATUS and the lock flag read stale while the reference is missing.
     - the lock flag stays high with no reference
     - The lock pin is the lock register gated by ref_lost, and STATUS reads lock and ref_lost from the pins.
     - logic bench: the reference stopped in each of the ten states, STATUS read and lock checked low at every mon_clk edge of each outage.
   * - 38
     - A hold that starts during a re-band reruns start-up from BAND and relocks in about 2 µs.
     - relock_from_hold missed after a hold that began with the flag high
     - A hold during a re-band keeps the stepped band and accumulator and resumes through ALIGN and the 32 LSB gear with the re-band flag.
     - logic bench cases hold_during_reband (relock 0.62 µs) and reference_stop_reband; tests/test_logic.py scenario reband_hold against Icarus.
   * - 39
     - Beyond its tracking rate the loop parks in HOLD with start_err until RESTART.
     - the parked state is permanent
     - A HOLD parked by the gears reruns start-up from BAND after 1024 steady reference edges, with start_err set until TRACK. The model runs the ramp at 20, 50, 100 and 200 °C/ms and states the largest rate tracked.
     - logic bench case parked_rerun (relocked 1.92 µs after the rerun started); tests/test_logic.py scenario park_rerun; model bench: 100 °C/ms tracked at every corner (2 and 75 drops at 200 °C/ms at tt and ff_cold).
   * - 40
     - The circuit fault aimed at a model row ran only as a make target.
     - the fault is not part of CI
     - The fault is a [[fault]] entry aimed at row loop_bandwidth, now that the model bench takes about 5 minutes a corner.
     - the fault stage of the signoff run: in the CI run of this revision both faults were caught (2 of 2). A `signoff sim ... model --corner tt` run of a patched copy of this revision gave the bandwidth at the 15 MHz top tone, against 3.76 MHz.

Findings of the review of the loop bench and the recoveries
-----------------------------------------------------------

The loop bench, the recoveries and the model's inputs were reviewed after they landed, by reading the netlists, RTL, benches and model, by rerunning CI on a fresh clone, by rerunning the model on a CI run's block values with denser sweeps and by rerunning the tt near-trip deck with a finer step around each compare.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 41
     - Start-up at ff_cold, N = 18, release phases 103 to 109 of 256, locks in 4.64 to 4.68 µs, between the 32 phases that the model bench sampled.
     - a binding row fails in about 2% of releases
     - A repeated gear time-out, or any time-out of the 2 LSB gear, moves the centre to the mean of every code applied in the gear and goes on to the next gear instead of rerunning BAND, and the 32 LSB gear slips by one gear step outside a re-band. The model bench sweeps 256 phases and 3 seeds at every N.
     - model bench, row startup_to_lock on the dense sweep, met at every corner in the CI run of this revision (2.676, 2.416 and 2.676 µs at tt, ss_hot and ff_cold); the named case locks in 2.30 µs (tests/test_named_cases.py, and logic bench case startup_finding_41 under Icarus and Verilator). doc/failures.rst gives both attempts.
   * - 42
     - Relock at ss_hot, N = 16, +2 °C, release phase 6 of 64, takes 1.18 µs, because the 2 LSB gear times out and restarts the gears at 32 LSB.
     - about one relock in 20 misses its row
     - A time-out of the 2 LSB gear, after 48 cycles, enters the shaped TRACK gear with the centre at the mean applied code. The model bench sweeps 128 phases, drifts of 0 to ±2 °C and 3 seeds at every N.
     - model bench, row relock_from_hold on the dense sweep, met at every corner in the CI run of this revision (0.816, 0.72 and 0.824 µs); the named case relocks in 0.50 to 0.54 µs (tests/test_named_cases.py, and logic bench case relock_finding_42).
   * - 43
     - The model's detector hysteresis (0.51 ps at tt) comes from a deck with identical inverter drivers; behind the loop's own drivers it is 0.07 ps.
     - headline jitter and peaking rest on a context the detector never sees
     - One characterisation of the detector in the loop's own context, used by the model and the loop bench.
     - The characterisation is one block measurement that benches model and loop both run, in the loop's context on the forced 0.5 ps step. In the CI run of this revision both printed the same trip and hysteresis at each corner (2.43 and 0.079 ps at tt, 4.05 and 0.111 at ss_hot, 1.50 and 0.138 at ff_cold).
   * - 44
     - The temperature coefficient and the divider's restart delay are taken at the 6 GHz setting only (-567 against -617 ppm/°C at N = 16, tt), and REF_LOST_CLEAR is typed without being listed.
     - relock and start-up margins rest on values not measured where they are worst
     - Measure both at the settings of N = 16, 24 and 28 and list every value that stays typed.
     - model bench: it prints the coefficient and the restart delay at N = 16, 24 and 28 (-619, -568 and -553 ppm/°C at tt) and the model takes both at its N; REF_LOST_CLEAR and the walk's carrier stand in the typed table that the bench prints with their basis (datasheet, Typed values of the model); tests/test_model.py checks the interpolation.
   * - 45
     - The model's equations are spread through a 1,180-line module with the TRACK rules written four times, and the ring equations of the noise module are never called.
     - a repair must be made in places that can drift apart
     - The loop's equations once each in the model, the rules only from the logic's port, scenarios and measurements beside the bench, one block measurement a file.
     - Read in full: the model holds the plant's period and edge, the detector's sign with hysteresis, the restart, the latency and the noise sources once; the gear and TRACK rules come only from the port, whose fast form of settled TRACK tests/test_tracking.py checks against it cycle by cycle; the scenarios and measurements sit beside the model bench; the unused ring equations left moisa/noise.py; the ring, detector, restart and band measurements are one file each. The model bench at tt printed every figure as before the change on the same block values.
   * - 46
     - A bias enable from the sequencer stops the ring, the core clock and mon_clk when reset is released without a reference.
     - loss-of-reference detection breaks at power-up
     - bias_en is rst_n itself, the BIAS state drives only bias_bypass, and every tap is held high while the bias is off.
     - logic bench case reset_without_reference under Icarus and Verilator: with the reference stopped from reset, mon_clk runs after rst_n rises, ref_lost and force_dco stay high, sel_ref stays low, and once the reference comes start-up locks and MODE 2 sets sel_ref; tests/test_logic.py compares bias_bypass between the RTL and the port.
   * - 47
     - A buildable 50 pF bias filter behind 30 kOhm leaks about 10 mV, settles in microseconds after its bypass opens and lifts the bias noise about 10 dB above the ring's own.
     - the bias row and the jitter estimate fail once the filter is buildable
     - Gate leakage of 0.27 to 0.64 pA a fin and the ring's sensitivity to vstarve (0.29 to 0.66%/mV with the old header) were measured first. The header now drops under 2%, which cuts the sensitivity to about 0.03%/mV, and the resistor is 6 kΩ, so the step of 1 to 3 mV left by the opening bypass lies within one or two windows of 0.02% of the period. The model takes the bias's noise through the filter's measured shape as a source of its own.
     - bias bench, row bias_settle; model bench, the bias at 10.3% of the ring's phase noise at 1 MHz and 0.10 ps of the 0.71 ps jitter at tt (CI run of 6df25c3). The lightly starved ring's temperature coefficient is about twice the starved ring's, and relock at ss_hot misses at 1.264 µs with a 128 LSB resume gear (pending, doc/failures.rst).
   * - 48
     - force_dco can pass a 20 to 40 ps high phase when the reference returns while its leg closes.
     - a glitch on the core clock
     - The reference leg and its synchroniser run on the reference delayed through four inverters (about 100 ps at ss_hot against a 43 ps close chain), and the oscillator's synchroniser resolves within one high phase at 1.05 times the top band.
     - `make clkmux-sweep` at ss_hot on the earlier cell and this one (datasheet); clkmux bench, case at 1.05 times the top band. Row no_glitch on the loop stays open with the glitch bench (signoff/pending).
   * - 49
     - One missing reference edge drops lock in 8 of 18 gaps, for at most 0.92 µs.
     - the lock flag falls for a single missing pulse, within the relock budget
     - A check clocked by the divided clock that restarts the divider when two divided edges come with no reference edge between. This is beyond the specification and is not built.
     - logic bench cases missing_edge_n16, _n24 and _n28 show the drop and the relock time.
   * - 50
     - The loop decks read a divided edge's crossing on a 2 ps grid locked to the reference, at 0.81 (tt) to 1.14 (ff_cold) of its true shift.
     - model_agreement misses because of the time grid, not the design
     - Force a step of 0.5 ps or less over each compare in every edge-reading deck, recalibrate the start code there, and record a halving run.
     - The loop, settle and detector benches force 0.5 ps or less over every compare and check it; the start code is calibrated in the windowed offset run; the halving record at tt is in the datasheet (Time step). Row model_agreement on the windowed decks still misses (100% at tt and ss_hot on a first correction, 24.9% at ff_cold) and stays in signoff/pending.

Findings of the review of the start-up sweeps, the taps, the bias and the multiplexer
-------------------------------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 51
     - Every loop deck released its loop 5 ns after power-up on a vstarve that the ring's start had lifted by 0.25 mV and that settled with 242 ns, so the phase drifted -0.00106 ps a cycle for each ns at tt, and the start drift came from another code in another folding.
     - the transistor runs that judge model_agreement measured a transient of the deck
     - Every deck starts vstarve at its own operating point less the ring's measured lift, and the start drift is measured at the closed runs' own start code in their own folded oscillator.
     - `make loop-drift` at tt: -0.000917 ps a cycle per ns unsettled, +0.000019 settled (datasheet, Loop runs); loop bench, rows model_agreement and loop_start_in_lock.
   * - 52
     - The tt comparison hinged on 12 fs of trip placement, below the characterisation's 30 fs step and 11.5 fs scatter.
     - the row was decided below the resolution of the model's input
     - The detector's trips come from a probe run that bisects each trip to 5 fs on conditioned pairs; the loop bench prints the resolution and the near-trip run's closest approach, and counts the row as missed when the resolution is not the finer.
     - loop and model benches, detector_resolution_ps (3 to 5 fs); loop bench, reversing_closest_to_trip_ps and trip_resolved. The conditioned trips show a hysteresis of 0.40 to 0.51 ps where the sweeps gave 0.10 to 0.13 ps, because the trip moves with the compare before it (doc/failures.rst); model_agreement stays pending.
   * - 53
     - The whole `.ci/run` took 27,765 CPU seconds, about 4 hours on the 2 cores of the project's machines.
     - nothing lands on a 2-core machine
     - The detector is found by a probe run in about half the CPU, the dense sweeps run as NumPy lanes, the proportional-unit fault is aimed at the short bench kick, method checks and whole sweeps run as recorded make targets, and every bench keeps its rows, corners and seeds.
     - The CPU table of the CI run in the datasheet (Sign-off cost); `/usr/bin/time -v .ci/run` on a fresh clone.
   * - 54
     - The 128 LSB resume gear hands over 16 to 27 LSB from the code, so relock misses at every corner on a finer drift grid.
     - a binding row misses at every corner
     - Not mended here: the relock sweep now takes 41 drifts in 0.1 °C steps over 128 phases and 3 seeds at every N, and prints its worst cases. The resume rule is the next change of the logic.
     - model bench, row relock_from_hold (pending at every corner with the worst cases of the CI run); tests/test_lanes.py checks the lane form against the scalar port.
   * - 55
     - The doubled temperature coefficient drops lock in the 20 °C/ms ramp at ff_cold, while the datasheet said the boosted kick keeps the flag at every corner.
     - the lock flag falls during an ordinary warm-up
     - The datasheet states the ramp figures as measured. The tracking rules are not changed here.
     - model bench, ramp_lock_drops and ramp_max_c_per_ms at every corner (datasheet, model table).
   * - 56
     - The lightly starved ring follows its supply (d ln f / d ln vdd = 1.38), about 63 ps of peak time error for 10 mV at 50 MHz against the stretch row's 30 ps.
     - the stretch row cannot be met by this oscillator
     - None in the blocks of the specification; a regulated or supply-compensated ring supply would be needed.
     - supply bench, row supply_jitter (not built, signoff/pending).
   * - 57
     - The committed plots came from earlier designs, and comments gave the header's turn-off as 1 µs, the top band as 10.7 GHz and the ring's source as 600 fins.
     - a reader is shown a design that no longer exists
     - Every plot is drawn by the CI run of this revision and named beside it; the comments give 8 to 28 ns, 10.4 GHz and 344 and 632 fins; the datasheet gives the bias's share of the ring's whole noise, with flicker, as the bench prints it.
     - Reading; the plots in doc/plots against the CI run's.
   * - 58
     - README and datasheet showed relock met at tt and ff_cold, model agreement at ss_hot; the CI run of dbaad2a misses them.
     - misses read as met
     - Both give that run's figures; rows 20, 22, 33, 42 and 47 predate it.
     - signoff/pending.
