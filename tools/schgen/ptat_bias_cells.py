PARAMS = dict(R1L='226u', MS2L='200u', MOZW='1.4u', MN3W='2.6u', R2L='1960u', MNCW='0.5u', MNCL='8u',
              R3L='300u', R4L='1349u', R5L='540u', R6L='3899u', R7L='2581u', R8L='60u', R9L='3482u')
TITLE = 'ptat_bias: dVBE/R self-bias, PTAT and zero-TC sinks, vcas, vcm, bias_ok'
PORTS = [('iopin','VDD33'),('iopin','VSS'),('ipin','en_h'),('iopin','ib_tail'),('iopin','ib_s2'),
 ('iopin','ib_out'),('iopin','ib_sd'),('iopin','ib_st'),('iopin','iz_dac'),('opin','vcas'),('opin','vcm'),('opin','bias_ok_h')]
V='VDD33'; G='VSS'
def N(name, d, g, s, w, l, why, b=G, ng=1):
    return ('nmos', name, {'w': w, 'l': l, 'ng': ng}, {'D': d, 'G': g, 'S': s, 'B': b}, why)
def Pm(name, d, g, s, w, l, why, b=V, ng=1):
    return ('pmos', name, {'w': w, 'l': l, 'ng': ng}, {'D': d, 'G': g, 'S': s, 'B': b}, why)
def Q(name, c, b, e, why):
    return ('npn', name, {}, {'C': c, 'B': b, 'E': e, 'S': G}, why)
def R(name, p, m, l, why, w='0.5e-6'):
    return ('res', name, {'w': w, 'l': l}, {'P': p, 'M': m}, why)
def CW(name, net, val='10f'):
    return ('capa', name, {'value': val}, {'p': net, 'm': G}, 'wire')
D = []
# enable
D += [Pm('MEP', 'en_b', 'en_h', V, '1u', '0.5u', 'en_b inverter, static'),
      N('MEN', 'en_b', 'en_h', G, '0.5u', '0.5u', 'en_b inverter, static'),
      Pm('MPD', 'pg', 'en_h', V, '0.5u', '0.5u', 'off: pmos gates to VDD33'),
      N('MND1', 'ng', 'en_b', G, '0.5u', '0.5u', 'off: core nmos gates low'),
      N('MND2', 'ngr', 'en_b', G, '0.5u', '0.5u', 'off: sink gates low, all outputs zero'),
      N('MND3', 'stx', 'en_b', G, '0.5u', '0.5u', 'off: start-up node held low')]
# core: 0.5 uA a branch, I = VT ln8 / R1
D += [Pm('MP1', 'pg', 'pg', V, '2u', '4u', 'core mirror diode, 0.5 uA; long L for low lambda error'),
      Pm('MP2', 'ng', 'pg', V, '2u', '4u', 'core mirror output, equal to MP1'),
      N('MN1', 'ng', 'ng', 's1', '2u', '4u', 'core nmos pair, weak inversion: sources track to a few mV'),
      N('MN2', 'pg', 'ng', 's2', '2u', '4u', 'equal to MN1; bulk at VSS as MN1, sources equal'),
      Q('Q1', 's1', 's1', G, 'core 1x'),
      R('R1', 's2', 'e8', '@R1L', 'dVBE/R: 55 mV / 0.5 uA')]
D += [Q('Q2%s' % c, 'e8', 'e8', G, 'core 8x, one of eight Nx=1 units') for c in 'abcdefgh']
# start-up
D += [Pm('MS2', 'stx', 'en_b', V, '0.5u', '@MS2L', 'start-up pull-up, about 0.2 uA: long L'),
      N('MS3', 'stx', 'ngr', G, '4u', '4u', 'kills start-up: sinks 1 uA once biased, 4x the pull-up'),
      N('MS1', 'pg', 'stx', G, '0.5u', '1u', 'start-up: pulls the pmos gates down while stx is high')]
