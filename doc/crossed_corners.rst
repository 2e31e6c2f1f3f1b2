Crossed corners
===============

The four sign-off corners tie the slow process to the low supply and the fast process to the
high supply, and move the passives with the process. The specification allows any supply
from 1.08 to 1.32 V, any temperature from -40 to 85 C and either passive corner, so we ran
each block's shortest bench once at eight other combinations. These runs are not part of CI.
Each set of runs uses a private configuration, a copy of ``signoff/globand.toml`` whose
limits file is swapped for a copy that adds the corners below, and ``signoff sim`` forces every
row of a bench to the corner given. A row's limit holds at these corners as at the locked ones.

.. list-table::
   :header-rows: 1

   * - Name
     - Process
     - Supply (V)
     - Temperature (C)
     - res, cap, hbt
   * - ff_hot_lowv
     - ff
     - 1.08
     - 85
     - bcs
   * - ff_cold
     - ff
     - 1.32
     - -40
     - bcs
   * - ss_cold_highv
     - ss
     - 1.32
     - -40
     - wcs
   * - tt_wcs
     - tt
     - 1.2
     - 27
     - wcs
   * - tt_bcs
     - tt
     - 1.2
     - 27
     - bcs
   * - ss_cold_bcs
     - ss
     - 1.08
     - -40
     - bcs
   * - ss_hot_bcs
     - ss
     - 1.08
     - 85
     - bcs
   * - ff_hot_wcs
     - ff
     - 1.32
     - 85
     - wcs

Results
-------

Runs of 2026-12-23
~~~~~~~~~~~~~~~~~~

Every figure in the results table is from these runs. They were made on commit bf1959f and
read its bench scripts, configurations and netlists unchanged. The configuration
``build/crossed3/globand.toml`` is ``signoff/globand.toml`` with its limits file swapped for
``build/crossed3/globand.limits.toml``, and it includes the repository's ``benches_*.toml``
files. Each run was

.. code-block:: sh

   signoff sim build/crossed3/globand.toml BENCH --corner CORNER --out build/crossed3/BENCH_CORNER -j 1

for ``cmp``, ``stability``, ``startup``, ``trim`` and ``pdown`` and for the decks without rows
(``rfdac``, ``eldac``, ``bias`` and ``seq_cells``), once at each of the eight crossings. The 72
runs took place between 13:22 and 14:00 UTC, at most three at a time, and every one of them
ended without an error.

The first resonator was simulated as its extracted layout (``build/layout/res1.gds`` md5
c50989b7, capacitances only, flat), as ``signoff/globand.toml`` of that commit asked of every bench. The
second resonator and every other block were simulated as schematic (``design/res2.spice`` md5
c3c5d8f5). In these netlists Rx is 0.8% longer in the first resonator and 1.1% longer in the
second than on the plate schematic of 2026-12-21. Since the earlier runs, ``stability`` breaks
the differential loop at the OTA's input gates on a flat copy of each cell, several benches fold
equal parallel instances, and the resonator transients use KLU.

Earlier runs
~~~~~~~~~~~~

The first runs were made on 2026-12-20 between 22:18 and 23:52 UTC, with at most two
simulations at a time. Each was

.. code-block:: sh

   signoff sim build/crossed/globand.toml BENCH --corner CORNER --out build/crossed/BENCH_CORNER -j 1

on the schematics of that day, in which both resonators have the OTA with the folded first
stage and PMOS output drivers (``design/res1.spice`` md5 39f50ca5, ``design/res2.spice`` md5
30e5ebb6, every other block as in commit 6fc4835). They used the bench scripts of that working
tree, in which ``scripts/stability.py`` already differed from the commit.

The ``trim`` bench was run again on 2026-12-21 on the final schematics of the first
resonator's redraw, in which the centre trims of both resonators are built from large cmim
plates, the trim midpoints are held by PMOS pseudo-resistors and Rx is 1.5% longer
(``design/res1.spice`` md5 786a9a91, ``design/res2.spice`` md5 10628b2d). The configuration
``build/crossed2/globand.toml`` reads the working schematics and benches, and each run was
``signoff sim build/crossed2/globand.toml trim --corner CORNER --out build/crossed2/trim_CORNER
-j 1`` between 13:27 and 15:09 UTC, at most two at a time.

