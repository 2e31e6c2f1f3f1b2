* Bias currents and common-mode reference of the GLOBAND modulator
.subckt bias VDD VSS IBIAS PD_N VCM IB1 IB2 IB3

* Power-down control
XINV pd PD_N VDD VSS sg13g2_inv_1
XNPD IBIAS pd VSS VSS sg13_lv_nmos w=1u l=0.13u     ; holds the NMOS mirror gates at VSS when down
XPPD pbias PD_N VDD VDD sg13_lv_pmos w=1u l=0.13u   ; holds the PMOS mirror gates at VDD when down
XNVCM VCM pd VSS VSS sg13_lv_nmos w=1u l=0.13u      ; pulls the undriven VCM low when down

* NMOS mirror from the radio's 10 uA
* Units of 2u/4u run in strong inversion, 0.56 V at the diode. A 1 um length
* ran in weak inversion and gave 11.4 uA out, because its drain sits 0.3 V
* above the diode's. IB still saturates at 0.48 V (a block's PMOS diode at
* 1.08 V, -40 C).
XN0 IBIAS IBIAS VSS VSS sg13_lv_nmos w=2u l=4u      ; diode at the pin
XN1 IB1 IBIAS VSS VSS sg13_lv_nmos w=2u l=4u        ; 10 uA to res1
XN2 IB2 IBIAS VSS VSS sg13_lv_nmos w=2u l=4u        ; 10 uA to res2
XN3 IB3 IBIAS VSS VSS sg13_lv_nmos w=2u l=4u        ; 10 uA to eldac
XN4 pbias IBIAS VSS VSS sg13_lv_nmos w=2u l=4u      ; 10 uA into the local PMOS diode

* PMOS mirror
* 16u/4u per 10 uA, long for the ratio and wide to keep the tail's saturation
* voltage under the 0.165 V that VCM leaves it at 1.08 V, -40 C.
XP0 pbias pbias VDD VDD sg13_lv_pmos w=16u l=4u      ; diode
XP1 vref pbias VDD VDD sg13_lv_pmos w=16u l=4u       ; 10 uA into the reference resistor
XP2 tail pbias VDD VDD sg13_lv_pmos w=16u l=4u m=4   ; 40 uA buffer tail, slews 20 pF at 2 V/us

* Common-mode reference, 10 uA into 4 x 7.5 kOhm
* 0.3 V is about the highest common mode that leaves a PMOS pair at 2 uA/um
* (0.6 V source to gate at 1.08 V, -40 C) with 0.15 V across its tail. It
* follows rppd, and reads 0.32 V at ss_cold.
* The segment length is 14.49 um at 508 Ohm/um plus 140 Ohm of heads (rppd, w = 0.5 um).
XR1 vref r1 VSS rppd w=0.5u l=14.49u b=0
XR2 r1 r2 VSS rppd w=0.5u l=14.49u b=0
XR3 r2 r3 VSS rppd w=0.5u l=14.49u b=0
XR4 r3 VSS VSS rppd w=0.5u l=14.49u b=0

* VCM buffer
* A single-stage OTA in unity gain, so the load is its dominant pole and any
* load up to 20 pF only slows it. The PMOS pair runs at 2 uA/um, which keeps
* its source near 0.9 V at 1.08 V, -40 C.
XM1 mirror vref tail VDD sg13_lv_pmos w=10u l=0.5u  ; non-inverting input
XM2 VCM VCM tail VDD sg13_lv_pmos w=10u l=0.5u      ; inverting input, tied to the output
XM3 mirror mirror VSS VSS sg13_lv_nmos w=4u l=1u    ; long load keeps the systematic offset small
XM4 VCM mirror VSS VSS sg13_lv_nmos w=4u l=1u
XC1 VCM VSS cap_cmim w=20u l=20u                    ; 0.6 pF, holds the phase margin with no external load
Cwire_vcm VCM VSS 50f                               ; estimated wire load of the VCM route
.ends bias
