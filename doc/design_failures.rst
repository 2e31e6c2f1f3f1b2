Design failures
===============

Each entry is a failure met while building GLOBAND, with its cause and the fix that went in.

Tone measurement read 14 dB low
-------------------------------

The first spectrum script integrated noise over 50 kHz on each side of 6 MHz and gave
60.8 dB for the ideal prototype, where 75 dB was expected. The specification's band is
50 kHz wide in all, so the noise band is 25 kHz on each side of the centre. A first
version also counted the tone's negative-frequency image as noise, which gave 0 dB. The
script now mixes the bitstream to complex baseband and integrates the residual over
plus and minus 25 kHz only, and its tests hold the ideal prototype between 71 and 80 dB.

Input path overloaded the loop
------------------------------

The first behavioural run of the mapped loop put the IF into the first resonator through
10 kOhm, and the states grew to kilovolts. The first DAC path into that resonator is a
112 kOhm resistor, so the input was some twenty times stronger than the feedback. The
input resistor is now calibrated in ``scripts/mapping.py`` so that a -6 dBFS tone leaves
a tone of 0.5 in the bitstream. It enters at the mid node with the DAC, where it needs
a smaller resistor than at the virtual ground and so adds less noise.

Sequencer bench saw unknowns that were not there
------------------------------------------------

Icarus 13 returns 1 from ``$isunknown`` on a concatenation of nets even when every bit
is known, which gave 231 false unknown outputs. The reset test now reduces the outputs
with ``^`` and compares the result with ``1'bx``. The same bench first declared EN with
an initial value of 0, so there was no falling edge at time zero, the asynchronous clear
never ran and every output stayed X. EN is now driven from X to 0 in the initial block.

Cell netlist wired the clock gate wrongly
-----------------------------------------

Yosys cannot parse the kit's Verilog models, so its ``write_spice`` took the port order
from Liberty and left out the supply pins. It wrote ``sg13g2_lgcp_1`` as CLK, GATE, GCLK,
while the kit's subcircuit is GCLK, CLK, GATE, VDD, VSS. ``scripts/synth_seq.sh`` now
writes the SPICE netlist from Yosys's JSON in the order of each kit ``.subckt`` line.

Mixed-signal bridges added 2 ns of delay
----------------------------------------

XSPICE's ``adc_bridge`` and ``d_cosim`` each default to a 1 ns delay, which would have
moved the sequencer's outputs by 2 ns against the transistor decks. The fragment that
co-simulates the sequencer sets 1 ps on the bridges and 100 ps on the model.

Comparator favoured flipping its last decision
----------------------------------------------

The first SR latch hung NOR gates straight on the StrongARM outputs, and their load
depended on the latch's state. A +1 mV input after a 1 was decided 0, an offset of more
than 1 mV that followed the previous decision. Identical inverters now sit between the
StrongARM outputs and a NAND latch, and the ``cmp`` deck tests the sequence -1, +1, +1,
-1, -1 mV so each decision follows both the other one and itself.

Bias mirrors ran 14% high
-------------------------

Mirrors with 1 um length ran in weak inversion, and their outputs sit 0.3 V above the
diode, so each block got 11.4 uA and VCM came out at 0.345 V. Long strong-inversion
units (NMOS 2u/4u, PMOS 16u/4u) give 10.12 uA and 0.300 V at tt (``bias`` deck).

DAC pulse peak read from switch spikes
--------------------------------------

At each change of decision, charge from the quad's switch gates makes spikes of about
0.1 mA for about 0.5 ns. DP and DN cross together, so the net charge is below 0.04 fC,
but the first ``rfdac`` deck took the spikes as the pulse peak. Its peak windows now skip
2.5 ns at each edge.

Sequencer flow: core too narrow, buffers removed
------------------------------------------------

A 55 um core stopped the power grid (PDN-0185) because the TopMetal straps need a wider
core, so the die is now 95 um with a 60 um core. Timing-driven placement removed the four
output buffers of the RTL and port buffering put ``buf_1`` cells in their place. The
buffers are marked ``dont_touch`` before floorplanning. The clock gate must stay free,
because marking it too broke clock-tree building (ODB-0370). The platform read a clock
period of 0 from the SDC's Tcl variable, so ``ABC_CLOCK_PERIOD_IN_PS`` is set to 125000.

Resonator Q of 11 with the first OTA
------------------------------------

The virtual-ground node sees Gt + Gx, about 0.42 mS, so an OTA with an open-loop gain of
108 damped the resonator to a Q of 11. NMOS load cascodes, a 0.5 um PMOS input pair at a
gm/ID of 18 and a 5 mS output stage give 51 dB, and Rx was recomputed for the rest.

Nulling resistor above 1/gm1
----------------------------

A 1 kOhm Miller nulling resistor is larger than 1/gm of the input pair, so the gain
flattened and crossed unity at 1.6 GHz with no phase margin. It is now 500 Ohm.

Q trim steps broke at a high-impedance tap
------------------------------------------

The Q trim first switched 384 kOhm rppd branches from a tap at Rx/32. Their body
capacitance of about 70 fF is comparable to the resistance at 6 MHz, so the binary steps
broke (the step from code 7 to 8 was 5 LSB) and the centre moved with the Q code. The
tap now sits 85 Ohm from X (1/128 of Rx) and the branches are 28 to 223 kOhm, which
gives steps of 0.001 in 1/Q.

CMFB offset of -30 mV
---------------------

The CMFB mirror ratio left the output common mode 30 mV below VCM. Raising the fixed
load from 35 to 40 uA brought it to -4 mV. The common-mode loop gain is only about 7.