# reference for the sinks and the outputs
D += [Pm('MP3', 'ngr', 'pg', V, '2u', '4u', 'copy of core current, 0.5 uA'),
      N('MN0', 'd0', 'ngr', G, '2u', '4u', 'sink reference diode, 0.5 uA'),
      N('MNR', 'ngr', 'vx', 'd0', '2u', '1u', 'reference cascode: MN0 sees the same VDS as the sinks'),
      N('MO1', 'o1', 'ngr', G, '4u', '4u', '1 uA PTAT sink: two fingers of MN0', ng=2),
      N('MC1', 'ib_tail', 'vx', 'o1', '4u', '1u', 'cascode, gate on vx: flat from 1.5 V up'),
      N('MO2', 'o2', 'ngr', G, '4u', '4u', '1 uA PTAT sink', ng=2),
      N('MC2', 'ib_s2', 'vx', 'o2', '4u', '1u', 'cascode'),
      N('MO3', 'o3', 'ngr', G, '4u', '4u', '1 uA PTAT sink', ng=2),
      N('MC3', 'ib_out', 'vx', 'o3', '4u', '1u', 'cascode'),
      N('MO4', 'o4', 'ngr', G, '4u', '4u', '1 uA PTAT sink', ng=2),
      N('MC4', 'ib_sd', 'vx', 'o4', '4u', '1u', 'cascode'),
      N('MO5', 'o5', 'ngr', G, '4u', '4u', '1 uA PTAT sink', ng=2),
      N('MC5', 'ib_st', 'vx', 'o5', '4u', '1u', 'cascode'),
      N('MOZ', 'oz', 'ngr', G, '@MOZW', '4u', 'PTAT part of iz, about 0.35 uA'),
      N('MCZ', 'iz_dac', 'vx', 'oz', '2u', '1u', 'cascode'),
      N('MN3', 'iz_dac', 'ng', 'sz', '@MN3W', '4u', 'CTAT part of iz: source copies VBE1 at MN1 density'),
      R('R2', 'sz', G, '@R2L', 'CTAT part: VBE / R2, about 0.55 uA')]
# vcas and vcm stack, 0.5 uA
D += [Pm('MP4', 'vcas', 'pg', V, '2u', '4u', 'stack current 0.5 uA'),
      N('MNC', 'vcas', 'vcas', 'vx', '@MNCW', '@MNCL', 'vcas diode: 4x the cascode density, so cascode sources sit above vx'),
      R('R3', 'vx', 'x2', '@R3L', 'vx = VBE + PTAT, near zero TC'),
      Q('QS', 'x2', 'x2', 'vcm', 'stack VBE'),
      R('R4', 'vcm', G, '@R4L', 'vcm = 0.5 uA x 680k, replica of node a'),
      ('cap', 'C1', {'w': '26u', 'l': '26u'}, {'c0': 'vcm', 'c1': G}, '1 pF: quiets switch kicks')]
# current detector replicas, 0.25 uA each: vb > va once I > 0.8 of final
D += [Pm('MP5', 'vr', 'pg', V, '1u', '4u', 'replica 0.25 uA'),
      R('R9', 'vr', 'va', '@R9L', 'vr = VBE + PTAT, near zero TC: divider reference, needs only 1.3 V'),
      Q('QA', 'va', 'va', G, 'replica 1x'),
      Pm('MP6', 'vb', 'pg', V, '1u', '4u', 'replica 0.25 uA'),
      R('R5', 'vb', 'eb', '@R5L', '1.25 x dVBE / 0.25 uA: crosses at 80% current')]
