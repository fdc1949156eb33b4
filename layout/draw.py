# Layout drawing helpers

import fcntl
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
