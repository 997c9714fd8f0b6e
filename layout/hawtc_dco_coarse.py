import os
import klayout.db as db

L = {"nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
     "npc": (95, 20), "li": (67, 20), "mcon": (67, 44), "m1": (68, 20), "via": (68, 44),
     "m2": (69, 20), "via2": (69, 44), "m3": (70, 20), "via3": (70, 44), "m4": (71, 20),
     "via4": (71, 44), "m5": (72, 20), "capm": (89, 44), "nsdm": (93, 44), "psdm": (94, 20)}
TXT = {"m1": (68, 5), "m5": (72, 5)}

ly = db.Layout()
ly.dbu = 0.001
idx = {k: ly.layer(*v) for k, v in L.items()}

# unit pitch: 1.2 um between bottom plates and to the tank-node met3 between columns
W, H = 11.6, 5.2
CX = W / 2
NC, NR = 9, 7
BITS = [32, 16, 8, 4, 2, 1]


def box(c, lay, x1, y1, x2, y2):
    c.shapes(idx[lay]).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def row(c, lay, x1, y1, x2, y2, size, pitch):
    # a row of cuts centred in the box
    n = int((x2 - x1 - size) / pitch + 1e-6) + 1
    x = round((x1 + x2 - (n - 1) * pitch - size) / 2 / 0.005) * 0.005
    for i in range(n):
        box(c, lay, x + i * pitch, y1, x + i * pitch + size, y2)


def grid(c, lay, x1, y1, x2, y2, size, pitch):
    n = int((y2 - y1 - size) / pitch + 1e-6) + 1
    y = round((y1 + y2 - (n - 1) * pitch - size) / 2 / 0.005) * 0.005
    for i in range(n):
        row(c, lay, x1, y + i * pitch, x2, y + i * pitch + size, size, pitch)


def text(c, lay, s, x, y):
    c.shapes(ly.layer(*TXT[lay])).insert(db.DText(s, db.DTrans(db.DVector(x, y))))


def gate_pad(c, xg, y):
    # poly contact at y on the gate centred at xg, up to met1
    box(c, "poly", xg - 0.135, y - 0.165, xg + 0.135, y + 0.165)
    box(c, "licon", xg - 0.085, y - 0.085, xg + 0.085, y + 0.085)
    box(c, "npc", xg - 0.185, y - 0.185, xg + 0.185, y + 0.185)
    box(c, "li", xg - 0.115, y - 0.165, xg + 0.115, y + 0.165)
    box(c, "mcon", xg - 0.085, y - 0.085, xg + 0.085, y + 0.085)


def sd(c, x, y1, y2, m1=True):
    # contacts on a 0.29 um source/drain stripe at x, diffusion y1..y2
    n = int((y2 - y1 - 0.29) / 0.34 + 1e-6) + 1
    h = (n * 0.34 - 0.17) / 2 + 0.08
    box(c, "li", x + 0.06, (y1 + y2) / 2 - h, x + 0.23, (y1 + y2) / 2 + h)
    row90(c, "licon", x + 0.06, y1 + 0.06, x + 0.23, y2 - 0.06, 0.17, 0.34)
    if m1:
        row90(c, "mcon", x + 0.06, y1 + 0.06, x + 0.23, y2 - 0.06, 0.17, 0.36)


def row90(c, lay, x1, y1, x2, y2, size, pitch):
    n = int((y2 - y1 - size) / pitch + 1e-6) + 1
    y = round((y1 + y2 - (n - 1) * pitch - size) / 2 / 0.005) * 0.005
    for i in range(n):
        box(c, lay, x1, y + i * pitch, x2, y + i * pitch + size)


# lsb unit: tp side at x = 0, tn side at x = W, switch in the middle
unit = ly.create_cell("hawtc_dco_coarse_unit")


