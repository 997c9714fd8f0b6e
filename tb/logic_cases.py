import json
import os
import traceback

import cocotb

from harness import (ACC, ACQUIRE, AMP, BAND_B, BANDCHK, BIAS, CLASSC, CODES, CODES2, CTRL,
                     GEAR_HIGH, GEAR_LOW, GEAR_STEP, LOCKED, MODE_FORCEB, MODE_FORCEC,
                     MODE_OPEN, PERIOD_PS, REG_AT, REG_CC, REG_CF, REG_CP, REG_KI_HI,
                     REG_KI_LO, REG_KP, REG_LOCKWIN, REG_LOLMASK, REG_TAIL, STATES, STATUS,
                     Bench, CLASSB, ctrl_word, param)
from plants import band_slack_hz, band_step_hz, model_fit, nearest_band, variant
from model.fit import CENTRE_CF, F0
from model.loop import Plant

TRIP_S = -7.45e-12          # the detector's trip at tt with FB's load (trip deck, 711e074)
COLD_LIMIT = 4000           # 40 us, the specification's cold-start lock
FALLBACK_LIMIT = 8000       # class-B lock time is reported, not bound
ACQUIRE_LIMIT = 1000        # 10 us, acquisition and lock in the budget
RELOCK_LIMIT = 3000
HOLD = 2048                 # four windows of the loss-of-lock pd sum
CLASSC_TAIL = 40
CLASSB_TAIL = 32            # the sequencer's TAIL_B
STOP_LIMIT = 1000           # a stopped tank restarts within the slip window and a check


def state_name(state):
    return STATES[state] if state < len(STATES) else str(state)


def record(name, ok, reason, figures=None):
    with open(os.environ["LOGIC_RESULTS"], "a") as fh:
        fh.write(json.dumps(dict(case=name, ok=bool(ok), reason=reason,
                                 figures=figures or {})) + "\n")


class Checks:
    """The rules of one case: every miss is kept with its reason."""

    def __init__(self, name):
        self.name = name
        self.misses = []
        self.notes = []
        self.figures = {}
        self.count = 0

    def check(self, ok, what):
        self.count += 1
        if not ok:
            self.misses.append(what)
        return ok

    def note(self, text):
        self.notes.append(text)

    def done(self):
        ok = not self.misses
        text = "; ".join(self.misses) if self.misses else "; ".join(self.notes)
        record(self.name, ok, f"{self.count} checks: {text}", self.figures)


BENCHES = []


def case(func):
    """A cocotb test whose exception counts as a failed case, with its cause. A failed
    case logs the state changes of each of its benches."""
    async def run(dut):
        c = Checks(func.__name__)
        BENCHES.clear()
        try:
            await func(dut, c)
        except Exception as e:
            c.check(False, f"raised {type(e).__name__}: {e}")
            dut._log.error(traceback.format_exc())
        if c.misses:
            for i, b in enumerate(BENCHES):
                for t in b.transitions:
                    dut._log.info(f"bench {i} cycle {t['k']}: {state_name(t['state'])} "
                                  f"CC {t['cc']} CF {t['cf']} TAIL {t['tail']} "
                                  f"class-B {t['classb']} fallback {t['fallback']}")
        c.done()
    run.__name__ = func.__name__
    run.__qualname__ = func.__qualname__
    return cocotb.test()(run)


# shared steps

def locked(b):
    return b.out["LOCK"] == 1


async def cold_start(b, limit=COLD_LIMIT, **presets):
    """Reset with the class-B presets, release, and run until LOCK; the count or None."""
    await b.reset(**presets)
    return await b.run_until(locked, limit)


async def preset_acquire(b, fit, cc=None, cfi=None, cff=None, offset_hz=0.0, limit=None,
                         **presets):
    """Start in ACQUIRE in class-C from preset codes (the lock codes unless given),
    the tank running; run until LOCK when a limit is given."""
    pcc, pcfi, pcff = fit.presets()
    cc = pcc if cc is None else cc
    cfi = pcfi if cfi is None else cfi
    cff = pcff if cff is None else cff
    b.plant.dco_offset_hz = offset_hz
    values = dict(P_LOOP=1, P_GEAR=GEAR_HIGH, P_CC=cc, P_CFI=cfi, P_CFF=cff,
                  P_TAIL=CLASSC_TAIL, P_CLASSB=0)
    values.update(presets)
    await b.reset(classb_cycles=12, **values)
    if limit is None:
        return None
    return await b.run_until(locked, limit)


async def settle_locked(b, c, cycles=1024):
    """Run until the low gear has taken over in LOCKED, then cycles more."""
    n = await b.run_until(lambda b: b.status.state == LOCKED and b.status.gear == GEAR_LOW,
                          1024)
    c.check(n is not None, f"no shift to low gear in LOCKED within 1024 cycles "
                           f"(state {state_name(b.status.state)})")
    await b.run(cycles)


