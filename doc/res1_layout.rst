First resonator layout
======================

The first resonator is drawn by ``layout/res1.py`` (472 lines) and ``layout/res1_ota.py`` (79
lines), gdstk scripts that read every size from ``design/res1.spice`` and place the kit's
PCells, each generated once in KLayout by ``layout/pcell.py``. They draw no general routing:
the capacitors are kit ``cap_cmim`` plates, and every terminal reaches a Metal2 channel through
one riser or one drop. The cell is 883.4 um wide and 458.3 um tall.

.. image:: res1_layout.png

Floor plan
----------

The capacitors stand in one row along the top of the cell, from the left: Cb's P trim bits
(MSB first), Cb's four fixed plates, Cb's N trim bits (LSB first), Cg's trim bits and Cg's four
fixed plates. Under the row runs a Metal2 channel of 49 tracks (65.4 um tall); every plate net
and every switch control drops to it in Metal4. Below the channel, in three rows, lie the
devices whose risers come up to it in Metal3: Rx, the Q-trim arrays and switches under Cb's P
side, Rt, the reset switches and the control inverters under the start of Cg, then rxb and
Rin, then Rz under Cb's fixed plates. Each device block is placed at the first spot from its
row's start where none of its risers meets Metal3 of another net. The OTA (cell ``res1_ota``)
fills the bottom: its plates, resistors and the first transistors above its own channel, the
other transistors below it, and ten links up to the main channel, the first ordered XP, VDD,
XN, VCM, OUTP, VSS, OUTN so that no input or output track lies next to another (IB has its pin
on the OTA's own channel). The links rise just right of the OTA's upper row, under Cb's low N
trim bits (x = 324 to 338 um), each at the first place where it meets no riser of either channel.
That spot is clear in every device row, and it lies between the OTA's inputs and Rt, so X runs
25 um in the OTA's channel instead of about 300 um to the left edge.

Plates
------

Every capacitor is a kit ``cmim`` PCell with its bottom plate (Metal5) on the driven net:

* Cb fixed: 23.14 um plates, two per side, in the order P N N P between two 4 um dummies.
* Cg fixed: 32.75 um plates, ``XCGP`` (top MN) and ``XCGN`` (top MP) in the order P N N P
  between two dummies, so MP and MN carry equal bottom plates and the two orientations share
  one centroid.
* Trim bits 4 to 8: columns of identical plates, 6.365 um for Cb (61.8 fF) and 12.83 um for
  Cg (249 fF), 1, 2, 4, 8 and 16 to a column.
* Trim bits 0 to 3: columns of 1.6 um unit cells, 1 to 8 for Cb and 4 to 32 for Cg.

Each trim bit takes a slot: the column of its ``a`` plates (bottom plates on p, OUTP or MP)
on the left, the column of its ``b`` plates (bottom plates on n, ZP or MN) on the right, and
a 4.2 um gap between them that holds its switches. A plate bit has one switch for each pair
of plates, of width wsw/plates (0.95 um for Cb, 1.9 um for Cg; LVS merges them), so every
plate carries the same wiring and the bits scale: each switch takes TopMetal1 tabs from its
two plates down via stacks to Metal1, its gate onto the bit's ``on`` line (Metal2 along the
middle of the gap) and a substrate tie above it onto a VSS line. A unit bit has one switch
at its lowest pair.

The midpoints are biased from the bit's off line by PMOS pseudo-resistors (XPA, XPB), drawn
like the switches: a plate bit has one 0.15 um device for each midpoint of each pair, so LVS
sees 0.15 um x plates, and a unit bit has one for each midpoint. Each PMOS stands upright
under its pair's stack, 0.52 um outside it, with its source at the top, and a Metal1 bar
0.3 um wide and 0.65 um long joins the source to the stack. A midpoint therefore carries a
source junction and that bar, and no poly. The gate is contacted at the foot of the device and
strapped to the drain, and both go onto an off line in Metal2, 3.23 um from the middle of the
gap, which runs down to the off stack under the lowest pair. In Cb's plate bits a pair (8.1 um)
is shorter than a device (10.7 um), so every second PMOS stands 0.8 um further out, with a
1.45 um bar, and one pSD covers both columns, since their own pSD would be 0.05 um apart. The
devices of a side share one n-well strip, from the lowest device to the top pair, tied to the
off line by an ntap beside every pair. A single tap at the foot is not enough for Cg's tall
columns, because LU.a wants a well tap within 20 um of every P+ diffusion in a well.