The figures of these earlier runs are no longer in the results table. Where the text below
quotes them, it names their date.

Figures
~~~~~~~

Pairs of figures are the first and second resonator. A figure in bold misses its row. The
``trim`` bench searches the codes at 1.2 V and gives the centre and Q at the corner's supply,
and its range is the centre at codes 0 and 511 at 1.2 V. Every row is from the runs of
2026-12-23. The ``rfdac``, ``eldac``, ``bias`` and ``seq_cells`` decks have no row, and the
limit given for the ``bias`` wake-up and READY is the specification's.

.. list-table::
   :header-rows: 1
   :stub-columns: 1

   * - Bench
     - Figure
     - Limit
     - ff_hot_lowv
     - ff_cold
     - ss_cold_highv
     - tt_wcs
     - tt_bcs
     - ss_cold_bcs
     - ss_hot_bcs
     - ff_hot_wcs
   * - ``cmp`` (2026-12-23)
     - Decision valid after the edge (ns)
     - at most 20
     - 1.55
     - 0.96
     - 1.38
     - 1.50
     - 1.50
     - 3.04
     - 2.48
     - 1.06
   * -
     - Every decision right (``cmp_ok``)
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
   * - ``stability`` (2026-12-23)
     - Differential phase margin, res1 and res2 (deg)
     - at least 45
     - 60.6, 56.6
     - 52.5, 48.6
     - 57.5, 54.9
     - 62.6, 60.0
     - 56.9, 53.3
     - 52.7, 48.8
     - 60.3, 56.6
     - 65.4, 62.8
   * -
     - Common-mode phase margin, res1 and res2 (deg)
     - at least 45
     - 47.2, 48.5
     - 52.2, 52.8
     - 59.1, 60.3
     - 56.5, 58.0
     - 49.7, 50.8
     - 49.7, 51.0
     - 46.4, 48.0
     - 55.4, 56.7
   * -
     - VCM buffer phase margin (deg)
     - at least 45
     - 82.0
     - 80.3
     - 81.0
     - 81.6
     - 81.7
     - 80.4
     - 81.8
     - 81.8
   * -
     - Smallest Vds - Vdsat, res1 and res2 (V)
     - at least 0
     - 0.054, 0.054
     - 0.116, 0.116
     - 0.151, 0.152
     - 0.123, 0.123
     - 0.078, 0.079
     - 0.058, 0.057
     - 0.037, 0.037
     - 0.107, 0.107
   * - ``startup`` (2026-12-23)
     - OTA back from both outputs at VDD, res1 and res2 (us)
     - at most 2
     - 0.43, 0.32
     - 0.54, 0.38
     - 0.80, 0.60
     - 0.69, 0.54
     - 0.49, 0.35
     - 0.58, 0.41
     - 0.46, 0.33
     - 0.59, 0.48
   * - ``trim`` (2026-12-23)
     - Centre error after trim, res1 and res2 (%)
     - at most 0.3
     - 0.113, 0.134
     - 0.069, 0.071
     - 0.117, 0.094
     - 0.018, 0.034
     - 0.031, 0.009
     - 0.090, 0.105
     - 0.108, 0.134
     - 0.067, 0.021
   * -
     - Centre code found, res1 and res2 (0 to 511)
     - 10 to 501
     - 444, 472
     - 469, 495
     - 51, 72
     - 41, 63
     - 456, 484
     - 469, 494
     - 443, 472
     - 31, 54
   * -
     - Range at 1.2 V, codes 0 and 511 against 6 MHz, res1 (%)
     -
     - +45.0, -4.5
     - +48.3, -2.8
     - +5.5, -31.8
     - +4.4, -32.3
     - +46.6, -3.7
     - +48.4, -2.8
     - +44.9, -4.5
     - +3.3, -32.9
   * -
     - Range at 1.2 V, codes 0 and 511 against 6 MHz, res2 (%)
     -
     - +49.1, -2.7
     - +52.2, -1.2
     - +7.9, -30.7
     - +6.9, -31.3
     - +50.5, -2.0
     - +52.3, -1.2
     - +48.9, -2.7
     - +5.8, -31.8
   * -
     - Q code found, res1 and res2 (0 to 15)
     - 2 to 13
     - 6, 6
     - 12, 13
     - 8, 8
     - 5, 5
     - 8, 10
     - 12, 13
     - 6, 7
     - 3, 3
   * -
     - Q codes left at the nearer end, res1 and res2
     - at least 2
     - 6, 6
     - 3, 2
     - 7, 7
     - 5, 5
     - 7, 5
     - 3, 2
     - 6, 7
     - 3, 3
   * -
     - Q at the crossing's supply, res1 and res2
     -
     - 319, 331
     - -2181, -334
     - -815, -242
     - 2139, -592
     - -360, 376
     - 336, 201
     - 285, 169
     - -5612, -994
   * -
     - Largest step back at a carry, res1 and res2 (LSB)
     -
     - 0.00, 0.58
     - 0.00, 0.00
     - 0.00, 0.00
     - 0.00, 0.00
     - 0.00, 0.00
     - 0.00, 0.00
     - 0.00, 0.00
     - 0.00, 0.42
   * -
     - Centre shift from 1.2 V, res1 and res2 (%)
     -
     - -0.096, -0.149
     - 0.070, 0.064
     - 0.068, 0.061
     - 0.000, 0.000
     - 0.000, 0.000
     - -0.110, -0.115
     - -0.107, -0.095
     - 0.058, 0.050
   * - ``rfdac`` (2026-12-23)
     - Pulse amplitude against 0.2 V/R, M1 path
     -
     - 1.098
     - 1.121
     - 0.919
     - 0.910
     - 1.110
     - 1.118
     - 1.096
     - 0.900
   * -
     - Retiming delay (ns)
     -
     - 0.50
     - 0.34
     - 0.49
     - 0.51
     - 0.51
     - 0.80
     - 0.78
     - 0.36
   * - ``eldac`` (2026-12-23)
     - Direct-path step (mV)
     -
     - -25.0
     - -24.8
     - -29.7
     - -30.0
     - -24.7
     - -24.3
     - -24.7
     - -30.5
   * -
     - Settling to 1% (ns)
     -
     - 0.78
     - 0.80
     - 0.92
     - 0.96
     - 0.74
     - 0.80
     - 0.78
     - 0.94
   * - ``bias`` (2026-12-23)
     - VCM (V)
     -
     - 0.271
     - 0.280
     - 0.331
     - 0.327
     - 0.273
     - 0.266
     - 0.267
     - 0.334
   * -
     - Block current (uA)
     -
     - 10.08
     - 10.46
     - 10.19
     - 10.12
     - 10.12
     - 9.84
     - 9.85
     - 10.33
   * -
     - VCM and currents settled, 2 us after enable (mV, %)
     - at most 10, 2
     - 0.00, 0.00
     - 0.00, 0.00
     - 0.00, 0.00
     - 0.00, 0.00
     - 0.00, 0.00
     - 0.00, 0.00
     - 0.00, 0.00
     - 0.00, 0.00
   * - ``seq_cells`` (2026-12-23)
     - RST_N and READY at clock edge
     - READY at 24
     - 17, 24
     - 17, 24
     - 17, 24
     - 17, 24
     - 17, 24
     - 17, 24
     - 17, 24
     - 17, 24
   * -
     - Logic current powered down (uA)
     -
     - 0.57
     - 0.41
     - 0.37
     - 0.36
     - 0.36
     - 0.31
     - 0.31
     - 0.72
   * - ``pdown`` (2026-12-23)
     - Supply current powered down, IBIAS off (uA)
     - at most 5
     - 1.90
     - 0.74
     - 0.79
     - 0.70
     - 0.69
     - 0.64
     - 0.65
     - 2.21

