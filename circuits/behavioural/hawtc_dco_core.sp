* hawtc_dco_core, behavioural view: a cross-coupled pair as a limiting
* transconductor on the tank.
*   each side draws  Ipair/2 * (1 -+ tanh(v(TP,TN) / VK))  from its tank node,
*   Ipair = K * ITAIL,  ITAIL = 100 uA x TAIL code (binary, LSB about 100 uA),
*   K = 1 in class-B (CLASSB = 1), 1.17 in class-C: the narrower current pulses of
*   class-C put more fundamental current into the tank for the same tail current.
* Hard-limited, the differential peak is (2/pi) Ipair Rp_diff = 192 ohm x Ipair:
* 0.90 V (AT = 8) at TAIL = 40 in class-C, the transistor core's class-C code at
* tt, and at TAIL = 47 in class-B.
* Small-signal negative conductance Ipair / (2 VK) = 4.7 x 1/Rp at TAIL = 40:
* starts. The pair's fixed capacitance CFIX sets the tank at 3.2 GHz at CC = 31,
* CF = 32, CP = 16 with the DCO level's and the loop's loads (HAWTC block
* interfaces, Tank budget: 1.649 pF differential in all): 1.2825 pF from that
* budget gave 3.1787 GHz in the DCO tuning deck (dco.tune, tt, 5 ps steps: the
* coil's series loss and the trapezoidal rule's phase error lower the frequency),
* so CFIX is 21.7 fF less.
.subckt hawtc_dco_core TP TN VCT VDD VSS TAIL[5] TAIL[4] TAIL[3] TAIL[2] TAIL[1] TAIL[0]
+ CLASSB IREF_DCO IREF_BP
.param VK=0.15
* code bits as 0..1 weights, threshold at VDD/2
BIT ITAIL VSS V = 100u * (
+  32 * (0.5 + 0.5 * tanh((v(TAIL[5],VSS) - 0.5 * v(VDD,VSS)) / 0.09))
+ +16 * (0.5 + 0.5 * tanh((v(TAIL[4],VSS) - 0.5 * v(VDD,VSS)) / 0.09))
+ + 8 * (0.5 + 0.5 * tanh((v(TAIL[3],VSS) - 0.5 * v(VDD,VSS)) / 0.09))
+ + 4 * (0.5 + 0.5 * tanh((v(TAIL[2],VSS) - 0.5 * v(VDD,VSS)) / 0.09))
+ + 2 * (0.5 + 0.5 * tanh((v(TAIL[1],VSS) - 0.5 * v(VDD,VSS)) / 0.09))
+ + 1 * (0.5 + 0.5 * tanh((v(TAIL[0],VSS) - 0.5 * v(VDD,VSS)) / 0.09)))
BK KC VSS V = 1.17 - 0.17 * (0.5 + 0.5 * tanh((v(CLASSB,VSS) - 0.5 * v(VDD,VSS)) / 0.09))
* the pair: each drain draws only while its node is above ground
BP TP VSS I = v(KC) * v(ITAIL) / 2 * (1 - tanh(v(TP,TN) / VK)) * 0.5 * (1 + tanh(v(TP,VSS) / 0.1))
BN TN VSS I = v(KC) * v(ITAIL) / 2 * (1 + tanh(v(TP,TN) / VK)) * 0.5 * (1 + tanh(v(TN,VSS) / 0.1))
CFIX TP TN 1.2608p
* gate-bias replica and tail mirror inputs: diode loads of the bias block's mirrors
RDCO IREF_DCO VSS 40k
RBP IREF_BP VSS 40k
* VCT feeds the gate bias in class-B; the behavioural view draws nothing from it
RVCT VCT VSS 1G
* nets of the transistor view that the DCO bench probes for its initial condition:
* class-C bias vbc (0.35 V, below threshold), gate bias vbg (VCT in class-B), the
* gates gp (TP device, coupled to TN) and gn, the tail node at ground and the tail
* DAC's gate line vgt (0.69 V)
BVBC vbc VSS V = 0.35
BVBG vbg VSS V = v(vbc,VSS) + (v(VCT,VSS) - v(vbc,VSS)) * (1.17 - v(KC,VSS)) / 0.17
BGP gp VSS V = v(vbg,VSS) + v(TN,VCT)
BGN gn VSS V = v(vbg,VSS) + v(TP,VCT)
BTAIL tail VSS V = 0
BVGT vgt VSS V = 0.69
.ends hawtc_dco_core