Operating points that never converge
------------------------------------

Neither a resonator in its bench nor the whole circuit finds a DC operating point:
gmin and source stepping fail, and in the whole circuit the RF DAC's quads (every switch
open in power-down) leave nodes with no DC path. The resonator benches use
``itl1=400 gminsteps=20``. The whole-circuit decks skip the operating point and ramp
the supply from zero over 50 ns, which is also how the macro starts.

Comparator latch drew 90 uA powered down
----------------------------------------

The first ``pdown`` run at ff_hot read 91.8 uA against the 5 uA limit. In power-down the
comparator's clock is gated, both inputs of its NAND latch sit high, and from the
supply ramp the two gates balanced at mid-rail (Q and QB both at 0.67 V) with their
crowbar current flowing. The second NAND now has PD_N as a third input, so Q is held low
in power-down. The same run then read 4.22 uA (``pdown`` bench, ff_hot).

Trim midpoints drifted through the tone record
----------------------------------------------

The first whole-circuit run read 58.4 dB at tt, where halves of the same record read 66
to 68 dB. The fitted tone's phase drifted by 2.8 mrad across the 1024 clocks, about
4.6 Hz, and one fit over the record left that drift in the residual. The deck started
from zero volts, and the midpoints of every trim unit that is off sit near VDD behind
gigaohm subthreshold NMOS. They crawled upward for the whole run, dragging the switch
junction capacitance and so the resonators' centres. In the macro they settle once,
milliseconds after the supply comes up and long before the first burst. The whole-circuit
decks now start those midpoints at VDD, and on-unit midpoints at VSS, with ``.ic``. The
next run, which also had the reworked resonators, read 63.7 dB (``loop`` bench, tt), so
the share of each change in the gain was not measured apart.

Resonators trimmed without the loop's loads
-------------------------------------------

The first trim fixture drove each resonator with the DAC resistors tied straight to VCM,
left out the quad switches and the wire loads at M and X, and ended R12 at VCM. Fitted from
the whole-circuit run at tt, both resonators sat 0.15 to 0.19% low inside the loop with
negative damping (Q of -229 and -116), where the fixture read +0.03% and Q above 2,000. The
fixture is now built from the design netlists themselves. It copies the core's wire
capacitors on the resonator's nets and follows each neighbour in from the shared ports, so
the quads (switches held in one state, REFP and REFN at VCM), the direct path's summing
resistors and the next resonator's input resistor are the ones in the circuit. With it the
in-loop centres at tt are -0.08% and -0.06% (312-clock ``loop`` run, tt). A gap of 0.07 to
0.14% between the fixture and the loop is still there at every corner, and its cause is not
found. An ideal bias current 5% high moves both centres by +0.13%, the comparator's input
load moves them by nothing, and the real bias block in the fixture brings the Q close to the
in-loop Q but moves the centres the wrong way. The untested suspects are the signal level
through the amplifier and R12's coupling back from the second resonator.

Comparator latch driven half-way at the slow corners
----------------------------------------------------

The whole-circuit run at ss_hot stopped with "timestep too small" 108 us in, about 1 ns
after a sampling edge. At ss the StrongARM outputs rise together and split near 0.53 V,
which is where the kit's inv_1 between them and the NAND latch switches. With the two
outputs tied in a diagnostic copy, both inverters sat at 0.62 V at ss_hot, and at ss_cold
both latch outputs went high. We widened the latch NMOS pair to 3 um, which lowers the
balance point to 0.48 to 0.53 V, and replaced each inverter with a 2 um PMOS over a
0.3/1 um NMOS that switches between 0.54 V (ss_cold) and 0.87 V (ff_hot). A pair that
hangs now leaves the latch holding its last decision. The ss_hot loop then ran through
(66.2 dB) and so did tt (62.1 dB). Note that the time step can still collapse during a
clean decision. It happened once at tt with a stacked-NMOS inverter, and twice with the old
comparator during the in-place trim work, so two runs that finish are evidence, not proof.

IM3 bench passed a resonator that was not running
-------------------------------------------------

With the trim midpoints started settled, the two-tone run at ss_cold started the first OTA
in its second state (both outputs near VDD, 213 uA against 1.02 mA in normal operation).
The tones came out at 0.1 mVpp instead of 200 mVpp, and the bench printed -126.7 dBc, which
meets the row. The bench now fails a run whose tones are more than 20% away from the level
that the AC run set. The same second state is what the ``startup`` bench finds at ss_cold
and ss_hot, so it is the OTA's fault to mend, and the IM3 row at ss_cold stays without a
figure until then.

OTA holds a second state at the slow corners
--------------------------------------------

The tail bleeders of the OTA (XMAL1 and XMAL2, gates at VCM) were added so that a first
stage pushed up with both outputs at VDD comes back. With both outputs tied to VDD through
bench switches and released, the OTA returns to its operating point at tt and ff_hot within
0.05 us, but at ss_cold and ss_hot it stays with its outputs near 1.07 V (``startup``
bench). At 1.08 V the bleeders cannot pull the first stage's outputs down far enough to turn
the output devices back on. A first version of the bench pushed 3 mA into each output, which
the output devices sank, so it never reached the second state at all. The reworked OTA in
the resonator attempts had the same fault.

