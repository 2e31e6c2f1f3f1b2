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
* The midpoints sit at VSS (bit on) or near VDD (bit off), so the switch Vgs never follows
* the signal. Their bias devices are off NMOS pseudo-resistors, since each unit that is on
* puts a quarter of their conductance across Cb and rppd cannot reach tens of MOhm in area.
.subckt res1_tbit p n on off VSS units=1 wsw=0.3e-6
XCP p a cap_cmim w=1.6e-6 l=1.6e-6 m={units}    ; 4.10 fF unit cell, the same in every bank
XCN b n cap_cmim w=1.6e-6 l=1.6e-6 m={units}
XS a on b VSS sg13_lv_nmos w={wsw} l=0.13u      ; width scales with units, MSB under 75 Ohm at ss_cold
XBA a off off VSS sg13_lv_nmos w=0.15u l=10u    ; pseudo-resistor, 1.1 GOhm at tt, 24 MOhm at ff_hot
XBB b off off VSS sg13_lv_nmos w=0.15u l=10u
.ends res1_tbit

* Q trim unit: rppd branch from the Rx tap to VCM, switched at the VCM end
.subckt res1_qbit tap VCM on VSS l=10e-6 wsw=0.5e-6
XR tap s VSS res1_r4 w=0.5e-6 l={l}
XS s on VCM VSS sg13_lv_nmos w={wsw} l=0.13u    ; source at VCM, Ron well under 1% of the branch
.ends res1_qbit

* fully differential two-stage Miller OTA, PMOS input, NMOS output, CMFB to VCM
* XP drives OUTN through the first stage, so XP is the inverting input for OUTP.
.subckt res1_ota VDD VSS XP XN OUTP OUTN VCM IB PD_N PD

* bias reference and power-down clamps
XMREF IB IB VDD VDD sg13_lv_pmos w=4u l=0.5u              ; 10 uA at gm/ID 10, gmid.py pmos_tt_l0.5
XMOFFP IB PD_N VDD VDD sg13_lv_pmos w=1u l=0.13u          ; pulls every PMOS gate to VDD when off
XMPB nb IB VDD VDD sg13_lv_pmos w=4u l=0.5u               ; 10 uA into the NMOS reference
XMNB nb nb VSS VSS sg13_lv_nmos w=1.9u l=1u               ; gm/ID 10, gmid.py nmos_tt_l1
XMPC vnc IB VDD VDD sg13_lv_pmos w=4u l=0.5u              ; 10 uA for the cascode bias
XMNC vnc vnc VSS VSS sg13_lv_nmos w=0.8u l=2u             ; about 0.62 V, leaves 0.21 V across the loads
XMOFFNC vnc PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMOFFNB nb PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMOFFCS ds PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMOFFCR dr PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMOFFAP ap PD VSS VSS sg13_lv_nmos w=0.15u l=0.13u        ; minimum size, it loads the high-gain node
XMOFFAN an PD VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* input stage
* XMAL1 and XMAL2 hand the tail current to the first-stage outputs once the input CM rises
* well above VCM. Without them the OTA holds a second state with both outputs at VDD and the
* input pair off, and ngspice settles there at ff_hot.
XMT cs IB VDD VDD sg13_lv_pmos w=4u l=0.5u m=15           ; 150 uA tail
XM1 an XP cs cs sg13_lv_pmos w=150u l=0.5u ng=10          ; gm/ID 18, 1.3 mS, gmid.py pmos_tt_l0.5
XM2 ap XN cs cs sg13_lv_pmos w=150u l=0.5u ng=10
XMAL1 an VCM cs cs sg13_lv_pmos w=6u l=0.5u              ; 1/25 of XM1, about 5 uA at tt in normal use
XMAL2 ap VCM cs cs sg13_lv_pmos w=6u l=0.5u
XMC1 an vnc ln1 VSS sg13_lv_nmos w=12.6u l=0.5u           ; load cascode, gm/ID 12, gmid.py nmos_tt_l0.5
XMC2 ap vnc ln2 VSS sg13_lv_nmos w=12.6u l=0.5u
XMLF1 ln1 nb VSS VSS sg13_lv_nmos w=1.9u l=1u m=4         ; fixed part of the load, 40 uA
XMLF2 ln2 nb VSS VSS sg13_lv_nmos w=1.9u l=1u m=4
XMLC1 ln1 ds VSS VSS sg13_lv_nmos w=1.9u l=0.5u m=2       ; CMFB part of the load, 40 uA, short L for the ds pole
XMLC2 ln2 ds VSS VSS sg13_lv_nmos w=1.9u l=0.5u m=2

