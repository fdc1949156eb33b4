# pdsm_comp layout

import math
import os
import sys

import gdstk

from draw import (ACTIV, CONT, GATPOLY, METAL1, METAL2, METAL3, NWELL, ROOT, VIA1, VIA2, box, flatten, label,
                  picture, read_subckts, square, um, via, write)
from draw import pcell as kit_pcell

SPICE = os.path.join(ROOT, 'spice', 'pdsm_comp.spice')
DEVICES = flatten(read_subckts(SPICE), 'pdsm_comp')
PORTS = 'vdd vss inp inn clk q'.split()
PCELL_DIR = os.path.join(ROOT, 'build', 'layout', 'pcells')

# wiring rules (um)
GATE_X = 0.6         # gate contact beside the Activ
RISER_W = 0.26       # Metal3
TRACK_W = 0.2        # Metal2
SPACE = 0.4          # between the tracks of a channel
MARGIN = 0.5         # from a row's last pad to its channel's first track
M3_SPACE = 0.21
PITCH = 2.01         # one logic column: a device, its gate contact and a gap

# placement, rows from the bottom: (name, left edge of the Activ, mirrored)
# The StrongARM, its output inverters and the two NOR2 are mirror images about x = 0, so
# that oa and ob, xa and xb carry equal loads. The inputs enter from below.
OUTPUT = 9.2
CLOCK = -OUTPUT - 4 * PITCH - 2.65
COLUMNS = [('XMBN', 'XMBP'), ('XMSN1', 'XMSP1'), ('XMSN2', 'XMSP2'), ('XMQN1', 'XMQP1'), ('XMQN2', 'XMQP2')]
MIRRORED = [('XMAN', 'XMAP'), ('XMRN1', 'XMRP1'), ('XMRN2', 'XMRP2'), ('XMDN', 'XMDP')]


def logic(row):
    """A logic row's items left and right of the StrongARM (row 0 NMOS, 1 PMOS)."""
    right = [(column[row], OUTPUT + PITCH * index, False) for index, column in enumerate(COLUMNS)]
    left = [(column[row], -OUTPUT - 0.81 - PITCH * index, True) for index, column in enumerate(MIRRORED)]
    clock = [(name, CLOCK + PITCH * index, False) for index, name in enumerate(
        ('XMCN1', 'XMCN2') if row == 0 else ('XMCP1', 'XMCP2'))]
    return clock + left[::-1], right


LEFT_N, RIGHT_N = logic(0)
LEFT_P, RIGHT_P = logic(1)
END = OUTPUT + PITCH * len(COLUMNS) - 0.2
ROWS = [
    dict(kind='nmos', gate='below', items=[
        ('ptap', -4.56, False, 4.0), ('XM1', -2.38, True), ('XM2', 1.2, False), ('ptap', 3.78, False, 4.0)]),
    dict(kind='nmos', gate='above', items=[('ptap', CLOCK - 1.78, False, 2.0)] + LEFT_N + [
        ('ptap', -5.59, False, 2.0), ('XM3', -4.02, True), ('XM0', -0.405, 'both'), ('XM4', 3.21, False),
        ('ptap', 4.81, False, 2.0)] + RIGHT_N + [('ptap', END, False, 2.0)]),
    dict(kind='pmos', gate='below', items=[('ntap', CLOCK - 2.0, False, 2.0)] + LEFT_P + [
        ('ntap', -8.03, False, 2.0), ('XM9', -6.03, True), ('XM7', -4.02, True), ('XM5', -2.01, True),
        ('XM6', 1.2, False), ('XM8', 3.21, False), ('XM10', 5.22, False), ('ntap', 7.03, False, 2.0)]
        + RIGHT_P + [('ntap', END, False, 2.0)]),
]

# track table, channels from the bottom (channel k below row k): levels as (nets side by
# side, width), a net as (net, x0, x1) where its track has its own reach
# oa and ob run between two vss shields with the clock beyond each, all over one span.
# A clock imbalance of 0.03 fF between them moved the trip point by 0.5 mV.
CLOCK_END = -CLOCK - PITCH - 0.41
SHIELD = (-9.1, 9.1)
CHANNELS = [
    [(['inp', 'inn'], TRACK_W)],
    [(['tl'], TRACK_W), (['xa', 'xb'], TRACK_W), (['vss'], 0.6)],
    [(['clk', ('ck', -CLOCK_END, CLOCK_END)], TRACK_W),
     ([('vss',) + SHIELD], TRACK_W),
     (['ckb', 'oa'], TRACK_W),
     (['ob'], TRACK_W),
     ([('vss',) + SHIELD], TRACK_W),
     ([('ck',) + SHIELD], TRACK_W),
     (['xa', 'xb'], TRACK_W),
     (['na', 'nb'], TRACK_W),
     (['qi', 'q1', 'q'], TRACK_W),
     (['qbi', 'qdum'], TRACK_W),
     (['rm', 'sm'], TRACK_W)],
    [(['vdd'], 1.0)],
]

