# pdsm_gm_core layout

import os
import sys

import gdstk

from draw import (METAL1, METAL2, METAL3, METAL4, NWELL, ROOT, VIA2, VIA3, box, flatten, label, picture,
                  read_subckts, square, um, write)
from draw import Item
from draw import pcell as kit_pcell

SPICE = os.path.join(ROOT, 'spice', 'pdsm_gm_core.spice')
DEVICES = flatten(read_subckts(SPICE), 'pdsm_gm_core')
PORTS = 'vdd vss inp inn outp outn ch1 vbp vbn vbnc vbpc vrefn vrefp vtop'.split()
PCELL_DIR = os.path.join(ROOT, 'build', 'layout', 'pcells')

# grid (um)
GAP = 1.4            # Activ to Activ in a group
WELL_GAP = 4.6       # Activ to Activ between groups: n-wells of different nets 1.8 apart
GATE_X = 0.6         # gate contact beside the Activ, on the axis side
TRACK_W, PITCH = 0.2, 0.8
SUPPLY_W = 1.2
RISER_W = 0.26
MARGIN = 0.8
TAP_EVERY = 16.0     # a tie every 16 um of devices
TIE_SPAN = 36.0      # LU.a, LU.b: at most 36 um of devices between ties, each Activ within 18.7 um of one
RAIL_W = 4.0


# name the B twin of every A device and net

TWINS = dict(XM1='XM2', XMF1='XMF2', XMS1='XMS2', XMS4='XMS3', XMS5='XMS6', XMS8='XMS7', XMNCA='XMNCB',
             XMPCA='XMPCB', XMTA='XMTB', fx='fy', inp='inn', outp='outn', ta='tb', sna='snb', spa='spb',
             gna='gnb', gpa='gpb', c='cb')
TWINS.update({b: a for a, b in list(TWINS.items())})


def twin(name):
    for a, b in (('Xnba.', 'Xnbb.'), ('Xpba.', 'Xpbb.'), ('xnba_', 'xnbb_'), ('xpba_', 'xpbb_')):
        if name.startswith(a):
            return b + name[len(a):]
        if name.startswith(b):
            return a + name[len(b):]
    return TWINS.get(name, name)


# describe items: MOS units, dummies, capacitors

def unit(name, fingers=None):
    device = DEVICES[name]
    fingers = fingers or device['ng']
    return dict(kind=device['kind'], name=name, device=name, nets=dict(g=device['g'], s=device['s'], d=device['d']),
                w=device['w'] * fingers / device['ng'], l=device['l'], ng=fingers,
                well=device['b'] if device['kind'] == 'pmos' else 'vss')


def dummy(name):
    item = unit(name, 1)
    item['nets'] = dict(g=item['well'], s=item['well'], d=item['well'])
    item['name'] = name + ' dummy'
    item['dummy'] = True
    return item


def capacitor(name):
    device = DEVICES[name]
    return dict(kind='cmim', name=name, device=name, nets=dict(top=device['top'], bottom=device['bottom']),
                w=device['w'], l=device['l'], well=None)


def mirror(groups):
    """The B twins of a half-row's items, in the same order."""
    def twin_of(spec):
        name = twin(spec['device'])
        if spec['kind'] == 'cmim':
            return capacitor(name)
        return dummy(name) if spec.get('dummy') else unit(name, spec['ng'])
    return [[twin_of(spec) for spec in group] for group in groups]


# place matched pairs: A and B units from the axis outward on the left, swapped on the right

def matched(a, b, pattern, fingers):
    group = [dummy(a)] + [unit(a if slot == 'A' else b, fingers) for slot in pattern] + [dummy(a)]
    return [group]


PAIR = ['AB', 'BA']
FOLDING = ['ABABAB', 'BABABAB', 'ABABABA', 'BABABA']
N_BOOSTER = 'Xnba.XMNS%d'
P_BOOSTER = 'Xpba.XMPS%d'


def devices(*names):
    return [unit(name) for name in names]


# rows from the bottom: left half as groups from the axis outward (the right half is its mirror)

