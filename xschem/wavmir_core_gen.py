#!/usr/bin/env python3
"""Write xschem/wavmir_core.sch and .sym from one device table."""

import sys
from pathlib import Path

OUT = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(__file__).resolve().parent

N, P = 'sg13g2_pr/sg13_lv_nmos.sym', 'sg13g2_pr/sg13_lv_pmos.sym'

# name, symbol, (d, g, s, b), w, l, ng, note, column, row
DEVICES = [
    # pmos mirror and feeds
    ('MPK', P, ('pk', 'pgate', 'vdd', 'vdd'), '64u', '2u', 8, 'k-side diode, gm/id near 17. a plain diode: the wide-swing cascode it had sat in triode at fast_hot', 1, 0),
    ('MP1', P, ('p1', 'pgate', 'vdd', 'vdd'), '64u', '2u', 8, 'mirror into the 1x side; r1 absorbs its vds offset against mpk', 2, 0),
    ('MPREF', P, ('pref', 'pgate', 'vdd', 'vdd'), '64u', '2u', 8, 'ion_ref feed, copy of mpk', 3, 0),
    ('MPVB', P, ('pvb', 'pgate', 'vdd', 'vdd'), '64u', '2u', 8, 'ion_vb feed, copy of mpk', 4, 0),
    ('MPNB', P, ('pnb', 'pgate', 'vdd', 'vdd'), '64u', '2u', 8, 'vbn feed, copy of mpk', 5, 0),
    ('MPKC', P, ('pgate', 'vbp_k', 'pk', 'vdd'), '192u', '1u', 16, 'k-side cascode, keeps mpk at mp1\'s vds. gate one more drop up, 20 mv above vdsat at fast_hot', 1, 1),
    ('MP1C', P, ('ngate', 'vbp', 'p1', 'vdd'), '48u', '1u', 4, 'cascode, its drain does not follow vdd', 2, 1),
    ('MPREFC', P, ('ion_ref', 'vbp_high', 'pref', 'vdd'), '192u', '1u', 16, 'feed cascode, four units wide on vbp_high for headroom at slow_hot', 3, 1),
    ('MPVBC', P, ('ion_vb', 'vbp_high', 'pvb', 'vdd'), '192u', '1u', 16, 'feed cascode', 4, 1),
    ('MPNBC', P, ('vbn', 'vbp_high', 'pnb', 'vdd'), '192u', '1u', 16, 'cascoded so that vbn does not follow vdd', 5, 1),
    ('MPPB', P, ('vbp_k', 'vbp', 'vdd', 'vdd'), '4.5u', '1u', 1, 'pmos vb diode, a tenth of a feed cascode unit, bottoms 25 to 70 mv over vdss', 6, 0),
    # nmos pair and resistor
    ('MNKC', N, ('pgate', 'vbn', 'nk', 'vss'), '24u', '4u', 2, 'k-side cascode, 4 um long for gain against the vdd-following drain', 1, 2),
    ('MN1', N, ('ngate', 'ngate', 'vss', 'vss'), '24u', '4u', 2, '1x diode, gm/id near 16, one unit', 2, 3),
    ('MNK1', N, ('nk', 'ngate', 'nres', 'vss'), '24u', '4u', 2, 'k = 4 as four separate units', 3, 3),
    ('MNK2', N, ('nk', 'ngate', 'nres', 'vss'), '24u', '4u', 2, '', 4, 3),
    ('MNK3', N, ('nk', 'ngate', 'nres', 'vss'), '24u', '4u', 2, '', 5, 3),
    ('MNK4', N, ('nk', 'ngate', 'nres', 'vss'), '24u', '4u', 2, '', 6, 3),
    ('MNPB', N, ('vbp', 'ngate', 'npb_off', 'vss'), '24u', '4u', 2, 'vbp sink, plain so that vbp comes up with ngate alone', 6, 1),
    ('MNNB', N, ('vbn', 'vbn', 'vss', 'vss'), '2.5u', '4u', 1, 'ground-referenced vb diode for mnkc', 6, 2),
    ('MNPBOFF', N, ('npb_off', 'pd_b', 'vss', 'vss'), '10u', '0.13u', 1, 'opens mnpb with en low: 0.26 ua of leakage at fast_hot', 7, 2),
    # start-up
    ('MPSU', P, ('start', 'pd', 'vdd', 'vdd'), '0.15u', '20u', 1, 'start-up pull-up, 0.15 to 0.35 ua', 8, 0),
    ('MNSS', N, ('start', 'ngate', 'vss', 'vss'), '6u', '4u', 1, 'sense, a quarter of mn1, trips near a tenth of nominal', 8, 1),
    ('MNSH', N, ('start', 'pd', 'vss', 'vss'), '0.3u', '1u', 1, 'holds the injector off with en low', 9, 1),
    ('MNSW', N, ('pgate', 'start', 'ngate', 'vss'), '0.3u', '2u', 1, 'injector, pgate to ngate, vgs near -0.25 v once running', 9, 0),
    # pull switches
    ('MPUPG', P, ('pgate', 'pd_b', 'vdd', 'vdd'), '1u', '0.5u', 1, 'pull-up, on with en low', 8, 2),
    ('MPUPB', P, ('vbp', 'pd_b', 'vdd', 'vdd'), '1u', '0.5u', 1, 'pull-up', 9, 2),
    ('MNDNG', N, ('ngate', 'pd', 'vss', 'vss'), '0.3u', '1u', 1, 'pull-down, 3 na off at fast_hot', 8, 3),
    ('MNDNB', N, ('vbn', 'pd', 'vss', 'vss'), '0.3u', '1u', 1, 'pull-down', 9, 3),
    # enable buffer
    ('MPINV1', P, ('pd', 'en', 'vdd', 'vdd'), '2u', '0.13u', 1, 'enable buffer, edges under 1 ns into six gates and 50 ff', 11, 0),
    ('MNINV1', N, ('pd', 'en', 'vss', 'vss'), '1u', '0.13u', 1, '', 11, 1),
    ('MPINV2', P, ('pd_b', 'pd', 'vdd', 'vdd'), '2u', '0.13u', 1, '', 12, 0),
    ('MNINV2', N, ('pd_b', 'pd', 'vss', 'vss'), '1u', '0.13u', 1, '', 12, 1),
]

