Moisa datasheet
===============

Moisa is a bang-bang digital PLL that multiplies a 250 MHz reference by an integer N of 16 to 28 and delivers a 4.0 to 7.0 GHz core clock. It is a pre-layout design on the ASAP7 predictive models at 0.7 V, for -20 to 110 °C. Every figure below names the run that made it and whether it comes from the schematic (transistor level, every local net loaded with 0.15 fF), from a run with behavioural blocks, or from the phase-domain model. Nothing here is extracted from a layout, because no analog layout is drawn on ASAP7.

Operation
---------

The synchronous phase-frequency detector compares the reference with the divided clock. Its tri-state core of two TSPC flip-flops is reset through a NOR gate with a delay in the reset path, a sign flip-flop clocked by the divided side records which edge came first, and an output flip-flop on the falling reference edge holds the sign as up (the divided clock was late) or dn. The logic registers the sign on the next rising reference edge, so a code change reaches the oscillator two reference cycles after the compare that caused it.

The oscillator is a three-stage inverter ring behind a PMOS header whose gate is held by the bias block. The header is wide, so it drops under 2% of the supply and the ring's period moves by only about 0.03% for a millivolt on its gate. Its capacitor banks are unit-weighted and thermometer coded. The 63 coarse units are PMOS capacitors whose plate is switched to vdd when on and tied to vss through a one-fin NMOS when off, so a band step settles within about 2 ns. The fine bank has 31 LSB units and 31 MSB units of 32 LSB each (codes 0 to 1023), and the six proportional units are LSB-sized. Fine and proportional units are NMOS capacitors driven from their code lines. A code line that is high adds capacitance and lowers the frequency.

Three taps drive the divider, the clock multiplexer and the prescaler, so the ring sees the same load in every mode. Each tap couples its ring node through 6 fF into a NAND gate whose output feeds its own input back through 100 kΩ. The feedback holds the input's mean at the output's mean, which servoes the tap's duty to the gate's trip point whatever the ring's swing, and a replica-biased input was rejected because the ring's waveform is not symmetric about its mean (52 to 54% at ff_cold). The NAND's second input is bias_en, so every tap is held high while the bias is off.

The bias block mirrors a 390 µA reference branch onto the header gate through a 6 kΩ resistor and a filter capacitor of 700,000 PMOS fins from vstarve to vdd (35 to 49 pF over the corners, 1021 µm²), so supply ripple moves the header's gate with its source. bias_en follows rst_n, so the ring, the core clock and mon_clk run whether or not a reference is present. While bias_bypass is high a switch shorts the filter resistor, and the capacitor charges through the diode within about 70 ns. When the bypass opens, the capacitor's gate leakage (0.19 to 0.45 µA) leaves a step of about 1 to 3 mV across the resistor, which settles with the filter's time constant of about 240 ns (a pole near 650 kHz). With the light header that step lies within one or two windows of 0.02% of the period, so the bias settles within a few hundred nanoseconds. With enable low the header turns off within about 15 ns.

The divider is a chain of four TSPC 2/3 cells with N = 16 + 8 p3 + 4 p2 + 2 p1 + p0. While div_rst_n is low the divider output is held high and the detector is held cleared. The release is taken on a rising input edge, and the first divided edge comes N input periods later, within -0.4 to +0.8 periods. The prescaler is a free-running divide-by-32 that nothing resets, and it clocks the loss-of-reference monitor.

The clock multiplexer switches between the oscillator and the reference with a synchroniser in each clock's domain. A low sel_ref or a high force_dco closes the reference leg while the reference is low, or once it has been high for longer than a timer of about 2 ns, and that decision is latched inside the cell, so the oscillator leg is taken at power-up without any reference edge. The reference leg and its synchroniser run on the reference delayed through four inverters (about 100 ps at ss_hot, 70 ps at tt and 50 ps at ff_cold), longer than the close chain (43, 30 and 22 ps), while the close latch and its timer see the reference itself. A reference edge that returns while the leg closes therefore arrives after the leg has shut. The oscillator's synchroniser resolves within one high phase at 1.05 times the top band. The output buffer drives the 30 fF core clock load.

Logic
-----

The logic is clocked by the reference, except for the loss-of-reference monitor, which runs on mon_clk. Every flip-flop is reset asynchronously and released on the reference. bias_en is rst_n itself, so the bias and the oscillator start at the release of rst_n even while the reference is missing, and mon_clk then runs and ref_lost stays high.

Start-up runs RESET, BIAS, BAND, FINE, ALIGN, ACQUIRE and TRACK. The reset synchroniser releases the sequencer on the second reference edge after rst_n rises, and RESET passes to BIAS on the third. BIAS lasts 96 cycles. bias_bypass is high from reset until the 16th cycle of BIAS, and the remaining 80 cycles (320 ns) let the step that the opening bypass leaves settle before BAND measures the oscillator. Start-up times are counted from rst_n rising. BAND and FINE take each decision from the detector's sign at the 32nd compare of a window that starts with a divider restart, which resolves 1/(32 N) of frequency. BAND searches the coarse count with the fine code at 768 and keeps the fastest band whose point there lies at or below the target, so the target lands with margin from both rails of the fine range. FINE searches the five fine MSBs. If FINE rails, the band steps once and FINE repeats, and a second rail raises start_err. If no band reaches the target, start_err is raised and the loop parks in HOLD.

ACQUIRE pulls phase with proportional gears of 32, 8 and 2 LSB around a frozen accumulator. A gear ends after four sign reversals, and the accumulator is then loaded with the mean applied code over one whole limit cycle (between the second and the fourth reversal). A run of equal signs (8 in the 32 LSB gear once the phase has crossed zero, otherwise 32, 24 and 20 in the three gears) moves the gear's centre with the signs by one gear step, or by 64 LSB in the 32 LSB gear of a re-band, which can start hundreds of LSB out. FINE leaves the target within about 48 LSB of the centre, so a slip of one gear step cannot carry the 32 LSB gear across the target and back. A gear that sees no four reversals in 128 cycles has timed out, the 2 LSB gear already after 48. The first time-out of any other gear moves the centre one gear step toward the dominant sign and restarts the gears at 32 LSB. A later time-out, and any time-out of the 2 LSB gear, means that the phase wanders within the gear on a frequency error smaller than the gear, so the centre moves to the mean of every code applied in the gear, slips and landings included, and the next gear goes on, after the 2 LSB gear the shaped TRACK gear. A time-out of the 2 LSB gear leaves the lock flag of a re-band up. Start-up therefore never returns to BAND from ACQUIRE, and relock never restarts the gears from its last gear.

TRACK is entered through a shaped gear (KP 12, KI 2) for 32 cycles before the register gains take over. The accumulator has 10 integer and 10 fractional bits. The fine bank carries its integer part, and the proportional bank carries, around its rest of three units, the fraction plus a kick of KP sixteenths of an LSB through a first-order noise shaper at the reference rate. The kick and the accumulator step are scaled by N to their values at N = 24, so the kick in picoseconds stays nearly constant over the range. From the 49th equal sign of a run until the sign turns, the kick is four times larger, at most one LSB (or the kick itself where that is larger), which follows slow wander such as a fast temperature ramp without touching the small-signal loop; the accumulator step is not boosted, because a step that grows during a run winds the integrator up. Lock is asserted when the sum of the last 32 TRACK signs is within 16 in magnitude, and it is dropped on a run of 120 equal signs. The loop then passes through ALIGN with the kept codes, so the divider restarts and the detector is cleared, and resumes in ACQUIRE. A missing reference edge can leave the detector a whole reference period out, and this path unwinds it within the relock time.

