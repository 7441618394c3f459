import sys
import os
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from error_amp_sch import Sch
D = os.environ.get("SCH_DIR", "design") + "/"
P = dict(
    wb1="3u", ngb1=3,
    wpair="40u", lpair="2u", ngpair=4,
    wtail="6u", ngtail=6, ltail="2u",
    ndio=18, lu="8u", wu=0.5,
    wld="8u", lld="4u",
    w6="20u", l6="1u", ng6=4,
    w8="16u", l8="4u",
    w9="2u", l9="1u", w7="16u", ng7=8,
    rzl="120u", ccw="10u", ccl="10u",
)
if len(sys.argv) > 1:
    for kv in sys.argv[1:]:
        k, v = kv.split("=")
        P[k] = type(P[k])(v)

# ---------------- ea_input ----------------
s = Sch("ea_input: pmos pair, PTAT tail, 6-bit steered trim DAC, half-LSB unit")
for k, n in [("iopin", "VDD33"), ("iopin", "VSS"), ("ipin", "inp"), ("ipin", "inn"), ("opin", "o1"), ("opin", "o2"),
             ("ipin", "cal_h")] + [("ipin", "trim_h%d" % i) for i in range(6)] + [("iopin", "ib_tail"), ("iopin", "iz_dac")]:
    s.pin(k, n)
s.mos("pmos", "MB", "ib_tail", "ib_tail", "VDD33", "VDD33", "1u", P["ltail"], 1, "PTAT 1 uA diode; unit finger of the tail")
s.mos("pmos", "MT", "cs", "ib_tail", "VDD33", "VDD33", P["wtail"], P["ltail"], P["ngtail"], "tail 6 uA PTAT: gm1 flat over T")
s.mos("pmos", "M1", "o1", "inn", "cs", "VDD33", P["wpair"], P["lpair"], P["ngpair"], "80 um2 a side: sigma(Vos) 1.3 mV; bulk on VDD33 lifts cs for 0 V inputs")
s.mos("pmos", "M2", "o2", "inp", "cs", "VDD33", P["wpair"], P["lpair"], P["ngpair"], "matches M1")
wu = P["wu"]
s.mos("pmos", "MZ", "iz_dac", "iz_dac", "VDD33", "VDD33", "%gu" % (wu * 8), P["lu"], 8, "zero-TC 1 uA diode, 8 units")
s.mos("pmos", "MZ1", "nz", "iz_dac", "VDD33", "VDD33", "%gu" % wu, P["lu"], 1, "1/8 uA")
s.mos("nmos", "MZ2", "nz", "nz", "VSS", "VSS", "1u", "8u", 1, "nmos diode")
s.mos("nmos", "MZ3", "pz", "nz", "VSS", "VSS", "1u", "8u", 1, "1/8 uA from the unit reference")
s.mos("pmos", "MZ4", "pz", "pz", "VDD33", "VDD33", "%gu" % (wu * P["ndio"]), P["lu"], P["ndio"],
      "unit reference, %d units: Iu = 1u/8/%d, 2Iu/gm1 = LSB" % (P["ndio"], P["ndio"]))
for k in range(6):
    n = 2 ** k
    s.mos("pmos", "MU%d" % k, "d%d" % k, "pz", "VDD33", "VDD33", "%gu" % (wu * n), P["lu"], n, "bit %d: %d units" % (k, n))
    s.mos("pmos", "MSA%d" % k, "o1", "tb%d" % k, "d%d" % k, "VDD33", "0.5u", "0.45u", 1, "bit high: into o1, raises eo")
    s.mos("pmos", "MSB%d" % k, "o2", "trim_h%d" % k, "d%d" % k, "VDD33", "0.5u", "0.45u", 1, "bit low: into o2")
    s.inv("I%d" % k, "trim_h%d" % k, "tb%d" % k)
s.mos("pmos", "MUF", "o2", "pz", "VDD33", "VDD33", "%gu" % wu, P["lu"], 1, "fixed unit into o2: code 32 balanced")
s.mos("pmos", "MUH", "dh", "pz", "VDD33", "VDD33", "%gu" % wu, P["lu"], 1, "half-LSB unit")
s.mos("pmos", "MSH1", "o2", "cal_hb", "dh", "VDD33", "0.5u", "0.45u", 1, "cal: -LSB/2 at inp, residual centred")
s.mos("pmos", "MSH2", "VSS", "cal_h", "dh", "VDD33", "0.5u", "0.45u", 1, "dump when not in cal")
s.inv("IC", "cal_h", "cal_hb")
s.wire("CW1", "cs"); s.wire("CW4", "pz", "10f"); s.wire("CW2", "o1", "5f"); s.wire("CW3", "o2", "5f")
for k in range(6):
    s.wire("CWD%d" % k, "d%d" % k, "5f")