In the reworked OTA the cause is the fold sink. With both outputs high the input pair is
off, and the fixed part of the sink (XMLF, 120 uA) was larger than the 80 uA PMOS load, so
the cascodes held an and ap low and the output devices on. The bleeders, whose gates sit
at VCM, carry too little at 1.08 V to make up the difference. The fixed sink is now 70 uA,
under the load, and the CMFB part 90 uA. With both outputs high the CMFB turns its part off
and the loads pull the output devices' gates up. Moved without other change, the larger
CMFB mirror left 47.9 and 44.2 deg of CM phase margin at ff_hot, so the CMFB pair now has
split tails with 5 kOhm between their sources, which gives 57.5 and 54.1 deg. Both OTAs then
recover in 0.92 and 0.67 us at ss_cold and 0.69 and 0.52 us at ss_hot (``startup`` bench).
Gating the bleeders from the CMFB's diode node instead also broke the second state, but the
bleeders then conducted in normal operation at ff_hot and left 46.6 and 42.5 deg of CM
phase margin at 6 um width, and 40.3 and 34.9 deg at 12 um.

VCM pulled up by the Q trim
---------------------------

With the reworked OTA the wake bench read VCM at 0.353 V in the whole circuit when settled,
and 16 mV higher again while the resonators were in reset (``wake`` at tt, 24.9 mV of
common-mode error). The outputs sit above VCM by design, and each Q-trim branch ran from
the Rx tap to VCM, so the branches that were on drove about 18 uA into the VCM buffer. Its
output resistance of about 3 kOhm turned that into 53 mV. The trim fixture holds VCM at
0.300 V through 1 kOhm, so the fixture and the loop also ran at different common modes.
Each Q bit is now a pair of branches joined through its switch, which carries no
common-mode current. VCM then reads 0.300 V settled and the common modes 2 us after
enable are within 1.2 mV at tt and 2.5 mV at ff_hot (``wake``, private runs wq and wr). The
Q codes found by the trim search did not move by more than one step (``trim`` at tt).
Shorting OUTP to OUTN and XP to XN in reset, instead of each output to its virtual ground,
was tried first and made it worse (108 mV at tt), because the OTA in reset then had no
common-mode reference at its inputs.

Sink bias settled too slowly for the wake row
---------------------------------------------

The output sinks' gates are fed from a diode through 300 kOhm and carry Cx and their own
gate capacitance, about 3 pF. At 2 us after enable the first resonator's sink current was
still 8.7% low (``wake`` at tt). A 100 kOhm feed left 3.1%, because the diode's 10 uA also
charges the gates. The feed is now shorted during reset by an NMOS switch from the reset
line, so the gates sit at the diode's voltage when the loop starts, and the 300 kOhm and its
corner at 6 MHz are unchanged. The worst bias error is then 1.5% at tt and 1.2% at ff_hot
(``wake``, private runs wr). At ss_cold it read 2.0% (``wake``, run final/wake_ss_cold),
and there the wake run's sink current was flat from 1.5 us on while the settled run's was
still rising, from 536 uA at 2.19 us to 627 uA at the end, against 639 uA in the wake run.
The settled run started out of reset, so its feeds were never shorted and charged through
300 kOhm for the whole run. The settled run now holds reset for its first microsecond, as
the sequencer does after a wake-up.

Wake bench ran the loop detuned
-------------------------------

The wake bench ran both resonators at mid codes (256 and Q code 8). With the 4x Q-trim step
that puts both resonators well into negative damping at ff_hot, and the settled run's second
resonator swung from 0.10 to 0.62 V per side until the time step collapsed at a clock edge
(5.375 us, private run wr). The bench now runs the same in-place trim search as the loop
bench and prints the codes it used.

Loop run stopped at a clock edge
--------------------------------

The loop bench on the reworked OTA before the differential Q trim stopped at tt with the
time step collapsing at 41.75 us, on a rising clock edge 334 clocks in (private run land),
after 55 CPU-minutes. The deck saves its waveforms only at the end, so the cause was not
seen. The design that followed was run again at every corner (see the README for the
result).

Resonators read low inside the loop
-----------------------------------

