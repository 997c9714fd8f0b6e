import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RTL = ["rtl/hawtc_fbcnt.sv", "rtl/hawtc_bandcnt.sv", "rtl/hawtc_aac.sv", "rtl/hawtc_lock.sv",
       "rtl/hawtc_seq.sv", "rtl/hawtc_lf.sv", "rtl/hawtc_regs.sv", "rtl/hawtc_ctrl.sv"]
COSIM = RTL + ["rtl/hawtc_cosim.sv"]


def sh(cmd, **kw):
    p = subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True, **kw)
    return p.returncode, p.stdout + p.stderr


@pytest.mark.parametrize("top,files", [("hawtc_cosim", COSIM), ("hawtc_ctrl", RTL)])
def test_lint(top, files):
    rc, out = sh(["verilator", "--lint-only", "-Wall", "--top-module", top, *files])
    assert rc == 0 and "%Warning" not in out and "%Error" not in out, out


def test_synth():
    script = f"read_slang {' '.join(RTL)}; synth -top hawtc_ctrl; check -assert; stat"
    rc, out = sh(["yosys", "-p", script])
    assert rc == 0, out[-3000:]
    assert "ERROR" not in out, out[-3000:]
    assert not re.search(r"\$_?DLATCH", out, re.IGNORECASE), "synthesis made a latch"
    assert re.search(r"\$_DFF", out), "no flip-flops in the netlist"


def test_fb_clocks_one_counter(tmp_path):
    """FB clocks the 10 flip-flops of one Gray counter, the load the decks give it."""
    listing = tmp_path / "fb.txt"
    script = (f"read_slang {' '.join(RTL)}; synth -top hawtc_ctrl -flatten; "
              f"tee -o {listing} select -list w:FB %co1:+[C] c:* %i")
    rc, out = sh(["yosys", "-q", "-p", script])
    assert rc == 0, out[-3000:]
    cells = [x for x in listing.read_text().splitlines() if x.strip()]
    assert len(cells) == 10, cells


LIBERTY = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"


def test_synth_sky130():
    pdk = os.environ.get("PDK_ROOT", "")
    lib = Path(pdk) / LIBERTY
    assert pdk and lib.exists(), f"no liberty file at {lib}"
    netlist = ROOT / "build/tb/hawtc_ctrl_sky130.v"
    netlist.parent.mkdir(parents=True, exist_ok=True)
    script = (f"read_liberty -lib {lib}; read_slang {' '.join(RTL)}; synth -top hawtc_ctrl; "
              f"dfflibmap -liberty {lib}; abc -liberty {lib}; opt_clean; check -assert; "
              f"stat -liberty {lib}; write_verilog -noattr {netlist}")
    rc, out = sh(["yosys", "-p", script])
    assert rc == 0, out[-3000:]
    text = netlist.read_text()
    cells = set(re.findall(r"^\s*\\?(sky130_fd_sc_hd__\w+)\s", text, re.MULTILINE))
    assert any(c.startswith("sky130_fd_sc_hd__dfrtp") for c in cells), sorted(cells)
    latches = [c for c in cells if re.match(r"sky130_fd_sc_hd__(dl|sdl)", c)]
    assert not latches, f"latch cells in the mapped netlist: {latches}"
    assert not re.search(r"\$_\w+_", text), "cells left unmapped"


def test_reset_bench():
    """Every output known at every REF edge from reset on (Icarus)."""
    exe = ROOT / "build/tb/hawtc_reset_tb.vvp"
    exe.parent.mkdir(parents=True, exist_ok=True)
    rc, out = sh(["iverilog", "-g2012", "-o", str(exe), "-s", "hawtc_reset_tb",
                  "tb/hawtc_reset_tb.sv", *RTL])
    assert rc == 0, out[-3000:]
    rc, out = sh(["vvp", "-n", str(exe)])
    assert rc == 0, out[-3000:]
    assert re.search(r"^hawtc_reset_tb: PASS \d+ checks$", out, re.MULTILINE), out[-3000:]
    assert "FAIL" not in out, out[-3000:]


def test_sequencer_bench():
    """Cold start, fallback, band sweep, relock and loss-of-lock rules on a DCO model."""
    obj = ROOT / "build/tb/obj_seq"
    obj.mkdir(parents=True, exist_ok=True)
    rc, out = sh(["verilator", "--binary", "--timing", "-Wno-ZERODLY",
                  "--top-module", "hawtc_seq_tb", "--Mdir", str(obj), "-o", "hawtc_seq_tb",
                  "-CFLAGS", "-O1", "tb/hawtc_seq_tb.sv", *RTL])
    assert rc == 0, out[-3000:]
    rc, out = sh([str(obj / "hawtc_seq_tb")])
    assert rc == 0, out[-3000:]
    assert re.search(r"^hawtc_seq_tb: PASS \d+ checks$", out, re.MULTILINE), out[-3000:]
    assert "FAIL" not in out, out[-3000:]