The plates of a column share their bottom plate (merged Metal5) and a TopMetal1 strap, which
ends in a stub one gap below the lowest plate, so every plate carries one equal piece of strap.
The bottom plate runs on by 6 um beyond both ends of the column, so that the end plates'
top-plate edges reach bottom plate, as the inner ones do, and not substrate. A TopMetal1 shield
on VSS, as tall as the tallest column, stands in the 3.8 um gap between slots, so no column sees
a neighbour of another bit; the P and N midpoints have no extracted coupling.

The dummies have their top plate shorted to their bottom plate and both on VSS, so LVS drops
them. The resistor arrays are drawn as before: common-centroid pairs in one row of bars with a
shorted dummy at each end. The OTA's input pair (XM1, XM2) is interdigitated in one PCell, as
are its other matched pairs; the output devices XM5 to XM8 are drawn apart, because
interdigitated they coupled OUTP to OUTN.

Bit weights
-----------

Each bit's weight is the capacitance between its two outer nets with its switch closed minus
with it open, every other net at AC ground, cmim counted as 1.5 fF/um² x area + 0.04 fF/um x
perimeter and the wiring as extracted. The script that computes it (``build/weights.py``, run on
``build/extracted/res1.spice`` after ``signoff extract signoff/res1.toml res1``) is not in the
repository. The LSB is the mean of bits 0 to 3 (15 units). The unit cells lose more of their
weight to their midpoint wiring than a plate does, so the plates are cut below 16 and 64 unit
cells by the model: from 6.56 to 6.36 um and from 13.17 to 12.83 um in the first drawing, and
Cb's to 6.365 um with the PMOS pseudo-resistors, in ``design/res1.spice`` and
``design/res2.spice``.

.. list-table:: Bit weights in LSB (Cb P and Cb N are identical)
   :header-rows: 1

   * - Bit
     - 0
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
     - 8
   * - Cb (LSB 1.906 fF)
     - 0.961
     - 1.969
     - 4.002
     - 8.069
     - 16.005
     - 31.997
     - 63.983
     - 127.954
     - 255.898
   * - Cg (LSB 7.729 fF)
     - 0.987
     - 1.992
     - 4.002
     - 8.019
     - 16.023
     - 32.041
     - 64.078
     - 128.151
     - 256.296

These weights are from the drawing of run ``build/lay/pmos_final``. Every bit is within half an
LSB of 2^k. The worst is bit 8, -0.10 LSB for Cb and +0.30 LSB for Cg, and the carry from 15 to
16 is +0.005 LSB for Cb and +0.02 LSB for Cg. With Cb's plates at 6.36 um bit 8 of Cb came out
at -0.50 LSB. The weights count the wiring only, so the PMOS source junctions come on top in
simulation. They are small, one 0.15 um device for each pair of a plate bit and for each unit
bit.

Two steps made the plate bits scale with their plates. A switch for each pair of plates gives
every plate the same wiring. With one switch for each bit, as in the first try, bit 8 of Cb was
17 LSB heavy. The bottom plate's run-on at the column ends then took out a wiring that each
column carried once. With a run-on of 1.75 um bit 8 of Cb was still 1.8 LSB heavy, with 8 um it
was 0.5 LSB light, and 6 um balances Cb against Cg.

