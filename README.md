# Moisa

Moisa is a bang-bang digital clock PLL for the clusters of a many-core accelerator. It multiplies a 250 MHz reference by an integer N of 16 to 28 and delivers a 4.0 to 7.0 GHz core clock, designed on the ASAP7 predictive FinFET models at 0.7 V for -20 to 110 °C. The analog blocks are hand-written SPICE subcircuits, the logic is synthesisable SystemVerilog, and the phase-domain model, the benches and the measurements are Python around ngspice.

```
             +------------------- logic, SystemVerilog, reference domain -------------------+
ref --+----->| registers  sequencer  BAND/FINE search  gears  shaped TRACK  lock  encoders      |
      |      +-----^--------------------------------------------+-----------+-------------------+
      |            | up/dn                                      | codes     | div_rst_n, p[3:0], sel_ref
      |      +-----+-----+                               +------v-----+     |
      +----->|    pfd    |<------- div ------+           |    dco     |     |
             | sync, NOR |                   |           | 3-stage    |     |
             | + TSPC    |             +-----+-----+     | ring,      |     |
             +-----------+             |  divider  |<----+ osc_div    |     |
                                       | 4 x tspc23|     |            |     |
   bias --vstarve-->                   +-----------+     | osc_out ---+--> clkmux --> outbuf --> core_clk
                                                         | osc_mon ---+--> prescaler (/32) --> mon_clk
                                                         +------------+          |
                                                      ref_monitor (logic, mon_clk domain) --> ref_lost, force_dco
```

The detector compares the reference with the divided clock, holds the sign until the falling reference edge and hands the logic +1 or -1 each cycle. After a band and fine search the logic acquires phase with proportional gears and then tracks with a noise-shaped kick of KP sixteenths of an LSB and an accumulator on the 1023-code fine bank. The design is described in doc/datasheet.rst.

## Results

Figures are from the whole `signoff run` that `.ci/run` made of this revision on a fresh clone (8 cores, 44 minutes), unless the row names another run, each with its source: the schematic (transistor level, pre-layout, every local net loaded with 0.15 fF), a run with behavioural blocks, or the phase-domain model fitted to the blocks measured in the same bench at the corner. doc/datasheet.rst gives every figure at tt, ss_hot and ff_cold.

| figure | value at tt | limit | source, bench |
|---|---|---|---|
| oscillator range after the buffer, every band, fine 0 to 1023 | 2.68 to 10.67 GHz | 4.0 to 7.0 GHz covered | schematic, dco |
| smallest overlap of adjacent bands | 46.0% | at least 15% | schematic, dco |
| divider and prescaler count errors, N = 16 to 28, 2.5 to 11.15 GHz | 0 and 0 | 0 | schematic, divider |
| detector sign errors, sweep and restarts | 0 | 0 | schematic, pfd |
| start-up, reset release to lock, worst of N = 16 to 28, 256 release phases and 3 seeds | 2.676 µs (the same at ff_cold, 2.416 µs at ss_hot) | at most 4 µs | model, model |
| relock after a 100 µs hold with 0 to ±2 °C of drift, worst of N = 16 to 28, 128 phases and 3 seeds | 0.816 µs (0.824 µs at ff_cold, 0.72 µs at ss_hot) | at most 1 µs | model, model |
| integrated jitter, 10 kHz to 100 MHz at 6 GHz, at the detector's hysteresis of 0.079 ps measured in the loop's context (0.62 ps at none) | 0.63 ps rms | at most 5 (stretch 4) ps | model, model (ring from device noise, reference and detector typed) |
| effective bandwidth at 6 GHz | 3.86 MHz | 1.5 to 6 MHz | model, model |
| lock flag drops in 1 ms of tracking, and in a 20 °C/ms temperature ramp to the far end of the range; largest ramp tracked | 0 and 0; 100 °C/ms | 0 | model, model |
| ring phase noise at 1 MHz from 6 GHz with flicker, every device of the oscillator and bias counted, and figure of merit | -95.7 dBc/Hz, 163.8 dB | | schematic, model (ISF and device noise) |
| settling run, start error, last-16-cycle residual, first lock cycle and cycles held of 200 | 40.0 ps, 0.42 ps, 100, 100 | at least 30 ps, at most 10 ps, at least 16 held | transistor detector with behavioural oscillator and divider, settle |
| transistor loop on a forced 0.5 ps step: wrong cycles, start step, start offset, spur, model error | 0, 19.98 ps, 0.0205 ps a cycle, -65.7 dBc, 100% (100% at ss_hot, 24.9% at ff_cold; listed in signoff/pending) | 0, at least 15, at most 0.15, at most -35, at most 20% | schematic with the logic co-simulated, loop |
| logic bench scenarios, failures under Icarus and Verilator, unknown outputs after reset | 33 cases, 0, 0, 0 | at least 8, 0, 0, 0 | RTL around the model, logic |
| oscillator and bias power at 7 GHz | 5.60 mW | | schematic, dco |

The glitch, duty, power and supply benches and the flow are not built yet. Every bench that reads an edge against the reference forces a time step of 0.5 ps or less over each compare. On that step the model's worst gap to the transistor loop is 15.2% of the step response at tt and 9.4% at ss_hot, but one first correction lands a compare away from the model's there, which the row counts as 100%, and ff_cold misses at 24.9%, so model_agreement is listed in signoff/pending; doc/failures.rst records the attempts.

Rows that are not met, and the parts of the specification that are not built yet, are listed in signoff/pending with their reasons.

## Set-up and use

The machine needs ngspice 45 with its XSPICE code models, Icarus Verilog, Verilator, Yosys, Python 3.11 with venv, and the ASAP7 kit under `$PDK_ROOT`. It also needs `signoff`, the project's sign-off command: only a run whose last line is `SIGNOFF PASS` is signed off, and `SIGNOFF OPEN` means that everything that failed is on the pending list.

```
make main    # set-up, then tuning curves, model and lock transient at tt, plots in doc/plots
make test    # set-up, then the unit tests beside signoff run signoff/moisa.toml
```

Each target builds the virtual environment in build/venv from requirements.txt and compiles, lints and synthesises the logic before it runs. `make main CORNER=ss_hot` runs the main job at another corner, `make loop` runs the transistor loop at one corner, and `signoff sim signoff/moisa.toml dco_settle --corner tt` gives the oscillator's settling after start-up and after a band step. CI runs `.ci/run`, which installs the machine packages it needs and calls `make test`.

## Layout of the repository

| folder | contents |
|---|---|
| spice/ | one subcircuit a block: bias, dco, tspc23, divider, prescaler, pfd, clkmux, outbuf |
| rtl/ | the logic, one module a file; rtl/sim holds the co-simulation wrapper |
| moisa/ | the phase-domain model, the logic's Python port, block measurements and deck helpers |
| benches/ | signoff command benches |
| signoff/ | configuration, locked limits and the pending list |
| tests/ | unit tests; tests/logic holds the cocotb scenarios, tests/cases the inputs written for the tests, tests/faults the planted faults |
| doc/ | datasheet, design review, failures, plots |
