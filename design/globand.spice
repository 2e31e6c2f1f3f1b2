* GLOBAND top level

* analog core, with the sequencer's outputs as ports
.subckt globand_core VDD VSS INP INN REFP REFN VCM CLK IBIAS DOUT PD_N RST_N CKEN
+ TRIM1_0 TRIM1_1 TRIM1_2 TRIM1_3 TRIM1_4 TRIM1_5 TRIM1_6 TRIM1_7 TRIM1_8
+ TRIM2_0 TRIM2_1 TRIM2_2 TRIM2_3 TRIM2_4 TRIM2_5 TRIM2_6 TRIM2_7 TRIM2_8
+ QTRIM1_0 QTRIM1_1 QTRIM1_2 QTRIM1_3 QTRIM2_0 QTRIM2_1 QTRIM2_2 QTRIM2_3

* bias and common mode
xbias VDD VSS IBIAS PD_N VCM ib1 ib2 ib3 bias

* first resonator, IF in at its mid nodes
xres1 VDD VSS INP INN x1p x1n m1p m1n y1p y1n VCM ib1 PD_N RST_N
+ TRIM1_0 TRIM1_1 TRIM1_2 TRIM1_3 TRIM1_4 TRIM1_5 TRIM1_6 TRIM1_7 TRIM1_8
+ QTRIM1_0 QTRIM1_1 QTRIM1_2 QTRIM1_3 res1

* second resonator, fed from the first at its mid nodes
xres2 VDD VSS y1p y1n x2p x2n m2p m2n y2p y2n VCM ib2 PD_N RST_N
+ TRIM2_0 TRIM2_1 TRIM2_2 TRIM2_3 TRIM2_4 TRIM2_5 TRIM2_6 TRIM2_7 TRIM2_8
+ QTRIM2_0 QTRIM2_1 QTRIM2_2 QTRIM2_3 res2

* summing node and direct path
xeldac VDD VSS y2p y2n sump sumn dp dn ib3 PD_N eldac

* quantizer
xcmp VDD VSS sump sumn CLK CKEN PD_N q qb cmp

* RF DAC: the first and X2 paths are crossed, the M2 path is straight
xrfdac VDD VSS REFP REFN CLK CKEN PD_N q qb m1n m1p x2n x2p m2p m2n DOUT dp dn rfdac

* estimated wire loads between blocks
cw_y1p y1p VSS 30f
cw_y1n y1n VSS 30f
cw_y2p y2p VSS 30f
cw_y2n y2n VSS 30f
cw_m1p m1p VSS 20f
cw_m1n m1n VSS 20f
cw_m2p m2p VSS 20f
cw_m2n m2n VSS 20f
cw_x2p x2p VSS 20f
cw_x2n x2n VSS 20f
cw_sump sump VSS 10f
cw_sumn sumn VSS 10f
cw_q q VSS 10f
cw_qb qb VSS 10f
cw_dp dp VSS 15f
cw_dn dn VSS 15f
.ends globand_core

* whole macro, with the sequencer as the kit's cells
.subckt globand VDD VSS INP INN REFP REFN VCM CLK IBIAS EN DOUT READY
+ TRIM1_0 TRIM1_1 TRIM1_2 TRIM1_3 TRIM1_4 TRIM1_5 TRIM1_6 TRIM1_7 TRIM1_8
+ TRIM2_0 TRIM2_1 TRIM2_2 TRIM2_3 TRIM2_4 TRIM2_5 TRIM2_6 TRIM2_7 TRIM2_8
+ QTRIM1_0 QTRIM1_1 QTRIM1_2 QTRIM1_3 QTRIM2_0 QTRIM2_1 QTRIM2_2 QTRIM2_3
xseq CLK EN pd_n rst_n READY cken VDD VSS seq_cells
xcore VDD VSS INP INN REFP REFN VCM CLK IBIAS DOUT pd_n rst_n cken
+ TRIM1_0 TRIM1_1 TRIM1_2 TRIM1_3 TRIM1_4 TRIM1_5 TRIM1_6 TRIM1_7 TRIM1_8
+ TRIM2_0 TRIM2_1 TRIM2_2 TRIM2_3 TRIM2_4 TRIM2_5 TRIM2_6 TRIM2_7 TRIM2_8
+ QTRIM1_0 QTRIM1_1 QTRIM1_2 QTRIM1_3 QTRIM2_0 QTRIM2_1 QTRIM2_2 QTRIM2_3 globand_core
cw_pd_n pd_n VSS 40f
cw_rst_n rst_n VSS 40f
cw_cken cken VSS 40f
.ends globand
