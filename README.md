# GLOBAND

GLOBAND is a hard macro for a wireless microcontroller on IHP SG13G2. It is a fourth-order
continuous-time bandpass delta-sigma modulator that samples a 6 MHz IF directly at 8 MHz
and returns a 1-bit stream. The IF sits at three quarters of the clock, so it appears at
fs/4 in the bitstream with its spectrum inverted. The radio mixes the bitstream down with
the sequence 1, j, -1, -j, which brings 6 MHz to DC and puts 6.010 MHz at +10 kHz. The
macro powers down between bursts and is ready exactly 24 clocks after enable. It runs from
1.08 to 1.32 V over -40 to 85 C.

```
INP/INN --Rin--> RES1 --R12--> RES2 --Rs--> X --> CMP (StrongARM + SR) --> FF(CLK fall) --> DOUT
                  ^             ^  ^        ^                                    |
                  |             |  |        +-------- ELDAC <--------------------+
                  +-------------+--+----- RF DAC quads (rppd from REFP/REFN) <----+
IBIAS --> BIAS --> every block, VCM       EN, CLK --> SEQ --> PD_N, RST_N, READY, gated clocks
```

The loop maps the discrete-time prototype L1(z) = (2z^2+1)/(z^2+1)^2 onto two
single-amplifier resonators at 6 MHz. The feedback DAC is a passive commutating quad that
switches the 8 MHz sine reference at its zero crossings, so each feedback pulse is one
whole sine period and clock jitter moves almost no charge. Excess loop delay is exactly
half a clock and is taken up by a direct path into the quantizer. Each resonator is a
single-amplifier biquad around a folded two-stage OTA with PMOS output devices and
push-pull NMOS sinks, with a 9-bit centre trim built from cmim plates and unit cells and a
4-bit differential Q trim (doc/resonator_plan.rst, doc/res1_layout.rst).

## Results

Every figure below comes from one `.ci/run` on a fresh clone on 2026-12-23 (commit c72fcd7), at the corner
named: `signoff run signoff/globand.toml`, in which the first resonator is its extracted layout
and every other block its schematic, and `signoff run signoff/res1.toml` on the drawn first
resonator. tt is 1.2 V and 27 C, ss_cold 1.08 V and -40 C, ss_hot 1.08 V and 85 C, ff_hot
1.32 V and 85 C. The real-number model does not exist yet, so no model figure is given. Every
open item, with its reason, is in `signoff/pending`.

