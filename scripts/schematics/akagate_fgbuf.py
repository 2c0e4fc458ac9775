"""Type out xschem/akagate_fgbuf.sch from the device list below."""
import sys

P = dict(
    pair_w=100, pair_l=3, pair_ng=10,
    mir_w=32, mir_l=4, mir_ng=4,
    m2_w=36, m2_l=2, m2_ng=4,
    sw_w=20, sw_l=0.13, sw_ng=2,
    cm_units=3, cm_side=33, rz_l=60,
    tgn_w=20, tgn_ng=4, tgp_w=40, tgp_ng=8,
    gr_w=4, bal_w=1, deg_l=38,
)
for arg in sys.argv[2:]:
    k, v = arg.split('=')
    P[k] = float(v) if '.' in v else int(v)

def num(x):
    return ('%.4g' % x)

def mos(kind, name, d, g, s, b, w, l, ng, note):
    a = 0.3 * w
    p = 2 * (w + 0.3)
    return dict(kind=kind, name=name, pins=(d, g, s, b), w=w, l=l, ng=ng,
                extra='as=%sp ad=%sp ps=%su pd=%su' % (num(a), num(a), num(p), num(p)), note=note)

devs = []
n = lambda *a: devs.append(mos('nmos', *a))
p = lambda *a: devs.append(mos('pmos', *a))

# first stage
p('MTAIL', 'CS', 'VBP', 'VDD', 'VDD', 20, 1, 10, 'tail 10 uA, ten units')
p('MINP', 'X', 'FGP', 'CS', 'CS', P['pair_w'], P['pair_l'], P['pair_ng'], 'low vgs cuts gate current')
p('MINN', 'DIODE', 'FGN', 'CS', 'CS', P['pair_w'], P['pair_l'], P['pair_ng'], '300 um2 for flicker')
n('MLOADP', 'X', 'DIODE', 'SRCP' if P['deg_l'] else 'VSS', 'VSS', P['mir_w'], P['mir_l'], P['mir_ng'], 'long l for flicker')
n('MLOADN', 'DIODE', 'DIODE', 'SRCN' if P['deg_l'] else 'VSS', 'VSS', P['mir_w'], P['mir_l'], P['mir_ng'], 'wide for headroom')
n('MBAL', 'X', 'BAL', 'DIODE', 'VSS', P['bal_w'], 0.13, 1, 'balance during reset')

# second stage
p('MSRC', 'OUT', 'VBP', 'VDD', 'VDD', 60, 1, 30, 'source 30 uA')
n('MOUT', 'OUT', 'X', 'FOOT', 'VSS', P['m2_w'], P['m2_l'], P['m2_ng'], 'balanced with load in reset')
n('MFOOT', 'FOOT', 'PDB', 'VSS', 'VSS', P['sw_w'], P['sw_l'], P['sw_ng'], 'stack for power-down leakage')

# gate reset
n('MRSTP', 'FGP', 'GR', 'VFG', 'VSS', P['gr_w'], 0.13, 1, 'gate follows vfg within the reset')
n('MRSTN', 'FGN', 'GR', 'VFG', 'VSS', P['gr_w'], 0.13, 1, 'gate follows vfg within the reset')

# plate switches
tg = [('S', 'REF', 'PR', 'PRB'), ('S', 'INS', 'PS', 'PSB'),
      ('A', 'REF', 'PR', 'PRB'), ('A', 'FB', 'PS', 'PSB'),
      ('C', 'REF', 'PR', 'PRB'), ('C', 'OTHER', 'PS', 'PSB')]
for plate, far, gn, gp in tg:
    tag = 'X' + plate + ('REF' if far == 'REF' else 'SIG')
    n('MN' + tag, 'X' + plate, gn, far, 'VSS', P['tgn_w'], 0.13, P['tgn_ng'], 'about 3k at ref, slow')
    p('MP' + tag, 'X' + plate, gp, far, 'VDD', P['tgp_w'], 0.13, P['tgp_ng'], 'twice nmos width')

