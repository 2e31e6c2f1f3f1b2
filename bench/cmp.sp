cmp: resolution of a 1 mV input at 0.3 V common mode
* For hand runs from bench/: copy the kit's .spiceinit here and export PDK=ihp-sg13g2.
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../design/cmp.spice
.param vdd=1.2
.option num_threads=1

* Supply and controls
VDD vdd 0 {vdd}
VCKEN cken_source 0 {vdd}
RCKEN cken_source cken 50
VPDN pd_n_source 0 {vdd}
RPDN pd_n_source pd_n 50

* Clock through 50 Ohm, rising at 20 ns plus k x 125 ns
VCLK clk_source 0 PULSE(0 {vdd} 20n 200p 200p 62.3n 125n)
RCLK clk_source clk 50

* Input, -1, +1, +1, -1, -1 mV at the five rising edges, so that each decision
* is taken both after the other one and after itself
* It changes at each falling edge, and the 10 kOhm sources stand for the summing resistors.
VINP inp_source 0 PWL(0 0.2995 82.5n 0.2995 83n 0.3005 332.5n 0.3005 333n 0.2995)
VINN inn_source 0 PWL(0 0.3005 82.5n 0.3005 83n 0.2995 332.5n 0.2995 333n 0.3005)
RINP inp_source inp 10k
RINN inn_source inn 10k

XDUT vdd 0 inp inn clk cken pd_n q qb cmp

* Latch outputs load, one flip-flop input each with wire
CQ q 0 5f
CQB qb 0 5f

.control
set num_threads=1
save v(vdd) v(clk) v(q) v(qb) v(inp) v(inn) i(vdd)
tran 20p 625n
rusage time

meas tran supply find v(vdd) at=10n
let high = 0.9 * supply
let low = 0.1 * supply
let half = 0.5 * supply

* Edges 2 (+1 mV after 0) and 4 (-1 mV after 1)
meas tran t_clk_up when v(clk)=half rise=2
meas tran t_clk_down when v(clk)=half rise=4
meas tran t_q_up when v(q)=high rise=1 td=140n
meas tran t_q_down when v(q)=low fall=1 td=390n
let up_ns = (t_q_up - t_clk_up) * 1e9
let down_ns = (t_q_down - t_clk_down) * 1e9
let cmp_resolve_ns = max(up_ns, down_ns)

* Decisions after each edge
meas tran q1 find v(q) at=120n
meas tran q2 find v(q) at=245n
meas tran q3 find v(q) at=370n
meas tran q4 find v(q) at=495n
meas tran q5 find v(q) at=620n
let cmp_ok = (q1 lt low) and (q2 gt high) and (q3 gt high) and (q4 lt low) and (q5 lt low)

* Supply current over the five clocks
meas tran idd avg i(vdd) from=0 to=625n
let cmp_idd_ua = -idd * 1e6

print cmp_resolve_ns up_ns down_ns cmp_ok cmp_idd_ua
.endc
.end