# vertical Metal3 joining a net's tracks in different levels
SPINES = {'xa': [-5.88], 'xb': [5.88], 'ck': [-6.9, 6.9], 'vss': [-5.2, 5.2]}

# nets whose tracks are drawn over one common span
SAME_SPAN = [('oa', 'ob')]

# ports that run out to the cell's edge
EDGE = {'clk': 'left', 'q': 'right'}


def pcell(library, name, **params):
    return kit_pcell(library, PCELL_DIR, name, **params)


class Item:
    """One placed PCell, with its pins (net, x, y, direction)."""

    def __init__(self, library, row, name, x, mirror, height=None):
        self.name, self.row = name, row
        self.mirror, self.both = mirror is True, mirror == 'both'
        if name in ('ptap', 'ntap'):
            self.device = None
            self.cell = pcell(library, name + '1', w=um(1.0 if name == 'ntap' else 0.78), l=um(height))
        else:
            self.device = DEVICES[name]
            if self.device['kind'] != row['kind']:
                raise SystemExit('%s: a %s in a %s row' % (name, self.device['kind'], row['kind']))
            self.cell = pcell(library, self.device['kind'], w=um(self.device['w']), l=um(self.device['l']),
                              ng=str(self.device['ng']))
        boxes = [p.bounding_box() for p in self.cell.polygons if (p.layer, p.datatype) == ACTIV]
        self.x0 = min(b[0][0] for b in boxes)
        self.y0 = min(b[0][1] for b in boxes)
        self.x1 = max(b[1][0] for b in boxes)
        self.y1 = max(b[1][1] for b in boxes)
        self.width, self.height = self.x1 - self.x0, self.y1 - self.y0
        self.x = x

    def gx(self, x):
        return self.x + (self.x1 - x if self.mirror else x - self.x0)

    def gy(self, y):
        return self.y + y - self.y0

    def extent(self):
        """Lowest and highest drawn y above the Activ's bottom, gate contact included."""
        if self.device is None:
            return 0.0, self.height
        if self.row['gate'] == 'below':
            return -0.72, self.height
        return 0.0, self.height + 0.72

    def draw(self, top, channels_of):
        top.add(gdstk.Reference(self.cell, (self.gx(0), self.gy(0)), rotation=math.pi if self.mirror else 0,
                                x_reflection=self.mirror))
        below, above = channels_of
        if self.device is None:
            net = 'vdd' if self.name == 'ntap' else 'vss'
            up = (net in above) if self.row['gate'] == 'below' else (net not in below)
            x, y = self.gx((self.x0 + self.x1) / 2), self.gy(self.y1 - 0.4 if up else self.y0 + 0.4)
            via(top, METAL1, VIA1, METAL2, x, y, (0.29, 0.31), (0.3, 0.5))
            return [(net, x, y, 'up' if up else 'down')]

        device, h, l = self.device, self.height, self.device['l']
        gx, gy = self.gx, self.gy
        fingers = sorted({round((p.bounding_box()[0][0] + p.bounding_box()[1][0]) / 2, 3)
                          for p in self.cell.polygons if (p.layer, p.datatype) == GATPOLY})
        strips = sorted({round((p.bounding_box()[0][0] + p.bounding_box()[1][0]) / 2, 3)
                         for p in self.cell.polygons if (p.layer, p.datatype) == METAL1})

        # gate bar beyond the Activ on the gate's side, contacts beside the Activ
        if self.row['gate'] == 'below':
            bar0, bar1, end, direction = -0.64, -0.30, -0.18, 'down'
        else:
            bar0, bar1, end, direction = h + 0.30, h + 0.64, h + 0.18, 'up'
        for x in fingers:
            box(top, GATPOLY, gx(x - l / 2), gy(end), gx(x + l / 2), gy(bar1 if direction == 'up' else bar0))
        contacts = [-GATE_X, self.width + GATE_X] if self.both else [-GATE_X]
        box(top, GATPOLY, gx(-GATE_X - 0.2), gy(bar0),
            gx(self.width + GATE_X + 0.2 if self.both else fingers[-1] + l / 2), gy(bar1))
        pins = []
        for x in contacts:
            cx, cy = gx(x), gy((bar0 + bar1) / 2)
            square(top, CONT, cx, cy, 0.16)
            via(top, METAL1, VIA1, METAL2, cx, cy, (0.36, 0.36), (0.3, 0.5))
            pins.append((device['g'], cx, cy, direction))

        # source and drain strips: away from the gate where the net has a track there
        away, toward = ((above, below) if direction == 'down' else (below, above))
        for index, x in enumerate(strips):
            role = 'sd'[index % 2]
            net = device[role]
            if net in away:
                side = 'up' if direction == 'down' else 'down'
            elif net in toward:
                side = direction
            else:
                raise SystemExit('%s.%s: %s has no track beside the row' % (self.name, role, net))
            y = h - 0.25 if side == 'up' else 0.25
            via(top, METAL1, VIA1, METAL2, gx(x), gy(y), (0.25, 0.31), (0.3, 0.5))
            pins.append((net, gx(x), gy(y), side))
        return pins