s.write(D + "ea_input.sch")

# ---------------- ea_gain ----------------
s = Sch("ea_gain: first-stage load and equaliser, class-AB second stage, switched Miller Cc")
for k, n in [("iopin", "VDD33"), ("iopin", "VSS"), ("ipin", "o1"), ("ipin", "o2"), ("opin", "eo"),
             ("ipin", "cal_h"), ("ipin", "eq_h"), ("iopin", "ib_s2")]:
    s.pin(k, n)
s.mos("nmos", "M3", "o1", "o1", "VSS", "VSS", P["wld"], P["lld"], 1, "load diode; long L: low gm3, low offset share, high ro")
s.mos("nmos", "M4", "o2", "o1", "VSS", "VSS", P["wld"], P["lld"], 1, "load mirror")
s.mos("nmos", "ME", "o1", "eq_h", "o2", "VSS", "0.5u", "0.45u", 1, "equaliser, small: little charge on o2")
s.mos("nmos", "M6", "eo", "o2", "VSS", "VSS", P["w6"], P["l6"], P["ng6"], "pull-down; current density of M3: eq leaves stage 2 near balance")
s.mos("nmos", "M8", "x9", "o1", "VSS", "VSS", P["w8"], P["l8"], 1, "2*i1: pull-up rises with i1 as eo must")
s.mos("pmos", "M9", "x9", "x9", "VDD33", "VDD33", P["w9"], P["l9"], 1, "pull-up mirror diode")
s.mos("pmos", "M7", "eo", "x9", "VDD33", "VDD33", P["w7"], P["l9"], P["ng7"], "pull-up 8x M9: 30 uA idle, 79 uA with stage 1 switched")
s.mos("pmos", "MB", "ib_s2", "ib_s2", "VDD33", "VDD33", "1u", "2u", 1, "PTAT 1 uA diode")
s.mos("pmos", "MB1", "x9", "ib_s2", "VDD33", "VDD33", P["wb1"], "2u", P["ngb1"], "3 uA taken from M8: M9 = 2*i1 - 3u, pull-up swings 2.5x")
s.mos("nmos", "MSC", "o2", "cal_hb", "cz", "VSS", "2u", "0.45u", 1, "S_cc, open in cal; low Ron beside Rz")
s.mos("nmos", "MSD", "cz", "cal_h", "VSS", "VSS", "0.5u", "0.45u", 1, "holds Cc's free plate in cal")
s.rppd("RZ", "cz", "cm", "1u", P["rzl"], "31 kohm: LHP zero near p2 = gm6/CL")
s.cmim("CC", "cm", "eo", P["ccw"], P["ccl"], "0.15 pF: regulator crossover near 3.5 MHz, with the speed-up capacitor in bg_core")
s.inv("IC", "cal_h", "cal_hb")
s.wire("CW1", "x9"); s.wire("CW2", "cz", "5f"); s.wire("CW4", "eo")
s.write(D + "ea_gain.sch")

# ---------------- sign_det ----------------
s = Sch("sign_det: threshold stage on eo, sign_h high when eo is high")
for k, n in [("iopin", "VDD33"), ("iopin", "VSS"), ("ipin", "eo"), ("iopin", "ib_sd"), ("opin", "sign_h")]:
    s.pin(k, n)
s.mos("pmos", "MD0", "ib_sd", "ib_sd", "VDD33", "VDD33", "1u", "2u", 1, "PTAT 1 uA diode")
s.mos("pmos", "MD1", "nd", "ib_sd", "VDD33", "VDD33", "1u", "2u", 1, "1 uA to the nmos diode")
s.mos("nmos", "MD2", "nd", "nd", "VSS", "VSS", "1u", "4u", 1, "nmos diode")
s.mos("pmos", "MT", "n1", "eo", "VDD33", "VDD33", "1u", "2u", 1, "threshold VDD33-|VGS(1uA)|, about 2.3 V")
s.mos("nmos", "MN1", "n1", "nd", "VSS", "VSS", "1u", "4u", 1, "1 uA load")
s.mos("nmos", "MN2", "n2", "n1", "VSS", "VSS", "1u", "1u", 1, "second gain stage")
s.mos("pmos", "MP2", "n2", "ib_sd", "VDD33", "VDD33", "0.5u", "2u", 1, "0.5 uA load: 4 uA in all")
s.inv("I1", "n2", "n3", "sharp edges")
s.inv("I2", "n3", "sign_h", "drives the level shifter")
s.wire("CW1", "n1", "5f"); s.wire("CW2", "n2", "5f")
s.write(D + "sign_det.sch")
