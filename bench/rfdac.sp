rfdac: feedback pulse of each path, retiming delay and switch share
* For hand runs from bench/: copy the kit's .spiceinit here and export PDK=ihp-sg13g2.
* The 64-point pulse tables go to dac_pulse_one.txt (decision 1 after 1) and
* dac_pulse_zero.txt (0 after 1) in the run folder, one row a point: time from
* the falling clock edge in ns, then the current into M1P M1N X2P X2N M2P M2N in uA.
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../design/rfdac.spice
.param vdd=1.2
.option num_threads=1

* Supply and controls
VDD vdd 0 {vdd}
VCKEN cken_source 0 {vdd}
RCKEN cken_source cken 50
VPDN pd_n_source 0 {vdd}
RPDN pd_n_source pd_n 50

* Clock through 50 Ohm, falling through half supply at 62.5 ns plus k x 125 ns
VCLK clk_source 0 PULSE(0 {vdd} 0 200p 200p 62.2n 125n)
RCLK clk_source clk 50

* References, 0.2 V peak each side about 0.3 V, rising through zero at each falling clock edge
VREFP refp_source 0 SIN(0.3 -0.2 8meg)
VREFN refn_source 0 SIN(0.3 0.2 8meg)
RREFP refp_source refp 50
RREFN refn_source refn 50

* Decisions 1 1 0 1 0 0 at the falling edges, changing 2 ns after each rising edge
VD d_source 0 PWL(0 {vdd} 252n {vdd} 252.2n 0 377n 0 377.2n {vdd} 502n {vdd} 502.2n 0)
VDB db_source 0 PWL(0 0 252n 0 252.2n {vdd} 377n {vdd} 377.2n 0 502n 0 502.2n {vdd})
RD d_source d_drive 50
RDB db_source db_drive 50
XBUFD d d_drive vdd 0 sg13g2_buf_1
XBUFDB db db_drive vdd 0 sg13g2_buf_1

* Virtual grounds, 0.3 V through the current-sensing sources
VVCM vcm 0 0.3
VSM1P m1p vcm 0
VSM1N m1n vcm 0
VSX2P x2p vcm 0
VSX2N x2n vcm 0
VSM2P m2p vcm 0
VSM2N m2n vcm 0

XDUT vdd 0 refp refn clk cken pd_n d db m1p m1n x2p x2n m2p m2n dout dp dn rfdac

* Loads: radio input on DOUT, eldac steering gates on DP and DN
CDOUT dout 0 100f
CDP dp 0 3f
CDN dn 0 3f

.control
set num_threads=1
save v(vdd) v(clk) v(dp) v(dn) v(refp) v(refn) i(vdd)
+ i(vsm1p) i(vsm1n) i(vsx2p) i(vsx2n) i(vsm2p) i(vsm2n)
+ v(xdut.m1p_r) v(xdut.x2p_r) v(xdut.m2p_r)
tran 1.953125n 760n 0 50p
rusage time

meas tran supply find v(vdd) at=10n
let half = 0.5 * supply

* Pulse peaks in the clock after decision 1 (falling edge at 187.5 ns)
* The windows leave out 2.5 ns at each edge, where the switch gate charge
* makes a spike of up to 0.1 mA that carries almost no net charge.
meas tran m1p_peak max i(vsm1p) from=190n to=310n
meas tran m1n_peak min i(vsm1n) from=190n to=310n
meas tran x2p_peak max i(vsx2p) from=190n to=310n
meas tran x2n_peak min i(vsx2n) from=190n to=310n
meas tran m2p_peak max i(vsm2p) from=190n to=310n
meas tran m2n_peak min i(vsm2n) from=190n to=310n
let m1_amp_ratio = (m1p_peak - m1n_peak) / 2 / (0.2 / 112k)
let x2_amp_ratio = (x2p_peak - x2n_peak) / 2 / (0.2 / 185.6k)
let m2_amp_ratio = (m2p_peak - m2n_peak) / 2 / (0.2 / 92.7k)

* The same after decision 0 (falling edge at 562.5 ns), the sign reversed
meas tran m1p_trough min i(vsm1p) from=565n to=685n
meas tran m2p_trough min i(vsm2p) from=565n to=685n
let m1_zero_ratio = -m1p_trough / (0.2 / 112k)
let m2_zero_ratio = -m2p_trough / (0.2 / 92.7k)