ROWS = [
    dict(name='tail', left=[[unit('XMT', 6)]], right=[[unit('XMT', 6)]]),
    *[dict(name='pair%d' % index, left=matched('XM1', 'XM2', pattern, 5), ties='ends')
      for index, pattern in enumerate(PAIR)],
    *[dict(name='fold%d' % index, left=matched('XMF1', 'XMF2', pattern, 1), ties='strip')
      for index, pattern in enumerate(FOLDING)],
    dict(name='nswitch', left=[devices('XMS1', 'XMS4', 'XMNCA', *[N_BOOSTER % i for i in (1, 2, 3, 4, 5, 6, 7, 8)],
                                       'Xnba.XMNKA', 'Xnba.XMNKB', 'Xnba.XMNCA', 'Xnba.XMNCB')]),
    dict(name='nboost', left=[devices('Xnba.XMNMA', 'Xnba.XMNMB', *[N_BOOSTER % i for i in (9, 10, 11, 12)],
                                      'Xnba.XMN0'), devices('Xnba.XMNA', 'Xnba.XMNB')]),
    dict(name='pboost', left=[devices('Xpba.XMPA', 'Xpba.XMPB', 'Xpba.XMPMA', 'Xpba.XMPMB',
                                      *[P_BOOSTER % i for i in (9, 10, 11, 12)], 'Xpba.XMP0')]),
    dict(name='pswitch', left=[devices('XMPCA', 'XMS5', 'XMS8', 'XMTA', *[P_BOOSTER % i for i in range(1, 9)],
                                       'Xpba.XMPKA', 'Xpba.XMPKB', 'Xpba.XMPCA', 'Xpba.XMPCB')]),
    dict(name='driver', left=[devices('Xdrv.XMI1', 'Xdrv.XMI3', 'Xdrv.XMI5')],
         right=[devices('Xdrv.XMI2', 'Xdrv.XMI4', 'Xdrv.XMI6')]),
    dict(name='caps', left=[[capacitor('Xnba.XCC'), capacitor('Xpba.XCC')]]),
]

# tracks of the channel above each row, from the bottom; 'a/b' is a on the left and b on the right
TRACKS = {
    'tail': ['vdd', 'vbp', 'tail'],
    'pair0': ['fx', 'fy', 'tail', 'inp', 'inn'],
    'pair1': ['fx', 'fy', 'tail', 'inp', 'inn'],
    'fold0': ['vss', 'fx', 'fy', 'vbn'],
    'fold1': ['vss', 'fx', 'fy', 'vbn'],
    'fold2': ['vss', 'fx', 'fy', 'vbn'],
    'fold3': ['vss', 'fx', 'fy', 'vbn'],
    'nswitch': ['vss', 'c', 'cb', 'vss', 'vbn', 'xnba_ka/xnbb_ka', 'xnba_kb/xnbb_kb', 'vbnc', 'xnba_da/xnbb_da',
                'gna/gnb', 'outp/outn', 'sna/snb', 'fx', 'fy', 'xnba_fa/xnbb_fa', 'xnba_fb/xnbb_fb',
                'xnba_ga/xnbb_ga', 'xnba_gb/xnbb_gb', 'vrefn'],
    'nboost': ['vss', 'c', 'cb', 'vss', 'vdd', 'vbp', 'xnba_bt/xnbb_bt', 'xnba_fa/xnbb_fa', 'xnba_fb/xnbb_fb',
               'xnba_ga/xnbb_ga', 'xnba_gb/xnbb_gb', 'xnba_ma/xnbb_ma', 'xnba_mb/xnbb_mb', 'xnba_da/xnbb_da',
               'gna/gnb'],
    'pboost': ['vss', 'c', 'cb', 'vss', 'vbn', 'xpba_bt/xpbb_bt', 'xpba_ua/xpbb_ua', 'xpba_ub/xpbb_ub',
               'xpba_ga/xpbb_ga', 'xpba_gb/xpbb_gb', 'xpba_ma/xpbb_ma', 'xpba_mb/xpbb_mb', 'xpba_da/xpbb_da',
               'gpa/gpb'],
    'pswitch': ['vss', 'c', 'cb', 'vss', 'vdd', 'vtop', 'vbp', 'ta', 'tb', 'xpba_ua/xpbb_ua', 'xpba_ub/xpbb_ub',
                'xpba_ga/xpbb_ga', 'xpba_gb/xpbb_gb', 'vrefp', 'xpba_wa/xpbb_wa', 'xpba_wb/xpbb_wb', 'spa/spb',
                'vbpc', 'xpba_da/xpbb_da', 'outp/outn', 'gpa/gpb'],
    'driver': ['vdd', 'ch1', 'xdrv_n1', 'vss', 'c', 'cb', 'vss'],
    'caps': ['vss', 'gna/gnb', 'gpa/gpb'],
}