The loop bench's fit put both resonators 0.03 to 0.10% below the trim fixture's AC figure at
the same codes and supply, and res1 at ss_cold 0.21% low against a limit of 0.15%. The
fixture is an AC analysis and has no time step. The loop deck runs Gear's second order with a
2 ns largest step, and steps of that size cover nine tenths of every clock (accepted time
points of the CI run's ss_cold deck). Gear's second order lowers a resonance by about
(w h)^2 / 3, which is 0.19% at 6 MHz and 2 ns, while the trapezoidal rule lowers it by
(w h)^2 / 12, 0.05%, and adds no damping. Over 312 clocks at ss_cold with the same codes,
res1 read -0.239% with Gear and -0.103% with the trapezoidal rule, and res2 -0.136% and
-0.020%, against -0.134% and -0.027% in the fixture (private runs numint/nbase and
numint/ntrap2). With a 1 ns largest step the trapezoidal rule read -0.081% and +0.019%
(numint/ntrap1), so about 0.05% of step error is left at 2 ns, as expected. The
trapezoidal run at 2 ns also took 15% less CPU than Gear (1189 against 1394 s).

The whole loop did not run through with the trapezoidal rule. At tt it stopped at 14.88 us
and at ss_cold at 52.50 us, each time with the step too small less than 2 ns after a rising
clock edge (numint/full_tt, numint/full_ss_cold). A rerun of the tt deck that saved every
node from 14.869 us (numint/diag_tt) shows the internal gate nodes of the PSP devices in the
DAC's clock gate and retiming flip-flops ringing from step to step with a falling amplitude
(clk_retime +0.032, -0.012, +0.008 V), the trapezoidal rule's known ringing on stiff nodes,
until Newton failed. A Gear run with a 1 ns largest step also stopped, at 30.1 us at
ss_cold (numint/ngear1), and a clock source without breakpoints stopped at 28.5 ns
(numint/nsmooth). Gear's third order, which errs by 0.001% in frequency at 2 ns, took
about 2.5 times the CPU a clock (127 clocks in the time that the second order ran 312,
numint/nmax3) and was stopped. The loop deck stays on Gear's second order with a 2 ns
largest step, so its in-loop
centres read 0.12 to 0.14% below what the trapezoidal rule gives over the same 312 clocks.

Extracted first resonator far below 6 MHz
-----------------------------------------

The first AC run on res1's extraction peaked at 2.61 MHz. Two faults were behind it. The
operating point was no DC solution, because Newton fails on the kit's cmim (55 mOhm in series
with each plate) and ngspice's fallback transient ended latched on a circuit that the wiring
had made unstable. The trim search on an extraction now solves a copy without capacitors and
starts the AC run from that point. With a true operating point the landed drawing still sat
at 4.30 MHz with Q of -4.7 at code 128, against 6.55 MHz and Q of +79 for the same extraction
without its wiring capacitors (private runs ext/diag). The arrays add 1.1 to 1.6 fF of
plate-to-plate wiring beside every 4.1 fF unit, and the off trim units are bridged by their
midpoints' wiring. Shorter landings, shared tracks in Metal3 and a taller row cut the wiring
from 42.8 to 34.2 pF, and the trim bench then read 13.6% low at tt and 0.73% low at ff_hot,
both at code 0 with Q near -5 (``trim`` in ``signoff/res1.toml``, CI run of 2026-12-21).
The redraw on plates fixed it (next entries). Note that the 13.6% figure itself came from no DC
solution either: the 10 ns transient that started the AC run ignored its nodesets and started
from zero, so wherever Newton failed the search measured a resonator that was not at its
operating point.

Plate bits heavier than the unit bits
-------------------------------------

The first plates were sized from the cmim model alone, 6.56 um for 16 unit cells and 13.17 um
for 64. On their extraction the carry from code 15 to 16 stepped by 2.05 LSB in Cb and 1.87 LSB
in Cg instead of one, because the unit cells lose more of their weight to their
midpoints' wiring (1.8 to 6.6 fF on Cb's bits 0 to 3, 46 to 20% of their capacitors) than a
plate does (under 6%). A single switch
for each plate bit made it worse: its wiring was shared by 16 plates in bit 8 and by one in bit
4, and bit 8 of Cb came out 17 LSB heavy. We now give every pair of plates its own switch of
wsw/plates, run each column's bottom plate 6 um beyond its end plates, and cut the plates to
their extracted weight, 6.365 and 12.83 um. Every bit is then within 0.30 LSB of binary (first
resonator layout, weights table), and the trim bench finds no step back at any corner on the
extraction.

Trim midpoints lifted by the switches' gate leakage
---------------------------------------------------

The first operating point of the plate extraction that was a true DC solution read the
first resonator 0.62% off at ss_cold with the Q trim at its end, steps back of up to 18% at
the carries into bits 6 to 8, and no resonance at code 511. In the kit's model the trim
switch's gate leaks 565 pA at tt and 45 pA at ss_cold for the MSB's 15.2 um, while the NMOS
pseudo-resistors, at Vgs = 0, pass 24.5 pA at tt and only 29 fA at ss_cold. An on unit's
midpoints therefore rose until the leakage found a way out, to 0.39 to 0.82 V at ss_cold, and
the upper bits' switches were left with 0.26 V of gate drive (sweeps of the three devices
alone, runs ext/opdiag). The schematic's start, ngspice's transient fallback, never got near
that level, so it could not show the fault.

