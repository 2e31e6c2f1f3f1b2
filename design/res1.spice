* res1: first resonator of GLOBAND, single-amplifier biquad with trims

* rppd path resistor in four series segments
* Every path resistor is segmented because the kit shows the body lag only between segments.
.subckt res1_r4 a b sub w=1e-6 l=10e-6
XR1 a n1 sub rppd w={w} l={l/4} b=0
XR2 n1 n2 sub rppd w={w} l={l/4} b=0
XR3 n2 n3 sub rppd w={w} l={l/4} b=0
XR4 n3 b sub rppd w={w} l={l/4} b=0
.ends res1_r4

* static inverter for trim and control bits
.subckt res1_inv in out VDD VSS
XMP out in VDD VDD sg13_lv_pmos w=0.6u l=0.13u  ; drives a few gates, no timing need
XMN out in VSS VSS sg13_lv_nmos w=0.3u l=0.13u
.ends res1_inv

* centre trim unit: two cmim in series with the switch between their midpoints
* The midpoints sit near VSS (bit on) or well above it (bit off), so the switch Vgs never
* follows the signal. Their bias devices are PMOS pseudo-resistors from the off line, since
* each unit that is on puts a quarter of their conductance across Cb and rppd cannot reach
* tens of MOhm in area. When the bit is on they also sink the switch's gate leakage (565 pA
* at tt for the MSB), which lifted an on unit's midpoints to 0.8 V at ss_cold and left its
* switch barely conducting while NMOS pseudo-resistors at Vgs = 0 held them. Their gates sit
* on the off line, so a midpoint sees only a source junction, and their width follows the
* plates, so every plate of an upper bit carries the same load.
* Top plates face the midpoints and bottom plates the driven nets, so the bottom plates'
* substrate capacitance stays off the midpoints, where it would take weight from the bit.
.subckt res1_tbit p n on off VSS side=1.6e-6 plates=1 wsw=0.3e-6 wpd=0.15e-6
XCP a p cap_cmim w={side} l={side} m={plates}
XCN b n cap_cmim w={side} l={side} m={plates}
XS a on b VSS sg13_lv_nmos w={wsw} l=0.13u      ; width scales with the bit, MSB under 75 Ohm at ss_cold
XPA off off a off sg13_lv_pmos w={wpd} l=10u     ; on: midpoints under 0.23 V at ss_cold, off: 0.33 V or more
XPB off off b off sg13_lv_pmos w={wpd} l=10u
.ends res1_tbit

* Q trim unit: an rppd branch from each Rx tap, joined through the switch
* The switch sits at the common mode, so its gate drive does not follow the signal, and
* the pair carries no common-mode current into VCM.
.subckt res1_qbit tapp tapn on VSS l=10e-6 wsw=0.5e-6
XRP tapp sp VSS res1_r4 w=0.5e-6 l={l}
XRN tapn sn VSS res1_r4 w=0.5e-6 l={l}
XS sp on sn VSS sg13_lv_nmos w={wsw} l=0.13u      ; Ron well under 1% of the pair
.ends res1_qbit

* fully differential two-stage Miller OTA, PMOS input, folded first stage, PMOS output, CMFB to VCM
* XP drives OUTN through the first stage, so XP is the inverting input for OUTP.
.subckt res1_ota VDD VSS XP XN OUTP OUTN VCM IB PD_N PD RST

