# bg_core layout
# Floorplan (um, origin at the centre of the lower-left dummy npn):
#   left   npn13G2 array, 14 x 14 at 7.2 x 8.0, live 12 x 12 inside a dummy ring,
#          Q1 in the middle 4 x 4, a contacted ptap row in every gap between rows
#   below  tap RTT/RTB, one row of 24 rppd strips 2u x 22.05u: D, 22 units, D
#   right  RA/RB/R1 group (D A B B A R1 R1 A B B A D, 1u wide), cascodes,
#          cap_cmim 52 x 52 above them; start switch in a row under the group
#   ring   one ptap1 ring on VSS round the whole; its top side is the top tie row
# Wiring: emitters on Metal2 in rows, bases on Metal1 in rows, collectors on Metal3
# in columns; Metal4 buses for emitters, Metal5 bars for collectors, VOUT on TopMetal1.
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit  # noqa: E402

out = sys.argv[1]
ly = kit.open_library(os.path.join(os.path.dirname(os.path.abspath(out)), ".."))
top = ly.create_cell("bg_core")

M = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0), 5: (125, 0)}
ACTIV, GATPOLY, CONT, PSD, NWELL, TGO = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0), (44, 0)


def box(layer, x1, y1, x2, y2):
    top.shapes(ly.layer(*layer)).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def label(metal, text, x, y):
    top.shapes(ly.layer(M[metal][0], 25)).insert(db.DText(text, db.DTrans(db.DVector(x, y))))


def place(name, x, y, **params):
    cell = ly.create_cell(name, "SG13_dev", params)
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(x, y))))
    return cell