# repeated 2 pF units, as drawn; m= would give the copies one mismatch draw
unit = 36.45
caps = [('CS', 'FGP', 'XS', 20, unit, 'cs 40p for noise'),
        ('CBP', 'FGP', 'REF', 10, unit, 'cb half of cs'),
        ('CA', 'FGN', 'XA', 12, unit, 'ca 0.6 cs'),
        ('CC', 'FGN', 'XC', 8, unit, 'cc 0.4 cs'),
        ('CBN', 'FGN', 'REF', 10, unit, 'cb half of cs'),
        ('CM', 'MIL', 'X', P['cm_units'], P['cm_side'], 'miller 4.9p')]
res = [('RZ', 'OUT', 'MIL', 1, P['rz_l'], 'zero near output pole')]
if P['deg_l']:
    res += [('RDEGP', 'SRCP', 'VSS', 1, P['deg_l'], '10k raises load ro'), ('RDEGN', 'SRCN', 'VSS', 1, P['deg_l'], '10k raises load ro')]

lines = ['v {xschem version=3.4.5 file_version=1.2}', 'G {}', 'K {}', 'V {}', 'S {}', 'E {}',
         'T {typed out by scripts/schematics/akagate_fgbuf.py} 0 -200 0 0 0.3 0.3 {}']
lab = [0]
def label(x, y, net, right):
    lab[0] += 1
    lines.append('C {lab_pin.sym} %d %d 0 %d {name=l%d lab=%s}' % (x, y, 1 if right else 0, lab[0], net))

x0, y0 = 200, 0
for i, d in enumerate(devs):
    x = x0 + 400 * (i % 6)
    y = y0 + 250 * (i // 6)
    sym = 'sg13_lv_nmos' if d['kind'] == 'nmos' else 'sg13_lv_pmos'
    lines.append('C {sg13g2_pr/%s.sym} %d %d 0 0 {name=%s l=%su w=%su ng=%d m=1 model=%s spiceprefix=X\n%s\n'
                 'format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}'
                 % (sym, x, y, d['name'], num(d['l']), num(d['w']), d['ng'], sym, d['extra']))
    dn, g, s, b = d['pins']
    top, bot = (dn, s) if d['kind'] == 'nmos' else (s, dn)
    label(x + 20, y - 30, top, True)
    label(x - 20, y, g, False)
    label(x + 20, y + 30, bot, True)
    label(x + 20, y, b, True)
    lines.append('T {%s} %d %d 0 0 0.2 0.2 {}' % (d['note'], x + 40, y + 40))

ybase = y0 + 250 * ((len(devs) + 5) // 6) + 100
for i, (name, top, bottom, count, a, note) in enumerate(caps):
    x = x0 + 300 * i
    lines.append('C {sg13g2_pr/cap_cmim.sym} %d %d 0 0 {name=%s[%d:0] model=cap_cmim w=%su l=%su m=1 spiceprefix=X}'
                 % (x, ybase, name, count - 1, num(a), num(a)))
    label(x, ybase - 30, top, True)
    label(x, ybase + 30, bottom, True)
    lines.append('T {%s} %d %d 0 0 0.2 0.2 {}' % (note, x + 20, ybase + 40))
for i, (name, pnet, mnet, w, l, note) in enumerate(res):
    x = x0 + 300 * (len(caps) + i)
    lines.append('C {sg13g2_pr/rppd.sym} %d %d 0 0 {name=%s w=%su l=%su model=rppd body=VSS spiceprefix=X b=0 m=1}'
                 % (x, ybase, name, num(w), num(l)))
    label(x, ybase - 30, pnet, True)
    label(x, ybase + 30, mnet, True)
    lines.append('T {%s} %d %d 0 0 0.2 0.2 {}' % (note, x + 20, ybase + 40))

ports = [('VDD', 'iopin'), ('VSS', 'iopin'), ('INS', 'ipin'), ('OTHER', 'ipin'), ('REF', 'ipin'),
         ('OUT', 'opin'), ('VBP', 'ipin'), ('VFG', 'ipin'), ('GR', 'ipin'), ('PR', 'ipin'),
         ('PRB', 'ipin'), ('PS', 'ipin'), ('PSB', 'ipin'), ('BAL', 'ipin'), ('PDB', 'ipin'),
         ('FB', 'ipin')]
for i, (net, kind) in enumerate(ports):
    lines.append('C {%s.sym} %d %d 0 0 {name=p%d lab=%s}' % (kind, 0, 40 * i, i + 1, net))

open(sys.argv[1], 'w').write('\n'.join(lines) + '\n')
