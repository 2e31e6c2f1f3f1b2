First resonator layout
======================

The first resonator is drawn whole by ``layout/res1.py``, a gdstk script that reads every size
from ``design/res1.spice`` and places the kit's PCells, each generated once in KLayout. The
cell is 513.5 um wide and 1016.7 um tall.

.. image:: res1_layout.png

Floor plan
----------

The two capacitor arrays fill the upper part of the cell, Cb below (313.9 by 247.8 um) and Cg
above it (313.9 by 487.8 um). Their 61 Metal3 buses run down the right-hand side into a
Metal2 channel of 106.1 um, which crosses the whole cell under the arrays. Every device
sits below the channel. The first row holds the 27 centre-trim switches with their
pseudo-resistors, the Rt array, the reset switches and the Rx array, and under the buses the
four Q-trim arrays, their switches and the control inverters. Below come the rxb, Rin and Rz arrays, and then the
OTA in two rows around its own channel, with its links to the main channel on the left.

Capacitor arrays
----------------

Every capacitor of the arrays is built from one 1.6 by 1.6 um ``cap_cmim`` unit (4.10 fF) on a
pitch of 5.16 by 5.0 um, 59 units to a row. Cb holds both sides in 48 rows in the order
P, N, N, P, so the two sides share one centroid, and Cg holds 96 rows. In each half of an
array the trim bits go in from the MSB, at most two to a row, and the fixed units fill the
rest. Every unit has a partner at the point mirror through the array's centre with the same
bit and the other capacitor of the trim pair, so each bit's centroid is exact.

The top plate leaves each unit through a TopMetal1 strap to a small Metal5 landing beside the
bottom plate. Both plates drop through Via4 and Via3 onto Metal3 tracks, one for each net
of the row, and the tracks change to Metal4 past the last column to cross the buses. Every
other row takes its tracks in reverse order, so the two end tracks of a row lie in the
middle of the gaps between rows of plates and are shared with the neighbouring row. The
other tracks run under the plates. In Cg the VSS track runs between the two midpoints of the
trim pairs, and in Cb it is the end track that parts a row of one side from a row of the
other.

Each array has a ring of dummy units with both plates on VSS. The resistor arrays have a
dummy bar at each end, shorted on its outer side and joined to the end of its neighbour.
LVS drops both kinds, because they are shorted.

Wiring capacitance
------------------

The table gives the extracted wiring capacitance of each signal net, summed over all its
neighbours (VSS included), for the drawing of commit b2a25a9 and for the present one. Both
were extracted by ``signoff run CONFIG --only lvs,pex`` on 2026-12-21 and summed by
``python3 layout/wiring.py NETLIST``. The present figures are from
``signoff run signoff/res1.toml --only drc,lvs,pex,faults -j 2 --out build/lay/signoff_final``.
The trim midpoints are named as in the extraction (``xg8_a`` is Cg's bit 8, plate a).

.. list-table::
   :header-rows: 1

   * - Net
     - b2a25a9 (fF)
     - Now (fF)
   * - MP, MN
     - 7504, 7845
     - 4795, 4756
   * - OUTP, OUTN
     - 3186, 3238
     - 2308, 2367
   * - ZP, ZN
     - 2292, 2247
     - 1342, 1310
   * - XP, XN
     - 157, 150
     - 157, 150
   * - TP, TN
     - 124, 103
     - 124, 103
   * - xg8_a, xg0_a
     - 3923, 384
     - 2694, 377
   * - xb8p_a, xb0p_a
     - 1128, 159
     - 894, 154
   * - All wiring
     - 42.82 pF
     - 34.15 pF

The largest pairs now are these. The sources are read from the experiments below and from
units extracted alone, and are not a full breakdown.

.. list-table::
   :header-rows: 1

   * - Pair
     - fF
     - Main source
   * - MN, VSS
     - 1380
     - Cg's bottom plates over the substrate, and the VSS track under them (about 250 fF)
   * - MP, VSS
     - 1136
     - MP's tracks and its 10 um bus over the substrate
   * - MP, MN
     - 1091
     - strap and landing of each fixed Cg unit (0.3 fF in a unit extracted alone), and the tracks
   * - VSS, xg8_a
     - 1024
     - bit 8's bottom plates, and the VSS track under them (about 500 fF)
   * - VSS, xg8_b
     - 935
     - the VSS track next to bit 8's track (about 450 fF)
   * - MN, xg8_b
     - 915
     - strap and landing of bit 8's second capacitors, and the tracks
   * - MP, xg8_a
     - 868
     - strap and landing of bit 8's first capacitors, and the tracks
   * - VSS, xg7_a
     - 563
     - as for bit 8
   * - OUTP, VSS
     - 559
     - Cb's tracks, bus and channel track
   * - VSS, xg7_b
     - 548
     - as for bit 8

For the differential mode of Cg, MP to MN and the series pair MP and MN to VSS add
1.71 pF to its 6.5 pF (2.48 pF before). OUTP and OUTN are coupled by 340 fF, of which
230 fF remain in an extraction of the drawing without the OTA.

The changes below were made one at a time, each checked DRC-clean and LVS-matched. Their run
folders are under ``build/lay/``.

.. list-table::
   :header-rows: 1

   * - Change
     - All wiring (pF)
     - MP, MN (fF)
     - MP, xg8_a (fF)
   * - Drawing of b2a25a9 (``s0_base``)
     - 42.82
     - 1797
     - 1633
   * - Landing cut to its TopVia1 and a 0.29 um strip to the track (``s1_landshort``)
     - 40.78
     - 1387
     - 1498
   * - End tracks in the middle of the gap between rows, shared by both rows (``s4_band``)
     - 38.97
     - 1181
     - 1231
   * - Tracks in Metal3 instead of Metal4 under the plates (``s7_m3``)
     - 34.75
     - 1105
     - 1073
   * - Row pitch 5.0 instead of 4.28 um (``s8_m3_pitch50``, the present drawing)
     - 34.15
     - 1091
     - 868

The taller pitch costs 107 um of height. It lowers the trim pairs by a fifth but adds about
60 fF to Cg's differential load, probably because the longer buses and tracks see more
substrate.

Three other changes were tried and not kept. Running the VSS track of each Cg row only from
its right-hand dummy to the bus, with the left-hand dummies tied to a Metal5 strap along the
array's edge, took the total to 31.9 pF. It also raised ``xg8_a`` to ``xg8_b`` from 366 to
592 fF, because that track shields the trim midpoints from each other (``s9_tied_cg``). Bus spacing of 1.5 um instead of 0.6 um added 0.6 pF with the
longer tracks to the buses (``d2_busspace``), and tracks in Metal2 raised the total of a small
test array by 9%.

Build and check
---------------

``make layout`` (part of ``make all``) writes ``build/layout/res1.gds`` and
``build/layout/res1_drawn.spice``, the netlist without its estimated wire loads that LVS
matches. The first build generates 78 kit cells in KLayout, four at a time in 2.5 minutes on a
busy machine (``JOBS`` sets the number), and a rebuild of the drawing alone takes 2 seconds.

.. code-block:: sh

   make layout
   make -C layout drc      # the kit's deck on one thread, items in build/layout/drc/res1.lyrdb
   make -C layout png      # doc/res1_layout.png
   signoff run signoff/res1.toml --only drc,lvs,pex,faults
   python3 layout/wiring.py build/signoff/res1/netlists/res1.spice

The planted fault ``tests/faults/res1_trim_gates_swapped.patch`` exchanges the two control nets
of every centre-trim unit in the drawing. It stays DRC-clean and LVS must refuse it.