NMOS diodes from each midpoint to the off line held the midpoints under 0.17 V, but their gate
poly added 1.6 fF to every midpoint whatever the size of its bit, which broke the binary
weights (Cb's bit 8 came out 17.6 LSB heavy), and two more devices a unit would have added a
third to the device count of the whole-circuit deck. The fix replaces the NMOS
pseudo-resistors by PMOS ones with gate, drain and n-well on the off line and source on the
midpoint. They pull an on unit's midpoints under 0.23 V at ss_cold and leave an off unit's at
0.33 V or more, a midpoint sees only their source junction, and their width follows the
plates, so the bits stay binary. The device count is unchanged.

Drawn wiring over the budget on the mid nodes
---------------------------------------------

The plates' own bottom plates put about 126 fF on each M node, and the channel tracks that
span the row of plates bring MP and MN to 390 and 401 fF, against a budget of 150 fF each that
was set to leave the Q trim two codes at ss_cold. The wiring on M lowers the damping by
0.0064 to 0.0070 in 1/Q per 100 fF, so at ss_cold the Q search would have ended at code 13 or beyond.
A narrower row of plates would shorten the tracks, but the bottom plates alone take most of
the budget. We centred the Q trim on the drawn wiring instead: Rx is 1.5% longer in both
resonators, which moves the searched Q code by about -2.3. The extraction then leaves four Q
codes or more at every corner, and so does the schematic of the second resonator, which
carries the same estimated wire loads (runs me/rx at tt and ss_cold, me/trim_sch_rx_ss_hot and _ff_hot).


Cb's dummy plates drawn at Cg's length
---------------------------------------

A dummy plate takes the size of the fixed plate beside it, but the drawing script kept those
sizes by net name, and all four dummies are named VSS, so the last one (beside Cg, 32.75 um)
set all four. Cb's two dummies were drawn 4 by 32.75 um instead of 4 by 23.14 um, taller than
the plates they guard. LVS drops shorted dummies, so neither LVS nor the trim bench saw it. It
was found by reading the script while the layout was folded into fewer lines. The sizes are
now kept by position in the row, and the XOR against the previous GDS differs only at the two
dummies (MIM, Metal5 and TopMetal1 over 77 to 100 um2).


Start-up bench read a ringing resonator as a slow start
-------------------------------------------------------

The ``startup`` bench holds both OTA outputs at VDD, lets go and waits for the common and
differential output to settle within 10 mV. It ran every resonator at code 256 and Q code 8.
With the estimated wire loads of the plate floor plan and the longer Rx, Q code 8 leaves the
resonator slightly undamped at ss_cold, so a 6 MHz ringing grew from 1 mV to 13 mV over 10 us
and the bench failed with "not recovered 12 us after release" for both resonators (CI run of
2026-12-21 on commit a81510d), although the common mode was back at 0.288 V within 1 us. The
bench now runs at Q code 15, the damped end, as the ``im3`` bench does, because it tests the
OTA's operating point and not the resonance. At ss_cold both OTAs then recover in 0.85 and
0.64 us, and at tt in 0.60 and 0.44 us as before (run me/startup_q15).

Whole-circuit deck stops at a sampling edge on the plate schematics
-------------------------------------------------------------------

On the schematics of the redraw (plates, PMOS midpoint pseudo-resistors, longer Rx, the drawn
floor plan's wire loads) the loop deck stopped with "timestep too small" at a rising clock
edge at three corners of the CI run of 2026-12-21 on commit a81510d: at 113.000 us at tt
(trouble with node clk), 105.751 us at ss_cold (node inp_src) and 28.002 us at ss_hot, where
ngspice first warned that an rppd segment of the second resonator's Q trim (bit 1, N side, off
at Q code 5) was beyond its model's voltage range. ff_hot converted, at 62.3 dB. The previous
schematics converted at every corner, and every other bench of the sign-off holds on the new
ones.

Two recorded attempts, each on the loop bench at all four corners:

- rshunt of 1 TOhm on every node, aimed at the off units' midpoints, which are held only by
  leakage behind each cmim's 55 mOhm: the deck stopped at ss_cold at 13.6 us instead
  (run me/loop_rshunt).
- itl4 of 100 instead of 10, so that Newton takes more iterations at the edge before the
  step is cut: ss_hot stopped again at 28.002 us, after 1,313 iterations at the last time
  point (run me/loop_itl4).

The repeat at exactly 28.002 us at ss_hot says the failure is set by the circuit's state
there and not by chance in the decisions. Short runs of the deck at ss_hot to 30 us (240
clocks, diagnostic copies under build/diag) reproduced the stop at 28.002 us on the present
schematics and ran through to 30 us with any one of three substitutions in the second
resonator: its schematic before the redraw, its NMOS pseudo-resistors back in place of the
PMOS ones, or its first Rx. Each substitution also changes the trim codes and the trajectory,
so these runs do not name the cause. A saved record around the stop shows the comparator
deciding (its outputs switching from 28.0003 to 28.0012 us) and the master latch of a DAC
flip-flop toggling when Newton fails, and the rppd warnings start only once the solution has
diverged. A restart from the saved node voltages does not reproduce the stop, because the
compact models' internal nodes take no initial condition.

Third attempt, options of the simulator on the loop bench's own ss_hot deck run to 30 us
(runs me/loop_stop_ss_hot_*, one ngspice thread each):

=========================================  ==========================  =========  ===========
Deck                                       Result at 30 us             CPU s      Points a clock
=========================================  ==========================  =========  ===========
as the bench wrote it (trtol 7)            stops at 28.0017 us         288        118
gmin 1e-10 instead of 1e-12                stops at 28.0017 us         290        118
trtol 1 (no ``set xtrtol=7``)              runs through                472        174
cshunt 1e-17 F on every circuit node       runs through                312        116
cshunt 1e-16 F on every circuit node       runs through                325        117
=========================================  ==========================  =========  ===========

gmin left the run unchanged to the iteration (111,331 iterations in both), so it does not
reach the compact models. The decisions of the runs that go through part from the stopped
run's after 19 to 36 clocks, as two runs of a 1-bit loop do, so a run that goes through has
only left the state of 28.0017 us behind. cshunt of 1e-16 went into the bench first, because
it cost no time points, and the full bench then ran through at all four corners (run
me/loop_cshunt). With the trim midpoints started at their DC levels (next section) the same
deck stopped again at ss_hot, at 6.877 us (run me/loop_ic), so cshunt had only moved the
trajectory.

The stop at 6.877 us comes 55 clocks in and reproduces in 90 seconds, so it was saved whole
(diagnostic copy A under build/diag). The comparator had 24 mV at its input, far from a
marginal decision. The last accepted step spanned 0.44 ns of its output's rise from 0 to
0.63 V, and that point left internal nodes of the DAC flip-flops 0.19 V above VDD and of the
comparator's latch 0.13 V below VSS. From there Newton failed at every step down to 2.5e-21 s.
With trtol at 7 the truncation-error control takes steps that are too long for the
regeneration. The same deck ran through with trtol 1 (132 s against 87 s to 7 us), with
reltol 1e-4 (161 s) and, by chance of the trajectory again, without cshunt or with 1e-17.

The fix keeps trtol at the 1 that ngspice sets for XSPICE decks (no ``set xtrtol=7``) and
adds no shunt capacitors. The full bench then ran through at all four corners (run me/loop_q,
figures in the README): 65.1, 67.3, 62.1 and 64.2 dB at tt, ss_cold, ss_hot and ff_hot, with
173 to 178 time points a clock against 116 to 118, and 50 to 53 CPU-minutes a corner with
eight runs side by side on the eight cores.


Trim midpoints started at VDD after the pseudo-resistors became PMOS
--------------------------------------------------------------------

The whole-circuit decks and the IM3 bench start every trim midpoint with ``.ic``, because
the deck cannot find them a DC operating point and they would crawl for milliseconds. The
levels (VDD for an off unit, VSS for an on unit) were right for the NMOS pseudo-resistors
and were kept when PMOS ones replaced them. With PMOS an off unit's midpoints settle at 0.44
to 0.72 V at tt, 0.40 to 0.61 V at ss_cold, 0.81 to 1.04 V at ss_hot and 0.82 to 1.30 V at
ff_hot, and an on unit's at 0.04 to 0.22 V. Each bench now solves those levels once from a DC
deck that holds a copy of every unit's own switch and pseudo-resistors at each state
(``midpoint_levels`` in ``scripts/whole_circuit.py``), and starts the midpoints there.

The change moved IM3 of the first resonator on the schematic from -62.3 to -65.3 dBc at tt
and left ss_cold, ss_hot and ff_hot within 0.4 dB (-61.6, -58.4 and -54.4 dBc, run me/im3_ic).
It did not move the in-loop centres. Runs me/loop_cshunt (old levels, trtol 7, cshunt) and
me/loop_q (new levels, trtol 1) agree within 0.008% on both resonators at every corner, so
the levels are not the cause of the offset in the next section.


Resonators read low inside the loop on the plate schematics
-----------------------------------------------------------

Not fixed. With the loop deck running at every corner again, both resonators read lower
inside the loop than the trim fixture reads at the same codes and supply, by more than on
the schematics before the redraw (0.03 to 0.10% there):

===========  ==============================  ==============================
Corner       First resonator, loop/fixture   Second resonator, loop/fixture
===========  ==============================  ==============================
tt           -0.132 / +0.023 %               -0.223 / -0.030 %
ss_cold      -0.338 / -0.112 %               -0.371 / -0.131 %
ss_hot       -0.274 / -0.049 %               -0.303 / -0.048 %
ff_hot       +0.060 / +0.122 %               +0.004 / +0.097 %
===========  ==============================  ==============================

(run me/loop_q.) The offset is largest where the codes are low (33 to 66 at the slow corners,
most trim units off) and the supply is low, and smallest at ff_hot (codes 443 and 460). It
does not depend on the trim midpoints' start (previous section), nor on trtol or cshunt
(within 0.008% between runs me/loop_cshunt and me/loop_q), so it is neither the start nor the
time-step control around the edges.

Short runs of the bench's ss_hot deck to 26 us, fitted over clocks 57 to 196 (diagnostic
copies ss_hot_p_* under build/diag), show that most of it is the deck's integration:

