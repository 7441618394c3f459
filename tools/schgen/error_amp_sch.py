"""Writes xschem schematics from compact device lists."""
import sys

HDR = "v {xschem version=3.4.7 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"

class Sch:
    def __init__(self, title):
        self.lines = [HDR.rstrip("\n"), "T {%s} 0 -400 0 0 0.4 0.4 {}" % title]
        self.np = 0
        self.col = 0
        self.row = 0
        self.pins = []
    def lab(self, x, y, net, flip=0):
        self.np += 1
        self.lines.append("C {lab_pin.sym} %d %d 0 %d {name=l%d lab=%s}" % (x, y, flip, self.np, net))
    def pos(self):
        x = self.col * 400
        y = self.row * 300
        self.col += 1
        if self.col == 8:
            self.col = 0
            self.row += 1
        return x, y
    def note(self, x, y, text):
        self.lines.append("T {%s} %d %d 0 0 0.2 0.2 {}" % (text, x, y))
    def mos(self, kind, name, d, g, s, b, w, l, ng=1, why=""):
        x, y = self.pos()
        self.lines.append("C {sg13g2_pr/sg13_hv_%s.sym} %d %d 0 0 {name=%s l=%s w=%s ng=%d m=1 model=sg13_hv_%s spiceprefix=X}"
                          % (kind, x, y, name, l, w, ng, kind))
        if kind == "nmos":
            self.lab(x + 20, y - 30, d, 1); self.lab(x + 20, y + 30, s, 1)
        else:
            self.lab(x + 20, y - 30, s, 1); self.lab(x + 20, y + 30, d, 1)
        self.lab(x - 20, y, g, 0); self.lab(x + 20, y, b, 1)
        self.note(x - 60, y + 50, why)
    def rppd(self, name, p, m, w, l, why=""):
        x, y = self.pos()
        self.lines.append("C {sg13g2_pr/rppd.sym} %d %d 0 0 {name=%s w=%s l=%s model=rppd body=VSS spiceprefix=X b=0 m=1}" % (x, y, name, w, l))
        self.lab(x, y - 30, p, 1); self.lab(x, y + 30, m, 1)
        self.note(x - 60, y + 50, why)
    def cmim(self, name, p, m, w, l, why=""):
        x, y = self.pos()
        self.lines.append("C {sg13g2_pr/cap_cmim.sym} %d %d 0 0 {name=%s model=cap_cmim w=%s l=%s m=1 spiceprefix=X}" % (x, y, name, w, l))
        self.lab(x, y - 30, p, 1); self.lab(x, y + 30, m, 1)
        self.note(x - 60, y + 50, why)
    def wire(self, name, net, val="10f"):
        x, y = self.pos()
        self.lines.append("C {capa.sym} %d %d 0 0 {name=%s m=1 value=%s footprint=1206 device=\"ceramic capacitor\"}" % (x, y, name, val))
        self.lab(x, y - 30, net, 1); self.lab(x, y + 30, "VSS", 1)
        self.note(x - 60, y + 50, "wire")
    def inv(self, name, a, y, why="local complement"):
        self.mos("pmos", "MP" + name, y, a, "VDD33", "VDD33", "0.5u", "0.45u", 1, why)
        self.mos("nmos", "MN" + name, y, a, "VSS", "VSS", "0.5u", "0.45u", 1, why)
    def pin(self, kind, net):
        self.pins.append((kind, net))
    def write(self, path):
        out = []
        # pins first, in port order
        for i, (kind, net) in enumerate(self.pins):
            out.append("C {%s.sym} -600 %d 0 0 {name=p%d lab=%s}" % (kind, -300 + 30 * i, i + 1, net))
        text = self.lines[:2] + out + self.lines[2:]
        open(path, "w").write("\n".join(text) + "\n")
