* HAWTC whole-loop deck (template; benches/hawtcbench/loop.py fills the generated
* parts). hawtc_pll with the serializer's 100 fF on CK and CKB, the logic
* (hawtc_cosim, Verilator) through d_cosim, and REF as a PWL source: released at
* its first rising edge, later edges shifted so that they meet FB, and a 20 ps step
* (REF later) at cycle 12 (HAWTC architecture, Benches and the sign-off run; design
* review R1). Every node starts from .ic (uic) and every inductor from its current
* (alter before the run), taken from a settling run of this deck in reset that
* itself started from the DCO's class-C state; the logic starts from its presets
* in reset. loop.py reads REF, FB, PD, the unit counts and
* the supply current from wrdata; it judges lock and measures the step.
.include @HEADER@
.include @CELLS@
.include @ROOT@/circuits/hawtc_dco.sp
.include @ROOT@/circuits/hawtc_pll.sp

VDD VDD 0 {vdd}
* REF, 100 MHz, 50 ps edges
VREF REF 0 PWL(@REF_PWL@)
* ARSTN rises before REF's first edge: that edge releases the divider
VARSTN ARSTN 0 PWL(0 0 @T_ARSTN@ 0 @T_ARSTN1@ {vdd})

@PLL@
CCK CK 0 100f
CCKB CKB 0 100f

* --- logic: inputs through adc_bridge at mid supply, presets as constant levels
Aadc [REF ARSTN PD AHI FB] [dref darstn dpd dahi dfb] adc_mid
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
.model dac_cmos dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f
+ t_rise=50p t_fall=50p)

* --- probes for the record: units on, as counts (no load on the codes)
@PROBES@

* --- the DCO's state at its class-C operating point, and the rest of the loop's
.ic @IC@

.options method=trap
.tran @TSTEP@ @TSTOP@ 0 @TMAX@ uic
.control
@ALTER@
run
wrdata @OUT@ v(REF) v(FB) v(PD) v(cfu) v(cpu) i(VDD) @WAVES@
echo "loop_tstop = @TSTOP@"
.endc
.end
