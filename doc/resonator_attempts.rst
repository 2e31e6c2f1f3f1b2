Resonator attempts
==================

Both resonators are single-amplifier biquads around the same two-stage Miller OTA, with a
9-bit centre trim on Cb and Cg and a 4-bit Q trim on the Rx tap. This note records every
change made to reach the phase margin, trim range and IM3 rows, with the figure before and
after and the run that gave it. Unless a row says otherwise, a run is
``signoff sim signoff/globand.toml BENCH --corner CORNER`` from the project root, on the
schematics.

Design after these changes
--------------------------

The table stops at the corners work. The redraw of the first resonator later replaced the
unit cells of the fixed parts and of trim bits 4 to 8 by cmim plates, the NMOS midpoint
pseudo-resistors by PMOS ones, and lengthened Rx by 1.5% (first resonator layout, design
failures).

==========================  ============================  ==============================
Item                        First cut                     Now
==========================  ============================  ==============================
CMFB diode and CMFB loads   L = 1 um                      L = 0.5 um, W halved
Miller Rc                   500 Ohm                       800 Ohm
Miller Cc                   0.20 pF                       0.24 pF
Tail bleeders XMAL1/2       none                          PMOS 6/0.5 um, gate at VCM
CMFB pair XMCS to XMCR      18 to 18 um                   18 to 9 um, outputs 40 mV up
Trim unit cell (cmim)       1.42 um, 3.25 fF              1.6 um, 4.10 fF
Fixed Cb, Cg                530, 2120 cells               394, 1576 cells
Trim switch width           12 um at the Cb MSB           15.2 um at the Cb MSB
Rt (res1, res2)             2.90, 2.77 kOhm               2.88, 2.75 kOhm
Rx with tap (res1, res2)    10.9, 10.05 kOhm              10.8, 9.94 kOhm
==========================  ============================  ==============================

The OTA current is unchanged at about 1.05 mA a resonator.

Phase margins
-------------

The first cut missed the 45 deg row on three of the four loops at tt. The CM loop was held
back by the CMFB diode node (about 170 fF with the 1 um mirror), so we halved both W and L
of the diode and the mirrored loads. The DM loop then needed more Cc and a larger nulling
resistor. Runs 1 to 4 were hand runs of the stability bench at codes 256 and 8, before the
retune of Rt and Rx.

===  =====================================  ==========  ==========  ==========  ==========
Run  Change (tt)                            res1 DM     res2 DM     res1 CM     res2 CM
===  =====================================  ==========  ==========  ==========  ==========
0    first cut                              44.4        46.3        35.4        37.0
1    CMFB mirror at 0.5 um, Rc 600 Ohm      45.9        47.8        53.9        54.9
2    as 1, Rc 800 Ohm                       48.4        50.3        54.8        55.7
3    as 1, Cc 0.24 pF                       53.5        55.2        56.8        57.7
4    as 1, Rc 800 Ohm and Cc 0.24 pF        56.4        58.1        57.9        58.7
===  =====================================  ==========  ==========  ==========  ==========

Run 4 was kept. With the new trim bank, the retuned Rt and Rx, the bleeders and the CMFB
offset from the IM3 work, the stability bench now searches the codes at each corner and
measures there (degrees).

=======  =============  =========  =========  =========  =========
Corner   Codes          res1 DM    res2 DM    res1 CM    res2 CM
=======  =============  =========  =========  =========  =========
tt       255/9, 254/10  57.2       58.9       59.6       60.3
ss_cold  92/10, 91/12   59.0       60.6       62.4       62.8
ff_hot   471/2, 468/0   54.7       57.0       56.1       57.3
=======  =============  =========  =========  =========  =========

ss_hot was not run.

Note that the CM loop at the CMFB break starts at -180 deg with a magnitude of only 3.2 to
8.7. The inputs follow the output CM through Rt and Rx, and the tail's output conductance
closes a positive CM loop inside the one that is broken. The loop is stable because that
magnitude stays above 1, which is a second gain margin of 10 to 19 dB at low frequency that
the bench reports only as the low-frequency gain in its log.

