# DCO bench: the amplitude sweep read class-C before it had settled at ss_hot

**Failure.** At ss_hot the blocks run on f0d8d00 ended the logic's cold start at tail
code 40, where the transistors give 0.852 V against the 0.90 V target (amplitude
error -5.4 %, within the row's 10 %, but with the detector's 3-sigma offset over the
goal's 10 %). The model's amplitude line came from the sweep, which read 0.939 V at
code 40 and 0.571 V at code 32.

**Cause.** The sweep's first point is read 16 ns after the start-up kick, and its
code-32 point 14 ns after the step down from code 56. At ss_hot, where the start-up
margin is lowest (1.92), the class-C start overshoots for about 30 ns and the step
down undershoots: the same codes settled for 80 to 300 ns give 0.851 V at code 40
and 0.648 V at code 32 (dco.tune at CC 15, CF 25, ss_hot).

**Fix.** The first class-C point settles 36 ns and the code-32 point 32 ns. The
sweep at ss_hot then reads 0.847 V at code 40 and about 0.63 to 0.65 V at code 32
(0.631 V at 24 ns); it costs about 25 s more a corner. The design and the bench
hold this schedule now.