def half(c, f, spine):
    # the plate side of one tank node; f mirrors it to the other side
    def b(lay, x1, y1, x2, y2):
        box(c, lay, f(x1), y1, f(x2), y2)

    b("m3", 1.45, 0.625, 5.175, 4.35)
    b("capm", 1.59, 0.765, 5.035, 4.21)
    b("m4", 1.745, 0.92, 4.875, 4.05)
    x1, x2 = sorted((f(1.79), f(4.835)))
    grid(c, "via3", x1, 0.965, x2, 4.01, 0.2, 0.4)
    # bottom plate tab, stack down to the plate bar
    b("m3", 3.085, 0.36, 3.415, 0.625)
    b("via2", 3.15, 0.425, 3.35, 0.625)
    b("m2", 3.065, 0.385, 3.435, 1.01)
    b("via", 3.175, 0.775, 3.325, 0.925)
    b("m1", 0.975, 0.7, 3.92, 1.0)
    b("m1", 3.62, 0.7, 3.92, spine)
    # pull-down: vss | g | plate
    b("diff", 2.1, 1.45, 2.83, 1.87)
    b("nsdm", 1.975, 1.325, 2.955, 1.995)
    b("poly", 2.39, 1.32, 2.54, 3.835)
    gate_pad(c, f(2.465), 4.0)
    b("licon", 2.155, 1.575, 2.325, 1.745)
    b("li", 2.155, 0.115, 2.325, 1.825)
    b("licon", 2.605, 1.575, 2.775, 1.745)
    b("li", 2.605, 1.495, 2.775, 1.825)
    b("mcon", 2.605, 1.575, 2.775, 1.745)
    b("m1", 2.575, 0.7, 2.805, 1.805)
    # pull-up: tank node | g | plate, in the tank node's n-well
    b("diff", 0.505, 1.45, 1.235, 1.87)
    b("psdm", 0.38, 1.325, 1.36, 1.995)
    b("poly", 0.795, 1.32, 0.945, 3.835)
    gate_pad(c, f(0.87), 4.0)
    b("licon", 0.565, 1.575, 0.735, 1.745)
    b("li", 0.565, 1.495, 0.735, 1.825)
    b("li", -0.165, 1.575, 0.735, 1.745)
    b("licon", 1.005, 1.575, 1.175, 1.745)
    b("li", 1.005, 1.495, 1.175, 1.825)
    b("mcon", 1.005, 1.575, 1.175, 1.745)
    b("m1", 0.975, 0.7, 1.205, 1.805)
    # n-well tap and the stack up to the tank node's met3
    b("tap", -0.205, 1.455, 0.205, 1.865)
    b("nsdm", -0.33, 1.33, 0.33, 1.99)
    b("nwell", -1.435, 1.24, 1.435, 2.08)
    b("licon", -0.085, 1.575, 0.085, 1.745)
    b("mcon", -0.085, 1.575, 0.085, 1.745)
    b("m1", -0.16, 1.515, 0.16, 1.805)
    b("via", -0.075, 1.585, 0.075, 1.735)
    b("m2", -0.185, 1.52, 0.185, 1.80)
    b("via2", -0.1, 1.56, 0.1, 1.76)


half(unit, lambda x: x, 3.03)
half(unit, lambda x: W - x, 3.47)
# switch, w = 10 in four 2.5 um fingers, stripes b a b a b from the bottom
box(unit, "diff", CX - 1.25, 1.45, CX + 1.25, 3.5)
box(unit, "nsdm", CX - 1.375, 1.325, CX + 1.375, 3.625)
box(unit, "poly", 4.14, 1.65, 4.41, 3.30)
box(unit, "npc", 4.09, 1.63, 4.46, 3.32)
box(unit, "li", 4.19, 1.65, 4.36, 4.165)
box(unit, "mcon", 4.19, 3.915, 4.36, 4.085)
for i in range(5):
    y = 1.45 + 0.44 * i
    if i < 4:
        box(unit, "poly", 4.41, y + 0.29, CX + 1.38, y + 0.44)
        box(unit, "licon", 4.19, y + 0.28, 4.36, y + 0.45)
    box(unit, "li", 4.615, y + 0.06, 6.985, y + 0.23)
    row(unit, "licon", 4.615, y + 0.06, 6.985, y + 0.23, 0.17, 0.34)
    row(unit, "mcon", 4.615, y + 0.06, 6.985, y + 0.23, 0.17, 0.36)
    if i % 2:
        box(unit, "m1", 3.62, y + 0.03, 7.025, y + 0.26)
    else:
        box(unit, "m1", 4.575, y + 0.03, 7.98, y + 0.26)
