# ea_input layout: cross-quad input pair, PTAT tail, unit-current DAC array, steering switches
#
# Floorplan, top to bottom: the tail MT with MB as its seventh finger; the input pair as a cross-quad of
# 10 um fingers (A = XM1, B = XM2) with a dummy at each end; the DAC array of w 0.5 u, l 8 u units with a
# ring of dummies, bit 5 spread point-symmetrically about the array's centre, the unit mirror MZ4 among
# them and MZ, MZ1 in its last two rows; below it a row of switch slices (one a bit and one for the
# half-LSB unit) and the nmos MZ2/MZ3 on a ptap1 row on VSS. Metal1 runs vertically in the devices,
# Metal2 horizontally in tracks over each row, Metal3 vertically between the blocks. ntap1 columns at
# both sides and in the middle of the array keep every P+ area within 20 um of a well tie (LU.a).
# Usage: $PYTHON_EXE layout/ea_input.py build/gds/ea_input.gds
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit  # noqa: E402
import klayout.db as db  # noqa: E402

out = sys.argv[1]
ly = kit.open_library(os.path.dirname(os.path.dirname(os.path.abspath(out))))
top = ly.create_cell("ea_input")
LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "M1": (8, 0), "Via1": (19, 0),
          "M2": (10, 0), "Via2": (29, 0), "M3": (30, 0), "NWell": (31, 0), "TGO": (44, 0)}
L = {k: ly.layer(*v) for k, v in LAYERS.items()}
LABEL = {"M1": ly.layer(8, 25), "M2": ly.layer(10, 25), "M3": ly.layer(30, 25)}


def rect(layer, x1, y1, x2, y2):
    top.shapes(L[layer]).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def place(name, x, y, **params):
    cell = ly.create_cell(name, "SG13_dev", params)
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))


def label(layer, text, x, y):
    top.shapes(LABEL[layer]).insert(db.DText(text, db.DTrans(x, y)))


def vline(layer, x, y1, y2, w=0.16):
    rect(layer, x - w / 2, y1, x + w / 2, y2)


def hline(layer, y, x1, x2, w=0.26):
    rect(layer, x1, y - w / 2, x2, y + w / 2)