* bias reference and power-down clamps
XMREF IB IB VDD VDD sg13_lv_pmos w=4u l=0.5u              ; 10 uA at gm/ID 10, gmid.py pmos_tt_l0.5
XMOFFP IB PD_N VDD VDD sg13_lv_pmos w=1u l=0.13u          ; pulls every PMOS gate to VDD when off
XMPB nb IB VDD VDD sg13_lv_pmos w=4u l=0.5u               ; 10 uA into the NMOS reference
XMNB nb nb VSS VSS sg13_lv_nmos w=4u l=1u                 ; gm/ID 13, gmid.py nmos_tt_l1
XMPC vnc IB VDD VDD sg13_lv_pmos w=4u l=0.5u              ; 10 uA for the cascode bias
XMNC vnc vnc rs VSS sg13_lv_nmos w=1.5u l=0.3u             ; replica of XMC1 at its current density
XRNC rs VSS VSS res1_r4 w=0.5e-6 l=45.9e-6                ; 24 kOhm, holds the fold nodes near 0.27 V at every corner
XMPO no IB VDD VDD sg13_lv_pmos w=4u l=0.5u               ; 10 uA for the output sinks
XMNO no no VSS VSS sg13_lv_nmos w=2.5u l=0.5u             ; gm/ID 14, gmid.py nmos_tt_l0.5
XMOFFNC vnc PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMOFFNB nb PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMOFFNO no PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMOFFCS ds PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMOFFCR dr PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMOFFAP ap PD_N VDD VDD sg13_lv_pmos w=0.3u l=0.13u       ; minimum size, it loads the high-gain node
XMOFFAN an PD_N VDD VDD sg13_lv_pmos w=0.3u l=0.13u

* input stage
* The fixed fold sink XMLF is kept below the 80 uA load, and the CMFB sets the rest. With both
* outputs high the pair turns off and the CMFB lets go of XMLC, so the loads pull an and ap up
* and the drivers turn off. With XMLF above the load the OTA held a second state at 1.08 V,
* outputs at VDD, which XMAL1 and XMAL2 alone could not break.
XMT cs IB VDD VDD sg13_lv_pmos w=4u l=0.5u m=15           ; 150 uA tail
XM1 ln1 XP cs cs sg13_lv_pmos w=150u l=0.5u ng=10         ; gm/ID 18, 1.3 mS, gmid.py pmos_tt_l0.5
XM2 ln2 XN cs cs sg13_lv_pmos w=150u l=0.5u ng=10
XMAL1 ln1 VCM cs cs sg13_lv_pmos w=6u l=0.5u             ; 1/25 of XM1, about 5 uA at tt in normal use
XMAL2 ln2 VCM cs cs sg13_lv_pmos w=6u l=0.5u
XMLF1 ln1 nb VSS VSS sg13_lv_nmos w=4u l=1u m=7           ; fixed part of the fold sink, 70 uA
XMLF2 ln2 nb VSS VSS sg13_lv_nmos w=4u l=1u m=7
XMLC1 ln1 ds VSS VSS sg13_lv_nmos w=3.8u l=0.5u m=3       ; CMFB part of the fold sink, 90 uA
XMLC2 ln2 ds VSS VSS sg13_lv_nmos w=3.8u l=0.5u m=3
XMC1 an vnc ln1 VSS sg13_lv_nmos w=12.3u l=0.3u           ; fold cascode, 80 uA at gm/ID 14, gmid.py nmos_tt_l0.3
XMC2 ap vnc ln2 VSS sg13_lv_nmos w=12.3u l=0.3u
XMPL1 an IB VDD VDD sg13_lv_pmos w=4u l=0.5u m=8          ; 80 uA load, a Vgs of XM5 below VDD
XMPL2 ap IB VDD VDD sg13_lv_pmos w=4u l=0.5u m=8

