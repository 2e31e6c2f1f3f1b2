bias: wake-up of VCM and the three bias currents, and power-down current
* For hand runs from bench/: copy the kit's .spiceinit here and export PDK=ihp-sg13g2.
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../design/bias.spice
.param vdd=1.2
.option num_threads=1

* Supplies, one for the block and one for the loads that stand for the other blocks
VDD vdd 0 {vdd}
VDDLOAD vdd_load 0 {vdd}

* Power-down until 2 us, through 50 Ohm
VPDN pd_n_source 0 PWL(0 0 2u 0 2.0002u {vdd})
RPDN pd_n_source pd_n 50

* Radio's 10 uA, off in power-down and on with PD_N
VRADIO radio 0 {vdd}
IRADIO radio ibias PWL(0 0 2u 0 2.0002u 10u)

* Diode-connected PMOS references of res1, res2 and eldac, through sensing sources
XLOAD1 load1 load1 vdd_load vdd_load sg13_lv_pmos w=1u l=2u m=10
XLOAD2 load2 load2 vdd_load vdd_load sg13_lv_pmos w=1u l=2u m=10
XLOAD3 load3 load3 vdd_load vdd_load sg13_lv_pmos w=1u l=2u m=10
VSIB1 load1 ib1 0
VSIB2 load2 ib2 0
VSIB3 load3 ib3 0

XDUT vdd 0 ibias pd_n vcm ib1 ib2 ib3 bias

* VCM load, 20 pF and 2 uA at 0.3 V
CLOAD vcm 0 20p
RLOAD vcm 0 150k

.control
set num_threads=1
save v(vdd) v(vcm) v(pd_n) i(vdd) i(vsib1) i(vsib2) i(vsib3)
tran 10n 12u 0 5n
rusage time

* Power-down current, IBIAS off
meas tran idd_pd avg i(vdd) from=0.5u to=1.5u
let idd_pd_ua = -idd_pd * 1e6

* Final values, 9 us after enable
meas tran vcm_v avg v(vcm) from=11u to=12u
meas tran ib1_final avg i(vsib1) from=11u to=12u
meas tran ib2_final avg i(vsib2) from=11u to=12u
meas tran ib3_final avg i(vsib3) from=11u to=12u

* Errors 2 us after enable
meas tran vcm_2us find v(vcm) at=4u
meas tran ib1_2us find i(vsib1) at=4u
meas tran ib2_2us find i(vsib2) at=4u
meas tran ib3_2us find i(vsib3) at=4u
let vcm_error_2us_mv = abs(vcm_2us - vcm_v) * 1e3
let ib1_error = abs(ib1_2us / ib1_final - 1) * 100
let ib2_error = abs(ib2_2us / ib2_final - 1) * 100
let ib3_error = abs(ib3_2us / ib3_final - 1) * 100
let ib_error_2us_pct = max(max(ib1_error, ib2_error), ib3_error)
* Wake-up times, from PD_N to within 10 mV and 2%
let vcm_low = vcm_v - 0.01
let ib1_low = 0.98 * ib1_final
meas tran t_vcm when v(vcm)=vcm_low rise=1 td=2u
meas tran t_ib1 when i(vsib1)=ib1_low rise=1 td=2u
let vcm_wake_ns = (t_vcm - 2u) * 1e9
let ib1_wake_ns = (t_ib1 - 2u) * 1e9
let ib1_ua = ib1_final * 1e6
let ib2_ua = ib2_final * 1e6
let ib3_ua = ib3_final * 1e6

* Supply current when on, alone and with the three currents that the blocks draw for it
meas tran idd_on avg i(vdd) from=11u to=12u
let bias_idd_ua = -idd_on * 1e6
let ibias_total_ua = bias_idd_ua + ib1_ua + ib2_ua + ib3_ua

print vcm_v vcm_error_2us_mv ib_error_2us_pct vcm_wake_ns ib1_wake_ns ib1_ua ib2_ua ib3_ua
print bias_idd_ua ibias_total_ua idd_pd_ua
.endc
.end
