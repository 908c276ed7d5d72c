import sys

Z1, Z2, WMIN = 0.34, 0.38, 0.15

def junctions(w, ng):
    wf = max(w / ng, WMIN)
    if ng % 2:
        a = wf * (Z1 + (ng - 1) / 2 * Z2)
        p = 2 * (wf * ((ng - 1) / 2 + 1) + Z1 + (ng - 1) / 2 * Z2)
        return a, a, p, p
    a_s = wf * (2 * Z1 + max(0, (ng - 2) / 2) * Z2)
    a_d = wf * Z2 / 2 * ng
    p_s = 2 * (wf * (2 + max(ng - 2, 0) / 2) + 2 * Z1 + max(ng - 2, 0) / 2 * Z2)
    p_d = (wf + Z2) * ng
    return a_s, a_d, p_s, p_d

def fmt(x):
    return ("%.4f" % x).rstrip("0").rstrip(".")

class Sheet:
    def __init__(self):
        self.lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
        self.nlab = 0

    def text(self, s, x, y, size=0.2):
        self.lines.append("T {%s} %d %d 0 0 %s %s {}" % (s, x, y, size, size))

    def wire(self, x1, y1, x2, y2, net):
        self.lines.append("N %d %d %d %d {lab=%s}" % (x1, y1, x2, y2, net))

    def label(self, x, y, net, right):
        self.nlab += 1
        self.lines.append("C {lab_pin.sym} %d %d 0 %d {name=l%d sig_type=std_logic lab=%s}"
                          % (x, y, 1 if right else 0, self.nlab, net))

    def port(self, kind, x, y, net, n):
        self.lines.append("C {%s.sym} %d %d 0 0 {name=p%d lab=%s}" % (kind, x, y, n, net))

    def pin(self, x, y, dx, dy, net):
        self.wire(x, y, x + dx, y + dy, net)
        self.label(x + dx, y + dy, net, dx >= 0)

    def mos(self, kind, name, x, y, d, g, s, b, w, l, ng=1, note=None):
        a_s, a_d, p_s, p_d = junctions(w, ng)
        fmtstr = "@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
        model = "sg13_lv_" + kind
        self.lines.append(
            "C {sg13g2_pr/%s.sym} %d %d 0 0 {name=%s l=%su w=%su ng=%d m=1 model=%s spiceprefix=X "
            "as=%sp ad=%sp ps=%su pd=%su format=\"%s\"}"
            % (model, x, y, name, fmt(l), fmt(w), ng, model, fmt(a_s), fmt(a_d), fmt(p_s), fmt(p_d), fmtstr))
        top, bottom = (d, s) if kind == "nmos" else (s, d)
        self.pin(x + 20, y - 30, 0, -20, top)
        self.pin(x + 20, y + 30, 0, 20, bottom)
        self.pin(x - 20, y, -20, 0, g)
        self.pin(x + 20, y, 20, 0, b)
        if note:
            self.text(note, x - 60, y + 60, 0.15)

    def cap(self, name, x, y, top, bottom):
        self.lines.append("C {sg13g2_pr/cap_cmim.sym} %d %d 0 0 {name=%s model=cap_cmim w=2.6e-6 l=2.6e-6 m=1 spiceprefix=X}"
                          % (x, y, name))
        self.pin(x, y - 30, 0, -20, top)
        self.pin(x, y + 30, 0, 20, bottom)

    def write(self, path):
        with open(path, "w") as f:
            f.write("\n".join(self.lines) + "\n")
