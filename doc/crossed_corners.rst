Crossed corners
===============

The four sign-off corners tie the slow process to the low supply and the fast process to the
high supply, and move the passives with the process. The specification allows any supply
from 1.08 to 1.32 V, any temperature from -40 to 85 C and either passive corner, so we ran
each block's shortest bench once at eight other combinations. These runs are not part of CI.
They use a private configuration, ``build/crossed/globand.toml``, which is
``signoff/globand.toml`` with its limits file swapped for a copy that adds the corners below.
Every run was

.. code-block:: sh

   signoff sim build/crossed/globand.toml BENCH --corner CORNER --out build/crossed/BENCH_CORNER -j 1

The ``trim`` rows were run again on 2026-12-21 on the final schematics of the first
resonator's redraw, in which the centre trims of both resonators are built from large cmim
plates, the trim midpoints are held by PMOS pseudo-resistors and Rx is 1.5% longer
(``design/res1.spice`` md5 786a9a91, ``design/res2.spice`` md5 10628b2d). The configuration
``build/crossed2/globand.toml`` reads the working schematics and benches, and each run was
``signoff sim build/crossed2/globand.toml trim --corner CORNER --out build/crossed2/trim_CORNER
-j 1`` between 13:27 and 15:09 UTC, at most two at a time.

Every other row is from 2026-12-20 and was not run again. Those runs had at most two
simulations at a time, on the schematics of that day, in which both resonators have the OTA
with the folded first stage and PMOS output drivers (``design/res1.spice`` md5 39f50ca5,
``design/res2.spice`` md5 30e5ebb6, every other block as in commit 6fc4835). They took place
between 22:18 and 23:52 UTC with the bench scripts of that working tree, in which
``scripts/stability.py`` already differed from the commit. A row's limit holds at these
corners as at the locked ones.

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

Pairs of figures are the first and second resonator. A figure in bold misses its row. The
``trim`` bench searches the codes at 1.2 V and gives the centre and Q at the corner's supply,
and its range is the centre at codes 0 and 511 at 1.2 V. The ``trim`` rows are from the plate
schematic of 2026-12-21, and the rows of every other bench from the earlier schematic of
2026-12-20.
The ``rfdac``, ``eldac``, ``bias`` and ``seq_cells`` decks have no row, and the limit given for
the ``bias`` wake-up and READY is the specification's.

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
   * - ``cmp`` (2026-12-20)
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
   * - ``stability`` (2026-12-20)
     - Differential phase margin, res1 and res2 (deg)
     - at least 45
     - 65.6, 60.1
     - 57.5, 51.3
     - 63.9, 58.8
     - 68.2, 63.5
     - 62.2, 56.9
     - 58.3, 52.4
     - 65.2, 60.0
     - 70.2, 65.6
   * -
     - Common-mode phase margin, res1 and res2 (deg)
     - at least 45
     - 56.4, 52.9
     - 60.7, 57.7
     - 66.3, 64.1
     - 63.9, 61.4
     - 59.0, 55.9
     - 59.0, 55.9
     - 56.2, 52.8
     - 62.7, 60.1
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
     - 0.053, 0.054
     - 0.116, 0.116
     - 0.151, 0.152
     - 0.123, 0.123
     - 0.078, 0.079
     - 0.062, 0.061
     - 0.034, 0.034
     - 0.107, 0.107
   * - ``startup`` (2026-12-20)
     - OTA back from both outputs at VDD, res1 and res2 (us)
     - at most 2
     - 0.49, 0.34
     - 0.62, 0.42
     - 0.87, 0.63
     - 0.78, 0.57
     - 0.56, 0.38
     - 0.66, 0.46
     - 0.52, 0.36
     - 0.69, 0.52
   * - ``trim`` (2026-12-21)
     - Centre error after trim, res1 and res2 (%)
     - at most 0.3
     - 0.128, 0.095
     - 0.046, 0.066
     - 0.052, 0.015
     - 0.016, 0.036
     - 0.028, 0.005
     - 0.161, 0.127
     - 0.139, 0.097
     - 0.027, 0.071
   * -
     - Centre code found, res1 and res2 (0 to 511)
     - 10 to 501
     - 443, 460
     - 470, 485
     - 54, 66
     - 43, 55
     - 457, 473
     - 470, 485
     - 444, 460
     - 33, 45
   * -
     - Range at 1.2 V, codes 0 and 511 against 6 MHz, res1 (%)
     -
     - +45.6, -4.6
     - +48.9, -3.0
     - +5.9, -31.9
     - +4.6, -32.4
     - +47.2, -3.7
     - +49.2, -2.9
     - +45.6, -4.5
     - +3.5, -33.1
   * -
     - Range at 1.2 V, codes 0 and 511 against 6 MHz, res2 (%)
     -
     - +47.7, -3.5
     - +51.1, -1.9
     - +7.1, -31.1
     - +6.0, -31.7
     - +49.3, -2.7
     - +51.1, -1.8
     - +47.5, -3.5
     - +4.9, -32.3
   * -
     - Q code found, res1 and res2 (0 to 15)
     - 2 to 13
     - 8, 8
     - **15**, 12
     - 10, 11
     - 7, 7
     - 11, 11
     - **14**, **15**
     - 8, 9
     - 5, 5
   * -
     - Q codes left at the nearer end, res1 and res2
     - at least 2
     - 7, 7
     - **0**, 3
     - 5, 4
     - 7, 7
     - 4, 4
     - **1**, **0**
     - 7, 6
     - 5, 5
   * -
     - Q at the crossing's supply, res1 and res2
     -
     - 205, 275
     - 3477, -50
     - -331, 2686
     - 3076, -1738
     - 4336, -375
     - 502, 255
     - 770, 153
     - 814, 614
   * -
     - Largest step back at a carry, res1 and res2 (LSB)
     -
     - 0.59, 0.57
     - 0.00, 0.00
     - 0.00, 0.00
     - 0.00, 0.00
     - 0.00, 0.00
     - 0.00, 0.00
     - 0.00, 0.00
     - 0.45, 0.41
   * -
     - Centre shift from 1.2 V, res1 and res2 (%)
     -
     - -0.150, -0.087
     - 0.078, 0.064
     - 0.071, 0.063
     - 0.000, 0.000
     - 0.000, 0.000
     - -0.129, -0.117
     - -0.113, -0.096
     - 0.060, 0.053
   * - ``rfdac`` (2026-12-20)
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
   * - ``eldac`` (2026-12-20)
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
   * - ``bias`` (2026-12-20)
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
   * - ``seq_cells`` (2026-12-20)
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
   * - ``pdown`` (2026-12-20)
     - Supply current powered down, IBIAS off (uA)
     - at most 5
     - 3.08
     - 1.73
     - 2.24
     - 2.32
     - 1.74
     - 1.40
     - 1.73
     - 4.23