* output stage
* PMOS drivers keep 0.6 V or more across them at the output troughs, and the NMOS sinks,
* whose gates are quiet at DC, take the little room there is under a 0.3 V common mode.
* The sinks also take the first-stage signal through Cx, so the output current is pushed
* and pulled and neither device carries the whole of the network's 6 MHz current.
XM5 OUTN an VDD VDD sg13_lv_pmos w=150u l=0.2u ng=10      ; gm/ID 10, 7.5 mS, short L keeps the Miller node light, gmid.py pmos_tt_l0.2
XM6 OUTP ap VDD VDD sg13_lv_pmos w=150u l=0.2u ng=10
XM7 OUTN gn VSS VSS sg13_lv_nmos w=2.5u l=0.5u m=72       ; 720 uA at gm/ID 14, low Vdsat for the troughs
XM8 OUTP gp VSS VSS sg13_lv_nmos w=2.5u l=0.5u m=72
XCXN an gn cap_cmim w=31.6e-6 l=31.6e-6                    ; Cx 1.5 pF, about twice Cgs of XM7
XCXP ap gp cap_cmim w=31.6e-6 l=31.6e-6
XRBN no gn VSS res1_r4 w=0.5e-6 l=600e-6                    ; 300 kOhm bias feed, corner near 0.5 MHz
XRBP no gp VSS res1_r4 w=0.5e-6 l=600e-6
XMSN gn RST no VSS sg13_lv_nmos w=1u l=0.13u              ; shorts the feed in reset, so the sinks are biased when the loop starts
XMSP gp RST no VSS sg13_lv_nmos w=1u l=0.13u

* Miller compensation with nulling resistor
XRC1 an cc1 VSS res1_r4 w=2e-6 l=5.12e-6                   ; 800 Ohm, above 1/gm5, left half-plane zero near 1.1 GHz
XRC2 ap cc2 VSS res1_r4 w=2e-6 l=5.12e-6
XCC1 cc1 OUTN cap_cmim w=12.6e-6 l=12.6e-6                ; 0.24 pF, loop unity gain near 400 MHz in place
XCC2 cc2 OUTP cap_cmim w=12.6e-6 l=12.6e-6

* common-mode feedback
XRS1 OUTP cms VSS res1_r4 w=0.5e-6 l=97e-6                ; 50 kOhm sense, light next to Rt
XRS2 OUTN cms VSS res1_r4 w=0.5e-6 l=97e-6
XCS1 OUTP cms cap_cmim w=5.8e-6 l=5.8e-6                  ; 50 fF, keeps the sense pole out of the CM loop
XCS2 OUTN cms cap_cmim w=5.8e-6 l=5.8e-6
XMCT cts IB VDD VDD sg13_lv_pmos w=4u l=0.5u m=3          ; 30 uA each side, split for the degeneration
XMCT2 ctr IB VDD VDD sg13_lv_pmos w=4u l=0.5u m=3
XRCD cts ctr VSS res1_r4 w=0.5e-6 l=9.6e-6                   ; 5 kOhm, holds the CM loop gain where a 2x mirror left it
XMCS ds cms cts cts sg13_lv_pmos w=18u l=0.3u ng=2          ; gm/ID 16, gmid.py pmos_tt_l0.3, twice XMCR
XMCR dr VCM ctr ctr sg13_lv_pmos w=9u l=0.3u               ; outputs settle above VCM (up to 80 mV at ff_hot), room for XM7 at the troughs
XMDS ds ds VSS VSS sg13_lv_nmos w=3.8u l=0.5u             ; 30 uA diode, mirrored 3x, short L keeps the ds pole clear of the CM loop
XMDR dr dr VSS VSS sg13_lv_nmos w=3.8u l=0.5u

.ends res1_ota

.subckt res1 VDD VSS INP INN XP XN MP MN OUTP OUTN VCM IB PD_N RST_N T0 T1 T2 T3 T4 T5 T6 T7 T8 Q0 Q1 Q2 Q3

* control inverters
XIPD PD_N pd VDD VSS res1_inv
XIRST RST_N rst VDD VSS res1_inv
XIT0 T0 t0b VDD VSS res1_inv
XIT1 T1 t1b VDD VSS res1_inv
XIT2 T2 t2b VDD VSS res1_inv
XIT3 T3 t3b VDD VSS res1_inv
XIT4 T4 t4b VDD VSS res1_inv
XIT5 T5 t5b VDD VSS res1_inv
XIT6 T6 t6b VDD VSS res1_inv
XIT7 T7 t7b VDD VSS res1_inv
XIT8 T8 t8b VDD VSS res1_inv