async def hold_lock(b, cycles):
    """Run cycles; the number of cycles at which LOCK was low, and the lol pulses."""
    lows, first = 0, len(b.lols)
    for _ in range(cycles):
        await b.cycle()
        if not b.out["LOCK"] or b.status.state != LOCKED:
            lows += 1
    return lows, len(b.lols) - first


def band_error_ok(fit, cc, classb_state, amp):
    """The band chosen is the nearest, or lies within half a band step plus the
    decision's slack of 3.2 GHz."""
    best, err = nearest_band(fit, classb_state, amp)
    limit = band_step_hz(fit, best) / 2 + band_slack_hz(fit, best)
    return cc == best or err[cc] <= limit, best, err[cc]


class PhaseWatch:
    """FB - REF of every FB rise, in ps, and the longest run of one PD sign."""

    def __init__(self, b):
        self.b = b
        self.errors = []
        self.run = self.longest = 0
        self.last_pd = None
        b.watch.append(self)

    def __call__(self, b):
        for e in b.edges:
            x = min((e - b.t_before, e - b.t_after), key=abs)
            self.errors.append(x * 1e12)
        pd = b.decision[0]
        self.run = self.run + 1 if pd == self.last_pd else 1
        self.last_pd = pd
        self.longest = max(self.longest, self.run)

    def stop(self):
        self.b.watch.remove(self)


def bench(dut, fit, seed=1, **kw):
    b = Bench(dut, Plant(fit, seed=seed, trip_s=TRIP_S, **kw))
    BENCHES.append(b)
    return b


def out_of_reach(fit):
    """A copy of fit whose class-C amplitude stops short of the target at AT_MAX,
    the highest the registers allow, and still starts above the lowest target."""
    return variant(fit, classc_cap_v=0.95 * fit.pd_target_v[param("AT_MAX")])


# cases

@case
async def cold_start_model(dut, c):
    fit = model_fit()
    b = bench(dut, fit)
    n = await cold_start(b)
    c.check(n is not None, f"no lock within {COLD_LIMIT} cycles "
                           f"(state {state_name(b.status.state)})")
    if n is None:
        return
    lock_us = b.since_release_us()
    c.figures["logic_lock_time_us"] = lock_us
    c.check(b.out["CLASSB"] == 0, "ended in class-B")
    c.check(b.out["FALLBACK"] == 0, "fallback bit set")
    lows, lols = await hold_lock(b, 1024)
    c.check(lows == 0 and lols == 0, f"lock lost over 1024 cycles ({lows} low, {lols} lol)")
    c.check(b.unknown == 0 and b.not_therm == 0, f"{b.unknown} cycles with X, "
                                                 f"{b.not_therm} non-thermometer codes")
    c.note(f"lock at {lock_us:.2f} us, class-C, "
           f"CC {b.out['CC']} TAIL {b.out['TAIL']}")


async def check_bands(b, c, fit, label):
    """The search's band (class-B) and the check's band (class-C or after a
    fallback) are the nearest, from the plant's class and amplitude at each."""
    for t in b.transitions:
        if t["state"] == CLASSC:
            ok, best, err = band_error_ok(fit, t["cc"], t["classb_state"], t["amp"])
            c.check(ok, f"{label}: search chose band {t['cc']}, nearest {best} "
                        f"({err / 1e6:.2f} MHz off)")
        if t["state"] == ACQUIRE:
            ok, best, err = band_error_ok(fit, t["cc"], t["classb_state"], t["amp"])
            c.check(ok, f"{label}: check chose band {t['cc']}, nearest {best} "
                        f"({err / 1e6:.2f} MHz off)")


@case
async def restart_latency(dut, c):
    base = model_fit()
    for lat in (0.4e-9, -0.4e-9):
        fit = variant(base, latency_s=lat)
        b = bench(dut, fit)
        n = await cold_start(b)
        label = f"latency {lat * 1e9:+.1f} ns"
        c.check(n is not None, f"{label}: no lock within {COLD_LIMIT} cycles")
        await check_bands(b, c, fit, label)
        c.note(f"{label}: band {b.out['CC']}, lock {n is not None}")


