Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. They read the
specification and the plan, worked concrete cases by hand and with small numpy models,
and ran no circuit simulation. A second reading of the plan later added cases R1 to R4,
and the review of the first cut added cases 10 to 19, which are measured. Cases 20 to 29
come from a review of the resonator plan (folded OTA, output common mode above VCM,
differential Q trim) by a reviewer who read only the specification, the plan and that page,
with small decks of the kit's devices alone. Cases 30 to 38 come from the review of the
first drawing of res1.
Each row below gives the failing case, its severity, the fix or the reason for none, the
test or run that covers it, and its status. Figures name the run that made them.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 24 22 12

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - 1
     - An abs(Q) of 200 from OTA bandwidth alone needs 2.4 GHz of unity-gain frequency
       (5 mA per OTA). At 300 MHz abs(Q) is about 25 and SNDR about 41 dB, and the
       capacitor trim cannot move Q.
     - serious
     - Phase-lead resistor in series with each integrating capacitor, a 4-bit Q trim
       (QTRIM) in each resonator, about 0.7 GHz of unity-gain frequency.
     - ``trim`` bench prints each resonator's signed Q after the search.
     - fixed at tt, ss_cold and ff_hot (abs(Q) at least 667 after trim); at ss_hot the Q trim
       runs out at code 0 with Q of 95 and 88 (``trim`` bench), listed
   * - 2
     - At 1.08 V, ss_cold, a signal at VDD/2 leaves no headroom for either input pair,
       and a transmission-gate trim switch at 0.54 V is in weak inversion.
     - serious
     - One low common mode, VCM of about 0.3 V on a pin, PMOS input pairs, trim units
       whose midpoint NMOS switch has a gate drive independent of the signal.
     - ``stability`` bench prints each OTA's smallest Vds - Vdsat, ``trim`` prints the MSB
       switch resistance.
     - fixed. MSB switch 38 Ohm at tt, 42.5 Ohm at ss_cold (``trim``). Smallest Vds - Vdsat
       23 mV at tt, 2 to 4 mV at ss_hot and -93 mV at ff_hot, where a load cascode leaves
       saturation (``stability``)
   * - 3
     - An active RF DAC under a 0.54 V node forces a weak degeneration, so its weights
       follow gm by 18% over process and temperature, and a current source at a
       non-virtual-ground node damps Q to 10 or 20.
     - serious
     - Passive commutating quads: rppd resistors from REFP and REFN steered into the
       resonator nodes, each resistor part of its resonator's network.
     - ``rfdac`` deck prints each path's pulse amplitude against V_REF/R. ``test_mapping``
       matches the loop with the values as built.
     - fixed. Amplitude over V_REF/R of 1.0001, 0.99998 and 0.99997 on the three paths at tt
       (``rfdac`` deck); other corners not run
   * - 4
     - An unweighted tone-gain fit over 128 clocks varies by 0.33 dB rms between runs, so
       a correct circuit fails the 0.5 dB row at one corner in two.
     - serious
     - Blackman-Harris-weighted fit at the known frequency.
     - ``test_tone_gain_fit_repeats_over_seeds``: 40 seeded runs of the ideal prototype.
     - fixed, 0.036 dB rms over 40 seeded runs (pytest)
   * - 5
     - With the smallest cmim of 2.1 fF, large resistors give LSBs of 0.45 fF, and a
       lone 100 kOhm rppd pair gives abs(Q) of 43 through its body capacitance, which
       ngspice shows only for segmented resistors.
     - serious
     - Integrating capacitors of about 2.1 pF, MSB switch under 75 Ohm, every path
       resistor in at least four segments.
     - ``trim`` bench prints the step size and range. The netlists were read for
       segments: every rppd path resistor in ``design/`` is a four-segment chain.
     - fixed. Step 0.085% and range +30.1% to -18.8% at tt (``trim``)
   * - 6
     - The whole-circuit deck costs about 1.1 s a clock, and 63 minutes with the
       sequencer as cells, so CI overruns.
     - serious
     - d_cosim for the sequencer in the loop deck, faults aimed at short benches.
     - 16-clock pilot of the loop deck with its CPU time, recorded in the README.
     - fixed. Pilot 44 s of CPU for 16 clocks. The 1080-clock loop bench takes 51 minutes
       of CPU at tt with reltol 1e-3, and the whole sign-off 56 minutes of wall time because
       corners run side by side
   * - 7
     - In power-down the sequencer's and the retiming flip-flops keep clocking, about
       2.2 uA, which leaves no margin in 5 uA.
     - serious
     - Clock gates (``sg13g2_lgcp_1``) on the counter and the retiming flip-flop,
       enabled from the synchroniser. pdown runs the cell netlist.
     - ``pdown`` bench prints logic and analog current apart, from a transient.
     - fixed. 0.72 uA logic and 1.98 uA analog at ff_hot, 2.70 uA in all (``pdown``)
   * - 8
     - With EN asynchronous, edge 16 can come 1.876 us after EN. EN inside the setup
       window gives READY on edge 25, and a 50 ns EN-low pulse can resume the count.
     - moderate
     - Reset released on edge 17, EN low clears every flip-flop, EN launched from the
       falling CLK edge, the edge-25 case stated in the datasheet.
     - ``seq`` bench (Icarus) with EN 1 ns before and after an edge, a 50 ns EN-low
       pulse and EN dropping mid-count, on the RTL and on the gate netlist.
     - fixed, 35 checks pass (``seq`` bench)
   * - 9
     - A 6 MHz reference gives pulses sin, -cos, -sin, cos in turn, so the loop is not
       time-invariant and no single mapping holds.
     - moderate
     - Reference at fs. Each pulse is one whole sine period, and the datasheet states
       this reading of a pulse at the IF.
     - ``test_partial_fractions_match_prototype``: the fs sine pulse over 64 samples.
     - fixed, match to 1e-14 of the peak (pytest)
   * - R1
     - The only configuration is of kind models, so the drawn first resonator would get
       no DRC, LVS or extraction, and a layout that fails LVS would leave every row green.
     - serious
     - A configuration of kind analog for res1 with its DRC, LVS, centre and IM3 rows,
       the layout fault in it, and whole-circuit benches on the netlist extracted in the
       same run.
     - ``signoff/res1.toml``, once the layout is drawn.
     - fixed in part. ``signoff/res1.toml`` runs DRC, LVS and the extraction of the drawn
       res1, and LVS catches the planted fault ``res1_trim_gates_swapped``. Its centre row
       runs the trim bench on the extraction, which misses by far because of the arrays'
       wiring (first resonator layout). The whole-circuit benches still run the schematic,
       listed
   * - R2
     - The IF lies in the second Nyquist zone, so the bitstream's spectrum is inverted. A
       radio that mixes with 1, -j, -1, j decodes 6.010 MHz at -10 kHz, and every row
       still passes.
     - moderate
     - The port table and datasheet state the inversion and give the mixing sequence
       1, j, -1, -j.
     - ``test_known_tone_lands_in_its_bin_above_the_centre`` and
       ``test_tone_on_the_mirror_side_is_not_taken``.
     - fixed (pytest)
   * - R3
     - The wake bench ran only to READY, so its final value came 0.94 us after the check
       and a slow tail passed. A 40 mV error with a 5 us time constant reads as 7 mV.
     - serious
     - Final values from a separate run that starts enabled and out of reset, at the
       same corner and trim codes, averaged over its last microsecond.
     - ``wake`` bench, ``settled`` deck.
     - fixed in the bench. The row itself reads 7.4 mV at tt and misses at ff_hot with 12.5 mV
       (``wake``), listed
   * - R4
     - VCM has no load limit, and 100 pF of the radio's decoupling on a weak VCM source
       leaves it 41 mV low 2 us after enable while an unloaded bench passes.
     - serious
     - The port table limits the load on VCM to 20 pF and 2 uA. The wake and loop
       benches load VCM with 20 pF, and the IF and reference sources follow the VCM pin.
     - ``wake`` and ``loop`` benches.
     - fixed. VCM loaded with 20 pF and 2 uA in every whole-circuit bench

