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
half a clock and is taken up by a direct path into the quantizer.

## Results

Every figure below comes from one `signoff run signoff/globand.toml` on 2026-12-20, on
the schematics with estimated wire loads (no block is drawn yet), at the corner named.
tt is 1.2 V and 27 C, ss_cold 1.08 V and -40 C, ss_hot 1.08 V and 85 C, ff_hot 1.32 V and
85 C. The real-number model does not exist yet, so no model figure is given.

| Figure | Limit | tt | ss_cold | ss_hot | ff_hot | From |
|---|---|---|---|---|---|---|
| SNDR of the whole circuit, 1024 clocks, -6 dBFS at 6.010 MHz | at least 58 dB | 60.1 | 58.9 | no value (1) | 63.1 | schematic, `loop` |
| Tone gain over 128 clocks (not yet compared with the model) | | 0.28 dB | 0.20 dB | no value (1) | -0.03 dB | schematic, `loop` |
| Closest approach of a resonator output to a rail | at least 0.15 V | 0.27 | 0.26 | no value (1) | 0.23 | schematic, `loop` |
| Power while converting | at most 7 mW | 2.63 | | | | schematic, `loop` |
| First resonator centre after trim | within 0.3% | 0.027 | 0.146 | 0.121 | 0.047 | schematic, `trim` (2) |
| Second resonator centre after trim | within 0.3% | 0.031 | 0.085 | 0.062 | 0.043 | schematic, `trim` |
| Q after trim, first and second resonator | abs at least 200 (budget) | -16500, -2700 | 667, 751 | 95, 88 (3) | 2140, 5010 | schematic, `trim` |
| IM3 of the first resonator, 200 mVpp tones | at most -60 dBc | -51.5 | -53.7 | -51.0 | -44.8 | schematic, `im3` (2) |
| Phase margin, differential loops (first, second) | at least 45 deg | 57.2, 58.9 | 59.0, 60.6 | 64.6, 66.3 | 54.7, 57.0 | schematic, `stability` |
| Phase margin, common-mode loops (first, second) | at least 45 deg | 59.6, 60.3 | 62.4, 62.8 | 58.9, 59.4 | 56.1, 57.3 | schematic, `stability` |
| Supply current powered down, IBIAS off | at most 5 uA | | | | 2.70 | schematic, `pdown` |
| Common-mode error 2 us after enable | at most 10 mV | 7.4 | 2.8 | 7.6 | 12.5 | schematic, `wake` |
| Bias current error 2 us after enable | at most 2% | 0.000 | 0.000 | 0.000 | 0.000 | schematic, `wake` |
| READY after enable | 24 clocks | 24 | 24 | 24 | 24 | schematic, `wake` |
| Sequencer bench failures, unknown outputs after reset | 0 | 0, 0 | | | | Icarus, `seq` |
| Sequencer routing violations, setup and hold slack (slow and fast, 5% derate) | 0, at least 0 ns | 0, 20.8 ns, 0.13 ns | | | | OpenROAD, `flow` |

(1) At ss_hot the whole-circuit transient stops with "timestep too small" 108 us into the
record, so the loop bench gives no figure there. (2) The specification judges these rows
on the first resonator's extracted layout, which is not drawn yet; the figures are from
its schematic. (3) At ss_hot both Q trims sit at code 0 and cannot reach the budget's
abs(Q) of 200. Every open item, with its reason, is in `signoff/pending`.

The pdown figure at ff_hot splits into 0.72 uA of logic and 1.98 uA of analog current.
The comparator, DAC, direct-path and bias blocks also have their own decks (`cmp`,
`rfdac`, `eldac`, `bias`), which no row uses. They were run once at tt while designing:
the comparator resolves 1 mV in 0.85 ns (1.69 ns at ss_cold), each DAC path's pulse
amplitude is within 0.01% of V_REF/R, the direct path steps the summing node by
-27.3 mV, and VCM is 0.300 V.

CPU time of each bench at tt, one ngspice thread:

| Bench | CPU time |
|---|---|
| 16-clock pilot of the whole-circuit deck (`make pilot`) | 44 s |
| `loop`, 1080 clocks with the trim search | 51 min |
| `wake` (settled run and wake-up run) | 5.3 min |
| `pdown` (ff_hot) | 1.8 min |
| `trim` | 1.5 min |
| `stability` with its trim search | 1.7 min |
| `im3` | 7.6 min |
| `seq`, `flow` | under 1 s, about 50 s |

The whole `signoff run` took 56 minutes of wall time on eight cores.

## Use

Set-up and the main run (the sign-off of every configuration in `signoff/`):

```
make setup && make all && make signoff
```

Tests:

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
| INP, INN | in | IF input into rppd, common mode at VCM within 30 mV, 0 dBFS = 0.5 V peak differential |
| REFP, REFN | in | 8 MHz sine, 0.4 V peak differential, common mode at VCM within 30 mV, rising zero crossing at the falling edge of CLK within 1 ns |
| VCM | out | about 0.30 V, common mode for the radio's IF and reference drivers; load at most 20 pF and 2 uA |
| CLK | in | 8 MHz, 50% duty within 2% |
| IBIAS | in | 10 uA sunk by the macro; 0 when the radio turns it off |
| EN | in | enable, launched by the radio from the falling edge of CLK; low at power-up |
| TRIM1[8:0], TRIM2[8:0] | in | static centre trims of the two resonators, from the radio's factory table |
| QTRIM1[3:0], QTRIM2[3:0] | in | static Q trims, from the same table |
| DOUT | out | bitstream, changes after the falling edge of CLK; 6 MHz appears at -fs/4, so mix with 1, j, -1, -j (6.010 MHz lands at +10 kHz) |
| READY | out | high from the 24th rising edge of CLK after EN rises (25th if EN changes inside the synchroniser's setup window) |

## Repository

| Folder | Contents |
|---|---|
| design/ | one SPICE subcircuit a block, and the top level `globand.spice` |
| rtl/ | the sequencer and its testbench |
| bench/ | ngspice decks and the command benches of the whole circuit |
| scripts/ | loop mapping, gm/ID and delay tables, spectrum measurement, trim search |
| flow/ | OpenROAD configuration of the sequencer and its run script |
| signoff/ | `globand.toml`, the copied limits, the bench lists and `pending` |
| tests/ | pytest, with `cases/`, `fixtures/` and `faults/` |
| doc/ | design review, design failures, plots |
