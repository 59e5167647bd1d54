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

Figures are from the whole `signoff run` that `.ci/run` made of revision 6df25c3 on a fresh clone (8 cores), whose circuits and logic this revision keeps while its benches have changed since (Moisa datasheet, Sign-off cost), unless the row names another run, each with its source: the schematic (transistor level, pre-layout, every local net loaded with 0.15 fF), a run with behavioural blocks, or the phase-domain model fitted to the blocks measured in the same bench at the corner. doc/datasheet.rst gives every figure at tt, ss_hot and ff_cold.

| figure | value at tt | limit | source, bench |
|---|---|---|---|
| oscillator range after the buffer, every band, fine 0 to 1023 | 2.53 to 10.44 GHz (at ss_hot 1.90 to 7.78) | 4.0 to 7.0 GHz covered | schematic, dco |
| smallest overlap of adjacent bands | 41.1% | at least 15% | schematic, dco |
| duty after the buffer, 20 mismatch seeds at 4.0 and 7.0 GHz | 48.9 to 52.2% (47.6 to 51.9% at ss_hot, 49.8 to 52.8% at ff_cold) | 46 to 54% | schematic, duty |
| bias settled from enable, within 0.02% of the period | 237 ns (71 at ss_hot, 199 at ff_cold) | at most 1000 ns | schematic, bias |
| divider and prescaler count errors, N = 16 to 28, 2.5 GHz to 1.05 times the top band, clocked through the tap | 0 and 0 | 0 | schematic, divider |
| detector sign errors, sweep and restarts | 0 | 0 | schematic, pfd |
| start-up, rst_n rising to lock, through the 96-cycle BIAS state, worst of N = 16 to 28, 256 release phases and 3 seeds | 2.732 µs (2.784 at ss_hot, 3.116 at ff_cold) | at most 4 µs | model, model |
| relock after a 100 µs hold with 0 to ±2 °C of drift in 0.1 °C steps, worst of N = 16 to 28, 128 phases and 3 seeds | 1.296 µs (1.268 at ss_hot, 1.30 at ff_cold, CI run of dbaad2a), missed at every corner and listed in signoff/pending | at most 1 µs | model, model |
| integrated jitter, 10 kHz to 100 MHz at 6 GHz | 0.71 ps rms | at most 5 (stretch 4) ps | model, model (ring and bias from device noise, reference and detector typed) |
| effective bandwidth at 6 GHz | 3.62 MHz (3.38 at ss_hot, 5.71 at ff_cold) | 1.5 to 6 MHz | model, model |
| lock flag drops in 1 ms of tracking, and in a 20 °C/ms temperature ramp; largest ramp tracked | 0 and 0; 50 °C/ms | 0 | model, model |
| ring phase noise at 1 MHz from 6 GHz with flicker, and the bias's share | -94.3 dBc/Hz, bias 10.3% | | schematic, model (ISF and device noise) |
| settling run, start error and last-16-cycle residual | 40.0 ps, 0.30 ps | at least 30 ps, at most 10 ps | transistor detector with behavioural oscillator and divider, settle |
| transistor loop on a forced 0.5 ps step: wrong cycles, start step, start offset, spur, model error | 0, 19.99 ps, 0.0088 ps a cycle, -63.3 dBc, 29.3%; in the CI run of dbaad2a on settled decks and conditioned detector trips 100% at tt on the first-correction rule and 50.3% at ss_hot (both missed, listed in signoff/pending) and 8.31% at ff_cold | 0, at least 15, at most 0.15, at most -35, at most 20% | schematic with the logic co-simulated, loop |
| oscillator and bias power at 7 GHz | 5.73 mW | | schematic, dco |
| logic bench scenarios, failures under Icarus and Verilator, unknown outputs after reset | 34 cases, 0, 0, 0 | at least 8, 0, 0, 0 | RTL around the model, logic |

The glitch, power and supply benches and the flow are not built yet. The oscillator's header starves the ring by under 2%, which keeps the bias's noise at about a tenth of the ring's own and lets a buildable 40 pF filter settle within 240 ns, but doubles the ring's temperature coefficient. Relock misses its row at every corner, and the model's agreement with the transistor loop misses at tt and ss_hot (CI run of dbaad2a). Both are listed in signoff/pending.

A whole `.ci/run` of revision dbaad2a took 34.3 minutes and 12,331 CPU seconds on 8 cores and ended SIGNOFF OPEN, 331 CPU seconds over the budget of 12,000 (datasheet, Sign-off cost).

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
