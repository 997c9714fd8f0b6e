import os
import re
import resource
import subprocess
import sys
import threading
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))
import model  # noqa: E402

COMBINED = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined"
STDCELLS = COMBINED.parents[1] / "libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

# leaf blocks
CELLS = ["hawtc_coil", "hawtc_tankreg", "hawtc_dco_core", "hawtc_dco_coarse",
         "hawtc_dco_fine", "hawtc_dco_prop", "hawtc_peakdet", "hawtc_div2_cml",
         "hawtc_div16", "hawtc_bbpd", "hawtc_clkbuf", "hawtc_bias"]

# drawn blocks: outside signoff their netlists from `make layout` stand in for the
# schematics, which only HAWTC_SCHEMATIC_BANKS=1 (--schematic-banks) brings back
DRAWN = ["hawtc_dco_coarse", "hawtc_dco_fine"]

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


class BenchError(RuntimeError):
    """a simulation failed, a measure found nothing or a figure is missing"""


def finite(where, *arrays, n=1):
    """raises BenchError unless each of arrays holds at least n numbers, all finite"""
    model.finite(where, *arrays, n=n, error=BenchError)


def corners():
    limits = tomllib.loads((ROOT / "signoff/hawtc.limits.toml").read_text())
    return {c["name"]: c for c in limits["corner"]}


def corner_name():
    return os.environ.get("SIGNOFF_CORNER", "tt")


def header_text(name):
    """models header of a corner, as signoff writes it"""
    c = corners()[name]
    rc = {"high": "high", "low": "low"}
    res = rc.get(c.get("res", ""), "typical")
    cap = rc.get(c.get("cap", ""), "typical")
    pres = {"high": "high", "low": "low"}.get(c.get("res", ""), "nom")
    pcap = {"high": "high", "low": "low"}.get(c.get("cap", ""), "nom")
    p = c["process"]
    inc = [f"continuous/parameters_fet_{p}.spice",
           f"continuous/parameters_res_{pres}.spice",
           f"continuous/parameters_cap_{pcap}.spice",
           "continuous/models_global.spice", "continuous/models_fet.spice",
           "continuous/models_bjt.spice", "continuous/models_diodes.spice",
           "continuous/models_resistors.spice", "continuous/models_capacitors.spice",
           f"corners/{p}.spice", f"corners/{p}/specialized_cells.spice",
           f"rescap/res_{res}__cap_{cap}.spice", f"rescap/res_{res}__cap_{cap}__lin.spice"]
    lines = [f"* {name}", ".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0",
             ".param corner_factor=1", ".param process_mc_factor=1",
             ".param mismatch_factor=1"]
    lines += [f".include {COMBINED / i}" for i in inc]
    lines += [".option seed=1 ", f".temp {c['temp']}", f".param vdd={c['vdd']}"]
    return "\n".join(lines) + "\n"


def _write(path, text):
    # rename a whole copy over the file, since the bench's threads share these files
    # and an ngspice run reading one while it is rewritten in place reads it partial
    path = Path(path)
    if not path.exists() or path.read_text() != text:
        tmp = path.with_name(f".{path.name}.{os.getpid()}.{threading.get_ident()}")
        tmp.write_text(text)
        os.replace(tmp, path)
    return path


def workdir(sub=None):
    base = Path(os.environ["SIGNOFF_DIR"]) if "SIGNOFF_DIR" in os.environ else \
        ROOT / "build/bench" / corner_name()
    d = base / sub if sub else base
    d.mkdir(parents=True, exist_ok=True)
    _write(d / ".spiceinit", SPICEINIT)
    return d


def header_path():
    if "SIGNOFF_HEADER" in os.environ:
        return Path(os.environ["SIGNOFF_HEADER"])
    return _write(workdir() / "header.spice", header_text(corner_name()))


def schematic_banks():
    return os.environ.get("HAWTC_SCHEMATIC_BANKS", "") == "1"


def cell_file(c):
    """the netlist of leaf block c outside signoff: the extracted one of a drawn
    block, its parallel devices merged, else the schematic. a drawn block without
    its extracted netlist stops the bench unless the schematic is asked for"""
    sch = ROOT / "circuits" / f"{c}.sp"
    if c not in DRAWN or schematic_banks():
        return sch
    x = ROOT / "build/extracted" / f"{c}.merged.spice"
    if not x.exists():
        raise BenchError(f"{c}: no extracted netlist {x}; run make layout, or pass "
                         f"--schematic-banks to simulate the schematic")
    return x


def drawn_netlists():
    """drawn block -> the netlist its decks simulate, in words"""
    out = {}
    if "SIGNOFF_NETLIST" in os.environ:
        src = Path(os.environ["SIGNOFF_NETLIST"])
        if not src.exists():
            raise BenchError(f"cells netlist {src} missing")
        text = src.read_text()
        for c in DRAWN:
            if not re.search(rf"^\.subckt\s+{c}\s", text, re.IGNORECASE | re.MULTILINE):
                raise BenchError(f"cell {c} not in {src}")
            m = re.search(rf"^\*\s*{c},\s*(extracted[^\n]*)\n(?:\*[^\n]*\n)*"
                          rf"\.subckt\s+{c}\s", text, re.IGNORECASE | re.MULTILINE)
            out[c] = f"{m.group(1) if m else 'schematic'}, in signoff's {src}"
        return out
    for c in DRAWN:
        f = cell_file(c)
        kind = "schematic" if f.parent.name == "circuits" else "extracted, merged"
        out[c] = f"{kind}, {f}"
    return out


