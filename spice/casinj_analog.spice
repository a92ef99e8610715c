.subckt casinj_analog VDD VSS EN REF CLKOUT
+ C[4] C[3] C[2] C[1] C[0] F[7] F[6] F[5] F[4] F[3] F[2] F[1] F[0] D[3] D[2] D[1] D[0]
+ DTC[8] DTC[7] DTC[6] DTC[5] DTC[4] DTC[3] DTC[2] DTC[1] DTC[0]
+ TRIM0[5] TRIM0[4] TRIM0[3] TRIM0[2] TRIM0[1] TRIM0[0] TRIM1[5] TRIM1[4] TRIM1[3] TRIM1[2] TRIM1[1] TRIM1[0] TRIM2[5] TRIM2[4] TRIM2[3] TRIM2[2] TRIM2[1] TRIM2[0]
+ DITH0[2] DITH0[1] DITH0[0] DITH1[2] DITH1[1] DITH1[0] DITH2[2] DITH2[1] DITH2[0]
+ PCW[5] PCW[4] PCW[3] PCW[2] PCW[1] PCW[0] STG[1] STG[0] INJ_EN CNT_RSTN
+ Q[2] Q[1] Q[0] CNT[5] CNT[4] CNT[3] CNT[2] CNT[1] CNT[0] SNAP[5] SNAP[4] SNAP[3] SNAP[2] SNAP[1] SNAP[0]
+ RDY_O RDY_R

* everything but the counter, whose windows a characterisation bench drives itself
xcore VDD VSS EN REF CLKOUT
+ C[4] C[3] C[2] C[1] C[0] F[7] F[6] F[5] F[4] F[3] F[2] F[1] F[0] D[3] D[2] D[1] D[0]
+ DTC[8] DTC[7] DTC[6] DTC[5] DTC[4] DTC[3] DTC[2] DTC[1] DTC[0]
+ TRIM0[5] TRIM0[4] TRIM0[3] TRIM0[2] TRIM0[1] TRIM0[0] TRIM1[5] TRIM1[4] TRIM1[3] TRIM1[2] TRIM1[1] TRIM1[0] TRIM2[5] TRIM2[4] TRIM2[3] TRIM2[2] TRIM2[1] TRIM2[0]
+ DITH0[2] DITH0[1] DITH0[0] DITH1[2] DITH1[1] DITH1[0] DITH2[2] DITH2[1] DITH2[0]
+ INJ_EN WIN2 WIN1 WIN0 Q[2] Q[1] Q[0] TAPC2 TAPC1 TAPC0 TRIG0 RDY_O RDY_R casinj_core

* counter and windows
xcntwin VDD VSS TAPC2 TAPC1 TAPC0 REF TRIG0 PCW[5] PCW[4] PCW[3] PCW[2] PCW[1] PCW[0] STG[1] STG[0] CNT_RSTN WIN2 WIN1 WIN0
+ CNT[5] CNT[4] CNT[3] CNT[2] CNT[1] CNT[0] SNAP[5] SNAP[4] SNAP[3] SNAP[2] SNAP[1] SNAP[0] cntwin

* wire estimates
cw_win0 WIN0 VSS 10f
cw_win1 WIN1 VSS 10f
cw_win2 WIN2 VSS 10f
cw_pcw5 PCW[5] VSS 10f
cw_pcw4 PCW[4] VSS 10f
cw_pcw3 PCW[3] VSS 10f
cw_pcw2 PCW[2] VSS 10f
cw_pcw1 PCW[1] VSS 10f
cw_pcw0 PCW[0] VSS 10f
cw_stg1 STG[1] VSS 10f
cw_stg0 STG[0] VSS 10f
cw_cnt_rstn CNT_RSTN VSS 10f
.ends casinj_analog

.subckt casinj_core VDD VSS EN REF CLKOUT
+ C[4] C[3] C[2] C[1] C[0] F[7] F[6] F[5] F[4] F[3] F[2] F[1] F[0] D[3] D[2] D[1] D[0]
+ DTC[8] DTC[7] DTC[6] DTC[5] DTC[4] DTC[3] DTC[2] DTC[1] DTC[0]
+ TRIM0[5] TRIM0[4] TRIM0[3] TRIM0[2] TRIM0[1] TRIM0[0] TRIM1[5] TRIM1[4] TRIM1[3] TRIM1[2] TRIM1[1] TRIM1[0] TRIM2[5] TRIM2[4] TRIM2[3] TRIM2[2] TRIM2[1] TRIM2[0]
+ DITH0[2] DITH0[1] DITH0[0] DITH1[2] DITH1[1] DITH1[0] DITH2[2] DITH2[1] DITH2[0]
+ INJ_EN WIN2 WIN1 WIN0 Q[2] Q[1] Q[0] TAPC2 TAPC1 TAPC0 TRIG0 RDY_O RDY_R

* supplies
xbias VDD VSS EN VBN VBP VREF bias
xldo_osc VDD VSS EN VREF VBN VREG_O RDY_O ldo
xldo_ref VDD VSS EN VREF VBN VREG_R RDY_R ldo