RESISTOR = ('R1', 'nres', 'vss', '2e-6', '47.65e-6', 'core resistor, sets 10.0 ua at tt', 1, 3)
RESISTOR_LOW = ('R2', 'vbp', 'vbp_high', '0.5e-6', '8e-6', 'one vb current lifts vbp_high, so the wide cascodes keep the feeds at mp1c\'s vds', 7, 1)
RESISTOR_K = ('R3', 'vbp_high', 'vbp_k', '0.5e-6', '2e-6', 'a little more for mpkc, which sits in a wide-swing diode', 8, 1)

PORTS = [('vdd', 'iopin'), ('vss', 'iopin'), ('en', 'ipin'), ('pd', 'opin'), ('pd_b', 'opin'),
         ('ion_ref', 'opin'), ('ion_vb', 'opin')]

DX, DY = 480, 220
X0, Y0 = 200, -900


def place(col, row):
    return X0 + col * DX, Y0 + row * DY


class Labels:
    """lab_pin instances with running names."""

    def __init__(self):
        self.count = 0

    def __call__(self, x, y, net, flip):
        self.count += 1
        return f'C {{lab_pin.sym}} {x} {y} 0 {flip} {{name=l{self.count} lab={net}}}\n'


def schematic():
    label = Labels()
    out = ['v {xschem version=3.4.5 file_version=1.2}\n', 'G {}\n',
           'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}\n',
           'V {}\n', 'S {}\n', 'E {}\n']
    out.append('T {generated by wavmir_core_gen.py, edit the script rather than this file} 40 -960 0 0 0.2 0.2 {}\n')
    for k, (name, kind) in enumerate(PORTS):
        out.append(f'C {{{kind}.sym}} 40 {-900 + 30 * k} 0 {1 if kind != "ipin" else 0} {{name=p{k + 1} lab={name}}}\n')
    for name, sym, (d, g, s, b), w, l, ng, note, col, row in DEVICES:
        x, y = place(col, row)
        model = 'sg13_lv_nmos' if sym == N else 'sg13_lv_pmos'
        out.append(f'C {{{sym}}} {x} {y} 0 0 {{name={name} l={l} w={w} ng={ng} m=1 model={model} spiceprefix=X}}\n')
        if sym == N:
            pins = [(x + 20, y - 30, d, 1), (x - 20, y, g, 0), (x + 20, y + 30, s, 1), (x + 20, y, b, 1)]
        else:
            pins = [(x + 20, y + 30, d, 1), (x - 20, y, g, 0), (x + 20, y - 30, s, 1), (x + 20, y, b, 1)]
        for px, py, net, flip in pins:
            out.append(label(px, py, net, flip))
        if note:
            out.append(f'T {{{note}}} {x - 70} {y + 45} 0 0 0.15 0.15 {{}}\n')
    name, top, bottom, w, l, note, col, row = RESISTOR
    x, y = place(col, row)
    out.append(f'C {{sg13g2_pr/rppd.sym}} {x} {y} 0 0 {{name={name} w={w} l={l} model=rppd body=vss spiceprefix=X b=0 m=1}}\n')
    out.append(label(x, y - 30, top, 1))
    out.append(label(x, y + 30, bottom, 1))
    out.append(f'T {{{note}}} {x - 70} {y + 45} 0 0 0.15 0.15 {{}}\n')
    for name, top, bottom, w, l, note, col, row in (RESISTOR_LOW, RESISTOR_K):
        x, y = place(col, row)
        out.append(f'C {{sg13g2_pr/rppd.sym}} {x} {y} 0 0 {{name={name} w={w} l={l} model=rppd body=vss spiceprefix=X b=0 m=1}}\n')
        out.append(label(x, y - 30, top, 1))
        out.append(label(x, y + 30, bottom, 1))
        out.append(f'T {{{note}}} {x - 70} {y + 45} 0 0 0.15 0.15 {{}}\n')
    return ''.join(out)