async def sweep(dut, c, fallback):
    base = model_fit()
    times = []
    for k in range(8):
        fit = variant(base, offset_bands=k / 8)
        b = bench(dut, out_of_reach(fit) if fallback else fit, seed=1 + k)
        presets = dict(P_AT=param("AT_MAX")) if fallback else {}
        limit = FALLBACK_LIMIT if fallback else COLD_LIMIT
        n = await cold_start(b, limit=limit, **presets)
        label = f"offset {k}/8 band"
        c.check(n is not None, f"{label}: no lock within {limit} cycles "
                               f"(state {state_name(b.status.state)})")
        if n is not None:
            times.append(b.since_release_us())
            c.check(b.out["FALLBACK"] == int(fallback) and b.out["CLASSB"] == int(fallback),
                    f"{label}: fallback {b.out['FALLBACK']} class-B {b.out['CLASSB']}")
        await check_bands(b, c, fit, label)
    if times:
        key = "logic_sweep_fallback_lock_max_us" if fallback else "logic_sweep_lock_max_us"
        c.figures[key] = max(times)
        c.note(f"8 positions, lock {min(times):.1f} to {max(times):.1f} us")


@case
async def band_sweep(dut, c):
    await sweep(dut, c, fallback=False)


@case
async def band_sweep_fallback(dut, c):
    await sweep(dut, c, fallback=True)


@case
async def class_shift(dut, c):
    base = model_fit()
    for bands in (4, -3):
        fit = variant(base, shift_bands=bands)
        b = bench(dut, fit)
        n = await cold_start(b)
        label = f"class-C {bands:+d} bands from class-B"
        c.check(n is not None, f"{label}: no lock within {COLD_LIMIT} cycles")
        c.check(b.out["CLASSB"] == 0 and b.out["FALLBACK"] == 0,
                f"{label}: not in class-C")
        await check_bands(b, c, fit, label)
        search = [t["cc"] for t in b.transitions if t["state"] == CLASSC]
        c.note(f"{label}: search {search}, final band {b.out['CC']}")


@case
async def start_9mhz(dut, c):
    fit = model_fit()
    cc, _, _ = fit.presets()
    at_centre = float(fit.frequency(cc, CENTRE_CF, 16))
    for error in (9e6, -9e6):
        b = bench(dut, fit)
        n = await preset_acquire(b, fit, cfi=CENTRE_CF, cff=0,
                                 offset_hz=F0 + error - at_centre, limit=ACQUIRE_LIMIT)
        label = f"{error / 1e6:+.0f} MHz"
        if n is None:
            late = await b.run_until(locked, 3000)
            c.check(False, f"{label}: no lock within {ACQUIRE_LIMIT} cycles "
                           f"({'none' if late is None else ACQUIRE_LIMIT + late} in all, "
                           f"band {b.out['CC']})")
        else:
            c.check(True, label)
            c.figures[f"logic_lock_9mhz_{'fast' if error > 0 else 'slow'}_us"] = \
                n * PERIOD_PS * 1e-6
            c.note(f"{label}: lock after {n} cycles")


@case
async def gear_shift(dut, c):
    fit = model_fit()
    b = bench(dut, fit)
    n = await preset_acquire(b, fit, cfi=CENTRE_CF, cff=0, limit=ACQUIRE_LIMIT)
    c.check(n is not None, f"no lock within {ACQUIRE_LIMIT} cycles")
    if n is None:
        return
    n = await b.run_until(lambda b: b.status.gear == GEAR_LOW, 1024)
    c.check(n is not None, "no shift to low gear")
    watch = PhaseWatch(b)
    lows, lols = await hold_lock(b, HOLD)
    watch.stop()
    peak = max(abs(x - TRIP_S * 1e12) for x in watch.errors)
    c.figures["logic_shift_peak_ps"] = peak
    c.check(lows == 0 and lols == 0, f"lock lost after the shift ({lows} low, {lols} lol)")
    c.check(peak <= 20.0, f"phase excursion {peak:.1f} ps over 20 ps")
    c.note(f"shift held {HOLD} cycles, peak {peak:.1f} ps, longest pd run {watch.longest}")


async def locked_low_gear(b, c, fit):
    n = await preset_acquire(b, fit, cfi=CENTRE_CF, cff=0, limit=ACQUIRE_LIMIT)
    c.check(n is not None, f"no lock within {ACQUIRE_LIMIT} cycles")
    if n is None:
        return False
    await settle_locked(b, c)
    return True


@case
async def step_keeps_lock(dut, c):
    fit = model_fit()
    b = bench(dut, fit)
    if not await locked_low_gear(b, c, fit):
        return
    for step in (20e-12, 0.0):
        watch = PhaseWatch(b)
        b.plant.ref_step_s = step
        lows, lols = await hold_lock(b, 1536)
        watch.stop()
        label = "20 ps step" if step else "20 ps step back"
        c.check(lows == 0 and lols == 0, f"{label}: lock lost ({lows} low, {lols} lol)")
        c.figures[f"logic_{'step' if step else 'step_back'}_pd_run"] = watch.longest
        c.note(f"{label}: longest pd run {watch.longest}")


