#!/usr/bin/env python3
"""Writes bias_gen.sch from the device list below and the sizes in bias_gen.json."""
import json
import sys

PORTS = ['VDD', 'VSS', 'IBIAS', 'VBN', 'VBP', 'VBL', 'VBQ', 'VCMREF', 'VWELL', 'VBCM']

PIN_OFFSETS = {
    'nmos': {'D': (20, -30), 'G': (-20, 0), 'S': (20, 30), 'B': (20, 0)},
    'pmos': {'D': (20, 30), 'G': (-20, 0), 'S': (20, -30), 'B': (20, 0)},
    'npn': {'C': (20, -30), 'B': (-20, 0), 'E': (20, 30), 'S': (20, 0)},
    'res': {'P': (0, -30), 'M': (0, 30)},
    'cap': {'c0': (0, -30), 'c1': (0, 30)},
}

SYMBOLS = {
    'lvn': ('sg13g2_pr/sg13_lv_nmos.sym', 'nmos', 'sg13_lv_nmos'),
    'hvn': ('sg13g2_pr/sg13_hv_nmos.sym', 'nmos', 'sg13_hv_nmos'),
    'hvp': ('sg13g2_pr/sg13_hv_pmos.sym', 'pmos', 'sg13_hv_pmos'),
    'npn': ('sg13g2_pr/npn13G2.sym', 'npn', 'npn13G2'),
    'rppd': ('sg13g2_pr/rppd.sym', 'res', 'rppd'),
    'cmim': ('sg13g2_pr/cap_cmim.sym', 'cap', 'cap_cmim'),
}

COLUMN = 400
ROW = 170
STUB = 60


def fmt_um(value):
    text = ('%.3f' % value).rstrip('0').rstrip('.')
    return text + 'u'


