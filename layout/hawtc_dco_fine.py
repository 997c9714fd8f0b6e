import os
import klayout.db as db

CELL = "hawtc_dco_fine"
ROWS, COLS = 4, 16
# unit pitch: xmp and xmn at the two ends, inverter, xmd and four cf tracks between them
W, H = 2.90, 3.315
XP, XB = 0.52, 0.35                # tp stack and bus, moved out from tn; tn mirrored
YG = 2.16                          # tp, tn and c contacts
CG = 1.70                          # left edge of the xn1, xp1 gate
SLOT, PITCH = 0.935, 0.34          # cf tracks between the tp and tn stacks

ly = db.Layout()
ly.dbu = 0.001
L = {n: ly.layer(*ld) for n, ld in dict(
    nwell=(64, 20), diff=(65, 20), tap=(65, 44), poly=(66, 20), licon=(66, 44), npc=(95, 20),
    li=(67, 20), mcon=(67, 44), m1=(68, 20), via=(68, 44), m2=(69, 20), via2=(69, 44),
    m3=(70, 20), via3=(70, 44), m4=(71, 20), nsdm=(93, 44), psdm=(94, 20),
    m2_label=(69, 5), m4_label=(71, 5)).items()}


def box(c, layer, x1, y1, x2, y2, t=db.DCplxTrans()):
    c.shapes(L[layer]).insert(db.DBox(x1, y1, x2, y2).transformed(t))


def cut(c, layer, x, y, s, t=db.DCplxTrans()):
    box(c, layer, x - s / 2, y - s / 2, x + s / 2, y + s / 2, t)


def both(x1, x2):                  # a shape and its mirror image, for the tp and tn sides
    return ((x1, x2), (W - x2, W - x1))


u = ly.create_cell(CELL + "_unit")

# wells and implants, shared by abutting and flipped units
box(u, "nwell", -0.18, 2.225, W + 0.18, H + 0.325)
box(u, "psdm", -0.13, -0.28, W + 0.13, 0.28)
box(u, "nsdm", -0.13, 0.28, W + 0.13, 2.355)
box(u, "psdm", -0.13, 2.355, W + 0.13, 3.035)
box(u, "nsdm", -0.13, 3.035, W + 0.13, H + 0.28)

# p+ tap under vss, n+ tap under vdd
for y in (0, H):
    box(u, "tap", 0, y - 0.145, W, y + 0.145)
    box(u, "li", 0, y - 0.085, W, y + 0.085)
    box(u, "m1", 0, y - 0.24, W, y + 0.24)
    for i in range(7):
        cut(u, "licon", 0.37 + 0.36 * i, y, 0.17)
        cut(u, "mcon", 0.37 + 0.36 * i, y, 0.17)

# xmd and xn1 share a strip (w 0.42), xp1 above (w 0.42)
box(u, "diff", CG - 1.545, 0.415, CG + 0.415, 0.835)
box(u, "diff", CG - 0.265, 2.48, CG + 0.415, 2.90)
box(u, "poly", CG - 1.28, 0.285, CG - 0.28, 0.965)          # xmd, l 1
box(u, "poly", 0.865, 0.945, 1.135, 1.275)                 # its contact head, 0.21 from the pair
box(u, "npc", 0.815, 0.925, 1.185, 1.295)
box(u, "poly", CG, 0.285, CG + 0.15, 3.03)                 # xn1, xp1, l 0.15
box(u, "poly", CG - 0.285, 1.995, CG + 0.15, 2.325)
box(u, "npc", 0, 1.975, W, 2.345)
for x, y in ((CG - 1.42, 0.625), (CG - 0.14, 0.625), (CG + 0.29, 0.625), (CG - 0.14, 2.69),
             (CG + 0.29, 2.69), (1.0, 1.11), (CG - 0.15, YG)):
    cut(u, "licon", x, y, 0.17)

# xmp, xmn: w 0.5, l 0.235, a contact each side, mirrored
for (x1, x2), (g1, g2) in zip(both(0.135, 0.90), both(0.40, 0.635)):
    box(u, "diff", x1, 1.385, x2, 1.885)
    box(u, "poly", g1, 1.255, g2, 2.325)
for (x1, x2) in both(XP - 0.135, XP + 0.135):
    box(u, "poly", x1, 1.995, x2, 2.325)