def symbol():
    out = ['v {xschem version=3.4.5 file_version=1.2}\n', 'G {}\n',
           'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}\n',
           'V {}\n', 'S {}\n', 'E {}\n']
    height = 20 * len(PORTS) + 20
    out += [f'L 4 -60 -20 60 -20 {{}}\n', f'L 4 -60 {height - 20} 60 {height - 20} {{}}\n',
            f'L 4 -60 -20 -60 {height - 20} {{}}\n', f'L 4 60 -20 60 {height - 20} {{}}\n']
    left = [p for p in PORTS if p[0] in ('vdd', 'vss', 'en')]
    right = [p for p in PORTS if p not in left]
    pos = {}
    for k, (name, _) in enumerate(left):
        pos[name] = (-80, 20 * k)
    for k, (name, _) in enumerate(right):
        pos[name] = (80, 20 * k)
    for name, kind in PORTS:
        x, y = pos[name]
        direction = {'iopin': 'inout', 'ipin': 'in', 'opin': 'out'}[kind]
        out.append(f'B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {{name={name} dir={direction}}}\n')
    for name, _ in PORTS:
        x, y = pos[name]
        if x < 0:
            out.append(f'L 4 -80 {y} -60 {y} {{}}\n')
            out.append(f'T {{{name}}} -55 {y - 6} 0 0 0.15 0.15 {{}}\n')
        else:
            out.append(f'L 4 60 {y} 80 {y} {{}}\n')
            out.append(f'T {{{name}}} 55 {y - 6} 0 1 0.15 0.15 {{}}\n')
    out.append('T {@symname} -45 -45 0 0 0.2 0.2 {}\n')
    out.append('T {generated by wavmir_core_gen.py} -45 -80 0 0 0.1 0.1 {hide=true}\n')
    out.append('T {@name} 0 -65 0 0 0.2 0.2 {}\n')
    return ''.join(out)


if __name__ == '__main__':
    (OUT / 'wavmir_core.sch').write_text(schematic())
    (OUT / 'wavmir_core.sym').write_text(symbol())
