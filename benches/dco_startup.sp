* HAWTC DCO start-up from EN, with the bias, regulator and loads on transistors
.include @HEADER@
@INCLUDES@
.include @ROOT@/circuits/hawtc_dco.sp
.include @ROOT@/benches/ref_driver.sp
VDD vdd 0 {vdd}
VDDD vddd 0 {vdd}

* EN from the logic through a kit driver
VENS ens 0 pwl(@EN@)
VDDE vdde 0 {vdd}
xen ens en vdde 0 bench_ref_driver
@BIAS@
xdco tp tn vddd 0 @DCOPORTS@ classb en iref_dco iref_bp iref_reg hawtc_dco

@LOADS@

* codes
@SOURCES@

@HOLD@

@IC@
.options method=trap klu @OPTIONS@
.tran @TSTEP@ @TSTOP@ 0 @TMAX@
.control
set wr_vecnames
set wr_singlescale
@SAVES@
run
@WRITE@
echo "startup_tstop = @TSTOP@"
.endc
.end
