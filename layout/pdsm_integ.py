# pdsm_integ layout

import os
import sys

import gdstk

from draw import (METAL1, METAL2, METAL3, METAL4, METAL5, NWELL, ROOT, TOPMETAL1, TOPVIA1, VIA1, VIA2, VIA3,
                  VIA4, box, flatten, label, picture, read_subckts, square, um, via, write)
from draw import Item
from draw import pcell as kit_pcell

SPICE = os.path.join(ROOT, 'spice', 'pdsm_integ.spice')
TOPVIA2, TOPMETAL2 = (133, 0), (134, 0)

# grid of the wiring (um)
GAP = 1.4            # Activ to Activ between items of a row
GATE_X = 0.6         # gate contact beside the Activ, on the gutter side
TRACK_PITCH = 1.0
TRACK_W = 0.2
SUPPLY_W = 0.5       # vdd and vss tracks
RISER_W = 0.26
SPINE_PITCH = 1.2
CHANNEL_MARGIN = 0.8
TAP_EVERY = 16.0     # LU.a: P+ Activ within 20 um of an n-well tie
SIDE_GAP = 3.0

# C_int array (um)
CHANNEL = 9.2        # MIM to MIM across a column channel, at least
ROW_GAP = 4.0        # MIM to MIM between rows
STRIP = 3.0          # edge strips on vss

PORTS = 'vdd vss vgp vgn vop von int_rst ib'.split()
SUPPLIES = ('vdd', 'vss')


DEVICES = flatten(read_subckts(SPICE), 'pdsm_integ')

PCELL_DIR = os.path.join(ROOT, 'build', 'layout', 'pcells')


def pcell(library, name, **params):
    return kit_pcell(library, PCELL_DIR, name, **params)


# describe items: MOS units and dummies with the nets of their terminals