@case
async def jump_raises_lol(dut, c):
    fit = model_fit()
    b = bench(dut, fit)
    if not await locked_low_gear(b, c, fit):
        return
    b.plant.dco_offset_hz += 2e6
    k0 = b.k
    n = await b.run_until(lambda b: len(b.lols) > 0, 1024)
    c.check(n is not None, "no loss of lock within 1024 cycles of a 2 MHz jump")
    if n is None:
        return
    c.figures["logic_jump_lol_cycles"] = n
    states = []
    m = await b.run_until(lambda b: (states.append(b.status.state) or True) and locked(b)
                          and b.status.state == LOCKED, RELOCK_LIMIT)
    c.check(BANDCHK in states and ACQUIRE in states,
            "loss of lock did not pass a band check into ACQUIRE")
    c.check(m is not None, f"no relock within {RELOCK_LIMIT} cycles")
    c.note(f"lol {n} cycles after the jump, relock after {m} more ({b.k - k0} in all)")


@case
async def fb_jitter(dut, c):
    fit = model_fit()
    b = bench(dut, fit)
    if not await locked_low_gear(b, c, fit):
        return
    b.plant.noise.div = 300e-12
    early = late = 0
    first = len(b.lols)

    def side(b):
        nonlocal early, late
        for e in b.edges:
            if -2e-9 < e - b.t_after <= 0:
                early += 1
            elif 0 < e - b.t_before < 2e-9:
                late += 1
    b.watch.append(side)
    lows, lols = await hold_lock(b, HOLD)
    c.check(early > 100 and late > 100, f"FB did not cross REF ({early} early, {late} late)")
    c.check(lols == 0 and lows == 0, f"{lols} loss-of-lock pulses, {lows} cycles unlocked "
                                     f"with FB jittered 300 ps rms")
    c.note(f"300 ps rms on FB over {HOLD} cycles: {early} rises before REF, {late} after; "
           f"no lol {len(b.lols) == first}")


def rail_watch(b, log):
    """Per cycle: state, RSTN, CF units, integer part and cycles at a rail in ACQUIRE."""
    run = [0]

    def watch(b):
        integer = b.out["acc"] >> 12
        run[0] = run[0] + 1 if integer in (0, 63) and b.status.state == ACQUIRE else 0
        log.append((b.status.state, b.out["RSTN"], b.out["cf"], integer, run[0],
                    b.out["LOCK"], b.out["CC"]))
    b.watch.append(watch)


def check_entries(c, log, label, want_rail=None):
    """A band step only after 256 cycles at the rail (the one toward the target when
    given), and every entry into ACQUIRE restarts the divider at CF 32."""
    steps = 0
    for i in range(1, len(log)):
        if log[i][0] == BANDCHK and log[i - 1][0] == ACQUIRE:
            steps += 1
            if want_rail is not None:
                c.check(log[i - 1][3] == want_rail, f"{label}: integrator at "
                                                    f"{log[i - 1][3]}, rail {want_rail} expected")
            c.check(log[i - 1][4] >= 256, f"{label}: band step after {log[i - 1][4]} "
                                          f"cycles at the rail")
        if log[i][0] == ACQUIRE and log[i - 1][0] == BANDCHK:
            after = log[i:i + 4]
            c.check(any(r[1] == 0 for r in after),
                    f"{label}: no divider restart at the entry into ACQUIRE")
            c.check(after[0][2] == CENTRE_CF, f"{label}: CF {after[0][2]} at entry")
    return steps


@case
async def rail_band_step(dut, c):
    fit = model_fit()
    cc, _, _ = fit.presets()
    at_centre = float(fit.frequency(cc, CENTRE_CF, 16))
    for error in (12e6, -12e6):
        b = bench(dut, fit)
        log = []
        rail_watch(b, log)
        offset = F0 + error - at_centre
        await preset_acquire(b, fit, cfi=CENTRE_CF, cff=0, offset_hz=offset)
        best, _ = nearest_band(fit, 0.0, b.plant.amp or fit.amp0_v, offset_hz=offset)
        n = await b.run_until(lambda b: locked(b) and b.status.state == LOCKED, COLD_LIMIT)
        label = f"{error / 1e6:+.0f} MHz from CF 32"
        c.check(n is not None and b.out["CC"] == best,
                f"{label}: no lock on band {best} within {COLD_LIMIT} cycles "
                f"(band {b.out['CC']})")
        steps = check_entries(c, log, label, want_rail=63 if error > 0 else 0)
        c.check(steps >= 1, f"{label}: no band step")
        c.note(f"{label}: {steps} band step, lock on band {b.out['CC']} after {n} cycles")


