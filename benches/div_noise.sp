* HAWTC dividers at 3.2 GHz from an ideal tank signal, for the switching points
* of the edges that make an FB rise
.include @HEADER@
@DIVCELLS@
.param fin=3.2e9 amp=@AMP@
VDD2 vdd2 0 {vdd}
VDD16 vdd16 0 {vdd}
VTP tp 0 sin(1.3 {amp/2} {fin} 0 0 0)
VTN tn 0 sin(1.3 {-amp/2} {fin} 0 0 0)
IREF vdd2 iref 15u
VRST rstn 0 pwl(0 0 0.975n 0 1.025n {vdd})
xd2 tp tn vdd2 0 iref d2 d2b hawtc_div2_cml
xd16 d2 d2b vdd16 0 rstn fb fbb fbl hawtc_div16
* the logic's load on fbl
cfbl fbl 0 35f
.options method=trap
.tran 2.5p @TSTOP@ 0 2.5p
.control
save @PROBES@
run
wrdata @OUT@ @PROBES@
echo "div_noise_done = 1"
.endc
.end
