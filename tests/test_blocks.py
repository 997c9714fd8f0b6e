import sys
import threading
import time
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
from hawtcbench import blocks, common, noise  # noqa: E402


def test_a_task_waits_for_its_inputs():
    order, lock = [], threading.Lock()

    def step(name, value, pause=0.0):
        def run(*inputs):
            time.sleep(pause)
            with lock:
                order.append(name)
            return value + sum(inputs)
        return run

    got = blocks._parallel([("slow", step("slow", 1, 0.2), []),
                            ("after", step("after", 10), ["slow"]),
                            ("free", step("free", 100), [])])
    assert got == {"slow": 1, "after": 11, "free": 100}
    assert order.index("after") > order.index("slow")
    # the second thread takes the free task while the first runs
    assert order.index("free") < order.index("slow")


def test_a_failed_task_fails_the_run():
    def bad():
        raise common.BenchError("no figure")

    ran = []
    with pytest.raises(common.BenchError):
        blocks._parallel([("bad", bad, []),
                          ("after", lambda _: ran.append(1), ["bad"])])
    assert not ran


def test_noise_takes_the_lock_band_codes():
    got = noise.classes(dict(cc=52, cf=33))
    assert {p["cc"] for p in got.values()} == {52}
    assert {p["cf"] for p in got.values()} == {33}
    assert got["classc"]["classb"] == 0 and got["classb"]["classb"] == 1


def test_an_equal_file_is_not_rewritten(tmp_path):
    p = common._write(tmp_path / "header.spice", "* tt\n")
    stamp = p.stat().st_mtime_ns
    time.sleep(0.01)
    common._write(p, "* tt\n")
    assert p.stat().st_mtime_ns == stamp
    common._write(p, "* ss\n")
    assert p.read_text() == "* ss\n"
    assert [f.name for f in tmp_path.iterdir()] == ["header.spice"]