The midpoints were first held by NMOS diodes (XDA, XDB) next to NMOS pseudo-resistors, one of
each a midpoint whatever the size of the bit. The diodes' gate poly put about 1.6 fF on every
midpoint, which broke the binary weights (bit 8 of Cb 17.6 LSB heavy), so PMOS devices with
their gates on the off line replaced them, one for each pair, so that a midpoint sees only a
source junction and every pair carries the same load.

Wiring
------

The table gives each net's extracted wiring capacitance, summed over all its neighbours, from
``signoff run signoff/res1.toml --only drc,lvs,pex,faults --out build/lay/pmos_final`` on
2026-12-21, summed by ``python3 layout/wiring.py build/lay/pmos_final/netlists/res1.spice`` (the
same netlist as ``signoff extract signoff/res1.toml res1`` writes to
``build/extracted/res1.spice``). The extraction holds 1,135 devices (384 ``cap_cmim`` with the
four dummies, 140 ``rppd``, 301 NMOS, 310 PMOS) and 2,427 wiring capacitors, 6.02 pF in all
(34.2 pF in the unit-cell drawing). Signoff gives the cell area as 4.073e5 um². Midpoints are
named as in the extraction (``xg8_a`` is Cg's bit 8, plate a).

.. list-table::
   :header-rows: 1

   * - Net
     - Wiring (fF)
     - Budget (fF)
     - Largest neighbours (fF)
   * - OUTP, OUTN
     - 348, 358
     - 400 each
     - VSS 184, 174; own bit-8 top plates 19; VDD 19, 19; PD_N 18 (OUTN)
   * - ZP, ZN
     - 168, 181
     - 200 each
     - VSS 78, 83; own bit-8 top plates 19; OUTP 13, OUTN 14
   * - MP, MN
     - 390, 401
     - 150 each, 390 after the Q trim was centred
     - VSS 202, 207; each other 39; own bit-8 top plates 31; t8b 9, 28
   * - XP, XN
     - 119, 106
     - 100 each
     - VSS 56, 54; OUTN 15 (XP); the OTA's tail node 11, 13; VDD 9, 8
   * - OUTP to OUTN
     - 10.5
     - 200
     -
   * - MP to MN
     - 38.5
     - 30
     - an estimated 15 fF is the fixed Cg plates' own edge
   * - xb4p_a, xb8p_a (Cb plate bits)
     - 3.4, 44.5
     - 4 to VSS, 5 to the own plate net
     - 5.5% and 4.5% of the plate; 1.4 fF to VSS and 1.5 fF to the own bottom plate on bit 4
   * - xg4_a, xg8_a (Cg plate bits)
     - 5.5, 71.8
     - 4 to VSS, 5 to the own plate net
     - 2.2% and 1.8%
   * - xb0p_a, xb3p_a (Cb unit bits)
     - 1.8, 6.5
     - 4 to VSS, 0.5 to the own plate net
     - a unit of bit 3 has 0.37 fF to VSS, 0.31 fF to its own bottom plate
   * - xg0_a, xg3_a (Cg unit bits)
     - 3.8, 22.7
     - 4 to VSS, 0.5 to the own plate net
     -

The midpoints' figures are sums over all neighbours, of which the budget counts the part to VSS
and the part to the unit's own plate net apart. M and X are over their first budgets. Much of
the wiring belongs to the plates themselves: the bottom plates over
the substrate come to about 126 fF on MP (10,100 um² and 1,950 um of edge at Magic's 7.1 aF/um²
and 27.5 aF/um, an estimate from the drawn sizes), 57 fF on OUTP and 44 fF on ZP, and each
plate's top-plate wiring (its edge, its piece of strap and its switch's tab) adds about 1.2 fF
(Cb) or 1.9 fF (Cg) to its own bottom plate. Most of the rest is the channel: in it the tracks
run 360 to 380 um for MP and MN, 500 um for OUTP and OUTN and 350 to 390 um for XP and XN, and
in the OTA's channel OUTP and OUTN run another 310 um and XP and XN 25 to 28 um to the links.
With the links on the OTA's left edge, XP and XN came to 143 and 135 fF and OUTP and OUTN to 365
and 370 fF. The off lines of Cg's bits 7 and 8 run under their columns' bottom plates and add
about 14 fF to MP and 13 fF to MN (t7b and t8b). The MP and MN tracks span Cg's row of plates,
so they can only get shorter with a narrower row, for example Cg's four fixed plates stacked in
one column. Spacing the wide tracks 3 um apart instead of 1.5 um raised every signal net a
little, because the risers and drops grew longer, and spacing them 0.5 um apart raised them by
up to 60 fF through the coupling between tracks.

