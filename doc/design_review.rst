HAWTC design review
===================

The findings of the design reviews of the plan (R1 to R12), of a second reading of
the plan (S1 to S5), of the first transistor loop (R13 to R19), of the logic, the
model and the corners (R20 to R29) and of the drawn banks and the crossings (L1 to
L4, then R30 to R36), of the power at the final tail code (R37) and of the documents at ss_cold (R38). Each row gives the
failing case, its severity, the fix or the reason for none, the test or run that
covers it and its state. States: **answered** (the test or run exists, ran, and shows
the fix working), **open** (it exists and does not pass yet, listed in
``signoff/pending``), **not built** (the part that answers it comes later, listed in
``signoff/pending``). A figure names the run that made it.

.. list-table::
   :header-rows: 1
   :widths: 4 26 7 25 20 18

   * - #
     - failing case
     - severity
     - fix or reason for none
     - test or run
     - state
   * - R1
     - The 40-cycle transistor loop could not show lock or a 20 ps step: the lock
       window is 256 cycles, the low gear slews 0.06 to 0.19 ps a cycle.
     - high
     - Codes, integrator and state preset in reset through ``hawtc_cosim``; the DCO
       from a settled state; REF delayed to meet FB at the detector's trip; the step
       in a forced step gear; the bench judges lock over its last 12 cycles.
     - ``loop`` bench; rows lock_typical, lock, step_slew, step_settle
     - answered for lock: the 17-cycle lock run locks at tt, ss_hot and ff_cold
       (clean-clone CI run of 2026-12-23 on e9e7654); the 40-cycle run with the step is ``make loop`` at tt, which gave the
       model's slew and settling within 2.8 % and 7.1 % of the transistors' (run of
       2026-12-22 on ec039d3); it is not run at ss_hot and ff_cold, so rows step_slew
       and step_settle stay open
   * - R2
     - The proportional unit was sized from the whole jitter budget, so the low-gear
       bandwidth came out above 3 MHz.
     - high
     - A unit of about 20 kHz, spread at most 1.5:1, Kp register to trim.
     - ``blocks`` prints ``prop_unit_khz`` at each corner; row bandwidth with the
       model
     - open: 24.4 / 19.5 / 31.6 kHz at tt / ss_hot / ff_cold at tail code 40, a
       1.62:1 spread; the low-gear bandwidth is within 1 to 3 MHz at every corner,
       1.70 / 1.15 / 2.33 MHz from the model, since the tail DAC's filtered gate line
       took the DCO's phase noise off the detector (clean-clone CI run of 2026-12-23 on e9e7654)
   * - R3
     - The band search's sign was biased by the divider's restart latency (2.5 MHz
       per ns).
     - high
     - The divide-by-16's reset state puts the first FB rise within 0.4 ns of REF.
     - ``blocks`` prints ``restart_latency_ns``; the ``loop`` bench measures it in
       its own deck; logic case ``restart_latency`` (the latency in the plant)
     - answered: the divider's latency within 0.4 ns at every corner (``blocks``);
       the logic case passes (logic bench run of 2026-12-22)
   * - R4
     - Six binary decisions only bracket the target, and the fallback skipped the
       band check.
     - high
     - A seventh decision at half a band; a band check at every entry into ACQUIRE.
     - logic cases ``band_sweep`` and ``band_sweep_fallback`` (the target swept
       across a whole band)
     - answered: both pass, lock within 27.9 us, 33.2 us on fallback (logic bench run
       of 2026-12-22)
   * - R5
     - A one-band check could not absorb the class-B to class-C shift.
     - medium
     - A band check of three decisions over +-4 bands.
     - ``blocks`` prints ``classb_shift_mhz``; logic case ``class_shift`` (four
       bands)
     - answered for +4 and -3 bands (logic bench run of 2026-12-22); the band check
       reaches base -3 to +4, so a -4 shift is out of its reach
   * - R6
     - Acquisition overran its budget (4,900 cycles at 6.5 MHz).
     - high
     - High gear of +-2 fine units with about 100 kHz a cycle of integral.
     - row lock_time; logic case ``start_9mhz``
     - answered: 7.7 us from +-9 MHz (logic bench run of 2026-12-22); cold start
       25.33 us at the tt fit
   * - R7
     - The gear shift left an error that the low gear could not hold.
     - medium
     - At a PD sign change the integrator is loaded with its 32-cycle mean; loss of
       lock is masked for one window.
     - ``tb/hawtc_lf_tb.sv`` in ``tests/test_rtl.py``; logic case ``gear_shift``
     - answered: no loss of lock at the shift, peak excursion 2.6 ps (logic bench run
       of 2026-12-22)
   * - R8
     - Loss of lock fired on an ordinary reference phase hit.
     - high
     - Loss of lock on a cycle slip, abs(sum PD) >= 384 of 512, or the integer part at
       a rail.
     - logic cases ``step_keeps_lock`` and ``jump_raises_lol``
     - answered: the 20 ps step keeps lock (PD runs of 132 and 150 cycles), a 2 MHz
       jump raises loss of lock after 511 cycles (logic bench run of 2026-12-22)
   * - R9
     - AHI was made and sampled on the same REF edge.
     - high
     - The peak detector gets the SR latch and a retiming flop on REF's falling edge.
     - peak detector deck in ``blocks`` prints ``ahi_setup_ns``
     - answered: AHI settled 4.76 / 4.68 / 4.82 ns before the logic's edge
       (``blocks`` runs of 2026-12-21)
   * - R10
     - Class-C with the centre tap at VDD overstressed thin oxide (2.44 V).
     - high
     - ``hawtc_tankreg`` holds the centre tap at 1.3 V.
     - ``blocks`` prints ``stress_v`` (row device_stress)
     - answered: 1.825 / 1.739 / 1.916 V (``blocks`` runs of 2026-12-21)
   * - R11
     - The MIM spread was understated and the tank's loads were left out.
     - medium
     - A 320 kHz fine step; every DCO deck hangs the real divider, buffer and peak
       detector on the tank.
     - rows band_overlap, fine_step_low, fine_step_high at every corner
     - answered after extraction of both banks: overlap 45.5 % or more, fine step
       299.2 to 359.3 kHz (``blocks`` runs of 2026-12-24, ``signoff sim``)
   * - R12
     - The bias block's EN and the relock enable had no driver.
     - medium
     - EN is a logic output; relock enable is a register bit.
     - ``verilator --lint-only -Wall`` in ``tests/test_rtl.py``; the loop deck's EN
       comes from the cosimulated logic
     - answered
   * - S1
     - The cycle-slip counter reads 255 or 257 when jitter moves FB across REF at a
       window's ends.
     - medium
     - Capture a Gray-coded FB count on REF's falling edge.
     - logic case ``fb_jitter`` (FB jittered across REF)
     - answered (logic bench run of 2026-12-22)
   * - S2
     - ACQUIRE starts at an uncontrolled phase and can drive the integrator to the
       wrong rail.
     - high
     - Restart the divider at every entry into ACQUIRE, recentre after a band step,
       step a band only after a set time at a rail.
     - logic cases ``rail_band_step``, ``far_band_start``, ``relock_enable``
     - answered after a fix: ACQUIRE could be trapped slipping cycles off its rail;
       the filter now takes its sign from the FB count once FB is half a cycle ahead
       or behind, and a band step follows 256 cycles at a rail after a slip or 512
       without (logic bench run of 2026-12-22; note on the acquire rail trap)
   * - S3
     - The band check's plain decisions bracket the target from below.
     - medium
     - All three band-check decisions at a CF offset of half a band.
     - logic case ``check_sweep`` (tank swept across a band)
     - answered (logic bench run of 2026-12-22)
   * - S4
     - AT up to 15 with +10 % error overstresses the core.
     - high
     - ``hawtc_regs`` holds AT at 10.
     - ``tb/hawtc_regs_tb.sv`` checks every code; the DCO's amplitude sweep gives the
       stress at the lowest class-C tail code that reaches AT = 10
     - open: 1.863 / 1.777 / 1.933 V at tt / ss_hot / ff_cold at that code
       (clean-clone CI run of 2026-12-23 on e9e7654); the +10 % amplitude error above it is not
       simulated
   * - S5
     - The power row left out the logic's 2.0 mW.
     - medium
     - The ``loop`` bench adds the logic's power before the row judges it.
     - ``loop`` prints ``power_mw``, ``analog_power_mw`` and ``logic_power_mw``
     - answered: the loop bench reads the flow's estimate of the routed logic, 7.65
       mW at the typical Liberty (``flow/logic_power.toml``, ``flow/run.py`` of
       2026-12-25 on 3ed0703), so row power at tt is 14.55 + 7.65 = 22.20 mW (R37)
   * - R13
     - The 3 ps lock test rejects a correct loop (the step gear's orbit with a carry
       reaches 3.1 ps at tt), and the detector's trip moves with the edges that reach
       it (2.7 ps off at tt in the first loop).
     - high
     - Lock judged against the trip measured at the corner on the same netlist: the
       mean of FB - REF - trip within 1 ps, its peak within 2D + u + 0.5 ps, no run
       over 4, abs(sum PD) <= 4; the trip is printed as the static phase offset;
       every deck takes REF from a kit-transistor driver.
     - ``loop`` bench (``trip_ps``, ``step_gear_d_ps``, ``fine_unit_u_ps``,
       ``lock_mean_ps``, ``lock_peak_ps``); the behavioural loop with the trip forced
       and REF swept
     - answered: the ``loop`` bench judges against the trip, -2.68 / -0.83 / -4.92 ps
       at tt / ss_hot / ff_cold, with mean +0.01 / -0.48 / +0.15 ps and peak 2.53 /
       2.71 / 3.11 ps against bands of 4.01 / 3.79 / 4.21 ps (clean-clone CI run of
       2026-12-23 on e9e7654); every deck takes REF from ``benches/ref_driver.sp``. The
       behavioural detector now decides at REF's mid-swing crossing, and
       ``make loop-trip-cases`` ran the behavioural loop at tt with the trip forced to 0,
       +0.5 and -0.5 ps and REF moved by 0, D/3 and 2D/3: all five runs locked
       (note on the behavioural detector, runs of 2026-12-22)
   * - R14
     - The loop bench passed its time limit in CI; presets from another deck were off
       by up to 1 MHz.
     - high
     - A short settling run, presets in the loop's own deck and step, 50 steps a DCO
       cycle, the free-running error printed and gated at 30 kHz; the two-run form
       where the 40-cycle loop can't fit.
     - ``loop`` prints ``time_*_s`` and ``free_running_err_khz`` at every corner
     - open on time only: the band estimate alone comes from the DCO deck; the fine
       step, the step gear's span and the fine code come from one code-stepped
       transient in the loop deck at its 6.25 ps step after 30 ns of settling, and
       one open-loop run trims the fraction; free-running error -7.9 / -7.9 / -8.5
       kHz; the 17-cycle transistor lock run stands in for the 40-cycle loop. The
       bench took 25.3 / 20.1 / 32.3 min and the whole run 36.5 min and 160 CPU min
       (clean-clone CI run of 2026-12-23 on e9e7654), and 33.2 / 28.0 / 40.3 min,
       46.1 min and 225 CPU min in the run on 6fb4234, so ff_cold is still over 30
       min (note on the loop bench's time). The 40-cycle run with the 20 ps step
       (``make loop``, tt) gave the model's slew and settling within 2.8 % and
       7.1 % of the transistors'.
   * - R15
     - ``hawtc_div2_cml`` carries a 2 % load asymmetry made for the simulator.
     - low
     - Equal loads; the bench starts the divider from an initial condition.
     - divider bench at every corner from its initial condition; the loop and DCO
       decks set the same initial condition
     - answered: equal loads, ``.ic`` on the master latch; the divider divides at
       every corner and the loop locks at all three (``loop`` runs of 2026-12-22)
   * - R16
     - The core shows no class-C advantage (0.89 V against 1.00 V at tail code 40).
     - high
     - A pair several times wider, its gate bias holding the tail at the DAC's
       headroom.
     - the DCO's amplitude sweep in ``blocks`` prints amplitude per mA of tail
       current in both classes, tail voltage and conduction angle
     - open: class-C over class-B amplitude per mA at the band that locks is 1.006 /
       1.012 / 1.015 at tt / ss_hot / ff_cold, conduction 164 / 174 / 150 degrees
       against 169 / 179 / 159 (clean-clone CI run of 2026-12-23 on e9e7654); two wider-pair attempts are recorded in the
       notes and gained nothing
   * - R17
     - Figures in netlist comments disagreed with the benches.
     - low
     - Figures live once, in the datasheet with their run.
     - the datasheet read against the runs it names
     - answered: figures live in the datasheet with their run; the netlists keep the
       reasons for sizes
   * - R18
     - Files do not follow the specification's style and places.
     - low
     - One pass over every file; ``doc/`` with this table; ``tests/cases/`` and
       ``tests/fixtures/``.
     - reading the files
     - answered: one pass over the netlists, RTL, decks, bench scripts, Makefile,
       sign-off configuration, the model, the logic's bench, the tests and the
       documents; the forced-trip runs and the AHI setup deck lost the review numbers
       from their names (``make loop-trip-cases``, ``benches/peakdet_setup.sp``)
   * - R19
     - The amplitude target follows the supply (-5 % at ss_hot, +5 % at ff_cold).
     - high
     - A target referred to the bias block, or a budget per corner.
     - ``blocks`` prints ``pd_target_err_pct``, ``pd_supply_term_pct`` and
       ``dac_half_step_pct``; the ``pdmm`` bench (30 samples)
     - answered: the taps take a bandgap-type current inside the detector (R36);
       the tap offset moves at most 0.26 % over the supply, and the goal amplitude
       plus offset comes to 7.39 % against 10 (clean-clone CI run of a5496e6)
   * - R20
     - A cold start cannot work on transistors: the tail DAC's gate filter starts from
       0 V and its current reaches 1 % of its end about 32 us after EN, through the
       band search; the model's bias time was a constant.
     - high
     - vgf precharged from EN by a boost from VDD through a bypass, released by kit RC
       delays inside the core; a two-part start-up run in ``blocks``; the model's
       bias, gate-bias and amplitude times fitted from it; BIAS lengthened to 2 us.
     - ``blocks`` start-up run at every corner (``startup_dac_us``,
       ``startup_vgf_err_mv``, ``startup_classb_us``, ``startup_classc_us``, their CPU
       times); row lock_time from the fitted model; the logic bench's plant from the
       tt run
     - answered: the DAC current within 1 % 1.05 / 1.36 / 0.81 us after EN at tt /
       ss_hot / ff_cold, the precharge released 1.24 / 1.77 / 0.88 us after EN with vgf
       within 0.18 / 0.05 / 0.30 mV of its end, the class-B amplitude at 90 % 7 / 10 / 4
       ns after BIAS ends, the class-C gate bias within 5 % 0.21 / 0.39 / 0.13 us after
       the class switch; lock_time 26.5 / 26.5 / 23.6 us against 40 (blocks runs of 2026-12-23 on a637404)
       (notes on the gate filter's precharge, the class-C gate switch and the BIAS time)
   * - R21
     - The class-C bias held an ideal element and passed the bias block's noise; the
       replica ran in weak inversion; R16's criterion cannot hold in this topology.
     - high
     - RBC gone; vbc through 330 k and 5 pF, bypassed at start-up and for about 0.6 us
       after each class change; the replica at the pair's density; cascoded lvt DAC
       switches; R16's criterion replaced by two rows of the project's own.
     - rows classc_crest_margin and classc_noise in ``blocks`` at every corner, beside
       ``conduction_classc_deg``, ``conduction_classb_deg`` and ``amp_per_ma_ratio``
     - open: the crest margin is +0.219 / +0.060 / +0.340 V at tt / ss_hot / ff_cold
       (met); class-B's phase noise at 1 MHz less class-C's, class-C run again at the
       tail code that gives class-B's amplitude, is +0.36 / +0.01 / -0.15 dB, missed at
       ff_cold within the estimate's own spread (blocks runs of 2026-12-23 on a637404);
       the tail DAC's noise and the pair's flicker are now taken by pushing, since the
       kick fit could not resolve them (notes on the baseband terms); on
       ``signoff/pending``
   * - R22
     - The top allowed amplitude overstressed the DCO at ff_cold (1.933 V at AT = 10).
     - high
     - Stress at 1.10 x the target of AT_MAX in class-C and at the class-B code; AT_MAX
       = 8 clamps the register; the TAIL override is a test register with its hazard in
       the register table (TAIL_MAX stays 63).
     - row device_stress at every corner
     - answered: 1.856 / 1.785 / 1.932 V against 1.95 V at tt / ss_hot / ff_cold, the
       class-C run at the top amplitude setting it at every corner (blocks runs of
       2026-12-23 on a637404)
   * - R23
     - Most transistors carried no junction capacitance.
     - medium
     - ad, as, pd and ps on every transistor of every schematic and bench, from the
       kit's 0.29 um of diffusion beside the gate.
     - reading the netlists; every row rerun at every corner
     - answered: every row of ``blocks`` and ``loop`` was rerun at the three corners on
       the netlists with junctions (blocks runs of 2026-12-23 on a637404, loop runs
       on f0d8d00 and 14cbdb8 with the same circuits); the detector's input inverters were
       lengthened and the proportional unit redrawn for them (notes on the detector's
       trip and the proportional unit's spread)
   * - R24
     - A class-C tank that stops after lock was never restarted.
     - high
     - A band decision with fewer than 64 FB edges of 128 sets the fallback bit and
       restarts in class-B at the class-B tail code, from any state.
     - logic case ``stopped_tank``
     - answered: the case passes on the plant of the tt run (``tb/run_logic.py`` on
       this commit's plant: 23 cases, 0 failures, one listed miss, start_9mhz)
   * - R25
     - The logic bench ran on a hand-made plant.
     - medium
     - ``tb/make_plant.py`` writes ``tests/cases/model_tt`` from a tt ``blocks`` run,
       naming the run and commit in its first line; the hand-made plant stays as
       ``tests/cases/model_known`` for the tests of the model and the logic's tests
       with a known answer.
     - reading the plant against the tt ``blocks`` run
     - answered: the plant comes from the tt blocks run on a637404; case start_9mhz
       is a listed miss on it (note on the 9 MHz start)
   * - R26
     - sigma_t left out the DCO's tracking error, and FB carried an unmodelled load.
     - medium
     - sigma_t and H iterated to a fixed point; one Gray FB counter; the logic clocked
       by FBL, an output of its own in the divide-by-16, loaded in the loop and trip
       decks by a kit flip-flop's clock pin and 33 fF, so FB and FBB reach the detector
       equally loaded.
     - the model's tests; ``loop`` trip with the load
     - answered: the low-gear bandwidth is 2.12 / 1.65 / 2.18 MHz at tt / ss_hot /
       ff_cold (blocks runs of 2026-12-23 on a637404); the trip with the
       logic's load on FBL is -3.99 ps at tt (loop run of 2026-12-23 on 14cbdb8), where the load on FB had moved it past -10 ps (note on FB's load)
   * - R27
     - Measurement functions accepted short or non-finite input.
     - medium
     - Every measurement raises on a short record or a non-finite value; geff_gnr on
       4096 angles.
     - ``tests/test_refuse.py`` and the model's and benches' tests
     - answered: a truncated lock record and a NaN spectrum fail; the Gnr form is
       within 1 % of I1/A at 1.5 V (pytest on this commit)
   * - R28
     - The CI lock run is neither of the specification's forms, and the step rows stand
       at tt only.
     - high
     - The specification's two runs at every corner: a settling run on behavioural
       oscillator and dividers fitted at the corner, with the 20 ps step; the
       transistor run started in lock.
     - ``loop`` at every corner: rows lock, step_slew, step_settle
     - open: both runs are built in ``loop``; at tt, ss_hot and ff_cold (``signoff
       sim`` on 012278a, 2026-12-24) the settling run and the transistor run locked
       and the model was within 1.0, 2.4 and 0.26 % (slew) and 15.4, 0 and 0 %
       (settling) of the transistor run's step; the clean-clone CI run of ffdc89e
       gave the same figures at tt and ss_hot and timed out at ff_cold under a load
       of 15 to 21 (``signoff/pending``, ci_time); ``make loop`` at tt on a clean
       clone locked over 40 cycles, the model within 6.5 % (slew) and 15.4 %
       (settling) of its step
   * - R29
     - CI would not fit a 2-core machine.
     - high
     - The whole run within 200 CPU minutes and 50 minutes on 8 cores (blocks 20 a
       corner, loop 45, the rest 15), each bench printing its CPU time.
     - the CI run's CPU minutes, printed at its end; ``cpu_total_min`` of each bench
     - open: the clean-clone CI run of ffdc89e took 117.1 minutes and 314.6 CPU
       minutes beside other benches at a load of 15 to 21, its blocks benches past
       their 60 minutes; the run of d7294fd, its loop benches stopped, took 214.2;
       each bench prints ``cpu_total_min``, and ``make test`` prints the CPU time of
       the whole run (``signoff/pending``, ci_time)
   * - L1
     - The drawn coarse bank's wiring lowers the tank: about 0.2 pF differential at
       code 0, fmax at tt 3.319 GHz with the old padding, near 3.15 GHz at ss_hot by
       the schematic corners' ratios (blocks at tt, 2026-12-23).
     - high
     - The coarse bank redrawn with its plate ties apart, and the tank padding cut
       from 15.22 to 14.19 um square, splitting the margins of fmax at ss_hot and
       fmin at ff_cold.
     - rows range_low, range_high, band_overlap, fine_step_low, fine_step_high after
       extraction at every corner
     - answered: with both banks extracted, range_low 2.893 / 2.726 / 3.077 GHz and
       range_high 3.483 / 3.329 / 3.650 GHz at tt / ss_hot / ff_cold, least overlap
       54.8 / 45.5 / 63.4 % (blocks runs of 2026-12-24, ``signoff sim``)
   * - L2
     - Magic's flat coarse netlist (768 devices against 30) nearly doubled the DCO
       deck's time (880 against 468 CPU seconds, tt).
     - high
     - Parallel devices of one size merged into one with m, every wiring capacitor
       kept; signoff simulates that netlist as each bank's extracted one. The loop
       deck runs on ngspice's default solver, since KLU took 32 Newton iterations a
       time point with the coarse bank's wiring.
     - ``tests/test_merge_parallel.py``; the loop bench's latency run and CPU minutes
     - answered: the merge test passes; the loop bench with both banks extracted
       locked at tt in 51.4 CPU minutes, its latency run in 216 s (loop run of
       2026-12-24, ``signoff sim``, beside three blocks runs); the whole run's CPU
       time stays open under R29
   * - L3
     - A drawn bank could be wired wrong and still simulate: the rows judge the
       whole DCO.
     - medium
     - A configuration for each drawn bank: DRC in both decks, LVS, and its step
       (coarse_lsb small signal at 3.2 GHz, fine_unit on a test tank); a planted
       layout fault (a unit's gate on the wrong track).
     - ``signoff/hawtc_dco_coarse.toml``, ``signoff/hawtc_dco_fine.toml``, fault
       coarse_gate_track
     - open: DRC, LVS and the fault caught at both banks; fine_unit met at every
       corner, coarse_lsb missed at ff_cold on the redrawn bank (7.72 fF against
       8.47, ``signoff run`` of 2026-12-24, ``signoff/pending``); a 3.595 um unit
       came inside at every corner and was reverted for classc_noise at tt
   * - L4
     - The sign-off corners pair heat with slow devices and high passives, so the
       other pairings were never run.
     - medium
     - The blocks bench and pdmm at four crossings (``benches/crossings.toml``); the
       bench's windows and sweeps mended where they, not the circuit, stopped it;
       every circuit finding listed.
     - note on the crossings; rows ``crossings_*`` in ``signoff/pending``
     - open: the peak detector's target and top code, the detector noise measure at
       ss_cold, the clock buffer and divider at ss_cold and the stress at ff_hot_lv
       (``signoff/pending``); with the banks extracted, ff_hot_lv and ss_rc_low
       rerun (2026-12-24): the range holds, amplitude missed at ss_rc_low (10.8 %)
   * - R30
     - At slow and cold the PLL ends with no serializer clock: the tail DAC's LSB
       follows the bias current, which spreads about 3:1 over the crossings, class-B
       falls back at a fixed code that holds 0.34 V at ss_cold and the clock buffer
       latches; the detector's trip does not hold over the crossings.
     - high
     - IREF_DCO held over temperature, the DAC sized for the remaining spread,
       class-B under the amplitude loop, the clock buffer switching at the lowest
       amplitude the loop can end at, the trip held over the crossings.
     - ``make crossings``; rows of the ``blocks`` bench for the clock at the lowest
       amplitude and for the class-B amplitude
     - not built (``signoff/pending``, rows ``crossings_*``); the detector's trip
       holds within -2.1 to +1.8 % at every crossing (R36)
   * - R31
     - A re-enable while the start-up one-shots are part-charged leaves the tail DAC
       at up to seven times its current for microseconds, also after one REF cycle
       of EN low.
     - high
     - The one-shots discharged within 10 ns at every corner, or RESET holding EN
       low past their slowest discharge; the boost blocked while the bypass is open.
     - a start-up case in ``blocks`` with EN low for 10 ns, 20 ns and 2 us
     - not built
   * - R32
     - The tail override reaches codes that overstress the tank.
     - medium
     - TAIL_MAX from the stress run clamps the OVR_TAIL write only.
     - ``blocks`` prints the highest tail code within 1.95 V; a logic case
     - not built
   * - R33
     - The coarse bank's own row had no value in CI: its tank deck did not finish
       within 5 minutes under CI's load.
     - medium
     - ``coarse_step`` measures the bank's differential capacitance small signal at
       3.2 GHz with each code at its operating bias, within 0.08 to 0.22 % of the
       tank's step at every corner, in about 9 CPU seconds at tt against 129 (note on
       the coarse step bench's time).
     - the analog configuration's CI run gives coarse_lsb at every corner
     - answered: coarse_lsb 9.43, 11.35 and 7.72 fF at tt, ss_hot and ff_cold in the
       clean-clone CI run of d7294fd (2026-12-24), missed at ff_cold and listed
   * - R34
     - The sign-off run is still over its CPU budget, and its CPU figures move with
       the machine's load.
     - high
     - 200 CPU minutes as read in the CI run itself, blocks 20 and loop 40 a corner,
       the rest 20; each bench prints its CPU minutes; cuts found by profiling, each
       shown by a run before and after at tt.
     - the CI run's printed CPU minutes
     - open: the clean-clone CI run of d7294fd read ``blocks`` at 31.5, 30.1 and 34.0
       CPU minutes; the loop bench took 59.0, 50.6 and 80.5 at tt, ss_hot and ff_cold
       on 012278a and 73.9 and 62.7 at tt and ss_hot in the loaded CI run of ffdc89e;
       the flow bench takes about 26 (``signoff/pending``)
   * - R35
     - ``make loop`` on a fresh clone simulated the schematic banks, silently.
     - high
     - The Makefile defines the drawn banks' targets above the rules that name them;
       outside signoff a bench without a drawn bank's extracted netlist stops and
       names ``make layout``, the schematic only with ``--schematic-banks``; every
       bench prints the netlist each drawn bank used.
     - ``make loop`` on a clean clone; ``tests/test_netlists.py``
     - answered: ``make loop`` on a clean clone of d7294fd with an empty HOME built the
       cosimulation, drew and extracted both banks, merged their netlists and printed
       ``loop: hawtc_dco_coarse netlist: extracted, merged, ...`` and the same for the
       fine bank (2026-12-24); the same on a clean clone of ffdc89e ran the 40-cycle
       loop through, locked, in 50.9 CPU minutes (datasheet, section Transistor
       loop); the test passes
   * - R36
     - The target followed the supply: +16.3 % at ff, 1.89 V, 125 C.
     - high
     - Bandgap-type tap current in the detector.
     - rows ``detector_target``, ``detector_supply``; ``make crossings``
     - answered: -2.3 to +1.8 % over corners and crossings
   * - R37
     - Row power read tail code 40; the cold start ends at 42, about 26.1 mW.
     - medium
     - Power step to the final code; the filter's block mean cuts the logic.
     - goal ``power_at_final_tail_mw``; row ``power_tail_step``
     - answered: 22.56 mW at tt (2026-12-25)
   * - R38
     - The documents claimed the whole range; at ss, 1.71 V, -40 C the bias current
       stops the divide-by-2 and the loop does not lock.
     - high
     - Written as failing.
     - README, ``signoff/pending``, note on the crossings
     - open: ``crossings_ss_cold_divider``
