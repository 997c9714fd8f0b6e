* stand-in for the coarse bank, with a known step

* bit b adds 2^b steps of cs_step differential, as 2^(b+1) cs_step from each tank
* node to VSS through a conductance that its code input sets at 0.9 V; bit 5
* carries cs_carry steps more. cs_rp sits across the tank
.subckt hawtc_dco_coarse TP TN VDD VSS C5 C4 C3 C2 C1 C0
CP TP VSS 300f
CN TN VSS 300f
RP TP TN {cs_rp}
BP5 TP P5 I = v(TP, P5)*(v(C5) > 0.9 ? 1k : 1f)
BN5 TN N5 I = v(TN, N5)*(v(C5) > 0.9 ? 1k : 1f)
CP5 P5 VSS {2*(32+cs_carry)*cs_step}
CN5 N5 VSS {2*(32+cs_carry)*cs_step}
BP4 TP P4 I = v(TP, P4)*(v(C4) > 0.9 ? 1k : 1f)
BN4 TN N4 I = v(TN, N4)*(v(C4) > 0.9 ? 1k : 1f)
CP4 P4 VSS {2*16*cs_step}
CN4 N4 VSS {2*16*cs_step}
BP3 TP P3 I = v(TP, P3)*(v(C3) > 0.9 ? 1k : 1f)
BN3 TN N3 I = v(TN, N3)*(v(C3) > 0.9 ? 1k : 1f)
CP3 P3 VSS {2*8*cs_step}
CN3 N3 VSS {2*8*cs_step}
BP2 TP P2 I = v(TP, P2)*(v(C2) > 0.9 ? 1k : 1f)
BN2 TN N2 I = v(TN, N2)*(v(C2) > 0.9 ? 1k : 1f)
CP2 P2 VSS {2*4*cs_step}
CN2 N2 VSS {2*4*cs_step}
BP1 TP P1 I = v(TP, P1)*(v(C1) > 0.9 ? 1k : 1f)
BN1 TN N1 I = v(TN, N1)*(v(C1) > 0.9 ? 1k : 1f)
CP1 P1 VSS {2*2*cs_step}
CN1 N1 VSS {2*2*cs_step}
BP0 TP P0 I = v(TP, P0)*(v(C0) > 0.9 ? 1k : 1f)
BN0 TN N0 I = v(TN, N0)*(v(C0) > 0.9 ? 1k : 1f)
CP0 P0 VSS {2*1*cs_step}
CN0 N0 VSS {2*1*cs_step}
.ends hawtc_dco_coarse