Every row held at every crossing. The smallest phase margin is 46.4 deg (first resonator,
common-mode loop, ss_hot_bcs), and the smallest of the differential loops is 48.6 deg (second
resonator, ff_cold). The smallest Vds - Vdsat is 37 mV (ss_hot_bcs). The OTAs come back from both
outputs at VDD within 0.80 us at every crossing and within 0.58 us at the three 1.08 V
crossings. READY rises on the 24th clock edge after enable at every crossing. The powered-down
current is highest at ff_hot_wcs, 2.21 uA (1.49 uA analog and 0.72 uA logic), which leaves
2.79 uA to the limit.

Against the runs of 2026-12-20, every phase margin of the resonators is lower. The first
resonator lost 4.8 to 6.4 deg in the differential loop and 7.2 to 9.8 deg in the common-mode
loop, and the second 2.7 to 3.9 and 3.4 to 5.1 deg. The smallest margin was then 51.3 deg
(second resonator, differential loop, ff_cold). Between the two runs the OTA, the trim plates,
Rx, the first resonator's netlist (now its extraction) and the ``stability`` bench all changed,
and we did not separate their shares. The powered-down current was 4.23 uA at ff_hot_wcs on
2026-12-20 (3.51 uA analog), and the wcs passives then added 0.58 uA of analog current against
bcs at tt. They now add 0.01 uA (0.34 against 0.33 uA), and the analog current is 0.33 to
0.41 uA at every crossing but the two hot ff ones (1.33 uA at ff_hot_lowv and 1.49 uA at
ff_hot_wcs). We did not look for which change took the current away.