* output stage
XM5 OUTN an VSS VSS sg13_lv_nmos w=48u l=0.3u ng=8        ; gm/ID 12, 5 mS, gmid.py nmos_tt_l0.3
XM6 OUTP ap VSS VSS sg13_lv_nmos w=48u l=0.3u ng=8
XM7 OUTN IB VDD VDD sg13_lv_pmos w=8u l=0.5u ng=2 m=20    ; 400 uA, fingers share drains to keep the output light
XM8 OUTP IB VDD VDD sg13_lv_pmos w=8u l=0.5u ng=2 m=20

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
XMCT ct IB VDD VDD sg13_lv_pmos w=4u l=0.5u m=4           ; 40 uA tail
XMCS ds cms ct ct sg13_lv_pmos w=18u l=0.3u ng=2          ; gm/ID 16, gmid.py pmos_tt_l0.3, twice XMCR
XMCR dr VCM ct ct sg13_lv_pmos w=9u l=0.3u                ; outputs settle about 40 mV above VCM, room for XM5 at the troughs
XMDS ds ds VSS VSS sg13_lv_nmos w=1.9u l=0.5u             ; 20 uA diode, mirrored 2x, short L keeps the ds pole clear of the CM loop
XMDR dr dr VSS VSS sg13_lv_nmos w=1.9u l=0.5u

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
XOTA VDD VSS XP XN OUTP OUTN VCM IB PD_N pd res1_ota

* IF input resistor, 272 kOhm
XRINP INP MP VSS res1_r4 w=0.5e-6 l=531e-6
XRINN INN MN VSS res1_r4 w=0.5e-6 l=531e-6

* bridged T
XRT1P OUTP MP VSS res1_r4 w=1e-6 l=10.11e-6   ; Rt 2.88 kOhm, set with the real OTA for code 256
XRT2P MP XP VSS res1_r4 w=1e-6 l=10.11e-6
XRT1N OUTN MN VSS res1_r4 w=1e-6 l=10.11e-6
XRT2N MN XN VSS res1_r4 w=1e-6 l=10.11e-6

* Cb with its phase-lead resistor on the virtual-ground side
XCBP OUTP ZP cap_cmim w=1.6e-6 l=1.6e-6 m=394          ; 1.61 pF, 75% of Cb at mid code
XCBN OUTN ZN cap_cmim w=1.6e-6 l=1.6e-6 m=394
XRZP ZP XP VSS res1_r4 w=8e-6 l=2.6e-6                   ; Rz
XRZN ZN XN VSS res1_r4 w=8e-6 l=2.6e-6

* cross-coupled Rx, tapped near X for the Q trim
XRXAP OUTN TP VSS res1_r4 w=1e-6 l=40.59e-6   ; Rx 10.8 kOhm with the tap, zero damping near Q code 9
XRXBP TP XP VSS res1_r4 w=16e-6 l=4.2e-6                 ; 85 Ohm, 1/128 of Rx
XRXAN OUTP TN VSS res1_r4 w=1e-6 l=40.59e-6
XRXBN TN XN VSS res1_r4 w=16e-6 l=4.2e-6

