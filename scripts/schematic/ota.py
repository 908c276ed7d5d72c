import os
import sys
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from sheet import junctions

def num(x):
    return ('%.4g' % x)

P = dict(
    win=16, lin=0.5, ngin=4,
    wtail=8, ngtail=8,
    wld=4, lld=2, ngld=4,
    wmd=1, lmd=2,
    wmr=1, lmr=2,
    wmp=2, ngmp=2,
    w2=2, l2=0.5, ng2=1,
    wp2=6, ngp2=6,
    rzl=60, rzw=0.5,
    ccw=18,
    ncm=2, ncr=1, nct=2,
    wsn=0.5, wsp=1.0, lsw=0.5,
    wshn=2, wshp=4, lsh=0.5, wshx=1,
)
for arg in sys.argv[2:]:
    k, v = arg.split('=')
    P[k] = float(v) if '.' in v else int(v)

out = []
out.append('v {xschem version=3.4.8RC file_version=1.3}')
out += ['G {}', 'K {}', 'V {}', 'S {}', 'E {}']

ports = [('avdd', 'iopin'), ('avss', 'iopin'), ('inp', 'ipin'), ('inn', 'ipin'),
         ('outp', 'opin'), ('outn', 'opin'), ('vbp', 'ipin'), ('vbn', 'ipin'),
         ('vcm_out', 'ipin'), ('cm1', 'ipin'), ('cm1b', 'ipin'), ('cm2', 'ipin'),
         ('cm2b', 'ipin'), ('sht', 'ipin'), ('shtb', 'ipin'), ('ini', 'ipin'), ('inib', 'ipin')]
for i, (name, sym) in enumerate(ports):
    out.append('C {%s.sym} -400 %d 0 0 {name=p%d lab=%s}' % (sym, i * 40, i + 1, name))

label_count = [0]
def lab(x, y, net):
    label_count[0] += 1
    out.append('C {lab_pin.sym} %g %g 0 0 {name=l%d sig_type=std_logic lab=%s}' % (x, y, label_count[0], net))

def note(x, y, text):
    out.append('T {%s} %g %g 0 0 0.2 0.2 {}' % (text, x, y))

FMT = 'format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"'

def mos(kind, name, x, y, d, g, s, b, w, l, ng=1):
    a_s, a_d, p_s, p_d = junctions(w, ng)
    out.append('C {sg13g2_pr/sg13_lv_%s.sym} %g %g 0 0 {name=%s l=%su w=%su ng=%d m=1 model=sg13_lv_%s spiceprefix=X\n'
               'as=%sp ad=%sp ps=%su pd=%su\n%s}'
               % (kind, x, y, name, num(l), num(w), ng, kind, num(a_s), num(a_d), num(p_s), num(p_d), FMT))
    if kind == 'nmos':
        lab(x + 20, y - 30, d); lab(x + 20, y + 30, s)
    else:
        lab(x + 20, y - 30, s); lab(x + 20, y + 30, d)
    lab(x - 20, y, g); lab(x + 20, y, b)

def cap(name, x, y, top, bottom, w=2.6, l=2.6):
    out.append('C {sg13g2_pr/cap_cmim.sym} %g %g 0 0 {name=%s model=cap_cmim w=%su l=%su m=1 spiceprefix=X}'
               % (x, y, name, num(w), num(l)))
    lab(x, y - 30, top); lab(x, y + 30, bottom)

def res(name, x, y, a, b, w, l):
    out.append('C {sg13g2_pr/rppd.sym} %g %g 0 0 {name=%s w=%su l=%su model=rppd body=avss spiceprefix=X b=0 m=1}'
               % (x, y, name, num(w), num(l)))
    lab(x, y - 30, a); lab(x, y + 30, b)

def tg(name, x, y, a, b, on, off, wn, wp, l):
    mos('nmos', name + 'n', x, y, a, on, b, 'avss', wn, l)
    mos('pmos', name + 'p', x + 160, y, a, off, b, 'avdd', wp, l)

# INPUT STAGE
mos('pmos', 'M0', 0, 0, 'tail', 'vbp', 'avdd', 'avdd', P['wtail'], 2, P['ngtail'])
note(60, -40, 'tail 4 uA, 8 vbp units')
mos('pmos', 'M1', -100, 150, 'xp', 'inp', 'tail', 'avdd', P['win'], P['lin'], P['ngin'])
mos('pmos', 'M2', 100, 150, 'xn', 'inn', 'tail', 'avdd', P['win'], P['lin'], P['ngin'])
note(160, 120, 'W/L 32 for gm at 2 uA, 8 um2 for offset')
mos('nmos', 'M3', -100, 300, 'xp', 'ldg', 'avss', 'avss', P['wld'], P['lld'], P['ngld'])
mos('nmos', 'M4', 100, 300, 'xn', 'ldg', 'avss', 'avss', P['wld'], P['lld'], P['ngld'])
note(160, 280, 'loads 2 uA, 4:1 mirror of M9')

