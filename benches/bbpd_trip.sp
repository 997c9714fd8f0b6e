* bbpd_trip detector trip with the real dividers
.include @HEADER@
.include @CELLS@
.include @ROOT@/benches/ref_driver.sp

VDD VDD 0 {vdd}
VDDR VDDR 0 {vdd}
VEN EN 0 {vdd}
xbias VDD 0 EN IREF_DCO IREF_BP IREF_PD IREF_DIV IREF_BUF IREF_REG hawtc_bias

* tank at 3.2 GHz
VTP TPS 0 SIN(@VCT@ @AMP@ 3.2e9 0 0 0)
VTN TNS 0 SIN(@VCT@ @AMP@ 3.2e9 0 0 180)
RTP TPS TP 100
RTN TNS TN 100

xdiv2 TP TN VDD 0 IREF_DIV D2 D2B hawtc_div2_cml
xdiv16 D2 D2B VDD 0 RSTN FB FBB FBL hawtc_div16
xbbpd REF FB FBB VDD 0 PD hawtc_bbpd
xpd TP TN VDD 0 REF VDD 0 0 0 IREF_PD AHI hawtc_peakdet
VRSTN RSTN 0 PWL(0 0 @T_RSTN@ 0 @T_RSTN1@ {vdd})

* the search moves REF by its delay while the run is paused in REF's low phase
VREFS REFS 0 PWL(@REF_PWL@) td=0
xref REFS REF VDDR 0 bench_ref_driver

* logic inputs
CPD PD 0 2f
CAHI AHI 0 2f
* the logic's load on FBL, an estimate until the flow gives it: the FB counter's
* 10 flip-flops clock on it, one of them the kit's cell here and the other nine
* as their CLK pins' 1.79 fF each (sky130_fd_sc_hd__dfrtp_1, tt Liberty), with
* about 100 um of met1 at 0.172 fF/um (the flow's sky130hd wire RC): 16.1 + 17.2 fF.
* the cell has its own supply, since the logic's power is budgeted apart
.include @STDCELLS@
VDDL VDDL 0 {vdd}
xfbload FBL 0 VDDL 0 0 VDDL VDDL fbload_q sky130_fd_sc_hd__dfrtp_1
CFBLOAD FBL 0 33f

* master latch decided at the start
* the simulator keeps the divider's balanced operating point, and each run of the
* sweep must find the divider in the same phase
.ic v(xdiv2.Q1)=@Q1@ v(xdiv2.Q1B)=@Q1B@

.options method=trap
.tran @TMAX@ @TSTOP@ 0 @TMAX@
.control
@SEARCH@
wrdata @OUT@ v(REF) v(FB) v(PD)
echo "trip_tstop = @TSTOP@"
.endc
.end