OTA latch at ff_hot
-------------------

The first stability run at ff_hot found no unity-gain crossing. The operating point had both
outputs at VDD, the inputs (which follow the output CM through Rt and Rx) near VDD and the
PMOS input pair off, so nothing pulled the first-stage outputs up and the CMFB had nothing
left to act on. The first cut has the same second state. We added a PMOS bleeder from the
tail to each first-stage output with its gate at VCM. It is 1/25 of the input device's width
and carries about 5 uA at tt in normal use. Once the input CM rises, it takes the tail
current and pulls the outputs down again. A transient at ff_hot that forced both outputs to
2.2 V for 1 us came back to 0.300 V within 4 us, while the netlist without the bleeders
started in the latched state. The benches also start the operating point from the
post-reset state with nodesets.

A remaining concern at ff_hot is the load cascode XMC1, which runs about 90 mV below its
Vdsat because the first-stage output sits at the Vgs of XM5 (0.355 V). The DC gain of the
res1 DM loop falls from 130 at tt to 75 there.

Trim range
----------

The first cut spanned 0.81 to 1.18 of the mid-code capacitance. The bcs corner needs more than
+22%. We moved the unit cell from 1.42 um to 1.6 um, lowered the fixed Cb and Cg to keep the
mid-code value, and widened every switch with its cell. The bank now spans 0.77 to 1.23
(centre +30.1% at code 0 and -18.8% at code 511 at tt). The LSB is about 0.085%, and
0.13% across the MSB step.

=======  ==========  ==========  ==============  ==============  ============
Corner   res1 code   res2 code   res1 error (%)  res2 error (%)  MSB switch
=======  ==========  ==========  ==============  ==============  ============
tt       255/9       254/10      0.027           0.031           38.4 Ohm
ss_cold  92/10       91/12       0.146           0.085           42.5 Ohm
ff_hot   471/2       468/0       0.047           0.043           40.3 Ohm
=======  ==========  ==========  ==============  ==============  ============

Codes are given as centre code/Q code, searched at 1.2 V, and the error is measured at the
corner's supply.

At ff_hot the code sits 40 steps from the top, about 2.9% of centre. The trimmed Q there is
2140 (res1) and 5010 (res2) at 1.32 V, but res2 uses Q code 0, so it has no Q trim left in
that direction for mismatch. The Q codes span 0 to 12 over the three corners.

IM3
---

The first cut gave -44.2 dBc at tt. With two 200 mVpp tones the outputs swing 100 mV peak
on each side, and the troughs came down to 0.19 V against a Vdsat of about 0.16 V for XM5.
The other suspect was the DM loop gain, which the bridged T pulls down to about 1 dB at the
resonance, so the output stage's own distortion is hardly suppressed there. The larger Cc
of the phase-margin work cost 1.6 dB of first-stage gain at 6 MHz and IM3 fell by the same
1.6 dB, which fits that picture.

Runs q0 to q3 used a copy of the IM3 bench with 40 us of settling and 40 us of record in
place of 80 and 80, on the phase-margin design at tt, to keep each run near 4 minutes.

====  =========================================  ==========  ===============
Run   Change                                     IM3 (dBc)   Lowest output
====  =========================================  ==========  ===============
0     first cut, full bench                      -44.2       not recorded
1     phase-margin design, full bench            -42.6       not recorded
q0    phase-margin design                        -43.2       0.188 V
q1    CMFB pair 2 to 1 (outputs up 50 mV)        -48.8       0.237 V
q2    as q1, XM5 and XM6 at 96 um                -49.3       0.235 V
q3    CMFB pair 3 to 1 (outputs up 74 mV)        -50.5       0.261 V
2     final design (XMCR halved), full bench     -51.5       not recorded
====  =========================================  ==========  ===============