* amplifier
XOTA VDD VSS XP XN OUTP OUTN VCM IB PD_N pd rst res1_ota

* IF input resistor, 272 kOhm
XRINP INP MP VSS res1_r4 w=0.5e-6 l=531e-6
XRINN INN MN VSS res1_r4 w=0.5e-6 l=531e-6

* bridged T
XRT1P OUTP MP VSS res1_r4 w=1e-6 l=10.11e-6   ; Rt 2.88 kOhm, set with the real OTA for code 256
XRT2P MP XP VSS res1_r4 w=1e-6 l=10.11e-6
XRT1N OUTN MN VSS res1_r4 w=1e-6 l=10.11e-6
XRT2N MN XN VSS res1_r4 w=1e-6 l=10.11e-6

* Cb with its phase-lead resistor on the virtual-ground side
XCBP ZP OUTP cap_cmim w=23.14e-6 l=23.14e-6 m=2      ; 1.61 pF, 75% of Cb at mid code, two plates per side for the common centroid
XCBN ZN OUTN cap_cmim w=23.14e-6 l=23.14e-6 m=2
XRZP ZP XP VSS res1_r4 w=8e-6 l=2.6e-6                   ; Rz
XRZN ZN XN VSS res1_r4 w=8e-6 l=2.6e-6

* cross-coupled Rx, tapped near X for the Q trim
XRXAP OUTN TP VSS res1_r4 w=1e-6 l=40.24e-6   ; Rx 10.7 kOhm with the tap, Q trim centred between ff_hot with wcs passives and ff at -40 C (1% is 1.7 to 2.1 Q codes)
XRXBP TP XP VSS res1_r4 w=16e-6 l=4.2e-6                 ; 85 Ohm, 1/128 of Rx
XRXAN OUTP TN VSS res1_r4 w=1e-6 l=40.24e-6
XRXBN TN XN VSS res1_r4 w=16e-6 l=4.2e-6

* Q trim, binary, differential between the taps
* The tap sits 1/128 of Rx from X, so a 47 kOhm LSB branch moves 1/Q by 0.0052 at -40 C to
* 0.0064 at 85 C. The step covers the OTA's spread from ff_hot with wcs passives to ff at
* -40 C with bcs passives within codes 2 to 13. A tap further from X needs longer branches
* whose body capacitance upsets the binary steps.
XQ0 TP TN Q0 VSS res1_qbit l=90.8e-6 wsw=2.08e-6
XQ1 TP TN Q1 VSS res1_qbit l=45.1e-6 wsw=4.16e-6
XQ2 TP TN Q2 VSS res1_qbit l=22.2e-6 wsw=8.32e-6
XQ3 TP TN Q3 VSS res1_qbit l=10.8e-6 wsw=16.64e-6

* Cg, differential between the mid nodes
XCGP MN MP cap_cmim w=32.75e-6 l=32.75e-6 m=2     ; 6.5 pF in four plates, four times the fixed Cb
XCGN MP MN cap_cmim w=32.75e-6 l=32.75e-6 m=2     ; half of them turned, so MP and MN carry equal bottom plates

