* Excess-loop-delay DAC: summing resistors and an NRZ current-steering pair
.subckt eldac VDD VSS INP INN XP XN DP DN IB PD_N

* Summing resistors
* 13.59 kOhm with the mirror's 1.005 uA gives the 13.66 mV step on each side.
* Four segments of w = 0.5 um, 6.42 um long, at 508 Ohm/um plus 140 Ohm of heads.
XRP1 INP xp_1 VSS rppd w=0.5u l=6.42u b=0
XRP2 xp_1 xp_2 VSS rppd w=0.5u l=6.42u b=0
XRP3 xp_2 xp_3 VSS rppd w=0.5u l=6.42u b=0
XRP4 xp_3 XP VSS rppd w=0.5u l=6.42u b=0
XRN1 INN xn_1 VSS rppd w=0.5u l=6.42u b=0
XRN2 xn_1 xn_2 VSS rppd w=0.5u l=6.42u b=0
XRN3 xn_2 xn_3 VSS rppd w=0.5u l=6.42u b=0
XRN4 xn_3 XN VSS rppd w=0.5u l=6.42u b=0

* Current mirror, 10 uA in, 1 uA out
* Long 1u/2u units keep the 10:1 ratio close while the output sits 0.3 V
* above VSS and 0.8 V below VDD.
XMREF IB IB VDD VDD sg13_lv_pmos w=1u l=2u m=10
XMOUT source IB VDD VDD sg13_lv_pmos w=1u l=2u
XMPD IB PD_N VDD VDD sg13_lv_pmos w=1u l=0.13u      ; holds the mirror gate at VDD when down

* Steering pair
* DP high sends the current into XN, so XP - XN falls by 2 x 13.66 mV.
XSTN XN DN source VDD sg13_lv_pmos w=1u l=0.13u     ; small, to limit charge into the summing nodes
XSTP XP DP source VDD sg13_lv_pmos w=1u l=0.13u
.ends eldac