| Figure | Limit | tt | ss_cold | ss_hot | ff_hot | From |
|---|---|---|---|---|---|---|
| SNDR of the whole circuit, 1024 clocks, -6 dBFS at 6.010 MHz | at least 58 dB | 62.6 | 72.7 | 70.6 | 69.9 | res1 extracted, `loop` (1) (2) (4) |
| Tone gain over 128 clocks (not yet compared with the model) | | -0.28 | -0.65 | -0.63 | -0.31 | res1 extracted, `loop` (dB) |
| Closest approach of a resonator output to a rail | at least 0.15 V | 0.26 | 0.22 | 0.27 | 0.25 | res1 extracted, `loop` |
| Power while converting | at most 7 mW | 4.01 | 3.22 | 3.44 | 4.79 | res1 extracted, `loop` |
| First resonator centre inside the loop (fitted) | within 0.1% at tt, 0.15% | -0.124 | -0.261 | -0.285 | +0.049 | res1 extracted, `loop` (3) |
| Second resonator centre inside the loop (fitted) | within 0.1% at tt, 0.15% | -0.211 | -0.288 | -0.347 | -0.051 | res1 extracted, `loop` (3) |
| Q inside the loop, first and second resonator (fitted) | abs at least 200 | -312, 683 | 388, 1672 | 544, 486 | -426, -303 | res1 extracted, `loop` |
| First resonator centre after trim, in the fixture | within 0.3% | 0.022 | 0.040 | 0.063 | 0.064 | res1 extracted, `trim` |
| Second resonator centre after trim, in the fixture | within 0.3% | 0.006 | 0.049 | 0.096 | 0.086 | res1 extracted, `trim` |
| Centre shift from 1.2 V to the corner's supply (first, second) | | 0, 0 | -0.089, -0.081 | -0.087, -0.073 | +0.081, +0.071 | res1 extracted, `trim` (%) |
| Q codes left at the nearer end (first, second) | at least 2 | 6, 7 | 7, 7 | 3, 3 | 6, 6 | res1 extracted, `trim` |
| IM3 of the first resonator, 200 mVpp tones | at most -60 dBc | -63.4 | -61.3 | -58.4 | -58.7 | res1 extracted, `im3` |
| Phase margin, differential loops (first, second) | at least 45 deg | 59.3, 56.4 | 58.6, 55.8 | 65.3, 62.6 | 59.4, 55.6 | res1 extracted, `stability` |
| Phase margin, common-mode loops (first, second) | at least 45 deg | 53.2, 54.5 | 56.3, 57.8 | 52.8, 54.7 | 48.3, 49.3 | res1 extracted, `stability` |
| Phase margin of the VCM buffer, 0 to 20 pF | at least 45 deg | 81.7 | 78.3 | 80.4 | 81.9 | res1 extracted, `stability` |
| Smallest Vds - Vdsat in each OTA (first, second) | at least 0 V | 0.101, 0.101 | 0.052, 0.052 | 0.031, 0.031 | 0.073, 0.073 | res1 extracted, `stability` |
| OTA back at its operating point after both outputs at VDD | at most 2 us | 0.59, 0.44 | 0.85, 0.64 | 0.63, 0.50 | 0.43, 0.32 | res1 extracted, `startup` |
| Comparator decision valid, inputs of 1 mV down to 0 | at most 20 ns | 1.50 | 3.04 | 2.48 | 1.06 | schematic, `cmp` |
| Supply current powered down, IBIAS off | at most 5 uA | | | | 2.21 | res1 extracted, `pdown` |
| Common-mode error 2 us after enable | at most 10 mV | 1.3 | 0.3 | 0.8 | 2.6 | res1 extracted, `wake` |
| Bias current error 2 us after enable, every block's operating currents | at most 2% | 0.05 | 0.08 | 0.09 | 0.11 | res1 extracted, `wake` |
| READY after enable | 24 clocks | 24 | 24 | 24 | 24 | res1 extracted, `wake` |
| Sequencer bench failures, unknown outputs after reset | 0 | 0, 0 | | | | Icarus, `seq` |
| Sequencer routing violations, setup and hold slack (slow and fast, 5% derate) | 0, at least 0 ns | 0, 20.8 ns, 0.13 ns | | | | OpenROAD, `flow` |
| First resonator drawn: DRC items, LVS, area, wiring | 0, match | 0, match, 0.407 mm2, 6.02 pF | | | | layout, `signoff/res1.toml` |
| First resonator centre after trim, in its own fixture | within 0.3% | 0.022 | 0.040 | 0.063 | 0.064 | res1 extracted, `trim` in `signoff/res1.toml` |
| First resonator code and Q code | 10 to 501, 2 to 13 | 220, 6 | 51, 8 | 31, 3 | 444, 6 | res1 extracted, `trim` in `signoff/res1.toml` |
| Largest step back at a carry of the centre trim | | 0 | 0 | 0 | 0 | res1 extracted, `trim` in `signoff/res1.toml` (LSB) |

The specification's ranges also allow fast transistors with bcs passives at -40 C, where the
resonators need the most damping from the Q trim. The loop bench runs there too, at 1.2 and
1.32 V, with the codes searched there at 1.2 V (codes 469 and 495, Q codes 12 and 13):

| Figure at ff, bcs passives, -40 C | Limit | 1.2 V | 1.32 V | From |
|---|---|---|---|---|
| SNDR of the whole circuit, 1024 clocks | at least 58 dB | 61.6 | 65.5 | res1 extracted, `loop` (4) |
| Closest approach of a resonator output to a rail | at least 0.15 V | 0.23 | 0.22 | res1 extracted, `loop` |
| Q inside the loop, first and second resonator (fitted) | abs at least 200 | 4769, 356 | -529, 5281 | res1 extracted, `loop` |

(1) Every bench of `signoff/globand.toml` simulates the first resonator as extracted from
its drawn layout (capacitances only, flat), with equal parallel instances folded into one
with m, and finds its devices and nets by their terminals and names
(doc/res1_layout.rst). The second resonator and the other blocks are schematics; the second
resonator keeps the estimated wire loads of a floor plan like the first one's. In the
previous CI run, with the first resonator's schematic and its estimated wire loads (commit
bfe07a4), the SNDR read 61.5, 66.9, 68.1 and 64.0 dB and IM3 -66.6, -62.6, -59.2 and
-55.5 dBc at the four corners.

