"""the extracted netlist of a drawn bank with its parallel devices of one size merged
into one device with m, and its parallel capacitors summed, for simulation.

    python3 layout/merge_parallel.py IN.spice OUT.spice
"""
import re
import sys
from collections import OrderedDict


class NetlistError(RuntimeError):
    pass


def _lines(text):
    out = []
    for ln in text.splitlines():
        if ln.startswith("+") and out:
            out[-1] += " " + ln[1:].strip()
        else:
            out.append(ln.rstrip())
    return out


def _params(words):
    p = OrderedDict()
    for w in words:
        k, eq, v = w.partition("=")
        if not eq:
            raise NetlistError(f"not a parameter: {w}")
        p[k.lower()] = v
    return p


def merge(text):
    """returns the merged netlist's text; one subcircuit, devices X (kit fets and mim
    capacitors) and C only"""
    lines = _lines(text)
    head, tail, fets, caps, mims = [], [], OrderedDict(), OrderedDict(), OrderedDict()
    inside, ended = False, False
    for ln in lines:
        w = ln.split()
        if not w or ln.startswith("*"):
            (tail if inside else head).append(ln)
            continue
        lw = w[0].lower()
        if lw == ".subckt":
            if inside:
                raise NetlistError("a second subcircuit")
            inside = True
            head.append(ln)
        elif lw == ".ends":
            inside, ended = False, True
            tail.append(ln)
        elif not inside:
            raise NetlistError(f"a device outside the subcircuit: {ln}")
        elif lw.startswith("x") and "fet_01v8" in ln:
            if len(w) < 6:
                raise NetlistError(f"short transistor line: {ln}")
            d, g, s, b, model = w[1:6]
            p = _params(w[6:])
            for k in ("w", "l", "ad", "as", "pd", "ps"):
                if k not in p:
                    raise NetlistError(f"transistor without {k}: {ln}")
            if "m" in p or "mult" in p:
                raise NetlistError(f"transistor with m already: {ln}")
            a, c = sorted((d, s))
            key = (model, a, g, c, b, p["w"], p["l"])
            e = fets.setdefault(key, dict(n=0, aa=0.0, ac=0.0, pa=0.0, pc=0.0))
            e["n"] += 1
            # junctions on the net they sit on, whichever side was called drain
            da, sa = (p["ad"], p["as"]) if d == a else (p["as"], p["ad"])
            dp, sp = (p["pd"], p["ps"]) if d == a else (p["ps"], p["pd"])
            e["aa"] += float(da)
            e["ac"] += float(sa)
            e["pa"] += float(dp)
            e["pc"] += float(sp)
        elif lw.startswith("x") and "cap_mim" in ln:
            t, bot, model = w[1:4]
            p = _params(w[4:])
            if "m" in p:
                raise NetlistError(f"capacitor with m already: {ln}")
            key = (model, t, bot, p.get("w"), p.get("l"))
            if None in key:
                raise NetlistError(f"capacitor without w or l: {ln}")
            mims[key] = mims.get(key, 0) + 1
        elif lw.startswith("c"):
            if len(w) != 4:
                raise NetlistError(f"capacitor line: {ln}")
            key = tuple(sorted(w[1:3]))
            if key[0] == key[1]:
                continue
            caps[key] = caps.get(key, 0.0) + float(w[3])
        else:
            raise NetlistError(f"unexpected line: {ln}")
    if not ended:
        raise NetlistError("no subcircuit")
    body = []
    for i, ((model, a, g, c, b, w_, l_), e) in enumerate(fets.items()):
        n = e["n"]
        body.append(f"X{i} {a} {g} {c} {b} {model} w={w_} l={l_} m={n} "
                    f"ad={e['aa'] / n:.6g} as={e['ac'] / n:.6g} "
                    f"pd={e['pa'] / n:.6g} ps={e['pc'] / n:.6g}")
    for i, ((model, t, bot, w_, l_), n) in enumerate(mims.items()):
        body.append(f"XC{i} {t} {bot} {model} w={w_} l={l_} m={n}")
    for i, ((a, b), c) in enumerate(caps.items()):
        body.append(f"Cw{i} {a} {b} {c:.6g}")
    return "\n".join(head + body + tail) + "\n"


def main(argv):
    if len(argv) != 3:
        raise SystemExit(__doc__)
    with open(argv[1]) as f:
        text = f.read()
    out = merge(text)
    with open(argv[2], "w") as f:
        f.write(out)


if __name__ == "__main__":
    main(sys.argv)
