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

Every figure below comes from one `.ci/run` on a fresh clone on 2026-12-23 (commit bfe07a4), at the corner
named: `signoff run signoff/globand.toml` on the schematics with the estimated wire loads of
the drawn floor plan, and `signoff run signoff/res1.toml` on the drawn first resonator. tt is
1.2 V and 27 C, ss_cold 1.08 V and -40 C, ss_hot 1.08 V and 85 C, ff_hot 1.32 V and 85 C. The
real-number model does not exist yet, so no model figure is given. Every open item, with its
reason, is in `signoff/pending`.

| Figure | Limit | tt | ss_cold | ss_hot | ff_hot | From |
|---|---|---|---|---|---|---|
| SNDR of the whole circuit, 1024 clocks, -6 dBFS at 6.010 MHz | at least 58 dB | 61.5 | 66.9 | 68.1 | 64.0 | schematic, `loop` (2) (4) |
| Tone gain over 128 clocks (not yet compared with the model) | | -0.14 | -0.16 | -0.25 | 0.14 | schematic, `loop` (dB) |
| Closest approach of a resonator output to a rail | at least 0.15 V | 0.25 | 0.23 | 0.27 | 0.26 | schematic, `loop` |
| Power while converting | at most 7 mW | 4.01 | 3.22 | 3.44 | 4.79 | schematic, `loop` |
| First resonator centre inside the loop (fitted) | within 0.1% at tt, 0.15% | -0.160 | -0.269 | -0.256 | -0.029 | schematic, `loop` (3) |
| Second resonator centre inside the loop (fitted) | within 0.1% at tt, 0.15% | -0.203 | -0.287 | -0.347 | -0.046 | schematic, `loop` (3) |
| Q inside the loop, first and second resonator (fitted) | abs at least 200 | 259, 687 | 267, 1738 | 240, 474 | 1265, -310 | schematic, `loop` |
| First resonator centre after trim, in the fixture | within 0.3% | 0.004 | 0.044 | 0.032 | 0.066 | schematic, `trim` (1) |
| Second resonator centre after trim, in the fixture | within 0.3% | 0.006 | 0.049 | 0.096 | 0.086 | schematic, `trim` |
| Centre shift from 1.2 V to the corner's supply (first, second) | | 0, 0 | -0.092, -0.081 | -0.084, -0.073 | +0.092, +0.071 | schematic, `trim` (%) |
| Q codes left at the nearer end (first, second) | at least 2 | 7, 7 | 6, 7 | 4, 3 | 7, 6 | schematic, `trim` |
| IM3 of the first resonator, 200 mVpp tones | at most -60 dBc | -66.6 | -62.6 | -59.2 | -55.5 | schematic, `im3` (1) |
| Phase margin, differential loops (first, second) | at least 45 deg | 63.5, 56.6 | 62.4, 56.0 | 69.0, 62.9 | 62.8, 55.8 | schematic, `stability` |
| Phase margin, common-mode loops (first, second) | at least 45 deg | 58.8, 54.8 | 61.4, 58.0 | 58.6, 54.9 | 54.2, 49.6 | schematic, `stability` |
| Phase margin of the VCM buffer, 0 to 20 pF | at least 45 deg | 81.7 | 78.3 | 80.4 | 81.9 | schematic, `stability` |
| Smallest Vds - Vdsat in each OTA (first, second) | at least 0 V | 0.101, 0.101 | 0.052, 0.052 | 0.031, 0.031 | 0.073, 0.073 | schematic, `stability` |
| OTA back at its operating point after both outputs at VDD | at most 2 us | 0.60, 0.44 | 0.85, 0.64 | 0.64, 0.50 | 0.44, 0.32 | schematic, `startup` |
| Comparator decision valid, inputs of 1 mV down to 0 | at most 20 ns | 1.50 | 3.04 | 2.48 | 1.06 | schematic, `cmp` |
| Supply current powered down, IBIAS off | at most 5 uA | | | | 2.22 | schematic, `pdown` |
| Common-mode error 2 us after enable | at most 10 mV | 1.3 | 0.3 | 0.8 | 2.6 | schematic, `wake` |
| Bias current error 2 us after enable, every block's operating currents | at most 2% | 0.09 | 0.12 | 0.11 | 0.10 | schematic, `wake` |
| READY after enable | 24 clocks | 24 | 24 | 24 | 24 | schematic, `wake` |
| Sequencer bench failures, unknown outputs after reset | 0 | 0, 0 | | | | Icarus, `seq` |
| Sequencer routing violations, setup and hold slack (slow and fast, 5% derate) | 0, at least 0 ns | 0, 20.8 ns, 0.13 ns | | | | OpenROAD, `flow` |
| First resonator drawn: DRC items, LVS, area, wiring | 0, match | 0, match, 0.407 mm2, 6.02 pF | | | | layout, `signoff/res1.toml` |
| First resonator centre after trim, on its extraction | within 0.3% | 0.022 | 0.040 | 0.063 | 0.064 | extracted layout, `trim` in `signoff/res1.toml` |
| First resonator code and Q code on its extraction | 10 to 501, 2 to 13 | 220, 6 | 51, 8 | 31, 3 | 444, 6 | extracted layout, `trim` in `signoff/res1.toml` |
| Largest step back at a carry of the centre trim, on the extraction | | 0 | 0 | 0 | 0 | extracted layout, `trim` in `signoff/res1.toml` (LSB) |