def net_of(entry):
    return entry if isinstance(entry, str) else entry[0]


def serves(entry, net, x):
    """A track of the net that a pin at x may use: a track with its own reach serves
    only the pins within it."""
    return net_of(entry) == net and (isinstance(entry, str) or entry[1] <= x <= entry[2])


def level_nets(channel):
    return {net_of(entry) for nets, _ in channel for entry in nets}


def build(output):
    library = {}
    top = gdstk.Cell('pdsm_comp')

    # check that every device is placed once
    names = [item[0] for row in ROWS for item in row['items'] if item[0] in DEVICES]
    missing = sorted(set(DEVICES) - set(names))
    twice = sorted({name for name in names if names.count(name) > 1})
    if missing or twice:
        raise SystemExit('not placed: %s; placed twice: %s' % (missing, twice))
    rows = [[Item(library, row, *item) for item in row['items']] for row in ROWS]

    # stack channels and rows from the bottom
    y = 0.0
    level_y = []
    row_base = []
    for index in range(len(CHANNELS)):
        ys = []
        cursor = y + MARGIN
        for nets, width in CHANNELS[index]:
            ys.append(cursor + width / 2)
            cursor += width + SPACE
        level_y.append(ys)
        y = cursor - SPACE + MARGIN
        if index < len(rows):
            low = min(item.extent()[0] for item in rows[index])
            base = y - low
            for item in rows[index]:
                item.y = base
            row_base.append(base)
            y = base + max(item.extent()[1] for item in rows[index])

    # draw the items and collect their pins
    pins_by_channel = [[] for _ in CHANNELS]
    for index, row in enumerate(rows):
        channels_of = (level_nets(CHANNELS[index]), level_nets(CHANNELS[index + 1]))
        for item in row:
            for net, x, py, side in item.draw(top, channels_of):
                channel = index if side == 'down' else index + 1
                pins_by_channel[channel].append((net, x, py, side))

    # draw one n-well over each run of PMOS and n-taps
    for index, row in enumerate(rows):
        if ROWS[index]['kind'] == 'pmos':
            x0 = min(min(item.gx(item.x0), item.gx(item.x1)) for item in row) - 0.31
            x1 = max(max(item.gx(item.x0), item.gx(item.x1)) for item in row) + 0.31
            box(top, NWELL, x0, row_base[index] - 0.31, x1, row_base[index] + max(i.height for i in row) + 0.31)

    # give every pin its track: from below the lowest of its net's levels, from above the highest
    metal3 = []
    spans = {}
    for channel, pins in enumerate(pins_by_channel):
        levels = CHANNELS[channel]
        for net, x, py, side in pins:
            found = [k for k, (nets, _) in enumerate(levels) if any(serves(entry, net, x) for entry in nets)]
            if not found:
                raise SystemExit('%s: no track in channel %d' % (net, channel))
            k = found[-1] if side == 'down' else found[0]
            ty = level_y[channel][k]
            spans.setdefault((channel, k, net), []).append(x)
            metal3.append((net, x - RISER_W / 2, min(py, ty) - 0.16, x + RISER_W / 2, max(py, ty) + 0.16))
            square(top, VIA2, x, py, 0.19)
            square(top, VIA2, x, ty, 0.19)
            box(top, METAL3, x - RISER_W / 2, min(py, ty) - 0.16, x + RISER_W / 2, max(py, ty) + 0.16)

    # join the levels of a net by its spines
    for net, xs in SPINES.items():
        keys = [key for key in spans if key[2] == net]
        ys = [level_y[channel][k] for channel, k, _ in keys]
        for x in xs:
            for key in keys:
                spans[key].append(x)
                square(top, VIA2, x, level_y[key[0]][key[1]], 0.19)
            metal3.append((net, x - RISER_W / 2, min(ys) - 0.16, x + RISER_W / 2, max(ys) + 0.16))
            box(top, METAL3, x - RISER_W / 2, min(ys) - 0.16, x + RISER_W / 2, max(ys) + 0.16)

    # draw the tracks, nets of one group over one span, ports out to the edge
    (cell_x0, _), (cell_x1, _) = top.bounding_box()
    reach = {(channel, k, entry[0]): entry[1:] for channel, levels in enumerate(CHANNELS)
             for k, (nets, _) in enumerate(levels) for entry in nets if not isinstance(entry, str)}
    extent = {}
    for (channel, k, net), xs in spans.items():
        x0, x1 = min(xs) - 0.25, max(xs) + 0.25
        if (channel, k, net) in reach:
            x0, x1 = min(x0, reach[channel, k, net][0]), max(x1, reach[channel, k, net][1])
        x0, x1 = min(x0, (x0 + x1) / 2 - 0.4), max(x1, (x0 + x1) / 2 + 0.4)
        if EDGE.get(net) == 'left':
            x0 = cell_x0
        if EDGE.get(net) == 'right':
            x1 = cell_x1
        if net in ('vdd', 'vss'):
            x0, x1 = cell_x0, cell_x1
        extent[channel, k, net] = [x0, x1]
    for group in SAME_SPAN:
        for channel in range(len(CHANNELS)):
            keys = [key for key in extent if key[0] == channel and key[2] in group]
            if keys:
                low, high = min(extent[key][0] for key in keys), max(extent[key][1] for key in keys)
                for key in keys:
                    extent[key] = [low, high]
    for (channel, k, net), (x0, x1) in sorted(extent.items()):
        width = CHANNELS[channel][k][1]
        ty = level_y[channel][k]
        box(top, METAL2, x0, ty - width / 2, x1, ty + width / 2)
        if net in PORTS:
            label(top, METAL2, net, x1 - 0.3 if EDGE.get(net) == 'right' else x0 + 0.3, ty)

    # check the track table: no two nets on one level overlap, no two risers of two nets touch
    for (channel, k, net), (x0, x1) in extent.items():
        for (other_channel, other_k, other), (o0, o1) in extent.items():
            if (channel, k) == (other_channel, other_k) and net < other and x0 < o1 + 0.21 and o0 < x1 + 0.21:
                raise SystemExit('channel %d level %d: %s and %s overlap' % (channel, k, net, other))
    for i, (net, ax0, ay0, ax1, ay1) in enumerate(metal3):
        for other, bx0, by0, bx1, by1 in metal3[i + 1:]:
            if net != other and ax0 < bx1 + M3_SPACE and bx0 < ax1 + M3_SPACE \
                    and ay0 < by1 + M3_SPACE and by0 < ay1 + M3_SPACE:
                raise SystemExit('Metal3 of %s and %s touch at x %.2f, y %.2f' % (net, other, ax0, ay0))

    missing = [net for net in PORTS if not any(key[2] == net for key in extent)]
    if missing:
        raise SystemExit('ports without a wire: %s' % ' '.join(missing))
    write(top, library, output)
    (x0, y0), (x1, y1) = top.bounding_box()
    count = sum(len(row) for row in rows)
    print('pdsm_comp: %d items in %d rows, %.1f x %.1f um -> %s' % (count, len(rows), x1 - x0, y1 - y0, output))


if __name__ == '__main__':
    # usage: pdsm_comp.py [OUT.gds] [--png doc/pdsm_comp.png]
    args = sys.argv[1:]
    png = args.pop(args.index('--png') + 1) if '--png' in args else None
    target = [arg for arg in args if arg != '--png']
    target = target[0] if target else os.path.join(ROOT, 'build', 'layout', 'pdsm_comp.gds')
    PCELL_DIR = os.path.join(os.path.dirname(os.path.abspath(target)), 'pcells')
    os.makedirs(PCELL_DIR, exist_ok=True)
    build(target)
    if png:
        picture(target, png, 900, 420)
