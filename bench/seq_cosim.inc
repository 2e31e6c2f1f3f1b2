* Wake-up sequencer as an Icarus model under d_cosim
* Needs build/seq/seq_cosim.vvp (make seq-cosim) and the kit's sg13g2_buf_2.

.subckt seq_cosim CLK EN PD_N RST_N READY CKEN VDD VSS

* Analog to digital at half supply
* The bridge delays default to 1 ns, so we set them near zero.
aseq_sense [CLK EN] [clk_d en_d] seq_sense
.model seq_sense adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)

* Icarus model
* The output delay defaults to 1 ns, and 100 ps is nearer the cells' own.
aseq_logic [clk_d en_d] [pd_n_d rst_n_d ready_d cken_d] seq_logic
.model seq_logic d_cosim simulation="ivlng" delay=100p sim_args=["$ROOT/build/seq/seq_cosim.vvp"]

* Digital to analog with 100 ps edges
aseq_drive [pd_n_d rst_n_d ready_d cken_d] [pd_n_in rst_n_in ready_in cken_in] seq_drive
.model seq_drive dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)

* Kit buffers onto the analog nodes
XPD_N PD_N pd_n_in VDD VSS sg13g2_buf_2
XRST_N RST_N rst_n_in VDD VSS sg13g2_buf_2
XREADY READY ready_in VDD VSS sg13g2_buf_2
XCKEN CKEN cken_in VDD VSS sg13g2_buf_2

.ends seq_cosim
