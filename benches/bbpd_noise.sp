* HAWTC BBPD with FB crossing at REF's edge, for the comparator's bias during its
* integration
.include @HEADER@
.include @ROOT@/circuits/hawtc_bbpd.sp
.include @ROOT@/benches/ref_driver.sp
VDD vdd 0 {vdd}
VREF refs 0 pulse(0 {vdd} 5n 50p 50p 4.95n 10n)
VDDR vddr 0 {vdd}
xref refs ref vddr 0 bench_ref_driver
VFB fb 0 pwl(@FBPWL@)
VFBB fbb 0 pwl(@FBBPWL@)
xbbpd ref fb fbb vdd 0 pd hawtc_bbpd
CIN pd 0 2f
.options method=trap reltol=1e-4
.tran 2p @TSTOP@ 0 2p
.control
save v(ref) @PROBES@
run
wrdata @OUT@ v(ref) @PROBES@
echo "bbpd_noise_done = 1"
.endc
.end