class Sheet:
    def __init__(self):
        self.lines = []
        self.label_count = 0
        self.names = set()
        self.y = 0
        self.x = 0

    def text(self, body, x, y, size=0.2):
        self.lines.append('T {%s} %d %d 0 0 %.2f %.2f {}' % (body, x, y, size, size))

    def section(self, title):
        self.y += ROW if self.lines else 0
        self.text(title, -60, self.y, 0.4)
        self.y += 110
        self.x = 0

    def row(self):
        self.y += ROW
        self.x = 0

    def label(self, x, y, dx, dy, net):
        """Short wire off the pin, label at its far end."""
        if dx > 0:
            end = (x + STUB, y)
            flip = 1
        elif dx < 0:
            end = (x - STUB, y)
            flip = 0
        else:
            end = (x, y + (STUB // 2 if dy > 0 else -STUB // 2))
            flip = 0
        self.lines.append('N %d %d %d %d {lab=%s}' % (x, y, end[0], end[1], net))
        self.label_count += 1
        self.lines.append('C {lab_pin.sym} %d %d 0 %d {name=l%d lab=%s}'
                          % (end[0], end[1], flip, self.label_count, net))

    def device(self, kind, name, pins, reason, **params):
        if name in self.names:
            raise ValueError('duplicate device name ' + name)
        self.names.add(name)
        x, y = self.x + 100, self.y
        # the rppd symbol prints its value formula, which runs over two columns
        self.x += COLUMN * (3 if kind == 'rppd' else 1)
        symbol, pin_kind, model = SYMBOLS[kind]
        offsets = PIN_OFFSETS[pin_kind]
        if set(pins) != set(offsets):
            raise ValueError('%s: pins %s, expected %s' % (name, sorted(pins), sorted(offsets)))
        if pin_kind in ('nmos', 'pmos'):
            attributes = 'name=%s l=%s w=%s ng=%d m=1 model=%s spiceprefix=X' % (
                name, fmt_um(params['l']), fmt_um(params['w']), params.get('ng', 1), model)
        elif pin_kind == 'npn':
            attributes = 'name=%s model=npn13G2 spiceprefix=X Nx=1' % name
        elif pin_kind == 'res':
            attributes = 'name=%s w=%s l=%s model=rppd body=VSS spiceprefix=X b=%d m=1' % (
                name, fmt_um(params['w']), fmt_um(params['l']), params.get('b', 0))
        else:
            attributes = 'name=%s model=cap_cmim w=%s l=%s m=1 spiceprefix=X' % (
                name, fmt_um(params['w']), fmt_um(params['l']))
        self.lines.append('C {%s} %d %d 0 0 {%s}' % (symbol, x, y, attributes))
        for pin, net in pins.items():
            dx, dy = offsets[pin]
            self.label(x + dx, y + dy, dx, dy, net)
        self.text(reason, x - 80, y + 70, 0.2)


def build(p):
    s = Sheet()
    for index, port in enumerate(PORTS):
        s.lines.append('C {iopin.sym} %d %d 0 0 {name=p%d lab=%s}' % (-300, -260 + 20 * index, index + 1, port))

    finger_w, finger_l = p['pmos_finger_w'], p['pmos_l']
    sink_w, sink_l = p['nmos_finger_w'], p['nmos_l']

    def pmos(name, drain, gate, fingers, reason):
        s.device('hvp', name, {'D': drain, 'G': gate, 'S': 'VDD', 'B': 'VDD'}, reason,
                 w=finger_w * fingers, l=finger_l, ng=fingers)

    def nmos(name, drain, gate, fingers, reason):
        s.device('hvn', name, {'D': drain, 'G': gate, 'S': 'VSS', 'B': 'VSS'}, reason,
                 w=sink_w * fingers, l=sink_l, ng=fingers)

    def chain(prefix, kind, top, bottom, net, count, reason):
        # One finger may be at most l=10u, so the weak devices are series chains.
        nets = [top] + ['%s_%d' % (net, k) for k in range(1, count)] + [bottom]
        for k in range(count):
            if kind == 'hvp':
                pins = {'S': nets[k], 'D': nets[k + 1], 'G': 'VSS', 'B': 'VDD'}
            else:
                pins = {'D': nets[k], 'S': nets[k + 1], 'G': 'VDD', 'B': 'VSS'}
            s.device(kind, '%s%s' % (prefix, chr(ord('A') + k)), pins,
                     reason if k == 0 else 'chain, %d of %d' % (k + 1, count), w=p['weak_w'], l=p['weak_l'], ng=1)

    s.section('VBE AND PTAT CORE')
    pmos('M2', 'ctat_gate', 'ctat_gate', p['master_fingers'], 'CTAT master, 4 fingers of 1.67 uA')
    pmos('M3', 'vbe', 'ctat_gate', p['master_fingers'], 'as M2, feeds VBE/R1 and the bases into vbe')
    pmos('M4', 'ptat_gate', 'ptat_gate', p['master_fingers'], 'PTAT master, 4 fingers of 1.67 uA')
    s.device('hvn', 'M1', {'D': 'ctat_gate', 'G': 'IBIAS', 'S': 'VSS', 'B': 'VSS'},
             'long, holds the IBIAS pin near VBE so Q1 stays active', w=p['m1_w'], l=p['m1_l'], ng=p['m1_ng'])
    s.row()
    s.device('npn', 'Q1', {'C': 'IBIAS', 'B': 'vbe', 'E': 'VSS', 'S': 'VSS'},
             'takes all of IBIAS, high-density side')
    s.device('npn', 'Q22', {'C': 'IBIAS', 'B': 'IBIAS', 'E': 'vbe', 'S': 'VSS'},
             'clamp, Q1 sinks IBIAS before VDD is up, off in use')
    s.device('cmim', 'C1', {'c0': 'IBIAS', 'c1': 'vbe'},
             '3.2 pF Miller across Q1, loop crosses at 2.7 MHz', w=p['c1_w'], l=p['c1_w'])
    s.device('rppd', 'R1', {'P': 'vbe', 'M': 'VSS'},
             '118k, VBE/R1 = 6.7 uA CTAT unit', w=p['r1_w'], l=p['r1_l'], b=p['r1_b'])
    s.row()
    for index in range(p['ptat_count']):
        s.device('npn', 'Q%d' % (index + 2), {'C': 'ptat_gate', 'B': 'vbe', 'E': 'ptat_emitter', 'S': 'VSS'},
                 '1 of %d, density 1/60 of Q1' % p['ptat_count'])
        if index == 3:
            s.row()
    s.device('rppd', 'R2', {'P': 'ptat_emitter', 'M': 'VSS'},
             '16.5k, delta VBE/R2 = 6.7 uA PTAT unit', w=p['r2_w'], l=p['r2_l'], b=p['r2_b'])
    s.row()
    chain('M5', 'hvn', 'IBIAS', 'VSS', 'ibias_pulldown', p['pd_count'],
          'pull-down, IBIAS low when absent, 0.6% of IBIAS')

    s.section('VBN REPLICA')
    pmos('M6C', 'VBN', 'ctat_gate', p['vbn_ctat'], '%d CTAT fingers, the VBE share' % p['vbn_ctat'])
    pmos('M6P', 'VBN', 'ptat_gate', p['vbn_ptat'], '%d PTAT fingers, share sized for flat gm R' % p['vbn_ptat'])
    s.device('npn', 'Q20', {'C': 'VBN', 'B': 'replica_base', 'E': 'replica_emitter', 'S': 'VSS'},
             'quad replica, puts the replica drain at EP')
    s.device('rppd', 'R3', {'P': 'replica_emitter', 'M': 'replica_drain'},
             '1k, adds VT ln(450 uA/65 uA) of density', w=p['r3_w'], l=p['r3_l'], b=0)
    s.row()
    s.device('lvn', 'M7', {'D': 'replica_drain', 'G': 'VBN', 'S': 'VSS', 'B': 'VSS'},
             'one 2u finger, 1/20 of a gm device at 65 uA', w=p['replica_w'], l=0.13, ng=1)
    s.device('cmim', 'C2', {'c0': 'VBN', 'c1': 'VSS'},
             '3.2 pF, dominant pole of the replica loop', w=p['c2_w'], l=p['c2_w'])
    s.row()
    chain('M8', 'hvn', 'VBN', 'VSS', 'vbn_pulldown', p['pd_count'],
          'pull-down, 0.45% error')
    s.row()
    s.device('hvp', 'M30', {'D': 'vbn_lift', 'G': 'bias_on', 'S': 'VDD', 'B': 'VDD'},
             'inverter, vbn_lift follows VDD without IBIAS', w=p['lift_pullup_w'], l=p['lift_pullup_l'], ng=p['lift_pullup_ng'])
    s.device('hvn', 'M31', {'D': 'vbn_lift', 'G': 'bias_on', 'S': 'VSS', 'B': 'VSS'},
             'inverter, grounds C9 with IBIAS', w=p['lift_w'], l=p['lift_l'], ng=1)
    s.device('hvn', 'M32', {'D': 'VDD', 'G': 'vbn_lift', 'S': 'VBN', 'B': 'VSS'},
             'holds VBN a VGS below VDD without IBIAS to drain EP', w=p['lift_follower_w'], l=p['lift_follower_l'], ng=p['lift_follower_ng'])
    s.device('cmim', 'C9', {'c0': 'VBN', 'c1': 'vbn_lift'},
             '3.8 pF, lifts VBN on the VDD ramp, drops it as IBIAS comes',
             w=p['c9_w'], l=p['c9_w'])
    s.row()
    pmos('M27C', 'replica_base', 'ctat_gate', p['vbq_ctat'], 'copy of M17C')
    pmos('M27P', 'replica_base', 'ptat_gate', p['vbq_ptat'], 'copy of M17P')
    s.device('npn', 'Q23', {'C': 'replica_base', 'B': 'replica_base', 'E': 'replica_stack_emitter', 'S': 'VSS'},
             'private VBQ copy, Q20 never sees the quad bases')
    s.device('rppd', 'R9', {'P': 'replica_stack_emitter', 'M': 'VSS'},
             'as R4', w=p['r4_w'], l=p['r4_l'], b=p['r4_b'])

    s.section('SINK MIRROR, VBP AND VBL')
    pmos('M9C', 'sink_gate', 'ctat_gate', p['sink_ctat'], '%d CTAT fingers, same mix as VBN' % p['sink_ctat'])
    pmos('M9P', 'sink_gate', 'ptat_gate', p['sink_ptat'], '%d PTAT fingers, 33 uA in all' % p['sink_ptat'])
    nmos('M10', 'sink_gate', 'sink_gate', p['sink_master_ng'], 'sink master, %d fingers of 0.85 uA' % p['sink_master_ng'])
    s.row()
    nmos('M11', 'VBP', 'sink_gate', p['vbp_sink_ng'], '%d fingers, 12.8 uA for the VBP replica' % p['vbp_sink_ng'])
    s.device('hvp', 'M13', {'D': 'VBP', 'G': 'VBP', 'S': 'VDD', 'B': 'VDD'},
             'half a boost finger (1/32 of w=320u l=2u)', w=p['vbp_replica_w'], l=2, ng=1)
    nmos('M12', 'VBL', 'sink_gate', p['vbl_sink_ng'], '%d fingers, 23 uA for the VBL replica' % p['vbl_sink_ng'])
    s.device('hvp', 'M14', {'D': 'VBL', 'G': 'VBL', 'S': 'VDD', 'B': 'VDD'},
             'one load finger (1/30 of w=300u l=1u)', w=p['vbl_replica_w'], l=1, ng=1)
    s.row()
    s.device('hvp', 'M15', {'D': 'VBP', 'G': 'bias_on', 'S': 'VDD', 'B': 'VDD'},
             'holds VBP at VDD until bias_on rises', w=p['vbp_switch_w'], l=p['vbp_switch_l'], ng=1)
    pmos('M28', 'bias_on', 'ctat_gate', p['bias_on_fingers'], '%d CTAT fingers, bias_on near VDD with IBIAS' % p['bias_on_fingers'])
    s.device('cmim', 'C8', {'c0': 'bias_on', 'c1': 'VSS'},
             '0.5 pF, holds bias_on low on the VDD ramp', w=p['c8_w'], l=p['c8_w'])
    s.row()
    chain('M29', 'hvn', 'bias_on', 'VSS', 'bias_on_pulldown', p['bias_on_pd_count'],
          'pull-down, bias_on low without IBIAS')
    s.row()
    chain('M16', 'hvp', 'VDD', 'VBL', 'vbl_pullup', p['pu_count'],
          'pull-up, loads off without IBIAS, 0.4% error')

    s.section('VBQ REGULATOR')
    pmos('M17C', 'stack_collector', 'ctat_gate', p['vbq_ctat'], '%d CTAT fingers, equal mix keeps EP flat' % p['vbq_ctat'])
    pmos('M17P', 'stack_collector', 'ptat_gate', p['vbq_ptat'], '%d PTAT fingers, 40 uA in all' % p['vbq_ptat'])
    s.device('npn', 'Q21', {'C': 'stack_collector', 'B': 'VBQ', 'E': 'stack_emitter', 'S': 'VSS'},
             'quad VBE at 40 uA, the loop sets its Ic')
    s.device('rppd', 'R4', {'P': 'stack_emitter', 'M': 'VSS'},
             '8.3k, EP of 0.25 V plus VT ln(450 uA/40 uA)', w=p['r4_w'], l=p['r4_l'], b=p['r4_b'])
    s.row()
    s.device('hvn', 'M22', {'D': 'VDD', 'G': 'stack_collector', 'S': 'shunt_gate', 'B': 'VSS'},
             'level shift, keeps Q21 out of saturation', w=p['shift_w'], l=p['shift_l'], ng=p['shift_ng'])
    nmos('M23', 'shunt_gate', 'sink_gate', p['shift_sink_ng'], '%d sink fingers, 6.8 uA for M22' % p['shift_sink_ng'])
    s.device('cmim', 'C6', {'c0': 'stack_collector', 'c1': 'VSS'},
             '3.2 pF, dominant pole of the VBQ loop', w=p['c6_w'], l=p['c6_w'])
    s.device('cmim', 'C7', {'c0': 'shunt_gate', 'c1': 'VSS'},
             '1 pF, holds shunt_gate down at start-up', w=p['c7_w'], l=p['c7_w'])
    s.row()
    s.device('hvp', 'M25', {'D': 'VBQ', 'G': 'ctat_gate', 'S': 'VDD', 'B': 'VDD'},
             '55 uA for 40 uA of bases, short l spares ctat_gate',
             w=p['vbq_top_w'], l=p['vbq_top_l'], ng=p['vbq_top_ng'])
    s.device('hvp', 'M24', {'D': 'VSS', 'G': 'shunt_gate', 'S': 'VBQ', 'B': 'VBQ'},
             'shunt, takes what the bases leave of M25', w=p['shunt_w'], l=p['shunt_l'], ng=p['shunt_ng'])
    s.device('cmim', 'C3', {'c0': 'VBQ', 'c1': 'VSS'},
             '2 pF, LO ripple from the bases', w=p['c3_w'], l=p['c3_w'])
    s.device('hvn', 'M26', {'D': 'VBQ', 'G': 'vbn_lift', 'S': 'VSS', 'B': 'VSS'},
             'holds the quad off until bias_on releases VBN', w=p['vbq_hold_w'], l=p['vbq_hold_l'], ng=1)

    s.section('VBCM')
    pmos('M18C', 'VBCM', 'ctat_gate', p['vbcm_ctat'], '%d CTAT finger' % p['vbcm_ctat'])
    pmos('M18P', 'VBCM', 'ptat_gate', p['vbcm_ptat'], '%d PTAT fingers, 20 uA in all' % p['vbcm_ptat'])
    s.device('hvn', 'M19', {'D': 'VBCM', 'G': 'VBCM', 'S': 'VSS', 'B': 'VSS'},
             'one CMFB tail device as a diode, tail gets 10x', w=2, l=1, ng=1)

    s.section('VCMREF AND VWELL')
    for net, prefix, top, bottom, cap in (('VCMREF', 'M20', 'R5', 'R6', 'C4'),
                                          ('VWELL', 'M21', 'R7', 'R8', 'C5')):
        s.device('hvp', prefix + 'C', {'D': net, 'G': 'ctat_gate', 'S': 'VDD', 'B': 'VDD'},
                 '3/4 finger of CTAT', w=p['cm_ctat_w'], l=finger_l, ng=1)
        s.device('hvp', prefix + 'P', {'D': net, 'G': 'ptat_gate', 'S': 'VDD', 'B': 'VDD'},
                 '1/2 finger of PTAT, 3:2 gives a flat offset', w=p['cm_ptat_w'], l=finger_l, ng=1)
        s.device('cmim', cap, {'c0': net, 'c1': 'VSS'},
                 '1 pF, reference decoupling', w=p['c4_w'], l=p['c4_w'])
        s.row()
        s.device('rppd', top, {'P': 'VDD', 'M': net},
                 '215k, half of VDD', w=p['rd_w'], l=p['rd_l'], b=p['rd_b'])
        s.device('rppd', bottom, {'P': net, 'M': 'VSS'},
                 '215k, 2.1 uA offset current adds 0.225 V', w=p['rd_w'], l=p['rd_l'], b=p['rd_b'])
        s.row()

    header = ['v {xschem version=3.4.4 file_version=1.2}', 'G {}', 'K {}', 'V {}', 'S {}', 'E {}',
              'T {Generated by xschem/bias_gen.py from xschem/bias_gen.json; edit those, not this file} -400 -400 0 0 0.3 0.3 {}']
    return '\n'.join(header + s.lines) + '\n'


if __name__ == '__main__':
    with open(sys.argv[1]) as source:
        params = json.load(source)
    with open(sys.argv[2], 'w') as target:
        target.write(build(params))