* Switch share a quarter clock after the edge, at the peak, P side, decision 1
meas tran peak_ref find v(refp) at=219.25n
meas tran m1_inner find v(xdut.m1p_r) at=219.25n
meas tran x2_inner find v(xdut.x2p_r) at=219.25n
meas tran m2_inner find v(xdut.m2p_r) at=219.25n
let m1_share = (m1_inner - 0.3) / (peak_ref - 0.3) * 100
let x2_share = (x2_inner - 0.3) / (peak_ref - 0.3) * 100
let m2_share = (m2_inner - 0.3) / (peak_ref - 0.3) * 100
let switch_share_pct = max(max(m1_share, x2_share), m2_share)

* Net charge of the pulse after a change of decision, spike included,
* ideally zero over a whole sine period
meas tran m1_charge integ i(vsm1p) from=312.5n to=437.5n
meas tran x2_charge integ i(vsx2p) from=312.5n to=437.5n
meas tran m2_charge integ i(vsm2p) from=312.5n to=437.5n
let m1_charge_fc = m1_charge * 1e15
let x2_charge_fc = x2_charge * 1e15
let m2_charge_fc = m2_charge * 1e15

* Retiming delay from the falling clock edge, both decisions
meas tran t_edge_zero when v(clk)=half fall=3
meas tran t_edge_one when v(clk)=half fall=4
meas tran t_dp_fall when v(dp)=half fall=1 td=300n
meas tran t_dn_rise when v(dn)=half rise=1 td=300n
meas tran t_dp_rise when v(dp)=half rise=1 td=430n
meas tran t_dn_fall when v(dn)=half fall=1 td=430n
let dp_fall_ns = (t_dp_fall - t_edge_zero) * 1e9
let dn_rise_ns = (t_dn_rise - t_edge_zero) * 1e9
let dp_rise_ns = (t_dp_rise - t_edge_one) * 1e9
let dn_fall_ns = (t_dn_fall - t_edge_one) * 1e9
let retime_delay_ns = max(max(dp_fall_ns, dn_rise_ns), max(dp_rise_ns, dn_fall_ns))
let retime_skew_ns = retime_delay_ns - min(min(dp_fall_ns, dn_rise_ns), min(dp_rise_ns, dn_fall_ns))

* Supply current over four clocks
meas tran idd avg i(vdd) from=250n to=750n
let rfdac_idd_ua = -idd * 1e6

print m1_amp_ratio x2_amp_ratio m2_amp_ratio m1_zero_ratio m2_zero_ratio
print switch_share_pct m1_share x2_share m2_share
print retime_delay_ns retime_skew_ns dp_fall_ns dn_rise_ns dp_rise_ns dn_fall_ns
print m1_charge_fc x2_charge_fc m2_charge_fc
print rfdac_idd_ua

* 64-point tables, T / 64 = 1.953125 ns, edges at points 32 + 64 k
* They are copied into a plot of their own, so that wrdata writes 64 rows.
linearize i(vsm1p) i(vsm1n) i(vsx2p) i(vsx2n) i(vsm2p) i(vsm2n)
set grid = $curplot
setplot new
let time_ns = ({$grid}.time[96,159] - 187.5n) * 1e9
let m1p_ua = {$grid}.i(vsm1p)[96,159] * 1e6
let m1n_ua = {$grid}.i(vsm1n)[96,159] * 1e6
let x2p_ua = {$grid}.i(vsx2p)[96,159] * 1e6
let x2n_ua = {$grid}.i(vsx2n)[96,159] * 1e6
let m2p_ua = {$grid}.i(vsm2p)[96,159] * 1e6
let m2n_ua = {$grid}.i(vsm2n)[96,159] * 1e6
setscale time_ns
set wr_singlescale
set wr_vecnames
wrdata dac_pulse_one.txt m1p_ua m1n_ua x2p_ua x2n_ua m2p_ua m2n_ua

setplot new
let time_ns = ({$grid}.time[288,351] - 562.5n) * 1e9
let m1p_ua = {$grid}.i(vsm1p)[288,351] * 1e6
let m1n_ua = {$grid}.i(vsm1n)[288,351] * 1e6
let x2p_ua = {$grid}.i(vsx2p)[288,351] * 1e6
let x2n_ua = {$grid}.i(vsx2n)[288,351] * 1e6
let m2p_ua = {$grid}.i(vsm2p)[288,351] * 1e6
let m2n_ua = {$grid}.i(vsm2n)[288,351] * 1e6
setscale time_ns
wrdata dac_pulse_zero.txt m1p_ua m1n_ua x2p_ua x2n_ua m2p_ua m2n_ua
.endc
.end