The first 50 mV of headroom gave 5.6 dB, the next 24 mV only 1.7 dB and a wider XM5 0.5 dB,
so past q1 the Vds margin no longer sets IM3. We kept the q1 offset, because the last 1.7 dB of q3
costs another 24 mV of CM shift at every node downstream, the comparator input included, and
more bleeder current. The wider XM5 was not kept, since it lowers the first-stage output, where the load cascode is already short
of headroom at ff_hot.

With XMCS doubled as in q1, the CM loop gain rose by a third and the CM margin at ff_hot fell
to 46.7 deg (res1) and 48.1 deg (res2). We therefore halved XMCR instead, which gives the same
2 to 1 ratio with a lower CM loop gain. The outputs now sit 39 mV above VCM at tt, 19 mV at
ss_cold and 56 mV at ff_hot. The full bench gives -51.5 dBc at tt (run 2), with 1.045 mA in
each resonator, so the row is still missed by 8.5 dB. ss_cold and ff_hot were not run.

The remaining gap points at the low loop gain at resonance. We expect that
closing it needs more first-stage gain at 6 MHz than the phase margin allows with this OTA,
but that was not tried.

OTA rework for headroom and IM3
-------------------------------

The review measured -51.5 dBc at tt and -44.8 dBc at ff_hot, with the load cascode XMC1
in triode at ff_hot. A reworked OTA keeps the PMOS input pair, folds the first stage and
turns the output stage over. It went into ``design/`` with the changes of the last section
below, although IM3 still misses the -64 dBc aimed at. The changes against the OTA before
it:

===========================  ============================  ================================
Item                         Before                        Now
===========================  ============================  ================================
First stage                  pair into NMOS cascoded load  pair into fold sinks, NMOS
                                                           cascodes XMC1/2, PMOS loads
                                                           XMPL1/2 (80 uA)
Output devices XM5/XM6       NMOS 48/0.3 um, 410 uA        PMOS 150/0.2 um (res1),
                                                           100/0.2 um (res2)
Output sinks XM7/XM8         PMOS sources, gate at IB      NMOS 2.5/0.5 um, m=72 (res1,
                                                           720 uA) and m=48 (res2, 480 uA),
                                                           gate fed from an/ap through Cx
Cascode bias                 NMOS diode 0.8/2 um           replica of XMC1 on 24 kOhm, fold
                                                           nodes near 0.3 V at every corner
Q trim LSB                   223 kOhm, 1/Q step 0.001      74.8 kOhm, 1/Q step about 0.004
Rx (res1, res2)              40.59, 37.28 um               39.33, 36.45 um
OTA supply current at tt     1.05 mA                       1.88 mA (res1), 1.47 mA (res2)
===========================  ============================  ================================

In the reworked OTA the new current-setting devices are XMPL1/2 (first-stage loads), XMPO with the diode XMNO
(output sink bias) and the replica XMNC with XRNC. XM7/XM8 are now NMOS, so a bench that
reads their current must probe them as NMOS devices.

The output devices are PMOS because under a 0.3 V common mode only a PMOS keeps hundreds of
millivolts across it at the output troughs, and the NMOS sinks, whose gate is not the
signal path at DC, keep 0.1 V or more above Vdsat. The first stage then has to sit a PMOS
Vgs below VDD, which is why it is folded. Each sink also takes the first-stage signal
through Cx (1.5 pF in res1, 1 pF in res2) and a 300 kOhm bias feed, so the stage pushes and
pulls. At the resonance the network draws about 170 uA peak from each output with two
200 mVpp tones, which is a third of the class-A bias, and the push-pull halves the swing
that each device sees.

Runs r* are ``signoff sim build/ota/<config>.toml BENCH --corner C --out build/ota/<run> -j 1``
on private copies, q* are the IM3 bench with 40 us of settling and 40 us of record
(``build/ota/quick_im3.py``), and d* are two-tone runs at fixed codes with the same
timing (``build/ota/diag.py``), IM3 in dBc. PM is DM/CM phase margin in degrees for
res1 and res2, Vds is the smallest Vds - Vdsat.