box(unit, "m1", 0.725, 3.85, W - 0.725, 4.15)

# gate driver: two inverters, the second of u fingers
DRV_H = 4.1


def driver(u, k):
    c = ly.create_cell("hawtc_dco_coarse_drv%d" % k)
    right = 1.6 + 0.44 * u + 0.29
    box(c, "nwell", 0, 2.12, right + 0.4, DRV_H)
    box(c, "nsdm", 0.375, 0.775, right + 0.125, 1.525)
    box(c, "psdm", 0.375, 2.175, right + 0.125, 3.425)
    # first inverter, input cc at the left
    box(c, "diff", 0.5, 0.9, 1.23, 1.32)
    box(c, "diff", 0.5, 2.3, 1.23, 3.14)
    box(c, "poly", 0.79, 0.77, 0.94, 3.27)
    box(c, "poly", 0.48, 1.69, 0.94, 2.02)
    box(c, "licon", 0.53, 1.77, 0.70, 1.94)
    box(c, "npc", 0.43, 1.67, 0.80, 2.04)
    box(c, "li", 0.53, 1.69, 0.70, 2.02)
    box(c, "mcon", 0.53, 1.77, 0.70, 1.94)
    box(c, "m1", 0.2, 1.71, 0.76, 2.0)
    sd(c, 0.5, 0.9, 1.32, False)
    sd(c, 0.5, 2.3, 3.14, False)
    box(c, "li", 0.56, 0.2, 0.73, 1.0)
    box(c, "li", 0.56, 3.0, 0.73, 3.8)
    sd(c, 0.94, 0.9, 1.32, False)
    sd(c, 0.94, 2.3, 3.14, False)
    box(c, "li", 1.0, 0.945, 1.17, 3.055)
    # second inverter, gates joined by a poly bar between the rows
    box(c, "diff", 1.6, 0.9, right, 1.4)
    box(c, "diff", 1.6, 2.3, right, 3.3)
    box(c, "poly", 1.89 - 0.06, 1.69, right - 0.29 + 0.06, 2.02)
    box(c, "npc", 1.89 - 0.11, 1.67, right - 0.29 + 0.11, 2.04)
    box(c, "li", 1.0, 1.77, right - 0.29 + 0.09, 1.94)
    drains = []
    for i in range(u + 1):
        x = 1.6 + 0.44 * i
        if i < u:
            box(c, "poly", x + 0.29, 0.77, x + 0.44, 3.43)
            box(c, "licon", x + 0.28, 1.77, x + 0.45, 1.94)
        if i % 2:
            sd(c, x, 0.9, 1.4)
            sd(c, x, 2.3, 3.3)
            box(c, "m1", x + 0.03, 1.005, x + 0.26, 3.33)
            drains.append(x + 0.145)
        else:
            sd(c, x, 0.9, 1.4, False)
            sd(c, x, 2.3, 3.3, False)
            box(c, "li", x + 0.06, 0.2, x + 0.23, 1.0)
            box(c, "li", x + 0.06, 3.0, x + 0.23, 3.8)
    box(c, "m1", drains[0] - 0.16, 1.45, right + 0.6, 1.75)
    return c, right + 0.4, drains[0], right + 0.6


top = ly.create_cell("hawtc_dco_coarse")