def via1(x, y):
    rect("Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    rect("M1", x - 0.105, y - 0.145, x + 0.105, y + 0.145)
    rect("M2", x - 0.145, y - 0.105, x + 0.145, y + 0.105)


def via2(x, y):
    rect("Via2", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    rect("M2", x - 0.145, y - 0.105, x + 0.145, y + 0.105)
    rect("M3", x - 0.105, y - 0.145, x + 0.105, y + 0.145)


def stack(x, y):
    """Metal1 to Metal3 at one point; the Metal2 pad keeps its minimum area."""
    via1(x, y)
    via2(x, y)
    rect("M2", x - 0.15, y - 0.25, x + 0.15, y + 0.25)


def pcont(x, y):
    """Gate contact: poly pad, 0.16 um Cont, Metal1 pad (pmosHV/nmosHV draw none)."""
    rect("GatPoly", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    rect("Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    rect("M1", x - 0.08, y - 0.13, x + 0.08, y + 0.13)


def strip(x, ya, yb, yv):
    """A device's Metal1 strip from its Activ (ya..yb) to a via1 at yv."""
    vline("M1", x, min(ya, yv - 0.145), max(yb, yv + 0.145))
    via1(x, yv)


# ---------------- Metal3 columns ----------------
SX, SP = 10.0, 3.5                                   # switch slices
DTRUNK = {("d%d" % k): SX + k * SP + 0.98 for k in range(6)}
DTRUNK["dh"] = SX + 6 * SP + 0.98
MX = 42.0                                            # MZ2/MZ3
X_IZ, X_NZ, X_PZ = 40.5, MX + 0.15, MX + 16.91
X_O1, X_O2, X_CS, X_INN, X_INP, X_VDD = 62.0, 62.6, 63.2, 63.8, 64.4, 65.0
TRUNK = dict(DTRUNK, iz_dac=X_IZ, nz=X_NZ, pz=X_PZ, o2=X_O2, VDD33=X_VDD)

# ---------------- DAC array ----------------
# codes: 0-5 bit units, z MZ4 (pz), F fixed unit (o2), h half-LSB unit (dh), Z MZ (iz_dac), Y MZ1 (nz),
# D dummy; rows 7..13 repeat rows 6..0 turned by 180 degrees (F for 0, D for h)
TOP_HALF = ["z5555z", "45zz54", "543345", "z5445z", "532235", "z5445z", "51z05h"]
FLIP = {"0": "F", "h": "D"}
ROWS = TOP_HALF + ["".join(FLIP.get(ch, ch) for ch in reversed(r)) for r in reversed(TOP_HALF)]
ROWS += ["DZZZZD", "ZZYZZD"]
DRAIN = {"z": "pz", "F": "o2", "h": "dh", "Z": "iz_dac", "Y": "nz"}
DRAIN.update({str(k): "d%d" % k for k in range(6)})
CP, RP = 9.0, 3.0                                    # column and row pitch
AX, AY = 3.0, 0.0                                    # left dummy column; top dummy row
NC = 6
X_LEFT, X_RIGHT = -0.2, 80.4                         # Metal2 tracks
GAP = 2.4                                            # ntap1 column between columns 2 and 3 (LU.a)


def ux(c):
    return AX + (c + 1) * CP + (GAP if c >= 3 else 0.0)


def uy(r):
    return AY - (r + 1) * RP


X_NTAP = [0.0, ux(2) + 8.68 + 0.86, ux(6) + 8.68 + 2.0]


def dummy_unit(x, y, ty_vdd):
    place("pmosHV", x, y, w="0.5u", l="8u", ng=1)
    rect("GatPoly", x + 4.19, y + 0.5, x + 4.49, y + 0.9)
    pcont(x + 4.34, y + 0.75)
    rect("M1", x + 0.07, y + 0.62, x + 8.61, y + 0.88)
    vline("M1", x + 8.53, y, y + 0.88)
    strip(x + 0.15, y, y + 0.88, ty_vdd)


def array_row(r, codes, gate):
    y = uy(r)
    nets = ["VDD33", gate] if gate else ["VDD33"]
    for ch in codes:
        if ch != "D" and DRAIN[ch] not in nets:
            nets.append(DRAIN[ch])
    ty = {n: y - 0.9 + 0.48 * k for k, n in enumerate(nets)}
    for n, t in ty.items():
        hline("M2", t, X_LEFT, X_RIGHT)
        if n in TRUNK:
            via2(TRUNK[n], t)
    for xn in X_NTAP:                               # ntap1 columns
        via1(xn + 0.5, ty["VDD33"])
    full = "D" + codes + "D"
    for i, ch in enumerate(full):
        x = ux(i - 1)
        if ch == "D":
            dummy_unit(x, y, ty["VDD33"])
            continue
        place("pmosHV", x, y, w="0.5u", l="8u", ng=1)
        strip(x + 0.15, y, y + 0.5, ty["VDD33"])
        strip(x + 8.53, y, y + 0.5, ty[DRAIN[ch]])
    # one poly line on each side of the middle ntap1 column, contacted at its last unit
    for side in (range(0, 3), range(3, NC)):
        live = [c for c in side if codes[c] != "D"]
        if live:
            x1, x2 = ux(live[0]), ux(live[-1])
            rect("GatPoly", x1 + 0.34, y + 0.6, x2 + 8.34, y + 0.9)
            pcont(x2 + 4.34, y + 0.75)
            strip(x2 + 4.34, y + 0.62, y + 0.88, ty[gate])


array_row(-1, "DDDDDD", None)
for r, codes in enumerate(ROWS):
    array_row(r, codes, "iz_dac" if r >= 14 else "pz")
array_row(len(ROWS), "DDDDDD", None)
ARRAY_TOP = AY + 0.9
ARRAY_BOT = uy(len(ROWS)) - 1.05
for xn in X_NTAP:
    place("ntap1", xn, ARRAY_BOT - 0.5, w="1u", l="%gu" % round(ARRAY_TOP - ARRAY_BOT + 0.5, 3))

# ---------------- input pair: cross-quad, dummies at both ends ----------------
PX0, FP = 40.0, 3.4
YL = AY + 4.0
YU = YL + 12.5
BUS = {"VDD33": 1.0, "cs": 3.5, "o1": 6.0, "o2": 8.5, "inn": 10.9, "inp": 11.45}
PAIR_TRUNK = {"VDD33": X_VDD, "cs": X_CS, "o1": X_O1, "o2": X_O2, "inn": X_INN, "inp": X_INP}
FINGER = {"A": ("o1", "inn"), "B": ("o2", "inp")}    # A: XM1, B: XM2


def pair_row(y, codes):
    for n, dy in BUS.items():
        hline("M2", y + dy, PX0 - 2.2, X_VDD + 0.3, 0.3)
        via2(PAIR_TRUNK[n], y + dy)
    for xn in (PX0 - 2.0, PX0 + 6 * FP + 0.4):
        place("ntap1", xn, y, w="1u", l="10u")
        via1(xn + 0.5, y + BUS["VDD33"])
    for k, ch in enumerate(codes):
        x = PX0 + k * FP
        place("pmosHV", x, y, w="10u", l="2u", ng=1)
        rect("GatPoly", x + 1.19, y + 10.0, x + 1.49, y + 10.48)
        pcont(x + 1.34, y + 10.33)
        if ch == "D":
            rect("M1", x + 0.07, y + 10.2, x + 2.61, y + 10.46)
            vline("M1", x + 0.15, y + 9.9, y + 10.46)
            vline("M1", x + 2.53, y + 9.9, y + 10.46)
            via1(x + 0.15, y + BUS["VDD33"])
            via1(x + 2.53, y + BUS["VDD33"])
            continue
        drain, gate = FINGER[ch]
        via1(x + 0.15, y + BUS["cs"])
        via1(x + 2.53, y + BUS[drain])
        strip(x + 1.34, y + 10.2, y + 10.46, y + BUS[gate])


pair_row(YU, "DABBAD")
pair_row(YL, "DBAABD")

# ---------------- tail: MT fingers 1..6 (drains on cs), MB finger 7 (diode) ----------------
YT = YU + 13.0
place("pmosHV", PX0, YT, w="7u", l="2u", ng=7)
hline("M2", YT - 0.5, PX0 - 0.5, X_VDD + 0.3)
hline("M2", YT - 1.0, PX0 - 0.5, X_VDD + 0.3)
via2(X_VDD, YT - 0.5)
via2(X_CS, YT - 1.0)
for k in range(8):
    xs = PX0 + 2.38 * k + 0.15
    if k == 7:
        vline("M1", xs, YT, YT + 2.0)
    elif k % 2 == 0:
        strip(xs, YT, YT + 1.0, YT - 0.5)
    else:
        strip(xs, YT, YT + 1.0, YT - 1.0)
rect("GatPoly", PX0 + 0.34, YT + 1.1, PX0 + 2.38 * 6 + 2.34, YT + 1.4)
pcont(PX0 + 2.38 * 6 + 1.34, YT + 1.25)
rect("M1", PX0 + 2.38 * 6 + 1.26, YT + 1.12, PX0 + 2.38 * 7 + 0.23, YT + 1.38)
label("M1", "ib_tail", PX0 + 2.38 * 7 + 0.15, YT + 1.8)

# Metal3 columns of the pair and tail
vline("M3", X_CS, YL + BUS["cs"] - 0.2, YT - 0.8, 0.26)
vline("M3", X_INN, YL + BUS["inn"] - 0.2, YT + 2.0, 0.26)
vline("M3", X_INP, YL + BUS["inp"] - 0.2, YT + 2.0, 0.26)
label("M3", "inn", X_INN, YT + 1.8)
label("M3", "inp", X_INP, YT + 1.8)

# ---------------- switch slices: MSA/MSB, MPI, MNI (the last slice MSH1/MSH2, MPIC, MNIC) ----------------
SY = uy(len(ROWS)) - 3.5
P2Y, N1Y = SY - 1.7, SY - 3.5
PTY = SY - 5.9                                       # ptap1 row on VSS
hline("M2", SY + 1.2, SX - 0.5, X_O1 + 0.3)          # o1
hline("M2", SY + 1.7, SX - 0.5, X_O2 + 0.3)          # o2
hline("M2", P2Y + 0.25, SX - 3.0, X_VDD + 0.3)       # VDD33
for xn in (SX - 2.5, SX + 7 * SP):                   # ntap1 beside the slices
    place("ntap1", xn, P2Y, w="1u", l="%gu" % round(SY + 0.5 - P2Y, 3))
    via1(xn + 0.5, P2Y + 0.25)
via2(X_O1, SY + 1.2)
via2(X_O2, SY + 1.7)
via2(X_VDD, P2Y + 0.25)
for k in range(7):
    x = SX + k * SP
    half = k == 6
    place("pmosHV", x, SY, w="1u", l="0.45u", ng=2)
    place("pmosHV", x + 0.83, P2Y, w="0.5u", l="0.45u", ng=1)
    place("nmosHV", x + 0.83, N1Y, w="0.5u", l="0.45u", ng=1)
    # s0 to o1 (o2 for the half-LSB slice), s1 from the DAC, s2 to o2 (VSS)
    strip(x + 0.15, SY, SY + 0.5, SY + (1.7 if half else 1.2))
    stack(x + 0.98, SY + 0.25)
    net = "dh" if half else "d%d" % k
    vline("M3", DTRUNK[net], SY + 0.1, ARRAY_TOP - 0.5, 0.26)
    if half:
        stack(x + 1.81, SY + 0.25)
        vline("M3", x + 1.81, PTY + 0.5, SY + 0.4, 0.26)
        stack(x + 1.81, PTY + 0.5)
    else:
        strip(x + 1.81, SY, SY + 0.5, SY + 1.7)
    # gates: g1 the local complement, g2 the control input
    pcont(x + 0.565, SY - 0.22)
    pcont(x + 1.395, SY - 0.22)
    vline("M1", x + 0.565, SY - 2.545, SY - 0.09)                 # complement
    vline("M1", x + 1.395, N1Y + 0.59, SY - 0.09)                 # control
    pcont(x + 1.395, P2Y + 0.72)
    pcont(x + 1.395, N1Y + 0.72)
    rect("GatPoly", x + 1.245, P2Y + 0.5, x + 1.545, P2Y + 0.72)
    rect("GatPoly", x + 1.245, N1Y + 0.5, x + 1.545, N1Y + 0.72)
    via1(x + 0.98, P2Y + 0.25)                                    # MPI source
    vline("M1", x + 1.81, N1Y, P2Y + 0.5)                         # inverter output
    hline("M2", SY - 2.4, x + 0.42, x + 1.955)
    via1(x + 0.565, SY - 2.4)
    via1(x + 1.81, SY - 2.4)
    vline("M1", x + 0.98, PTY + 0.5, N1Y + 0.5)                   # MNI source to the ptap1
    label("M1", "cal_h" if half else "trim_h%d" % k, x + 1.395, SY - 1.95)

# ---------------- MZ2 (diode) and MZ3 on nz, ptap1 row ----------------
MY = SY - 4.0
place("nmosHV", MX, MY, w="2u", l="8u", ng=2)
rect("GatPoly", MX + 0.34, MY + 1.1, MX + 16.72, MY + 1.4)
pcont(MX + 4.34, MY + 1.25)
rect("M1", MX + 0.07, MY + 1.12, MX + 4.42, MY + 1.38)
vline("M1", MX + 0.15, MY, MY + 1.38)
stack(X_NZ, MY + 0.5)
stack(X_PZ, MY + 0.5)
vline("M1", MX + 8.53, PTY + 0.5, MY + 1.0)
place("ptap1", SX - 1.0, PTY, w="%gu" % (MX + 18.0 - SX + 1.0), l="1u")
label("M1", "VSS", SX, PTY + 0.5)

# Metal3 trunks through the array
vline("M3", X_NZ, MY + 0.35, uy(15) - 0.9 + 0.48 * 2 + 0.2, 0.26)
vline("M3", X_PZ, MY + 0.35, uy(0) - 0.42 + 0.2, 0.26)
vline("M3", X_IZ, PTY, uy(14) - 0.42 + 0.2, 0.26)
label("M3", "iz_dac", X_IZ, PTY + 0.3)
vline("M3", X_O1, SY + 1.0, YU + BUS["o1"] + 0.2, 0.26)
vline("M3", X_O2, SY + 1.5, YU + BUS["o2"] + 0.2, 0.26)
vline("M3", X_VDD, P2Y, YT + 2.0, 0.26)
label("M3", "o1", X_O1, SY + 1.2)
label("M3", "o2", X_O2, SY + 1.7)
label("M3", "VDD33", X_VDD, YT + 1.8)

# ---------------- one NWell and thick oxide over the pmos ----------------
rect("NWell", -1.0, P2Y - 0.62, X_RIGHT + 0.5, YT + 1.8)
rect("TGO", -1.0, SY - 4.55, X_RIGHT + 0.5, YT + 1.8)

top.flatten(-1, True)
ly.write(out)
