# Layout drawing helpers

import fcntl
import math
import os
import subprocess

import gdstk

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
KLAYOUT_PATH = os.path.join(os.environ.get('PDK_ROOT', '/opt/pdk'), 'ihp-sg13g2', 'libs.tech', 'klayout')

ACTIV, GATPOLY, CONT, NWELL = (1, 0), (5, 0), (6, 0), (31, 0)
METAL1, VIA1, METAL2, VIA2, METAL3 = (8, 0), (19, 0), (10, 0), (29, 0), (30, 0)
VIA3, METAL4, VIA4, METAL5, TOPVIA1, TOPMETAL1 = (49, 0), (50, 0), (66, 0), (67, 0), (125, 0), (126, 0)
MIM = (36, 0)
TEXT = {METAL1: (8, 25), METAL2: (10, 25), METAL3: (30, 25), METAL4: (50, 25), METAL5: (67, 25),
        TOPMETAL1: (126, 25)}


# read the schematic

def number(text):
    """A SPICE size in um."""
    scale = {'f': 1e-9, 'p': 1e-6, 'n': 1e-3, 'u': 1.0, 'm': 1e3}
    return float(text[:-1]) * scale[text[-1]] if text[-1] in scale else float(text) * 1e6


def read_subckts(path):
    subckts, current = {}, None
    for line in open(path).read().replace('\n+', ' ').splitlines():
        words = line.split(' $')[0].split()
        if not words or words[0].startswith('*'):
            continue
        if words[0].lower() == '.subckt':
            current = subckts[words[1]] = {'ports': words[2:], 'lines': []}
        elif words[0].lower() == '.ends':
            current = None
        elif current is not None:
            current['lines'].append(words)
    return subckts


def flatten(subckts, name, prefix='', nets=None):
    """Devices of a subcircuit, named as 'Xnba.XMN0', nets as in the top cell."""
    nets = nets or {}
    devices = {}
    for words in subckts[name]['lines']:
        nodes = [word for word in words[1:] if '=' not in word]
        params = dict(word.split('=') for word in words if '=' in word)
        model, pins = nodes[-1], [nets.get(node, prefix + node) for node in nodes[:-1]]
        full = ('%s.%s' % (prefix[:-1].capitalize(), words[0])) if prefix else words[0]
        if model in subckts:
            inner = dict(zip(subckts[model]['ports'], pins))
            devices.update(flatten(subckts, model, words[0].lower() + '_', inner))
        elif model.startswith('sg13_lv_'):
            devices[full] = dict(kind=model[8:], d=pins[0], g=pins[1], s=pins[2], b=pins[3],
                                 w=number(params['w']), l=number(params['l']), ng=int(params.get('ng', 1)))
        elif model == 'cap_cmim':
            devices[full] = dict(kind='cmim', top=pins[0], bottom=pins[1],
                                 w=number(params['w']), l=number(params['l']))
        elif model in ('rppd', 'rhigh', 'rsil'):
            devices[full] = dict(kind=model, a=pins[0], b=pins[1], bulk=pins[2],
                                 w=number(params['w']), l=number(params['l']))
        elif model != 'cparasitic':
            raise SystemExit('%s: no layout for %s' % (full, ' '.join(words)))
        if params.get('m', '1') != '1':
            raise SystemExit('%s: m is not drawn, give ng instead' % full)
    return devices


# make the PCells, one KLayout run each

def pcell(library, pcell_dir, name, **params):
    """The kit's PCell as a gdstk cell, made once and kept in pcell_dir.

    KLayout runs one at a time under a lock: two layouts made at once on one
    machine failed while making PCells."""
    text = ','.join('%s=%s' % item for item in sorted(params.items()))
    cell_name = '%s_%s' % (name, text.replace('=', '').replace(',', '_').replace('.', 'p'))
    if cell_name not in library:
        path = os.path.join(pcell_dir, cell_name + '.gds')
        if not os.path.exists(path):
            os.makedirs(pcell_dir, exist_ok=True)
            with open('/tmp/nunatak-pcell.lock', 'a') as lock:
                fcntl.flock(lock, fcntl.LOCK_EX)
                subprocess.run(['klayout', '-zz', '-rd', 'pcell=' + name, '-rd', 'params=' + text,
                                '-rd', 'output=' + path, '-r', os.path.join(ROOT, 'layout', 'pcell.py')],
                               check=True, env=dict(os.environ, KLAYOUT_PATH=KLAYOUT_PATH))
        cell = gdstk.read_gds(path).cells[0]
        cell.name = cell_name
        library[cell_name] = cell
    return library[cell_name]


