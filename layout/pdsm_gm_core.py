# pdsm_gm_core layout

import math
import os
import sys

import gdstk

from draw import (ACTIV, CONT, GATPOLY, METAL1, METAL2, METAL3, METAL4, METAL5, NWELL, ROOT, TOPMETAL1,
                  TOPVIA1, VIA1, VIA2, VIA3, VIA4, box, flatten, label, picture, read_subckts, square, um, via,
                  write)
from draw import pcell as kit_pcell

SPICE = os.path.join(ROOT, 'spice', 'pdsm_gm_core.spice')

# grid of the wiring (um)
GAP = 1.4            # Activ to Activ between items of a row
GATE_X = 0.6         # gate contact beside the Activ, on the gutter side
TRACK_W, TRACK_PITCH = 0.2, 0.8
RISER_W = 0.26
CHANNEL_MARGIN = 0.8
TAP_EVERY = 16.0     # LU.a: P+ Activ within 20 um of an n-well tie

PORTS = 'vdd vss inp inn outp outn ch1 vbp vbn vbnc vbpc vrefn vrefp vtop'.split()


DEVICES = flatten(read_subckts(SPICE), 'pdsm_gm_core')


PCELL_DIR = os.path.join(ROOT, 'build', 'layout', 'pcells')


def pcell(library, name, **params):
    return kit_pcell(library, PCELL_DIR, name, **params)


# describe items: MOS units, dummies and MIM capacitors with the nets of their terminals