@case
async def far_band_start(dut, c):
    fit = model_fit()
    near, _, _ = fit.presets()
    for move in (2, -2):
        b = bench(dut, fit)
        log = []
        rail_watch(b, log)
        await preset_acquire(b, fit, cc=near + move, cfi=CENTRE_CF, cff=0)
        n = await b.run_until(lambda b: locked(b) and b.out["CC"] == near, COLD_LIMIT)
        label = f"start {move:+d} bands"
        c.check(n is not None, f"{label}: no lock on band {near} within {COLD_LIMIT} "
                               f"cycles (band {b.out['CC']})")
        false = sorted({r[6] for r in log if r[5] and r[6] != near})
        c.check(not false, f"{label}: LOCK rose on band {false}")
        check_entries(c, log, label)
        c.note(f"{label}: lock on band {b.out['CC']}")


@case
async def relock_enable(dut, c):
    fit = model_fit()
    cc, _, _ = fit.presets()
    at_centre = float(fit.frequency(cc, CENTRE_CF, 16))
    b = bench(dut, fit)
    log = []
    rail_watch(b, log)
    await preset_acquire(b, fit, cfi=CENTRE_CF, cff=0, offset_hz=F0 + 12e6 - at_centre)
    await b.write(CTRL, ctrl_word(relock=0))
    await b.run(1000)
    states = {r[0] for r in log}
    longest = max(r[4] for r in log)
    c.check(BANDCHK not in states, "band step with relock off")
    c.check(longest >= 512, f"integrator {longest} cycles at a rail with relock off, "
                            f"512 expected")
    await b.write(CTRL, ctrl_word())
    n = await b.run_until(lambda b: b.status.state == BANDCHK, 2000)
    c.check(n is not None, "no band step within 2000 cycles once relock was enabled")
    check_entries(c, log, "relock enabled", want_rail=63)
    c.note(f"{longest} cycles at a rail with relock off, band step {n} cycles after "
           f"relock was enabled")


@case
async def check_sweep(dut, c):
    base = model_fit()
    for k in range(8):
        b = bench(dut, base, seed=10 + k)
        await locked_low_gear(b, c, base)
        jump = (2 + k / 8) * band_step_hz(base, base.presets()[0])
        b.plant.dco_offset_hz += jump
        states = []
        n = await b.run_until(lambda b: (states.append(b.status.state) or True)
                              and BANDCHK in states and locked(b)
                              and b.status.state == LOCKED, RELOCK_LIMIT)
        label = f"jump {2 + k / 8:.3f} bands"
        c.check(n is not None, f"{label}: no relock within {RELOCK_LIMIT} cycles")
        best, err = nearest_band(base, 0.0, b.plant.amp, offset_hz=b.plant.dco_offset_hz)
        limit = band_step_hz(base, best) / 2 + band_slack_hz(base, best)
        cc = b.out["CC"]
        c.check(cc == best or err[cc] <= limit,
                f"{label}: check chose band {cc}, nearest {best} ({err[cc] / 1e6:.2f} MHz)")
    c.note("8 jumps of 2 to 2.875 bands in LOCKED, each relocked on the nearest band")


@case
async def unreachable_amplitude(dut, c):
    fit = out_of_reach(model_fit())
    b = bench(dut, fit)
    states = []
    b.watch.append(lambda b: states.append(b.status.state))
    n = await cold_start(b, limit=FALLBACK_LIMIT, P_AT=param("AT_MAX"))
    c.check(n is not None, f"no lock within {FALLBACK_LIMIT} cycles "
                           f"(state {state_name(b.status.state)})")
    c.check(AMP in states, "amplitude control never ran")
    c.check(b.out["CLASSB"] == 1, "did not end in class-B")
    c.check(b.out["FALLBACK"] == 1, "fallback bit not set")
    if n is None:
        return
    lock_us = b.since_release_us()
    c.figures["logic_fallback_lock_time_us"] = lock_us
    lows, lols = await hold_lock(b, HOLD)
    c.check(lows == 0 and lols == 0, f"lock not held ({lows} low, {lols} lol)")
    c.check(b.out["CLASSB"] == 1 and b.out["FALLBACK"] == 1, "left class-B")
    c.note(f"fallback, lock at {lock_us:.1f} us in class-B, held {HOLD} cycles")


@case
async def classc_no_start(dut, c):
    fit = model_fit()
    b = bench(dut, fit, classc_gain=0.0)
    states = []
    b.watch.append(lambda b: states.append(b.status.state))
    n = await cold_start(b, limit=FALLBACK_LIMIT)
    c.check(n is not None, f"no lock within {FALLBACK_LIMIT} cycles")
    c.check(AMP not in states, "amplitude control ran on a stopped core")
    c.check(b.out["CLASSB"] == 1 and b.out["FALLBACK"] == 1,
            f"class-B {b.out['CLASSB']} fallback {b.out['FALLBACK']}")
    lows, lols = await hold_lock(b, 1024)
    c.check(lows == 0 and lols == 0, f"lock not held ({lows} low, {lols} lol)")
    c.note("class-C never started, fallback to class-B, lock held 1024 cycles")


