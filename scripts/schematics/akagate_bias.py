#!/usr/bin/env python3
"""Type out xschem/akagate_bias.sch from the device table below and the sizes in akagate_bias.json."""
import json, sys

P = json.load(open(sys.argv[1]))  # sizes and values, so sweeps can edit them
OUT = sys.argv[2]

def mos(kind, name, d, g, s, b, w, l, ng, note):
    return dict(kind=kind, name=name, pins=dict(D=d, G=g, S=s, B=b), w=w, l=l, ng=ng, note=note)

def res(name, p, m, w, l, note):
    return dict(kind='r', name=name, pins=dict(P=p, M=m), w=w, l=l, note=note)

def cap(name, c0, c1, w, l, note):
    return dict(kind='c', name=name, pins=dict(c0=c0, c1=c1), w=w, l=l, note=note)

v = P
devices = [
    # control inverters
    mos('p', 'MPDI', 'PDB', 'PD', 'VDD', 'VDD', 1, 0.13, 1, 'pd inverter'),
    mos('n', 'MNDI', 'PDB', 'PD', 'VSS', 'VSS', 0.5, 0.13, 1, 'pd inverter'),
    mos('p', 'MPBI', 'BOOSTB', 'BOOST', 'VDD', 'VDD', 1, 0.13, 1, 'boost inverter'),
    mos('n', 'MNBI', 'BOOSTB', 'BOOST', 'VSS', 'VSS', 0.5, 0.13, 1, 'boost inverter'),
    # beta multiplier
    mos('p', 'MP1', 'NG', 'PG', 'VDD', 'VDD', v['wp1'], v['lp1'], 1, 'mirror 1 to 1'),
    mos('p', 'MP2', 'PG', 'PG', 'VDD', 'VDD', v['wp1'], v['lp1'], 1, 'mirror 1 to 1'),
    mos('p', 'MP2S', 'XN2', 'PD', 'PG', 'VDD', 1, 0.5, 1, 'blocks branch in power-down'),
    mos('n', 'MN1', 'NG', 'NG', 'VSS', 'VSS', v['wn1'], v['ln'], 1, 'unit nmos, weak inversion'),
    mos('n', 'MN2', 'XN2', 'NG', 'XR1', 'VSS', v['wn1'] * v['k'], v['ln'], v['k'], 'k times mn1'),
    res('R1', 'XR1', 'VSS', 0.5, v['lr1'], 'sets reference current'),
    mos('p', 'MPU1', 'PG', 'PDB', 'VDD', 'VDD', 0.5, 0.5, 1, 'pg to vdd in power-down'),
    mos('n', 'MNC1', 'NG', 'PD', 'VSS', 'VSS', 0.5, 0.5, 1, 'ng clamp'),
    # start-up
    mos('p', 'MSE', 'XS1', 'PD', 'VDD', 'VDD', 0.5, 0.5, 1, 'start-up enable'),
    mos('p', 'MS', 'NG', 'XB', 'XS1', 'VDD', v['wms'], v['lms'], 1, 'weak, so it cannot latch on'),
    mos('p', 'MP3', 'XB', 'PG', 'VDD', 'VDD', 4 * v['wp1'], v['lp1'], 4, 'senses reference current'),
    mos('n', 'MNW1', 'XB', 'PDB', 'XW1', 'VSS', 0.15, 20, 1, 'weak pull-down, 0.3 uA'),
    mos('n', 'MNW2', 'XW1', 'PDB', 'XW2', 'VSS', 0.15, 20, 1, 'weak pull-down, 0.3 uA'),
    mos('n', 'MNW3', 'XW2', 'PDB', 'XW3', 'VSS', 0.15, 20, 1, 'weak pull-down, 0.3 uA'),
    mos('n', 'MNW4', 'XW3', 'PDB', 'VSS', 'VSS', 0.15, 20, 1, 'weak pull-down, 0.3 uA'),
    mos('n', 'MNC2', 'XB', 'PD', 'VSS', 'VSS', 0.5, 0.5, 1, 'xb clamp'),
    # vbp line
    mos('p', 'MPV', 'VBP', 'VBP', 'VDD', 'VDD', 2 * v['nv'], 1, v['nv'], 'unit devices in parallel'),
    mos('p', 'MPVS', 'XNV', 'PD', 'VBP', 'VDD', 1, 0.5, 1, 'blocks branch in power-down'),
    mos('n', 'MNV', 'XNV', 'NG', 'VSS', 'VSS', v['wnv'], v['ln'], v['ngv'], 'sets unit current on vbp'),
    mos('p', 'MPUV', 'VBP', 'PDB', 'VDD', 'VDD', 1, 0.5, 1, 'vbp to vdd in power-down'),
    # vfg replica
    mos('p', 'MRS', 'XRS', 'PD', 'VDD', 'VDD', 2, 0.5, 1, 'blocks replica in power-down'),
    mos('p', 'MREP', 'VR', 'XRA', 'XRS', 'XRS', v['wrep'], 10, 1, 'input pair finger at pair density'),
    res('RA', 'XRS', 'XRA', 0.5, v['lra'], 'vgs multiplier'),
    res('RB', 'XRA', 'VR', 0.5, v['lrb'], 'vr is vdd less 1.55 vgs'),
    mos('n', 'MNR', 'VR', 'NG', 'VSS', 'VSS', v['wnr'], v['ln'], v['ngr'], 'replica and divider current'),
    mos('n', 'MNC3', 'VR', 'PD', 'VSS', 'VSS', 0.5, 0.5, 1, 'vr clamp'),
    # vfg driver
    mos('p', 'MT', 'XT', 'PG', 'VDD', 'VDD', 2 * v['nt'], 1, v['nt'], 'idle tail, on pg to start before vbp'),
    mos('p', 'MTB', 'XTB', 'PG', 'VDD', 'VDD', 2 * v['ntb'], 1, v['ntb'], 'boost tail'),
    mos('p', 'MTBS', 'XT', 'BOOSTB', 'XTB', 'VDD', 2, 0.13, 1, 'boost switch'),
    mos('p', 'MI1', 'XD1', 'VR', 'XT', 'XT', v['wi'], v['li'], 1, 'input pair'),
    mos('p', 'MI2', 'XD2', 'VFGD', 'XT', 'XT', v['wi'], v['li'], 1, 'input pair'),
    mos('n', 'MI3', 'XD1', 'XD1', 'VSS', 'VSS', v['wm'], v['lm'], 1, 'mirror'),
    mos('n', 'MI5', 'XD5', 'XD1', 'VSS', 'VSS', v['wm'], v['lm'], 1, 'mirror'),
    mos('n', 'MI4', 'XD2', 'XD2', 'VSS', 'VSS', v['wm'], v['lm'], 1, 'mirror'),
    mos('n', 'MI6', 'XG2', 'XD2', 'VSS', 'VSS', v['wm'], v['lm'], 1, 'mirror'),
    mos('p', 'MI9', 'XSW', 'PD', 'VDD', 'VDD', 2, 0.5, 1, 'blocks the pmos mirror in power-down'),
    mos('p', 'MI7', 'XD5', 'XD5', 'XSW', 'VDD', v['wpm'], v['lpm'], 1, 'mirror'),
    mos('p', 'MI8', 'XG2', 'XD5', 'XSW', 'VDD', v['wpm'], v['lpm'], 1, 'mirror, output swings to vdd'),
    mos('p', 'MPS', 'XPS', 'PD', 'VDD', 'VDD', v['wps'], 0.5, v['ngps'], 'blocks pass device in power-down'),
    mos('p', 'MPASS', 'VFGD', 'XG2', 'XPS', 'VDD', v['wpass'], v['lpass'], v['ngpass'], 'sources the charging current'),
    mos('n', 'MNS', 'VFGD', 'NG', 'VSS', 'VSS', v['wns'], v['ln'], v['ngns'], 'idle sink'),
    mos('n', 'MNSB', 'XSB', 'NG', 'VSS', 'VSS', v['wnsb'], v['ln'], v['ngnsb'], 'boost sink'),
    mos('n', 'MNSBS', 'VFGD', 'BOOST', 'XSB', 'VSS', 2, 0.13, 1, 'boost switch'),
    res('RZ', 'VFGD', 'XCM', 0.5, v['lrz'], 'nulling resistor'),
    cap('CC', 'XCM', 'XG2', v['wcc'], v['wcc'], 'miller capacitor'),
    mos('n', 'MNC4', 'XG2', 'PD', 'VSS', 'VSS', 0.5, 0.5, 1, 'pass gate clamp'),
    mos('n', 'MNC5', 'VFG', 'PD', 'VSS', 'VSS', 1, 0.13, 1, 'holds vfg at vss'),
    res('RISO', 'VFGD', 'VFG', 2, v['lriso'], 'isolates the 260 pF of gates, damps the loop'),
    # ready timer
    mos('p', 'MTC', 'XTM', 'PG', 'VDD', 'VDD', v['wtc'], v['ltc'], 1, 'timer current from the reference'),
    cap('CT', 'XTM', 'VSS', v['wct'], v['wct'], 'ready delay: vfg within 2 mV over the last 0.5 us at fast'),
    mos('n', 'MCH', 'XTM', 'HOLD', 'VSS', 'VSS', 1, 0.13, 1, 'clears timer'),
    mos('n', 'MCP', 'XTM', 'PD', 'VSS', 'VSS', 0.5, 0.13, 1, 'clears timer'),
    mos('p', 'MP4', 'XN1', 'XTM', 'VDD', 'VDD', 0.5, 0.13, 1, 'first inverter, no latch: ramp is monotonic'),
    mos('n', 'MN4A', 'XN1', 'XTM', 'XN4', 'VSS', 0.5, 0.5, 1, 'stacked for leakage'),
    mos('n', 'MN4B', 'XN4', 'XTM', 'VSS', 'VSS', 0.5, 0.5, 1, 'stacked for leakage'),
    mos('p', 'MP5', 'RDY', 'XN1', 'VDD', 'VDD', 2, 0.13, 1, 'output inverter'),
    mos('n', 'MN5', 'RDY', 'XN1', 'VSS', 'VSS', 1, 0.13, 1, 'output inverter'),
]

