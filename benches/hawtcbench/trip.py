import numpy as np

from . import common

# the tank is an ideal 3.2 GHz source, so FB's period is exactly T_REF and each REF
# cycle can carry its own offset
T_REF = 10e-9
EDGE = 50e-12
T_RSTN = 3e-9
T_FIRST = 5e-9
TMAX = 5e-12
COARSE = [4e-12 * k for k in range(-5, 6)]
N_FINE = 11
DISORDER_PS = 0.5


def _pwl(edges, vdd):
    pts = [(0.0, 0.0)]
    for e in edges:
        pts += [(e - EDGE / 2, 0.0), (e + EDGE / 2, vdd),
                (e + T_REF / 2 - EDGE / 2, vdd), (e + T_REF / 2 + EDGE / 2, 0.0)]
    return "\n+ ".join(f"{t:.9g} {v:.4g}" for t, v in pts)


def _run(tag, cells_path, edges, amp, vct):
    vdd = common.vdd()
    wd = common.workdir("trip")
    out = wd / f"trip_{tag}.dat"
    if out.exists():
        out.unlink()
    tstop = edges[-1] + 0.9 * T_REF
    deck = common.render(
        common.ROOT / "benches/bbpd_trip.sp", wd / f"trip_{tag}.sp",
        CELLS=str(cells_path), VCT=f"{vct:.5g}", AMP=f"{amp / 2:.5g}",
        T_RSTN=f"{T_RSTN:.6g}", T_RSTN1=f"{T_RSTN + EDGE:.6g}",
        REF_PWL=_pwl(edges, vdd), TMAX=f"{TMAX:.4g}", TSTOP=f"{tstop:.9g}",
        OUT=out.name, Q1=f"{vdd:.4g}", Q1B=f"{vdd - 0.4:.4g}")
    common.run(deck, expect=["trip_tstop"])
    t, (ref, fb, pd) = common.read_wrdata(out)
    if t[-1] < 0.999 * tstop:
        raise common.BenchError(f"trip_{tag}: transient stopped at {t[-1]:.4g} s")
    return t, ref, fb, pd


def _cycles(t, ref, fb, pd, edges, first):
    """offset and PD of each REF edge from index first on"""
    vdd = common.vdd()
    rc = common.crossings(t, ref, vdd / 2)
    fc = common.crossings(t, fb, vdd / 2)
    out = []
    for e in edges[first:]:
        r = rc[np.abs(rc - e) < 1e-9]
        if len(r) != 1:
            raise common.BenchError(f"trip: REF edge near {e:.6g} s not found")
        f = fc[np.abs(fc - r[0]) < T_REF / 2]
        if len(f) != 1:
            raise common.BenchError(f"trip: {len(f)} FB rises near REF at {r[0]:.6g} s")
        p = float(np.interp(r[0] + 0.75 * T_REF, t, pd))
        if 0.1 * vdd < p < 0.9 * vdd:
            raise common.BenchError(f"trip: PD at {p:.3f} V, not at a rail, after "
                                    f"REF at {r[0]:.6g} s")
        out.append((f[0] - r[0], int(p > vdd / 2)))
    return out


def bracket(points):
    """largest offset with PD = 1 and smallest with PD = 0

    decisions out of order within DISORDER_PS give the disordered span instead
    """
    common.finite("trip: offsets", [x for x, _ in points], n=0)
    if any(p not in (0, 1) for _, p in points):
        raise common.BenchError("trip: a decision that is not 0 or 1")
    ones = [x for x, p in points if p == 1]
    zeros = [x for x, p in points if p == 0]
    if not ones or not zeros:
        raise common.BenchError("trip: the sweep did not show both decisions")
    a, b = max(ones), min(zeros)
    if a > b:
        if (a - b) * 1e12 > DISORDER_PS:
            raise common.BenchError(f"trip: PD out of order over {(a - b) * 1e12:.3f} ps")
        a, b = b, a
    return a, b


def measure(cells_path, amp, vct):
    """trip and the width of its last bracket, in seconds"""
    probe = [T_FIRST + k * T_REF for k in range(3)]
    t, ref, fb, pd = _run("phase", cells_path, probe, amp, vct)
    vdd = common.vdd()
    fc = common.crossings(t, fb, vdd / 2)
    fc = fc[fc > T_RSTN]
    rc = common.crossings(t, ref, vdd / 2)
    if len(fc) == 0 or len(rc) == 0:
        raise common.BenchError("trip: FB or REF never rose in the phase run")
    driver = rc[0] - probe[0]
    phase = (fc[0] - driver) % T_REF
    base = [phase + k * T_REF for k in range(1, 40)]

    def sweep(tag, dts):
        edges = base[:2] + [b + d for b, d in zip(base[2:], dts)]
        t, ref, fb, pd = _run(tag, cells_path, edges, amp, vct)
        return _cycles(t, ref, fb, pd, edges, 2)

    pts = sweep("coarse", COARSE)
    a, b = bracket(pts)
    # a later REF lowers FB - REF, so x = c - dt
    c = np.mean([x + d for (x, _), d in zip(pts, COARSE)])
    fine = list(c - np.linspace(a - 0.2e-12, b + 0.2e-12, N_FINE))
    pts += sweep("fine", fine)
    a, b = bracket(pts)
    return 0.5 * (a + b), b - a