An accumulator within 16 LSB of a rail in TRACK steps the band by one unit, offsets the accumulator by the band step, and passes through ACQUIRE from the 32 LSB gear and the shaped gear with the lock flag held. The settled accumulator difference across the step is kept as the next band step (512 LSB after reset). A re-band whose gears time out for the first time counts as failed, and the second failed re-band raises start_err and parks the loop.

The loss-of-reference monitor synchronises a 3-bit Gray count of reference edges into mon_clk. ref_lost rises on the second mon_clk edge in a row without a count, which is at most 5 mon_clk periods after the first missing reference edge, and clears after 8 reference edges with no such gap. ref_lost resets to 1. The lock pin is low while ref_lost is high, and STATUS reads ref_lost and lock from the pins, because the registers are clocked by the reference that may be missing. The state field of STATUS keeps the state the loop stopped in.

A hold, written or caused by ref_lost, freezes the codes. Leaving a hold that was entered in TRACK, during a re-band, or in the ALIGN or ACQUIRE of a resume passes through ALIGN and ACQUIRE with the kept band and accumulator, and leaving any other hold reruns start-up from BAND. A resume starts in a gear of 64 LSB before the 32, 8 and 2 LSB gears, because a 100 µs hold at 20 °C/ms moves the ring by 31 to 45 LSB at N = 16, which the 32 LSB gear cannot pull while it unwinds up to one oscillator period of phase. The first run of the 64 LSB gear never moves its centre, and a later run of 16 equal signs moves it by 128 LSB. A held re-band keeps its flag and resumes in the 32 LSB gear, because its band step can still be hundreds of LSB out.

A HOLD that the gears parked after two failed re-bands reruns start-up from BAND once 1024 reference edges (4.1 µs) have come with no loss of reference, longer than a whole start-up, so a reference that keeps dropping out leaves the loop parked on steady codes. A loss of reference restarts the count and a written hold pauses it. start_err stays set until the rerun's gears hand over to TRACK. A park from the band or fine search waits for RESTART.

In bypass sel_ref is high and the multiplexer passes the reference, the loop keeps running, and force_dco (equal to ref_lost) forces the core clock back to the oscillator.

Registers
---------

.. list-table::
   :header-rows: 1

   * - address
     - bits
     - name
     - reset
     - meaning
   * - 0
     - 4:0
     - N
     - 24
     - divide ratio, 16 to 28. Another value is refused, the old one is kept and start_err is raised. A valid write reruns start-up from BAND.
   * - 1
     - 3:0
     - KP
     - 3
     - tracking kick in sixteenths of an LSB at N = 24. 0 to 2 read back and act as 3.
   * - 1
     - 6:4
     - KI
     - 4
     - accumulator step of 2^-(KI+2) LSB a cycle at N = 24, raised to at least 4 for KP 3, 3 for KP 4 to 7 and 2 for KP 8 to 15.
   * - 2
     - 1:0
     - MODE
     - 0
     - 0 run, 1 hold, 2 bypass. 3 is refused and raises start_err.
   * - 2
     - 7
     - RESTART
     - 0
     - writing 1 reruns start-up from BAND and clears start_err. Reads 0.
   * - 3
     - 7:0
     - STATUS
     -
     - read only: state (2:0), lock (3), ref_lost (4), start_err (5), sel_ref (6).

The states are RESET 0, BIAS 1, BAND 2, FINE 3, ALIGN 4, ACQUIRE 5, TRACK 6 and HOLD 7.

Ports
-----

.. list-table::
   :header-rows: 1

   * - block
     - ports
   * - bias
     - vdd vss enable bypass vstarve
   * - dco
     - vdd vss enable vstarve coarse0..62 fine_lsb0..30 fine_msb0..30 prop0..5 osc_div osc_out osc_mon
   * - tspc23
     - vdd vss fin rst rst_n modin p fout modout
   * - divider
     - vdd vss clk rst_n p0 p1 p2 p3 div
   * - prescaler
     - vdd vss clk mon
   * - pfd
     - vdd vss ref div rst_n up dn
   * - clkmux
     - vdd vss clk_dco ref sel_ref force_dco out
   * - outbuf
     - vdd vss in out
   * - moisa_logic
     - ref_clk rst_n cfg_we cfg_addr[1:0] cfg_wdata[7:0] up dn mon_clk; cfg_rdata[7:0] coarse[62:0] fine_lsb[30:0] fine_msb[30:0] prop[5:0] p[3:0] div_rst_n bias_en bias_bypass sel_ref force_dco ref_lost lock start_err

The detector has an rst_n port driven by div_rst_n, so that a divider restart cannot leave the detector a reference period out. The oscillator's enable and the bias's enable are both driven by bias_en, and the bias's bypass by bias_bypass.

Results
-------

The three-corner tables below come from the whole ``signoff run signoff/moisa.toml`` that `.ci/run` made on a fresh clone of revision 6df25c3 (8 cores), with the three corners of the limits file (tt: 0.70 V, 25 °C; ss_hot: 0.665 V, 110 °C, passives +15%; ff_cold: 0.735 V, -20 °C, passives -15%), except where a table names another run. The benches have changed since (see Sign-off cost and the bench paragraphs, which name their own `signoff sim` runs and make targets), and the tables were not yet renewed from the whole CI run of dbaad2a. From that run: the loop had no lock error at any corner, a start drift of 0.0152, 0.0053 and 0.0162 ps a cycle, spurs of -62.3, -66.8 and -66.3 dBc and model agreement of 100% (missed on the first-correction rule, worst gap 2.04 LSB-cycles), 50.3% (missed) and 8.31% (met) at tt, ss_hot and ff_cold; the model bench gave start-up 2.744, 3.224 and 3.14 µs, relock 1.296, 1.268 and 1.30 µs (missed), bandwidth 3.55, 3.35 and 5.57 MHz, jitter 0.79 ps at tt, no lock drop in 1 ms, and one lock drop in the 20 °C/ms ramp at tt and ss_hot (largest ramp tracked 0, 0 and 50 °C/ms); the detector's probe run gave trip offsets of 1.853, 3.296 and 1.058 ps and hysteresis of 0.472, 0.533 and 0.401 ps, resolved to 3.2, 4.0 and 4.5 fs; the oscillator covered 2.53 to 10.44, 1.90 to 7.78 and 3.21 to 13.35 GHz with a smallest overlap of 38.8, 27.0 and 48.0%. That run ended SIGNOFF OPEN (see Sign-off cost). The oscillator figures are from bench dco, the bias from bench bias, the duty from bench duty, the counters from bench divider, the detector from bench pfd, the model figures from bench model, the loop figures from bench loop and the settling figures from bench settle. The CPU seconds and wall minutes were measured under CI's load.

.. list-table:: Oscillator, schematic, bench dco
   :header-rows: 1

   * - figure
     - tt
     - ss_hot
     - ff_cold
     - limit
   * - lowest frequency, band 63, fine 1023 (GHz)
     - 2.53
     - 1.90
     - 3.21
     - at most 4.0
   * - highest frequency, band 0, fine 0 (GHz)
     - 10.44
     - 7.78
     - 13.34
     - at least 7.0
   * - smallest overlap of adjacent bands (%)
     - 41.1
     - 28.5
     - 50.0
     - at least 15
   * - coarse step, largest and smallest (%)
     - 3.81, 1.24
     - 3.82, 1.23
     - 3.69, 1.16
     -
   * - fine LSB step at 6 GHz (fs a period)
     - 8.44
     - 8.93
     - 8.20
     -
   * - MSB against 32 LSB, fine 30 to 34
     - 0.997
     - 0.996
     - 0.991
     -
   * - oscillator and bias power at 7 GHz (mW)
     - 5.73
     - 3.61
     - 9.05
     -
   * - duty after the buffer at 4 and 7 GHz, no mismatch (%)
     - 51.1, 50.4
     - 50.5, 49.3
     - 52.1, 50.7
     - 46 to 54 over mismatch (duty bench, not built)
   * - CPU seconds and wall minutes
     - 519, 8.3
     - 727, 14.7
     - 483, 7.6
     -

