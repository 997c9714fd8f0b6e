"""The logic's cold start against the model fitted at a corner."""
import json
import os
import pickle
import sys
import tempfile
from pathlib import Path

TB = Path(__file__).resolve().parent
ROOT = TB.parent
for p in (str(ROOT), str(TB)):
    if p not in sys.path:
        sys.path.insert(0, p)

from model import ModelError  # noqa: E402
from model.fit import CornerFit  # noqa: E402

LIMIT = 8000
HOLD = 512
KEYS = ("lock_time_us", "locked", "classc_final", "fallback", "final_tail", "final_cc",
        "final_cf")


def run(fit, classb=False, seed=1, work=None, sim="icarus"):
    """Cold start from reset to LOCK, then HOLD cycles more, forced to class-B when
    classb is set. Returns the KEYS of the result, lock_time_us None without lock."""
    if not isinstance(fit, CornerFit):
        raise ModelError(f"cold start needs a CornerFit, not {type(fit).__name__}")
    fit.check()
    fit.require_noise()
    if classb:
        fit.require_noise().dco(True)
    if work is None:
        base = os.environ.get("SIGNOFF_DIR") or None
        work = tempfile.mkdtemp(prefix=f"cold_start_{fit.corner}_", dir=base)
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    fit_path = work / "fit.pickle"
    out_path = work / "cold_start.json"
    out_path.unlink(missing_ok=True)
    fit_path.write_bytes(pickle.dumps(fit))

    import run_logic
    run_logic.simulate(work, "cold_cases", ["cold_start_run"], sim=sim,
                       env={"COLD_FIT": str(fit_path), "COLD_OUT": str(out_path),
                            "COLD_CLASSB": str(int(bool(classb))), "COLD_SEED": str(seed),
                            "COLD_LIMIT": str(LIMIT), "COLD_HOLD": str(HOLD)})
    if not out_path.is_file():
        raise RuntimeError(f"the cold-start simulation gave no result (see {work / 'sim.log'})")
    result = json.loads(out_path.read_text())
    missing = [k for k in KEYS if k not in result]
    if missing:
        raise RuntimeError(f"the cold-start result lacks {missing}")
    return {k: result[k] for k in KEYS}
