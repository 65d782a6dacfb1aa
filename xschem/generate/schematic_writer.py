"""Type out the gotrim_dac and gotrim_sensor xschem cells."""
import sys

PDK = 'sky130_fd_pr'
HEAD = 'v {xschem version=3.4.5 file_version=1.2\n%s\n}\nG {}\nK {}\nV {}\nS {}\nE {}\n'


def banner(name, text):
    rule = '* ' + '-' * 66
    return '\n'.join([rule, '* %-20s %s' % (name, text), rule])


def mos_params(w, l, nf, mult):
    fw = w / nf
    ad = int((nf + 1) / 2) * fw * 0.29
    as_ = int((nf + 2) / 2) * fw * 0.29
    pd = 2 * int((nf + 1) / 2) * (fw + 0.29)
    ps = 2 * int((nf + 2) / 2) * (fw + 0.29)
    return ('L=%g W=%g nf=%d mult=%d ad=%.4g as=%.4g pd=%.4g ps=%.4g '
            'nrd=%.4g nrs=%.4g sa=0 sb=0 sd=0' % (l, w, nf, mult, ad, as_, pd, ps, 0.29 / w, 0.29 / w))


class Cell:
    def __init__(self, name, desc):
        self.name, self.desc = name, desc
        self.items, self.count, self.pins = [], 0, []

    def slot(self):
        col, row = self.count % 6, self.count // 6
        self.count += 1
        return 420 * col, 340 * row

    def label(self, x, y, net, rot=0, flip=0):
        self.items.append('C {lab_pin.sym} %g %g %d %d {name=l%d sig_type=std_logic lab=%s}'
                          % (x, y, rot, flip, len(self.items), net))

    def note(self, x, y, text):
        self.items.append('T {%s} %g %g 0 0 0.2 0.2 {}' % (text, x, y))

    def group(self, text):
        if self.count % 6:
            self.count += 6 - self.count % 6
        x, y = self.slot()
        self.count -= 1
        self.note(x - 80, y - 110, text)

    def mos(self, kind, name, d, g, s, b, w, l, nf=1, mult=1, why=''):
        x, y = self.slot()
        sym = 'nfet_01v8' if kind == 'n' else 'pfet_01v8'
        self.items.append('C {%s/%s.sym} %g %g 0 0 {name=%s %s model=%s spiceprefix=X}'
                          % (PDK, sym, x, y, name, mos_params(w, l, nf, mult), sym))
        dy = -30 if kind == 'n' else 30
        self.label(x + 20, y + dy, d, 0, 1)
        self.label(x + 20, y - dy, s, 0, 1)
        self.label(x - 20, y, g, 0, 0)
        self.label(x + 20, y, b, 0, 1)
        if why:
            self.note(x + 60, y - 60, why)

    def res(self, name, p, m, l, width='1p41', why=''):
        x, y = self.slot()
        self.items.append('C {%s/res_high_po_%s.sym} %g %g 0 0 {name=%s L=%s model=res_high_po_%s spiceprefix=X mult=1}'
                          % (PDK, width, x, y, name, l, width))
        self.label(x, y - 30, p, 0, 1)
        self.label(x, y + 30, m, 0, 1)
        self.label(x - 20, y, 'VSS', 0, 0)
        if why:
            self.note(x + 40, y - 60, why)

    def mim(self, name, top, bottom, w, l, why=''):
        x, y = self.slot()
        self.items.append('C {%s/cap_mim_m3_1.sym} %g %g 0 0 {name=%s W=%g L=%g MF=1 model=cap_mim_m3_1 spiceprefix=X}'
                          % (PDK, x, y, name, w, l))
        self.label(x, y - 30, top, 0, 1)
        self.label(x, y + 30, bottom, 0, 1)
        if why:
            self.note(x + 40, y - 60, why)

    def cap(self, name, a, b, value, why=''):
        x, y = self.slot()
        self.items.append('C {capa.sym} %g %g 0 0 {name=%s m=1 value=%s}' % (x, y, name, value))
        self.label(x, y - 30, a, 0, 1)
        self.label(x, y + 30, b, 0, 1)
        if why:
            self.note(x + 40, y - 60, why)

    def port(self, net, kind):
        self.pins.append((net, kind))

    def write_sch(self, path):
        x0 = -600
        for i, (net, kind) in enumerate(self.pins):
            sym = {'in': 'ipin', 'out': 'opin', 'io': 'iopin'}[kind]
            self.items.append('C {%s.sym} %g %g 0 0 {name=p%d lab=%s}' % (sym, x0, 40 * i, i, net))
        with open(path, 'w') as f:
            f.write(HEAD % banner(self.name + '.sch', self.desc))
            f.write('\n'.join(self.items) + '\n')

    def write_sym(self, path, params=''):
        n = len(self.pins)
        left = [p for p in self.pins if p[1] != 'out']
        right = [p for p in self.pins if p[1] == 'out']
        h = 20 * max(len(left), len(right)) + 20
        lines = [HEAD.split('G {}')[0] % banner(self.name + '.sym', self.desc) + 'G {}',
                 'K {type=subcircuit',
                 'format="@name @pinlist @symname%s"' % (' ' + ' '.join('%s=@%s' % (k, k) for k, _ in params) if params else ''),
                 'template="name=x1%s"' % (''.join(' %s=%s' % kv for kv in params)),
                 '}', 'V {}', 'S {}', 'E {}',
                 'L 4 -100 -10 100 -10 {}', 'L 4 -100 %d 100 %d {}' % (h, h),
                 'L 4 -100 -10 -100 %d {}' % h, 'L 4 100 -10 100 %d {}' % h]
        yl = yr = 10
        for net, kind in self.pins:
            d = {'in': 'in', 'out': 'out', 'io': 'inout'}[kind]
            if kind == 'out':
                lines += ['L 7 100 %d 120 %d {}' % (yr, yr),
                          'B 5 117.5 %g 122.5 %g {name=%s dir=%s}' % (yr - 2.5, yr + 2.5, net, d),
                          'T {%s} 95 %d 0 1 0.2 0.2 {}' % (net, yr - 6)]
                yr += 20
            else:
                lines += ['L 7 -120 %d -100 %d {}' % (yl, yl),
                          'B 5 -122.5 %g -117.5 %g {name=%s dir=%s}' % (yl - 2.5, yl + 2.5, net, d),
                          'T {%s} -95 %d 0 0 0.2 0.2 {}' % (net, yl - 6)]
                yl += 20
        lines += ['T {@symname} -60 %d 0 0 0.25 0.25 {}' % (h + 5), 'T {@name} -60 -30 0 0 0.25 0.25 {}']
        # pins must appear in port order
        pinlines = [l for l in lines if l.startswith('B 5')]
        other = [l for l in lines if not l.startswith('B 5')]
        with open(path, 'w') as f:
            f.write('\n'.join(other[:12]) + '\n')
            order = {net: i for i, (net, _) in enumerate(self.pins)}
            pinlines.sort(key=lambda l: order[l.split('name=')[1].split()[0]])
            f.write('\n'.join(pinlines) + '\n')
            f.write('\n'.join(other[12:]) + '\n')
