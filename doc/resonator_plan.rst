Resonator OTA and common mode
=============================

This page is the plan for the resonators' amplifier and for how their common mode is held.
It replaces these sentences of the plan's section on common mode and headroom: that the OTAs
have NMOS output stages whose inputs and outputs sit at VCM, that no DC current flows
through any path resistor, and that the comparator takes VCM. The rest of that section
stands: one signal common mode, VCM of about 0.3 V from the bias block, PMOS input pairs,
and INP/INN and REFP/REFN at VCM. Swings are counted from the resonators' own common mode,
and the headroom checks at ss_cold use it.

Amplifier
---------

Both resonators use the same fully differential two-stage Miller OTA, sized for their own
swing (the second resonator's output stage is two thirds of the first's).

- The PMOS input pair folds into NMOS cascodes with PMOS loads, so the first stage's output
  sits a PMOS Vgs below VDD, where the output devices need it.
- The output devices are PMOS. Under a 0.3 V common mode only a PMOS keeps hundreds of
  millivolts across it at the output troughs.
- Each output has an NMOS sink whose gate takes the first stage's signal through a
  capacitor (Cx) and sits on a bias feed of 300 kOhm from a diode, so the output stage
  pushes and pulls. At the resonance the network draws about a third of the class-A bias
  from each output, and push-pull halves the swing that each device sees.
- The fold sink has a fixed part smaller than the PMOS load and a part set by the CMFB. With
  both outputs pulled high the CMFB turns its part off and the loads turn the output
  devices off, so the OTA has no second state with its outputs at VDD.
- The CMFB pair has split tails with a resistor between their sources, which sets the
  common-mode loop gain independently of the current that the CMFB controls.
- During reset the sink bias feed is shorted, so the sinks carry their bias current when
  reset is released.

Common mode
-----------

The CMFB compares the mean of the outputs with VCM through a pair whose sense device is
twice as wide as its reference device, which puts the outputs above VCM and gives the NMOS
sinks room at the troughs. Because the CMFB pair is degenerated, the offset also carries the
ratio error between the fixed fold sink and the PMOS load, so it spreads over the corners:
-13 mV at ss_cold, +35 mV at ss_hot (``startup`` bench, VCM held at 0.300 V), +41 mV at tt
and +80 mV at ff_hot (``wake`` bench, whole circuit). The virtual-ground and mid nodes sit
within a few millivolts of the outputs' common mode. The second resonator's inputs take the
first resonator's output common mode, and the comparator takes the second resonator's.

The Q trim is differential. Each bit is a pair of rppd branches, one from each Rx tap, joined
through the bit's switch between them. The switch sits at the common mode, so its gate drive
does not follow the signal, and a branch pair carries no common-mode current. A step is
0.0052 in 1/Q at -40 C and 0.0064 at 85 C. The code of zero damping spreads over about ten
codes, from ff_hot with wcs passives to ff at -40 C with bcs passives, and Rx is set so that
this spread sits in the middle of the trim with two codes free at each end (crossed corners
page). After the search, abs(Q) can be as low as about 310 at the search supply. With each
branch tied to VCM instead (the earlier form), the outputs' offset above VCM drove about
18 uA into the VCM buffer, which moved VCM from 0.300 to 0.353 V at tt in the whole circuit.

The offset drives small DC currents through the path resistors and out of the macro. At
ff_hot, where it is largest, each IF input resistor (272 kOhm) passes about 0.3 uA into the
radio's IF driver, and the three DAC paths on each reference pin (93, 112 and 186 kOhm)
pass about 2 uA into the reference driver. At ss_cold the currents reverse and are a sixth
as large. The drivers set INP/INN and REFP/REFN from the VCM pin, and no current is taken
from VCM itself. The port table gives these currents.

Checks
------

==========================================  ================================================
Concern                                     Bench that shows it
==========================================  ================================================
Phase margins of the differential and       ``stability`` at every corner
common-mode loops
Every OTA device out of triode              ``stability`` (smallest Vds - Vdsat)
Recovery with both outputs forced to VDD    ``startup`` at every corner
VCM and every common mode 2 us after        ``wake`` at every corner
enable, bias currents settled
Q trim span and codes left at each end      ``trim`` at every corner
IM3 of the first resonator                  ``im3`` at every corner
Output distance from the rails              ``loop`` (rail margin)
==========================================  ================================================
