Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. They read the
specification and the plan, worked concrete cases by hand and with small numpy models,
and ran no circuit simulation. A second reading of the plan later added cases R1 to R4.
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
     - not built yet, listed in ``signoff/pending``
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