Wiring budget
-------------

The budget was set from the schematic, by loading one group of nets at a time in the trim
fixture at 1.2 V and searching the codes again. It was worked out beside the first drawing of
the plates, so that drawing was checked against it afterwards. The table gives the
sensitivities and the share that each group was given, so that with every group at its budget
at once the centre still reaches 6 MHz between codes 10 and 501 and the Q search ends at least
two codes from either end, at each sign-off corner. The Q trim binds, at ss_cold, and the
centre has room: without wiring 6 MHz falls at code 40 at ss_hot and 448 at ff_hot, and with
every group at its budget at codes 28 and 435.

.. list-table::
   :header-rows: 1

   * - Net or coupling
     - Budget (fF)
     - Centre at tt, ss_hot (%/100 fF)
     - 1/Q at tt, ss_cold, ss_hot (0.001/100 fF)
   * - OUTP, OUTN to VSS
     - 400 each
     - -0.003, -0.003
     - -0.05, -0.04, -0.08
   * - OUTP to OUTN
     - 200
     - -0.007, -0.007
     - -0.10, -0.08, -0.16
   * - XP, XN to VSS
     - 100 each
     - -0.041, -0.053
     - -0.61, -0.58, -0.82
   * - TP, TN to VSS
     - 100 each
     - -0.056, -0.070
     - -0.19, -0.13, -0.37
   * - ZP, ZN to VSS
     - 200 each
     - -0.018, -0.029
     - -0.21, -0.14, -0.39
   * - MP, MN to VSS
     - 150 each
     - -0.299, -0.329
     - -6.4, -7.0, -6.9
   * - MP to MN
     - 30
     - -0.60, -0.66
     - -12.8, -13.9, -13.8
   * - Every trim midpoint to VSS
     - 4 each
     - +1.80, -0.40
     - -99, -98, -80
   * - Midpoint to its own plate net, bits 0 to 3
     - 0.5 each
     - -1.33, -1.47
     - +18, +58, +19
   * - Midpoint to its own plate net, bits 4 to 8
     - 5 each
     - -4.04, -1.48
     - +54, +40, +19
   * - Cg unit's midpoint a to its midpoint b
     - 2 each
     - -2.09, -3.40
     - -45, -49, -71
   * - Cb P unit's midpoints to the N unit's
     - 2 each
     - +5.41, +2.46
     - -132, -114, -68

A fall in 1/Q is less damping, which the search makes up with a higher Q code (one Q code is
0.0055 in 1/Q at ss_cold and 0.0066 at ss_hot). The couplings between the halves count twice,
because the signal is differential, so 30 fF from MP to MN acts as 60 fF from each to VSS. At
ss_cold the code of zero damping is 7.9 without wiring and 12.2 with every group that raises
it at its budget, of which M and its coupling take 2.7 codes. With all groups at their budget
together the searched codes were 215 and Q code 10 at tt, 49 and 12 at ss_cold, 28 and 6 at
ss_hot and 435 and 9 at ff_hot, within 2.4 codes and 0.3 Q codes of the sum of the
sensitivities.

