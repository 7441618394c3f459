#!/usr/bin/env python3
# writes design/lvl_up.sch and design/lvl_down.sch (xschem text)
import os
import sys
OUT = os.environ.get('SCH_DIR', 'design')

OFF = {  # pin offsets at rotation 0
    'nmos': {'D': (20, -30), 'G': (-20, 0), 'S': (20, 30), 'B': (20, 0)},
    'pmos': {'S': (20, -30), 'G': (-20, 0), 'D': (20, 30), 'B': (20, 0)},
    'cap': {'p': (0, -30), 'm': (0, 30)},
}
SYM = {'hvn': ('sg13g2_pr/sg13_hv_nmos.sym', 'nmos', 'sg13_hv_nmos'),
       'hvp': ('sg13g2_pr/sg13_hv_pmos.sym', 'pmos', 'sg13_hv_pmos'),
       'lvn': ('sg13g2_pr/sg13_lv_nmos.sym', 'nmos', 'sg13_lv_nmos'),
       'lvp': ('sg13g2_pr/sg13_lv_pmos.sym', 'pmos', 'sg13_lv_pmos')}


def sch(title, ports, devs, caps, mim=()):
    out = ['v {xschem version=3.4.7 file_version=1.2}', 'G {}', 'K {}', 'V {}', 'S {}', 'E {}']
    out.append('T {%s} -300 -400 0 0 0.4 0.4 {}' % title)
    pid = [0]

    def lab(x, y, net, flip):
        pid[0] += 1
        out.append('C {lab_pin.sym} %d %d 0 %d {name=l%d lab=%s}' % (x, y, flip, pid[0], net))
    for i, (kind, io, net) in enumerate(ports):
        out.append('C {%s.sym} -300 %d 0 0 {name=p%d lab=%s}' % (io, -300 + 30 * i, i + 1, net))
    for i, (name, typ, w, l, ng, pins, why) in enumerate(devs):
        sym, cls, model = SYM[typ]
        x, y = 200 * (i % 5), 300 * (i // 5)
        out.append('C {%s} %d %d 0 0 {name=%s l=%s w=%s ng=%d m=1 model=%s spiceprefix=X}'
                   % (sym, x, y, name, l, w, ng, model))
        for p, net in pins.items():
            dx, dy = OFF[cls][p]
            lab(x + dx, y + dy, net, 0 if p == 'G' else 1)
        out.append('T {%s: %s} %d %d 0 0 0.2 0.2 {}' % (name, why, x - 60, y + 60))
    for i, (name, top, bot, w, l, why) in enumerate(mim):
        x, y = 200 * i, 300 * (len(devs) // 5 + 1) + 400
        out.append('C {sg13g2_pr/cap_cmim.sym} %d %d 0 0 {name=%s model=cap_cmim w=%s l=%s m=1 spiceprefix=X}' % (x, y, name, w, l))
        lab(x, y - 30, top, 1)
        lab(x, y + 30, bot, 1)
        out.append('T {%s: %s} %d %d 0 0 0.2 0.2 {}' % (name, why, x + 20, y + 40))
    for i, (name, net, val) in enumerate(caps):
        x, y = 200 * i, 300 * (len(devs) // 5 + 1) + 100
        out.append('C {devices/capa.sym} %d %d 0 0 {name=%s m=1 value=%s footprint=1206 device="ceramic capacitor"}'
                   % (x, y, name, val))
        lab(x, y - 30, net, 1)
        lab(x, y + 30, 'VSS', 1)
        out.append('T {%s: wire} %d %d 0 0 0.2 0.2 {}' % (name, x + 20, y + 40))
    return '\n'.join(out) + '\n'


def mos(name, typ, w, l, d, g, s, why, ng=1, b=None):
    b = b or {'hvn': 'VSS', 'lvn': 'VSS', 'hvp': 'VDD33', 'lvp': 'VDD12'}[typ]
    return (name, typ, w, l, ng, {'D': d, 'G': g, 'S': s, 'B': b}, why)


P = dict(a.split('=') for a in sys.argv[1:])
g = lambda k, d: P.get(k, d)

ports = [('iopin', 'iopin', 'VDD33'), ('iopin', 'iopin', 'VSS'), ('iopin', 'iopin', 'VDD12'),
         ('ipin', 'ipin', 'in'), ('opin', 'opin', 'out')]
ports = [(a, b, c) for a, b, c in ports]

up = [
    mos('M1', 'lvp', g('wi_p', '0.6u'), '0.13u', 'inb', 'in', 'VDD12', 'input inverter, drives M4 only'),
    mos('M2', 'lvn', g('wi_n', '0.3u'), '0.13u', 'inb', 'in', 'VSS', 'input inverter, drives M4 only'),
    mos('M3', 'hvn', g('wn', '4u'), '0.45u', 'x', 'in', 'VSS', 'pull-down: 1.08 V of gate at ss -40 C must beat M5 by 4x or more'),
    mos('M4', 'hvn', g('wn', '4u'), '0.45u', 'y', 'inb', 'VSS', 'pull-down, as M3'),
    mos('M5', 'hvp', '0.3u', g('lp', '2u'), 'x', 'y', 'VDD33', 'latch pull-up: long and narrow, weak against M3'),
    mos('M6', 'hvp', '0.3u', g('lp', '2u'), 'y', 'x', 'VDD33', 'latch pull-up, as M5'),
]
up += [
    mos('M7', 'hvp', '0.3u', g('ld', '8u'), 'd1', 'd1', 'VDD33', 'detector pull-up: two diodes and a device gated by VDD12 leave it near threshold while VDD12 is up', b='VDD33'),
    mos('M8', 'hvp', '0.3u', g('ld', '8u'), 'd2', 'd2', 'd1', 'second diode; body on its source', b='d1'),
    mos('M9', 'hvp', '0.3u', g('ld', '8u'), 'f', 'VDD12', 'd2', 'fully on once VDD12 is absent; body on its source', b='d2'),
    mos('M10', 'hvn', g('wnf', '2u'), '0.45u', 'f', 'VDD12', 'VSS', 'clears f while VDD12 is up: beats M11 at 1.08 V, ss -40 C'),
    mos('M11', 'hvp', '0.3u', g('lfb', '8u'), 'f', 'fb', 'VDD33', 'holds f high once set: weak, so that M10 can clear it'),
    mos('M12', 'hvp', '0.3u', '2u', 'fb', 'f', 'VDD33', 'f inverter: weak pull-up, low threshold'),
    mos('M13', 'hvn', '2u', '0.45u', 'fb', 'f', 'VSS', 'f inverter: strong pull-down, low threshold'),
    mos('M14', 'hvp', g('wo_p', '2u'), '0.4u', 'o1', 'f', 'VDD33', 'output NOR pull-up: 0.5 pF in a few ns'),
    mos('M15', 'hvp', g('wo_p', '2u'), '0.4u', 'out', 'x', 'o1', 'output NOR pull-up, in series'),
    mos('M16', 'hvn', g('wo_n', '1u'), '0.45u', 'out', 'x', 'VSS', 'output NOR pull-down'),
    mos('M17', 'hvn', g('wo_n', '1u'), '0.45u', 'out', 'f', 'VSS', 'holds out low while VDD12 is absent'),
]
mimu = [('C5', 'VDD33', 'f', g('wc', '5u'), g('wc', '5u'), 'lifts f with VDD33 when both rails start together')]
capsu = [('C1', 'x', '5f'), ('C2', 'y', '5f'), ('C3', 'inb', '5f'), ('C4', 'f', '5f')]
open(os.path.join(OUT, 'lvl_up.sch'), 'w').write(sch('lvl_up: 1.2 V logic to 0/VDD33; out low while VDD12 is absent', ports, up, capsu, mimu))

down = [
    mos('M1', 'hvp', '1u', '0.4u', 'inb', 'in', 'VDD33', 'input inverter: pmos 3x the nmos puts the threshold near VDD33/2'),
    mos('M2', 'hvn', '0.3u', '0.45u', 'inb', 'in', 'VSS', 'input inverter'),
    mos('M3', 'hvp', '1u', '0.4u', 'inbb', 'inb', 'VDD33', 'second inverter: in, buffered, so that both pull-downs switch at one threshold'),
    mos('M4', 'hvn', '0.3u', '0.45u', 'inbb', 'inb', 'VSS', 'second inverter'),
    mos('M5', 'hvn', '1u', '0.45u', 'p', 'inbb', 'VSS', 'thick-oxide pull-down: its drain stays within VDD12'),
    mos('M6', 'hvn', '1u', '0.45u', 'q', 'inb', 'VSS', 'thick-oxide pull-down, as M5'),
    mos('M7', 'lvp', '0.3u', '0.5u', 'p', 'q', 'VDD12', 'latch pull-up on VDD12: weak against M5'),
    mos('M8', 'lvp', '0.3u', '0.5u', 'q', 'p', 'VDD12', 'latch pull-up, as M7'),
    mos('M9', 'lvp', '0.6u', '0.13u', 'out', 'p', 'VDD12', 'output inverter: a few logic loads'),
    mos('M10', 'lvn', '0.3u', '0.13u', 'out', 'p', 'VSS', 'output inverter'),
]
capsd = [('C1', 'inb', '5f'), ('C2', 'inbb', '5f'), ('C3', 'p', '5f'), ('C4', 'q', '5f')]
open(os.path.join(OUT, 'lvl_down.sch'), 'w').write(sch('lvl_down: 0/VDD33 to 1.2 V logic; no thin-oxide gate sees more than VDD12', ports, down, capsd))