def num(x):
    return ('%.4g' % x)

lines = ['v {xschem version=3.4.5 file_version=1.2}', 'G {}', 'K {}', 'V {}', 'S {}', 'E {}',
         'T {typed out by scripts/schematics/akagate_bias.py} 0 -200 0 0 0.3 0.3 {}']
label = [0]

def lab(x, y, net, right):
    label[0] += 1
    flip = 1 if right else 0
    lines.append('C {lab_pin.sym} %d %d 0 %d {name=l%d lab=%s}' % (x, y, flip, label[0], net))

columns = 8
for index, dev in enumerate(devices):
    x = 200 + (index % columns) * 400
    y = 100 + (index // columns) * 300
    if dev['kind'] in 'np':
        w, l, ng = dev['w'], dev['l'], dev['ng']
        area = 0.3 * w
        perim = 2 * (w + 0.3)
        sym = 'sg13g2_pr/sg13_lv_nmos.sym' if dev['kind'] == 'n' else 'sg13g2_pr/sg13_lv_pmos.sym'
        model = 'sg13_lv_nmos' if dev['kind'] == 'n' else 'sg13_lv_pmos'
        lines.append('C {%s} %d %d 0 0 {name=%s l=%su w=%su ng=%d m=1 model=%s spiceprefix=X\n'
                     'as=%sp ad=%sp ps=%su pd=%su\n'
                     'format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}'
                     % (sym, x, y, dev['name'], num(l), num(w), ng, model, num(area), num(area), num(perim), num(perim)))
        pins = dev['pins']
        top, bottom = ('D', 'S') if dev['kind'] == 'n' else ('S', 'D')
        lab(x + 20, y - 30, pins[top], True)
        lab(x - 20, y, pins['G'], False)
        lab(x + 20, y + 30, pins[bottom], True)
        lab(x + 20, y, pins['B'], True)
    elif dev['kind'] == 'r':
        lines.append('C {sg13g2_pr/rppd.sym} %d %d 0 0 {name=%s w=%su l=%su model=rppd body=VSS spiceprefix=X b=0 m=1}'
                     % (x, y, dev['name'], num(dev['w']), num(dev['l'])))
        lab(x, y - 30, dev['pins']['P'], True)
        lab(x, y + 30, dev['pins']['M'], True)
    else:
        lines.append('C {sg13g2_pr/cap_cmim.sym} %d %d 0 0 {name=%s model=cap_cmim w=%su l=%su m=1 spiceprefix=X}'
                     % (x, y, dev['name'], num(dev['w']), num(dev['l'])))
        lab(x, y - 30, dev['pins']['c0'], True)
        lab(x, y + 30, dev['pins']['c1'], True)
    lines.append('T {%s} %d %d 0 0 0.2 0.2 {}' % (dev['note'], x + 40, y + 40))

ports = [('iopin', 'VDD'), ('iopin', 'VSS'), ('ipin', 'PD'), ('ipin', 'HOLD'), ('ipin', 'BOOST'),
         ('opin', 'VBP'), ('opin', 'VFG'), ('opin', 'RDY')]
for index, (kind, net) in enumerate(ports):
    lines.insert(6 + index, 'C {%s.sym} -200 %d 0 0 {name=p%d lab=%s}' % (kind, 100 + 40 * index, index + 1, net))

open(OUT, 'w').write('\n'.join(lines) + '\n')