=====================================  ==================  ==================  ========
Deck                                   First resonator     Second resonator    CPU s
=====================================  ==================  ==================  ========
as the bench writes it (Gear, 2 ns)    -0.274 %            -0.299 %            584
maximum step 0.5 ns                    -0.112 %            -0.142 %            966
trapezoidal rule, 2 ns                 -0.145 %            -0.174 %            420
=====================================  ==================  ==================  ========

Gear's second order at the 2 ns steps that cover most of each clock takes 0.16% off both
centres here, against 0.12 to 0.14% before the redraw. With the shorter step the first
resonator reads 0.06% and the second 0.09% below the fixture, as before the redraw. A 1 ns
step would cut Gear's share to a quarter at about 1.3 times the CPU, which the loop bench's
budget does not hold yet, so the bench is unchanged and the rows inloop_centre_res1_tt,
inloop_centre_res2_tt, inloop_centre_res1 and inloop_centre_res2 stand in signoff/pending
with the figures of the table above.

The full bench with a 1 ns step (a copy of the bench, ``signoff sim`` at the four corners,
four runs side by side on an otherwise idle machine, run build/loop_1ns of the copy) took 61
to 64 CPU-minutes a corner at 231 time points a clock, and ss_cold had not finished after 66.
It read the first and second resonator at -0.007 and -0.099% at tt, -0.148 and -0.177% at
ss_hot and +0.184 and +0.131% at ff_hot, with 63.0, 72.9 and 61.6 dB. Both centres move up by
0.12 to 0.14%, so tt comes inside 0.1%, ss_hot stays at the limit, and ff_hot, where the
search at 1.2 V already leaves +0.12% at the corner's supply, goes beyond +0.15%. A shorter
step alone does not meet the rows and costs a third more CPU, so the next step is the
centre's supply shift between the search at 1.2 V and the corner's supply.


Loop ran away at ff with bcs passives at -40 C
----------------------------------------------

A whole-circuit run at ff with bcs passives, -40 C and 1.2 V, with the codes TRIM1 478,
QTRIM1 6, TRIM2 478 and QTRIM2 5, grew into an oscillation at 6 MHz within 2.2 us of the
reset release. The second resonator's differential output reached 0.68 V peak by clock 34, both
resonators then clipped, and the outputs came to 2 mV from VSS (the ``loop`` deck with those
codes for 120 clocks, diagnostic copy ``build/diag19/runaway_codes_1v2``). The trim fixture reads
those codes at -0.58% with a Q of -24 in the first resonator and -0.17% with a Q of -27.5 in
the second. A ring test of each resonator in the same fixture, kicked by a 2 uA pulse from its
operating point, grows until it clips at 0.72 V (``build/diag19/ring.py``, runs
``build/diag19/fx``).