Review of the first cut
-----------------------

The landed first cut was run whole on a fresh clone and its recorded runs were read. A fresh
reader then went through the plan for the corners and model work against the budgets (rows
15 to 19). Figures in the status column name the run that made them.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 24 22 12

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - 10
     - The trim fixture lacks the loop's loads at M and X and terminates R12 at VCM. Fitted
       from the tt loop run, res1 sits 0.15% low with Q of -229 and res2 0.19% low with Q
       of -116, where the trim bench reads +0.03% and Q above 2,000. A discrete-time loop
       with those poles loses about 13 dB.
     - serious
     - Trim searched in a fixture that carries the loop's own loads.
     - ``loop`` bench prints each resonator's in-loop centre and Q, fitted from its own run.
     - fixed in the bench, open. The fixture is built from the design netlists. On the
       plate schematics both resonators read 0.06 to 0.26% lower inside the loop than in
       the fixture, most where the codes and the supply are low: -0.132 and -0.223% at tt,
       -0.338 and -0.371% at ss_cold, -0.274 and -0.303% at ss_hot, +0.060 and +0.004% at
       ff_hot (run me/loop_q). The trim midpoints' start, trtol and cshunt do not move it.
       Gear's second order at the deck's 2 ns steps takes 0.16% of it at ss_hot, where a
       0.5 ns step leaves 0.06 and 0.09% against the fixture, as before the redraw (design
       failures). A shorter step does not fit the loop bench's CPU budget yet. Listed
   * - 11
     - IM3 of res1 is -51.5 dBc at tt and -44.8 at ff_hot, set by the NMOS devices' headroom
       under a 0.3 V common mode. The first stage's load cascode is 93 mV in triode at ff_hot.
     - serious
     - Low-Vdsat, longer output devices and a first stage whose loads fit under the output
       device's Vgs, up to 5.6 mW for the macro.
     - ``im3`` at every corner, ``stability`` bench's smallest Vds - Vdsat at every corner.
     - open in part. The reworked OTA (folded first stage, PMOS output devices, push-pull
       sinks) is in both resonators, and every OTA device stays 31 mV or more out of triode
       (``stability``, CI run). IM3 reads -65.3 dBc at tt, -61.6 at ss_cold, -58.4 at ss_hot
       and -54.4 at ff_hot on the plate schematics with the trim midpoints started at their
       DC levels (run me/im3_ic), set by the output sinks' headroom at the troughs
       (resonator attempts). On the drawn first resonator's extraction it reads -63.4,
       -61.3, -58.4 and -58.7 dBc at tt, ss_cold, ss_hot and ff_hot (CI run of commit
       c72fcd7). Listed
   * - 12
     - The Q trim spans 1/Q of -0.009 to +0.006, but the OTA's own damping at ss_hot needs
       -0.019, so both trims run out. Separately, the ss_hot transient stops at 108.25 us in
       the comparator's metastable resolution.
     - serious
     - Q range and OTA spread matched with two codes left at each end. The comparator's latch
       inputs switch only on a resolved decision, so a pair that hangs leaves the last one held.
     - ``trim`` bench's Q-code margin at every corner, ``cmp`` deck, ``loop`` at ss_hot.
     - fixed. The ``cmp`` deck resolves 1 uV and an exact 0 within 3.0 ns at every corner,
       and the loop runs through at every corner (with trtol 1 on the plate schematics, run
       me/loop_q). The Q trim leaves 6, 7, 3 and 6 codes at
       tt, ss_cold, ss_hot and ff_hot for both resonators (``trim``, CI run), and three or
       more at the crossings (crossed corners)
   * - 13
     - The loop bench takes 51 to 71 CPU-minutes a corner and the whole CI 56 to 83.5 minutes,
       with the model, extraction and mismatch still to come.
     - serious
     - Loop bench at most 45 CPU-minutes, CI at most 75 minutes on eight cores.
     - README records the loop profile and CI time.
     - open in part. xtrtol took the loop to 116 time points a clock with the same in-loop
       fit, but on the plate schematics trtol 7 stopped the deck with "timestep too small"
       after a sampling edge, so the bench keeps trtol at 1 (design failures). It takes 173
       to 178 time points a clock and 50 to 53 CPU-minutes a corner with eight runs side by
       side on the eight cores (run me/loop_q). The trapezoidal rule cut the CPU by 15% but
       stopped the loop at tt and ss_cold (design failures). With the first resonator
       extracted the loop bench takes 63 to 67 CPU-minutes a run and the whole CI 78.2
       minutes (CI run of commit c72fcd7), listed
   * - 14
     - The wake bench's bias figure reads only the mirror outputs that the IBIAS pin sets at
       once, so a slow internal bias passes.
     - moderate
     - Bias figure over each block's operating currents.
     - ``wake`` at every corner.
     - fixed. The ``wake`` bench reads each OTA's tail, output and CMFB currents, the VCM
       buffer's tail and the direct path's current. The StrongARM draws no static current,
       so the comparator has none to read. Worst 0.13% at ss_hot (``wake``, CI run)
   * - 15
     - The extraction is flat, with nets renamed and devices renumbered, so benches that look
       up res1's subcircuits by name find nothing and the whole-circuit decks start res1's trim
       midpoints at 0 V with no error.
     - serious
     - Every bench that looks inside res1 reads the extraction by net names and connectivity
       before the layout key goes in, with a pytest on a ``signoff extract`` netlist.
     - each bench at one corner on the extraction
     - fixed. Each bench reads res1 through the one netlist reader, by terminals and names
       (row 37), and every bench ran on the extraction at every corner in the CI run of
       commit c72fcd7
   * - 16
     - A model bench that searches the trim in place and runs two-tone transients needs 7.5 to
       11 CPU-minutes a run, and it runs 14 times a CI.
     - serious
     - Cubic term from a .dc sweep, in-place search at most 2 CPU-minutes a resonator, model
       bench at most 5 CPU-minutes.
     - model bench's cpu_s at every corner
     - not built yet. The in-place search takes 47 to 62 CPU-seconds a resonator
       (``trim`` and ``loop`` benches, tt and ss_cold); the model bench does not exist
   * - 17
     - With about 42 in-place searches and the loop bench also running the model's extraction,
       CI reaches 74 to 88 minutes.
     - serious
     - The loop bench runs only the linear part of the extraction, and the README keeps a
       table of each bench's CPU time.
     - README's CPU table from the last whole run
     - not built yet, with the model
   * - 18
     - The corners work run strictly in series does not fit one session.
     - serious
     - The passive arrays of res1 drawn from the start, the OTA placed once its rows hold.
     - none beyond the final CI
     - done for res1 alone. res1 is drawn whole on cmim plates, DRC clean and LVS matched,
       and its centre is met on the extraction at every corner in ``signoff/res1.toml``
       (rows 30 to 38)
   * - 19
     - Codes are searched at 1.2 V and the centre moves about 0.1% at 1.08 V, so an in-loop
       0.1% at every corner cannot hold.
     - serious
     - 0.1% at tt and 0.15% elsewhere, and the trim bench prints the supply shift.
     - ``trim`` bench's shift at every corner
     - measured. The ``trim`` bench prints the shift, -0.083 and -0.072% at ss_cold, -0.076
       and -0.064% at ss_hot, +0.061 and +0.048% at ff_hot (CI run). The in-loop limit is
       0.15% away from tt for that reason
   * - 20
     - The resonators' output common mode sits up to 80 mV above VCM, so the DAC quad switches
       lose gate drive: at ss, -40 C, 1.08 V a 1 um NMOS switch reads 9.76 kOhm um at 0.41 V
       against 3.25 kOhm um at 0.30 V, and a switch sized to 1% of 112 kOhm reaches 3%.
     - moderate
     - Size the quad switches at the resonators' common mode, not at VCM.
     - ``rfdac`` deck with its outputs at the resonators' common mode at ss_cold and ss_hot
     - open, not run
   * - 21
     - The PMOS input pair's and CMFB's tails lose the same headroom, and a rising input
       common mode starves the fold, a positive common-mode path that could hold a second
       equilibrium where the degenerated CMFB is weak.
     - moderate
     - Keep every tail in saturation at the resonators' own common mode, and show one
       common-mode equilibrium.
     - ``stability`` bench's smallest Vds - Vdsat at every corner, ``startup`` from both
       outputs at VDD at every corner. A start from VSS or mid-rail is not run.
     - in part. Smallest margin 29 mV at ss_hot (XMCT2) and 53 mV at ss_cold (``stability``,
       private runs st3); recovery from VDD at every corner in 0.3 to 0.9 us (``startup``)
   * - 22
     - With the CMFB degenerated, the output common mode carries the fold sink's ratio error:
       a bias error of 2% would move it about 28 mV, and mirror mismatch adds 7 to 14 mV per
       sigma.
     - moderate
     - The wake bench reads the common mode itself 2 us after enable; mismatch of the common
       mode to be run with the model's mismatch samples.
     - ``wake`` at every corner; a mismatch run of the output common mode
     - measured at every corner: 1.2, 0.3, 0.7 and 2.5 mV at tt, ss_cold, ss_hot and ff_hot
       (``wake``, CI run); offset -13 to +80 mV over the corners (resonator plan). Mismatch
       not run
   * - 23
     - DC current now leaves the IF and reference pins (about 0.3 and 2 uA at ff_hot), and an
       AC-coupled driver biased from VCM through 10 kOhm would move the reference common mode
       by tens of millivolts.
     - moderate
     - The port table gives the pin currents, and the drivers set their common mode from the
       VCM pin without loading it.
     - none beyond the port table
     - documented in the README's port table
   * - 24
     - The loop is never checked for stability in its reset configuration, with the
       integrating capacitors and the sink bias feed shorted.
     - moderate
     - Keep the shorting switch's Ron times Cx well below 1/(2 pi fu).
     - ``stability`` in reset at every corner
     - open, not run. The ``wake`` bench runs through reset at every corner with every
       common mode within 2.5 mV of its settled value 2 us after enable (CI run)
   * - 25
     - After an overload the capacitively coupled sinks recover with 300 kOhm times Cx, about
       10 to 19 clocks.
     - minor
     - none yet
     - a loop run with 64 clocks at +3 dBFS, then -6 dBFS
     - open, not run
   * - 26
     - The direct path's NRZ current reaches the second resonator's outputs at low frequency,
       where the sinks do not push, and could cut off its output PMOS.
     - minor
     - none yet
     - the loop bench's smallest output-device current of the second resonator
     - open, not run
   * - 27
     - The Q-trim switch has about 0.1 V of overdrive at ss, -40 C, 1.08 V at the
       resonators' common mode, so a bit's weight moves about 2% from the 1.2 V search.
     - minor
     - The trim bench reports the Q codes left at each end at the corner's supply.
     - ``trim`` at every corner
     - covered by the Q-code margin rows (qtrim_margin_res1/2)
   * - 28
     - The capacitively coupled sinks lead by about 5 deg at 6 MHz, moving with rppd at wcs
       and bcs, which shifts Q.
     - minor
     - The Q trim's span absorbs it.
     - ``trim`` at the passive crossings
     - measured in part. On the final netlists the trim leaves three codes or more at
       ff_cold, ss_cold_bcs and tt_bcs. The other crossings were run on the netlists before
       the larger step and left two or more (crossed corners)
   * - 29
     - The plan's sentences on no DC current in path resistors, the comparator at VCM and
       swings counted from VCM no longer hold.
     - minor
     - Rewrite them.
     - none
     - fixed in the resonator plan

