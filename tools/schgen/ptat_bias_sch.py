# Types out design/ptat_bias.sch from the device list in ptat_bias_cells.py
import sys
P = {}
PIN_OFF = {
 'nmos': {'D': (20, -30), 'G': (-20, 0), 'S': (20, 30), 'B': (20, 0)},
 'pmos': {'S': (20, -30), 'G': (-20, 0), 'D': (20, 30), 'B': (20, 0)},
 'npn':  {'C': (20, -30), 'B': (-20, 0), 'E': (20, 30), 'S': (20, 0)},
 'res':  {'P': (0, -30), 'M': (0, 30)},
 'cap':  {'c0': (0, -30), 'c1': (0, 30)},
 'capa': {'p': (0, -30), 'm': (0, 30)},
}
SYM = {'nmos': 'sg13g2_pr/sg13_hv_nmos.sym', 'pmos': 'sg13g2_pr/sg13_hv_pmos.sym',
       'npn': 'sg13g2_pr/npn13G2.sym', 'res': 'sg13g2_pr/rppd.sym',
       'cap': 'sg13g2_pr/cap_cmim.sym', 'capa': 'capa.sym'}
exec(open(sys.argv[1]).read())   # defines PORTS (list of (kind,name)), DEVS, TITLE
out = ['v {xschem version=3.4.7 file_version=1.2}', 'G {}', 'K {}', 'V {}', 'S {}', 'E {}']
out.append('T {%s} -400 -400 0 0 0.4 0.4 {}' % TITLE)
y = -360
for i, (kind, name) in enumerate(PORTS):
    out.append('C {%s.sym} -400 %d 0 0 {name=pin%d lab=%s}' % (kind, y, i, name))
    y += 30
lab = 0
col_w, row_h, ncol = 420, 200, 8
for k, d in enumerate(DEVS):
    typ, name, attrs, pins, why = d
    x = (k % ncol) * col_w
    yy = (k // ncol) * row_h
    if typ == 'nmos':
        a = 'name=%s l=%s w=%s ng=%s m=1 model=sg13_hv_nmos spiceprefix=X' % (name, attrs['l'], attrs['w'], attrs.get('ng', 1))
    elif typ == 'pmos':
        a = 'name=%s l=%s w=%s ng=%s m=1 model=sg13_hv_pmos spiceprefix=X' % (name, attrs['l'], attrs['w'], attrs.get('ng', 1))
    elif typ == 'npn':
        a = 'name=%s model=npn13G2 spiceprefix=X Nx=1' % name
    elif typ == 'res':
        a = 'name=%s w=%s l=%s model=rppd body=VSS spiceprefix=X b=0 m=1' % (name, attrs['w'], attrs['l'])
    elif typ == 'cap':
        a = 'name=%s model=cap_cmim w=%s l=%s m=1 spiceprefix=X' % (name, attrs['w'], attrs['l'])
    elif typ == 'capa':
        a = 'name=%s m=1 value=%s footprint=1206 device="ceramic capacitor"' % (name, attrs['value'])
    out.append('C {%s} %d %d 0 0 {%s}' % (SYM[typ], x, yy, a))
    for p, net in pins.items():
        dx, dy = PIN_OFF[typ][p]
        lab += 1
        flip = '0 1' if dx >= 0 else '0 0'
        out.append('C {lab_pin.sym} %d %d %s {name=l%d lab=%s}' % (x + dx, yy + dy, flip, lab, net))
    out.append('T {%s} %d %d 0 0 0.15 0.15 {}' % (why, x + 60, yy - 40))
open(sys.argv[2], 'w').write('\n'.join(out) + '\n')