* centre trim of Cb, one bank per side
XB0P OUTP ZP T0 t0b VSS res1_tbit side=1.6e-6 plates=1 wsw=0.3e-6    ; 4.10 fF unit cells for the four low bits
XB1P OUTP ZP T1 t1b VSS res1_tbit side=1.6e-6 plates=2 wsw=0.3e-6
XB2P OUTP ZP T2 t2b VSS res1_tbit side=1.6e-6 plates=4 wsw=0.3e-6
XB3P OUTP ZP T3 t3b VSS res1_tbit side=1.6e-6 plates=8 wsw=0.47e-6
XB4P OUTP ZP T4 t4b VSS res1_tbit side=6.365e-6 plates=1 wsw=0.95e-6 wpd=0.15e-6   ; 61.8 fF plate for 16 unit cells, trimmed to their extracted weight, one size for every upper bit so the bits stay binary at every cap corner
XB5P OUTP ZP T5 t5b VSS res1_tbit side=6.365e-6 plates=2 wsw=1.9e-6 wpd=0.30e-6
XB6P OUTP ZP T6 t6b VSS res1_tbit side=6.365e-6 plates=4 wsw=3.8e-6 wpd=0.60e-6
XB7P OUTP ZP T7 t7b VSS res1_tbit side=6.365e-6 plates=8 wsw=7.6e-6 wpd=1.20e-6
XB8P OUTP ZP T8 t8b VSS res1_tbit side=6.365e-6 plates=16 wsw=15.2e-6 wpd=2.40e-6
XB0N OUTN ZN T0 t0b VSS res1_tbit side=1.6e-6 plates=1 wsw=0.3e-6
XB1N OUTN ZN T1 t1b VSS res1_tbit side=1.6e-6 plates=2 wsw=0.3e-6
XB2N OUTN ZN T2 t2b VSS res1_tbit side=1.6e-6 plates=4 wsw=0.3e-6
XB3N OUTN ZN T3 t3b VSS res1_tbit side=1.6e-6 plates=8 wsw=0.47e-6
XB4N OUTN ZN T4 t4b VSS res1_tbit side=6.365e-6 plates=1 wsw=0.95e-6 wpd=0.15e-6
XB5N OUTN ZN T5 t5b VSS res1_tbit side=6.365e-6 plates=2 wsw=1.9e-6 wpd=0.30e-6
XB6N OUTN ZN T6 t6b VSS res1_tbit side=6.365e-6 plates=4 wsw=3.8e-6 wpd=0.60e-6
XB7N OUTN ZN T7 t7b VSS res1_tbit side=6.365e-6 plates=8 wsw=7.6e-6 wpd=1.20e-6
XB8N OUTN ZN T8 t8b VSS res1_tbit side=6.365e-6 plates=16 wsw=15.2e-6 wpd=2.40e-6

* centre trim of Cg, four times the Cb bank
XG0 MP MN T0 t0b VSS res1_tbit side=1.6e-6 plates=4 wsw=0.3e-6
XG1 MP MN T1 t1b VSS res1_tbit side=1.6e-6 plates=8 wsw=0.3e-6
XG2 MP MN T2 t2b VSS res1_tbit side=1.6e-6 plates=16 wsw=0.47e-6
XG3 MP MN T3 t3b VSS res1_tbit side=1.6e-6 plates=32 wsw=0.95e-6
XG4 MP MN T4 t4b VSS res1_tbit side=12.83e-6 plates=1 wsw=1.9e-6 wpd=0.15e-6    ; 249 fF plate for 64 unit cells, trimmed to their extracted weight
XG5 MP MN T5 t5b VSS res1_tbit side=12.83e-6 plates=2 wsw=3.8e-6 wpd=0.30e-6
XG6 MP MN T6 t6b VSS res1_tbit side=12.83e-6 plates=4 wsw=7.6e-6 wpd=0.60e-6
XG7 MP MN T7 t7b VSS res1_tbit side=12.83e-6 plates=8 wsw=15.2e-6 wpd=1.20e-6
XG8 MP MN T8 t8b VSS res1_tbit side=12.83e-6 plates=16 wsw=30.4e-6 wpd=2.40e-6

* reset switches across Cb and Cg
XMRP OUTP rst XP VSS sg13_lv_nmos w=2u l=0.13u
XMRN OUTN rst XN VSS sg13_lv_nmos w=2u l=0.13u
XMRG MP rst MN VSS sg13_lv_nmos w=4u l=0.13u

.ends res1
