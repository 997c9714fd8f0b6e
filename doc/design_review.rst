HAWTC design review
===================

The findings of the design reviews of the plan (R1 to R12), of a second reading of
the plan (S1 to S5) and of the first transistor loop (R13 to R19). Each row gives the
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
       (``loop`` runs of 2026-12-22); the 40-cycle run with the step is ``make
       loop`` (tt, run of 2026-12-22: locked before and after the step, slew 1.19 ps a
       cycle, 15 cycles into the lock band); rows step_slew and step_settle wait for the model
   * - R2
     - The proportional unit was sized from the whole jitter budget, so the low-gear
       bandwidth came out above 3 MHz.
     - high
     - A unit of about 20 kHz, spread at most 1.5:1, Kp register to trim.
     - ``blocks`` prints ``prop_unit_khz`` at each corner; row bandwidth with the model
     - open: 24.3 / 19.6 / 31.8 kHz at tt / ss_hot / ff_cold at tail code 40
       (``blocks`` runs of 2026-12-21), a 1.62:1 spread; row bandwidth not built
   * - R3
     - The band search's sign was biased by the divider's restart latency (2.5 MHz
       per ns).
     - high
     - The divide-by-16's reset state puts the first FB rise within 0.4 ns of REF.
     - ``blocks`` prints ``restart_latency_ns``; the ``loop`` bench measures it in its
       own deck; the cocotb case comes with the band search
     - answered for the divider: -0.052 / +0.056 / -0.142 ns (``blocks`` runs of
       2026-12-21); the cocotb case not built
   * - R4
     - Six binary decisions only bracket the target, and the fallback skipped the
       band check.
     - high
     - A seventh decision at half a band; a band check at every entry into ACQUIRE.
     - cocotb cases sweeping the target across a band, also on fallback
     - not built
   * - R5
     - A one-band check could not absorb the class-B to class-C shift.
     - medium
     - A band check of three decisions over +-4 bands.
     - ``blocks`` prints ``classb_shift_mhz``; cocotb four-band case
     - measured: -0.25 / -0.14 / -0.88 MHz (``blocks`` runs of 2026-12-21); the
       cocotb case not built
   * - R6
     - Acquisition overran its budget (4,900 cycles at 6.5 MHz).
     - high
     - High gear of +-2 fine units with about 100 kHz a cycle of integral.
     - row lock_time; cocotb case from a 9 MHz error
     - not built
   * - R7
     - The gear shift left an error that the low gear could not hold.
     - medium
     - At a PD sign change the integrator is loaded with its 32-cycle mean; loss of
       lock is masked for one window.
     - ``tb/hawtc_lf_tb.sv`` in ``tests/test_rtl.py``; the model case with the model
     - answered in RTL; the model case not built
   * - R8
     - Loss of lock fired on an ordinary reference phase hit.
     - high
     - Loss of lock on a cycle slip, abs(sum PD) >= 384 of 512, or the integer part at
       a rail.
     - cocotb: a 20 ps step keeps lock, a 2 MHz jump raises loss of lock
     - not built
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
     - answered on schematics: overlap 39.0 % or more, fine step 295.9 to 354.4 kHz
       (``blocks`` runs of 2026-12-21); after extraction not built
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
     - cocotb case with FB jittered across REF
     - not built
   * - S2
     - ACQUIRE starts at an uncontrolled phase and can drive the integrator to the
       wrong rail.
     - high
     - Restart the divider at every entry into ACQUIRE, recentre after a band step,
       step a band only after a set time at a rail.
     - cocotb cases of the sequencer
     - not built
   * - S3
     - The band check's plain decisions bracket the target from below.
     - medium
     - All three band-check decisions at a CF offset of half a band.
     - cocotb sweep of the tank across a band
     - not built
   * - S4
     - AT up to 15 with +10 % error overstresses the core.
     - high
     - ``hawtc_regs`` holds AT at 10.
     - ``tb/hawtc_regs_tb.sv`` checks every code; stress at the highest target with
       the amplitude control
     - open: the register limit is checked; the simulated stress at AT = 10 needs
       the amplitude control
   * - S5
     - The power row left out the logic's 2.0 mW.
     - medium
     - The ``loop`` bench adds the logic's power before the row judges it.
     - ``loop`` prints ``power_mw``, ``analog_power_mw`` and ``logic_power_mw``
     - answered with the budget's 2.0 mW; the flow's estimate not built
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
     - open: the ``loop`` bench judges against the trip, -2.83 / -1.10 / -4.97 ps
       at tt / ss_hot / ff_cold, with mean -0.39 / -0.02 / -0.35 ps and peak 2.74 /
       2.78 / 2.81 ps against bands of 4.07 / 3.82 / 4.11 ps (``loop`` runs of
       2026-12-22); every deck takes REF from ``benches/ref_driver.sp``; the
       behavioural loop with the trip forced is not run
   * - R14
     - The loop bench passed its time limit in CI; presets from another deck were off
       by up to 1 MHz.
     - high
     - A short settling run, presets in the loop's own deck and step, 50 steps a DCO
       cycle, the free-running error printed and gated at 30 kHz; the two-run form
       where the 40-cycle loop can't fit.
     - ``loop`` prints ``time_*_s`` and ``free_running_err_khz`` at every corner
     - open: 50 steps a DCO cycle, a 63 ns settling run, free-running error
       -6.5 / -7.7 / -1.3 kHz; the 17-cycle transistor lock run stands in for the
       40-cycle loop; presets still come from the DCO deck; the bench took 36.4 /
       29.3 / 42.8 min in a clean-clone CI run of 2026-12-22 (43.7 min in all)
   * - R15
     - ``hawtc_div2_cml`` carries a 2 % load asymmetry made for the simulator.
     - low
     - Equal loads; the bench starts the divider from an initial condition.
     - divider bench at every corner
     - not built
   * - R16
     - The core shows no class-C advantage (0.89 V against 1.00 V at tail code 40).
     - high
     - A pair several times wider, its gate bias holding the tail at the DAC's
       headroom.
     - DCO bench prints amplitude per unit of tail current in both classes
     - not built
   * - R17
     - Figures in netlist comments disagreed with the benches.
     - low
     - Figures live once, in the datasheet with their run.
     - reading the datasheet against the CI run
     - open: the figure table is gone from ``hawtc_dco.sp``; the datasheet is not
       written
   * - R18
     - Files do not follow the specification's style and places.
     - low
     - One pass over every file; ``doc/`` with this table; ``tests/cases/`` and
       ``tests/fixtures/``.
     - reading the files
     - open: ``doc/`` and this table are in place; the pass over every file is not
       done
   * - R19
     - The amplitude target follows the supply (-5 % at ss_hot, +5 % at ff_cold).
     - high
     - A target referred to the bias block, or a budget per corner.
     - ``blocks`` prints the amplitude error's terms; ``pdmm``
     - not built