def stack(x, y, lo, hi, pad=0.2):
    """Vias from Metal lo to Metal hi at (x, y), with 0.4 um pads between."""
    for m in range(lo, hi + 1):
        box(M[m], x - pad, y - pad, x + pad, y + pad)
    for v in range(lo, hi):
        box(VIA[v], x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def vias(x, y, lo, hi):
    """Via cuts only, where the metals are drawn already."""
    for v in range(lo, hi):
        box(VIA[v], x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def hline(m, x1, x2, y, w=0.4):
    box(M[m], x1, y - w / 2, x2, y + w / 2)


def vline(m, x, y1, y2, w=0.4):
    box(M[m], x - w / 2, y1, x + w / 2, y2)


def ptap(x, y, w, l=0.66):
    place("ptap1", x, y, w="%.2fu" % w, l="%.2fu" % l)


# ---- npn13G2 array ----
PX, PY, N = 7.2, 8.0, 14
X = [PX * i for i in range(N)]
Y = [PY * j for j in range(N)]
live = range(1, N - 1)


def group(i, j):
    """'q1' in the middle 4 x 4, 'q2' elsewhere inside, 'dummy' on the ring."""
    if i in (0, N - 1) or j in (0, N - 1):
        return "dummy"
    return "q1" if 5 <= i <= 8 and 5 <= j <= 8 else "q2"


for i in range(N):
    for j in range(N):
        place("npn13G2", X[i], Y[j], Nx=1)
        if group(i, j) == "dummy":
            # C, B and E joined on Metal1 and run up to the tie row above
            box(M[1], X[i] - 0.35, Y[j] - 1.26, X[i] + 0.35, Y[j] + 4.3)

# contacted ptap rows in every gap, and under the first row, pSD filled between rows
# (pSD over the whole array hides the npn13G2 from Magic's extraction)
TIE_X0, TIE_W = -3.85, 101.30
for j in range(-1, N):
    if j < N - 1:
        ptap(TIE_X0, PY * j + 3.88, TIE_W)
        box(M[1], -4.85, PY * j + 3.95, TIE_X0 + 0.5, PY * j + 4.47)
    box(PSD, -4.88, PY * j + 3.78, TIE_X0 + TIE_W + 0.03, PY * (j + 1) - 3.33)

# bases: Metal1 along each live row, two Metal3 buses on the outer columns
for j in live:
    box(M[1], X[1] - 2.5, Y[j] - 1.26, X[-2] + 2.5, Y[j] - 1.02)
    for xb in (X[1] - 2.2, X[-2] + 2.2):
        box(M[2], xb - 0.4, Y[j] - 1.24, xb + 0.4, Y[j] - 1.04)
        vias(xb, Y[j] - 1.14, 1, 3)
VB_BUS = (X[1] - 2.2, X[-2] + 2.2)
for xb in VB_BUS:
    vline(3, xb, Y[0] - 6.0, Y[-1] + 1.0)

# emitters: Metal2 straps along each row, one per group run, up to Metal4 buses
E2_BUS, A_BUS = (X[2] + 2.2, X[11] - 2.2), (X[6] + 2.2, X[7] - 2.2)
for j in live:
    runs = [(1, 12, "q2")] if group(6, j) == "q2" else [(1, 4, "q2"), (5, 8, "q1"), (9, 12, "q2")]
    for i1, i2, g in runs:
        box(M[2], X[i1] - 0.925, Y[j] - 0.6, X[i2] + 0.925, Y[j] + 0.6)
        for xb in (E2_BUS if g == "q2" else A_BUS):
            if X[i1] < xb < X[i2] + 0.925:
                vias(xb, Y[j], 2, 3)
                stack(xb, Y[j], 3, 4)
for xb in A_BUS:
    vline(4, xb, -7.7, Y[8] + 0.2)
for xb in E2_BUS:
    vline(4, xb, -5.7, Y[12] + 0.2)
    stack(xb, -5.5, 4, 5)

# collectors: Metal3 down each column, one line per group run; Metal5 bars join them
YC = 1.13
for i in live:
    runs = [(1, 12, "q2")] if group(i, 6) == "q2" else [(1, 4, "q2"), (5, 8, "q1"), (9, 12, "q2")]
    for j in live:
        box(M[2], X[i] - 0.4, Y[j] + 1.03, X[i] + 0.4, Y[j] + 1.23)
        vias(X[i], Y[j] + YC, 1, 3)
    for j1, j2, g in runs:
        vline(3, X[i], Y[j1] + YC - 0.3, Y[j2] + YC + 0.3)
    for j in (1, 12):
        stack(X[i], Y[j] + YC, 3, 5, pad=0.3)
    if group(i, 6) == "q1":
        stack(X[i], Y[6] + YC, 3, 5, pad=0.3)
hline(5, X[1] - 0.3, 134.45, Y[1] + YC, w=0.6)        # c2, on to MC2
hline(5, X[1] - 0.3, X[-2] + 0.3, Y[12] + YC, w=0.6)  # c2, top
hline(5, X[5] - 0.3, 130.45, Y[6] + YC, w=0.6)        # c1, on to MC1
vline(5, 130.15, 18.2, Y[6] + YC + 0.3, w=0.6)
vline(5, 134.15, Y[1] + YC - 0.3, 19.4, w=0.6)


# ---- rppd strips: pad centres of a strip placed at (x, y) ----
def rppd(x, y, w, l):
    place("rppd", x, y, w="%gu" % w, l="%gu" % l, b=0)
    return (x + w / 2, y - 0.28), (x + w / 2, y + l + 0.28)


def link(p, q, m, ytrack):
    """Join two strip pads through Metal m, on a horizontal track at ytrack."""
    for x, y in (p, q):
        stack(x, y, 1, m)
        vline(m, x, min(y, ytrack) - 0.2, max(y, ytrack) + 0.2)
    hline(m, min(p[0], q[0]) - 0.2, max(p[0], q[0]) + 0.2, ytrack)


def join_m1(p, q):
    box(M[1], min(p[0], q[0]) - 0.4, p[1] - 0.15, max(p[0], q[0]) + 0.4, p[1] + 0.15)


# RA/RB/R1: D A B B A R R A B B A D, 1u wide at 2.0 pitch, R1 halves centred
AB_X0, AB_Y0, LU, LR = 101.5, 0.0, 46.15, 12.84
kinds = "DABBARRABBAD"
pads = []
for s, k in enumerate(kinds):
    y0 = AB_Y0 + ((LU - LR) / 2 if k == "R" else 0)
    pads.append(rppd(AB_X0 + 2.0 * s, y0, 1.0, LR if k == "R" else LU))
bot, tp = [p[0] for p in pads], [p[1] for p in pads]
link(tp[1], tp[4], 2, LU + 1.6)          # A: a, 1 up, 4 down, 7 up, 10 down, VSS
link(bot[4], bot[7], 2, -1.5)
link(tp[7], tp[10], 2, LU + 1.6)
join_m1(tp[2], tp[3])                     # B: b, 2 up, 3 down, 8 up, 9 down, VSS
link(bot[3], bot[8], 3, -2.5)
join_m1(tp[8], tp[9])
join_m1(tp[5], tp[6])                     # R1: e2, 5 up, 6 down, b
for s in (0, 11):                         # dummies: both ends on VSS
    box(M[1], bot[s][0] - 0.48, bot[s][1] - 0.15, bot[s][0] + 0.48, tp[s][1] + 0.15)
    vline(1, bot[s][0], -10.8, bot[s][1], w=0.5)
for s in (9, 10):
    vline(1, bot[s][0], -10.8, bot[s][1], w=0.5)
ptap(100.5, -11.16, 56.08)                # VSS row under the group, to the ring's right side
# a, b, e2 below the group
for s, yend in ((1, -7.5), (2, -8.5), (6, -8.5)):
    stack(bot[s][0], bot[s][1], 1, 4)
    vline(4, bot[s][0], yend - 0.2, bot[s][1])
stack(bot[5][0], bot[5][1], 1, 4)
vline(4, bot[5][0], -5.7, bot[5][1])
stack(bot[5][0], -5.5, 4, 5)
hline(5, E2_BUS[0] - 0.2, bot[5][0] + 0.2, -5.5)        # e2
hline(4, A_BUS[0] - 0.2, bot[1][0] + 0.2, -7.5)         # a
for s in (2, 6):
    stack(bot[s][0], -8.5, 4, 5)

# ---- tap: one row, D + 22 units + D at 3.0 pitch; RTT units at 6, 12, 17 ----
TAP_X0, TAP_TOP, LT = 2.0, -8.0, 22.05
tpads = [rppd(TAP_X0 + 3.0 * s, TAP_TOP - LT, 2.0, LT) for s in range(24)]
tb, tt = [p[0] for p in tpads], [p[1] for p in tpads]
# RTT: VOUT, 6 down, 12 up, 17 down, vb
link(tb[6], tb[12], 3, -32.5)
link(tt[12], tt[17], 3, TAP_TOP + 2.4)
# RTB: vb, 1 up, 2 down, ... 22 up, VSS; jumps over the RTT units on Metal2
order = [s for s in range(1, 23) if s not in (6, 12, 17)]
end = "b"
for a_, b_ in zip(order, order[1:]):
    end = "t" if end == "b" else "b"
    p, q = (tt[a_], tt[b_]) if end == "t" else (tb[a_], tb[b_])
    if b_ == a_ + 1:
        join_m1(p, q)
    else:
        link(p, q, 2, TAP_TOP + 1.4 if end == "t" else -31.5)
vline(1, tt[22][0], tt[22][1], -3.8, w=0.5)     # RTB to VSS at the tie row
for s in (0, 23):                                # dummies
    box(M[1], tb[s][0] - 0.98, tb[s][1] - 0.15, tb[s][0] + 0.98, tt[s][1] + 0.15)
    vline(1, tb[s][0], tt[s][1], -3.8, w=0.5)
# vb: tap bottom, Metal4 up to the array's base bus and on to the cap
for s in (1, 17):
    stack(tb[s][0], tb[s][1], 1, 4)
    vline(4, tb[s][0], -33.7, tb[s][1])
hline(4, tb[1][0] - 0.2, tb[17][0] + 0.2, -33.5)
stack(VB_BUS[0], Y[0] - 5.8, 3, 4)
vline(4, VB_BUS[0], -33.5, Y[0] - 5.6)
hline(4, VB_BUS[0] - 0.2, tb[1][0] + 0.2, -33.5)
stack(VB_BUS[1], Y[-1] + 0.8, 3, 4)
hline(4, VB_BUS[1] - 0.2, 104.0, Y[-1] + 0.8)
stack(104.0, Y[-1] + 0.8, 4, 5)

# ---- cap_cmim 52 x 52, top plate (TopMetal1) on VOUT, Metal5 plate on vb ----
CAP_X, CAP_Y = 102.0, 55.2
place("cmim", CAP_X, CAP_Y, w="52u", l="52u")
box(M[6], CAP_X + 0.5, -13.64, CAP_X + 2.3, CAP_Y + 2.0)         # VOUT down the right column
box(M[6], tt[6][0] - 0.9, -13.64, CAP_X + 2.3, -11.8)
box(M[5], tt[6][0] - 0.5, -13.2, tt[6][0] + 0.5, -12.2)
box(VIA[5], tt[6][0] - 0.21, -12.91, tt[6][0] + 0.21, -12.49)
stack(tt[6][0], -12.7, 4, 5)
vline(4, tt[6][0], -12.9, tt[6][1])
stack(tt[6][0], tt[6][1], 1, 4)
label(4, "VOUT", tt[6][0], -10.0)


# ---- MOS: kit PCell, gate contact above, source and drain pads below ----
def mos(name, x, y, w, l):
    place(name, x, y, w="%gu" % w, l="%gu" % l, ng=1)
    wa = l + 0.68
    xg = x + 0.34 + l / 2
    box(GATPOLY, x + 0.34, y + w + 0.1, x + 0.34 + l, y + w + 0.7)
    box(CONT, xg - 0.08, y + w + 0.36, xg + 0.08, y + w + 0.52)
    box(M[1], xg - 0.25, y + w + 0.26, xg + 0.25, y + w + 0.62)
    pads = {"g": (xg, y + w + 0.44)}
    for key, xs, dx in (("s", x + 0.15, -0.7), ("d", x + wa - 0.15, 0.7)):
        box(M[1], xs - 0.08, y - 0.9, xs + 0.08, y + 0.1)
        box(M[1], xs + dx - 0.25, y - 1.15, xs, y - 0.65) if dx < 0 else box(M[1], xs, y - 1.15, xs + dx + 0.25, y - 0.65)
        pads[key] = (xs + dx, y - 0.9)
    return pads


# cascodes, matched side by side: sources c1, c2 from Metal5, drains VDD33, gates vcas
mc1 = mos("nmosHV", 129.5, 20.0, 4.0, 1.0)
mc2 = mos("nmosHV", 133.5, 20.0, 4.0, 1.0)
box(TGO, 128.2, 18.5, 137.4, 25.2)
for p, xm in ((mc1["s"], 130.15), (mc2["s"], 134.15)):
    stack(p[0], p[1], 1, 5)
    hline(5, p[0] - 0.3, xm + 0.3, p[1], w=0.6)
    vline(5, xm, p[1] - 0.3, 18.5, w=0.6)
for p in (mc1["g"], mc2["g"]):
    stack(p[0], p[1], 1, 2)
hline(2, mc1["g"][0] - 0.2, mc2["g"][0] + 0.2, mc1["g"][1])
hline(2, 127.0, mc1["g"][0], mc1["g"][1])
label(2, "vcas", 127.2, mc1["g"][1])
for p in (mc1["d"], mc2["d"]):
    stack(p[0], p[1], 1, 3)
    vline(3, p[0], p[1] - 0.2, 26.6)
hline(3, mc1["d"][0] - 0.2, 139.0, 26.6)
ptap(128.0, 15.0, 26.5)

# start switch: MS2, MS1, MS3, MI1 in one NWell, MI2 beside it
YS = -22.0
ms2 = mos("pmosHV", 80.0, YS, 2.0, 10.0)
ms1 = mos("pmosHV", 94.0, YS, 2.0, 2.0)
ms3 = mos("pmosHV", 100.0, YS, 1.0, 0.45)
mi1 = mos("pmosHV", 104.0, YS, 1.0, 0.45)
place("ntap1", 76.8, YS, w="1u", l="1u")
place("ntap1", 108.5, YS, w="1u", l="1u")
box(NWELL, 76.0, YS - 1.3, 110.4, YS + 3.2)
mi2 = mos("nmosHV", 114.0, YS, 0.5, 0.45)
box(TGO, 75.5, YS - 1.5, 116.0, YS + 3.4)

# one Metal2 track a net under the row, Metal3 down from each pad
TRACK = {"VDD33": -25.0, "ib_st": -25.65, "ist": -26.3, "st_enb": -26.95, "st_en": -27.6}
nets = {
    "VDD33": [(77.3, YS + 0.5), ms2["s"], ms1["s"], mi1["s"], (109.0, YS + 0.5)],
    "ib_st": [ms1["d"], ms1["g"], ms2["g"]],
    "ist": [ms2["d"], ms3["s"]],
    "st_enb": [ms3["g"], mi1["d"], mi2["d"]],
    "st_en": [mi1["g"], mi2["g"]],
}
for net, pts in nets.items():
    yt = TRACK[net]
    for x, y in pts:
        stack(x, y, 1, 3)
        vline(3, x, yt - 0.2, y + 0.2)
        stack(x, yt, 2, 3)
    xs = [p[0] for p in pts]
    hline(2, min(xs) - 0.2, max(xs) + 0.2, yt)
    if net != "VDD33":
        label(2, net, min(xs), yt)
# VDD33 on to the cascode drains
hline(2, 109.0, 139.2, TRACK["VDD33"])
stack(139.0, TRACK["VDD33"], 2, 3)
vline(3, 139.0, TRACK["VDD33"], 26.8)
label(2, "VDD33", 120.0, TRACK["VDD33"])
# b: from the group to MS3's drain on Metal5
hline(5, ms3["d"][0] - 0.2, bot[6][0] + 0.2, -8.5)
vline(5, ms3["d"][0], ms3["d"][1], -8.5)
stack(ms3["d"][0], ms3["d"][1], 1, 5)
label(5, "b", bot[2][0], -8.5)
# MI2 source to VSS
box(M[1], mi2["s"][0] - 0.25, -35.5, mi2["s"][0] + 0.25, mi2["s"][1])

# ---- ring: ptap1 on VSS; lengths of 0.34 n - 0.02 so that corner contacts coincide ----
RX0, RY1, RW, RH = -4.85, Y[-1] + 4.54, 162.50, 144.48
ptap(RX0, RY1 - 0.66, RW)
ptap(RX0, RY1 - RH, RW)
ptap(RX0, RY1 - RH, 0.66, RH)
ptap(RX0 + RW - 0.66, RY1 - RH, 0.66, RH)
box(M[1], 156.0, -11.1, RX0 + RW, -10.5)        # VSS row under the group
box(M[1], 154.0, 15.0, RX0 + RW, 15.6)          # cascode tie row
label(1, "VSS", RX0 + 0.33, 50.0)
label(4, "a", A_BUS[0], -7.5)

ly.write(out)