The comparator deck contains no resistor or capacitor of the kit, so tt_wcs and tt_bcs give
the same figures. Its values at ff_hot_lowv and ss_cold_highv repeat the 1.553 and 1.384 ns
of the earlier runs while designing. The ``cmp``, ``rfdac``, ``eldac``, ``bias`` and
``seq_cells`` figures of 2026-12-23 repeat those of 2026-12-20 to the digits shown, and these
blocks and their decks have not changed since commit 6fc4835.

The ``loop``, ``wake`` and ``im3`` benches were not run in either set of runs, because each
takes 11 to 78 CPU-minutes a corner, and neither was ``pilot``, which has no row. The rows on
SNDR, tone gain, rail margin, the in-loop centres and Q, IM3 and the wake-up common mode and
bias are therefore not checked at these corners. The logic's ``seq`` and ``flow`` benches have no
corner and were not run, nor was the ``seq_cosim`` deck.

Q trim runs out when cold with bcs passives
-------------------------------------------

On the schematic of 2026-12-20, the Q search of both resonators ended at code 15, the top of
the trim, at ff_cold and ss_cold_bcs, and the fixture still showed negative damping there. At the corner's supply the Q is -78
and -62 at ff_cold and -107 and -83 at ss_cold_bcs. At tt_bcs the second resonator stops at
code 14. These miss ``qtrim_margin_res1`` and ``qtrim_margin_res2``, which want two codes
left at each end. The in-loop rows ask for an abs(Q) of at least 200, and we expect ff_cold
and ss_cold_bcs to miss them as well, but the loop was not run there.

The Q code adds damping, about 0.004 in 1/Q a code. We take the code of zero damping from
1/Q at codes 4 and 12 at the searched centre code, as the search's first guess does. Over
the runs of 2026-12-20 and two runs of ``trim`` at locked corners for reference
(``build/crossed/diag/trim_tt`` and ``trim_ss_hot``), it spreads from 4.3 to 19.2:

.. list-table::
   :header-rows: 1

   * - Corner
     - res1
     - res2
   * - ss_hot (locked)
     - 4.6
     - 4.3
   * - ff_hot_wcs
     - 4.9
     - 4.7
   * - tt_wcs
     - 7.7
     - 7.7
   * - ss_hot_bcs
     - 9.1
     - 9.2
   * - ff_hot_lowv
     - 9.6
     - 10.1
   * - tt (locked)
     - 10.1
     - 10.3
   * - ss_cold_highv
     - 12.2
     - 12.6
   * - tt_bcs
     - 13.0
     - 13.5
   * - ff_cold
     - 18.1
     - 18.9
   * - ss_cold_bcs
     - 18.3
     - 19.2