def place(c, x, y, mirror=False):
    t = db.DTrans(db.DTrans.M90 if mirror else db.DTrans.R0, db.DVector(x, y))
    top.insert(db.DCellInstArray(c.cell_index(), t))


# bits in column runs, mirrored about the centre column
COLS = {0: [5] * 7, 1: [5] * 7, 2: [4] * 7, 3: [3, 3, 3, 3, 4, 5, 5], 4: [2, 2, 2, 2, 0, 1, 1]}
for j in range(5, NC):
    COLS[j] = COLS[NC - 1 - j]
bit = {(r, j): COLS[j][r] for r in range(NR) for j in range(NC)}
assert all(sum(v == k for v in bit.values()) == 1 << k for k in range(6))
# gate tracks in the gap between each column's plates, one per bit present
TRK = {}
for j in range(NC):
    ks = sorted(set(COLS[j]))
    for i, k in enumerate(ks):
        TRK[j, k] = j * W + CX + 0.46 * (i - (len(ks) - 1) / 2)
X0, X1 = -2.6, NC * W + 2.6
PB, PT = 0.625, (NR - 1) * H + 4.35
for r in range(NR):
    y = r * H
    for j in range(NC):
        place(unit, (j + (j % 2)) * W, y, j % 2 == 1)
        xt = TRK[j, bit[r, j]]
        box(top, "via", xt - 0.075, y + 3.925, xt + 0.075, y + 4.075)
    # substrate taps and vss rail along the row
    box(top, "tap", X0 + 0.3, y + 0.055, X1 - 0.3, y + 0.345)
    box(top, "psdm", X0 + 0.175, y - 0.07, X1 - 0.175, y + 0.47)
    box(top, "li", X0 + 0.3, y + 0.115, X1 - 0.3, y + 0.285)
    row(top, "licon", X0 + 0.4, y + 0.115, X1 - 0.4, y + 0.285, 0.17, 0.5)
    row(top, "mcon", X0 + 0.4, y + 0.115, X1 - 0.4, y + 0.285, 0.17, 0.5)
    box(top, "m1", X0, y + 0.05, X1, y + 0.35)
    for xv in (X0 + 0.3, X1 - 0.3):
        box(top, "via", xv - 0.075, y + 0.125, xv + 0.075, y + 0.275)


# bottom plates of a bit tied: met2 between the plate tabs of a column run,
# met1 lines between runs in the row gaps and above and below the array
def tab(r, j, side):
    d = 3.25 if side == "a" else 8.35
    return (j * W + d if j % 2 == 0 else (j + 1) * W - d), r * H


def jog(r, j, side, yl):
    x, y = tab(r, j, side)
    box(top, "m2", x - 0.13, min(yl - 0.16, y + 0.5), x + 0.13, max(yl + 0.16, y + 0.9))
    box(top, "via", x - 0.075, yl - 0.075, x + 0.075, yl + 0.075)
    return x


def line(yl, ends, ext=0.0):
    # ext > 0 lengthens the line to the right, < 0 to the left
    xs = sorted(ends)
    x1, x2 = xs[0] - 0.16 + min(ext, 0), max(xs[-1] + 0.16 + max(ext, 0), xs[0] + 0.3)
    box(top, "m1", x1, yl - 0.13, x2, yl + 0.13)


for r in range(NR - 1):
    for j in range(NC):
        if bit[r, j] == bit[r + 1, j]:
            for side in "ab":
                x, y = tab(r, j, side)
                box(top, "m2", x - 0.1, y + 0.9, x + 0.1, y + H + 0.5)
