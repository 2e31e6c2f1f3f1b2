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