@case
async def stopped_tank(dut, c):
    fit = model_fit()
    for label, writes in (("locked", []),
                          ("loss of lock masked, relock off",
                           [(REG_LOLMASK, 1), (CTRL, ctrl_word(relock=0))])):
        b = bench(dut, fit)
        n = await cold_start(b)
        c.check(n is not None, f"{label}: no lock within {COLD_LIMIT} cycles")
        if n is None:
            continue
        await settle_locked(b, c, 256)
        for addr, data in writes:
            await b.write(addr, data)
        states = []
        b.watch.append(lambda b: states.append(b.status.state))
        # the class-C tank stops and does not start again by itself
        b.plant.classc_gain = 0.0
        n = await b.run_until(lambda b: b.out["FALLBACK"] == 1, STOP_LIMIT)
        c.check(n is not None, f"{label}: no fallback within {STOP_LIMIT} cycles of the stop")
        if n is None:
            continue
        c.figures[f"logic_stop_fallback_cycles{'' if not writes else '_masked'}"] = n
        c.check(b.out["CLASSB"] == 1 and b.out["TAIL"] == CLASSB_TAIL,
                f"{label}: restart in class-B {b.out['CLASSB']} at tail {b.out['TAIL']}, "
                f"class-B at {CLASSB_TAIL} expected")
        m = await b.run_until(lambda b: locked(b) and b.status.state == LOCKED,
                              FALLBACK_LIMIT)
        c.check(m is not None, f"{label}: no lock within {FALLBACK_LIMIT} cycles of the "
                               f"fallback (state {state_name(b.status.state)})")
        c.check(CLASSB in states and BANDCHK in states,
                f"{label}: no class-B start and band check after the stop")
        c.check(b.out["CLASSB"] == 1 and b.out["FALLBACK"] == 1
                and b.out["TAIL"] == CLASSB_TAIL,
                f"{label}: class-B {b.out['CLASSB']} fallback {b.out['FALLBACK']} "
                f"tail {b.out['TAIL']} at lock")
        if m is None:
            continue
        lows, lols = await hold_lock(b, 1024)
        c.check(lows == 0 and lols == 0, f"{label}: lock not held ({lows} low, {lols} lol)")
        c.note(f"{label}: fallback {n} cycles after the stop, class-B lock {m} after that")


@case
async def mode_force_b(dut, c):
    fit = model_fit()
    b = bench(dut, fit)
    states = []
    b.watch.append(lambda b: states.append(b.status.state))
    n = await cold_start(b, P_MODE=MODE_FORCEB)
    c.check(n is not None, f"no lock within {COLD_LIMIT} cycles")
    c.check(CLASSC not in states and AMP not in states, "left class-B")
    c.check(b.out["CLASSB"] == 1 and b.out["FALLBACK"] == 0,
            f"class-B {b.out['CLASSB']} fallback {b.out['FALLBACK']}")
    if n is not None:
        c.figures["logic_lock_time_classb_us"] = b.since_release_us()
        c.note(f"lock in class-B at {b.since_release_us():.2f} us")


@case
async def mode_force_c(dut, c):
    fit = out_of_reach(model_fit())
    b = bench(dut, fit)
    n = await cold_start(b, P_MODE=MODE_FORCEC, P_AT=param("AT_MAX"))
    c.check(n is not None, f"no lock within {COLD_LIMIT} cycles")
    c.check(b.out["CLASSB"] == 0 and b.out["FALLBACK"] == 0,
            f"class-B {b.out['CLASSB']} fallback {b.out['FALLBACK']}")
    c.check(b.out["TAIL"] == 63, f"tail {b.out['TAIL']}, 63 expected short of the target")
    c.note("target out of reach, class-C kept at tail 63 without fallback, lock")


@case
async def mode_open(dut, c):
    fit = model_fit()
    b = bench(dut, fit)
    if not await locked_low_gear(b, c, fit):
        return
    await b.write(CTRL, ctrl_word(mode=MODE_OPEN))
    await b.run(2)
    codes = (b.out["CC"], b.out["cf"], b.out["cp"], b.out["TAIL"], b.out["CLASSB"])
    state = b.status.state
    b.plant.dco_offset_hz += 1e6
    moved = 0
    for _ in range(512):
        await b.cycle()
        now = (b.out["CC"], b.out["cf"], b.out["cp"], b.out["TAIL"], b.out["CLASSB"])
        moved += now != codes or b.status.state != state
    c.check(moved == 0, f"codes or state moved in {moved} of 512 open-loop cycles")
    b.plant.dco_offset_hz -= 1e6
    await b.write(CTRL, ctrl_word())
    cfs = set()
    for _ in range(64):
        await b.cycle()
        cfs.add((b.out["cf"], b.out["cp"]))
    c.check(len(cfs) > 1, "the loop did not resume after open loop")
    c.note("codes and state held 512 cycles in open loop, loop resumed")


