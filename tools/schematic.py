"""Writes an xschem leaf schematic from a device table. Each device is drawn
with a lab_pin on every terminal and the reason for its size beside it;
devices are grouped in rows as the table is."""
AD = ('ad="\'int((nf+1)/2) * W/nf * 0.29\'" pd="\'2*int((nf+1)/2) * (W/nf + 0.29)\'" '
      'as="\'int((nf+2)/2) * W/nf * 0.29\'" ps="\'2*int((nf+2)/2) * (W/nf + 0.29)\'" '
      'nrd="\'0.29 / W\'" nrs="\'0.29 / W\'" sa=0 sb=0 sd=0 mult=1')
N, P, NL, PL, R, C = 'nfet_01v8', 'pfet_01v8', 'nfet_01v8_lvt', 'pfet_01v8_lvt', 'res', 'cap'


class Table:
    def __init__(self):
        self.dev = []
        self.groups = []

    def m(self, kind, name, d, g, s, b, W, L, nf, note):
        self.dev.append((kind, name, (d, g, s, b), dict(W=W, L=L, nf=nf), note))

    def r(self, name, bot, top, L, note):
        self.dev.append((R, name, (bot, top), dict(L=L), note))

    def c(self, name, top, bot, W, note):
        self.dev.append((C, name, (top, bot), dict(W=W), note))

    def group(self, title):
        self.groups.append((len(self.dev), title))

    def write(self, path, title, pins, wires=()):
        """pins: (xschem pin symbol, net) pairs in port order; wires: estimated
        wire loads as (name, net, fF)."""
        out = ['v {xschem version=3.4.5 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}',
               f'T {{{title}}} 0 -260 0 0 0.4 0.4 {{}}']
        for i, (dirn, net) in enumerate(pins):
            out.append(f'C {{devices/{dirn}.sym}} -300 {-200+20*i} 0 0 {{name=p{i+1} lab={net}}}')
        count = 0

        def lab(x, y, flip, net):
            nonlocal count
            count += 1
            return f'C {{devices/lab_pin.sym}} {x} {y} 0 {flip} {{name=l{count} lab={net}}}'

        gi = 0
        row = -1
        col = 0
        for i, (kind, name, t, p, note) in enumerate(self.dev):
            while gi < len(self.groups) and self.groups[gi][0] == i:
                row += 1
                col = 0
                out.append(f'T {{{self.groups[gi][1]}}} -300 {row*400-60} 0 0 0.3 0.3 {{}}')
                gi += 1
            x = (col//2)*1000
            y = row*400 + 50 + (col % 2)*170
            col += 1
            if kind in (N, P, NL, PL):
                d, g, s, b = t
                out.append(f'C {{sky130_fd_pr/{kind}.sym}} {x} {y} 0 0 {{name={name} W={p["W"]} L={p["L"]} '
                           f'nf={p["nf"]} {AD} model={kind} spiceprefix=X}}')
                top, bot = (d, s) if kind in (N, NL) else (s, d)
                out += [lab(x+20, y-30, 1, top), lab(x-20, y, 0, g), lab(x+20, y+30, 1, bot), lab(x+20, y, 1, b)]
            elif kind == R:
                bot, top = t
                out.append(f'C {{sky130_fd_pr/res_high_po_0p35.sym}} {x} {y} 0 0 {{name={name} L={p["L"]} '
                           f'model=res_high_po_0p35 spiceprefix=X mult=1}}')
                out += [lab(x, y-30, 1, top), lab(x, y+30, 1, bot), lab(x-20, y, 0, 'vss')]
            else:
                top, bot = t
                out.append(f'C {{sky130_fd_pr/cap_mim_m3_1.sym}} {x} {y} 0 0 {{name={name} model=cap_mim_m3_1 '
                           f'W={p["W"]} L={p["W"]} MF=1 spiceprefix=X}}')
                out += [lab(x, y-30, 1, top), lab(x, y+30, 1, bot)]
            if note:
                out.append(f'T {{{note}}} {x+60} {y-20} 0 0 0.2 0.2 {{}}')
        if wires:
            row += 1
            out.append(f'T {{estimated wire loads; they go once the block is drawn}} -300 {row*400-60} 0 0 0.3 0.3 {{}}')
            for j, (name, net, val) in enumerate(wires):
                x = j*500
                y = row*400 + 50
                out.append(f'C {{devices/capa.sym}} {x} {y} 0 0 {{name={name} m=1 value={val}f footprint=1206 '
                           f'device="estimated wire load"}}')
                out += [lab(x, y-30, 1, net), lab(x, y+30, 1, 'vss')]
        with open(path, 'w') as f:
            f.write('\n'.join(out) + '\n')
        return len(self.dev)