The specification's ranges also allow fast transistors with bcs passives at -40 C, where the
resonators need the most damping from the Q trim. The loop bench runs there too, at 1.2 and
1.32 V, with the codes searched there at 1.2 V (Q codes 13 and 13):

| Figure at ff, bcs passives, -40 C | Limit | 1.2 V | 1.32 V | From |
|---|---|---|---|---|
| SNDR of the whole circuit, 1024 clocks | at least 58 dB | 58.9 | 62.1 | schematic, `loop` (4) |
| Closest approach of a resonator output to a rail | at least 0.15 V | 0.22 | 0.24 | schematic, `loop` |
| Q inside the loop, first and second resonator (fitted) | abs at least 200 | 351, 343 | 3789, 1970 | schematic, `loop` |

(1) The specification judges these rows on the first resonator's extracted layout. res1 is
drawn on cmim plates and its centre is met on its extraction at every corner in
`signoff/res1.toml` (doc/res1_layout.rst). Every bench of `signoff/globand.toml` can now read
a flat extraction, finding its devices and nets by their terminals and names and folding its
parallel plates and fingers into one instance each, but res1's layout key is still not in
`signoff/globand.toml`, so these rows use the schematic with the estimated wire loads of the
drawn floor plan. On the extraction the loop bench ran too long for CI (signoff/pending,
doc/design_failures.rst). Single runs on the extraction with the present Rx read IM3 of
-63.4 dBc at tt (`signoff sim` of `im3` with the layout key, run build/diag14/im3_klu) and
an SNDR of 72.7 dB at ss_cold (run build/diag14/loop_ss_cold).

(2) On the plate schematics the loop deck stopped now and then with "timestep too small" a
nanosecond or two after a rising clock edge, while the comparator regenerates, when ngspice's
trtol was put back to 7 for the co-simulated deck. The bench keeps trtol at 1, which takes
172 to 180 time points a clock against 116 to 118, and runs through at every corner
(doc/design_failures.rst).

(3) Both resonators read 0.09 to 0.25% lower inside the loop than the fixture at the same
codes and supply, most where the supply is low, and the in-loop centre rows are missed. Most of it is the deck's integration: at ss_hot a 0.5 ns step instead of 2 ns
reads both centres 0.16% higher (-0.112 and -0.142% over 140 clocks), which leaves 0.06 and
0.09% against the fixture, as before the redraw. A shorter step does not fit the loop
bench's CPU budget yet (doc/design_failures.rst).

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
loop at tt and ss_cold, so the deck stays on Gear. On the plate schematics the offset is 0.09
to 0.25% (3).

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
passive corner (doc/crossed_corners.rst).

Wall time of each bench in that `.ci/run` (commit bfe07a4, 74.4 minutes and 390 CPU-minutes
in all on eight cores, with nothing else running), one ngspice thread a run.

| Bench | Time a corner |
|---|---|
| `loop`, 1080 clocks with the in-place trim search | 48 to 51 min at the four corners, 43 to 44 min at ff with bcs passives at -40 C (42 to 49 CPU-minutes) |
| `im3` with its trim search | 8 to 9 min |
| `wake` (trim search, settled run and wake-up run) | 6 to 7 min |
| `pdown` (ff_hot) | 1 min |
| `trim` | 4 min |
| `stability` with its trim search and the VCM buffer | 1 to 2 min |
| `startup` | under 1 min |
| `trim` on res1's extraction (`signoff/res1.toml`) | about 2 min |

These times are from that run. Since then `.ci/run` starts every run of
`signoff/globand.toml` at once and runs every bench but `loop` under `nice`, and no whole run
has been timed on that arrangement. The loop runs are the critical path. Set-up, build and tests take the first 4 minutes, and the
four loop runs at the locked corners start at once and end 49 to 51 minutes later. The two runs
at ff with bcs passives at -40 C are started 24 minutes in, after the shorter benches, and end
at 72 minutes, and the planted faults' reruns take the last 2. The loop bench keeps trtol at 1
(2) and misses its budget of 45 CPU-minutes a corner at the four locked corners. The whole run
takes 74.4 minutes, just inside 75.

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
| signoff/ | `globand.toml` (the macro on its schematics), `res1.toml` (the drawn first resonator), the copied limits, the bench lists and `pending` |
| tests/ | pytest, with `cases/`, `fixtures/` and `faults/` |
| doc/ | resonator plan, first resonator layout, design review, design failures, resonator attempts, crossed corners, plots |