# vertical spines on Metal3, from the axis outward on the left (the right holds the twins);
# a column holds nets whose spans do not meet, a span given as (net, first row, last row)
GUTTER = [['c', 'tail'], [('vss', 'nswitch', 'driver')], ['fx'], ['inp', 'outp'], ['vbp'], ['vbn']]
OUTER = [['xnba_ga', 'xpba_ga'], ['xnba_gb', 'xpba_gb'], ['xnba_fa', 'xpba_ua'], ['xnba_fb', 'xpba_ub'],
         ['xnba_da', 'xpba_da'], ['gna'], ['gpa']]


def pcell(library, name, **params):
    return kit_pcell(library, PCELL_DIR, name, **params)


def tie(group, height):
    well = group[0]['well']
    if group[0]['kind'] == 'pmos':
        return dict(kind='ntap1', name='tie', height=height, nets=dict(b=well))
    return dict(kind='ptap1', name='tie', height=height, nets=dict(b='vss'))


def run_length(spec):
    """A device's length along its row, with the gap after it (um)."""
    return spec['ng'] * (spec['l'] + 0.38) + 0.3 + GAP


def with_ties(group, ties):
    """Ties at both ends of a group, and between them, unless the group is matched: one every TAP_EVERY um,
    and one before a device that would take the run past TIE_SPAN."""
    if group[0]['kind'] == 'cmim':
        return group
    if len({(spec['kind'], spec['well']) for spec in group}) > 1:
        raise SystemExit('a group holds one kind of MOS in one well: %s' % [spec['name'] for spec in group])
    height = max(2.0, max(spec['w'] / spec['ng'] for spec in group)) + (0.5 if ties == 'strip' else 0.0)
    lengths = [run_length(spec) for spec in group]
    if ties == 'ends' and sum(lengths) > TIE_SPAN:
        raise SystemExit('%s: %.2f um between its end ties' % (group[0]['device'], sum(lengths)))
    if ties in ('ends', 'strip'):
        return [tie(group, height)] + group + [tie(group, height)]
    sequence, run = [], TAP_EVERY
    for spec, length in zip(group, lengths):
        if length > TIE_SPAN:
            raise SystemExit('%s: %.2f um, too long to lie between two ties' % (spec['name'], length))
        if run >= TAP_EVERY or run + length > TIE_SPAN:
            sequence.append(tie(group, height))
            run = 0.0
        sequence.append(spec)
        run += length
    return sequence + [tie(group, height)]


def centroid(rows, a, b):
    """Finger-weighted centroids of two devices over the placed items."""
    places = {a: [], b: []}
    for row in rows:
        for half in row['halves']:
            for item in half:
                if item.spec['name'] in places:
                    x0, x1 = item.span()
                    places[item.spec['name']].append(((x0 + x1) / 2, item.y, item.spec['ng']))
    return [tuple(sum(p[k] * p[2] for p in places[n]) / sum(p[2] for p in places[n]) for k in (0, 1))
            for n in (a, b)]


# place and wire