@case
async def overrides(dut, c):
    fit = model_fit()
    b = bench(dut, fit)
    if not await locked_low_gear(b, c, fit):
        return

    async def expect(word, regs, field, want, label):
        for addr, data in regs:
            await b.write(addr, data)
        await b.write(CTRL, word)
        await b.run(2)
        got = {f: b.out[f] for f in field}
        c.check(all(got[f] == w for f, w in zip(field, want)), f"{label}: {got}")

    await b.write(CTRL, ctrl_word(ovr_gear=1, gear=GEAR_STEP))
    cps = set()
    for _ in range(32):
        await b.cycle()
        cps.add(b.out["cp"])
    c.check(cps <= {0, 32} and len(cps) == 2, f"step gear CP {sorted(cps)}")
    await b.write(CTRL, ctrl_word(ovr_gear=1, gear=GEAR_HIGH))
    cps = set()
    for _ in range(32):
        await b.cycle()
        cps.add(b.out["cp"])
    c.check(cps == {16}, f"high gear forced, CP {sorted(cps)}")
    await expect(ctrl_word(ovr_cc=1), [(REG_CC, 17)], ("CC",), (17,), "CC override")
    await expect(ctrl_word(ovr_cf=1), [(REG_CF, 40)], ("cf",), (40,), "CF override")
    await expect(ctrl_word(ovr_cf=1), [(REG_CF, 100)], ("cf",), (64,), "CF override clamp")
    await expect(ctrl_word(ovr_cp=1), [(REG_CP, 5)], ("cp",), (5,), "CP override")
    await expect(ctrl_word(ovr_cp=1), [(REG_CP, 40)], ("cp",), (32,), "CP override clamp")
    await expect(ctrl_word(ovr_tail=1), [(REG_TAIL, 20 | 1 << 8)], ("TAIL", "CLASSB"),
                 (20, 1), "TAIL and CLASSB override")
    tail_max = param("TAIL_MAX")
    await expect(ctrl_word(ovr_tail=1), [(REG_TAIL, 63)], ("TAIL", "CLASSB"),
                 (tail_max, 0), f"TAIL override held at TAIL_MAX = {tail_max}")
    c.check(b.out["cf_therm"] == 1 and b.not_therm == 0, "CF or CP not a thermometer code")

    # back to the loop's own codes and lock
    await b.write(CTRL, ctrl_word())
    n = await b.run_until(lambda b: locked(b) and b.status.state == LOCKED, RELOCK_LIMIT)
    c.check(n is not None, "no lock after the overrides were released")
    c.note("gear, CC, CF, CP, TAIL and class overrides with their clamps, relock after")


