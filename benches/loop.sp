* HAWTC whole loop, logic through d_cosim
.include @HEADER@
.include @CELLS@
.include @ROOT@/circuits/hawtc_dco.sp
.include @ROOT@/circuits/hawtc_pll.sp
.include @ROOT@/benches/ref_driver.sp

VDD VDD 0 {vdd}
* REF, 100 MHz, through its driver (own supply, outside the loop's power)
VREF REFS 0 PWL(@REF_PWL@)
VDDR VDDR 0 {vdd}
xref REFS REF VDDR 0 bench_ref_driver
* ARSTN rises before REF's first edge: that edge releases the divider
VARSTN ARSTN 0 PWL(0 0 @T_ARSTN@ 0 @T_ARSTN1@ {vdd})

@PLL@
CCK CK 0 100f
CCKB CKB 0 100f

* --- logic: inputs through adc_bridge at mid supply, presets as constant levels
* the logic's load on FBL, an estimate until the flow gives it: the FB counter's
* 10 flip-flops clock on it, one of them the kit's cell here and the other nine
* as their CLK pins' 1.79 fF each (sky130_fd_sc_hd__dfrtp_1, tt Liberty), with
* about 100 um of met1 at 0.172 fF/um (the flow's sky130hd wire RC): 16.1 + 17.2 fF.
* the cell has its own supply, since the logic's power is budgeted apart
.include @STDCELLS@
VDDL VDDL 0 {vdd}
xfbload FBL 0 VDDL 0 0 VDDL VDDL fbload_q sky130_fd_sc_hd__dfrtp_1
CFBLOAD FBL 0 33f
Aadc [REF ARSTN PD AHI FBL] [dref darstn dpd dahi dfb] adc_mid
.model adc_mid adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=50p fall_delay=50p)
Ahi dhi logic_hi
.model logic_hi d_pullup
Alo dlo logic_lo
.model logic_lo d_pulldown
* the instance lists in the order of the shim (rtl/hawtc_cosim.sv, header)
@LOGIC@
.model hawtc_logic d_cosim simulation="@COSIM@" delay=1p
* outputs to CMOS levels, 50 ps edges (HAWTC block interfaces, Levels and polarities)
@DAC@
* preset levels held over the first 100 ps (loop.py, logic_instance)
VINIT vinit 0 PWL(0 {vdd} 100p {vdd} 110p 0)
.model dac_cmos dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f
+ t_rise=50p t_fall=50p)

* --- probes for the record: units on, as counts (no load on the codes)
@PROBES@

* --- the DCO's state at its class-C operating point, and the rest of the loop's
.ic @IC@

@SAVE@
* klu with full partial pivoting on transistor decks: at its default pivot tolerance
* klu took 32 newton iterations a time point in the latency run with the drawn coarse
* bank. decks with behavioural views run on the default solver, since klu stops them
* with "out of memory" on an .ic at a node that only a behavioural source drives
.options method=trap @SOLVER@
.tran @TSTEP@ @TSTOP@ 0 @TMAX@ uic
.control
@ALTER@
run
wrdata @OUT@ v(REF) v(FB) v(PD) v(cfu) v(cpu) i(VDD) @WAVES@
echo "loop_tstop = @TSTOP@"
.endc
.end
