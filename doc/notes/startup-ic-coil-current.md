# Start-up run: an initial condition across the coil

**Failure.** The oscillating windows of the start-up run start from every node
voltage at the end of the held-tank part, set by `.ic`. The first window stopped
at 2e-17 s with "Timestep too small", after an operating point that put about
236 kA through each half of the coil (scratch run of dco_startup.sp, tt).

**Cause.** The coil's inner nodes sit between its inductors and their winding
resistors. In the operating point under `.ic` the inductors are shorts, so holding
both ends of one at values a few microvolts apart drove the currents.

**Fix.** The coil's inner nodes are left out of the `.ic`; the tank nodes and the
centre tap keep theirs, and the winding resistors then carry the coil's own DC
current. The window started at once and the class-B start rose from a 1 fC kick.