* ring
xring VREG_O VSS VDD N0 N1 N2 TAPC0 TAPC1 TAPC2 TAPD0 TAPD1 TAPD2
+ C[4] C[3] C[2] C[1] C[0] F[7] F[6] F[5] F[4] F[3] F[2] F[1] F[0] D[3] D[2] D[1] D[0] ring

* reference path
xdtc VREG_R VSS REF REFD DTC[8] DTC[7] DTC[6] DTC[5] DTC[4] DTC[3] DTC[2] DTC[1] DTC[0] dtc
xinj0 VREG_R VSS REFD N0 WIN0 INJ_EN TRIM0[5] TRIM0[4] TRIM0[3] TRIM0[2] TRIM0[1] TRIM0[0] DITH0[2] DITH0[1] DITH0[0] Q[0] QB0 TRIG0 injpath
xinj1 VREG_R VSS REFD N1 WIN1 INJ_EN TRIM1[5] TRIM1[4] TRIM1[3] TRIM1[2] TRIM1[1] TRIM1[0] DITH1[2] DITH1[1] DITH1[0] Q[1] QB1 TRIG1 injpath
xinj2 VREG_R VSS REFD N2 WIN2 INJ_EN TRIM2[5] TRIM2[4] TRIM2[3] TRIM2[2] TRIM2[1] TRIM2[0] DITH2[2] DITH2[1] DITH2[0] Q[2] QB2 TRIG2 injpath

* output clock
xclkdrv VDD VSS TAPD0 CLKOUT clkdrv

* wire estimates
cw_ref REF VSS 20f
* the enable runs to the bias and both regulators, each ready back to the logic's edge
cw_en EN VSS 30f
cw_rdy_o RDY_O VSS 20f
cw_rdy_r RDY_R VSS 20f
cw_refd REFD VSS 25f
* the count is captured against line 0's output, whose lead on the ring edge stays well
* inside half a period; lines 1 and 2 carry the same wire and input as a dummy
cw_trig0 TRIG0 VSS 10f
cw_trig1 TRIG1 VSS 12f
cw_trig2 TRIG2 VSS 12f
cw_tapc0 TAPC0 VSS 10f
cw_tapc1 TAPC1 VSS 10f
cw_tapc2 TAPC2 VSS 10f
cw_tapd0 TAPD0 VSS 10f
cw_tapd1 TAPD1 VSS 10f
cw_tapd2 TAPD2 VSS 10f

* code wires; the ring's codes run past all three stages
cw_c4 C[4] VSS 20f
cw_c3 C[3] VSS 20f
cw_c2 C[2] VSS 20f
cw_c1 C[1] VSS 20f
cw_c0 C[0] VSS 20f
cw_f7 F[7] VSS 20f
cw_f6 F[6] VSS 20f
cw_f5 F[5] VSS 20f
cw_f4 F[4] VSS 20f
cw_f3 F[3] VSS 20f
cw_f2 F[2] VSS 20f
cw_f1 F[1] VSS 20f
cw_f0 F[0] VSS 20f
cw_d3 D[3] VSS 20f
cw_d2 D[2] VSS 20f
cw_d1 D[1] VSS 20f
cw_d0 D[0] VSS 20f
cw_dtc8 DTC[8] VSS 10f
cw_dtc7 DTC[7] VSS 10f
cw_dtc6 DTC[6] VSS 10f
cw_dtc5 DTC[5] VSS 10f
cw_dtc4 DTC[4] VSS 10f
cw_dtc3 DTC[3] VSS 10f
cw_dtc2 DTC[2] VSS 10f
cw_dtc1 DTC[1] VSS 10f
cw_dtc0 DTC[0] VSS 10f
cw_trim05 TRIM0[5] VSS 10f
cw_trim04 TRIM0[4] VSS 10f
cw_trim03 TRIM0[3] VSS 10f
cw_trim02 TRIM0[2] VSS 10f
cw_trim01 TRIM0[1] VSS 10f
cw_trim00 TRIM0[0] VSS 10f
cw_dith02 DITH0[2] VSS 10f
cw_dith01 DITH0[1] VSS 10f
cw_dith00 DITH0[0] VSS 10f
cw_trim15 TRIM1[5] VSS 10f
cw_trim14 TRIM1[4] VSS 10f
cw_trim13 TRIM1[3] VSS 10f
cw_trim12 TRIM1[2] VSS 10f
cw_trim11 TRIM1[1] VSS 10f
cw_trim10 TRIM1[0] VSS 10f
cw_dith12 DITH1[2] VSS 10f
cw_dith11 DITH1[1] VSS 10f
cw_dith10 DITH1[0] VSS 10f
cw_trim25 TRIM2[5] VSS 10f
cw_trim24 TRIM2[4] VSS 10f
cw_trim23 TRIM2[3] VSS 10f
cw_trim22 TRIM2[2] VSS 10f
cw_trim21 TRIM2[1] VSS 10f
cw_trim20 TRIM2[0] VSS 10f
cw_dith22 DITH2[2] VSS 10f
cw_dith21 DITH2[1] VSS 10f
cw_dith20 DITH2[0] VSS 10f
cw_inj_en INJ_EN VSS 30f
.ends casinj_core