Bench dco folds the bank units of every run as bench model does, each group of alike units whose code follows the same levels through the run into one instance with their summed units and wire loads. The divider's and the prescaler's taps drive one kit inverter each, as in the duty bench, which halves the cost of a run. Two method checks run at every corner in bench dco_checks (`make dco-checks`), outside CI: a written-out run at band 0 and fine code 0 must agree with the folded run within 5 fs a period (1.16, 2.75 and 0.31 fs at tt, ss_hot and ff_cold), and the counters put back on their taps move a period by 3.9, -1.4 and -22.7 fs, about a ninth of a single period's scatter at the worst. Each band end is the period of one cycle after the buffer, 0.25 ns after the code change, which came within 0.03 ps of the settled period in hand runs at tt on a 0.5 ps step, and the first setting of a run gets 1.7 ns for the start-up. At the 2 to 3 ps step single periods scatter by about 0.2 ps, which sets the resolution of the overlap (a few points: 50.3% at ff_cold over two periods, 47.1% over one), the coarse steps and the LSB step at 6 GHz (up to 8%); the LSB and the units that the model and the loop use come from their own runs at a 1 ps step.

After a band step the period settles to within 20 fs of its final value in 1.96 ns at tt and 2.89 ns at ss_hot, and it moves by 2.2 fs at tt and 0.7 fs at ss_hot between 5 and 30 ns after the step (bench dco_settle, schematic, run by hand at those two corners and not part of the signoff run).

The bias bench runs the bias with the header and a resistor that draws the ring's mean current at its measured supply, which stands in for the ring, from enable rising through 1 kΩ with a 20 ps edge. bias_bypass falls after 18 or 19 reference periods, the earliest and latest edge the logic gives, and the worse settle counts. The window is 0.02% of the period at 6 GHz over the sensitivity that the bench measures from ring runs with vstarve driven 5 mV either side of its level. The capacitor is 700,000 fins, 1021 µm² at 0.027 by 0.054 µm a fin.

.. list-table:: Bias, schematic, bench bias
   :header-rows: 1

   * - figure
     - tt
     - ss_hot
     - ff_cold
     - limit
   * - enable rising to vstarve within the window, worst of the two bypass edges (ns)
     - 237
     - 71
     - 199
     - at most 1000
   * - window, 0.02% of the period at 6 GHz (µV), and the oscillator's sensitivity (%/mV)
     - 669, 0.0299
     - 867, 0.0231
     - 593, 0.0337
     -
   * - step left by the opening bypass (mV), and bypass fall after enable (ns)
     - 1.19, 76
     - 0.35, 76
     - 0.89, 76
     -
   * - filter capacitor (pF) and its gate leakage (µA)
     - 40.4, 0.266
     - 34.7, 0.446
     - 48.7, 0.185
     - at most 50 pF
   * - vstarve (V) and header drop (% of vdd)
     - 0.250, 1.77
     - 0.237, 1.89
     - 0.274, 1.70
     -
   * - header off after enable falls (ns)
     - 13.6
     - 27.8
     - 8.3
     -
   * - bias power (µW)
     - 271
     - 196
     - 383
     -
   * - CPU seconds and wall minutes
     - 138, 2.7
     - 144, 2.8
     - 175, 4.0
     -

The duty bench runs the oscillator with its bias, the multiplexer in oscillator mode and the buffer into 30 fF, with one kit inverter on each of the divider's and prescaler's taps, at settings near 4.0 and 7.0 GHz found by two nominal runs. Every transistor of the oscillator, taps and bank units included, of the multiplexer and of the buffer gets its own delvtrand drawn from a 10 mV sigma by seed and instance path, and a folded group of k units gets the offset of their mean. The tap inputs start near their settled level from the nominal run at the same setting. The duty is read over four whole periods on a plain 1 ps step, from 1.4 ns (1.85 ns at ss_hot), and a read counts as settled only when its last two periods lie within 0.02 points of its first two; a read that drifts runs once more from its own end state, and a second drift fails the bench. `make duty-halving` ran the bench at tt and ss_hot on 1 ps and on 0.5 ps, and no sample moved by more than 0.0059 points at tt or 0.0024 points at ss_hot, against a tenth of the margin of 0.177 and 0.171 points. The spread over the seeds stays within about ±2 points of the nominal duty, so no duty corrector was added.

.. list-table:: Duty cycle after the buffer, schematic, bench duty, 20 seeds at each of two frequencies
   :header-rows: 1

   * - figure
     - tt
     - ss_hot
     - ff_cold
     - limit
   * - lowest duty over 20 seeds at 4.0 and 7.0 GHz (%), with its seed and frequency (GHz)
     - 48.88 (seed 17, 6.78)
     - 47.60 (seed 16, 7.09)
     - 49.80 (seed 17, 6.75)
     - at least 46
   * - highest duty (%), with its seed and frequency (GHz)
     - 52.22 (seed 3, 4.01)
     - 51.85 (seed 13, 3.95)
     - 52.79 (seed 3, 3.94)
     - at most 54
   * - duty with no mismatch at the 4 and 7 GHz settings (%)
     - 51.28, 50.43
     - 50.53, 49.44
     - 51.89, 51.20
     -
   * - standard deviation over the seeds at 4 and 7 GHz (points)
     - 0.59, 0.75
     - 0.71, 1.03
     - 0.54, 0.61
     -
   * - settings' frequencies with no mismatch (GHz)
     - 4.032, 6.987
     - 3.986, 7.039
     - 3.973, 6.940
     -
   * - CPU seconds and wall minutes
     - 458, 7.9
     - 478, 6.3
     - 516, 6.6
     -

``make clkmux-sweep`` stops the reference low or high in bypass, raises force_dco, and sweeps the returning reference edge from 100 ps before to 100 ps after force_dco in 5 ps steps at ss_hot, with the oscillator clock at 7 GHz through a copy of the tap. It runs the cell before the delayed reference leg and the cell as it is, and writes build/clkmux_sweep.txt. The table gives its run on the previous tap, whose own duty set the shortest phase of 43.4 to 43.6% at that corner (schematic, shortest high or low phase as a share of the shorter period). The sweep was not rerun with the self-biased tap.

.. list-table:: Returning reference around force_dco, ss_hot, make clkmux-sweep
   :header-rows: 1

   * - returning edge after force_dco (ps)
     - earlier cell, stopped low
     - earlier cell, stopped high
     - this cell, stopped low
     - this cell, stopped high
   * - -100 to -5
     - 43.6
     - 43.6
     - 43.4
     - 43.4
   * - 0, 5 and 10
     - 19.0, 12.9, 8.6
     - 43.6
     - 43.4
     - 43.4
   * - 15 to 100
     - 43.6
     - 43.6
     - 43.4
     - 43.4