for (x1, x2) in both(0.175, 0.345) + both(0.69, 0.86):
    cut(u, "licon", (x1 + x2) / 2, 1.635, 0.17)
    box(u, "li", x1, 1.025, x2, 1.80)

# vss to xmd and xn1 sources, vdd to xp1 source
box(u, "li", CG - 1.505, -0.085, CG - 1.335, 0.79)
box(u, "li", CG - 0.225, -0.085, CG - 0.055, 0.79)
box(u, "li", CG - 0.225, 2.525, CG - 0.055, H)
# channel node s: pair contacts, xmd gate, inverter drains
box(u, "li", 0.175, 1.025, W - 0.175, 1.195)
box(u, "li", CG + 0.205, 0.46, CG + 0.375, 2.855)

# tp, tn stacks to met2, c to met1
for (x1, x2) in both(XP - 0.085, XP + 0.085):
    x = (x1 + x2) / 2
    cut(u, "licon", x, YG, 0.17)
    box(u, "li", x1, 1.975, x2, 2.345)
    cut(u, "mcon", x, YG, 0.17)
    box(u, "m1", x - 0.13, YG - 0.17, x + 0.13, YG + 0.17)
    cut(u, "via", x, YG, 0.15)
for (x1, x2) in both(XB - 0.15, XP + 0.145):
    box(u, "m2", x1, YG - 0.185, x2, YG + 0.185)
box(u, "li", CG - 0.235, 1.975, CG - 0.065, 2.345)
cut(u, "mcon", CG - 0.15, YG, 0.17)
box(u, "m1", CG - 0.28, YG - 0.17, CG - 0.02, YG + 0.17)

# array: rows flip to share rails and wells, odd columns mirror so that buses of one net face
top = ly.create_cell(CELL)
YB = -0.6                                                # cf edge
Y1, Y2 = 2 * H - 1.75, 2 * H + 1.25                      # tp and tn collectors, mirrored about a vss rail
for j in range(COLS):
    mx = j % 2 == 1
    for r in range(ROWS):
        fy = r % 2 == 1
        t = db.DCplxTrans(1, 180 if mx else 0, mx != fy, (j + mx) * W, (r + fy) * H)
        top.insert(db.DCellInstArray(u.cell_index(), t))
        s = SLOT + PITCH * (3 - r if mx else r)         # equal track lengths beside tp and tn
        box(top, "m1", min(CG - 0.28, s - 0.13), YG - 0.17, max(CG - 0.02, s + 0.13), YG + 0.17, t)
        cut(top, "via", s, YG, 0.15, t)
        box(top, "m2", s - 0.13, YG - 0.16, s + 0.13, YG + 0.16, t)
        p = t * db.DPoint(s, YG)
        box(top, "m2", p.x - 0.07, YB, p.x + 0.07, p.y)
        k = 4 * j + r
        top.shapes(L["m2_label"]).insert(db.DText("CF[%d]" % k, p.x, YB + 0.1))
        for x in (XB, W - XB):
            cut(top, "via2", x, YG, 0.2, t)
    for x, y in ((XB, Y1), (W - XB, Y2)):
        xb = j * W + (W - x if mx else x)
        box(top, "m3", xb - 0.17, YG - 0.2, xb + 0.17, ROWS * H - YG + 0.2)
        cut(top, "via3", xb, y + 0.25, 0.2)
for name, y in (("TP", Y1), ("TN", Y2)):
    box(top, "m4", -1.3, y, COLS * W + 1.3, y + 0.5)
    top.shapes(L["m4_label"]).insert(db.DText(name, -1.0, y + 0.25))

# vss and vdd straps on met2 at both ends, joined through the rails
XE = COLS * W
for name, x, ys in (("VSS", -0.95, (0, 2 * H, 4 * H)), ("VDD", -0.45, (H, 3 * H)),
                    ("VDD", XE + 0.45, (H, 3 * H)), ("VSS", XE + 0.95, (0, 2 * H, 4 * H))):
    box(top, "m2", x - 0.15, -0.24, x + 0.15, ROWS * H + 0.24)
    top.shapes(L["m2_label"]).insert(db.DText(name, x, ROWS * H))
    for y in ys:
        box(top, "m1", min(x - 0.15, 0), y - 0.24, max(x + 0.15, XE), y + 0.24)
        cut(top, "via", x, y, 0.15)

os.makedirs("build/layout", exist_ok=True)
top.write("build/layout/%s.gds" % CELL)
