import json
import os
import pickle
from pathlib import Path

import cocotb

from harness import MODE_AUTO, MODE_FORCEB, Bench
from model.loop import Noise, Plant
from plants import quick


@cocotb.test()
async def cold_start_run(dut):
    fit = quick(pickle.loads(Path(os.environ["COLD_FIT"]).read_bytes()))
    classb = os.environ["COLD_CLASSB"] == "1"
    seed = int(os.environ["COLD_SEED"])
    plant = Plant(fit, seed=seed)
    if classb:
        plant.noise = Noise(fit, seed, classb=True)
    b = Bench(dut, plant)
    await b.reset(P_MODE=MODE_FORCEB if classb else MODE_AUTO)
    n = await b.run_until(lambda b: b.out["LOCK"] == 1, int(os.environ["COLD_LIMIT"]))
    lock_us = b.since_release_us() if n is not None else None
    await b.run(int(os.environ["COLD_HOLD"]))
    o = b.out
    result = dict(lock_time_us=lock_us, locked=n is not None and o["LOCK"] == 1,
                  classc_final=int(o["CLASSB"] == 0), fallback=o["FALLBACK"],
                  final_tail=o["TAIL"], final_cc=o["CC"], final_cf=o["cf"],
                  transitions=b.transitions)
    Path(os.environ["COLD_OUT"]).write_text(json.dumps(result))