.. list-table:: Divider, prescaler and detector, schematic, benches divider and pfd
   :header-rows: 1

   * - figure
     - tt
     - ss_hot
     - ff_cold
     - limit
   * - top of the fastest band measured in the bench (GHz)
     - 10.42
     - 7.75
     - 13.35
     -
   * - divided counts other than N, N = 16 to 28, 2.5 GHz to 1.05 times the top
     - 0
     - 0
     - 0
     - 0
   * - prescaler counts other than 32, same frequencies
     - 0
     - 0
     - 0
     - 0
   * - first divided edge after release, against N periods (periods)
     - -0.28 to +0.70
     - -0.26 to +0.66
     - -0.27 to +0.72
     -
   * - detector sign errors, sweep of ±500 ps and four restarts
     - 0
     - 0
     - 0
     - 0
   * - detector trip offset, between identical inverter drivers (ps)
     - -0.47
     - -0.15
     - -0.33
     -
   * - CPU seconds and wall minutes, divider and detector
     - 705, 14.3; 200, 3.4
     - 415, 6.9; 197, 3.5
     - 714, 16.2; 210, 4.9
     -

In CI the divider bench runs the cases where a slip shows first: the top of the sweep (1.05 times the fastest band) at every N from 16 to 28, where a slow cell miscounts first, and every case at 2.5 GHz, where a dynamic node holds longest, with the prescaler at the top and at 2.5 GHz. It counts one output period after the release count, because both counts start from the state that reset loads. Only a run that stalls at the coarse step is repeated at 1 ps. The whole sweep (2.5, 4 and 7 GHz, a middle point and the top, two output periods each) runs as `make divider-sweep CORNER=...`, and its recorded runs found no count error at any corner: 23 divider and 6 prescaler cases at tt (spread -0.282 to +0.700 periods), 20 and 5 at ss_hot (-0.262 to +0.660), 23 and 6 at ff_cold (-0.273 to +0.716, six runs repeated at 1 ps). The first-edge spread that CI prints comes from the top only. In CI the detector bench runs 19 points (every point within 3 ps of zero, ±50 and ±500 ps) once falling from +500 ps and once rising from -500 ps, and the four restarts, with a step of at most 40 ps outside the compare windows and breakpoints every 5 ps for 190 ps after each source edge. `make pfd-sweep` runs the whole 31-point sweep in its old order and the 5% frequency-offset decks, and at tt every printed line equalled that of the bench on a 4 ps step (trip -0.473 ps, fast 100% dn, slow 96.9% up, 0 sign errors). The trip that CI prints is the mean of the falling and rising passes' turns and differs from the whole sweep's because the detector keeps about 0.5 ps of hysteresis between these drivers.


.. list-table:: Model, fitted to the blocks measured in bench model at the corner
   :header-rows: 1

   * - figure
     - tt
     - ss_hot
     - ff_cold
     - limit
   * - start-up, reset release to lock, worst of N = 16 to 28, 256 phases and 3 seeds (µs)
     - 2.732 (N 18, phase 169, seed 1)
     - 2.784 (N 17, phase 14, seed 1)
     - 3.116 (N 18, phase 63, seed 1)
     - at most 4
   * - relock after a 100 µs hold with drifts of 0 to ±2 °C in 0.1 °C steps, worst of N = 16 to 28, 128 phases and 3 seeds, CI run of dbaad2a (µs)
     - 1.296, missed (N 22, phase 101, +0.9 °C, seed 2)
     - 1.268, missed (N 16, +1.2 °C)
     - 1.30, missed (N 27, -0.8 °C)
     - at most 1
   * - integrated jitter, 10 kHz to 100 MHz at 6 GHz, at the measured hysteresis and at none (ps rms)
     - 0.71, 0.70
     - 0.96, 0.95
     - 0.42, 0.41
     - at most 5 at tt (stretch 4)
   * - effective bandwidth at 6 GHz (MHz) and its peaking (dB), at the measured hysteresis
     - 3.62, 4.2
     - 3.38, 4.3
     - 5.71, 2.7
     - 1.5 to 6
   * - the same at no hysteresis
     - 3.60, 4.3
     - 3.37, 4.3
     - 5.57, 2.9
     -
   * - lock flag drops in 1 ms, and longest run of one sign, at N = 24
     - 0, 83
     - 0, 83
     - 0, 61
     - 0
   * - the same at N = 16 and N = 28
     - 0, 74; 0, 80
     - 0, 79; 0, 87
     - 0, 59; 0, 60
     -
   * - gains kept by the model (KP, KI): the register reset gains, which pass its screen
     - 3, 4
     - 3, 4
     - 3, 4
     -
   * - detector in the loop's context: trip after an up and after a dn (ps), and the last sweep step (fs)
     - 1.76, 1.89; 30
     - 3.25, 3.35; 32
     - 1.01, 1.12; 36
     -
   * - detector offset and hysteresis (ps)
     - 1.82, 0.126
     - 3.30, 0.099
     - 1.07, 0.108
     -
   * - divider restart, fixed part of the first divided edge against N periods at N = 16, 24 and 28 (ps)
     - -101, -59, -47
     - -92, -51, -39
     - -106, -65, -53
     -
   * - ring phase noise at 1 MHz from 6 GHz, white and with flicker (dBc/Hz, estimate), and the bias's share of the ring's whole noise with flicker (%)
     - -97.4, -94.3, 10.3
     - -94.6, -92.4, 6.5
     - -99.8, -96.0, 13.8
     -
   * - oscillator and bias power at 6 GHz (mW) and the ring's figure of merit (dB)
     - 5.73, 162.3
     - 3.60, 162.4
     - 9.04, 162.0
     -
   * - devices in the ring's noise sum, and the coarse units' share of the white part (%)
     - 91, 10.0
     - 91, 10.7
     - 91, 8.7
     -
   * - ring flicker corner (kHz)
     - 1017
     - 646
     - 1354
     -
   * - oscillator frequency against temperature at the settings of N = 16, 24 and 28 (ppm/°C)
     - -1127, -1075, -1055
     - -648, -626, -641
     - -1426, -1390, -1366
     -
   * - jitter by source at tt: ring white, ring flicker, reference, detector, sign loop and shaper (ps rms)
     - 0.51, 0.16, 0.04, 0.03, 0.31
     -
     -
     -
   * - temperature ramp at 20 °C/ms to the far end of the range: lock drops, band steps, longest run
     - 0, 3, 89
     - 0, 2, 93
     - 1, 8, 70
     -
   * - largest ramp with no lock drop of 20, 50, 100 and 200 °C/ms, and drops at 200 °C/ms
     - 50, 363
     - 50, 17
     - 0, 656
     -