====  ===========================================  ====================================================
Run   Change                                       Result (tt unless named)
====  ===========================================  ====================================================
r00   previous design, fixture with loop loads     PM 56.7/59.2, 57.3/59.1, Vds 0.023 V, Q codes 12, 15
r01   folded first stage, PMOS output 150/0.3 um   PM 45.6/45.1, 48.0/46.3, Vds 0.153 V, Q code 13
q01   as r01                                       stopped, Q code 15 left Q near -60000
r02   cascodes 80 uA, Q LSB 2.3x, Rx -1%           PM 46.4/49.3, 47.7/49.4, Q codes 9, 10
q02   as r02                                       -54.3
r03   XM5 at 100/0.2 um                            PM 46.5/50.8, 47.3/50.9, DM crossing 327 MHz
r04   cascodes 130 uA                              PM 47.4/51.0, 48.8/51.3
r05   XMLF at L = 0.5 um, XMC1 at L = 0.3 um       PM 52.0/52.7, 53.0/52.9, Vds 0.121 V
q05   as r05                                       -54.5
d01   r05 with a linear OTA in its place           -67.0
d02   d01 with ideal trim switches                 -115.2
d03   d01 with trim bias devices as 100 GOhm       -97.3
d04   r05 with trim bias devices as 100 GOhm       -57.1
d05   r05, trim midpoints started settled (.ic)    -57.0
r06   class AB through Cx 1 pF                     PM 59.9/56.1, 60.9/56.0
d06   as r06, midpoints settled                    -64.8
r07   as r06, ff_hot                               PM 60.8/51.1, 61.3/51.0, Vds 0.126 V
r08   as r06, ss_hot                               PM 67.0/55.2, 67.7/55.2, Vds -0.018 V at XMC1,
                                                   Q codes 0, 0
r09   res1 output 1.5x, replica cascode bias,      ss_hot PM 68.9/56.3, 64.5/54.1, Vds 0.053 V,
      cascodes 80 uA, XMLF at L = 1 um             Q codes 0, 1; ff_hot PM 62.3/53.6, 57.2/50.8,
                                                   Vds 0.091 V, Q codes 6, 9
r10   as r09, trim                                 Q codes tt 6, 8, ss_cold 8, 11
r11   Q LSB 1.3x, Rx -2.2% (res1), -1.4% (res2)    ss_hot Q codes 5, 4 (Q 202, 508); ss_cold 12,
                                                   12 (Q 449, 1087)
====  ===========================================  ====================================================

Runs d01 to d05 found a second source of IM3 that has nothing to do with the OTA. The
resonator benches find no DC operating point and fall back to a transient one, which
leaves the midpoints of the trim units that are off well below VDD (0.92 V for the MSB at
tt). Their bias devices then still carry nanoamperes, and a subthreshold conductance of
that size, modulated by the signal, gives -67 dBc with a linear OTA. In the macro the
midpoints settle long before a burst, and a run that starts them settled (d05) reads the
same as one without the bias devices (d04). The IM3 bench should start them as the
whole-circuit decks do, with .ic at VDD (off) and VSS (on).

Run r05 also showed that the class-A output stage alone stays near -57 dBc, because the
network's current at the resonance is a large share of its bias. Moving XMLF to L = 0.5 um
made the fold current depend on the fold node voltage, so the output common mode spread
from 0.22 V (ss_cold) to 0.47 V (ff_hot); r09 went back to L = 1 um and set the fold nodes
with a replica of the cascode on a resistor, which held them at 0.30 V +- 0.01 V.

The design with the r11 Q trim was then run at every corner. IM3 is given twice: from the
IM3 bench as it stands, and from a run with the trim midpoints started settled (d*, 40 us
of settling and 40 us of record, Q code 15). Codes are centre/Q code at 1.2 V, Q is at the
corner's supply, and the Q-code margin is the distance to the nearer end of the Q trim.