def build(output):
    library = {}
    top = gdstk.Cell('pdsm_gm_core')
    rows = []
    for row in ROWS:
        left = row['left']
        right = row.get('right') or mirror(left)
        halves = []
        for side, groups in ((0, left), (1, right)):
            halves.append([[Item(library, PCELL_DIR, spec, mirror=(side == 0), supply_risers=True, gate_x=GATE_X)
                            for spec in with_ties(group, row.get('ties'))] for group in groups])
        rows.append(dict(row, groups=halves, halves=[[item for group in half for item in group] for half in halves]))

    # check that every device is drawn with all its fingers
    fingers = dict.fromkeys(DEVICES, 0)
    for row in rows:
        for half in row['halves']:
            for item in half:
                if item.spec['name'] in DEVICES:
                    fingers[item.spec['name']] += item.spec.get('ng', 1)
    wrong = [name for name, count in fingers.items() if count != DEVICES[name].get('ng', 1)]
    if wrong:
        raise SystemExit('not drawn as in the schematic: %s' % ' '.join(wrong))

    # place each half from the gutter outward
    half_gutter = len(GUTTER) * PITCH + GATE_X + 1.2
    for row in rows:
        for side, half in enumerate(row['groups']):
            cursor = half_gutter
            for group in half:
                for item in group:
                    item.place(-cursor - item.width if side == 0 else cursor, 0.0)
                    cursor += item.width + GAP + (1.2 if item.spec['kind'] == 'cmim' else 0.0)
                cursor += WELL_GAP - GAP
    reach = max(abs(x) for row in rows for half in row['halves'] for item in half for x in item.span())
    outer_x = reach + GATE_X + 1.2
    rail_x = {'vss': outer_x + len(OUTER) * PITCH + 0.6 + RAIL_W / 2}
    rail_x['vdd'] = rail_x['vss'] + RAIL_W + 1.0

    # spine columns
    columns = {}
    for base, table in ((0.5 * PITCH, GUTTER), (outer_x, OUTER)):
        for index, column in enumerate(table):
            for entry in column:
                net, first, last = entry if isinstance(entry, tuple) else (entry, None, None)
                x = base + index * PITCH
                columns.setdefault(net, []).append((-x, first, last))
                columns.setdefault(twin(net), []).append((x, first, last))

    # stack the rows from the bottom, a channel of tracks above each
    names = [row['name'] for row in rows]
    y = 0.0
    for index, row in enumerate(rows):
        for half in row['halves']:
            for item in half:
                item.place(item.x, y + 0.75)
        row['risers'] = []
        for half in row['halves']:
            for item in half:
                row['risers'] += item.draw(top)
        row_top = max(item.top_edge() for half in row['halves'] for item in half)
        if row.get('ties') == 'strip':
            row_top = draw_strips(library, top, row) + 0.5
        track_y = row_top + MARGIN
        row['tracks'] = []
        for entry in TRACKS[row['name']]:
            nets = entry.split('/')
            width = SUPPLY_W if nets[0] in ('vdd', 'vss') else TRACK_W
            track_y += width / 2
            row['tracks'].append((nets, track_y, width))
            track_y += width / 2 + PITCH - TRACK_W
        y = track_y + MARGIN
        missing = {net for net, *_ in row['risers']} - {net for nets, *_ in row['tracks'] for net in nets}
        if missing:
            raise SystemExit('%s: no track for %s' % (row['name'], ' '.join(sorted(missing))))
        draw_wells(top, row)

    # find which channels each net reaches, and its spines
    reached = {}
    for index, row in enumerate(rows):
        for nets, *_ in row['tracks']:
            for net in nets:
                reached.setdefault(net, set()).add(index)
    spines = []
    for net, places in columns.items():
        for x, first, last in places:
            low = names.index(first) if first else min(reached[net])
            high = names.index(last) if last else max(reached[net])
            spines.append((net, x, low, high))
    for net, indices in reached.items():
        if len(indices) > 1 and net not in rail_x and net not in columns:
            raise SystemExit('%s reaches %d channels and has no spine' % (net, len(indices)))
    for a in spines:
        for b in spines:
            if a < b and a[1] == b[1] and a[2] <= b[3] and b[2] <= a[3]:
                raise SystemExit('spines of %s and %s meet' % (a[0], b[0]))

    # draw risers (Metal3) up to the tracks (Metal2), tracks and spines
    labelled = set()
    for index, row in enumerate(rows):
        track_of = {net: (track_y, width) for nets, track_y, width in row['tracks'] for net in nets}
        for riser in row['risers']:
            net, x, y0 = riser[:3]
            track_y = track_of[net][0]
            box(top, METAL3, x - RISER_W / 2, y0 - 0.16, x + RISER_W / 2, track_y + 0.16)
            if riser[3] == 'm2':
                square(top, VIA2, x, y0, 0.19)
            square(top, VIA2, x, track_y, 0.19)
        for nets, track_y, width in row['tracks']:
            for side, net in enumerate(nets):
                xs = [x for name, x, *_ in row['risers'] if name == net]
                xs += [x for name, x, low, high in spines if name == net and low <= index <= high]
                if net in rail_x:
                    xs += [-rail_x[net], rail_x[net]]
                if len(nets) == 2 and any((x > 0) != (side == 1) for x in xs):
                    raise SystemExit('%s: %s crosses the axis on a shared track' % (row['name'], net))
                if not xs:
                    continue
                end = RAIL_W / 2 if net in rail_x else 0.25
                x0, x1 = min(xs) - end, max(xs) + end
                x0, x1 = min(x0, (x0 + x1) / 2 - 0.4), max(x1, (x0 + x1) / 2 + 0.4)
                box(top, METAL2, x0, track_y - width / 2, x1, track_y + width / 2)
                for x, *_ in [spine[1:] for spine in spines if spine[0] == net and spine[2] <= index <= spine[3]]:
                    square(top, VIA2, x, track_y, 0.19)
                if net in PORTS and net not in labelled and net not in rail_x:
                    label(top, METAL2, net, x0 + 0.3, track_y)
                    labelled.add(net)
    bottom = 0.0
    ceiling = y
    for net, x, low, high in spines:
        y0 = min(track_y for nets, track_y, _ in rows[low]['tracks'] if net in nets)
        y1 = max(track_y for nets, track_y, _ in rows[high]['tracks'] if net in nets)
        box(top, METAL3, x - TRACK_W / 2, y0 - 0.16, x + TRACK_W / 2, y1 + 0.16)

    # draw the supply rails on Metal3 and Metal4 at both edges
    for net, x in rail_x.items():
        for sign in (-1, 1):
            box(top, METAL3, sign * x - RAIL_W / 2, bottom, sign * x + RAIL_W / 2, ceiling)
            box(top, METAL4, sign * x - RAIL_W / 2, bottom, sign * x + RAIL_W / 2, ceiling)
            for row in rows:
                for nets, track_y, _ in row['tracks']:
                    if net in nets:
                        for dx in (-1.5, -0.75, 0.0, 0.75, 1.5):
                            for dy in (-0.3, 0.3):
                                square(top, VIA2, sign * x + dx, track_y + dy, 0.19)
                                square(top, VIA3, sign * x + dx, track_y + dy, 0.19)
        label(top, METAL4, net, -x, bottom + 2.0)

    # check the matched devices' centroids
    for a, b in (('XM1', 'XM2'), ('XMF1', 'XMF2')):
        (ax, ay), (bx, by) = centroid(rows, a, b)
        if abs(ax - bx) > 0.01 or abs(ay - by) > 0.01:
            raise SystemExit('%s and %s: centroids (%.2f, %.2f) and (%.2f, %.2f)' % (a, b, ax, ay, bx, by))

    missing = [net for net in PORTS if not any(net in nets for row in rows for nets, *_ in row['tracks'])]
    if missing:
        raise SystemExit('ports without a wire: %s' % ' '.join(missing))
    write(top, library, output)
    count = sum(len(half) for row in rows for half in row['halves'])
    (x0, y0), (x1, y1) = top.bounding_box()
    print('pdsm_gm_core: %d items in %d rows, %.1f x %.1f um -> %s' % (count, len(rows), x1 - x0, y1 - y0, output))