def um(value):
    return '%gu' % round(value, 4)


# draw shapes

def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                             layer=layer[0], datatype=layer[1]))


def square(cell, layer, x, y, size):
    box(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def via(cell, lower, cut, upper, x, y, lower_size=(0.29, 0.29), upper_size=(0.29, 0.29)):
    box(cell, lower, x - lower_size[0] / 2, y - lower_size[1] / 2, x + lower_size[0] / 2, y + lower_size[1] / 2)
    square(cell, cut, x, y, 0.19)
    box(cell, upper, x - upper_size[0] / 2, y - upper_size[1] / 2, x + upper_size[0] / 2, y + upper_size[1] / 2)


def label(cell, layer, net, x, y):
    text = TEXT[layer]
    cell.add(gdstk.Label(net, (x, y), layer=text[0], texttype=text[1]))


# one placed device of a row

class Item:
    """A MOS, tie or MIM capacitor placed in a row: its PCell and its terminals
    (net, x, y, layer), which the cell's script wires. supply_risers gives a terminal at
    every source or drain strip on vdd or vss, in place of one a strap."""

    def __init__(self, library, pcell_dir, spec, mirror, supply_risers=False, gate_x=0.6):
        self.spec, self.mirror, self.supply_risers, self.gate_x = spec, mirror, supply_risers, gate_x
        kind = spec['kind']
        if kind in ('nmos', 'pmos'):
            self.cell = pcell(library, pcell_dir, kind, w=um(spec['w']), l=um(spec['l']), ng=str(spec['ng']))
        elif kind == 'cmim':
            self.cell = pcell(library, pcell_dir, 'cmim', w=um(spec['w']), l=um(spec['l']))
        else:
            self.cell = pcell(library, pcell_dir, kind, w=um(1.0 if kind == 'ntap1' else 0.78), l=um(spec['height']))
        layer = MIM if kind == 'cmim' else ACTIV
        boxes = [p.bounding_box() for p in self.cell.polygons if (p.layer, p.datatype) == layer]
        self.x0 = min(b[0][0] for b in boxes)
        self.y0 = min(b[0][1] for b in boxes)
        self.x1 = max(b[1][0] for b in boxes)
        self.y1 = max(b[1][1] for b in boxes)
        self.width, self.height = self.x1 - self.x0, self.y1 - self.y0

    def place(self, x, y):
        """Put the body's lower left corner (right, when mirrored) at x, y."""
        self.x, self.y = x, y

    def gx(self, x):
        return self.x + (self.x1 - x if self.mirror else x - self.x0)

    def gy(self, y):
        return self.y + y - self.y0

    def span(self):
        return sorted((self.gx(self.x0), self.gx(self.x1)))

    def top_edge(self):
        return self.gy(self.y1) + (3.8 if self.spec['kind'] == 'cmim' else 0.5)

    def draw(self, top):
        top.add(gdstk.Reference(self.cell, (self.gx(0), self.gy(0)), rotation=math.pi if self.mirror else 0,
                                x_reflection=self.mirror))
        kind = self.spec['kind']
        if kind in ('nmos', 'pmos'):
            return self.draw_mos(top)
        if kind == 'cmim':
            return self.draw_cap(top)
        x, y = self.gx((self.x0 + self.x1) / 2), self.gy(self.y1 - 0.4)
        via(top, METAL1, VIA1, METAL2, x, y, (0.29, 0.31), (0.3, 0.5))
        return [(self.spec['nets']['b'], x, y, 'm2')]

    def draw_mos(self, top):
        fingers = sorted({round((p.bounding_box()[0][0] + p.bounding_box()[1][0]) / 2, 3)
                          for p in self.cell.polygons if (p.layer, p.datatype) == GATPOLY})
        strips = sorted({round((p.bounding_box()[0][0] + p.bounding_box()[1][0]) / 2, 3)
                         for p in self.cell.polygons if (p.layer, p.datatype) == METAL1})
        l, h = self.spec['l'], self.height
        gx, gy = self.gx, self.gy
        nets = self.spec['nets']

        # join the gates below the Activ, contact beside it
        bar_y0, bar_y1 = -0.64, -0.30
        for x in fingers:
            box(top, GATPOLY, gx(x - l / 2), gy(-0.18), gx(x + l / 2), gy(bar_y0))
        box(top, GATPOLY, gx(-self.gate_x - 0.2), gy(bar_y0), gx(fingers[-1] + l / 2), gy(bar_y1))
        cx, cy = gx(-self.gate_x), gy((bar_y0 + bar_y1) / 2)
        square(top, CONT, cx, cy, 0.16)
        via(top, METAL1, VIA1, METAL2, cx, cy, (0.36, 0.36), (0.3, 0.5))
        terminals = [(nets['g'], cx, cy, 'm2')]

        # strap sources at the bottom, drains at the top; a narrow device has both at mid-height
        low, high = (0.2, h - 0.2) if h >= 1.0 else (h / 2, h / 2)
        for role, y, chosen in (('s', low, strips[0::2]), ('d', high, strips[1::2])):
            for x in chosen:
                via(top, METAL1, VIA1, METAL2, gx(x), gy(y), (0.25, 0.31), (0.3, 0.3))
            box(top, METAL2, gx(chosen[0] - 0.25), gy(y - 0.15), gx(chosen[-1] + 0.25), gy(y + 0.15))
            supply = self.supply_risers and nets[role] in ('vdd', 'vss')
            for x in chosen if supply else chosen[:1]:
                terminals.append((nets[role], gx(x), gy(y), 'm2'))
        return terminals

    def draw_cap(self, top):
        """Top plate up on TopMetal1, bottom plate on Metal5, both down to Metal3 above the capacitor."""
        terminals = []
        y = self.gy(self.y1 + 2.6)
        for role, x in (('top', self.width * 0.3), ('bottom', self.width * 0.7)):
            x = self.gx(x)
            if role == 'top':
                box(top, TOPMETAL1, x - 1.0, self.gy(self.y1 - 1.0), x + 1.0, y + 1.0)
                square(top, TOPVIA1, x, y, 0.42)
                square(top, METAL5, x, y, 0.8)
            else:
                box(top, METAL5, x - 1.0, self.gy(self.y1), x + 1.0, y + 1.0)
            via(top, METAL4, VIA4, METAL5, x, y, (0.3, 0.5), (0.3, 0.5))
            via(top, METAL3, VIA3, METAL4, x, y, (0.3, 0.5), (0.3, 0.5))
            terminals.append((self.spec['nets'][role], x, y, 'm3'))
        return terminals


# write and show

def write(top, library, output):
    out = gdstk.Library(top.name, unit=1e-6, precision=5e-9)
    out.add(top, *library.values())
    os.makedirs(os.path.dirname(os.path.abspath(output)), exist_ok=True)
    out.write_gds(output)


def picture(gds, png, width=480, height=900):
    """Render the layout with the kit's layer colours."""
    subprocess.run(['klayout', '-zz', '-rd', 'gds=' + gds, '-rd', 'png=' + png,
                    '-rd', 'lyp=' + os.path.join(KLAYOUT_PATH, 'tech', 'sg13g2.lyp'),
                    '-rd', 'width=%d' % width, '-rd', 'height=%d' % height,
                    '-r', os.path.join(ROOT, 'layout', 'png.py')],
                   check=True, env=dict(os.environ, KLAYOUT_PATH=KLAYOUT_PATH))
