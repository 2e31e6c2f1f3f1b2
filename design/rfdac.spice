* Retiming flip-flops and the three commutating resistor quads of the feedback DAC
.subckt rfdac VDD VSS REFP REFN CLK CKEN PD_N D DB M1P M1N X2P X2N M2P M2N DOUT DP DN

* Falling-edge clock, gated
XEN enable CKEN PD_N VDD VSS sg13g2_and2_1
XCKB clk_bar CLK VDD VSS sg13g2_inv_1
XGATE clk_retime clk_bar enable VDD VSS sg13g2_lgcp_1

* Retiming
* D and DB each get their own flip-flop and Q output, so DP and DN leave
* through identical paths and switch at the same time for both decisions.
* Reset clears both, which opens every switch in power-down.
XFFP qp qp_n clk_retime D PD_N VDD VSS sg13g2_dfrbp_1
XFFN qn qn_n clk_retime DB PD_N VDD VSS sg13g2_dfrbp_1
XBP DP qp VDD VSS sg13g2_buf_4                     ; 7 switch gates and wire, 60 fF in 0.13 ns (buffer_delay in delay_table.py)
XBN DN qn VDD VSS sg13g2_buf_4
XBOUT DOUT qp VDD VSS sg13g2_buf_2                 ; 100 fF bitstream load
XBDUMMY balance qn VDD VSS sg13g2_buf_2            ; matches the DOUT buffer's load on qp
Cwire_dp DP VSS 20f                                ; estimated wire load of the switch gate route
Cwire_dn DN VSS 20f                                ; estimated wire load of the switch gate route

* Resistors
* Four rppd segments of w = 0.5 um each, at 508 Ohm/um plus 140 Ohm of heads, trimmed
* by 0.3% so that each path with its switch meets its value at tt.
* The narrow width gives the least body capacitance for a given resistance.
XRM1P1 REFP m1p_1 VSS rppd w=0.5u l=54.67u b=0     ; 28.0 kOhm, M1 path 112 kOhm
XRM1P2 m1p_1 m1p_2 VSS rppd w=0.5u l=54.67u b=0
XRM1P3 m1p_2 m1p_3 VSS rppd w=0.5u l=54.67u b=0
XRM1P4 m1p_3 m1p_r VSS rppd w=0.5u l=54.67u b=0
XRM1N1 REFN m1n_1 VSS rppd w=0.5u l=54.67u b=0
XRM1N2 m1n_1 m1n_2 VSS rppd w=0.5u l=54.67u b=0
XRM1N3 m1n_2 m1n_3 VSS rppd w=0.5u l=54.67u b=0
XRM1N4 m1n_3 m1n_r VSS rppd w=0.5u l=54.67u b=0

XRX2P1 REFP x2p_1 VSS rppd w=0.5u l=90.72u b=0     ; 46.4 kOhm, X2 path 185.6 kOhm
XRX2P2 x2p_1 x2p_2 VSS rppd w=0.5u l=90.72u b=0
XRX2P3 x2p_2 x2p_3 VSS rppd w=0.5u l=90.72u b=0
XRX2P4 x2p_3 x2p_r VSS rppd w=0.5u l=90.72u b=0
XRX2N1 REFN x2n_1 VSS rppd w=0.5u l=90.72u b=0
XRX2N2 x2n_1 x2n_2 VSS rppd w=0.5u l=90.72u b=0
XRX2N3 x2n_2 x2n_3 VSS rppd w=0.5u l=90.72u b=0
XRX2N4 x2n_3 x2n_r VSS rppd w=0.5u l=90.72u b=0

XRM2P1 REFP m2p_1 VSS rppd w=0.5u l=45.21u b=0     ; 23.2 kOhm, M2 path 92.7 kOhm
XRM2P2 m2p_1 m2p_2 VSS rppd w=0.5u l=45.21u b=0
XRM2P3 m2p_2 m2p_3 VSS rppd w=0.5u l=45.21u b=0
XRM2P4 m2p_3 m2p_r VSS rppd w=0.5u l=45.21u b=0
XRM2N1 REFN m2n_1 VSS rppd w=0.5u l=45.21u b=0
XRM2N2 m2n_1 m2n_2 VSS rppd w=0.5u l=45.21u b=0
XRM2N3 m2n_2 m2n_3 VSS rppd w=0.5u l=45.21u b=0
XRM2N4 m2n_3 m2n_r VSS rppd w=0.5u l=45.21u b=0

* Quads
* DP high sends REFP's resistor to the P node and REFN's to the N node.
* Switch widths scale inversely with their resistor, so every path sees the
* same on-resistance share, 0.41% to 0.47% at 1.08 V, -40 C (switch_ron in
* delay_table.py).
XSM1A M1P DP m1p_r VSS sg13_lv_nmos w=5u l=0.13u
XSM1B M1N DN m1p_r VSS sg13_lv_nmos w=5u l=0.13u
XSM1C M1N DP m1n_r VSS sg13_lv_nmos w=5u l=0.13u
XSM1D M1P DN m1n_r VSS sg13_lv_nmos w=5u l=0.13u

XSX2A X2P DP x2p_r VSS sg13_lv_nmos w=3u l=0.13u
XSX2B X2N DN x2p_r VSS sg13_lv_nmos w=3u l=0.13u
XSX2C X2N DP x2n_r VSS sg13_lv_nmos w=3u l=0.13u
XSX2D X2P DN x2n_r VSS sg13_lv_nmos w=3u l=0.13u

XSM2A M2P DP m2p_r VSS sg13_lv_nmos w=6u l=0.13u
XSM2B M2N DN m2p_r VSS sg13_lv_nmos w=6u l=0.13u
XSM2C M2N DP m2n_r VSS sg13_lv_nmos w=6u l=0.13u
XSM2D M2P DN m2n_r VSS sg13_lv_nmos w=6u l=0.13u
.ends rfdac