def say_netlists(bench):
    for c, what in drawn_netlists().items():
        print(f"{bench}: {c} netlist: {what}", file=sys.stderr, flush=True)


def cells_path():
    """signoff's leaf netlist, or the circuits concatenated"""
    if "SIGNOFF_NETLIST" in os.environ:
        return Path(os.environ["SIGNOFF_NETLIST"])
    p = workdir() / "cells.spice"
    parts = []
    for c in CELLS:
        f = cell_file(c)
        if not f.exists():
            raise BenchError(f"cell {c} has no schematic {f}")
        parts.append(f.read_text())
    return _write(p, "\n".join(parts))


def vdd():
    if "SIGNOFF_VDD" in os.environ:
        return float(os.environ["SIGNOFF_VDD"])
    return float(corners()[corner_name()]["vdd"])


def render(template, out, **subs):
    """copy a deck template, replacing @KEY@ tokens"""
    text = Path(template).read_text() if Path(template).exists() else template
    if "@HEADER@" in text and "HEADER" not in subs:
        subs["HEADER"] = str(header_path())
    if "@CELLS@" in text and "CELLS" not in subs:
        subs["CELLS"] = str(cells_path())
    subs.setdefault("ROOT", str(ROOT))
    if "@STDCELLS@" in text:
        subs.setdefault("STDCELLS", str(STDCELLS))
    for k, v in subs.items():
        text = text.replace(f"@{k}@", str(v))
    left = re.findall(r"@[A-Z_0-9]+@", text)
    if left:
        raise BenchError(f"deck {out}: tokens not replaced: {sorted(set(left))}")
    Path(out).write_text(text)
    return Path(out)


FIG = re.compile(r"^\s*([A-Za-z_][A-Za-z_0-9]*)\s*=\s*([-+0-9.eE]+)\s*$")
BAD = re.compile(r"(^|\s)(error|fatal|aborted|failed|singular|timestep too small)",
                 re.IGNORECASE)


def run(deck, expect=(), timeout=None):
    """run ngspice beside the deck and return its 'name = number' lines as a dict.
    an exit code, an error line or a missing figure of expect raises BenchError"""
    deck = Path(deck)
    log = deck.with_suffix(".log")
    _write(deck.parent / ".spiceinit", SPICEINIT)
    try:
        p = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent,
                           capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired as e:
        raise BenchError(f"{deck.name}: ngspice ran past {timeout} s") from e
    out = p.stdout + "\n" + p.stderr
    log.write_text(out)
    if p.returncode != 0:
        raise BenchError(f"{deck.name}: ngspice exited {p.returncode}; see {log}")
    for line in out.splitlines():
        low = line.lower()
        if BAD.search(line) and "warning" not in low and "errors" not in low:
            raise BenchError(f"{deck.name}: '{line.strip()}'; see {log}")
    figs = {}
    for line in p.stdout.splitlines():
        m = FIG.match(line)
        if m:
            figs[m.group(1).lower()] = float(m.group(2))
    missing = [e for e in expect if e.lower() not in figs]
    if missing:
        raise BenchError(f"{deck.name}: no figure {missing}; see {log}")
    return figs


def read_wrdata(path):
    """time and y columns of a wrdata file (x y x y ...)"""
    path = Path(path)
    if not path.exists() or path.stat().st_size == 0:
        raise BenchError(f"waveform {path} was not written")
    try:
        d = np.loadtxt(path, ndmin=2)
    except ValueError as e:
        raise BenchError(f"waveform {path}: {e}") from None
    if d.shape[1] < 2 or d.shape[1] % 2:
        raise BenchError(f"waveform {path}: {d.shape[1]} columns, not x y pairs")
    finite(f"waveform {path}", d)
    return d[:, 0], [d[:, i] for i in range(1, d.shape[1], 2)]


def crossings(t, v, level=0.0, rising=True):
    """times where v crosses level, interpolated"""
    if np.shape(t) != np.shape(v) or np.ndim(t) != 1:
        raise BenchError(f"crossings: times {np.shape(t)} against values {np.shape(v)}")
    finite("crossings", t, v, n=2)
    finite("crossings: level", level)
    s = v - level
    if rising:
        i = np.nonzero((s[:-1] < 0) & (s[1:] >= 0))[0]
    else:
        i = np.nonzero((s[:-1] > 0) & (s[1:] <= 0))[0]
    return t[i] - s[i] * (t[i + 1] - t[i]) / (s[i + 1] - s[i])


def freq(t, v, t0, t1, level=0.0):
    """mean frequency from the rising crossings between t0 and t1"""
    finite("freq: window", t0, t1)
    c = crossings(t, v, level)
    c = c[(c >= t0) & (c <= t1)]
    if len(c) < 3:
        raise BenchError(f"fewer than 3 edges between {t0:.3g} and {t1:.3g} s")
    return (len(c) - 1) / (c[-1] - c[0])


def cpu_s():
    """CPU seconds of this process and of its finished children, the simulators"""
    own = resource.getrusage(resource.RUSAGE_SELF)
    sims = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + sims.ru_utime + sims.ru_stime


def say(name, value):
    """print a figure the way signoff reads it"""
    print(f"{name} = {value:.6g}", flush=True)


def note(msg):
    """a finding that a figure carries, printed beside the figures"""
    print(f"hawtc_bench: {msg}", file=sys.stderr, flush=True)


def fail(msg):
    print(f"hawtc_bench: {msg}", file=sys.stderr, flush=True)
    sys.exit(1)