D += [Q('QB%s' % c, 'eb', 'eb', G, 'replica 8x unit') for c in 'abcdefgh']
# comparators: pmos pair, 0.1 uA tail, 0.1 uA second stage; ok node high when the CS nmos is off
def comp(t, hi, lo, o):
    # o is high only while MPL, a bias copy, beats MNS: a dead OTA rides up with VDD33 and holds MNS on
    return [Pm('MPT'+t, 't'+t, 'pg', V, '0.4u', '4u', 'tail 0.1 uA'),
            Pm('MPA'+t, 'o'+t, hi, 't'+t, '2u', '2u', 'pair, own well; output side', b='t'+t),
            Pm('MPB'+t, 'm'+t, lo, 't'+t, '2u', '2u', 'pair, own well', b='t'+t),
            N('MNM'+t, 'm'+t, 'm'+t, G, '1u', '4u', 'mirror load diode'),
            N('MNO'+t, 'o'+t, 'm'+t, G, '1u', '4u', 'mirror load output'),
            Pm('MPL'+t, o, 'pg', V, '0.4u', '4u', 'second stage load 0.1 uA'),
            N('MNS'+t, o, 'o'+t, G, '1u', '1u', 'second stage'),
            N('MNE'+t, o, 'en_b', G, '0.5u', '0.5u', 'off: held low')]
D += comp('c', 'vb', 'va', 'cc') + comp('v', 'tap', 'vr', 'cv')
# VDD33 divider, 1 uA: tap = vx at 2.7 V
D += [R('R6', V, 'tap', '@R6L', 'divider top'),
      R('R7', 'tap', 'dh', '@R7L', 'divider bottom'),
      R('R8', 'dh', 'dv', '@R8L', 'hysteresis, in while bias_ok is high'),
      N('MNH', 'dh', 'ok_b', 'dv', '1u', '0.5u', 'shorts R8 while bias_ok is low'),
      N('MNDV', 'dv', 'en_h', G, '1u', '0.5u', 'divider off with en_h')]
# logic: bias_ok = (en_h & cv & cc) & !stx
D += [Pm('ML1', 'n3', 'en_h', V, '1u', '0.5u', 'nand3'), Pm('ML2', 'n3', 'cv', V, '1u', '0.5u', 'nand3'),
      Pm('ML3', 'n3', 'cc', V, '1u', '0.5u', 'nand3'),
      N('ML4', 'n3', 'en_h', 'k1', '0.5u', '0.5u', 'nand3'), N('ML5', 'k1', 'cv', 'k2', '0.5u', '0.5u', 'nand3'),
      N('ML6', 'k2', 'cc', G, '0.5u', '0.5u', 'nand3'),
      Pm('ML7', 'k3', 'n3', V, '1u', '0.5u', 'nor2 with stx (start-up active)'),
      Pm('ML8', 'okr', 'stx', 'k3', '1u', '0.5u', 'nor2'),
      N('ML9', 'okr', 'n3', G, '0.5u', '0.5u', 'nor2'), N('ML10', 'okr', 'stx', G, '0.5u', '0.5u', 'nor2'),
      Pm('ML11', 'ok_b', 'okr', V, '1u', '0.5u', 'buffer'), N('ML12', 'ok_b', 'okr', G, '0.5u', '0.5u', 'buffer'),
      Pm('ML13', 'bias_ok_h', 'ok_b', V, '2u', '0.5u', 'output driver, full swing'),
      N('ML14', 'bias_ok_h', 'ok_b', G, '1u', '0.5u', 'output driver, full swing')]
# estimated wire loads
for i, n in enumerate(['pg','ng','ngr','stx','s1','s2','e8','sz','vx','x2','va','vb','eb','tap','tc','tv',
                       'oc','ov','mc','mv','cc','cv','d0','vr','n3','okr','ok_b','en_b','dh']):
    D.append(CW('CW%d' % i, n))
import re
_vals = PARAMS
for i, d in enumerate(D):
    a = dict(d[2])
    for k, v in a.items():
        if isinstance(v, str) and v.startswith('@'):
            a[k] = _vals[v[1:]]
    D[i] = (d[0], d[1], a, d[3], d[4])
DEVS = D