def unit(name, part=1, swap=False):
    device = DEVICES[name]
    if device['ng'] % part:
        raise SystemExit('%s: %d fingers do not split into %d units' % (name, device['ng'], part))
    nets = dict(g=device['g'], s=device['d'] if swap else device['s'], d=device['s'] if swap else device['d'])
    return dict(kind=device['kind'], name=name, nets=nets, w=device['w'] / part, l=device['l'],
                ng=device['ng'] // part, well=device['b'] if device['kind'] == 'pmos' else None)


def dummy(name):
    """One finger of the device's own, every terminal on its bulk."""
    device = DEVICES[name]
    item = unit(name, device['ng'])
    item.update(name=name + ' dummy', nets=dict(g=device['b'], s=device['b'], d=device['b']))
    return item


# rows from the bottom, each as (left half, right half) from the gutter outward, the left
# half drawn mirrored. A reset switch is split in two halves with drain and source
# exchanged, so that vop and von (vgp and vgn) see the same diffusion.
ROWS = [
    # tail and NMOS bias
    ([unit('XMT')], [unit('XMNB'), unit('XMCT')]),
    # input pair, D A B B A D
    ([unit('XM1B', 2), unit('XM1A', 2), dummy('XM1A')], [unit('XM1B', 2), unit('XM1A', 2), dummy('XM1B')]),
    # stage-2 sinks
    ([unit('XM4A'), unit('XMNS')], [unit('XM4B'), unit('XMB')]),
    # cascodes and the CMFB pair
    ([unit('XM4CA'), unit('XMC1')], [unit('XM4CB'), unit('XMC2')]),
    # NMOS reset switches
    ([unit('XMSON', 2), unit('XMSGN', 2), unit('XMSXN'), unit('XMI1N')],
     [unit('XMSON', 2, swap=True), unit('XMSGN', 2, swap=True), unit('XMI2N')]),
    # PMOS reset switches
    ([unit('XMSOP', 2), unit('XMSGP', 2), unit('XMSXP'), unit('XMI1P')],
     [unit('XMSOP', 2, swap=True), unit('XMSGP', 2, swap=True), unit('XMI2P')]),
    # stage 2
    ([unit('XM2A')], [unit('XM2B')]),
    # loads and PMOS mirrors
    ([unit('XM3A'), unit('XMCD1'), unit('XMPB'), unit('XMPN')],
     [unit('XM3B'), unit('XMCD2'), unit('XMPS'), unit('XMPC')]),
]

# passives beside the rows, from the rows outward: Rz, Cc, the CMFB's sense capacitor,
# the sense and reference resistors as 84.5 um segments in series
SIDES = (['XRZA', 'XCCA', 'XCS2', ('XRS2', 16), ('XRR1', 2)], ['XRZB', 'XCCB', 'XCS1', ('XRS1', 16), ('XRR2', 2)])
SEGMENT = 84.5

# track table: the nets of each row's channel, from the row upward; the passives use the top one
TRACKS = [
    'vss bn tail ct',
    'vss tail vgp vgn x1a x1b',
    'vss bs y4a y4b vbc',
    'y4a y4b vbc von vop ct vs cmc cd2 vr vss',
    'vss rst vop von vgp vgn x1a x1b rstb int_rst',
    'vdd rstb vop von vgp vgn x1a x1b rst int_rst',
    'vdd x1a x1b von vop',
    'vdd x1a x1b cmc cd2 ib bn bs vbc nza nzb von vop vs vr vss',
]

# vertical spines on Metal3 in the gutter, from the left; twins mirror each other
SPINES = 'vgp von x1a y4a vdd bn tail ct cmc rst vss rstb vs vr cd2 bs vbc int_rst vdd y4b x1b vop vgn'.split()


def with_taps(specs):
    """Ties at both ends of a half-row and every TAP_EVERY um between."""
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


# passives beside the rows

def resistor_string(top, library, name, count, x, y_top, outward):
    """count segments of SEGMENT um in series, side by side, both ends at the top.

    Returns the terminals and the width used."""
    device = DEVICES[name]
    if abs(device['l'] - count * SEGMENT) > 1e-6:
        raise SystemExit('%s: %g um is not %d segments of %g um' % (name, device['l'], count, SEGMENT))
    cell = pcell(library, device['kind'], w=um(device['w']), l=um(SEGMENT))
    pitch, w = 2.0, device['w']
    xs = [x + outward * index * pitch - (w if outward < 0 else 0) for index in range(count)]
    y0 = y_top - SEGMENT
    for xi in xs:
        top.add(gdstk.Reference(cell, (xi, y0)))

    # join neighbours at the bottom, then the top, alternately
    for index in range(count - 1):
        y = y0 - 0.28 if index % 2 == 0 else y_top + 0.28
        box(top, METAL1, min(xs[index], xs[index + 1]) + 0.02, y - 0.13, max(xs[index], xs[index + 1]) + w - 0.02,
            y + 0.13)
    terminals = []
    ends = [(device['a'], xs[0], y_top + 0.28), (device['b'], xs[-1], y_top + 0.28 if count % 2 == 0 else y0 - 0.28)]
    for net, xi, y in ends:
        terminals += contact_up(top, net, xi + w / 2, y, y_top, outward)
    return terminals, count * pitch


def contact_up(top, net, x, y, y_top, outward):
    """A resistor's head contact to a Metal3 terminal; a bottom head steps 1 um outward first."""
    via(top, METAL1, VIA1, METAL2, x, y, (0.36, 0.26), (0.4, 0.4))
    if y < y_top:
        step = x + outward * 1.0
        box(top, METAL2, min(x, step) - 0.15, y - 0.15, max(x, step) + 0.15, y + 0.15)
        return [(net, step, y, 'm2')]
    return [(net, x, y, 'm2')]


def draw_side(top, library, names, x_start, y_top, outward):
    """The passives of one side from the rows outward; every terminal at or above y_top."""
    terminals, cursor = [], x_start
    for entry in names:
        if isinstance(entry, tuple):
            found, width = resistor_string(top, library, entry[0], entry[1], outward * cursor, y_top, outward)
            terminals += found
            cursor += width + SIDE_GAP
            continue
        device = DEVICES[entry]
        if device['kind'] == 'cmim':
            item = Item(library, PCELL_DIR, dict(kind='cmim', name=entry, nets=dict(top=device['top'], bottom=device['bottom']),
                                      w=device['w'], l=device['l']), mirror=outward < 0)
            item.place(outward * cursor - (item.width if outward < 0 else 0), y_top - 3.8 - item.height)
            terminals += item.draw(top)
            cursor += item.width + SIDE_GAP
        else:
            cell = pcell(library, device['kind'], w=um(device['w']), l=um(device['l']))
            w = device['w']
            x = outward * (cursor + 1.2) - (w if outward < 0 else 0)
            top.add(gdstk.Reference(cell, (x, y_top - device['l'])))
            terminals += contact_up(top, device['b'], x + w / 2, y_top + 0.28, y_top, outward)
            terminals += contact_up(top, device['a'], x + w / 2, y_top - device['l'] - 0.28, y_top, outward)
            cursor += 1.2 + w + 1.2 + SIDE_GAP
    return terminals, cursor


# C_int array

def array_layout(library, top, y0):
    """Sixteen units of both sides in a checkerboard, edged by MIM strips on vss.

    A P unit (vgp over vop) joins the channel on its left and an N unit the channel on its
    right, so the array is its own mirror with P and N exchanged. Returns the x of each
    channel's tracks and the ring's extent."""
    unit_cell = pcell(library, 'cmim', w=um(DEVICES['XCP1']['w']), l=um(DEVICES['XCP1']['l']))
    for side in ('XCP', 'XCN'):
        for index in range(1, 9):
            device = DEVICES['%s%d' % (side, index)]
            if (device['w'], device['l']) != (DEVICES['XCP1']['w'], DEVICES['XCP1']['l']):
                raise SystemExit('%s%d: C_int units differ' % (side, index))
    size = DEVICES['XCP1']['w']

    # keep the tracks 1.64 um (TM1.b) from the top plates, which small units draw past the MIM
    plate = min(p.bounding_box()[0][0] for p in unit_cell.polygons if (p.layer, p.datatype) == TOPMETAL1)
    channel = max(CHANNEL, 2 * (3.0 + 1.74 - plate))
    pitch = size + channel
    channel_x = [(k - 2) * pitch for k in range(5)]
    row_y = [y0 + r * (size + ROW_GAP) for r in range(4)]
    y_end = row_y[-1] + size

    # units and their stubs to the channel tracks
    tracks = []
    for c in range(4):
        for r in range(4):
            x = channel_x[c] + channel / 2
            top.add(gdstk.Reference(unit_cell, (x, row_y[r])))
            p_side = (c + r) % 2 == 0
            mid = row_y[r] + size / 2
            if p_side:
                edge, track = x, channel_x[c] + 2.0
                box(top, TOPMETAL1, track - 1.0, mid - 5.0, edge + 1.0, mid + 5.0)
                box(top, METAL5, track - 1.0, mid - 5.0, edge, mid + 5.0)
            else:
                edge, track = x + size, channel_x[c + 1] - 2.0
                box(top, TOPMETAL1, edge - 1.0, mid - 5.0, track + 1.0, mid + 5.0)
                box(top, METAL5, edge, mid - 5.0, track + 1.0, mid + 5.0)
    for k in range(5):
        if k < 4:
            tracks.append(('vgp', 'vop', channel_x[k] + 2.0))
        if k > 0:
            tracks.append(('vgn', 'von', channel_x[k] - 2.0))

    # edge strips, top and bottom plates joined to an M4 ring on vss
    outer = channel_x[0] - channel / 2 - STRIP
    ring_x = outer - 3.5
    ring_y0, ring_y1 = y0 - ROW_GAP - STRIP - 3.5, y_end + ROW_GAP + STRIP + 3.5
    long_strip = pcell(library, 'cmim', w=um(STRIP), l=um(size))
    wide_strip = pcell(library, 'cmim', w=um(size), l=um(STRIP))
    for r in range(4):
        mid = row_y[r] + size / 2
        for sign in (-1, 1):
            x = outer if sign < 0 else -outer - STRIP
            top.add(gdstk.Reference(long_strip, (x, row_y[r])))
            tie_strip(top, x + STRIP / 2 if sign > 0 else x + STRIP / 2, mid, sign, 0, ring_x * -sign)
    for c in range(4):
        mid = channel_x[c] + channel / 2 + size / 2
        for sign in (-1, 1):
            y = y0 - ROW_GAP - STRIP if sign < 0 else y_end + ROW_GAP
            top.add(gdstk.Reference(wide_strip, (channel_x[c] + channel / 2, y)))
            tie_strip(top, mid, y + STRIP / 2, 0, sign, ring_y0 if sign < 0 else ring_y1)
    for x0, y0_, x1, y1_ in ((ring_x - 0.75, ring_y0 - 0.75, ring_x + 0.75, ring_y1 + 0.75),
                             (-ring_x - 0.75, ring_y0 - 0.75, -ring_x + 0.75, ring_y1 + 0.75),
                             (ring_x - 0.75, ring_y0 - 0.75, -ring_x + 0.75, ring_y0 + 0.75),
                             (ring_x - 0.75, ring_y1 - 0.75, -ring_x + 0.75, ring_y1 + 0.75)):
        box(top, METAL4, x0, y0_, x1, y1_)
    return tracks, y_end, ring_x, ring_y0, ring_y1


def tie_strip(top, x, y, dx, dy, ring):
    """Join a strip's plates outward and drop them on the vss ring."""
    far = ring
    if dx:
        box(top, TOPMETAL1, x - dx * 0.6, y - 5.0, x + dx * 3.8, y + 5.0)
        box(top, METAL5, x, y - 5.0, far + dx * 0.4, y + 5.0)
        square(top, TOPVIA1, x + dx * 3.0, y, 0.42)
        via(top, METAL4, VIA4, METAL5, far, y, (0.5, 0.5), (0.5, 0.5))
    else:
        box(top, TOPMETAL1, x - 5.0, y - dy * 0.6, x + 5.0, y + dy * 3.8)
        box(top, METAL5, x - 5.0, y, x + 5.0, far + dy * 0.4)
        square(top, TOPVIA1, x, y + dy * 3.0, 0.42)
        via(top, METAL4, VIA4, METAL5, x, far, (0.5, 0.5), (0.5, 0.5))


def stack_down(top, x, y, layers):
    """A via stack at x, y from the top layer of layers to the bottom one."""
    cuts = {(TOPMETAL2, TOPMETAL1): (TOPVIA2, 0.9, 2.0), (TOPMETAL1, METAL5): (TOPVIA1, 0.42, 1.4),
            (METAL5, METAL4): (VIA4, 0.19, 0.5), (METAL4, METAL3): (VIA3, 0.19, 0.5)}
    for upper, lower in zip(layers, layers[1:]):
        cut, size, pad = cuts[upper, lower]
        square(top, upper, x, y, max(pad, 2.0 if upper in (TOPMETAL1, TOPMETAL2) else pad))
        square(top, cut, x, y, size)
        square(top, lower, x, y, 2.0 if lower in (TOPMETAL1, TOPMETAL2) else pad)


# place and wire

def build(output):
    library = {}
    top = gdstk.Cell('pdsm_integ')
    rows = []
    for left, right in ROWS:
        rows.append([[Item(library, PCELL_DIR, spec, mirror=(side == 0), gate_x=GATE_X) for spec in with_taps(specs)]
                     for side, specs in ((0, left), (1, right))])

    # check that every MOS is drawn with all its fingers
    fingers = {name: 0 for name, device in DEVICES.items() if device['kind'] in ('nmos', 'pmos')}
    for row in rows:
        for half in row:
            for item in half:
                if item.spec['name'] in fingers:
                    fingers[item.spec['name']] += item.spec['ng']
    wrong = [name for name, count in fingers.items() if count != DEVICES[name]['ng']]
    if wrong:
        raise SystemExit('not drawn as in the schematic: %s' % ' '.join(wrong))

    # spines in the gutter, the rows from it outward
    spine_x = {}
    for index, net in enumerate(SPINES):
        spine_x.setdefault(net, []).append((index - (len(SPINES) - 1) / 2) * SPINE_PITCH)
    half_gutter = (len(SPINES) - 1) / 2 * SPINE_PITCH + GATE_X + 1.6
    reach = 0.0
    for row in rows:
        for side, half in enumerate(row):
            cursor = half_gutter
            for item in half:
                item.place(-cursor - item.width if side == 0 else cursor, 0.0)
                cursor += item.width + GAP
            reach = max(reach, cursor)

    # stack the rows from the bottom, a channel of tracks above each
    y = 0.0
    channels, terminals_by_row = [], []
    for index, row in enumerate(rows):
        for half in row:
            for item in half:
                item.place(item.x, y + 0.75)
        terminals = []
        for half in row:
            for item in half:
                terminals += item.draw(top)
        row_top = max(item.top_edge() for half in row for item in half)
        order = TRACKS[index].split()
        channels.append({net: row_top + CHANNEL_MARGIN + k * TRACK_PITCH for k, net in enumerate(order)})
        terminals_by_row.append(terminals)
        y = row_top + 2 * CHANNEL_MARGIN + len(order) * TRACK_PITCH

        # one n-well a half-row
        for half in row:
            items = [item for item in half if item.spec['kind'] in ('pmos', 'ntap1')]
            if items:
                x0 = min(min(item.gx(item.x0), item.gx(item.x1)) for item in items) - 1.1
                x1 = max(max(item.gx(item.x0), item.gx(item.x1)) for item in items) + 1.1
                box(top, NWELL, x0, min(item.gy(item.y0) for item in items) - 0.31,
                    x1, max(item.gy(item.y1) for item in items) + 0.31)

    # passives beside the rows, wired to the top channel
    side_top = min(channels[-1].values()) - CHANNEL_MARGIN - 0.5
    left, left_end = draw_side(top, library, SIDES[0], reach + SIDE_GAP, side_top, -1)
    right, right_end = draw_side(top, library, SIDES[1], reach + SIDE_GAP, side_top, 1)
    terminals_by_row[-1] += left + right

    # check the track table against the terminals
    for index, terminals in enumerate(terminals_by_row):
        needed = {terminal[0] for terminal in terminals}
        missing, spare = needed - set(channels[index]), set(channels[index]) - needed
        if missing or spare:
            raise SystemExit('channel %d: nets %s not in the track table, %s with nothing to join'
                             % (index, sorted(missing), sorted(spare)))

    # wire terminals (Metal3 risers) to tracks (Metal2), tracks to spines (Metal3)
    for index, terminals in enumerate(terminals_by_row):
        for net, x, y0, layer in terminals:
            track_y = channels[index][net]
            box(top, METAL3, x - RISER_W / 2, min(y0, track_y) - 0.16, x + RISER_W / 2, max(y0, track_y) + 0.16)
            if layer == 'm2':
                square(top, VIA2, x, y0, 0.19)
            square(top, VIA2, x, track_y, 0.19)
    spans = {}
    for index, channel in enumerate(channels):
        for net, track_y in channel.items():
            xs = [x for name, x, *_ in terminals_by_row[index] if name == net] + spine_x.get(net, [])
            x0, x1 = min(xs) - 0.25, max(xs) + 0.25
            x0, x1 = min(x0, (x0 + x1) / 2 - 0.4), max(x1, (x0 + x1) / 2 + 0.4)
            width = SUPPLY_W if net in SUPPLIES else TRACK_W
            box(top, METAL2, x0, track_y - width / 2, x1, track_y + width / 2)
            for x in spine_x.get(net, []):
                square(top, VIA2, x, track_y, 0.19)
                spans.setdefault((net, x), []).append(track_y)
    for net in spine_x:
        if sum(net in channel for channel in channels) < 2:
            raise SystemExit('spine %s joins fewer than two channels' % net)

    # C_int above the rows, its buses between: vgp and vgn on TopMetal2, vop and von on Metal4
    y_rows = y
    bus = dict(vgp=y_rows + 3.0, vgn=y_rows + 7.0, vop=y_rows + 11.0, von=y_rows + 13.0)
    array_y0 = y_rows + 27.0
    tracks, array_end, ring_x, ring_y0, ring_y1 = array_layout(library, top, array_y0)
    for plate, bottom, x in tracks:
        box(top, TOPMETAL1, x - 1.0, bus['vgp'] - 1.0, x + 1.0, array_end)
        box(top, METAL5, x - 1.0, bus['vop'] - 0.5, x + 1.0, array_end)
        square(top, TOPVIA2, x, bus[plate], 0.9)
        via(top, METAL4, VIA4, METAL5, x, bus[bottom], (0.5, 0.5), (0.5, 0.5))
    for net in ('vgp', 'vgn', 'vop', 'von'):
        (drop,) = spine_x[net]
        xs = [x for plate, bottom, x in tracks if net in (plate, bottom)] + [drop]
        layer, width = (TOPMETAL2, 2.0) if net in ('vgp', 'vgn') else (METAL4, 1.0)
        box(top, layer, min(xs) - 1.0, bus[net] - width / 2, max(xs) + 1.0, bus[net] + width / 2)
        if net in ('vgp', 'vgn'):
            stack_down(top, drop, bus[net], [TOPMETAL2, TOPMETAL1, METAL5, METAL4, METAL3])
        else:
            stack_down(top, drop, bus[net], [METAL4, METAL3])
        spans.setdefault((net, drop), []).append(bus[net])
    vss_x = min(spine_x['vss'], key=abs)
    stack_down(top, vss_x, ring_y0, [METAL4, METAL3])
    spans.setdefault(('vss', vss_x), []).append(ring_y0)
    for (net, x), ys in spans.items():
        width = 0.8 if net in SUPPLIES else RISER_W
        box(top, METAL3, x - width / 2, min(ys) - 0.16, x + width / 2, max(ys) + 0.16)

    # label the ports on their first track
    for net in PORTS:
        index = next(index for index, channel in enumerate(channels) if net in channel)
        x = min([x for name, x, *_ in terminals_by_row[index] if name == net] + spine_x.get(net, []))
        label(top, METAL2, net, x, channels[index][net])

    write(top, library, output)
    count = sum(len(half) for row in rows for half in row)
    (x0, y0), (x1, y1) = top.bounding_box()
    print('pdsm_integ: %d items in %d rows, %.1f x %.1f um -> %s' % (count, len(rows), x1 - x0, y1 - y0, output))


if __name__ == '__main__':
    # usage: pdsm_integ.py [OUT.gds] [--png doc/pdsm_integ.png]
    args = sys.argv[1:]
    png = args.pop(args.index('--png') + 1) if '--png' in args else None
    target = [arg for arg in args if arg != '--png']
    target = target[0] if target else os.path.join(ROOT, 'build', 'layout', 'pdsm_integ.gds')
    PCELL_DIR = os.path.join(os.path.dirname(os.path.abspath(target)), 'pcells')
    os.makedirs(PCELL_DIR, exist_ok=True)
    build(target)
    if png:
        picture(target, png, 600, 800)