The project's own search picks other codes there: 470 and Q code 15 for the first resonator,
485 and Q code 12 for the second. With them the whole loop converted at 58.5 dB at 1.2 V and
58.8 dB at 1.32 V with 0.21 V of rail margin, but the second resonator ran at a Q of -71 and
-61 inside the loop (``signoff sim`` of the ``loop`` bench at ff_hot with temp -40 and each
supply, runs ``build/diag19/loop_1.2`` and ``loop_1.32``, on commit bf2fe73). Two faults lie
behind both results.

- The Q trim did not reach. We took the Q code of zero damping from 1/Q at Q codes 6, 10 and
  14 at the centred code in the fixture at 1.2 V (``build/diag19/zero_code.py``, table below).
  It ran from 4.4 at ff_hot with wcs passives to 14.6 and 15.6 at ff with bcs passives at
  -40 C, and 15.0 and 15.7 there at 1.32 V, beyond the top code. Temperature gives about six
  codes of the spread (tt from 12.7 at -40 C to 6.5 at 85 C), the passive corner four (tt from
  7.2 with wcs to 11.5 with bcs) and the MOS corner under half a code. The step is also
  smaller in the cold, 0.0052 in 1/Q at -40 C against 0.0064 at 85 C.
- The search was led by a clipped operating point. The schematic fixture takes its operating
  point from ngspice's transient fallback. At Q code 4 the second resonator (Q near -16)
  oscillated during that transient and clipped, outputs at 0.70 and 0.005 V, so the AC run
  gave a flat response with a fitted Q of 1.5 at 7.27 MHz. The search's first guess, from Q
  codes 4 and 12, then stopped at code 12.

We measured one cure at the cause before settling on the trim. With the fixture's bench
current scaled to 0.83 at -40 C and 1.14 at 85 C, which is what a Widlar mirror in strong
inversion gives, the zero-damping code at tt moved from 12.7 to 11.2 at -40 C and from 6.5 to
7.5 at 85 C. A Widlar's current also follows 1/R of its rppd resistor, and 11% more current at
tt with bcs passives moved that corner from 11.5 to 12.4, so over the whole range the spread
would shrink by about a code. It was not built.

The fix centres the spread in the trim. Rx is 0.8% longer in the first resonator (40.24 um)
and 1.1% in the second (37.41 um). 1% of Rx moves 1/Q by 0.0108, which is 2.1 Q codes at
-40 C and 1.7 at 85 C, so the cold end moves further than the hot end. The second resonator
takes more because its spread is a code wider. Inside that window each share was set so that
the searched code at ss_hot, found at 1.2 V and used at 1.08 V, still damps the resonator by
less than the in-loop Q rows allow. With 1.0% the first resonator took Q code 4 at a Q of 192
at 1.08 V (run ``build/diag19/trim4``), and with 1.4% the second ran at a Q of 193 inside the
loop there (run ``build/diag19/loop4``). The Q search now starts from Q codes 11 and 15 at the
damped end, and stops with an error if 1/Q does not rise between them.

=====================  ==================  ==================
Corner (1.2 V)         Before, res1/res2   After, res1/res2
=====================  ==================  ==================
ff_hot with wcs        4.5 / 4.4           3.4 / 2.8
ss_hot                 4.8 / 4.8           3.7 / 3.0
tt at 85 C             6.3 / 6.5           5.2 / 4.7
tt with wcs            7.0 / 7.2           5.7 / 5.2
ff_hot                 7.9 / 7.8           7.0 / 6.4
ss at 85 C with bcs    8.2 / 8.5           7.1 / 6.7
tt                     8.9 / 9.2           7.6 / 7.2
ss_cold                10.3 / 10.6         8.8 / 8.4
tt with bcs            11.0 / 11.5         9.7 / 9.5
tt at -40 C            12.2 / 12.7         10.8 / 10.5
ss at -40 C with bcs   14.4 / 15.0         12.8 / 12.8
ff at -40 C with bcs   14.6 / 15.6         13.1 / 13.2
=====================  ==================  ==================

(runs ``build/diag19/survey/base`` on commit bf2fe73, and ``build/diag19/survey/final`` for the
first resonator and ``final2`` for the second on the fix.) On the fix the ``trim`` bench finds
Q codes 13 and 13 at ff with bcs passives at -40 C, and at the locked corners 8 and 7 at tt,
9 and 8 at ss_cold, 4 and 3 at ss_hot and 7 and 6 at ff_hot, so every one keeps two codes or
more at each end (runs ``build/diag19/trim4b`` and ``crossed_trim2``). The first resonator's
extraction finds Q codes 6, 8, 3 and 6 (first resonator layout).

No bench had run the whole circuit at this crossing, because the loop bench runs at the four
locked corners and the crossed-corner runs took each block's shortest bench. The loop bench
now runs at ff with bcs passives at -40 C, at 1.2 and 1.32 V, for the rows main_ff_cold,
rail_margin_ff_cold, inloop_q_res1_ff_cold and inloop_q_res2_ff_cold of
``signoff/globand.toml``. On commit bf2fe73, with the project's codes, the first two held
(runs ``build/diag19/loop_1.2`` and ``loop_1.32`` above) and the in-loop Q rows failed, the
second resonator at 1/Q of -0.0141 and -0.0164 against the limit of 0.005. On the fix the loop
converts at 58.9 and 62.1 dB with 0.22 and 0.24 V of rail margin, and both resonators run at
a Q of 340 or more inside the loop (CI run of commit bfe07a4, and the same figures before it
from the private configuration ``build/diag19/loops.toml``, run ``build/signoff/loops``). At
the four locked corners every row that held before still holds, and inloop_q_res2, which
missed at ss_cold (185), now holds there (1,738). IM3 of the first resonator on the schematic
moved from -65.3, -61.6, -58.4 and -54.4 dBc to -66.6, -62.6, -59.2 and -55.5 dBc at tt,
ss_cold, ss_hot and ff_hot.

