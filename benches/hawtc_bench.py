#!/usr/bin/env python3
import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from hawtcbench import common  # noqa: E402


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("what", choices=["blocks", "loop", "deck"])
    ap.add_argument("file", nargs="?")
    ap.add_argument("--corner", default=None)
    ap.add_argument("--behav", default="none")
    ap.add_argument("--full", action="store_true")
    ap.add_argument("--schematic-banks", action="store_true",
                    help="simulate the drawn banks' schematics outside signoff")
    a = ap.parse_args()
    if a.schematic_banks:
        if "SIGNOFF_NETLIST" in os.environ:
            common.fail("--schematic-banks: signoff gives the netlists")
        os.environ["HAWTC_SCHEMATIC_BANKS"] = "1"
    if a.corner:
        if "SIGNOFF_CORNER" in os.environ and os.environ["SIGNOFF_CORNER"] != a.corner:
            common.fail("--corner differs from $SIGNOFF_CORNER")
        os.environ["SIGNOFF_CORNER"] = a.corner
    try:
        common.say_netlists(a.what)
        if a.what == "deck":
            if not a.file:
                common.fail("deck needs a template file")
            out = common.workdir("deck") / Path(a.file).name
            figs = common.run(common.render(a.file, out))
            for k, v in figs.items():
                common.say(k, v)
        elif a.what == "blocks":
            from hawtcbench import blocks
            blocks.main()
        else:
            from hawtcbench import loop
            loop.main(a.behav, a.full)
    except common.BenchError as e:
        common.fail(str(e))


if __name__ == "__main__":
    main()