A spread of 15 codes does not fit in a 4-bit trim that must keep two codes free at each end.
Cold and bcs passives both push the code up, and the crossings put them together for the
first time. To find what moves it, we repeated the first resonator's search at ff_cold with
one thing changed at a time (``build/crossed/diag/zero_q.py``, results in
``build/crossed/diag/zero_q.txt``). A temperature change of one group of devices was made
with the kit's ``trise`` instance parameter, so the rest of the circuit stays at -40 C.

.. list-table::
   :header-rows: 1

   * - Change at ff_cold (res1)
     - Zero-damping code
   * - none
     - 18.0
   * - MOS models at tt instead of ff
     - 18.1
   * - rppd at typical instead of bcs
     - 16.0
   * - cmim at typical instead of bcs
     - 16.7
   * - whole circuit at 27 C
     - 13.0
   * - every MOS at 27 C
     - 14.3
   * - rppd at 27 C
     - 16.6
   * - both OTAs' devices at 27 C
     - 14.2
   * - every MOS outside the OTAs at 27 C (trim switches, inverters)
     - 18.0
   * - OTA input pair XM1, XM2 with its bleeders at 27 C
     - 14.4
   * - OTA output stage XM5 to XM8 at 27 C
     - 18.0
   * - OTA CMFB devices at 27 C
     - 18.1
   * - OTA fold cascode XMC1, XMC2 at 27 C
     - 17.6
   * - OTA PMOS current sources with their reference XMREF at 27 C
     - 18.5

The process corner of the MOS devices does not matter. Of the 5 codes between 27 and -40 C,
3.6 come from the input pair alone. The pair runs at a gm/ID of 18, close to weak inversion,
where gm at a fixed tail current rises as the temperature falls (by up to 29% from 27 to
-40 C). We did not measure the pair's gm itself. With more gm the OTA takes less damping
out of the resonator, and Rx, which is set to cancel that damping near code 10 at tt, leaves
it underdamped. The bcs passives add about 2 codes through rppd and 1.3 through cmim, and
the temperature of rppd another 1.4. Heating only a mirror's reference (XMREF alone gave
15.5) changes the mirror ratio, so such splits were not used.

Fix
~~~

We made the Q step 1.6 times larger in both resonators, so that the 15 codes
cover the spread. Each Q branch becomes 1/1.6 of its length (145.3, 72.1, 35.5 and 17.3 um
become 90.8, 45.1, 22.2 and 10.8 um) and each branch switch 1.6 times wider (1.3 to 10.4 um
become 2.08 to 16.64 um). Rx stays as it is, and the ports and scripts do not change. We
tried this on a diagnostic copy of the netlists (``build/crossed/diag/cells_qlsb16.spice``)
at both ends of the spread. At ss_cold_bcs the search found codes 12 and 13 (Q of 14,200
and 404 at 1.2 V), and at ss_hot codes 3 and 3 (Q of 1,343 and 503). The margins are 3 and
2 at the top and 3 at the bottom. The step becomes about 0.0064 in 1/Q, so the worst Q left
after the search is about 310, against the loop's 200. Note that the second resonator at
ss_cold_bcs sits exactly on the two-code margin, so the spread must be measured again after
any change to the OTA. A fifth Q bit would keep the step and leave at least four codes at
each end, but it adds a pin to each resonator and changes ``scripts/resbench.py``, and we
did not try it. The cause itself could be reduced with a tail current that rises with
temperature, which holds the pair's gm, but that touches the bias block and was not tried.

The larger step went into both resonators together with the differential Q trim of the
resonator plan. On those netlists the ``trim`` bench finds Q codes 12 and 12 at ff_cold and
at ss_cold_bcs and 8 and 9 at tt_bcs, three codes or more from either end (runs
``build/crossed/wf_trim_<corner>``, configuration ``build/crossed/globand_wf.toml``). At the
locked corners the codes are 6 and 6 at tt, 8 and 8 at ss_cold, 3 and 3 at ss_hot and 6 and
6 at ff_hot (``trim``, private runs wf). The coarser step costs Q: at ss_hot the second
resonator reads 196 at 1.08 V in the fixture, just under the 200 that the loop asks for.
The other crossings were not run again on these netlists.

Trim on the plate schematic
---------------------------