The model table comes from the CI run named above (27.2, 26.6 and 27.3 minutes and 1695, 1658 and 1746 CPU seconds under CI's load), except the relock row, which gives the CI run of dbaad2a. The register reset gains (KP 3, KI 4) pass the model's gain screen at every corner, so the figures above are made with them. The bias enters the model as its own source through the filter's measured shape, at 10.3% of the ring's phase noise at 1 MHz at tt. The lightly starved ring's temperature coefficient is about twice the starved ring's, so the largest ramp tracked is 50 °C/ms, and relock misses its row at every corner with the 128 LSB resume gear (signoff/pending; failure notes, "Relock missed 1 µs after the ring's temperature coefficient doubled").

.. list-table:: Settling run, bench settle (transistor detector and buffers, behavioural oscillator, divider and prescaler fitted at the corner)
   :header-rows: 1

   * - figure
     - tt
     - ss_hot
     - ff_cold
     - limit
   * - time error when the run starts (ps)
     - 40.0
     - 40.0
     - 40.0
     - at least 30
   * - peak-to-peak time error over the last 16 cycles (ps)
     - 0.30
     - 0.41
     - 0.38
     - at most 10
   * - first lock cycle, and cycles held at the end of 200
     - 100, 100
     - 101, 99
     - 101, 99
     - at least 16 held
   * - CPU seconds and wall minutes
     - 330, 10.5
     - 349, 9.9
     - 309, 8.8
     -

The settling figures come from the CI run named above.

.. list-table:: Transistor loop, schematic with the logic co-simulated, bench loop
   :header-rows: 1

   * - figure
     - tt
     - ss_hot
     - ff_cold
     - limit
   * - cycles with a wrong count, a wrong-signed kick or parted running sums, three runs
     - 0
     - 0
     - 0
     - 0
   * - frequency offset at the start codes (ps a cycle)
     - 0.0088
     - 0.0220
     - 0.0016
     - at most 0.15
   * - starting phase step (ps)
     - 19.99
     - 19.98
     - 20.00
     - at least 15
   * - largest reference spur (dBc)
     - -63.3
     - -68.2
     - -66.6
     - at most -35
   * - model against the three transistor runs, CI run of dbaad2a (%)
     - 100 (missed)
     - 50.3 (missed)
     - 8.31
     - at most 20
   * - first corrections of the +20 ps, -20 ps and near-trip runs, transistors and model (compare)
     - 2, 2, 2 and 2, 2, 2
     - 3, 2, 3 and 3, 2, 3
     - 2, 2, 2 and 2, 2, 2
     -
   * - sign reversals of the near-trip run, transistors and model (compare), and compares run
     - 7, 12, 16, 23 and 6, 9, 12, 15; 27
     - 6, 10, 13, 18 and 6, 10, 14, 18; 22
     - 8, 12, 15, 20 and 7, 11, 15, 18; 24
     -
   * - oscillator alone: fine code, LSB (ps a reference cycle), proportional unit (LSB)
     - 360.57, 0.199, 0.99
     - 648.83, 0.214, 1.01
     - 361.67, 0.197, 0.99
     -
   * - whole deck: residual offset at the oscillator's integer code (ps a cycle), start code
     - 1.15, 355.21
     - 1.20, 643.37
     - 0.77, 358.07
     -
   * - detector in the loop's context: trip offset and hysteresis (ps), scatter of the placed errors (ps)
     - 1.82, 0.126; 0.011
     - 3.30, 0.099; 0.004
     - 1.07, 0.108; 0.002
     -
   * - largest time step inside a compare window (ps)
     - 0.488
     - 0.489
     - 0.489
     - at most 0.5
   * - fold check, period gap (fs); devices written out and folded
     - 0.78; 892, 484
     - 0.64; 892, 484
     - 0.78; 892, 487
     -
   * - CPU seconds and wall minutes
     - 3088, 35.9
     - 2855, 33.2
     - 3282, 31.5
     -

The three columns come from the CI run named above, except the model row, which gives the CI run of dbaad2a. Every deck forced a step of 0.5 ps or less over each compare. In that run the model row misses at tt on the first-correction rule, because in the first cycle of the -20 ps run the transistors moved 24 fs more than the model (worst gap 2.04 LSB-cycles), and at ss_hot, where the conditioned trips give a hysteresis of 0.533 ps and the model reverses at compares 8, 15, 21 and 27 against 7, 11, 15 and 19. It is listed in signoff/pending (failure notes, "Detector trip depends on the compare before it").

Loop runs
---------

The transistor loop (bench loop) runs every analog block as transistors, with the logic co-simulated in Icarus through ngspice's d_cosim and the prescaler's output driving mon_clk through its load. The oscillator alone gives the band, the fine code, the LSB and the proportional unit: a band search, then two fine codes 32 apart and the proportional bank empty and full, each measured over 16 periods after 20 periods of settling at a 1 ps step. These runs fold their held bank units as bench model does, and the four fine runs share one folding, so that their decks differ in the code levels alone. The detector gives its trip offset and hysteresis in a deck of its own that drives it as the loop does: the reference through the loop's reference buffer with the multiplexer hanging on it, and the divided clock from the divider, clocked through an inverter like the oscillator's tap from a source shaped like a ring node. This characterisation is a block measurement of its own, which bench model runs too, so that the model and the loop take the same trip and hysteresis. A base run at the nominal reference gives the first divided edge and the reference buffer's delay. One probe run then bisects the trip after an up and then the trip after a dn. Its compares come in pairs, a condition 1 ps beyond the probe on the probe's own side and then the probe, because the trip moves by about 0.17 ps for each ps that the compare before it lay away (a condition is kept 1 ps beyond the nearest probe that held, so that it never falls below the other trip). After every probe the run pauses, the control block reads the pair's signs 3.9 ns after the compare, narrows the bracket of the trip that the condition selected and moves the next pair's reference edges. The run ends when both brackets are narrower than 5 fs, and a trip probed on one side only, probes that contradict each other or a sign that changes before the next reference edge fail it. Each error is measured as one interval between the reference and the divided edge, because a `.meas` edge time keeps seven digits. The resolution printed is the widest final bracket in measured errors. Behind these drivers the trip lies about 2 ps later than in the detector bench, where both inputs come through identical inverter pairs. Every deck of the bench forces time points 0.5 ps apart or closer from 15 ps before the earlier of the reference and divided edge of each compare to 45 ps after the later, and steps at most 2 ps elsewhere. Each run checks that every compared edge fell inside its window, prints the largest step taken there, and fails otherwise. One open run of the whole deck, held at the oscillator's integer code so that no fraction dithers it, then gives the first divided edge and the residual offset (the error gained a cycle). Its reference edges are placed on its predicted divided edges, so that its windows span the same 52 ps around each divided edge as those of the closed runs: the ring runs about 0.035 ps a cycle faster for each 100 ps of forced span in a cycle, and a first windowed offset run with a 205 ps span put the start code 0.05 ps a cycle off. The start code is the integer code less the residual over the oscillator's LSB, with its fraction carried by the proportional bank. Every deck but the first starts vstarve at its own operating point, read from a 2 ps run of the same deck, less the lift that the ring's start gives it, measured in the bench's first deck over the last ns before the release, so that the bias has settled before the loop is released (an open run at the start code drifted +0.000019 ps a cycle for each ns settled against -0.000917 unsettled, `make loop-drift` at tt). A settled run of the offset run's own deck places the offset run's windows. In the closed runs the ring settles for 3 ns on the integer code with the divider held, so its phase at the release is that of the open run, and the logic is deposited in TRACK at the start code. The start drift that the model is given comes from a 4-compare open run of the closed runs' own folded oscillator at their start code, each cycle taken back to the start code with the oscillator's LSB. Three runs follow: a +20 ps and a -20 ps phase step of 11 compares at KP 15 and KI 2, the largest legal kick, and a run that starts 1 ps above the detector's trip offset at KP 15 and KI 7 and ends one compare after its own fourth sign reversal, so that the trip, the hysteresis and the limit cycle act on transistors. The co-simulation wrapper counts the turns of the kick's sign in TRACK and raises a stop output one reference edge after the fourth, and an ngspice stop condition on that output ends the run; a run that does not reverse four times ends at 30 compares. The step runs start as soon as the start code is known, and the near-trip run as soon as the probe run is done; its length follows the transistors, never the model it is compared with. The step runs run at a lower scheduling priority, so that the near-trip run, the bench's longest chain, keeps a core while the three corners share the machine. The model is compared with each run from that run's own first error. A cycle counts as an error when the divided count is not N, when the kick (decided value less the fraction) does not oppose the error of the compare before it (in the third run only where the error lies more than 1 ps from the measured trip, as the detector bench leaves the ps around its trip unjudged, because at ss_hot one sign 0.2 ps from the measured trip came out the other way), or when the running sums of the applied and the decided codes part by more than one LSB-cycle. drift_ps is half the sum of the two step runs' mean error change a cycle. The model runs the same three starts on the oscillator's LSB and unit, the detector's trip and hysteresis and the residual offset, never on a fit of the closed loop, and model_error_pct is the worst gap between the two over every run and compare as a share of the largest transistor response of the three runs. The third run is weighed against the step runs' response because a gap of a few hundredths of a ps can move one of its reversals by a cycle. A first correction on another compare than the model's, fewer than four reversals on transistors within the 30 compares, or a detector resolution no finer than the near-trip run's closest approach to a trip counts as 100%. The held units of the oscillator's banks are folded into one instance a group of alike units (same ring node, level and size) with the sum of their multipliers and wire loads, which is exact for units in parallel; `make loop-checks` checks it at tt with a 4 ns run of the written-out deck (0.769 fs), whose mean period must agree with the folded deck's within 5 fs, less than one fine unit (8 fs), because the two decks' 2 ps steps part by up to 3.4 fs a period at ff_cold and the offset run in the same deck takes a constant gap out, and every run checks that the fine code stayed among the units written out.

The settling run (bench settle) keeps the detector and the reference and divider buffers as transistors and replaces the oscillator, the divider and the prescaler by a behavioural model fitted at the corner. The lock band comes from oscillator runs at bands 0, 31 and 63 and at both ends of the fine range in the nearest band. Three runs at a 1 ps step then start together in that band, 32 codes either side of the predicted lock code, with the proportional bank empty, full and at rest. Their edges are compared over periods 2 to 10, so the start-up drift that they share cancels in the fine and proportional steps. The oscillator runs fold their held bank units, each band run for its own setting and the three fit runs with one folding, so that their decks differ in the code levels alone, and a written-out twin of the first fit run agrees with it within 5 fs a period over 4 periods (`make settle-fold-check`: 0.858 fs at tt, 0.583 fs at ff_cold). The absolute period still reads slow by some of that drift, which lowers the preset code by about 17 codes at tt and does not change the model, because the model runs at the target frequency at the preset code. The logic is deposited in ACQUIRE at the lock codes with the register reset gains (KP 3, KI 4), the reference starts 40 ps off, and the run lasts 160 reference cycles, which reproduced the first 160 cycles of a 200-cycle run exactly at tt and leaves the lock flag held for at least 16 cycles at every corner. Every compare gets time points 0.5 ps apart or closer from 15 ps before the earlier of its reference and divided edges, at their sources, to 50 ps after the later, by when the detector's sign flop has decided at ss_hot. The windows cover time errors of -15 to +45 ps over the first 16 compares, -10 to +15 ps over the next 16 and ±8 ps after that, and a run in which a compare falls outside its window is repeated once with the widest windows and fails if one still does. Outside the windows the maximum time step is 40 ps, with breakpoints every 5 ps from 50 ps before to 190 ps after each rising reference edge and from 20 ps before to 190 ps after each falling one, because at ss_hot the detector still switches about 140 ps after a falling edge when the divided clock falls and mon_clk rises close to it. A run that stalls is repeated with a plain 5 ps and then a 2 ps maximum step.

The phase-domain model (bench model) steps once a reference cycle. It runs the logic's cycle-exact Python port around a plant made from the blocks measured in the same bench at the corner: the band table, the fine, MSB and proportional steps, the detector's trip points, the divider's restart delay, the ring's noise and its temperature coefficient. The sequencer, gear and TRACK rules come only from the port, and settled TRACK and a requested HOLD run through a fast form beside the port that gives exactly its codes, lock flag and registers. The ring's noise is estimated from its impulse sensitivity function (20 charge kicks on a ring node and 12 on the header output in one transient) and from .noise at 12 bias points of a cycle, summed over every transistor and resistor of the oscillator and bias hierarchy (bank units, their switches and ties, code buffers and taps included). Each device counts with the mean of its sensitivity-weighted current at 1 MHz and with its variance over the cycle at the carrier, so the bias behind its filter counts at 1 MHz and the capacitively coupled coarse ties at the carrier. The detector's trip and hysteresis come from the same characterisation as in bench loop (see Loop runs), in the loop's own context and on a forced 0.5 ps step over each compare, so both benches print the same figures. An earlier characterisation between identical inverter drivers gave a hysteresis of 0.51 ps at tt, against 0.08 ps behind the loop's drivers. The temperature coefficient comes from folded ring runs 5 °C towards the middle of the range at the settings of N = 16, 24 and 28 (4, 6 and 7 GHz), the 6 GHz one checked against a written-out run as at the corner's own temperature, and the divider's restart delay from releases at the same three settings, each clocked at its own frequency. The model takes both at its N, linear between the three settings, because the coefficient at N = 16 is 9% larger than at 6 GHz at tt and relock is worst there.

The model screens KP and KI at the corner (bandwidth of 2 to 5 MHz, longest run of one sign at most 105 in 1 ms) and keeps the register reset gains where they pass, otherwise the passing pair with the smallest rms time error, and every figure is made with the gains it keeps. Start-up is swept over 256 release phases and 3 noise seeds at every N. Relock is judged after a 100 µs hold during which the ring warms or cools by 0.1 to 2 °C in steps of 0.1 °C (2 °C is 20 °C/ms) or stays, at every N, 128 phases of release and 3 seeds, 204,672 relocks a corner. Both sweeps run the logic's cycle-exact port as NumPy lanes, all phases and drifts of one N and seed at once (moisa/lanes.py). A case that reaches a rule the lanes leave out (a re-band or a parked re-band) is rerun on the scalar port, and tests/test_lanes.py checks the lanes against the scalar port, which the RTL tests check, register by register at every edge. The bench prints each worst case with its N, phase, drift and seed. The start-up and relock figures in the table come from the CI run named under Results. The temperature ramp runs the locked loop at 20 °C/ms from the corner's temperature to the far end of -20 to 110 °C, and again at 50, 100 and 200 °C/ms. The bench folds every group of alike bank units whose code follows the same levels through a run into one instance with the summed units and wire loads, with the group's code lines tied together. Each run checks the folded ring against a written-out run over its first 1.5 ns, which must agree within 5 fs a period. A folded deck whose operating point does not converge is run again at smaller pivot thresholds and at last written out, and the bench prints the count.

The values below are typed, not measured, and the bench prints each with its basis. The jitter figures are therefore estimates from simulated device noise of the oscillator and bias, with the reference and the divider and detector entering at these values.

.. list-table:: Typed values of the model
   :header-rows: 1

   * - value
     - basis
   * - reference floor, -155 dBc/Hz white at 250 MHz
     - the plan's assumption for the reference; no reference source is simulated
   * - divider and detector jitter at the compare, 0.1 ps rms
     - the plan's allowance; the noise of neither block is simulated
   * - temperature ramp, 20 °C/ms
     - the plan's rate, for the relock hold and the ramp run
   * - hold before relock, 25000 reference cycles (100 µs)
     - 2 °C of drift at the ramp rate
   * - operating range, -20 to 110 °C
     - the specification
   * - reference edges from reset release until the reference-domain copy of ref_lost clears, 13
     - counted from the RTL (8 edges of the monitor's window, about three mon_clk cycles of its synchroniser and two reference flip-flops); the monitor is not in the cycle model
   * - carrier of the ring's white FM, 6 GHz
     - the ring's walk a reference cycle is taken as equal in every band (equal timing noise), measured at 6 GHz only
   * - kit ring drift, -0.066 %/°C
     - an early figure of a kit ring, used only by the logic bench's plant; the model bench uses the coefficient it measures

Time step
~~~~~~~~~

Every bench that reads or decides on an edge against the reference forces a time step of 0.5 ps or less over each compare: the loop's offset, step, near-trip and trip decks, the detector characterisation that benches loop and model share, the settling run, and the detector bench. Each was run once at tt with the forced step halved to 0.25 ps (``MOISA_WINDOW_STEP_PS=0.25``, which the benches accept only below 0.5 ps), in `signoff sim` runs of this revision's benches, on the schematic. The settling run was also halved at ff_cold, where every figure came out the same.

.. list-table:: Halving record at tt, forced step 0.5 ps against 0.25 ps
   :header-rows: 1

   * - bench, figure
     - 0.5 ps
     - 0.25 ps
     - margin to the limit
     - move, share of the margin
   * - loop, frequency offset at the start codes (ps a cycle)
     - 0.0205
     - 0.0132
     - 0.13
     - 0.0073, 5.6%
   * - loop, starting phase step (ps)
     - 19.979
     - 19.980
     - 5.0
     - 0.001, below 0.1%
   * - loop, largest reference spur (dBc)
     - -65.72
     - -65.97
     - 30.7 dB
     - 0.25 dB, 0.8%
   * - loop, detector trip and hysteresis (ps)
     - 2.429, 0.079
     - 2.429, 0.079
     - no limit
     - 0
   * - loop, worst gap of the model over every compare (% of the step response)
     - 15.2
     - 15.0
     - 4.8 points
     - 0.2 points, 4%
   * - loop, model_error_pct (%)
     - 100
     - 100
     - missed
     - 0
   * - settle, time error when the run starts (ps)
     - 40.000
     - 40.001
     - 10
     - 0.001, below 0.1%
   * - settle, peak-to-peak error over the last 16 cycles (ps)
     - 0.417
     - 0.417
     - 9.58
     - 0
   * - settle, cycles held at the end of 200
     - 100
     - 100
     - 84
     - 0
   * - pfd, sign errors of the sweep and the restarts; trip offset (ps)
     - 0; -0.473
     - 0; -0.473
     - 0; no limit
     - 0; 0

Every figure with a limit moved by less than a tenth of its margin. The near-trip run's reversals did not stay fixed: the transistors reversed at compares 8, 12, 17 and 21 at 0.5 ps and at 8, 11, 15 and 19 at 0.25 ps, and the model, which starts from the same start code, at 8, 12, 16 and 20 and at 8, 12, 15 and 18, because the start code moved by 0.009 LSB and changed the shaper's code order in the last cycles. The reversals have no limit of their own, and the worst gap between the two, which model_agreement judges, moved by 0.2 points. The halved loop run took 2293 CPU seconds against 2073.

The halving record above was made on the previous oscillator, with the starved ring and the plain taps, and was not repeated on this one. The duty bench reads its periods on a 2 ps step, and a run at 1 ps moved no sample at tt by more than 0.011 points (`signoff sim` runs, 40 samples). The loop bench's whole-deck runs and the model bench's ring runs take 2 ps and a hundredth of a period, and their fold checks run both decks at 1 ps and at a two-hundredth of a period, because at ff_cold the lightly starved ring's folded and written-out decks parted by 17 fs a period at 2 ps and agreed within 0.4 fs at 1 ps (hand runs of the loop bench's check decks).

Logic bench
-----------

The cocotb bench (bench logic) runs the RTL around a plant with the detector, divider and oscillator behaviour of the model, under Icarus and Verilator, and the Icarus reset test checks every output for unknowns after reset. A case that fails would stay in, marked as an expected failure and listed with its reason in tests/logic/misses.txt, which is empty. The figures are from the CI run named under Results.

.. list-table:: Logic bench, RTL
   :header-rows: 1

   * - cases
     - what they check
   * - cold_start_n16, cold_start_n24, cold_start_n28, cold_start_band_edge
     - start-up from reset to lock within 4 µs
   * - reband_step_512, reband_step_715
     - re-band at a rail with the lock flag held, and the kept band step
   * - calibration_too_fast, calibration_too_slow
     - start_err and the park when no band or fine code reaches the target
   * - hold_relock, hold_during_reband
     - relock within 1 µs after a written hold, also one that starts during a re-band
   * - reference_stop_reset, _bias, _band, _fine, _align, _acquire, _track, _hold, _reband, _bypass
     - the reference stopped in every state: ref_lost within 5 mon_clk periods, lock low and STATUS read at every mon_clk edge of the outage, and the resume after it
   * - missing_edge_n16, missing_edge_n24, missing_edge_n28
     - one missing reference edge at both phases of the next divided edge, relock within 1 µs of the missing edge
   * - parked_rerun
     - a HOLD parked by two failed re-bands reruns start-up after 1024 steady reference edges, with start_err set until TRACK
   * - write_n_locked, restart, gains, reset_values, bypass
     - register writes, RESTART, the gain floors, reset values and bypass
   * - reset_without_reference
     - rst_n released with no reference: bias_en rises, mon_clk runs, ref_lost and force_dco stay high and sel_ref low, and once the reference comes start-up locks and MODE 2 sets sel_ref
   * - startup_finding_41, startup_sweep_worst
     - start-up within 4 µs at the release phases where the gears once timed out (ff_cold, N = 18, phase 103 of 256) and at the dense sweeps' worst cases, on the corners' block values of the previous oscillator (tests/cases/corner_blocks.json)
   * - relock_finding_42, relock_sweep_worst
     - relock within 1 µs at ss_hot, N = 16, +2 °C, release phase 6 of 64, and at the dense sweeps' worst cases, on the corners' block values of the previous oscillator (tests/cases/corner_blocks.json)

All 34 cases passed under both simulators, and the reset test found 0 unknown outputs. After a missing edge lock returned 0.92, 0.88 and 0.90 µs after the edge at N = 16, 24 and 28, and a resumed hold during a re-band relocked in 0.62 µs. The named start-up cases locked in 2.12 to 2.41 µs and the named relock cases relocked in 0.47 to 0.57 µs. The corners' block values of these cases come from tests/cases/corner_blocks.json, which its generator wrote from `signoff sim` runs of the model bench of this revision. The bench's start-up passes the release synchroniser and its hold lasts 100 cycles, so its times differ slightly from the model's.

Faults
------

.. list-table::
   :header-rows: 1

   * - fault
     - slip
     - caught by
   * - controller_sign_swap
     - the controller reads the detector's sign the wrong way round
     - logic bench, row logic_icarus
   * - prop_units_from_msb
     - the proportional units are pasted from the MSB lines and keep units=32
     - model bench, row loop_bandwidth, in the fault stage of the signoff run

The proportional-unit fault reruns the model bench at every corner, and the CI run of this revision caught both faults. In a `signoff sim ... model --corner tt` run of a patched copy of the revision before the gear change the bandwidth came out at the 15 MHz top tone, against 3.76 MHz for that revision's clean design, while the lock flag held, so the fault is aimed at the bandwidth.

Plots
-----

Each plot was written at tt by the bench named. All four were drawn by the whole CI run of dbaad2a named under Sign-off cost.

.. figure:: plots/dco_tuning.png

   Oscillator frequency after the buffer against the fine code for every band, schematic, bench dco.

.. figure:: plots/model_startup.png

   Start-up from reset release at N = 24 with the reset gains, model, bench model.

.. figure:: plots/model_phase_noise.png

   Phase noise at 6 GHz by source, model, bench model: the ring from simulated device noise of the oscillator and bias, the reference floor and the detector and divider jitter at their typed values.

.. figure:: plots/settle_lock.png

   Settling from a 40 ps phase error with the logic co-simulated, transistor detector and behavioural oscillator and divider, bench settle.

Sign-off cost
-------------

The whole ``.ci/run`` of revision dbaad2a on a fresh clone (8 cores, empty HOME, ../shared beside it, measured with ``/usr/bin/time -v``) took 34.3 minutes and 12,331 CPU seconds (12,243 user and 87 system), and ended SIGNOFF OPEN: 26 of 37 rows passed, every other row is in signoff/pending, and both faults were caught in 80 s. The run of 31c2b75 before the lean-up had taken 68.2 minutes and 27,765 CPU seconds. This revision differs from dbaad2a only in its documents, plots and pending list and in two unused backup files removed; the whole ``.ci/run`` of 0093ca2, made the same way on a slower host, printed the same relock and model agreement figures and took 54.6 minutes and 19,721 CPU seconds (signoff/pending, ci-budget). CPU seconds of each bench, as the bench printed them under CI's load:

.. list-table:: CPU seconds a bench, CI run of dbaad2a
   :header-rows: 1

   * - bench
     - tt
     - ss_hot
     - ff_cold
     - 31c2b75, tt / ss_hot / ff_cold
   * - loop
     - 1,957
     - 1,942
     - 2,347
     - 3,181 / 2,861 / 3,325
   * - model
     - 794
     - 864
     - 873
     - 1,761 / 1,712 / 1,785
   * - duty
     - 309
     - 335
     - 313
     - 484 / 473 / 506
   * - settle
     - 220
     - 219
     - 216
     - 328 / 300 / 308
   * - divider
     - 187
     - 194
     - 193
     - 779 / 447 / 832
   * - dco
     - 181
     - 206
     - 179
     - 607 / 801 / 545
   * - pfd
     - 63
     - 63
     - 66
     - 202 / 234 / 284
   * - bias
     - 20
     - 32
     - 49
     - 138 / 147 / 176
   * - kick
     - 161
     -
     -
     - (new)
   * - logic
     - 65
     -
     -
     - 55
   * - fault stage, wall seconds
     - 80
     -
     -
     - 902

The run is 331 CPU seconds over the budget of 12,000 and 4.3 minutes over the aim of 30 minutes, and the item stands as ci-budget in signoff/pending. The largest parts are the detector's probe run (about 420 to 550 CPU seconds a call, run by the loop and the model bench at every corner, about 2,900 in all) and the loop's closed runs (about 1,500 CPU seconds a corner, of which about a third are the time points that the forced windows' breakpoints cost). The budget for the benches still to come is 3,000 CPU seconds in all (glitch 1,500, power 300, supply 600 and the flow 600), which needs the benches of today within 12,000.

The whole sweeps and the checks of the benches' own methods run as make targets outside CI, and their recorded results are given with each bench: ``make divider-sweep``, ``make pfd-sweep``, ``make settle-fold-check``, ``make dco-checks``, ``make duty-halving``, ``make detector-halving``, ``make loop-checks`` and ``make loop-drift``. CI relies on them for the shortcuts they prove: the CI points of the divider and detector benches, the folding of the dco, loop and settle decks, the duty bench's 1 ps step and the loop decks' settled bias. ``make detector-halving`` moved the trips by 0.8 and 1.2 fs against a margin of 11 fs, just over a tenth. ``make loop-halving`` (the loop bench on a 0.25 ps window step) was not run on this oscillator.

Changes from the plan
---------------------

Where a measurement showed the plan wrong, the design was changed; "Design failures" gives each cause and fix.

- BAND searches with the fine code at 768, not with every fine unit on, which had left the target next to the top fine rail at N = 26.
- TRACK is entered through a shaped gear of KP 12 and KI 2, not KP 8 and KI 3, whose accumulator wound up while the entry phase unwound.
- The tracking step is scaled by N like the kick.
- The kick is four times larger from the 49th equal sign of a run, which follows slow wander such as a temperature ramp; the plan's kick had dropped the lock flag up to 25 times in the model's ramp. With the lightly starved ring the ramp at 20 °C/ms still drops the flag at some corners (see the model table).
- The register reset gains are KP 3 and KI 4, the pair that passes the model's gain screen at every corner, not about 4 and 5.
- A resume from a hold or a lost lock starts in a gear of 128 LSB, because the plan's 32 LSB gear could not pull the 2 °C drift of a 100 µs hold at N = 16 (3.66 µs), and the lightly starved ring drifts about twice as far as the starved one, beyond a 64 LSB gear (1.444 µs).
- ACQUIRE's gears differ from the plan's. The 32 LSB gear slips by one gear step outside a re-band, a repeated time-out and any time-out of the 2 LSB gear move the centre to the mean of the codes applied in the gear and go on to the next gear (TRACK after the last), and the 2 LSB gear times out after 48 cycles. The plan's gears reran BAND or restarted at 32 LSB, and the model's dense sweeps of every release phase missed start-up at ff_cold (4.66 µs) and relock at ss_hot (1.068 µs).
- The detector's trip and hysteresis that the model uses are characterised behind the divider, clocked through the tap, with the multiplexer on the reference, not between identical inverter drivers.
- Every deck that reads an edge against the reference forces a step of 0.5 ps or less over each compare, because a 2 ps step on a grid locked to the reference read a divided edge's shift at 0.81 to 1.14 of its true value.
- The header starves the ring by under 2%, not by about 16%. A filter of at most 50 pF leaks through its resistor, and with the starved ring's sensitivity of 0.3 to 0.7%/mV the step that the leakage leaves when the bypass opens could not settle within 1 µs while keeping the bias's noise under the ring's own. The lighter header cuts the sensitivity to about 0.03%/mV but doubles the ring's temperature coefficient (about -1100 ppm/°C). The ring devices are narrower, the fine and proportional units have four fins and the fixed load is larger, so the bands and the LSB stay where they were.
- The taps are self-biased NAND gates behind a coupling capacitor, not plain inverters with a fixed trip point, which gave 44% duty at ss_hot and 7 GHz.
- The multiplexer's reference leg runs on the reference delayed past its close chain.
- bias_en is rst_n itself and the BIAS state drives only the filter bypass, so the clock runs without a reference. BIAS lasts 96 cycles instead of 16.

Known limits
------------

The CI run of 6df25c3 printed every row of the tables above, and the only failures outside the pending list of that revision were model_agreement at tt (29.3%), which stands in signoff/pending now. That run took 59.3 minutes, caught both planted faults in 777 s and ended SIGNOFF FAIL. The CI run of dbaad2a ended SIGNOFF OPEN (Sign-off cost).

The bias stays bypassed while the reference is missing after a reset, because the sequencer waits in RESET, so its noise is then unfiltered. The whole-deck runs of the loop bench take a 2 ps step, at which the lightly starved ring's period at ff_cold is 30 to 48 fs long against a 1 ps step. The loop bench calibrates its codes in its own deck, so its figures carry this offset alike, and its fold check is made at 1 ps, where the folded and the written-out deck agree within 0.4 fs.

The detector's and the divider's own noise are not estimated from device noise, and the model takes 0.1 ps rms at the compare. The ISF's q_max and rms value depend on the time step of the kicked run by about 25% and are given for reference only, while L(f) uses the measured phase per injected charge. The noise sum counts the oscillator and bias hierarchy and leaves out the divider, multiplexer, prescaler and buffer that load the taps. The detector's trip after a dn depends on more than the last sign, which the model does not represent.

The tap's devices enter the ring's noise sum at their operating point with the ring nodes held, where each tap's input sits at its trip point, not at its running waveform. The glitch, power and supply benches, the OpenROAD flow, the crossing corners and the margins at twice the wire load are not built or run yet, and signoff/pending lists them.