# a and b lines of a bit kept apart: (bit, side, line y, units joined, extra length);
# the extra lengths even out the wiring a unit's plates carry across the bits
YB = lambda i: -0.55 - 0.4 * i
YTOP = lambda i: PT + 1.0 + 0.4 * i
YG = lambda r, i: r * H - 0.7 + 0.4 * i
# extra lengths (um): bits 1, 2, 3, 4, 5, 0, and the stubs beside bits 4 and 5
X = [6, 14, 2.5, 12.5, 20, 5, 2.8]
LINKS = [(5, "a", YTOP(0), [(6, 0), (6, 1), (6, 3), (6, 5), (6, 7), (6, 8)], 0),
         (1, "a", YTOP(3), [(6, 4)], -X[0]),
         (1, "b", YTOP(6), [(6, 4)], X[0]),
         (5, "b", YTOP(9), [(6, 1), (6, 3)], 0),
         (5, "b", YTOP(9), [(6, 5), (6, 7)], X[4]),
         (4, "b", YTOP(12), [(6, 2), (6, 6)], -X[3]),
         (3, "a", YB(0), [(0, 3), (0, 5)], 0),
         (5, "a", YB(0), [(0, 0)], X[4]),
         (4, "a", YB(3), [(0, 2), (0, 6)], X[3]),
         (2, "a", YB(6), [(0, 4)], -X[1]),
         (2, "b", YB(9), [(0, 4)], X[1]),
         (3, "b", YB(12), [(0, 3), (0, 5)], 0),
         (5, "b", YB(15), [(0, 0), (0, 1), (0, 7), (0, 8)], 0),
         (4, "a", YG(4, 0), [(4, 2), (4, 3)], 0),
         (4, "a", YG(4, 0), [(4, 5), (4, 6)], 0),
         (4, "b", YG(5, 1), [(5, 2), (4, 3)], 0),
         (4, "b", YG(5, 1), [(4, 5), (5, 6)], 0),
         (0, "a", YG(4, 0), [(4, 4)], -X[5]),
         (0, "b", YG(4, 1), [(4, 4)], X[5]),
         (3, "a", YG(3, 0), [(3, 3)], X[2]),
         (3, "a", YG(3, 0), [(3, 5)], X[2]),
         (3, "b", YG(2, 1), [(2, 3)], -X[2]),
         (3, "b", YG(2, 1), [(2, 5)], -X[2])]
# short stubs toward the column gaps, beside the bit's own plates
for j, d in ((0, -1), (1, 1), (7, 1), (8, -1)):
    LINKS += [(5, "a", YG(3, 0), [(3, j)], d * X[6]), (5, "b", YG(4, 1), [(4, j)], -d * X[6])]
for j in (2, 6):
    LINKS += [(4, "a", YG(2, 0), [(2, j)], -X[6]), (4, "b", YG(2, 1), [(2, j)], X[6])]
for k, side, yl, units, ext in LINKS:
    assert all(bit[u] == k for u in units)
    line(yl, [jog(r, j, side, yl) for r, j in units], ext)
YT = [YB(16) - 0.5 - 0.5 * k for k in range(6)]

# tank-node met3 between the columns, met4 strips over the plates, met5 bars across
for m in range(NC + 1):
    xb = m * W
    for r in range(NR):
        box(top, "m3", xb - 0.2, r * H + 1.45, xb + 0.2, r * H + 2.27)
        box(top, "via3", xb - 0.1, r * H + 1.98, xb + 0.1, r * H + 2.18)
    x1, x2 = max(xb - 4.875, -0.3), min(xb + 4.875, NC * W + 0.3)
    box(top, "m4", x1, PB, x2, PT)
    # via4 beside the tank-node met3, clear of the plates' contacts
    yv = PT - 2.4 if m % 2 == 0 else PB + 1.4
    for xv in (xb - 1.2, xb + 0.4):
        if x1 + 0.2 < xv and xv + 1.0 < x2:
            box(top, "via4", xv, yv + 0.1, xv + 0.8, yv + 0.9)
box(top, "m5", -0.3, PT - 2.7, (NC - 1) * W + 4.875, PT - 1.1)
box(top, "m5", W - 4.875, PB + 1.1, NC * W + 0.3, PB + 2.7)
text(top, "m5", "TP", NC * W / 2, PT - 1.9)
text(top, "m5", "TN", NC * W / 2, PB + 2.1)

