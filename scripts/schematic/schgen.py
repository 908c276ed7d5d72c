"""Write a flat xschem schematic from a device list."""
from sheet import junctions

def fmt(x):
    s = ('%.4f' % x).rstrip('0').rstrip('.')
    return s

MOSFMT = 'format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"'

class Sheet:
    def __init__(self):
        self.lines = ['v {xschem version=3.4.5 file_version=1.2}', 'G {}', 'K {}', 'V {}', 'S {}', 'E {}']
        self.n = 0
        self.px = -400
        self.py = 0
        self.pin_n = 0

    def lab(self, x, y, net, right):
        self.n += 1
        rot = '2 0' if right else '0 0'
        self.lines.append('C {lab_pin.sym} %d %d %s {name=l%d sig_type=std_logic lab=%s}' % (x, y, rot, self.n, net))

    def port(self, kind, net):
        self.pin_n += 1
        self.lines.append('C {%s.sym} %d %d 0 0 {name=p%d lab=%s}' % (kind, self.px, self.py, self.pin_n, net))
        self.py += 30

    def text(self, x, y, s, size=0.2):
        self.lines.append('T {%s} %d %d 0 0 %s %s {}' % (s, x, y, size, size))

    def mos(self, x, y, kind, name, d, g, s, b, w, l, ng=1):
        a_s, a_d, p_s, p_d = junctions(w, ng)
        model = 'sg13_lv_%s' % kind
        attrs = 'name=%s l=%su w=%su ng=%d m=1 model=%s spiceprefix=X as=%sp ad=%sp ps=%su pd=%su\n%s' % (
            name, fmt(l), fmt(w), ng, model, fmt(a_s), fmt(a_d), fmt(p_s), fmt(p_d), MOSFMT)
        self.lines.append('C {sg13g2_pr/%s.sym} %d %d 0 0 {%s}' % (model, x, y, attrs))
        if kind == 'nmos':
            self.lab(x + 20, y - 30, d, True); self.lab(x + 20, y + 30, s, True)
        else:
            self.lab(x + 20, y - 30, s, True); self.lab(x + 20, y + 30, d, True)
        self.lab(x - 20, y, g, False)
        self.lab(x + 20, y, b, True)

    def cap(self, x, y, name, top, bot, w, l):
        self.lines.append('C {sg13g2_pr/cap_cmim.sym} %d %d 0 0 {name=%s model=cap_cmim w=%su l=%su m=1 spiceprefix=X}' % (
            x, y, name, fmt(w), fmt(l)))
        self.lab(x, y - 30, top, False); self.lab(x, y + 30, bot, False)

    def write(self, path):
        open(path, 'w').write('\n'.join(self.lines) + '\n')
