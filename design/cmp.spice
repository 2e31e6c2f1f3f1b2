* PMOS-input StrongARM comparator with a set-reset latch
.subckt cmp VDD VSS INP INN CLK CKEN PD_N Q QB

* Clock gate
* PD_N joins CKEN, so a running clock cannot fire the comparator while the
* macro is powered down.
XEN enable CKEN PD_N VDD VSS sg13g2_and2_1
XGATE clk_gated CLK enable VDD VSS sg13g2_lgcp_1
XCKB clk_bar clk_gated VDD VSS sg13g2_inv_2          ; drives the tail and four reset gates, 10 fF
Cwire_clk clk_bar VSS 5f                             ; estimated wire load of the clock spine

* StrongARM
* The 6u/0.25u input pair is the fastest width at 1 mV (0.74 ns at ss_cold,
* cmp_regen in delay_table.py). Its 20 fF of gate makes a 590 MHz pole with
* the 13.6 kOhm summing resistor, and it takes 11 fC a decision at tt.
XMT tail clk_bar VDD VDD sg13_lv_pmos w=4u l=0.13u   ; carries the 2 x 0.3 mA evaluation peak
XM1 sp INP tail VDD sg13_lv_pmos w=6u l=0.25u ng=2
XM2 sn INN tail VDD sg13_lv_pmos w=6u l=0.25u ng=2
XM3 outn outp sp VDD sg13_lv_pmos w=2u l=0.13u       ; latch pair, minimum length for speed
XM4 outp outn sn VDD sg13_lv_pmos w=2u l=0.13u
XM5 outn outp VSS VSS sg13_lv_nmos w=3u l=0.13u       ; holds the metastable point at 0.48 to 0.53 V, below the detectors
XM6 outp outn VSS VSS sg13_lv_nmos w=3u l=0.13u

* Reset to VSS while the clock is low
XR1 sp clk_bar VSS VSS sg13_lv_nmos w=0.5u l=0.13u   ; small, to limit kickback into INP and INN
XR2 sn clk_bar VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XR3 outp clk_bar VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XR4 outn clk_bar VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* Set-reset latch
* The StrongARM outputs see identical inverters, not the latch itself. A NOR
* latch on them loaded the side that would flip it less than the other
* (its NMOS drain sits high), which made the comparator favour the opposite
* of its last decision by more than 1 mV.
* The inverters switch well above the pair's metastable point, so a pair that
* hangs leaves both of them high and the latch holds its last decision. The
* kit's inv_1 switched at the pair's common mode (0.54 V at ss), which drove
* both latch inputs half-way and, at ss_cold, both outputs high.
XSETBP set_b outp VDD VDD sg13_lv_pmos w=2u l=0.13u     ; strong pull-up, weak long pull-down: switches at
XSETBN set_b outp VSS VSS sg13_lv_nmos w=0.3u l=1u      ; 0.54 V at ss_cold, 0.60 V at ss_hot, 0.69 V at tt, 0.87 V at ff_hot
XRESETBP reset_b outn VDD VDD sg13_lv_pmos w=2u l=0.13u
XRESETBN reset_b outn VSS VSS sg13_lv_nmos w=0.3u l=1u
* PD_N on the third input holds Q low in power-down. With both inputs high at
* power-up the two NANDs can sit at mid-rail and draw 90 uA at ff_hot.
XQ Q set_b QB VDD VSS sg13g2_nand2_1
XQB QB reset_b Q PD_N VDD VSS sg13g2_nand3_1
.ends cmp