(2) On the plate schematics the loop deck stopped now and then with "timestep too small" a
nanosecond or two after a rising clock edge, while the comparator regenerates, when ngspice's
trtol was put back to 7 for the co-simulated deck. The bench keeps trtol at 1, which takes
171.5 to 179 time points a clock (CI run of commit c72fcd7) against 116 to 118, and runs through at every corner
(doc/design_failures.rst).

(3) Both resonators read 0.10 to 0.25% lower inside the loop than the fixture at the same
codes and supply at tt, ss_cold and ss_hot, and 0.02 and 0.14% lower at ff_hot, most where
the supply is low, and the in-loop centre rows are missed. Most
of it is the deck's integration: on the plate schematics at ss_hot a 0.5 ns step instead of
2 ns read both centres 0.16% higher (-0.112 and -0.142% over 140 clocks). A shorter step does
not fit the loop bench's CPU budget (doc/design_failures.rst).

(4) These transients carry no device noise, because ngspice's devices are silent in a
transient, so the SNDR figures hold quantisation noise and distortion only. The first
resonator's thermal noise, estimated with a .noise run of the resonator in place at tt, by
itself limits the SNR at -6 dBFS below the specification's 62 dB. No bench of the project
runs .noise yet.

The trim codes are searched at 1.2 V in a fixture that carries the loop's own loads: the
quads with their switches held in one state, the wire loads of the core, the direct path's
summing resistors and the next resonator's input resistor, all read from the design
netlists. Each loop run then fits both resonators' centre and Q from its own record (the
outputs sampled at the clock edges against the decisions and the tone, `scripts/inloop_fit.py`).
Before the redraw both resonators sat 0.03 to 0.10% below what the fixture reads at the same
codes and supply, and most of that was the loop deck's own integration: Gear's second order
lowers a resonance by (w h)^2 / 3 at the 2 ns steps that cover most of each clock, and over
312 clocks at ss_cold the trapezoidal rule read both resonators 0.12 to 0.14% higher. The
trapezoidal rule rings on the stiff gate nodes of the DAC's clock logic and stopped the whole
loop at tt and ss_cold, so the deck stays on Gear (3).

Every deck that starts the circuit without a DC operating point (loop, wake, pdown, im3)
starts each trim midpoint at its own DC level, solved once a corner from a deck of every
unit's switch and pseudo-resistors at each state. An off unit's midpoints sit at 0.44 to
0.72 V at tt and at 0.82 to 1.30 V at ff_hot, and an on unit's near VSS.

The pdown figure at ff_hot splits into 0.72 uA of logic and 1.49 uA of analog current. Before the
trim units' NMOS pseudo-resistors were replaced by PMOS ones, the analog part read 3.29 uA. The
comparator deck (`cmp`) runs five comparators side by side with inputs of 1 mV, 100 uV,
10 uV, 1 uV and 0 after either previous decision. At every corner each one gives valid
levels well before the retiming edge. The DAC, direct-path and bias decks (`rfdac`,
`eldac`, `bias`) have no row, so CI does not run them. Every resonator, comparator, DAC,
bias and power-down bench was also run once at eight crossings of supply, temperature and
passive corner, with the first resonator extracted (doc/crossed_corners.rst).

The last whole `.ci/run` (commit e3ab9f6, which changed only documents after c72fcd7 and
gave every figure above to the digits shown) took 75.3 minutes of wall time on eight cores
with nothing else running, one ngspice thread a run; that of c72fcd7 took 78.2. Set-up,
build and tests took the first 4 minutes. `signoff/globand.toml` then starts all of its 33
runs at once (`-j 64`), and every bench but `loop` runs under `nice`, so the six loop runs
each keep a core (99% of one, read with `ps` 23 minutes into the run of c72fcd7) and the rest
share the other two; `signoff/res1.toml` runs beside it under `nice` and ended 26 minutes
after the start. The loop runs ended 67 to 70 minutes after the start and the planted
faults' reruns took the last 4.4 minutes. Times in the run of e3ab9f6:

| Bench | Ended, minutes after the runs started | CPU |
|---|---|---|
| `loop`, 1080 clocks with the in-place trim search | 63 to 66 at the six conditions | 62 to 65 CPU-minutes a run (3,713 to 3,904 s in the deck) |
| `im3` with its trim search | 64 | |
| `wake` (trim search, settled run and wake-up run) | 56 to 58 | 516 to 562 s a run |
| `stability` with its trim search and the VCM buffer | 24 to 40 | |
| `trim` | 34 to 37 | searches of 26 to 52 s a resonator |
| `pdown` (ff_hot) | 27 | 150 s |
| `startup` | 12 to 14 | |
| `cmp`, `seq` | under 1 | |
| `flow` | 15 | |