* Q trim, binary from the tap to VCM
* The tap sits 1/128 of Rx from X, so a 223 kOhm LSB moves 1/Q by about 0.001. A tap
* further from X needs longer branches whose body capacitance upsets the binary steps.
XQ0P TP VCM Q0 VSS res1_qbit l=437.6e-6 wsw=0.5e-6
XQ1P TP VCM Q1 VSS res1_qbit l=218.4e-6 wsw=1e-6
XQ2P TP VCM Q2 VSS res1_qbit l=108.7e-6 wsw=2e-6
XQ3P TP VCM Q3 VSS res1_qbit l=53.8e-6 wsw=4e-6
XQ0N TN VCM Q0 VSS res1_qbit l=437.6e-6 wsw=0.5e-6
XQ1N TN VCM Q1 VSS res1_qbit l=218.4e-6 wsw=1e-6
XQ2N TN VCM Q2 VSS res1_qbit l=108.7e-6 wsw=2e-6
XQ3N TN VCM Q3 VSS res1_qbit l=53.8e-6 wsw=4e-6

* Cg, differential between the mid nodes
XCG MP MN cap_cmim w=1.6e-6 l=1.6e-6 m=1576             ; 6.5 pF, four times the fixed Cb

* centre trim of Cb, one bank per side
XB0P OUTP ZP T0 t0b VSS res1_tbit units=1 wsw=0.3e-6
XB1P OUTP ZP T1 t1b VSS res1_tbit units=2 wsw=0.3e-6
XB2P OUTP ZP T2 t2b VSS res1_tbit units=4 wsw=0.3e-6
XB3P OUTP ZP T3 t3b VSS res1_tbit units=8 wsw=0.47e-6
XB4P OUTP ZP T4 t4b VSS res1_tbit units=16 wsw=0.95e-6
XB5P OUTP ZP T5 t5b VSS res1_tbit units=32 wsw=1.9e-6
XB6P OUTP ZP T6 t6b VSS res1_tbit units=64 wsw=3.8e-6
XB7P OUTP ZP T7 t7b VSS res1_tbit units=128 wsw=7.6e-6
XB8P OUTP ZP T8 t8b VSS res1_tbit units=256 wsw=15.2e-6
XB0N OUTN ZN T0 t0b VSS res1_tbit units=1 wsw=0.3e-6
XB1N OUTN ZN T1 t1b VSS res1_tbit units=2 wsw=0.3e-6
XB2N OUTN ZN T2 t2b VSS res1_tbit units=4 wsw=0.3e-6
XB3N OUTN ZN T3 t3b VSS res1_tbit units=8 wsw=0.47e-6
XB4N OUTN ZN T4 t4b VSS res1_tbit units=16 wsw=0.95e-6
XB5N OUTN ZN T5 t5b VSS res1_tbit units=32 wsw=1.9e-6
XB6N OUTN ZN T6 t6b VSS res1_tbit units=64 wsw=3.8e-6
XB7N OUTN ZN T7 t7b VSS res1_tbit units=128 wsw=7.6e-6
XB8N OUTN ZN T8 t8b VSS res1_tbit units=256 wsw=15.2e-6

* centre trim of Cg, four times the Cb bank
XG0 MP MN T0 t0b VSS res1_tbit units=4 wsw=0.3e-6
XG1 MP MN T1 t1b VSS res1_tbit units=8 wsw=0.3e-6
XG2 MP MN T2 t2b VSS res1_tbit units=16 wsw=0.47e-6
XG3 MP MN T3 t3b VSS res1_tbit units=32 wsw=0.95e-6
XG4 MP MN T4 t4b VSS res1_tbit units=64 wsw=1.9e-6
XG5 MP MN T5 t5b VSS res1_tbit units=128 wsw=3.8e-6
XG6 MP MN T6 t6b VSS res1_tbit units=256 wsw=7.6e-6
XG7 MP MN T7 t7b VSS res1_tbit units=512 wsw=15.2e-6
XG8 MP MN T8 t8b VSS res1_tbit units=1024 wsw=30.4e-6

* reset switches across Cb and Cg
XMRP OUTP rst XP VSS sg13_lv_nmos w=2u l=0.13u
XMRN OUTN rst XN VSS sg13_lv_nmos w=2u l=0.13u
XMRG MP rst MN VSS sg13_lv_nmos w=4u l=0.13u

* estimated wire loads
Cwire_outp OUTP VSS 30f
Cwire_outn OUTN VSS 30f
Cwire_mp MP VSS 20f
Cwire_mn MN VSS 20f
Cwire_xp XP VSS 15f
Cwire_xn XN VSS 15f

.ends res1