def unit(name, part=1, dummy_net=None):
    device = DEVICES[name]
    if device['ng'] % part:
        raise SystemExit('%s: %d fingers do not split into %d units' % (name, device['ng'], part))
    nets = dict(g=device['g'], s=device['s'], d=device['d'])
    if dummy_net:
        nets = dict(g=dummy_net, s=dummy_net, d=dummy_net)
    return dict(kind=device['kind'], name=name, nets=nets, w=device['w'] / part, l=device['l'],
                ng=device['ng'] // part, well=device['b'] if device['kind'] == 'pmos' else None)


def dummy(name):
    """One finger of the device's own, every terminal on its bulk."""
    device = DEVICES[name]
    item = unit(name, device['ng'], dummy_net=device['b'])
    item['name'] = name + ' dummy'
    return item


def capacitor(name):
    device = DEVICES[name]
    return dict(kind='cmim', name=name, nets=dict(top=device['top'], bottom=device['bottom']),
                w=device['w'], l=device['l'])


def partner(name):
    """The B-side twin of an A-side device (None: no twin)."""
    for a, b in (('Xnba.', 'Xnbb.'), ('Xpba.', 'Xpbb.')):
        if name.startswith(a):
            return b + name[len(a):]
    twins = dict(XM1='XM2', XMF1='XMF2', XMS1='XMS2', XMS4='XMS3', XMS5='XMS6', XMS8='XMS7',
                 XMNCA='XMNCB', XMPCA='XMPCB', XMTA='XMTB', XMT='XMT')
    return twins.get(name)


def twin_net(net):
    for a, b in (('xnba_', 'xnbb_'), ('xpba_', 'xpbb_'), ('xnbb_', 'xnba_'), ('xpbb_', 'xpba_')):
        if net.startswith(a):
            return b + net[len(a):]
    twins = dict(fx='fy', inp='inn', outp='outn', ta='tb', sna='snb', spa='spb', gna='gnb', gpa='gpb', c='cb')
    twins.update({b: a for a, b in twins.items()})
    return twins.get(net)


def mirrored(items):
    return [unit(partner(item['name']), DEVICES[item['name']]['ng'] // item['ng'])
            for item in items if partner(item['name'])]


def centroid(a, b, rows, units):
    """Half-rows (gutter outward) of two matched devices cut into units.

    A and B alternate along a row and swap sides from row to row, so both have
    their centroid on the gutter; slots left over become dummies at the ends,
    where every half-row has one more at each end."""
    per_row = -(-units // rows)
    slots = {(row, side, i): (a, b)[(i + row + side) % 2]
             for row in range(rows) for side in (0, 1) for i in range(per_row)}
    spare = {a: rows * per_row - units, b: rows * per_row - units}
    for key in sorted(slots, key=lambda key: (-key[2], key[1], key[0])):
        if spare[slots[key]]:
            spare[slots[key]] -= 1
            slots[key] = None
    halves = [[dummy(a)] + [unit(slots[row, side, i], units) if slots[row, side, i] else dummy(a)
                            for i in range(per_row)] + [dummy(a)] for row in range(rows) for side in (0, 1)]
    return [(halves[2 * row], halves[2 * row + 1]) for row in range(rows)]


# list the rows from the bottom, each as (left half, right half) from the gutter outward

def symmetric(*names):
    left = [unit(name) for name in names]
    return left, mirrored(left)


def drivers(kind):
    return [unit('Xdrv.XMI%d' % index) for index in ((1, 3, 5) if kind == 'nmos' else (2, 4, 6))]


ROWS = []
if DEVICES['XMT']['ng'] % 2:
    ROWS.append(([unit('XMT')], []))
else:
    ROWS.append(([unit('XMT', 2)], [unit('XMT', 2)]))
PAIR_FINGERS = DEVICES['XM1']['ng']
ROWS += centroid('XM1', 'XM2', 2, 4 if PAIR_FINGERS % 4 == 0 else 2 if PAIR_FINGERS % 2 == 0 else 1)
ROWS += centroid('XMF1', 'XMF2', -(-DEVICES['XMF1']['ng'] // 4), DEVICES['XMF1']['ng'])
ROWS.append(symmetric('XMS1', 'XMS4', *['Xnba.XMNS%d' % i for i in range(1, 9)], 'Xnba.XMNKA', 'Xnba.XMNKB'))
ROWS.append(symmetric('XMNCA', 'Xnba.XMNCA', 'Xnba.XMNCB'))
left, right = symmetric('Xnba.XMNMA', 'Xnba.XMNMB', *['Xnba.XMNS%d' % i for i in range(9, 13)], 'Xnba.XMN0')
ROWS.append((left, right + drivers('pmos')))
ROWS.append(symmetric('Xnba.XMNA', 'Xnba.XMNB'))
left, right = symmetric(*['Xpba.XMPS%d' % i for i in range(9, 13)], 'Xpba.XMPMA', 'Xpba.XMPMB', 'Xpba.XMP0',
                        'Xpba.XMPA', 'Xpba.XMPB')
ROWS.append((left + drivers('nmos'), right))
ROWS.append(symmetric('XMPCA', 'Xpba.XMPCA', 'Xpba.XMPCB', 'XMTA'))
ROWS.append(symmetric('XMS5', 'XMS8', *['Xpba.XMPS%d' % i for i in range(1, 9)], 'Xpba.XMPKA', 'Xpba.XMPKB'))
ROWS.append(([capacitor('Xnba.XCC'), capacitor('Xpba.XCC')], [capacitor('Xnbb.XCC'), capacitor('Xpbb.XCC')]))


class Item:
    """One placed item: its PCell, its wiring to M2/M3, and its risers (net, x, y)."""

    def __init__(self, library, spec, mirror):
        self.spec, self.mirror = spec, mirror
        kind = spec['kind']
        if kind in ('nmos', 'pmos'):
            self.cell = pcell(library, kind, w=um(spec['w']), l=um(spec['l']), ng=str(spec['ng']))
        elif kind == 'cmim':
            self.cell = pcell(library, 'cmim', w=um(spec['w']), l=um(spec['l']))
        else:
            self.cell = pcell(library, kind, w=um(1.0 if kind == 'ntap1' else 0.78), l=um(spec['height']))
        layer = (36, 0) if kind == 'cmim' else ACTIV
        boxes = [p.bounding_box() for p in self.cell.polygons if (p.layer, p.datatype) == layer]
        (self.x0, self.y0), (self.x1, self.y1) = boxes[0]
        for (x0, y0), (x1, y1) in boxes:
            self.x0, self.y0, self.x1, self.y1 = min(x0, self.x0), min(y0, self.y0), max(x1, self.x1), max(y1, self.y1)
        self.width, self.height = self.x1 - self.x0, self.y1 - self.y0

    def place(self, x, y):
        """Put the Activ's lower left (right, when mirrored) corner at x, y."""
        self.x, self.y = x, y

    def gx(self, x):
        return self.x + (self.x1 - x if self.mirror else x - self.x0)

    def gy(self, y):
        return self.y + y - self.y0

    def draw(self, top):
        top.add(gdstk.Reference(self.cell, (self.gx(0), self.gy(0)), rotation=math.pi if self.mirror else 0,
                                x_reflection=self.mirror))
        kind = self.spec['kind']
        if kind in ('nmos', 'pmos'):
            return self.draw_mos(top)
        if kind == 'cmim':
            return self.draw_cap(top)
        return self.draw_tap(top)

    def draw_mos(self, top):
        fingers = sorted({round((p.bounding_box()[0][0] + p.bounding_box()[1][0]) / 2, 3)
                          for p in self.cell.polygons if (p.layer, p.datatype) == GATPOLY})
        strips = sorted({round((p.bounding_box()[0][0] + p.bounding_box()[1][0]) / 2, 3)
                         for p in self.cell.polygons if (p.layer, p.datatype) == METAL1})
        l, h = self.spec['l'], self.height
        gx, gy = self.gx, self.gy
        nets = self.spec['nets']

        # gate bar below the Activ, contact beside it
        bar_y0, bar_y1 = -0.64, -0.30
        for x in fingers:
            box(top, GATPOLY, gx(x - l / 2), gy(-0.18), gx(x + l / 2), gy(bar_y0))
        box(top, GATPOLY, gx(-GATE_X - 0.2), gy(bar_y0), gx(fingers[-1] + l / 2), gy(bar_y1))
        cx, cy = gx(-GATE_X), gy((bar_y0 + bar_y1) / 2)
        square(top, CONT, cx, cy, 0.16)
        via(top, METAL1, VIA1, METAL2, cx, cy, (0.36, 0.36), (0.3, 0.5))
        risers = [(nets['g'], cx, cy)]

        # source strap at the bottom, drain strap at the top
        for role, y, chosen in (('s', 0.2, strips[0::2]), ('d', h - 0.2, strips[1::2])):
            for x in chosen:
                via(top, METAL1, VIA1, METAL2, gx(x), gy(y), (0.25, 0.31), (0.3, 0.3))
            box(top, METAL2, gx(chosen[0] - 0.25), gy(y - 0.15), gx(chosen[-1] + 0.25), gy(y + 0.15))
            risers.append((nets[role], gx(chosen[0]), gy(y)))
        return risers

    def draw_tap(self, top):
        x, y = self.gx((self.x0 + self.x1) / 2), self.gy(self.y1 - 0.4)
        via(top, METAL1, VIA1, METAL2, x, y, (0.29, 0.31), (0.3, 0.5))
        return [(self.spec['nets']['b'], x, y)]

    def draw_cap(self, top):
        """Top plate up on TopMetal1, bottom plate on Metal5, both to Metal3 above the capacitor."""
        risers = []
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
            risers.append((self.spec['nets'][role], x, y, 'm3'))
        return risers

    def top_edge(self):
        extra = 3.8 if self.spec['kind'] == 'cmim' else 0.5
        return self.gy(self.y1) + extra


def with_taps(specs):
    """Ties at both ends of a half-row and every TAP_EVERY um between."""
    if not specs or specs[0]['kind'] == 'cmim':
        return specs
    if len({(spec['kind'], spec['well']) for spec in specs}) > 1:
        raise SystemExit('a half-row holds one kind of MOS in one well: %s' % [spec['name'] for spec in specs])
    height = max(2.0, max(spec['w'] / spec['ng'] for spec in specs))
    tie = dict(kind='ntap1' if specs[0]['kind'] == 'pmos' else 'ptap1', name='tap', height=height,
               nets=dict(b=specs[0]['well'] or 'vss'))
    sequence, run = [], TAP_EVERY
    for spec in specs:
        if run >= TAP_EVERY:
            sequence.append(tie)
            run = 0.0
        sequence.append(spec)
        run += spec['ng'] * (spec['l'] + 0.38) + 0.3 + GAP
    return sequence + [tie]


# place and wire

def build(output):
    library = {}
    top = gdstk.Cell('pdsm_gm_core')
    rows = []
    for left, right in ROWS:
        rows.append([[Item(library, spec, mirror=(side == 0)) for spec in with_taps(specs)]
                     for side, specs in ((0, left), (1, right))])

    # check that every device is drawn with all its fingers
    fingers = dict.fromkeys(DEVICES, 0)
    for row in rows:
        for half in row:
            for item in half:
                if item.spec['name'] in DEVICES:
                    fingers[item.spec['name']] += item.spec.get('ng', 1)
    wrong = [name for name, count in fingers.items() if count != DEVICES[name].get('ng', 1)]
    if wrong:
        raise SystemExit('not drawn as in the schematic: %s' % ' '.join(wrong))

    # give a spine to every net in more than one channel, in the gutter of its side
    channel_nets = []
    for row in rows:
        nets = set()
        for half in row:
            for item in half:
                nets.update(item.spec['nets'].values())
        channel_nets.append(nets)
    sides = {}
    for row in rows:
        for side, half in enumerate(row):
            for item in half:
                for net in item.spec['nets'].values():
                    sides.setdefault(net, set()).add(side)
    spanning = sorted(net for net in sides if sum(net in nets for nets in channel_nets) > 1)
    centre = [net for net in spanning if len(sides[net]) == 2]
    twins = [net for net in centre if twin_net(net) in centre]
    centre = ([net for net in reversed(twins) if twin_net(net) > net] + [net for net in centre if net not in twins]
              + [net for net in twins if twin_net(net) < net])
    half_gutter = len(centre) * TRACK_PITCH / 2 + GATE_X + 1.2
    spine_x = {net: (index - (len(centre) - 1) / 2) * TRACK_PITCH for index, net in enumerate(centre)}

    # place each half from the gutter outward, the left half mirrored
    reach = []
    for row in rows:
        reach.append([])
        for side, half in enumerate(row):
            cursor = half_gutter
            for item in half:
                item.place(-cursor - item.width if side == 0 else cursor, 0.0)
                cursor += item.width + GAP + (1.2 if item.spec['kind'] == 'cmim' else 0.0)
            reach[-1].append(cursor)
        reach[-1] = [max(reach[-1])] * 2

    # set outer spines beside the widest row they pass, clear of the spines they meet
    for side in (0, 1):
        placed = []
        span = {net: [index for index, nets in enumerate(channel_nets) if net in nets]
                for net in spanning if sides[net] == {side}}
        need = {net: max(reach[index][side] for index in range(span[net][0], span[net][-1] + 1))
                for net in span}
        for net in sorted(span, key=lambda net: (need[net], net)):
            x = need[net]
            for other_x, low, high in sorted(placed):
                if low <= span[net][-1] and span[net][0] <= high and abs(x - other_x) < TRACK_PITCH:
                    x = other_x + TRACK_PITCH
            placed.append((x, span[net][0], span[net][-1]))
            spine_x[net] = -x if side == 0 else x

    # stack the rows from the bottom, a channel of tracks above each
    y = 0.0
    tracks = {}
    risers_by_row = []
    for index, row in enumerate(rows):
        for half in row:
            for item in half:
                item.place(item.x, y + 0.75)
        risers = []
        for half in row:
            for item in half:
                risers += item.draw(top)
        risers_by_row.append(risers)
        row_top = max(item.top_edge() for half in row for item in half)
        # share a track between nets whose spans do not meet, a net and its twin alike
        spans = {}
        for net, x, *_ in risers:
            spans.setdefault(net, [x] + ([spine_x[net]] if net in spine_x else [])).append(x)
        spans = {net: (min(xs) - 0.5, max(xs) + 0.5) for net, xs in spans.items()}
        used = []
        for net in sorted(spans, key=lambda net: min(abs(x) for x in spans[net])):
            if index in dict(tracks.get(net, [])):
                continue
            twin = twin_net(net)
            apart = (twin in spans and index not in dict(tracks.get(twin, []))
                     and (spans[twin][1] < spans[net][0] or spans[net][1] < spans[twin][0]))
            group = [net, twin] if apart else [net]
            k = next((k for k, taken in enumerate(used + [[]]) if not any(
                low < spans[member][1] and spans[member][0] < high for member in group for low, high in taken)))
            if k == len(used):
                used.append([])
            for member in group:
                used[k].append(spans[member])
                tracks.setdefault(member, []).append((index, row_top + CHANNEL_MARGIN + k * TRACK_PITCH))
        y = row_top + 2 * CHANNEL_MARGIN + len(used) * TRACK_PITCH
        # draw one n-well a half-row
        for half in row:
            groups = {}
            for item in half:
                if item.spec['kind'] in ('pmos', 'ntap1'):
                    net = item.spec['nets']['b'] if item.spec['kind'] == 'ntap1' else item.spec['well']
                    groups.setdefault(net, []).append(item)
            for net, items in groups.items():
                x0 = min(min(item.gx(item.x0), item.gx(item.x1)) for item in items) - 1.1
                x1 = max(max(item.gx(item.x0), item.gx(item.x1)) for item in items) + 1.1
                box(top, NWELL, x0, min(item.gy(item.y0) for item in items) - 0.31,
                    x1, max(item.gy(item.y1) for item in items) + 0.31)

    # wire risers (Metal3) to tracks (Metal2) and tracks to spines (Metal3)
    for index, risers in enumerate(risers_by_row):
        for riser in risers:
            net, x, y0 = riser[:3]
            track_y = dict(tracks[net])[index]
            box(top, METAL3, x - RISER_W / 2, y0 - 0.16, x + RISER_W / 2, track_y + 0.16)
            if len(riser) == 3:
                square(top, VIA2, x, y0, 0.19)
            square(top, VIA2, x, track_y, 0.19)
    for net, places in tracks.items():
        for index, track_y in places:
            xs = [riser[1] for riser in risers_by_row[index] if riser[0] == net]
            if net in spine_x:
                xs.append(spine_x[net])
                square(top, VIA2, spine_x[net], track_y, 0.19)
            x0, x1 = min(xs) - 0.25, max(xs) + 0.25
            x0, x1 = min(x0, (x0 + x1) / 2 - 0.4), max(x1, (x0 + x1) / 2 + 0.4)
            box(top, METAL2, x0, track_y - TRACK_W / 2, x1, track_y + TRACK_W / 2)
        if net in spine_x:
            ys = [track_y for _, track_y in places]
            box(top, METAL3, spine_x[net] - TRACK_W / 2, min(ys) - 0.16, spine_x[net] + TRACK_W / 2, max(ys) + 0.16)
        if net in PORTS:
            index, track_y = places[0]
            x = min(riser[1] for riser in risers_by_row[index] if riser[0] == net)
            label(top, METAL2, net, x, track_y)

    missing = [net for net in PORTS if net not in tracks]
    if missing:
        raise SystemExit('ports without a wire: %s' % ' '.join(missing))
    write(top, library, output)
    count = sum(len(half) for row in rows for half in row)
    (x0, y0), (x1, y1) = top.bounding_box()
    print('pdsm_gm_core: %d items in %d rows, %.1f x %.1f um -> %s' % (count, len(rows), x1 - x0, y1 - y0, output))


if __name__ == '__main__':
    # usage: pdsm_gm_core.py [OUT.gds] [--png doc/gm_core.png]
    args = sys.argv[1:]
    png = args.pop(args.index('--png') + 1) if '--png' in args else None
    target = [arg for arg in args if arg != '--png']
    target = target[0] if target else os.path.join(ROOT, 'build', 'layout', 'pdsm_gm_core.gds')
    PCELL_DIR = os.path.join(os.path.dirname(os.path.abspath(target)), 'pcells')
    os.makedirs(PCELL_DIR, exist_ok=True)
    build(target)
    if png:
        picture(target, png, 480, 900)