The niced benches' wall times are set by the cores that the loop runs leave them, not by their
own cost. In a test of that arrangement six copies of the loop deck's first 40 clocks took
106 to 118 s each side by side, and 110 to 123 s with thirty niced copies of the same deck
beside them (build/diag15/contention). The loop bench misses its budget of 45 CPU-minutes a
corner (loop_cpu in `signoff/pending`), and the whole run sits at the 75 minutes that the
plan aims at (75.3 and 78.2 in the two runs), inside the 120 after which CI does not land.

## Use

Set-up and the main run (the sign-off of every configuration in `signoff/`):

```
make setup && make all && make signoff
```

Tests, after `make all`, because one of them extracts the drawn first resonator with
`signoff extract`:

```
python3 -m pytest -q tests
```

The project needs `signoff`, the sign-off command installed on the design machines (read
`signoff help`). Only a run whose last line is SIGNOFF PASS is signed off. A run that ends
SIGNOFF OPEN has every failing item listed in `signoff/pending`, with its reason. The
project also needs ngspice 45 with its XSPICE code models, Icarus Verilog, Yosys with
read_slang, OpenROAD with its flow scripts in `$FLOW_HOME`, and the IHP SG13G2 kit in
`$PDK_ROOT`. `.ci/run` installs the Python packages in `requirements.txt` and the Debian
packages it uses, runs the tests and then `signoff run` on each configuration.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| INP, INN | in | IF input into rppd, driven from 50 Ohm per side, common mode at VCM within 30 mV, 0 dBFS = 0.5 V peak differential; up to 0.3 uA DC flows out of each pin (the resonators' common mode sits above VCM, doc/resonator_plan.rst) |
| REFP, REFN | in | 8 MHz sine, driven from 50 Ohm per side, 0.4 V peak differential, common mode at VCM within 30 mV, rising zero crossing at the falling edge of CLK within 1 ns; up to 2 uA DC flows out of each pin |
| VCM | out | about 0.30 V, common mode for the radio's IF and reference drivers; load at most 20 pF and 2 uA |
| CLK | in | 8 MHz, 50% duty within 2% |
| IBIAS | in | 10 uA sunk by the macro; 0 when the radio turns it off |
| EN | in | enable, launched by the radio from the falling edge of CLK; low at power-up |
| TRIM1[8:0], TRIM2[8:0] | in | static centre trims of the two resonators, from the radio's factory table |
| QTRIM1[3:0], QTRIM2[3:0] | in | static Q trims, from the same table |
| DOUT | out | bitstream, changes after the falling edge of CLK; 6 MHz appears at -fs/4, so mix with 1, j, -1, -j (6.010 MHz lands at +10 kHz) |
| READY | out | high from the 24th rising edge of CLK after EN rises (25th if EN changes inside the synchroniser's setup window) |

Every whole-circuit result here was made with 50 Ohm per side on INP, INN, REFP and REFN.
The pins feed the resonators' own resistor networks, so the driver's impedance is part of the
loop. In a whole-circuit run at tt on the schematics, outside CI, an ordinary 1 kOhm IF driver
and a 200 Ohm reference driver per side made the circuit miss both the SNDR row and the
rail-margin row.

## Repository

| Folder | Contents |
|---|---|
| design/ | one SPICE subcircuit a block, and the top level `globand.spice` |
| rtl/ | the sequencer and its testbench |
| bench/ | ngspice decks and the command benches: whole circuit (`loop`, `wake`, `pdown`), resonators (`trim`, `stability`, `im3`, `startup`) |
| scripts/ | loop mapping, gm/ID and delay tables, spectrum measurement, the ngspice runner, the resonator fixture, the netlist reader for schematics and flat extractions, the in-place trim search, the in-loop resonator fit |
| layout/ | the gdstk script that draws the first resonator, its wiring summary and its Makefile (`make layout`, part of `make all`) |
| flow/ | OpenROAD configuration of the sequencer and its run script |
| signoff/ | `globand.toml` (the macro, with the first resonator extracted from its layout), `res1.toml` (the drawn first resonator), the copied limits, the bench lists and `pending` |
| tests/ | pytest, with `cases/`, `fixtures/` and `faults/` |
| doc/ | resonator plan, first resonator layout, design review, design failures, resonator attempts, crossed corners, plots |
