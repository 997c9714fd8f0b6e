* HAWTC device noise at bias points: one copy of a device a point, its terminals
* held at the transient's voltages, its sensed current summed into out
.include @HEADER@
@DEVICES@
VNIN nin 0 dc 0 ac 1
RNIN nin 0 1k

.control
set filetype=ascii
op
@PRINTS@
noise v(out) VNIN dec 1 1e5 1e9 1
setplot noise1
write @OUT@
.endc
.end
