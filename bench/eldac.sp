eldac: quantizer input step between the two decisions
* For hand runs from bench/: copy the kit's .spiceinit here and export PDK=ihp-sg13g2.
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../design/eldac.spice
.param vdd=1.2
.option num_threads=1

* Supply and controls
VDD vdd 0 {vdd}
VDDLOGIC vdd_logic 0 {vdd}
VPDN pd_n_source 0 {vdd}
RPDN pd_n_source pd_n 50

* Bias current, the 10 uA that the bias block sinks from IB
IIB ib 0 10u

* Resonator outputs at 0.3 V, through sensing sources
VVCM vcm 0 0.3
VSINP inp vcm 0
VSINN inn vcm 0

* Decision 1 until 500 ns, 0 until 1000 ns, then 1, from kit buffers as in the DAC
VDP dp_source 0 PWL(0 {vdd} 500n {vdd} 500.2n 0 1000n 0 1000.2n {vdd})
VDN dn_source 0 PWL(0 0 500n 0 500.2n {vdd} 1000n {vdd} 1000.2n 0)
RDP dp_source dp_drive 50
RDN dn_source dn_drive 50
XBUFDP dp dp_drive vdd_logic 0 sg13g2_buf_4
XBUFDN dn dn_drive vdd_logic 0 sg13g2_buf_4

XDUT vdd 0 inp inn xp xn dp dn ib pd_n eldac

* Comparator input capacitance on the summing nodes
CXP xp 0 15f
CXN xn 0 15f

.control
set num_threads=1
save v(vdd) v(xp) v(xn) v(dp) i(vdd) i(vsinp) i(vsinn)
tran 100p 1.5u 0 1n
rusage time

meas tran supply find v(vdd) at=10n
let half = 0.5 * supply

* Step between the decisions
meas tran one_p find v(xp) at=450n
meas tran one_n find v(xn) at=450n
meas tran zero_p find v(xp) at=950n
meas tran zero_n find v(xn) at=950n
let eldac_step_mv = ((one_p - one_n) - (zero_p - zero_n)) * 1e3
let eldac_step_error_pct = (eldac_step_mv / -27.32 - 1) * 100

* Steered current, out of INN with decision 1
meas tran out_n find i(vsinn) at=450n
meas tran out_p find i(vsinp) at=950n
let eldac_current_ua = out_n * 1e6
let eldac_current_zero_ua = out_p * 1e6

* Settling to 1% of the step after DP falls
let target = zero_p - 0.01 * (zero_p - one_p)
meas tran t_dp when v(dp)=half fall=1
meas tran t_settled when v(xp)=target rise=1 td=500n
let eldac_settle_ns = (t_settled - t_dp) * 1e9

* Supply current, with the 10 uA reference
meas tran idd avg i(vdd) from=100n to=1.5u
let eldac_idd_ua = -idd * 1e6

print eldac_step_mv eldac_step_error_pct eldac_current_ua eldac_current_zero_ua eldac_settle_ns eldac_idd_ua
.endc
.end