On the earlier schematic, every row of the benches other than ``trim`` that these runs carry
held at every crossing, and the two Q trim margins missed (see below). The OTAs come back from both outputs at VDD within 0.66 us at the three
1.08 V crossings, the smallest phase margin is 51.3 deg (second resonator, differential loop, ff_cold) and the smallest Vds - Vdsat is
34 mV (ss_hot_bcs). READY rises on the 24th clock edge after enable at every crossing. The
powered-down current is highest at ff_hot_wcs, 4.23 uA (3.51 uA analog and 0.72 uA logic),
which leaves 0.77 uA to the limit. The wcs passives add 0.58 uA of analog current against
bcs at tt (tt_wcs against tt_bcs), and we did not look for where it flows.

The comparator deck contains no resistor or capacitor of the kit, so tt_wcs and tt_bcs give
the same figures. Its values at ff_hot_lowv and ss_cold_highv repeat the 1.553 and 1.384 ns
of the earlier runs while designing.

The ``loop``, ``wake`` and ``im3`` benches were not run, because each takes 11 to 78
CPU-minutes a corner, and neither was ``pilot``, which has no row. The rows on SNDR, tone
gain, rail margin, the in-loop centres and Q, IM3 and the wake-up common mode and bias are
therefore not checked at these corners. The logic's ``seq`` and ``flow`` benches have no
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
these runs and two runs of ``trim`` at locked corners for reference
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

The centre trim reaches 6 MHz at every crossing, with a centre error of at most 0.161%
(first resonator, ss_cold_bcs). The passive corner decides where in the range the code
falls. With wcs passives 6 MHz lies 3.5 to 7.1% under the top of the range (code 0), and the
codes found are 33 to 66. With bcs passives it lies 1.8 to 4.6% over the bottom (code 511),
and the codes found are 443 to 485, so the second resonator at ff_cold and ss_cold_bcs keeps
16 codes.

On that schematic the Q trim did not hold at the two cold crossings with bcs passives. The
drawn floor plan's wire loads had raised the Q code found by about four codes, and the first
1.5% longer Rx took about 2.3 codes back, so the first resonator's search ended at code 15 at
ff_cold and both searches at 14 and 15 at ss_cold_bcs. With the whole circuit at ff_cold this
left the second resonator undamped inside the loop (design failures, "Loop ran away at ff with
bcs passives at -40 C"). Rx is now a further 0.8% longer in the first resonator and 1.1% in
the second, which centres the spread of the zero-damping code in the trim. The ``trim`` bench
on those schematics (private configuration ``build/diag19/crossed.toml``, runs
``build/diag19/crossed_trim2``, 2026-12-23) finds these codes:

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
ff_hot_lowv and ss_cold_highv were not run on these schematics.

Earlier runs of that day show the same. On the schematic of 12:43 with NMOS diodes on the
midpoints and the first Rx (``build/crossed/trim_*``), the search at ff_cold and tt_bcs
stopped on a resonator that was still undamped, and at ss_cold_bcs the bench stopped when
ngspice's fallback transient for the operating point failed.

Figures that follow rppd
------------------------

VCM, the direct-path step and the RF DAC pulse amplitude are a bench current or reference
across an rppd resistor, so they move by 9 to 12% with the resistor corner (VCM from 0.266
to 0.334 V, the step from -24.3 to -30.5 mV). None of them has a row. The locked corners
already carry both passive corners (wcs at ss_cold and ss_hot, bcs at ff_hot), so whether
the spread of the direct-path step matters is a question for the ``loop`` bench there, and
is not new at the crossings. The lowest saturation margin, 34 mV at ss_hot_bcs, comes with
one of the lowest VCMs (0.267 V).