Benches ran two to five times slower on the drawn first resonator
------------------------------------------------------------------

With res1's layout key in ``signoff/globand.toml`` every bench simulates its extraction, in
which each finger of a multi-finger device and each cmim unit of a plate array is an
instance of its own (611 MOS and 384 cmim against 150 and 64 in the schematic). Measured at
tt before the key went in (private configuration ``build/diag14/globand_ext.toml``):

=================================  ============  ===================  ================
Run                                Schematic     Extraction           Extraction,
                                                                      folded
=================================  ============  ===================  ================
16-clock pilot of the loop deck    78.7 s        153.1 s              81.5 s
``startup``, res1 deck             27.4 s        268.9 s              152.7 s
=================================  ============  ===================  ================

(runs ``build/diag14/pilot_sch``, ``pilot_ext``, ``pilot_ext_fold``, ``startup_sch``,
``startup_ext`` and ``startup_ext2``, ngspice's analysis time.) The pilot's time went into
device loads, which doubled with the device count (65.8 s against 125.7 s), so the
whole-circuit decks now take the cells' netlist with equal parallel instances folded into one
with m, as the trim search already did. That is exact at a corner, where there is no
mismatch. The folded pilot takes as long as the schematic one.

The decks of res1 alone stayed slow after folding. In the folded ``startup`` deck 108 of the
153 s went into factoring the matrix, which the extraction's 2,400 wiring capacitors fill in
under ngspice's default sparse solver (24,375 fill-ins for 1,755 equations). KLU factors it
in 3.6 s, and the run takes 32.7 s with the same recovery time to the nanosecond. The IM3
bench's two-tone transient of 160 us on the extraction had not finished after 30 minutes
with the sparse solver (``build/diag14/im3_tt``) and takes 14.8 minutes with KLU
(``twotone_klu`` in the same folder). KLU stopped every AC run of the trim search with
"doAnalyses: out of memory" (``build/diag14/trim_klu``), and it is known to break .noise, so
only the transient decks of ``startup``, ``im3`` and ``wake`` take it. It saves 13% in the
wake deck (271 against 312 s, ``build/diag14/wake_ext``). In the loop deck, where device loads
dominate, it took 9% off the 16-clock pilot at ss_cold (94.6 against 104.4 s, both run side by
side, ``build/diag14/pilot_ss_ext``), but in the whole run at ff_hot of a CI run of commit
26ca43b the deck stopped at 29.25 us with "timestep too small", trouble with node clk, a
clock edge that the default solver had always passed. That CI run was stopped there, and the
loop deck keeps the default solver.

Folding does not make the whole loop run as cheap as the schematic's. The loop bench on the
folded extraction at ss_cold, with the default solver and three to six other runs beside it,
took 4,800 CPU-seconds, at 178 time points a clock, and converted at 72.7 dB
(``build/diag14/loop_ss_cold``), against 42 to 49 CPU-minutes a corner on the schematic in
the CI run of commit bfe07a4. A whole CI run with the layout key and the default solver in the
loop deck (commit 5304b47) had its six loop runs, started together beside the niced benches,
at 44 of 135 us after 38 minutes, which we projected to about two hours, past the 120
minutes after which CI does not land, and that run was stopped. The projection was wrong: it
spread the first 38 minutes, which held the set-up, the build, the tests and each loop run's
trim search, over the loop's simulated time.

Measured again side by side at tt and at ss_cold, with a 120-clock run of the loop deck on the
schematic and on the folded extraction (private configurations ``build/diag15/sch.toml`` and
``ext.toml``), the extraction costs 1.22 times the schematic at tt (390.8 against 320.5 s)
and 1.27 times at ss_cold (508.5 against 401.8 s). It took the same time points a clock
at tt (180.5 against 180.0) and 3% more at ss_cold (199.7 against 193.6), with 2% and 5% more
Newton iterations. Of the 70 s more at tt, 46 s went into device and capacitor loads and
17 s into factoring the matrix. In copies of the 40-clock deck at tt (``build/diag15/subst``), taking out the
2,427 wiring capacitors took 15% off the run (145.1 against 170.8 s) and taking out the 28
shorted dummy resistors and the 140 resistors that tie floating nets took 8% (157.5 s).
Those copies are measurements only: the benches keep every element of the extraction.
A test of the CI's arrangement, six copies of the deck side by side and then the same six
beside thirty niced copies, took 106 to 118 s and 110 to 123 s a run
(``build/diag15/contention``), so the niced benches do not slow the loop runs.

res1's layout key went back into ``signoff/globand.toml`` (commit c72fcd7), and the whole
``.ci/run`` on a fresh clone passed in 78.2 minutes, its loop runs 63 to 67 CPU-minutes each,
and every row was met or missed as in the CI run of commit bfe07a4 on the schematic. The
in-loop centres, IM3 and the loop's CPU budget stay in ``signoff/pending`` with the
extraction's figures.
