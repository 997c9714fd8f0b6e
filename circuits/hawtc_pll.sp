* hawtc_pll analog blocks, codes from the logic
.subckt hawtc_pll VDD VSS REF CC[5] CC[4] CC[3] CC[2] CC[1] CC[0] CF[63] CF[62] CF[61]
+ CF[60] CF[59] CF[58] CF[57] CF[56] CF[55] CF[54] CF[53] CF[52] CF[51] CF[50] CF[49]
+ CF[48] CF[47] CF[46] CF[45] CF[44] CF[43] CF[42] CF[41] CF[40] CF[39] CF[38] CF[37]
+ CF[36] CF[35] CF[34] CF[33] CF[32] CF[31] CF[30] CF[29] CF[28] CF[27] CF[26] CF[25]
+ CF[24] CF[23] CF[22] CF[21] CF[20] CF[19] CF[18] CF[17] CF[16] CF[15] CF[14] CF[13]
+ CF[12] CF[11] CF[10] CF[9] CF[8] CF[7] CF[6] CF[5] CF[4] CF[3] CF[2] CF[1] CF[0]
+ CP[31] CP[30] CP[29] CP[28] CP[27] CP[26] CP[25] CP[24] CP[23] CP[22] CP[21] CP[20]
+ CP[19] CP[18] CP[17] CP[16] CP[15] CP[14] CP[13] CP[12] CP[11] CP[10] CP[9] CP[8]
+ CP[7] CP[6] CP[5] CP[4] CP[3] CP[2] CP[1] CP[0] TAIL[5] TAIL[4] TAIL[3] TAIL[2]
+ TAIL[1] TAIL[0] CLASSB AT[3] AT[2] AT[1] AT[0] RSTN EN PD AHI FB FBB FBL CK CKB
xdco TP TN VDD VSS CC[5] CC[4] CC[3] CC[2] CC[1] CC[0] CF[63] CF[62] CF[61] CF[60]
+ CF[59] CF[58] CF[57] CF[56] CF[55] CF[54] CF[53] CF[52] CF[51] CF[50] CF[49] CF[48]
+ CF[47] CF[46] CF[45] CF[44] CF[43] CF[42] CF[41] CF[40] CF[39] CF[38] CF[37] CF[36]
+ CF[35] CF[34] CF[33] CF[32] CF[31] CF[30] CF[29] CF[28] CF[27] CF[26] CF[25] CF[24]
+ CF[23] CF[22] CF[21] CF[20] CF[19] CF[18] CF[17] CF[16] CF[15] CF[14] CF[13] CF[12]
+ CF[11] CF[10] CF[9] CF[8] CF[7] CF[6] CF[5] CF[4] CF[3] CF[2] CF[1] CF[0] CP[31]
+ CP[30] CP[29] CP[28] CP[27] CP[26] CP[25] CP[24] CP[23] CP[22] CP[21] CP[20] CP[19]
+ CP[18] CP[17] CP[16] CP[15] CP[14] CP[13] CP[12] CP[11] CP[10] CP[9] CP[8] CP[7] CP[6]
+ CP[5] CP[4] CP[3] CP[2] CP[1] CP[0] TAIL[5] TAIL[4] TAIL[3] TAIL[2] TAIL[1] TAIL[0]
+ CLASSB EN IREF_DCO IREF_BP IREF_REG hawtc_dco
xdiv2 TP TN VDD VSS IREF_DIV D2 D2B hawtc_div2_cml
xdiv16 D2 D2B VDD VSS RSTN FB FBB FBL hawtc_div16
xbbpd REF FB FBB VDD VSS PD hawtc_bbpd
xpd TP TN VDD VSS REF AT[3] AT[2] AT[1] AT[0] IREF_PD AHI hawtc_peakdet
xbuf TP TN VDD VSS IREF_BUF CK CKB hawtc_clkbuf
xbias VDD VSS EN IREF_DCO IREF_BP IREF_PD IREF_DIV IREF_BUF IREF_REG hawtc_bias
.ends hawtc_pll
