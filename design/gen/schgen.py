#!/usr/bin/env python3
"""Types out an xschem leaf schematic from a device list: each device placed on a grid, a lab_pin on
every pin, its reason as a T{} comment beside it.  Used for shram_vi and shram_ramp."""
import os
import sys

PIN = {  # symbol -> {pin: (dx, dy)}
    'nfet_01v8': {'D': (20, -30), 'G': (-20, 0), 'S': (20, 30), 'B': (20, 0)},
    'nfet_01v8_lvt': {'D': (20, -30), 'G': (-20, 0), 'S': (20, 30), 'B': (20, 0)},
    'pfet_01v8': {'S': (20, -30), 'G': (-20, 0), 'D': (20, 30), 'B': (20, 0)},
    'pfet_01v8_lvt': {'S': (20, -30), 'G': (-20, 0), 'D': (20, 30), 'B': (20, 0)},
    'res_high_po_0p35': {'P': (0, -30), 'M': (0, 30), 'B': (-20, 0)},
    'cap_mim_m3_1': {'c0': (0, -30), 'c1': (0, 30)},
    'capa': {'p': (0, -30), 'm': (0, 30)},
}


class Sch:
    def __init__(self, title, ports):
        self.lines = ['v {xschem version=3.4.5 file_version=1.2}', 'G {}', 'K {}', 'V {}', 'S {}', 'E {}']
        self.lines.append('T {%s} 0 -400 0 0 0.4 0.4 {}' % title)
        self.lines.append('T {Typed out by design/gen/%s from its device list; edit the script, not this file.} 0 -460 0 0 0.3 0.3 {}'
                          % os.path.basename(sys.argv[0]))
        for i, (kind, name) in enumerate(ports):
            self.lines.append('C {devices/%s.sym} -600 %d 0 0 {name=p%d lab=%s}' % (kind, -300 + 20 * i, i + 1, name))
        self.n = 0
        self.nl = 0
        self.col = 0
        self.row = 0
        self.x0 = 0
        self.y0 = 0

    def section(self, text, x, y):
        self.x0, self.y0, self.col, self.row = x, y, 0, 0
        self.lines.append('T {%s} %d %d 0 0 0.3 0.3 {}' % (text, x, y - 80))

    def _place(self, ncol=6):
        x = self.x0 + self.col * 400
        y = self.y0 + self.row * 160
        self.col += 1
        if self.col == ncol:
            self.col, self.row = 0, self.row + 1
        return x, y

    def newrow(self):
        if self.col:
            self.col, self.row = 0, self.row + 1

    def dev(self, sym, name, pins, props, note, ncol=6):
        x, y = self._place(ncol)
        lib = 'devices' if sym == 'capa' else 'sky130_fd_pr'
        self.lines.append('C {%s/%s.sym} %d %d 0 0 {name=%s %s}' % (lib, sym, x, y, name, props))
        for p, (dx, dy) in PIN[sym].items():
            self.nl += 1
            self.lines.append('C {devices/lab_pin.sym} %d %d 0 0 {name=l%d lab=%s}' % (x + dx, y + dy, self.nl, pins[p]))
        if note:
            self.lines.append('T {%s} %d %d 0 0 0.12 0.12 {}' % (note, x + 50, y - 45))

    def mos(self, kind, name, d, g, s, b, w, l, note, ncol=6):
        ad = round(w * 0.29, 4)
        pd = round(2 * (w + 0.29), 4)
        props = ('L=%g W=%g nf=1 mult=1 ad=%g pd=%g as=%g ps=%g nrd=0 nrs=0 sa=0 sb=0 sd=0 model=%s spiceprefix=X'
                 % (l, w, ad, pd, ad, pd, kind))
        self.dev(kind, name, {'D': d, 'G': g, 'S': s, 'B': b}, props, note, ncol)

    def res(self, name, p, m, b, l, note):
        self.dev('res_high_po_0p35', name, {'P': p, 'M': m, 'B': b},
                 'L=%g model=res_high_po_0p35 spiceprefix=X mult=1' % l, note)

    def mim(self, name, top, bot, w, l, note, ncol=6):
        self.dev('cap_mim_m3_1', name, {'c0': top, 'c1': bot},
                 'model=cap_mim_m3_1 W=%g L=%g MF=1 spiceprefix=X' % (w, l), note, ncol)

    def cw(self, name, net, val, note):
        self.dev('capa', name, {'p': net, 'm': 'VSSA'}, 'm=1 value=%s' % val, note)

    def write(self, path):
        with open(path, 'w') as f:
            f.write('\n'.join(self.lines) + '\n')