def test_filter_bench():
    obj = ROOT / "build/tb/obj"
    obj.mkdir(parents=True, exist_ok=True)
    rc, out = sh(["verilator", "--binary", "--timing", "--top-module", "hawtc_lf_tb",
                  "--Mdir", str(obj), "-o", "hawtc_lf_tb", "-CFLAGS", "-O0",
                  "tb/hawtc_lf_tb.sv", *RTL])
    assert rc == 0, out[-3000:]
    rc, out = sh([str(obj / "hawtc_lf_tb")])
    assert rc == 0, out
    assert re.search(r"^hawtc_lf_tb: PASS \d+ checks$", out, re.MULTILINE), out
    assert "MISMATCH" not in out and "FAIL" not in out, out


def test_regs_at_limit_bench():
    """AT is held at AT_MAX by the registers."""
    obj = ROOT / "build/tb/obj_regs"
    obj.mkdir(parents=True, exist_ok=True)
    rc, out = sh(["verilator", "--binary", "--timing", "--top-module", "hawtc_regs_tb",
                  "--Mdir", str(obj), "-o", "hawtc_regs_tb", "-CFLAGS", "-O0",
                  "tb/hawtc_regs_tb.sv", "rtl/hawtc_regs.sv"])
    assert rc == 0, out[-3000:]
    rc, out = sh([str(obj / "hawtc_regs_tb")])
    assert rc == 0, out
    assert re.search(r"^hawtc_regs_tb: PASS \d+ checks$", out, re.MULTILINE), out
    assert "FAIL" not in out, out


# the filter for the smoke deck

def lf_reference(pd_at_edge, n_edges, release_edge, cfi, cff, gear=0, kp=1,
                 ki_hi=1280, ki_lo=5):
    """Fine and proportional units on after each REF edge 0 .. n_edges-1.

    RSTN rises at release_edge, PD at the next edge is discarded and the filter acts
    from release_edge + 2 on.
    """
    acc = cfi * 4096 + cff
    sd, lfsr = 0, 0xACE1
    cf, cp = cfi, 16
    out = []
    for k in range(n_edges):
        if k >= release_edge + 2:
            pd = pd_at_edge(k)
            ki = ki_hi if gear == 0 else ki_lo
            acc = min(max(acc + (ki if pd else -ki), 0), 64 * 4096 - 1)
            s = sd + (acc & 4095) + (lfsr & 1)
            carry, sd = s >> 12, s & 4095
            fb = ((lfsr >> 15) ^ (lfsr >> 13) ^ (lfsr >> 12) ^ (lfsr >> 10)) & 1
            lfsr = ((lfsr << 1) | fb) & 0xFFFF
            prop = (2 if pd else -2) if gear == 0 else 0
            cf = min(max((acc >> 12) + carry + prop, 0), 64)
            pcp = {0: 0, 1: kp, 2: 16}[gear]
            cp = min(max(16 + (pcp if pd else -pcp), 0), 32)
        out.append((cf, cp))
    return out


def test_cosim_smoke():
    rc, out = sh(["make", "--no-print-directory", "-f", "rtl/cosim.mk", "cosim"])
    assert rc == 0, out[-3000:]
    so = Path(out.strip().splitlines()[-1])
    assert so.is_absolute() and so.exists() and so.name == "hawtc_cosim.so", out[-2000:]

    rc, out = sh([sys.executable, "benches/hawtc_bench.py", "deck", "benches/cosim_smoke.sp",
                  "--corner", "tt"])
    assert rc == 0, out[-3000:]
    figs = {m.group(1): float(m.group(2)) for m in
            re.finditer(r"^(\w+) = ([-+0-9.eE]+)$", out, re.MULTILINE)}

    # presets before the first REF edge
    want = {"en_t0": 1, "rstn_t0": 0, "cc_t0": 31, "tail_t0": 20, "at_t0": 8,
            "classb_t0": 0, "cf_t0": 32, "cp_t0": 16, "cf0_t0": 1, "cf63_t0": 0,
            "lock_t0": 0, "fallback_t0": 0, "cc_end": 31, "en_end": 1}
    for name, val in want.items():
        assert name in figs, f"smoke deck printed no {name}"
        assert abs(figs[name] - val) < 0.02, f"{name} = {figs[name]}, expected {val}"
    # RSTN rises at the first REF edge after ARSTN (22 ns): the edge at 25 ns
    assert 25.0 < figs["rstn_rise_ns"] < 25.3, figs.get("rstn_rise_ns")

    # pd 1 until 150 ns, then alternating
    def pd(k):
        return 1 if k < 15 else (k - 15) % 2
    ref = lf_reference(pd, 39, release_edge=2, cfi=32, cff=0x800)
    for k, (cf, cp) in enumerate(ref):
        for name, val in ((f"cf_e{k}", cf), (f"cp_e{k}", cp)):
            assert name in figs, f"smoke deck printed no {name}"
            assert abs(figs[name] - val) < 0.02, f"{name} = {figs[name]}, expected {val}"
    # the fine code left its preset
    assert len({cf for cf, _ in ref}) > 3