The drawing came in over the budget on M (390 and 401 fF against 150) and X (119 and 106 fF
against 100), because the bottom plates alone put about 126 fF on each M node and the channel
tracks span the row of plates. At the first budget's Q centre that would have ended the Q
search at code 13 or beyond at ss_cold. Instead of shrinking the row, we centred the Q trim on
the drawn wiring with a longer Rx, which frees about 180 fF on each M node at ss_cold. Rx was
later lengthened again so that the trim also covers ff with bcs passives at -40 C (design
failures, "Loop ran away at ff with bcs passives at -40 C"), and it is now 40.24 um in the
first resonator and 37.41 um in the second, against 39.33 and 36.45 um at the first budget.
On the extraction the searched Q codes are 6, 8, 3 and 6 at tt, ss_cold, ss_hot and ff_hot,
so the Q trim keeps three codes or more at every corner, and 6 MHz falls between codes 31 and
444 (next section).

The sensitivities come from diagnostic copies of the schematic without its estimated wire
loads, with ideal capacitors added (200 fF on a net, 100 fF on a coupling, 20 fF on each
midpoint), in the trim fixture at 1.2 V with the loop's own loads. Each trim midpoint was held
at VSS or VDD through 1 kH, which is open at 6 MHz, because ngspice's own operating point took
Newton, gmin stepping or its transient fallback from one run to the next at ss_cold. These
runs used the plate schematic with the first Rx, between 11:57 and 13:10 UTC on 2026-12-21, and
their scripts and run folders were kept under ``build/budget`` and not committed.

Centre on the extraction
------------------------

The trim bench of ``signoff/res1.toml`` searches the codes on the extraction at 1.2 V and
measures at the corner's supply. The figures below are from ``signoff run signoff/res1.toml
-j 2`` on 2026-12-23 at 01:51 UTC (run ``build/signoff/res1``), on the drawing described here
with the present Rx.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - Centre error after trim (%), limit 0.3
     - 0.022
     - 0.040
     - 0.063
     - 0.064
   * - Code, Q code
     - 220, 6
     - 51, 8
     - 31, 3
     - 444, 6
   * - Centre at codes 0 and 511 against 6 MHz (%)
     - +23.0, -19.8
     - +5.5, -31.8
     - +3.3, -32.9
     - +45.0, -4.5
   * - Largest step back at a carry (LSB)
     - 0
     - 0
     - 0
     - 0
   * - Shift from 1.2 V to the corner's supply (%)
     - 0
     - -0.089
     - -0.087
     - +0.081
   * - CPU time of the search (s)
     - 21
     - 19
     - 32
     - 20

Every corner finds 6 MHz at least 31 codes from either end, and no carry steps back. Each
search starts from a DC operating point of the extraction (``scripts/trim_search.py``), and the
extraction runs with its parallel cmim plates and identical parallel MOS devices folded into
one instance each, which leaves 3,003 of its 3,607 elements.

Build and check
---------------

``make layout`` writes ``build/layout/res1.gds``, which LVS matches against
``design/res1.spice``. That netlist carries no estimated wire loads, since every bench
simulates the extraction in its place. The first build generates 76 kit
cells in KLayout, one at a time (``JOBS = 1``), each run with its own ``TMPDIR``, since the
kit's PCell library writes its preprocessed modules under fixed names there; a rebuild of the
drawing alone takes about 10 seconds.

.. code-block:: sh

   make layout
   make -C layout drc      # the kit's deck on one thread, items in build/layout/drc/res1.lyrdb
   make -C layout png      # doc/res1_layout.png
   signoff run signoff/res1.toml --only drc,lvs,pex,faults --out build/lay/NAME
   python3 layout/wiring.py build/lay/NAME/netlists/res1.spice

On 2026-12-21 the deck found no items, and the signoff run ``build/lay/pmos_final`` passed drc,
lvs (269 devices after parallel ones are merged, and 122 nets), pex and faults. The planted fault
``tests/faults/res1_trim_gates_swapped.patch`` exchanges the two control nets of every
centre-trim unit in the drawing. The on lines go to t0b to t8b, and the PMOS pseudo-resistors'
gates, drains and n-wells go to T0 to T8. The patched drawing also has no DRC items,
and LVS refuses it.