========================  ==============  ==============  ==============  ==============
Figure                    tt              ss_cold         ss_hot          ff_hot
========================  ==============  ==============  ==============  ==============
IM3, bench (dBc)          -59.66          not run         not run         not run
IM3, settled (dBc)        -60.9           -58.8           -59.6           -62.4
PM res1 DM/CM (deg)       64.6/57.6       64.6/60.0       70.1/57.0       63.7/54.1
PM res2 DM/CM (deg)       59.3/55.0       59.6/57.8       65.6/54.5       58.2/51.0
Vds margin res1, res2     0.120, 0.121    0.073, 0.077    0.053, 0.056    0.091, 0.091
Codes res1                212/10          58/12           40/5            416/10
Codes res2                223/10          67/12           50/4            430/10
Q res1, res2              2486, -1222     449, 1087       202, 508        1119, -559
Q-code margin res1, res2  5, 5            3, 3            5, 4            5, 5
Centre error res1, res2   0.024, 0.008 %  0.090, 0.088 %  0.091, 0.074 %  0.102, 0.047 %
Recovery from VDD (us)    0.12, 0.10      0.43, 0.13      1.50, 0.04      0.35, 0.26
========================  ==============  ==============  ==============  ==============

Runs: f_im3_tt, f_diag_C, f_stab_C, f_trim_tt, r11_trim_ss_cold (``r11_trim_sscold``),
r11_trim_ss_hot (``r11_trim_sshot``), f_trim_ff_hot and f_start_C under build/ota/. The
supply current at tt is 1.875 mA for res1 and 1.379 mA for res2 (f_im3_tt).

IM3 misses the -64 dBc target by 1.6 to 5.2 dB with settled midpoints, and the bench reads
1.2 dB worse again at tt. The ss_cold run set its tones 8% above 100 mV peak, which costs
about 1.3 dB there. The output devices now stay clear of triode at every corner, and which
part of the remaining IM3 comes from the class-AB stage and which from the first stage was
not separated. The Q trim covers the four corners with three codes or more to spare at each
end, and every OTA device stays at least 53 mV out of triode. Recovery from both outputs at
VDD is from a first version of ``bench/startup.py`` that pushed 3 mA into each output. The
bench now ties both outputs to VDD through bench switches, which the landed OTA's output
stage cannot fight. So forced, both the landed and the reworked OTA stay latched near
1.03 to 1.07 V at ss_cold and ss_hot and recover at tt and ff_hot (``startup`` bench, runs
start_C and ota_start_C under build/me).

Output sink headroom and IM3
----------------------------

Most of the IM3 left in the reworked OTA comes from the NMOS sinks XM7/XM8. At tt the
outputs sit about 50 mV above VCM, so XM7 has 0.35 V across it against a Vdsat of 0.15 V,
and two 200 mVpp tones take it to 0.25 V at the troughs. Near that knee its drain current
depends on its drain voltage far more than gds at the operating point predicts. We tried
lifting the outputs with XMSH, a 4 uA sink from the CM sense node cms (0.4 of XMNB) in both
OTAs. The CMFB still holds cms near VCM, so the outputs settle about 0.1 V higher. That
gains 4.1 dB at tt and 7.6 dB at ss_hot (ss_cold has no run of ``design/`` to compare
with), but it loses 7.5 dB at ff_hot and breaks two other rows, so it is kept as
``build/im3h/ota.patch`` and not applied to ``design/``.

The d* runs are two-tone runs of ``build/ota/diag.py`` (40 us of settling, 40 us of record,
Q code 15, trim midpoints started settled) on copies under ``build/im3h/v``, at tt and code
212 unless named. To take out one device's nonlinearity we keep the device in place and add
two copies of it driven by ideal sources, one at the device's own terminal voltages and one
with its drain at cms. A behavioural source at the output adds the second copy's current
plus a linear gds term and takes away the first's, so the device keeps its capacitances and
its small-signal gds. IM3 is in dBc, and each run's folder is under ``build/im3h``. The
ff_hot runs used ``build/im3h/diag2.py``, the same script moved to the benches' new
ngspice runner.

