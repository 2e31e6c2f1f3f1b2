* Excerpt of build/extracted/res1.spice, written by `signoff extract build/ext/res1.toml res1`
* from a frozen copy of res1's drawing. Kept: every MOS and rppd, the cmim of the OTA and of
* the trim units xb0p, xb1p, xb0n and xg0, three units each of Cg, Cb and the dummies, the
* wiring among a few nets and two floating nets. The other trim units are left out whole.
.subckt res1 VDD VSS INP INN XP XN MP MN OUTP OUTN VCM IB PD_N RST_N T0 T1 T2 T3 T4 T5 T6 T7 T8 Q0 Q1 Q2 Q3
X1 VSS VSS cap_cmim l=1.6u w=1.6u
X2 MP MN cap_cmim l=1.6u w=1.6u
X4 MP MN cap_cmim l=1.6u w=1.6u
X12 MP MN cap_cmim l=1.6u w=1.6u
X13 VSS VSS cap_cmim l=1.6u w=1.6u
X18 VSS VSS cap_cmim l=1.6u w=1.6u
X19 OUTP zp cap_cmim l=1.6u w=1.6u
X23 xq3_sp net_390_055_n5_8 VSS rppd l=2.7u w=0.5u
X28 VDD IB xota_cs VDD sg13_lv_pmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.5u pre_layout=0
X38 OUTP zp cap_cmim l=1.6u w=1.6u
X42 OUTN zn cap_cmim l=1.6u w=1.6u
X43 OUTP zp cap_cmim l=1.6u w=1.6u
X46 OUTN zn cap_cmim l=1.6u w=1.6u
X51 VSS xota_gp OUTP VSS sg13_lv_nmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u l=0.5u pre_layout=0
X57 VSS xota_gn OUTN VSS sg13_lv_nmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u l=0.5u pre_layout=0
X62 net_386_925_n13_3 net_390_055_n5_8 VSS rppd l=2.7u w=0.5u
X101 OUTN zn cap_cmim l=1.6u w=1.6u
X109 net_146_305_n83_845 net_296_735_n85_345 VSS rppd l=0.15m w=0.5u
X128 VSS xota_gn OUTN VSS sg13_lv_nmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u l=0.5u pre_layout=0
X157 VSS xota_nb xota_ln2 VSS sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=1u pre_layout=0
X191 VDD xota_an OUTN VDD sg13_lv_pmos ad=2.85p pd=15.38u as=2.85p ps=15.38u w=15u l=0.2u pre_layout=0
X195 xota_cc1 net_351_14_n80_89 VSS rppd l=1.28u w=2u
X207 xota_cms xota_cms VSS rppd l=24.25u w=0.5u
X216 t1b T1 VDD VDD sg13_lv_pmos ad=0.204p pd=1.88u as=0.204p ps=1.88u w=0.6u l=0.13u pre_layout=0
X238 VSS xota_gn OUTN VSS sg13_lv_nmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u l=0.5u pre_layout=0
X249 xota_cs XP xota_ln1 xota_cs sg13_lv_pmos ad=2.85p pd=15.38u as=2.85p ps=15.38u w=15u l=0.5u pre_layout=0
X284 xota_ap xota_gp cap_cmim l=31.6u w=31.6u
X315 VSS xota_gp OUTP VSS sg13_lv_nmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u l=0.5u pre_layout=0
X354 pd PD_N VDD VDD sg13_lv_pmos ad=0.204p pd=1.88u as=0.204p ps=1.88u w=0.6u l=0.13u pre_layout=0
X374 xota_an IB VDD VDD sg13_lv_pmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.5u pre_layout=0
X416 xota_rs xota_rs VSS rppd l=11.475u w=0.5u
X419 xota_ln1 xota_ds VSS VSS sg13_lv_nmos ad=0.722p pd=4.18u as=0.722p ps=4.18u w=3.8u l=0.5u pre_layout=0
X421 VSS xota_gp OUTP VSS sg13_lv_nmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u l=0.5u pre_layout=0
X423 tp net_351_795_n14_8 VSS rppd l=22.7u w=0.5u
X451 xota_cs IB VDD VDD sg13_lv_pmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.5u pre_layout=0
X466 xg0_a t0b t0b VSS sg13_lv_nmos ad=0.1005p pd=1.34u as=0.1005p ps=1.34u w=0.15u l=10u pre_layout=0
X472 VSS xota_gp OUTP VSS sg13_lv_nmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u l=0.5u pre_layout=0
X477 xota_ln2 xota_nb VSS VSS sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=1u pre_layout=0
X482 xg0_b MN cap_cmim l=1.6u w=1.6u
X489 MP xg0_a cap_cmim l=1.6u w=1.6u
X529 OUTN xota_gn VSS VSS sg13_lv_nmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u l=0.5u pre_layout=0
X537 t5b T5 VSS VSS sg13_lv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.13u pre_layout=0
X585 tp net_369_315_n14_8 VSS rppd l=11.275u w=0.5u
X592 OUTN xota_gn VSS VSS sg13_lv_nmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u l=0.5u pre_layout=0
X594 t7b T7 VSS VSS sg13_lv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.13u pre_layout=0
X652 VSS xota_gn OUTN VSS sg13_lv_nmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u l=0.5u pre_layout=0
X663 OUTP xota_gp VSS VSS sg13_lv_nmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u l=0.5u pre_layout=0
X726 xota_ds xota_cms xota_cts xota_cts sg13_lv_pmos ad=3.06p pd=18.68u as=1.71p ps=9.38u w=9u l=0.3u pre_layout=0
X741 MP MP VSS rppd l=0.13275m w=0.5u
X747 xq3_sn net_390_055_n8_8 VSS rppd l=2.7u w=0.5u
X755 OUTP xota_gp VSS VSS sg13_lv_nmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u l=0.5u pre_layout=0
X772 xb0n_b zn cap_cmim l=1.6u w=1.6u
X802 VSS xota_gn OUTN VSS sg13_lv_nmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u l=0.5u pre_layout=0
X874 OUTP xota_gp VSS VSS sg13_lv_nmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u l=0.5u pre_layout=0
X877 VSS xota_gp OUTP VSS sg13_lv_nmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u l=0.5u pre_layout=0
X899 t8b T8 VDD VDD sg13_lv_pmos ad=0.204p pd=1.88u as=0.204p ps=1.88u w=0.6u l=0.13u pre_layout=0
X912 xota_cms net_327_23_n79_345 VSS rppd l=24.25u w=0.5u
X935 XN net_110_95_n54_665 VSS rppd l=1.05u w=16u
X963 VSS pd xota_nb VSS sg13_lv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.13u pre_layout=0
X973 tp tp VSS rppd l=5.55u w=0.5u
X979 xota_ln1 xota_nb VSS VSS sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=1u pre_layout=0
X984 VSS xota_gp OUTP VSS sg13_lv_nmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u l=0.5u pre_layout=0
X997 xota_rs xota_vnc xota_vnc VSS sg13_lv_nmos ad=0.51p pd=3.68u as=0.51p ps=3.68u w=1.5u l=0.3u pre_layout=0
X998 XP net_219_76_n5_89 VSS rppd l=2.525u w=1u
X1019 net_342_14_n79_18 net_339_14_n80_89 VSS rppd l=1.28u w=2u
X1089 OUTN xota_gn VSS VSS sg13_lv_nmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u l=0.5u pre_layout=0
X1111 t6b T6 VSS VSS sg13_lv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.13u pre_layout=0
X1120 OUTN net_245_92_n15_895 VSS rppd l=9.83u w=1u
X1142 VSS pd xota_vnc VSS sg13_lv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.13u pre_layout=0
X1145 VSS xota_gn OUTN VSS sg13_lv_nmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u l=0.5u pre_layout=0
X1163 t8b T8 VSS VSS sg13_lv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.13u pre_layout=0
X1181 VDD IB xota_cs VDD sg13_lv_pmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.5u pre_layout=0
X1196 OUTN xota_gn VSS VSS sg13_lv_nmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u l=0.5u pre_layout=0
X1221 zp net_16_3_n71_865 VSS rppd l=0.65u w=8u
X1240 OUTN xota_an VDD VDD sg13_lv_pmos ad=5.1p pd=30.68u as=2.85p ps=15.38u w=15u l=0.2u pre_layout=0
X1249 VDD IB xota_cs VDD sg13_lv_pmos ad=0.76p pd=4.38u as=1.36p ps=8.68u w=4u l=0.5u pre_layout=0
X1271 OUTP xota_gp VSS VSS sg13_lv_nmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u l=0.5u pre_layout=0
X1287 xota_no net_296_735_n85_345 VSS rppd l=0.15m w=0.5u
X1288 xota_ln2 XN xota_cs xota_cs sg13_lv_pmos ad=2.85p pd=15.38u as=2.85p ps=15.38u w=15u l=0.5u pre_layout=0
X1301 net_247_92_n5_635 net_257_92_n15_895 VSS rppd l=9.83u w=1u
X1389 OUTP xota_gp VSS VSS sg13_lv_nmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u l=0.5u pre_layout=0
X1402 xota_cs XN xota_ln2 xota_cs sg13_lv_pmos ad=2.85p pd=15.38u as=2.85p ps=15.38u w=15u l=0.5u pre_layout=0
X1439 MN net_211_76_n5_89 VSS rppd l=2.525u w=1u
X1457 VSS xota_ds xota_ln1 VSS sg13_lv_nmos ad=0.722p pd=4.18u as=0.722p ps=4.18u w=3.8u l=0.5u pre_layout=0
X1458 OUTN xota_gn VSS VSS sg13_lv_nmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u l=0.5u pre_layout=0
X1469 MP net_353_935_n53_35 VSS rppd l=0.13275m w=0.5u
X1470 xota_cs XP xota_ln1 xota_cs sg13_lv_pmos ad=2.85p pd=15.38u as=2.85p ps=15.38u w=15u l=0.5u pre_layout=0
X1477 net_386_925_n10_3 net_390_055_n8_8 VSS rppd l=2.7u w=0.5u
X1478 net_336_14_n79_18 net_351_14_n80_89 VSS rppd l=1.28u w=2u
X1493 VSS xota_gp OUTP VSS sg13_lv_nmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u l=0.5u pre_layout=0
X1598 xg0_b MN cap_cmim l=1.6u w=1.6u
X1607 VDD xota_an OUTN VDD sg13_lv_pmos ad=2.85p pd=15.38u as=2.85p ps=15.38u w=15u l=0.2u pre_layout=0
X1627 tp tp VSS rppd l=22.7u w=0.5u
X1631 xota_cs IB VDD VDD sg13_lv_pmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.5u pre_layout=0
X1634 OUTP xota_ap VDD VDD sg13_lv_pmos ad=2.85p pd=15.38u as=2.85p ps=15.38u w=15u l=0.2u pre_layout=0
X1652 net_302_55_n86_845 net_327_23_n79_345 VSS rppd l=24.25u w=0.5u
X1691 VSS xota_gn OUTN VSS sg13_lv_nmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u l=0.5u pre_layout=0
X1741 OUTP xb0p_a cap_cmim l=1.6u w=1.6u
X1764 VDD PD_N IB VDD sg13_lv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0
X1768 tp tp VSS rppd l=11.275u w=0.5u
X1783 VDD IB xota_ctr VDD sg13_lv_pmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.5u pre_layout=0
X1817 VSS xota_gp OUTP VSS sg13_lv_nmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u l=0.5u pre_layout=0
X1831 net_47_5_n53_185 net_153_25_n54_665 VSS rppd l=1.05u w=16u
X1868 OUTP xota_gp VSS VSS sg13_lv_nmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u l=0.5u pre_layout=0
X1878 net_201_76_n2_935 net_199_76_n5_89 VSS rppd l=2.525u w=1u
X1879 VDD IB xota_cts VDD sg13_lv_pmos ad=0.76p pd=4.38u as=1.36p ps=8.68u w=4u l=0.5u pre_layout=0
X1892 t5b T5 VDD VDD sg13_lv_pmos ad=0.204p pd=1.88u as=0.204p ps=1.88u w=0.6u l=0.13u pre_layout=0
X1893 net_89_8_n53_185 net_68_65_n54_665 VSS rppd l=1.05u w=16u
X1902 xb0p_b T0 xb0p_a VSS sg13_lv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.13u pre_layout=0
X1944 OUTN xota_gn VSS VSS sg13_lv_nmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u l=0.5u pre_layout=0
X1947 xota_ctr VCM xota_dr xota_ctr sg13_lv_pmos ad=3.06p pd=18.68u as=3.06p ps=18.68u w=9u l=0.3u pre_layout=0
X1993 net_146_305_n86_845 net_296_735_n88_345 VSS rppd l=0.15m w=0.5u
X1994 xota_an IB VDD VDD sg13_lv_pmos ad=1.36p pd=8.68u as=0.76p ps=4.38u w=4u l=0.5u pre_layout=0
X2001 xota_cs XN xota_ln2 xota_cs sg13_lv_pmos ad=2.85p pd=15.38u as=2.85p ps=15.38u w=15u l=0.5u pre_layout=0
X2005 t2b T2 VDD VDD sg13_lv_pmos ad=0.204p pd=1.88u as=0.204p ps=1.88u w=0.6u l=0.13u pre_layout=0
X2036 OUTN xota_gn VSS VSS sg13_lv_nmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u l=0.5u pre_layout=0
X2067 VDD xota_ap OUTP VDD sg13_lv_pmos ad=2.85p pd=15.38u as=2.85p ps=15.38u w=15u l=0.2u pre_layout=0
X2077 xota_ap IB VDD VDD sg13_lv_pmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.5u pre_layout=0
X2086 xota_cs XP xota_ln1 xota_cs sg13_lv_pmos ad=2.85p pd=15.38u as=5.1p ps=30.68u w=15u l=0.5u pre_layout=0
X2114 OUTN xota_gn VSS VSS sg13_lv_nmos ad=0.85p pd=5.68u as=0.475p ps=2.88u w=2.5u l=0.5u pre_layout=0
X2127 OUTP xota_gp VSS VSS sg13_lv_nmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u l=0.5u pre_layout=0
X2176 VSS xota_nb xota_ln2 VSS sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=1u pre_layout=0
X2180 xota_cts net_379_66_n80_21 VSS rppd l=2.4u w=0.5u
X2198 net_220_755_n60_85 net_353_935_n53_35 VSS rppd l=0.13275m w=0.5u
X2199 OUTP xota_gp VSS VSS sg13_lv_nmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u l=0.5u pre_layout=0
X2200 VDD IB xota_ap VDD sg13_lv_pmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.5u pre_layout=0
X2225 xota_cs IB VDD VDD sg13_lv_pmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.5u pre_layout=0
X2245 xb1p_a t1b t1b VSS sg13_lv_nmos ad=0.1005p pd=1.34u as=0.1005p ps=1.34u w=0.15u l=10u pre_layout=0
X2264 xg0_b MN cap_cmim l=1.6u w=1.6u
X2281 OUTP xota_gp VSS VSS sg13_lv_nmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u l=0.5u pre_layout=0
X2286 xota_cs IB VDD VDD sg13_lv_pmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.5u pre_layout=0
X2315 XP net_100_9_n71_865 VSS rppd l=0.65u w=8u
X2336 OUTN net_199_76_n5_89 VSS rppd l=2.525u w=1u
X2417 OUTN xota_an VDD VDD sg13_lv_pmos ad=2.85p pd=15.38u as=2.85p ps=15.38u w=15u l=0.2u pre_layout=0
X2424 VSS xota_gp OUTP VSS sg13_lv_nmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u l=0.5u pre_layout=0
X2434 OUTN xota_gn VSS VSS sg13_lv_nmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u l=0.5u pre_layout=0
X2441 xota_ln1 XP xota_cs xota_cs sg13_lv_pmos ad=2.85p pd=15.38u as=2.85p ps=15.38u w=15u l=0.5u pre_layout=0
X2497 xota_ln2 xota_ds VSS VSS sg13_lv_nmos ad=1.292p pd=8.28u as=0.722p ps=4.18u w=3.8u l=0.5u pre_layout=0
X2498 VSS xota_gn OUTN VSS sg13_lv_nmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u l=0.5u pre_layout=0
X2509 VDD xota_ap OUTP VDD sg13_lv_pmos ad=2.85p pd=15.38u as=2.85p ps=15.38u w=15u l=0.2u pre_layout=0
X2523 XN net_223_76_n5_89 VSS rppd l=2.525u w=1u
X2530 OUTN xota_gn VSS VSS sg13_lv_nmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u l=0.5u pre_layout=0
X2538 xota_cc2 net_345_14_n80_89 VSS rppd l=1.28u w=2u
X2613 VSS xota_ds xota_ds VSS sg13_lv_nmos ad=0.722p pd=4.18u as=1.292p ps=8.28u w=3.8u l=0.5u pre_layout=0
X2615 OUTP xota_gp VSS VSS sg13_lv_nmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u l=0.5u pre_layout=0
X2658 VSS xota_gn OUTN VSS sg13_lv_nmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u l=0.5u pre_layout=0
X2680 net_386_925_n10_3 net_390_055_n11_8 VSS rppd l=2.7u w=0.5u
X2710 xota_no net_296_735_n88_345 VSS rppd l=0.15m w=0.5u
X2727 OUTP xota_gp VSS VSS sg13_lv_nmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u l=0.5u pre_layout=0
X2732 VSS xota_gp OUTP VSS sg13_lv_nmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u l=0.5u pre_layout=0
X2753 XP XP VSS rppd l=0.65u w=8u
X2778 xq1_sp xq1_sp VSS rppd l=11.275u w=0.5u
X2808 xota_cts xota_cts VSS rppd l=2.4u w=0.5u
X2819 tp tp VSS rppd l=9.83u w=1u
X2821 xota_cms net_327_23_n82_345 VSS rppd l=24.25u w=0.5u
X2831 xota_cts IB VDD VDD sg13_lv_pmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.5u pre_layout=0
X2835 VSS xota_gp OUTP VSS sg13_lv_nmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u l=0.5u pre_layout=0
X2871 VDD IB xota_an VDD sg13_lv_pmos ad=0.76p pd=4.38u as=1.36p ps=8.68u w=4u l=0.5u pre_layout=0
X2899 MN net_353_935_n56_35 VSS rppd l=0.13275m w=0.5u
X2906 VSS xota_gp OUTP VSS sg13_lv_nmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u l=0.5u pre_layout=0
X2908 xq1_sn Q1 xq1_sp VSS sg13_lv_nmos ad=1.4144p pd=9u as=1.4144p ps=9u w=4.16u l=0.13u pre_layout=0
X2915 xota_ctr IB VDD VDD sg13_lv_pmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.5u pre_layout=0
X2938 xg0_b T0 xg0_a VSS sg13_lv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.13u pre_layout=0
X2969 MP net_215_76_n5_89 VSS rppd l=2.525u w=1u
X2972 OUTN xota_an VDD VDD sg13_lv_pmos ad=2.85p pd=15.38u as=2.85p ps=15.38u w=15u l=0.2u pre_layout=0
X2983 VSS xota_gn OUTN VSS sg13_lv_nmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u l=0.5u pre_layout=0
X2986 xota_ln1 xota_nb VSS VSS sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=1u pre_layout=0
X2997 xota_cc1 xota_cc1 VSS rppd l=1.28u w=2u
X3004 VSS xota_gp OUTP VSS sg13_lv_nmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u l=0.5u pre_layout=0
X3077 VSS xota_gn OUTN VSS sg13_lv_nmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u l=0.5u pre_layout=0
X3122 VSS xota_nb xota_ln1 VSS sg13_lv_nmos ad=0.76p pd=4.38u as=1.36p ps=8.68u w=4u l=1u pre_layout=0
X3132 xota_ln2 XN xota_cs xota_cs sg13_lv_pmos ad=2.85p pd=15.38u as=2.85p ps=15.38u w=15u l=0.5u pre_layout=0
X3146 xb1p_b zp cap_cmim l=1.6u w=1.6u
X3184 MN rst MP VSS sg13_lv_nmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=0.13u pre_layout=0
X3235 xota_an IB VDD VDD sg13_lv_pmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.5u pre_layout=0
X3246 net_58_6_n70_785 net_72_7_n71_865 VSS rppd l=0.65u w=8u
X3251 net_251_92_n5_635 net_249_92_n15_895 VSS rppd l=9.83u w=1u
X3256 VSS xota_gn OUTN VSS sg13_lv_nmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u l=0.5u pre_layout=0
X3294 net_47_5_n53_185 net_26_35_n54_665 VSS rppd l=1.05u w=16u
X3318 VSS xota_gp OUTP VSS sg13_lv_nmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u l=0.5u pre_layout=0
X3366 tn net_390_055_n11_8 VSS rppd l=2.7u w=0.5u
X3374 MN net_203_76_n5_89 VSS rppd l=2.525u w=1u
X3406 xota_no xota_no VSS rppd l=0.15m w=0.5u
X3437 VSS xota_gp OUTP VSS sg13_lv_nmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u l=0.5u pre_layout=0
X3440 OUTN xota_gn VSS VSS sg13_lv_nmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u l=0.5u pre_layout=0
X3452 rst RST_N VSS VSS sg13_lv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.13u pre_layout=0
X3460 VDD xota_ap OUTP VDD sg13_lv_pmos ad=2.85p pd=15.38u as=2.85p ps=15.38u w=15u l=0.2u pre_layout=0
X3480 xg0_b MN cap_cmim l=1.6u w=1.6u
X3484 xq1_sp net_369_315_n5_8 VSS rppd l=11.275u w=0.5u
X3511 VSS xota_gn OUTN VSS sg13_lv_nmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u l=0.5u pre_layout=0
X3521 net_302_55_n83_845 net_327_23_n82_345 VSS rppd l=24.25u w=0.5u
X3547 OUTN xota_gn VSS VSS sg13_lv_nmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u l=0.5u pre_layout=0
X3579 VSS xota_gn OUTN VSS sg13_lv_nmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u l=0.5u pre_layout=0
X3600 xq2_sp xq2_sp VSS rppd l=5.55u w=0.5u
X3607 xota_cc2 OUTP cap_cmim l=12.6u w=12.6u
X3660 t6b T6 VDD VDD sg13_lv_pmos ad=0.204p pd=1.88u as=0.204p ps=1.88u w=0.6u l=0.13u pre_layout=0
X3695 OUTP xota_gp VSS VSS sg13_lv_nmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u l=0.5u pre_layout=0
X3720 OUTP net_249_92_n15_895 VSS rppd l=9.83u w=1u
X3776 OUTP xb1p_a cap_cmim l=1.6u w=1.6u
X3799 xb0n_a t0b t0b VSS sg13_lv_nmos ad=0.1005p pd=1.34u as=0.1005p ps=1.34u w=0.15u l=10u pre_layout=0
X3808 VSS xota_nb xota_ln1 VSS sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=1u pre_layout=0
X3831 net_342_14_n79_18 net_345_14_n80_89 VSS rppd l=1.28u w=2u
X3835 xota_an IB VDD VDD sg13_lv_pmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.5u pre_layout=0
X3866 OUTP xota_gp VSS VSS sg13_lv_nmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u l=0.5u pre_layout=0
X3883 OUTN xota_gn VSS VSS sg13_lv_nmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u l=0.5u pre_layout=0
X3926 xota_cs IB VDD VDD sg13_lv_pmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.5u pre_layout=0
X3938 MP xg0_a cap_cmim l=1.6u w=1.6u
X3950 OUTN xota_gn VSS VSS sg13_lv_nmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u l=0.5u pre_layout=0
X3962 OUTP xota_gp VSS VSS sg13_lv_nmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u l=0.5u pre_layout=0
X3982 pd PD_N VSS VSS sg13_lv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.13u pre_layout=0
X4055 VSS pd xota_no VSS sg13_lv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.13u pre_layout=0
X4058 OUTN xota_gn VSS VSS sg13_lv_nmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u l=0.5u pre_layout=0
X4068 xota_ln1 XP xota_cs xota_cs sg13_lv_pmos ad=5.1p pd=30.68u as=2.85p ps=15.38u w=15u l=0.5u pre_layout=0
X4086 net_220_755_n57_85 net_353_935_n56_35 VSS rppd l=0.13275m w=0.5u
X4091 net_386_925_n13_3 net_390_055_n14_8 VSS rppd l=2.7u w=0.5u
X4128 OUTP xota_gp VSS VSS sg13_lv_nmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u l=0.5u pre_layout=0
X4143 xota_ln2 XN xota_cs xota_cs sg13_lv_pmos ad=2.85p pd=15.38u as=2.85p ps=15.38u w=15u l=0.5u pre_layout=0
X4198 VDD IB xota_ap VDD sg13_lv_pmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.5u pre_layout=0
X4220 xota_no rst xota_gn VSS sg13_lv_nmos ad=0.19p pd=1.38u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0
X4248 net_302_55_n83_845 net_327_23_n85_345 VSS rppd l=24.25u w=0.5u
X4260 xota_cs XN xota_ln2 xota_cs sg13_lv_pmos ad=2.85p pd=15.38u as=2.85p ps=15.38u w=15u l=0.5u pre_layout=0
X4274 VDD IB xota_an VDD sg13_lv_pmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.5u pre_layout=0
X4276 xb0p_b t0b t0b VSS sg13_lv_nmos ad=0.1005p pd=1.34u as=0.1005p ps=1.34u w=0.15u l=10u pre_layout=0
X4289 OUTP OUTP VSS rppd l=2.525u w=1u
X4303 VSS xota_gp OUTP VSS sg13_lv_nmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u l=0.5u pre_layout=0
X4317 OUTN xota_gn VSS VSS sg13_lv_nmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u l=0.5u pre_layout=0
X4320 xq2_sp net_381_11_n5_8 VSS rppd l=5.55u w=0.5u
X4324 xota_ctr net_382_66_n80_21 VSS rppd l=2.4u w=0.5u
X4362 OUTN xota_gn VSS VSS sg13_lv_nmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u l=0.5u pre_layout=0
X4387 VDD xota_an OUTN VDD sg13_lv_pmos ad=2.85p pd=15.38u as=2.85p ps=15.38u w=15u l=0.2u pre_layout=0
X4446 tp tp VSS rppd l=1.05u w=16u
X4489 OUTN xota_gn VSS VSS sg13_lv_nmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u l=0.5u pre_layout=0
X4494 VSS xota_gn OUTN VSS sg13_lv_nmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u l=0.5u pre_layout=0
X4584 VSS xota_gn OUTN VSS sg13_lv_nmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u l=0.5u pre_layout=0
X4600 net_375_13_n13_3 net_381_11_n5_8 VSS rppd l=5.55u w=0.5u
X4658 VSS xota_gp OUTP VSS sg13_lv_nmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u l=0.5u pre_layout=0
X4696 xb1p_b T1 xb1p_a VSS sg13_lv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.13u pre_layout=0
X4707 OUTP xota_gp VSS VSS sg13_lv_nmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u l=0.5u pre_layout=0
X4734 OUTP xota_ap VDD VDD sg13_lv_pmos ad=2.85p pd=15.38u as=2.85p ps=15.38u w=15u l=0.2u pre_layout=0
X4738 OUTP xota_gp VSS VSS sg13_lv_nmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u l=0.5u pre_layout=0
X4744 VSS xota_gp OUTP VSS sg13_lv_nmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u l=0.5u pre_layout=0
X4753 t0b T0 VDD VDD sg13_lv_pmos ad=0.204p pd=1.88u as=0.204p ps=1.88u w=0.6u l=0.13u pre_layout=0
X4766 XP XP VSS rppd l=1.05u w=16u
X4771 tn net_253_92_n15_895 VSS rppd l=9.83u w=1u
X4790 OUTN xota_gn VSS VSS sg13_lv_nmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u l=0.5u pre_layout=0
X4793 net_220_755_n57_85 net_353_935_n59_35 VSS rppd l=0.13275m w=0.5u
X4803 tp net_390_055_n14_8 VSS rppd l=2.7u w=0.5u
X4806 xota_ln2 xota_nb VSS VSS sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=1u pre_layout=0
X4834 VSS xota_gp OUTP VSS sg13_lv_nmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u l=0.5u pre_layout=0
X4879 OUTN xota_gn VSS VSS sg13_lv_nmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u l=0.5u pre_layout=0
X4913 VSS xota_gn OUTN VSS sg13_lv_nmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u l=0.5u pre_layout=0
X4925 xota_cs XP xota_ln1 xota_cs sg13_lv_pmos ad=2.85p pd=15.38u as=2.85p ps=15.38u w=15u l=0.5u pre_layout=0
X4957 VDD IB xota_cs VDD sg13_lv_pmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.5u pre_layout=0
X4959 net_381_16_n77_38 net_382_66_n80_21 VSS rppd l=2.4u w=0.5u
X4983 VSS xota_gn OUTN VSS sg13_lv_nmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u l=0.5u pre_layout=0
X4986 xota_ap IB VDD VDD sg13_lv_pmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.5u pre_layout=0
X5013 xota_ln2 xota_nb VSS VSS sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=1u pre_layout=0
X5033 xq3_sn Q3 xq3_sp VSS sg13_lv_nmos ad=5.6576p pd=33.96u as=5.6576p ps=33.96u w=16.64u l=0.13u pre_layout=0
X5061 xota_cs IB VDD VDD sg13_lv_pmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.5u pre_layout=0
X5075 VSS xota_gn OUTN VSS sg13_lv_nmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u l=0.5u pre_layout=0
X5080 OUTP xota_gp VSS VSS sg13_lv_nmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u l=0.5u pre_layout=0
X5087 zn net_44_5_n71_865 VSS rppd l=0.65u w=8u
X5107 XP rst OUTP VSS sg13_lv_nmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0
X5129 xota_cs IB VDD VDD sg13_lv_pmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.5u pre_layout=0
X5158 VSS xota_gp OUTP VSS sg13_lv_nmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u l=0.5u pre_layout=0
X5162 xb0n_b T0 xb0n_a VSS sg13_lv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.13u pre_layout=0
X5169 xota_cs XN xota_ln2 xota_cs sg13_lv_pmos ad=2.85p pd=15.38u as=2.85p ps=15.38u w=15u l=0.5u pre_layout=0
X5175 VDD xota_ap OUTP VDD sg13_lv_pmos ad=2.85p pd=15.38u as=2.85p ps=15.38u w=15u l=0.2u pre_layout=0
X5233 net_328_665_n13_3 net_351_795_n5_8 VSS rppd l=22.7u w=0.5u
X5281 VSS xota_gp OUTP VSS sg13_lv_nmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u l=0.5u pre_layout=0
X5290 xota_ln1 XP xota_cs xota_cs sg13_lv_pmos ad=2.85p pd=15.38u as=2.85p ps=15.38u w=15u l=0.5u pre_layout=0
X5304 xota_ln1 xota_nb VSS VSS sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=1u pre_layout=0
X5314 OUTP xota_gp VSS VSS sg13_lv_nmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u l=0.5u pre_layout=0
X5319 xq2_sn net_381_11_n8_8 VSS rppd l=5.55u w=0.5u
X5349 VSS xota_gn OUTN VSS sg13_lv_nmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u l=0.5u pre_layout=0
X5361 rst RST_N VDD VDD sg13_lv_pmos ad=0.204p pd=1.88u as=0.204p ps=1.88u w=0.6u l=0.13u pre_layout=0
X5372 OUTN xota_gn VSS VSS sg13_lv_nmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u l=0.5u pre_layout=0
X5389 net_357_61_n13_3 net_369_315_n5_8 VSS rppd l=11.275u w=0.5u
X5395 VDD IB xota_vnc VDD sg13_lv_pmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=0.5u pre_layout=0
X5418 OUTN net_327_23_n85_345 VSS rppd l=24.25u w=0.5u
X5489 INN net_353_935_n59_35 VSS rppd l=0.13275m w=0.5u
X5491 VSS xota_gn OUTN VSS sg13_lv_nmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u l=0.5u pre_layout=0
X5545 net_217_76_n2_935 net_219_76_n5_89 VSS rppd l=2.525u w=1u
X5557 OUTP xota_gp VSS VSS sg13_lv_nmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u l=0.5u pre_layout=0
X5589 net_381_16_n77_38 net_379_66_n80_21 VSS rppd l=2.4u w=0.5u
X5601 xota_gn xota_gn VSS rppd l=0.15m w=0.5u
X5616 OUTP xota_gp VSS VSS sg13_lv_nmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u l=0.5u pre_layout=0
X5657 OUTN OUTN VSS rppd l=9.83u w=1u
X5692 OUTP xota_gp VSS VSS sg13_lv_nmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u l=0.5u pre_layout=0
X5701 OUTN xota_gn VSS VSS sg13_lv_nmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u l=0.5u pre_layout=0
X5738 net_30_4_n70_785 net_16_3_n71_865 VSS rppd l=0.65u w=8u
X5745 VSS xota_gp OUTP VSS sg13_lv_nmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u l=0.5u pre_layout=0
X5760 xota_ctr IB VDD VDD sg13_lv_pmos ad=1.36p pd=8.68u as=0.76p ps=4.38u w=4u l=0.5u pre_layout=0
X5777 OUTN xota_gn VSS VSS sg13_lv_nmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u l=0.5u pre_layout=0
X5813 net_197_76_n2_935 net_195_76_n5_89 VSS rppd l=2.525u w=1u
X5828 VSS xota_gn OUTN VSS sg13_lv_nmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u l=0.5u pre_layout=0
X5850 VSS xota_gp OUTP VSS sg13_lv_nmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u l=0.5u pre_layout=0
X5856 VDD IB IB VDD sg13_lv_pmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=0.5u pre_layout=0
X5859 VDD IB xota_no VDD sg13_lv_pmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=0.5u pre_layout=0
X5878 OUTN xota_gn VSS VSS sg13_lv_nmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u l=0.5u pre_layout=0
X5890 xota_ln1 XP xota_cs xota_cs sg13_lv_pmos ad=2.85p pd=15.38u as=2.85p ps=15.38u w=15u l=0.5u pre_layout=0
X5927 VSS xota_gn OUTN VSS sg13_lv_nmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u l=0.5u pre_layout=0
X5930 VSS VSS VSS rppd l=11.475u w=0.5u
X5935 xq0_sn net_351_795_n8_8 VSS rppd l=22.7u w=0.5u
X5954 xota_ln2 xota_ds VSS VSS sg13_lv_nmos ad=0.722p pd=4.18u as=0.722p ps=4.18u w=3.8u l=0.5u pre_layout=0
X5963 OUTP xota_gp VSS VSS sg13_lv_nmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u l=0.5u pre_layout=0
X5982 xota_ln2 XN xota_cs xota_cs sg13_lv_pmos ad=2.85p pd=15.38u as=2.85p ps=15.38u w=15u l=0.5u pre_layout=0
X5995 tp tp VSS rppd l=2.7u w=0.5u
X6000 MP net_207_76_n5_89 VSS rppd l=2.525u w=1u
X6033 VDD IB xota_ap VDD sg13_lv_pmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.5u pre_layout=0
X6037 net_375_13_n10_3 net_381_11_n8_8 VSS rppd l=5.55u w=0.5u
X6047 xg0_b t0b t0b VSS sg13_lv_nmos ad=0.1005p pd=1.34u as=0.1005p ps=1.34u w=0.15u l=10u pre_layout=0
X6051 VSS xota_gn OUTN VSS sg13_lv_nmos ad=0.475p pd=2.88u as=0.85p ps=5.68u w=2.5u l=0.5u pre_layout=0
X6083 OUTP xota_gp VSS VSS sg13_lv_nmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u l=0.5u pre_layout=0
X6118 xq1_sn net_369_315_n8_8 VSS rppd l=11.275u w=0.5u
X6124 VDD IB xota_cs VDD sg13_lv_pmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.5u pre_layout=0
X6138 VSS xota_nb xota_ln1 VSS sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=1u pre_layout=0
X6150 net_302_55_n86_845 net_327_23_n88_345 VSS rppd l=24.25u w=0.5u
X6164 OUTN xota_gn VSS VSS sg13_lv_nmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u l=0.5u pre_layout=0
X6196 VSS xota_gp OUTP VSS sg13_lv_nmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u l=0.5u pre_layout=0
X6203 VDD IB xota_cs VDD sg13_lv_pmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.5u pre_layout=0
X6281 xota_an net_333_14_n80_89 VSS rppd l=1.28u w=2u
X6298 VDD IB xota_nb VDD sg13_lv_pmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=0.5u pre_layout=0
X6337 MP xg0_a cap_cmim l=1.6u w=1.6u
X6338 OUTN xota_gn VSS VSS sg13_lv_nmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u l=0.5u pre_layout=0
X6345 VSS xota_gn OUTN VSS sg13_lv_nmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u l=0.5u pre_layout=0
X6351 xota_gn net_296_735_n79_345 VSS rppd l=0.15m w=0.5u
X6354 xota_cs XP xota_ln1 xota_cs sg13_lv_pmos ad=2.85p pd=15.38u as=2.85p ps=15.38u w=15u l=0.5u pre_layout=0
X6556 VSS xota_gn OUTN VSS sg13_lv_nmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u l=0.5u pre_layout=0
X6560 OUTP xota_gp VSS VSS sg13_lv_nmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u l=0.5u pre_layout=0
X6579 xota_ln2 xota_nb VSS VSS sg13_lv_nmos ad=1.36p pd=8.68u as=0.76p ps=4.38u w=4u l=1u pre_layout=0
X6582 XP net_153_25_n54_665 VSS rppd l=1.05u w=16u
X6615 OUTN xota_an VDD VDD sg13_lv_pmos ad=2.85p pd=15.38u as=2.85p ps=15.38u w=15u l=0.2u pre_layout=0
X6649 VSS net_375_25_n79_345 VSS rppd l=11.475u w=0.5u
X6653 net_328_665_n10_3 net_351_795_n8_8 VSS rppd l=22.7u w=0.5u
X6680 net_220_755_n60_85 net_353_935_n62_35 VSS rppd l=0.13275m w=0.5u
X6683 tn net_68_65_n54_665 VSS rppd l=1.05u w=16u
X6731 OUTN xota_gn VSS VSS sg13_lv_nmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u l=0.5u pre_layout=0
X6732 VSS pd xota_dr VSS sg13_lv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.13u pre_layout=0
X6750 VSS xota_gp OUTP VSS sg13_lv_nmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u l=0.5u pre_layout=0
X6751 t1b T1 VSS VSS sg13_lv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.13u pre_layout=0
X6768 xb0p_b zp cap_cmim l=1.6u w=1.6u
X6802 OUTN xota_gn VSS VSS sg13_lv_nmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u l=0.5u pre_layout=0
X6807 t3b T3 VSS VSS sg13_lv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.13u pre_layout=0
X6825 net_357_61_n10_3 net_369_315_n8_8 VSS rppd l=11.275u w=0.5u
X6844 net_89_8_n53_185 net_110_95_n54_665 VSS rppd l=1.05u w=16u
X6851 OUTP net_327_23_n88_345 VSS rppd l=24.25u w=0.5u
X6897 xota_cc1 OUTN cap_cmim l=12.6u w=12.6u
X6899 OUTN xota_gn VSS VSS sg13_lv_nmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u l=0.5u pre_layout=0
X6929 VSS xota_gn OUTN VSS sg13_lv_nmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u l=0.5u pre_layout=0
X6938 OUTP xota_gp VSS VSS sg13_lv_nmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u l=0.5u pre_layout=0
X6954 VDD xota_an OUTN VDD sg13_lv_pmos ad=2.85p pd=15.38u as=2.85p ps=15.38u w=15u l=0.2u pre_layout=0
X6960 xota_cs VCM xota_ln1 xota_cs sg13_lv_pmos ad=1.14p pd=6.38u as=2.04p ps=12.68u w=6u l=0.5u pre_layout=0
X6970 OUTP xota_gp VSS VSS sg13_lv_nmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u l=0.5u pre_layout=0
X6998 VSS xota_ds xota_ln2 VSS sg13_lv_nmos ad=0.722p pd=4.18u as=0.722p ps=4.18u w=3.8u l=0.5u pre_layout=0
X7004 VSS xota_gp OUTP VSS sg13_lv_nmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u l=0.5u pre_layout=0
X7023 t3b T3 VDD VDD sg13_lv_pmos ad=0.204p pd=1.88u as=0.204p ps=1.88u w=0.6u l=0.13u pre_layout=0
X7033 VSS xota_gn OUTN VSS sg13_lv_nmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u l=0.5u pre_layout=0
X7035 net_146_305_n86_845 net_296_735_n79_345 VSS rppd l=0.15m w=0.5u
X7066 VDD xota_an OUTN VDD sg13_lv_pmos ad=2.85p pd=15.38u as=5.1p ps=30.68u w=15u l=0.2u pre_layout=0
X7083 OUTP xota_gp VSS VSS sg13_lv_nmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u l=0.5u pre_layout=0
X7084 net_213_76_n2_935 net_223_76_n5_89 VSS rppd l=2.525u w=1u
X7100 xota_ap xota_vnc xota_ln2 VSS sg13_lv_nmos ad=4.182p pd=25.28u as=4.182p ps=25.28u w=12.3u l=0.3u pre_layout=0
X7110 VSS xota_gp OUTP VSS sg13_lv_nmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u l=0.5u pre_layout=0
X7129 xota_ln1 XP xota_cs xota_cs sg13_lv_pmos ad=2.85p pd=15.38u as=2.85p ps=15.38u w=15u l=0.5u pre_layout=0
X7140 OUTP xota_gp VSS VSS sg13_lv_nmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u l=0.5u pre_layout=0
X7184 net_247_92_n5_635 net_245_92_n15_895 VSS rppd l=9.83u w=1u
X7207 net_375_13_n10_3 net_381_11_n11_8 VSS rppd l=5.55u w=0.5u
X7222 OUTN xota_gn VSS VSS sg13_lv_nmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u l=0.5u pre_layout=0
X7237 xq2_sn Q2 xq2_sp VSS sg13_lv_nmos ad=2.8288p pd=17.32u as=2.8288p ps=17.32u w=8.32u l=0.13u pre_layout=0
X7258 t0b T0 VSS VSS sg13_lv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.13u pre_layout=0
X7312 t2b T2 VSS VSS sg13_lv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.13u pre_layout=0
X7321 OUTP xota_cms cap_cmim l=5.8u w=5.8u
X7335 OUTN xota_gn VSS VSS sg13_lv_nmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u l=0.5u pre_layout=0
X7357 net_363_345_n80_845 net_375_25_n79_345 VSS rppd l=11.475u w=0.5u
X7362 t4b T4 VSS VSS sg13_lv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.13u pre_layout=0
X7371 tp net_257_92_n15_895 VSS rppd l=9.83u w=1u
X7395 INP net_353_935_n62_35 VSS rppd l=0.13275m w=0.5u
X7470 OUTP xota_gp VSS VSS sg13_lv_nmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u l=0.5u pre_layout=0
X7508 VSS xota_gn OUTN VSS sg13_lv_nmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u l=0.5u pre_layout=0
X7511 net_213_76_n2_935 net_211_76_n5_89 VSS rppd l=2.525u w=1u
X7516 MP xg0_a cap_cmim l=1.6u w=1.6u
X7524 OUTP xota_ap VDD VDD sg13_lv_pmos ad=2.85p pd=15.38u as=2.85p ps=15.38u w=15u l=0.2u pre_layout=0
X7550 xota_an xota_an VSS rppd l=1.28u w=2u
X7563 OUTP OUTP VSS rppd l=24.25u w=0.5u
X7588 VSS xota_gp OUTP VSS sg13_lv_nmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u l=0.5u pre_layout=0
X7591 xota_ln1 xota_vnc xota_an VSS sg13_lv_nmos ad=4.182p pd=25.28u as=4.182p ps=25.28u w=12.3u l=0.3u pre_layout=0
X7680 VSS xota_gp OUTP VSS sg13_lv_nmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u l=0.5u pre_layout=0
X7699 VSS xota_nb xota_ln2 VSS sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=1u pre_layout=0
X7716 VDD IB xota_an VDD sg13_lv_pmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.5u pre_layout=0
X7730 xota_dr xota_dr VSS VSS sg13_lv_nmos ad=1.292p pd=8.28u as=0.722p ps=4.18u w=3.8u l=0.5u pre_layout=0
X7733 VDD PD_N xota_ap VDD sg13_lv_pmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.13u pre_layout=0
X7737 VSS pd xota_ds VSS sg13_lv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.13u pre_layout=0
X7751 VSS xota_gp OUTP VSS sg13_lv_nmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u l=0.5u pre_layout=0
X7754 XN net_72_7_n71_865 VSS rppd l=0.65u w=8u
X7755 xota_ctr xota_ctr VSS rppd l=2.4u w=0.5u
X7763 VSS xota_gn OUTN VSS sg13_lv_nmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u l=0.5u pre_layout=0
X7769 xota_ap net_339_14_n80_89 VSS rppd l=1.28u w=2u
X7807 xb1p_b t1b t1b VSS sg13_lv_nmos ad=0.1005p pd=1.34u as=0.1005p ps=1.34u w=0.15u l=10u pre_layout=0
X7810 VDD IB xota_cs VDD sg13_lv_pmos ad=1.36p pd=8.68u as=0.76p ps=4.38u w=4u l=0.5u pre_layout=0
X7816 VDD PD_N xota_an VDD sg13_lv_pmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.13u pre_layout=0
X7833 VSS xota_gn OUTN VSS sg13_lv_nmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u l=0.5u pre_layout=0
X7836 xota_ap IB VDD VDD sg13_lv_pmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.5u pre_layout=0
X7838 net_328_665_n10_3 net_351_795_n11_8 VSS rppd l=22.7u w=0.5u
X7863 VDD xota_ap OUTP VDD sg13_lv_pmos ad=2.85p pd=15.38u as=2.85p ps=15.38u w=15u l=0.2u pre_layout=0
X7914 tn net_381_11_n11_8 VSS rppd l=5.55u w=0.5u
X7922 xota_cts xota_cms xota_ds xota_cts sg13_lv_pmos ad=1.71p pd=9.38u as=3.06p ps=18.68u w=9u l=0.3u pre_layout=0
X7925 net_201_76_n2_935 net_203_76_n5_89 VSS rppd l=2.525u w=1u
X7928 VSS xota_gn OUTN VSS sg13_lv_nmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u l=0.5u pre_layout=0
X7942 VDD IB xota_cts VDD sg13_lv_pmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.5u pre_layout=0
X7993 xota_ln2 VCM xota_cs xota_cs sg13_lv_pmos ad=2.04p pd=12.68u as=1.14p ps=6.38u w=6u l=0.5u pre_layout=0
X7994 net_357_61_n10_3 net_369_315_n11_8 VSS rppd l=11.275u w=0.5u
X8009 VSS xota_gp OUTP VSS sg13_lv_nmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u l=0.5u pre_layout=0
X8083 xota_cs XN xota_ln2 xota_cs sg13_lv_pmos ad=2.85p pd=15.38u as=2.85p ps=15.38u w=15u l=0.5u pre_layout=0
X8101 INP INP VSS rppd l=0.13275m w=0.5u
X8123 VSS xota_gp OUTP VSS sg13_lv_nmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u l=0.5u pre_layout=0
X8128 VSS xota_nb xota_ln1 VSS sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=1u pre_layout=0
X8146 xb1p_b zp cap_cmim l=1.6u w=1.6u
X8149 VSS xota_ds xota_ln1 VSS sg13_lv_nmos ad=0.722p pd=4.18u as=1.292p ps=8.28u w=3.8u l=0.5u pre_layout=0
X8150 OUTN xota_gn VSS VSS sg13_lv_nmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u l=0.5u pre_layout=0
X8187 OUTN xb0n_a cap_cmim l=1.6u w=1.6u
X8200 VSS xota_gn OUTN VSS sg13_lv_nmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u l=0.5u pre_layout=0
X8227 xota_gp net_296_735_n82_345 VSS rppd l=0.15m w=0.5u
X8266 VSS xota_gn OUTN VSS sg13_lv_nmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u l=0.5u pre_layout=0
X8271 net_58_6_n70_785 net_44_5_n71_865 VSS rppd l=0.65u w=8u
X8305 OUTP xb1p_a cap_cmim l=1.6u w=1.6u
X8381 VSS xota_gn OUTN VSS sg13_lv_nmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u l=0.5u pre_layout=0
X8387 OUTP xota_gp VSS VSS sg13_lv_nmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u l=0.5u pre_layout=0
X8388 XN rst OUTN VSS sg13_lv_nmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0
X8423 net_30_4_n70_785 net_100_9_n71_865 VSS rppd l=0.65u w=8u
X8461 zp zp VSS rppd l=0.65u w=8u
X8476 OUTP xota_ap VDD VDD sg13_lv_pmos ad=2.85p pd=15.38u as=2.85p ps=15.38u w=15u l=0.2u pre_layout=0
X8485 OUTP xota_gp VSS VSS sg13_lv_nmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u l=0.5u pre_layout=0
X8486 OUTN xota_cms cap_cmim l=5.8u w=5.8u
X8538 VSS xota_nb xota_nb VSS sg13_lv_nmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=1u pre_layout=0
X8550 net_363_345_n80_845 net_375_25_n82_345 VSS rppd l=11.475u w=0.5u
X8555 tn net_351_795_n11_8 VSS rppd l=22.7u w=0.5u
X8562 OUTP xota_gp VSS VSS sg13_lv_nmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u l=0.5u pre_layout=0
X8613 XN XN VSS rppd l=2.525u w=1u
X8633 VSS xota_gp OUTP VSS sg13_lv_nmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u l=0.5u pre_layout=0
X8638 OUTN xota_gn VSS VSS sg13_lv_nmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u l=0.5u pre_layout=0
X8642 net_375_13_n13_3 net_381_11_n14_8 VSS rppd l=5.55u w=0.5u
X8677 xq0_sp xq0_sp VSS rppd l=22.7u w=0.5u
X8682 t7b T7 VDD VDD sg13_lv_pmos ad=0.204p pd=1.88u as=0.204p ps=1.88u w=0.6u l=0.13u pre_layout=0
X8716 tn net_369_315_n11_8 VSS rppd l=11.275u w=0.5u
X8733 OUTN xota_gn VSS VSS sg13_lv_nmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u l=0.5u pre_layout=0
X8780 xota_ap IB VDD VDD sg13_lv_pmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.5u pre_layout=0
X8808 OUTN xota_gn VSS VSS sg13_lv_nmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u l=0.5u pre_layout=0
X8814 t4b T4 VDD VDD sg13_lv_pmos ad=0.204p pd=1.88u as=0.204p ps=1.88u w=0.6u l=0.13u pre_layout=0
X8835 xota_ln2 XN xota_cs xota_cs sg13_lv_pmos ad=2.85p pd=15.38u as=2.85p ps=15.38u w=15u l=0.5u pre_layout=0
X8875 xq3_sp xq3_sp VSS rppd l=2.7u w=0.5u
X8887 OUTP xota_gp VSS VSS sg13_lv_nmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u l=0.5u pre_layout=0
X8895 VDD IB xota_ap VDD sg13_lv_pmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.5u pre_layout=0
X8916 xota_gp rst xota_no VSS sg13_lv_nmos ad=0.34p pd=2.68u as=0.19p ps=1.38u w=1u l=0.13u pre_layout=0
X8931 OUTP xota_ap VDD VDD sg13_lv_pmos ad=2.85p pd=15.38u as=2.85p ps=15.38u w=15u l=0.2u pre_layout=0
X8944 net_146_305_n83_845 net_296_735_n82_345 VSS rppd l=0.15m w=0.5u
X8961 VDD IB xota_an VDD sg13_lv_pmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.5u pre_layout=0
X8978 VDD IB xota_cs VDD sg13_lv_pmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.5u pre_layout=0
X8992 xb0p_a t0b t0b VSS sg13_lv_nmos ad=0.1005p pd=1.34u as=0.1005p ps=1.34u w=0.15u l=10u pre_layout=0
X8995 OUTP xota_gp VSS VSS sg13_lv_nmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u l=0.5u pre_layout=0
X8998 VSS xota_gp OUTP VSS sg13_lv_nmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u l=0.5u pre_layout=0
X9050 net_217_76_n2_935 net_215_76_n5_89 VSS rppd l=2.525u w=1u
X9077 net_336_14_n79_18 net_333_14_n80_89 VSS rppd l=1.28u w=2u
X9106 OUTP xota_gp VSS VSS sg13_lv_nmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u l=0.5u pre_layout=0
X9174 OUTN xota_gn VSS VSS sg13_lv_nmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u l=0.5u pre_layout=0
X9190 tp net_26_35_n54_665 VSS rppd l=1.05u w=16u
X9195 xq0_sn Q0 xq0_sp VSS sg13_lv_nmos ad=0.7072p pd=4.84u as=0.7072p ps=4.84u w=2.08u l=0.13u pre_layout=0
X9204 VSS xota_gp OUTP VSS sg13_lv_nmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u l=0.5u pre_layout=0
X9254 xota_rs net_375_25_n82_345 VSS rppd l=11.475u w=0.5u
X9260 net_328_665_n13_3 net_351_795_n14_8 VSS rppd l=22.7u w=0.5u
X9282 OUTP net_195_76_n5_89 VSS rppd l=2.525u w=1u
X9331 net_251_92_n5_635 net_253_92_n15_895 VSS rppd l=9.83u w=1u
X9352 VSS xota_gn OUTN VSS sg13_lv_nmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u l=0.5u pre_layout=0
X9357 tp net_381_11_n14_8 VSS rppd l=5.55u w=0.5u
X9368 xb0n_b t0b t0b VSS sg13_lv_nmos ad=0.1005p pd=1.34u as=0.1005p ps=1.34u w=0.15u l=10u pre_layout=0
X9392 xq0_sp net_351_795_n5_8 VSS rppd l=22.7u w=0.5u
X9406 OUTN xota_an VDD VDD sg13_lv_pmos ad=2.85p pd=15.38u as=2.85p ps=15.38u w=15u l=0.2u pre_layout=0
X9434 net_357_61_n13_3 net_369_315_n14_8 VSS rppd l=11.275u w=0.5u
X9456 VSS xota_no xota_no VSS sg13_lv_nmos ad=0.85p pd=5.68u as=0.85p ps=5.68u w=2.5u l=0.5u pre_layout=0
X9469 net_197_76_n2_935 net_207_76_n5_89 VSS rppd l=2.525u w=1u
X9496 xota_an xota_gn cap_cmim l=31.6u w=31.6u
X9527 VSS xota_gp OUTP VSS sg13_lv_nmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u l=0.5u pre_layout=0
Cw240 MN MP 1.79706e-12
Cw241 MN OUTN 9.6149e-16
Cw242 MN OUTP 3.5653e-16
Cw259 MN VSS 1.66186e-12
Cw293 MN xb0p_a 1.1625e-16
Cw294 MN xb0p_b 1.1632e-16
Cw327 MN xg0_a 1.00041e-14
Cw328 MN xg0_b 4.6996e-14
Cw347 MP OUTN 7.7262e-16
Cw348 MP OUTP 3.5695e-16
Cw365 MP VSS 1.1584e-12
Cw403 MP xb0p_a 1.4228e-16
Cw404 MP xb0p_b 2.32888e-15
Cw437 MP xg0_a 5.33323e-14
Cw438 MP xg0_b 6.6471e-15
Cw457 OUTN OUTP 3.9517e-13
Cw475 OUTN VSS 9.0294e-13
Cw517 OUTN xb0p_a 1.12792e-15
Cw518 OUTN xb0p_b 6.6506e-16
Cw551 OUTN xg0_a 1.2265e-16
Cw552 OUTN xg0_b 1.2265e-16
Cw569 OUTN xota_an 3.76641e-15
Cw570 OUTN xota_ap 3.21571e-15
Cw605 OUTP VSS 9.4918e-13
Cw649 OUTP xb0p_a 1.85743e-14
Cw650 OUTP xb0p_b 2.37314e-15
Cw683 OUTP xg0_a 1.2484e-16
Cw684 OUTP xg0_b 1.2484e-16
Cw701 OUTP xota_an 1.78503e-15
Cw702 OUTP xota_ap 3.21042e-15
Cw2317 VSS xb0p_a 1.27791e-14
Cw2318 VSS xb0p_b 1.25364e-14
Cw2351 VSS xg0_a 4.99611e-14
Cw2352 VSS xg0_b 8.42014e-14
Cw2369 VSS xota_an 2.10395e-14
Cw2370 VSS xota_ap 1.92875e-14
Cw4230 xb0p_a xb0p_b 3.28185e-15
Cw4861 xg0_a xg0_b 6.927e-14
Cw5014 xota_an xota_ap 4.00641e-14
Rfloat0 net_100_9_n71_435 0 1e15
Rfloat1 net_110_95_n54_235 0 1e15
.ends res1
