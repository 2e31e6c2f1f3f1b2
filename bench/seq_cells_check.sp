seq_cells_check: wake-up sequencer cells from power-down to READY
* Needs build/seq/seq_cells.spice from scripts/synth_seq.sh.
.option num_threads=1

* Models and cells for hand runs
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../build/seq/seq_cells.spice
.param vdd=1.2

* Supply
VDD_LOGIC vdd 0 {vdd}

* Clock and enable through 50 ohm
* CLK rises at 62.5 ns plus k periods, so EN at 2.5 us sits on a falling edge.
VCLK clk_source 0 PULSE(0 {vdd} 62.5n 100p 100p 62.4n 125n)
RCLK clk_source clk 50
VEN en_source 0 PULSE(0 {vdd} 2.5u 100p 100p 10u 20u)
REN en_source en 50

XSEQ clk en pd_n rst_n ready cken vdd 0 seq_cells

* Analog inputs on the outputs
* 50 fF stands for the gate and wire load of each analog block's input.
CLOAD_PD_N pd_n 0 50f
CLOAD_RST_N rst_n 0 50f
CLOAD_READY ready 0 50f
CLOAD_CKEN cken 0 50f

.control
set num_threads=1
save v(vdd) v(clk) v(en) v(rst_n) v(ready) v(pd_n) v(cken) i(vdd_logic)
tran 2n 5.8u
rusage time

* Power-down current, clock running
meas tran supply find v(vdd) at=1u
meas tran idd_pdown avg i(vdd_logic) from=0.4u to=2.4u
let pdown_logic_ua = -idd_pdown * 1e6
let half = supply / 2

* Edges of CLK from EN
meas tran t_en when v(en)=$&half rise=1
meas tran t_first when v(clk)=$&half rise=1 td=$&t_en
meas tran t_second when v(clk)=$&half rise=2 td=$&t_en
meas tran t_rstn when v(rst_n)=$&half rise=1
meas tran t_ready when v(ready)=$&half rise=1
meas tran t_pdn when v(pd_n)=$&half rise=1
let period = t_second - t_first
let rstn_edge = floor((t_rstn - t_first) / period) + 1
let ready_edge = floor((t_ready - t_first) / period) + 1
let rstn_delay_us = (t_rstn - t_en) * 1e6
let ready_delay_us = (t_ready - t_en) * 1e6
let pdn_delay_ns = (t_pdn - t_en) * 1e9

print pdown_logic_ua rstn_edge ready_edge rstn_delay_us ready_delay_us pdn_delay_ns
.endc
.end