====  ==================  ===============================================  =====================
Run   Folder              Change                                           Result
====  ==================  ===============================================  =====================
b0    b0_tt               ``design/`` as it stands                         -59.2
b0    b0_ss_hot           the same at ss_hot, code 40                      -56.4
b0    b0_ff_hot           the same at ff_hot, code 416                     -61.2
land  ../land/im3_tt      the same, im3 bench                              -59.1
d1    d_L57_tt            XM5 to XM8 as linear sources from a probed       centre at 7.44 MHz,
                          operating point                                  no figure
d2    d_G57_tt            Vds dependence of XM5 to XM8 made linear         -64.7
d3    d_G5_tt             the same, XM5/XM6 only                           -58.5
d4    d_G7_tt             the same, XM7/XM8 only                           -64.8
d5    d_CM50_tt           CMFB reference 50 mV above VCM (ideal source)    -63.6, Q 48.8
d6    d_CM100_tt          CMFB reference 100 mV above VCM                  -65.5, Q 44.2
d7    d_patch_G57_ff_hot  patch below with d2's change, ff_hot, code 413   -57.1
====  ==================  ===============================================  =====================

Run d1 changed the OTA's small-signal response enough to move the resonance, because the
probed gm and gds were not what the AC run sees, so we dropped it for the replica method of
d2 to d4. The drivers' own drain dependence partly cancels that of the sinks (d3 is 0.7 dB
worse than b0), and taking out the sinks' alone (d4) recovers as much as taking out all
four (d2). The fold and CMFB change made just before these runs cost 1.7 dB at tt, 3.2 dB
at ss_hot and 1.2 dB at ff_hot against the OTA of ``f_diag_C`` (b0 against the table above).

The patch was then run through the benches with
``signoff sim build/im3h/globand.toml BENCH --corner C --out build/im3h/BENCH_C -j 1``.
Codes are centre/Q code from the stability bench, and the saturation figure is the smallest
Vds - Vdsat with the device named.

=========================  ==============  =============  ==============  ==============
Figure                     tt              ss_cold        ss_hot          ff_hot
=========================  ==============  =============  ==============  ==============
IM3, bench (dBc)           -63.2           -62.75         -64.0           -53.65
PM res1 DM/CM (deg)        67.2/62.3       66.7/62.8      73.2/58.6       66.6/58.7
PM res2 DM/CM (deg)        62.0/59.7       62.1/60.7      68.8/56.5       61.1/55.6
Saturation res1, res2 (V)  0.101, 0.101    0.034, 0.035   0.016, 0.017    0.073, 0.073
                           XMLC1           XMCT2          XMCT2           XMLC1
Codes res1                 209/9           57/11          37/3            413/9
Codes res2                 220/9           66/12          47/3            426/9
Q-code margin res1, res2   6, 6            4, 3           3, 3            6, 6
Centre error res1, res2    0.041, 0.025 %  0.141, 7.34 %  0.116, 0.098 %  0.053, 0.071 %
Recovery from VDD (us)     0.70, 0.48      0.95, 0.66     0.76, 0.55      refused (1)
Supply current, im3 bench  2.01, 1.47 mA   1.79, 1.33 mA  1.94, 1.43 mA   2.18, 1.59 mA
Powered down, pdown bench                                                 3.57 uA
=========================  ==============  =============  ==============  ==============

(1) The startup bench refuses a run whose outputs sit more than 0.15 V from VCM before they
are forced, and at ff_hot they sat at 0.509 V.