# gate tracks on met2, joined on met1 below the array
for (j, k), xt in TRK.items():
    box(top, "m2", xt - 0.13, YT[k] - 0.16, xt + 0.13, PT + 0.1)
    box(top, "via", xt - 0.075, YT[k] - 0.075, xt + 0.075, YT[k] + 0.075)
tracks = list(TRK.values())

# drivers in a row below the gate lines
YD = YT[-1] - 1.5 - DRV_H
x = xd0 = 29.0
for k in range(6):
    c, wd, g0, g1 = driver(BITS[5 - k], k)
    # the output stub rises between the columns' tracks
    free = [g0 + 0.05 * i for i in range(int((g1 - 0.2 - g0) / 0.05) + 1)]
    while not [v for v in free if min(abs(v + x - t) for t in tracks) > 0.55]:
        x += 0.2
    xs = next(v for v in free if min(abs(v + x - t) for t in tracks) > 0.55)
    place(c, x, YD)
    text(top, "m1", "CC[%d]" % k, x + 0.4, YD + 1.85)
    box(top, "via", x + xs - 0.075, YD + 1.525, x + xs + 0.075, YD + 1.675)
    box(top, "m2", x + xs - 0.13, YD + 1.44, x + xs + 0.13, YT[k] + 0.16)
    box(top, "via", x + xs - 0.075, YT[k] - 0.075, x + xs + 0.075, YT[k] + 0.075)
    xs = [xt for (j, kk), xt in TRK.items() if kk == k] + [x + xs]
    box(top, "m1", min(xs) - 0.2, YT[k] - 0.15, max(xs) + 0.2, YT[k] + 0.15)
    x += wd + 1.2
xd1 = x - 1.2
box(top, "tap", X0 + 0.3, YD + 0.095, X1 - 0.3, YD + 0.385)
box(top, "psdm", X0 + 0.175, YD - 0.03, X1 - 0.175, YD + 0.51)
box(top, "li", X0 + 0.3, YD + 0.155, X1 - 0.3, YD + 0.325)
row(top, "licon", X0 + 0.4, YD + 0.155, X1 - 0.4, YD + 0.325, 0.17, 0.5)
row(top, "mcon", X0 + 0.4, YD + 0.155, X1 - 0.4, YD + 0.325, 0.17, 0.5)
box(top, "m1", X0, YD, X1, YD + 0.48)
box(top, "tap", xd0 + 0.2, YD + 3.6, xd1 - 0.2, YD + 3.89)
box(top, "nsdm", xd0 + 0.075, YD + 3.475, xd1 - 0.075, YD + 4.015)
box(top, "li", xd0 + 0.2, YD + 3.66, xd1 - 0.2, YD + 3.83)
row(top, "licon", xd0 + 0.3, YD + 3.66, xd1 - 0.3, YD + 3.83, 0.17, 0.5)
row(top, "mcon", xd0 + 0.3, YD + 3.66, xd1 - 0.3, YD + 3.83, 0.17, 0.5)
box(top, "m1", xd0, YD + 3.5, xd1, YD + 3.98)
box(top, "nwell", xd0, YD + 2.12, xd1, YD + DRV_H)
text(top, "m1", "VDD", xd0 + 1.0, YD + 3.74)
text(top, "m1", "VSS", xd0 + 1.0, YD + 0.24)
# vss trunks at both ends
for xv in (X0 + 0.3, X1 - 0.3):
    box(top, "m2", xv - 0.3, YD, xv + 0.3, (NR - 1) * H + 0.4)
    box(top, "via", xv - 0.075, YD + 0.165, xv + 0.075, YD + 0.315)

os.makedirs("build/layout", exist_ok=True)
ly.write("build/layout/hawtc_dco_coarse.gds")
