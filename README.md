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

RESULTS_TABLE

## Use

Set-up and the main run (the sign-off of every configuration in `signoff/`):

```
make all && make signoff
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