Three rows fail with the patch, and every other row that was run holds. IM3 at ff_hot is
7.5 dB worse than b0 (bench against diag.py, which agree within 0.1 dB at tt), and the
cause was not found. It is not the output devices' drain dependence, because d7 takes that
out and still reads -57.1 dBc, and the products at an/ap rise from -70.5 dBc in b0 to -57.9
dBc. The CMFB pair still splits its tails evenly (29 and 32 uA), and the tail bleeders take
12 uA instead of 6 because the input common mode rises with the outputs, which costs the
input pair about 9% of its current. At ss_cold, res2 at 1.08 V sits 7.4% above its 1.2 V
centre, against -0.1% for the OTA of r11 (no run of ``design/`` as it stands). The outputs'
offset from VCM already spreads from -13 mV (ss_cold) to +96 mV (ff_hot) without the patch.
That offset is the CMFB pair's, whose halves differ in size (XMCS is twice XMCR), and the
patch adds 0.1 V on top of it at every corner. The XMCT2 margin falls to 16 mV at ss_hot,
so the outputs cannot go much higher there either.

A next attempt should make the offset exact rather than large: XMCS and XMCR of equal
size, so the pair adds no offset that moves with the corner, and XMSH alone setting the
outputs 60 to 80 mV above VCM at every corner. The first stage at ff_hot, with the input
common mode 0.1 V higher, should then be taken apart the same way as the output stage was.

What went into the design
-------------------------

The reworked OTA went into ``design/`` with four more changes, each made for a row that the
benches above or the whole circuit missed. The resonator plan describes the result.

=====================================  ===================================================
Change                                 Reason and run
=====================================  ===================================================
Fixed fold sink 70 uA, CMFB part       second state at ss_cold and ss_hot with both outputs
90 uA, CMFB pair on split tails with   at VDD (design failures); recovery 0.3 to 0.9 us at
5 kOhm between them                    every corner, CM phase margin 57.5/54.1 deg at ff_hot
                                       (private runs st3)
Q trim differential between the taps   VCM pulled from 0.300 to 0.353 V by the Q branches;
                                       common mode 2 us after enable within 1.2 mV at tt
                                       (private runs wq, wr)
Sink bias feed shorted in reset        sink current 8.7% low 2 us after enable; 1.5% at tt
(XMSN, XMSP)                           and 1.2% at ff_hot after (private runs wr)
Q step 1.6 times larger                Q trim ran out at ff, -40 C and at ss, -40 C with bcs
                                       passives (crossed corners); three codes or more left
                                       at every crossing run, 3 at ss_hot (private runs wf)
=====================================  ===================================================

IM3 was not run on these netlists before the whole run that the README reports.


IM3 with the midpoints at their DC levels
-----------------------------------------

The IM3 bench started the trim midpoints at VDD (off) and VSS (on), the levels of the NMOS
pseudo-resistors, after the PMOS ones had replaced them (design failures). Started at their
DC levels, the first resonator reads as below: on the plate schematic with the estimated
wire loads (``signoff sim signoff/globand.toml im3`` at the four corners, run me/im3_ic), and
on the extraction of the drawn first resonator (``make im3-extracted``, a target that ran
``signoff sim signoff/res1.toml im3`` at the four corners and has since been removed, run
build/im3_extracted, 36 to 40 CPU-minutes a corner at the lowest priority beside other runs).

=======  ===================  ===================  ===================
Corner   Schematic, before    Schematic            Extraction
         (CI run of
         2026-12-21)
=======  ===================  ===================  ===================
tt       -62.3                -65.3                -62.3
ss_cold  -61.5                -61.6                -60.4
ss_hot   -58.4                -58.4                -57.7
ff_hot   -54.0                -54.4                -58.4
=======  ===================  ===================  ===================

All figures in dBc for two 200 mVpp tones. On the extraction the row misses -60 dBc at ss_hot
and ff_hot. The extraction reads 3 dB worse than the schematic at tt and 4 dB better at
ff_hot, so the estimated wire loads do not stand in for the drawn wiring here. Which of the
drawn nets moves IM3 has not been taken apart. The output sinks' headroom at the troughs
still sets the schematic's ss_hot and ff_hot figures. The earlier extracted runs, started
from the old levels, were stopped unfinished.