Review of the drawn first resonator
-----------------------------------

The landed corners work was run whole on a fresh clone, and the first drawing of res1, its
extraction and the benches that will read it were read. Rows 30 to 33 come from that review,
rows 34 to 38 from a fresh reader of the plan for the redraw and for the extraction in every
bench. Rows 34, 35 and 37 belong to the work that puts the extraction into every bench of
``signoff/globand.toml``, and they stay open here.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 24 22 12

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - 30
     - Every capacitor of res1 was built from 1.6 um cmim units of 4.1 fF, each with 1.1 to
       1.6 fF of strap, landing and track, so the arrays carried 34.2 pF of wiring. The
       extraction read 13.6% low at tt with Q near -5.
     - serious
     - Fixed parts and upper trim bits as large plates in common-centroid pairs, bottom
       plates on the driven nets, unit cells only for bits 0 to 3, a wiring budget for each
       net.
     - ``trim`` on the extraction at every corner (centre_res1 in ``signoff/res1.toml``)
     - fixed. The fixed parts and bits 4 to 8 are plates, bits 0 to 3 unit cells, and the
       extraction carries 6.0 pF of wiring. Its centre after trim is 0.014, 0.120, 0.049
       and 0.098% off at tt, ss_cold, ss_hot and ff_hot (``signoff run signoff/res1.toml``,
       run me/res1_run)
   * - 31
     - The wiring alone set the miss, and its groups interact, so their shares do not add.
     - serious
     - A wiring budget from a sensitivity table, checked on an extraction of the new floor
       plan.
     - budget table in the first resonator layout page; centre_res1 on the extraction
     - fixed, with a change. The budget (first resonator layout) was worked out beside the
       first plate drawing. The drawing met it on OUT, Z and the couplings and missed it on
       M (390 and 401 fF against 150) and X (119 and 106 fF against 100), so the Q trim was
       centred on the drawn wiring with a 1.5% longer Rx. The extraction then keeps 6 MHz
       between codes 25 and 436 and four Q codes or more at every corner
   * - 32
     - CI took 88.8 minutes on eight cores with the loop corners as its critical path, and
       the extraction and the model's runs are still to come.
     - serious
     - Loop corners first and clear of the rest.
     - README's CPU and wall table from the final CI
     - open in part. With the extraction in every bench, ``.ci/run`` starts all of
       ``signoff/globand.toml``'s runs at once and runs every bench but the loop under
       ``nice``, so the six loop runs each keep a core. The whole CI of commit c72fcd7 took
       78.2 minutes on eight cores, 66 to 69 of them the loop runs (README); the model's
       runs are still to come
   * - 33
     - The drawing script was 1,122 lines, most of them wiring 9,000 units, and it generated
       the kit's PCells eight at a time.
     - moderate
     - A short script over large plates, PCells one at a time.
     - ``make layout``; line count
     - open in part. ``layout/res1.py`` and ``layout/res1_ota.py`` are 551 lines together
       against 1,122, under half but not well under it. A second pass merged the repeated
       wiring and drew the same GDS (XOR of the flattened cell empty on all 31 layers, texts
       identical); the rest is working code. A third pass that kept every line under 100
       characters came out at 656 lines with the helpers, for the same GDS, and was not kept.
       ``layout/Makefile`` generates the PCells one at a time. DRC 0 and LVS matched, the planted fault caught (run me/res1_run)
   * - 34
     - The redraw, the extraction in every bench and a 100-minute CI do not fit one session
       in series.
     - serious
     - Two work orders: the redraw judged in res1's own configuration first, then the
       extraction in every bench.
     - none beyond each final CI
     - fixed in the plan. The redraw is judged in ``signoff/res1.toml`` alone
   * - 35
     - With the layout key in ``signoff/globand.toml`` every bench searches the extraction,
       which took 6.3 to 14.5 minutes a corner on the first drawing, so the loop and im3
       benches would time out.
     - serious
     - Search on the extraction at most 2 CPU-minutes with parallel devices folded; search
       and a 16-clock pilot measured before the key goes in.
     - ``trim`` bench's search CPU time on the extraction; pilot on extraction against
       schematic
     - fixed, with the loop's CPU budget listed (loop_cpu). The search on the extraction
       takes 39 to 66 CPU-seconds a corner, with
       parallel cmim plates and identical parallel MOS folded (run me/res1_run), and 33 s at
       tt in the bench (``build/diag14/trim_tt``). The 16-clock pilot took 153 s on the
       unfolded extraction against 79 s on the schematic at tt, and 82 s once the
       whole-circuit decks fold parallel devices as the search does (``build/diag14/pilot_*``,
       design failures). The stability, startup, wake and im3 benches took 3.4, 1.0, 11 to 13
       and 16.5 minutes at tt on the extraction (``build/diag14``), but the loop bench took
       80 CPU-minutes at ss_cold beside other runs, and a whole CI run with the layout key
       (commit 5304b47) was stopped on a projection past 120 minutes that spread its set-up
       over the loop's simulated time (design failures). With the key back in (commit
       c72fcd7) the whole CI passed in 78.2 minutes: the loop bench took 63 to 67
       CPU-minutes a run, im3 ended 66 minutes after the runs started, and every bench
       finished inside its time-out; the trim bench's search took 24 to 48 CPU-seconds a
       corner on the extraction
   * - 36
     - At ss_cold the extraction's operating point failed, so with the key in every bench's
       search would start there.
     - serious
     - An operating point that converges at all four corners on the extraction.
     - ``tests/test_trim_search.py`` at ss_cold on a live extraction; centre_res1 at four
       corners
     - fixed. The cell without capacitors is solved by Newton or gmin stepping, each trim
       midpoint sits at its own current balance, and a run that falls back on the transient
       operating point fails. The pytest converges at ss_cold on a live extraction, and
       centre_res1 has a figure at every corner
   * - 37
     - The stability and wake benches address res1 by hierarchical names, which a flat
       extraction does not have.
     - serious
     - Devices found by their terminals with the one reader, fingers' currents summed.
     - a pytest of each lookup on a live extraction; stability and wake at one corner on it
     - fixed. Each bench reads the simulated netlist, schematic or extraction, through the one
       reader. The stability bench breaks the differential loop at the OTA's input gates and
       the common-mode loop at the sense gate of a flat copy of the cell, and finds the
       devices for the Vds margins by their terminals. The wake bench sums the currents of
       every finger of each bias device. ``tests/test_bench_lookups.py`` checks each lookup on
       a live ``signoff extract`` netlist and on the schematic. On the schematic the new break
       gives the old one's four phase margins at tt to the 0.1 deg that the README gave
       (63.45, 58.76, 56.59 and 54.78 deg, ``build/diag14/stab_sch``).
       Both ran on the extraction at tt (``build/diag14/stab3``, ``wake_ext``), the wake bench
       at ss_cold too (``wake_ss_cold``), and the stability bench at the eight crossed corners
       (crossed corners)
   * - 38
     - Unit bits and plate bits differ in edge and wiring capacitance, so at the carry into
       the first plate bit the trim steps back and the search stops there.
     - serious
     - Each plate sized so that its extracted weight, wiring included, is its binary share
       within half an LSB.
     - ``trim`` bench prints the step at each carry and the largest step back
     - fixed. Every plate pair has its own switch and pseudo-resistors, the plates are cut
       to their extracted weight, and every bit is within 0.30 LSB of binary on the
       extraction (first resonator layout). The ``trim`` bench prints the step at each carry
       and finds no step back at any corner on the extraction. On the schematic, which has
       no midpoint wiring, the largest step back is 0.59 LSB at ff_hot (run
       me/trim_sch_rx_ff_hot)
   * - 39
     - At ff, bcs, -40 C no Q code damped the second resonator; with Q codes 6 and 5 the loop
       ran away.
     - serious
     - Rx 0.8% and 1.1% longer; Q search from the damped end.
     - main_ff_cold, rail_margin_ff_cold, inloop_q_res1_ff_cold, inloop_q_res2_ff_cold
     - fixed