On the plate schematic of 2026-12-21, the centre trim reached 6 MHz at every crossing, with a
centre error of at most 0.161% (first resonator, ss_cold_bcs). It does so again in the runs of
2026-12-23, with at most 0.134% (second resonator, ss_hot_bcs), and the rest of this paragraph
gives the figures of those runs. The passive corner decides where in the range the code falls.
With wcs passives 6 MHz lies 3.3 to 7.9% under the top of the range (code 0), and the codes
found are 31 to 72. With bcs passives it lies 1.2 to 4.5% over the bottom (code 511), and the
codes found are 443 to 495, so the second resonator keeps 16 codes at ff_cold and 17 at
ss_cold_bcs.

On the plate schematic of 2026-12-21 the Q trim did not hold at the two cold crossings with
bcs passives. The drawn floor plan's wire loads had raised the Q code found by about four
codes, and the first 1.5% longer Rx took about 2.3 codes back, so the first resonator's search
ended at code 15 at ff_cold and both searches at 14 and 15 at ss_cold_bcs. With the whole
circuit at ff_cold this left the second resonator undamped inside the loop (design failures,
"Loop ran away at ff with bcs passives at -40 C"). Rx is now a further 0.8% longer in the first
resonator and 1.1% in the second, which centres the spread of the zero-damping code in the
trim. The ``trim`` bench
on those schematics, with the first resonator's estimated wire loads (private configuration
``build/diag19/crossed.toml``, runs ``build/diag19/crossed_trim2``, 2026-12-23), finds these
codes:

.. list-table::
   :header-rows: 1

   * - Crossing
     - Codes, first resonator
     - Codes, second resonator
     - Q at the crossing's supply (first, second)
   * - ff_cold
     - 476, Q code 13
     - 495, Q code 13
     - -409, -334
   * - ss_cold_bcs
     - 476, Q code 13
     - 494, Q code 13
     - 217, 201
   * - tt_bcs
     - 464, Q code 10
     - 484, Q code 10
     - 529, 376
   * - ff_hot_wcs
     - 38, Q code 4
     - 54, Q code 3
     - 527, -994

Every one keeps two codes or more at each end. Of the other crossings, tt_wcs and ss_hot_bcs
fall between these in the survey of zero-damping codes in the fixture (design failures), and
ff_hot_lowv and ss_cold_highv were not run in that survey.

Earlier runs of 2026-12-21 show the same. On the schematic of 12:43 with NMOS diodes on the
midpoints and the first Rx (``build/crossed/trim_*``), the search at ff_cold and tt_bcs
stopped on a resonator that was still undamped, and at ss_cold_bcs the bench stopped when
ngspice's fallback transient for the operating point failed.

The runs of 2026-12-23 in the results table cover all eight crossings with the first
resonator extracted. Every search there keeps two codes or more at each end, with Q codes from
3 to 13, and the second resonator at ff_cold and ss_cold_bcs sits on the two-code margin (code
13). The second resonator's codes and Q repeat those of ``build/diag19/crossed_trim2`` exactly.
The first resonator's extraction puts its centre code 7 or 8 lower and its Q code 1 or 2 lower
than its schematic with estimated wire loads did in those runs (469 and 12 at ff_cold and
ss_cold_bcs, 456 and 8 at tt_bcs, 31 and 3 at ff_hot_wcs). In the fixture at 1.08 V the second
resonator's Q is 201 at ss_cold_bcs and 169 at ss_hot_bcs, against the abs(Q) of 200 that the
in-loop rows ask. The ``loop`` bench, which judges those rows, was not run at the crossings.

Figures that follow rppd
------------------------

VCM, the direct-path step and the RF DAC pulse amplitude are a bench current or reference
across an rppd resistor, so they move by 9 to 12% with the resistor corner (VCM from 0.266
to 0.334 V, the step from -24.3 to -30.5 mV). None of them has a row. The locked corners
already carry both passive corners (wcs at ss_cold and ss_hot, bcs at ff_hot), so whether
the spread of the direct-path step matters is a question for the ``loop`` bench there, and
is not new at the crossings. The lowest saturation margin, 37 mV at ss_hot_bcs in the runs of
2026-12-23 (34 mV on 2026-12-20), comes with one of the lowest VCMs (0.267 V).