@case
async def register_fields(dut, c):
    fit = model_fit()
    b = bench(dut, fit)
    if not await locked_low_gear(b, c, fit):
        return

    # read back every writable register, AT and TAIL held at their limits; the loop's
    # gains go back at once, since a low-gear integral step of 0x123 detunes the tank
    # by about 1 MHz within the read-back
    at_max, tail_max = param("AT_MAX"), param("TAIL_MAX")
    for addr, data, want, back in ((REG_KI_HI, 0xABC, 0xABC, 1280),
                                   (REG_KI_LO, 0x123, 0x123, 5),
                                   (REG_KP, 3, 3, 1),
                                   (REG_LOCKWIN, 0xBEEF, 0xBEEF, None),
                                   (REG_AT, 7, min(7, at_max), None),
                                   (REG_AT, at_max + 1, at_max, None),
                                   (REG_AT, 15, at_max, None),
                                   (REG_CC, 45, 45, None), (REG_CF, 100, 64, None),
                                   (REG_CP, 33, 32, None),
                                   (REG_TAIL, 0x12A, 0x100 | min(0x2A, tail_max), None),
                                   (REG_TAIL, 0x13F, 0x100 | tail_max, None),
                                   (REG_LOLMASK, 1, 1, None), (REG_LOLMASK, 0, 0, None)):
        await b.write(addr, data)
        got = await b.read(addr)
        if back is not None:
            await b.write(addr, back)
        c.check(got == want, f"register {addr}: wrote {data:#x}, read {got:#x}, "
                             f"{want:#x} expected")
    await b.write(REG_LOCKWIN, 256)
    c.check(await b.read(CTRL) == ctrl_word(), "control word after reset")

    # AT drives the peak detector's target, held at AT_MAX
    await b.write(REG_AT, 6)
    await b.run(1)
    c.check(b.out["AT"] == min(6, at_max), f"AT {b.out['AT']}, {min(6, at_max)} expected")
    await b.write(REG_AT, 13)
    await b.run(1)
    c.check(b.out["AT"] == at_max, f"AT {b.out['AT']} for a write of 13, {at_max} expected")
    await b.write(REG_AT, 8)

    # kp sets the low gear's proportional step
    await b.write(REG_KP, 3)
    cps = set()
    for _ in range(64):
        await b.cycle()
        cps.add(b.out["cp"])
    c.check(cps == {13, 19}, f"kp 3: CP {sorted(cps)}")
    await b.write(REG_KP, 1)

    # status words against the outputs and the integrator
    await b.run(4)
    codes, codes2, acc = await b.read(CODES), await b.read(CODES2), await b.read(ACC)
    c.check(codes & 0x3F == b.out["CC"], f"status CC {codes & 0x3F}, output {b.out['CC']}")
    c.check(codes2 >> 12 & 1 == b.out["CLASSB"] and codes2 >> 6 & 0x3F == b.out["TAIL"],
            f"status class and tail {codes2:#x}")
    c.check(abs((acc >> 10) - (b.out["acc"] >> 12)) <= 1, f"status integrator {acc:#x}")
    band = await b.read(BAND_B)
    c.check(band == b.out["CC"], f"class-B band {band}, locked band {b.out['CC']}")

    # the loss-of-lock mask, the sticky bit and its clear
    await b.write(REG_LOLMASK, 1)
    b.plant.dco_offset_hz += 2e6
    first = len(b.lols)
    await b.run(1024)
    c.check(len(b.lols) == first, "loss of lock while masked")
    await b.write(REG_LOCKWIN, 0)
    await b.write(REG_LOLMASK, 0)
    n = await b.run_until(lambda b: len(b.lols) > first, 1024)
    c.check(n is not None, "no loss of lock once unmasked")
    await b.run(1)
    c.check(b.status.lol == 1, "sticky loss-of-lock bit not set")
    await b.write(STATUS, 1 << 5)
    await b.run(1)
    c.check(b.status.lol == 0, "sticky loss-of-lock bit not cleared")

    # lock window 0 never declares lock, 16 does
    n = await b.run_until(locked, 1500)
    c.check(n is None, "lock declared with a window of 0")
    await b.write(REG_LOCKWIN, 16)
    n = await b.run_until(lambda b: locked(b) and b.status.state == LOCKED, 1500)
    c.check(n is not None, "no lock with a window of 16")
    await b.write(REG_LOCKWIN, 256)
    await b.run(600)

    # enable off returns to RESET with the oscillator off and the divider held
    await b.write(CTRL, ctrl_word(en=0))
    await b.run(2)
    c.check(b.status.state == 0 and b.out["EN"] == 0 and b.out["RSTN"] == 0,
            f"enable off: state {state_name(b.status.state)} EN {b.out['EN']} "
            f"RSTN {b.out['RSTN']}")
    b.plant.dco_offset_hz = 0.0
    await b.write(CTRL, ctrl_word())
    states = []
    n = await b.run_until(lambda b: (states.append(b.status.state) or True) and locked(b),
                          COLD_LIMIT)
    c.check(BIAS in states and n is not None, "no new cold start to lock after enable")
    c.note("read back, AT, kp, status words, mask, sticky bit, lock window, enable")


@case
async def reset_in_lock(dut, c):
    fit = model_fit()
    b = bench(dut, fit)
    n = await cold_start(b)
    c.check(n is not None, f"no lock within {COLD_LIMIT} cycles")
    await b.run(300)
    presets = dict(P_CC=20, P_CFI=12, P_TAIL=33, P_CLASSB=1, P_AT=12)
    b.presets(**presets)
    b.dut.ARSTN.value = 0
    seen = []
    for _ in range(6):
        await b.cycle()
        o = b.out
        seen.append((o["CC"], o["cf"], o["cp"], o["TAIL"], o["CLASSB"], o["AT"], o["RSTN"],
                     o["EN"], o["LOCK"], o["FALLBACK"]))
    want = (20, 12, 16, min(33, param("TAIL_MAX")), 1, param("AT_MAX"), 0, 0, 0, 0)
    c.check(all(s == want for s in seen[1:]), f"outputs in reset {seen[-1]}, {want} expected")
    b.presets(P_CC=32, P_CFI=32, P_TAIL=32, P_CLASSB=1, P_AT=8)
    b.dut.ARSTN.value = 1
    b.release_k = b.k
    states = []
    n = await b.run_until(lambda b: (states.append(b.status.state) or True) and locked(b),
                          COLD_LIMIT)
    c.check(BIAS in states, "the sequence did not restart from BIAS")
    c.check(n is not None, f"no lock within {COLD_LIMIT} cycles of the release")
    c.check(b.unknown == 0, f"{b.unknown} cycles with unknown outputs")
    c.note("presets on every output in reset, a new cold start to lock after it")