# LOAD GATE DRIVE
mos('pmos', 'M11', 500, 0, 'ldg', 'vbp', 'avdd', 'avdd', P['wmp'], 2, P['ngmp'])
mos('nmos', 'M9', 420, 300, 'ldg', 'ldg', 'avss', 'avss', P['wmd'], P['lmd'])
mos('nmos', 'M10', 600, 300, 'ldg', 'ctl', 'avss', 'avss', P['wmr'], P['lmr'])
note(660, 260, 'M10 one vbn unit, so ctl rests at vbn')
note(660, 290, 'The path from the load gates to the outputs is non-inverting for CM.')
note(660, 310, 'M10 inverts once more, so the sense caps close a negative loop.')

# OUTPUT STAGE
mos('pmos', 'M7', 900, 0, 'outp', 'vbp', 'avdd', 'avdd', P['wp2'], 2, P['ngp2'])
mos('pmos', 'M8', 1100, 0, 'outn', 'vbp', 'avdd', 'avdd', P['wp2'], 2, P['ngp2'])
note(1160, -40, '3 uA each, 6 vbp units')
mos('nmos', 'M5', 900, 300, 'outp', 'xp', 'avss', 'avss', P['w2'], P['l2'], P['ng2'])
mos('nmos', 'M6', 1100, 300, 'outn', 'xn', 'avss', 'avss', P['w2'], P['l2'], P['ng2'])
note(1160, 280, 'W=2u holds xp/xn above the load Vdsat at fast')

# COMPENSATION
res('R1', 1400, 0, 'xp', 'zp', P['rzw'], P['rzl'])
res('R2', 1600, 0, 'xn', 'zn', P['rzw'], P['rzl'])
note(1660, -40, 'zero resistor near 2/gm of M5')
cap('C1', 1400, 200, 'zp', 'outp', P['ccw'], P['ccw'])
cap('C2', 1600, 200, 'zn', 'outn', P['ccw'], P['ccw'])
note(1660, 180, 'Cc 0.49 pF')

# CMFB CAPACITORS
for side in 'pn':
    x0 = 0 if side == 'p' else 600
    for i in range(P['ncm']):
        cap('C%s%d' % ('M' if side == 'p' else 'N', i + 1), x0 + i * 80, 600, 'a' + side, 'ctl')
    cap('CR' + side.upper(), x0 + 300, 600, 'r' + side, 'q' + side)
note(0, 520, 'sense 2 units a side, refresh 1 unit')
for i in range(P['nct']):
    cap('CT%d' % (i + 1), 1000 + i * 80, 600, 'ctl', 'avss')
note(1000, 520, 'divider on ctl for CM phase margin')

# CMFB SWITCHES
y = 800
for side in 'pn':
    tg('S%s1' % side, 0, y, 'out' + side, 'a' + side, 'inib', 'ini', P['wsn'], P['wsp'], P['lsw'])
    tg('S%s2' % side, 400, y, 'a' + side, 'vcm_out', 'ini', 'inib', P['wsn'], P['wsp'], P['lsw'])
    tg('S%s3' % side, 800, y, 'r' + side, 'vcm_out', 'cm1', 'cm1b', P['wsn'], P['wsp'], P['lsw'])
    tg('S%s4' % side, 1200, y, 'q' + side, 'vbn', 'cm1', 'cm1b', P['wsn'], P['wsp'], P['lsw'])
    tg('S%s5' % side, 1600, y, 'r' + side, 'a' + side, 'cm2', 'cm2b', P['wsn'], P['wsp'], P['lsw'])
    tg('S%s6' % side, 2000, y, 'q' + side, 'ctl', 'cm2', 'cm2b', P['wsn'], P['wsp'], P['lsw'])
    y += 200
note(0, 740, 'series switch opens the sense path during ini')
note(400, 740, 'ini holds sense caps at vcm_out and ctl at vbn')
tg('S7', 400, y, 'ctl', 'vbn', 'ini', 'inib', P['wsn'], P['wsp'], P['lsw'])

# OUTPUT SHORT
tg('S8', 1200, y, 'outp', 'outn', 'sht', 'shtb', P['wshn'], P['wshp'], P['lsh'])
note(1200, y + 60, 'L=0.5u keeps Vth low at mid-rail, slow, 1.08 V')
mos('nmos', 'S9', 1700, y, 'xp', 'sht', 'xn', 'avss', P['wshx'], P['lsh'])
note(1760, y - 40, 'The first-stage outputs are shorted with the outputs.')
note(1760, y - 20, 'Otherwise Cc keeps the last residue and M5/M6 drive it into the short.')

out.append('T {Generated by scripts/schematic/ota.py; edit the script, not this file.} -400 -120 0 0 0.3 0.3 {}')
open(sys.argv[1], 'w').write('\n'.join(out) + '\n')