def draw_wells(top, row):
    """One n-well a PMOS group."""
    for half in row['groups']:
        for group in half:
            if not any(item.spec['kind'] == 'pmos' for item in group):
                continue
            xs = [x for item in group for x in item.span()]
            box(top, NWELL, min(xs) - 1.1, min(item.gy(item.y0) for item in group) - 0.31,
                max(xs) + 1.1, max(item.gy(item.y1) for item in group) + 0.31)


def draw_strips(library, top, row):
    """A substrate tie along the top of each half-row, joined to the ties at its ends."""
    for half in row['halves']:
        ties = [item for item in half if item.spec['kind'] == 'ptap1']
        x0 = min(x for item in ties for x in item.span())
        x1 = max(x for item in ties for x in item.span())
        cell = pcell(library, 'ptap1', w=um(x1 - x0), l=um(0.78))
        top_y = ties[0].gy(ties[0].y1)
        top.add(gdstk.Reference(cell, (x0, top_y)))
        # bridge each end tie's Metal1 to the strip's
        for item in ties:
            left, right = item.span()
            box(top, METAL1, left, top_y - 0.3, right, top_y + 0.3)
    return top_y + 0.78


if __name__ == '__main__':
    # usage: pdsm_gm_core.py [OUT.gds] [--png doc/pdsm_gm_core.png]
    args = sys.argv[1:]
    png = args.pop(args.index('--png') + 1) if '--png' in args else None
    target = [arg for arg in args if arg != '--png']
    target = target[0] if target else os.path.join(ROOT, 'build', 'layout', 'pdsm_gm_core.gds')
    PCELL_DIR = os.path.join(os.path.dirname(os.path.abspath(target)), 'pcells')
    os.makedirs(PCELL_DIR, exist_ok=True)
    build(target)
    if png:
        picture(target, png, 640, 900)
