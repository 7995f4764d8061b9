# Micobal core layout: transconductor, quad and trim drawn from the kit's PCells
import os
import re
import sys

import pya

SCHEMATIC = ['ip/core.spice', 'ip/gm.spice', 'ip/quad.spice', 'ip/trim.spice']
GDS = 'build/gds/core.gds'
TOP = 'core'

PORTS = 'RF LOP LON VLO IFP IFN T0 T1 T2 T3 TH VCAS IBN IBP SA SB VDD VDDA VSS'.split()
PROBES = 'SD TA TB FP VBP GP GN'.split()


# Placement
#
# Rows are listed from the bottom of the cell up and are centred on the core's
# axis (x = 0).  A pattern is either a string of legend letters, one slot per
# letter, or a list of instance names separated by spaces.  A legend entry names
# a unit group by its schematic prefix (block/XMN takes gm/XMN1, gm/XMN2, ...
# in order) or a list of groups placed side by side (a trim unit and its
# switch).  'x' is a dummy of the row's first group with every terminal on the
# row's rail.  A suffix ':r' turns a resistor on its side.
#
# Row options: flip draws the row upside down (its tracks face up), top lists
# the nets that a resistor takes to its upper track, span lists the nets whose
# tracks reach every spine of that net, mirror mirrors the right half's caps, and
# gap (nm) sets the space between elements.

class Row:
    def __init__(self, name, pattern, flip=False, top=(), span=(), mirror=False, gap=None, **legend):
        self.name = name
        self.gap = gap
        self.pattern = pattern
        self.flip = flip
        self.top = set(top)
        self.span = set(span)
        self.mirror = mirror
        self.legend = legend


TRIM = {b: ['trim/XU%d_' % b, 'trim/XS%d_' % b] for b in range(4)}
TRIM['H'] = ['trim/XUH', 'trim/XSH']

ROWS = [
    Row('caps_sense1', 'gm/XCSA gm/XCSB'),
    Row('caps_sense2', 'gm/XCSD gm/XCSP'),
    Row('caps_cascode', 'gm/XCV'),
    Row('caps_gm', 'gm/XCM gm/XCP gm/XCN'),
    Row('res_gm', 'gm/XRGN gm/XRGP gm/XRT:r trim/XRNI trim/XRNA', top=('gm/GN', 'gm/GP')),
    Row('res_sink', 'trim/XRNS trim/XRNS trim/XRND trim/XRNS trim/XRNS'),
    Row('servo_p', 'gm/XS3_1 gm/XS4_1'),
    Row('trim_res', 'ccxsr3231323H03231323rsxc', top=('VDDA',), r='trim/XRF', s='trim/XRS', c='trim/XRCT',
        H=['trim/XRH_', 'trim/XRH_'],
        **{str(b): 'trim/XR%d_' % b for b in range(4)}),
    Row('trim', 'KABCDxsr3231323H03231323rsxEFGIJM', K='trim/XM1', M='trim/XM1C', s='trim/XUS',
        **{'x': TRIM[3][0], '0': TRIM[0], '1': TRIM[1], '2': TRIM[2], '3': TRIM[3], 'H': TRIM['H'],
           'r': 'trim/XUF', 'A': 'trim/XIP0', 'B': 'trim/XIP1', 'C': 'gm/XQ1', 'D': 'gm/XQ3',
           'E': 'gm/XQ5', 'F': 'gm/XK2', 'G': 'trim/XIP2', 'I': 'trim/XIP3', 'J': 'trim/XIPH'}),
    Row('mp', 'x' + 'ABAABA' * 2 + 'CC' + 'ABAABA' * 2 + 'x', A='gm/XMP', B='gm/XMPR', C='gm/XMPC'),
    Row('sense_p', 'x' + 'abaaba' * 2 + 'cc' + 'abaaba' * 2 + 'x', top=('VDDA',), a='gm/XRSP', b='gm/XRSPR',
        c='gm/XRSPC'),
    Row('control_n', 'trim/XIN0 trim/XIN1 trim/XINH gm/XQ2 gm/XQ4 gm/XS1_1 gm/XS2_1 trim/XNS trim/XND '
        'gm/XK1 gm/XK3 gm/XK4 trim/XIN2 trim/XIN3 trim/XCNI trim/XNI trim/XNA trim/XCNA'),
    Row('sink1', 'x' + 'BAB' * 8 + 'x', A='gm/XMRF', B='gm/XMRM'),
    Row('sink2', 'x' + 'BABBABBABAB' + 'B' + 'BABABBABBAB' + 'x', A='gm/XMRF', B='gm/XMRM'),
    Row('sink3', 'x' + 'BAB' * 8 + 'x', A='gm/XMRF', B='gm/XMRM'),
    Row('sense_replica', 'x' + 'abba' + 'c' + 'abba' + 'cc' + 'abba' + 'c' + 'abba' + 'x',
        top=('VSS',), a='gm/XRSAR', b='gm/XRSDR', c='gm/XRSDF'),
    Row('sense1', 'x' + 'abccba' * 4 + 'x', top=('VSS',), a='gm/XRSA', b='gm/XRSB', c='gm/XRSD'),
    Row('sense2', 'x' + 'abccba' * 4 + 'x', top=('VSS',), a='gm/XRSA', b='gm/XRSB', c='gm/XRSD'),
    Row('mirror1', 'x' + 'ABBA' * 8 + 'x', A='gm/XMD', B='gm/XMM'),
    Row('mirror2', 'x' + 'ABBA' * 8 + 'x', A='gm/XMD', B='gm/XMM'),
    Row('input1', 'x' + 'ABAABA' * 4 + 'x', A='gm/XMN', B='gm/XMNR'),
    Row('input2', 'x' + 'ABAABA' * 4 + 'x', A='gm/XMN', B='gm/XMNR'),
    Row('cascode', 'x' + 'frrqqdddd' + 'a' * 8 + 'b' * 8 + 'ddddqqrrf' + 'x',
        a='gm/XMCA', b='gm/XMCB', d='gm/XMCD', q='gm/XMCAR', r='gm/XMCDR', f='gm/XMCDF'),
    # The IF capacitors sit under the quad, where the LO gate spines do not reach, so that no IF
    # wire runs beside GP or GN. The gap keeps their stubs clear of the IF and tail spines.
    Row('caps_if', 'quad/XCFP quad/XCFN', mirror=True, gap=11000),
    Row('quad_lo', 'x' + 'c' * 8 + 'd' * 8 + 'x', flip=True, c='quad/XS3_', d='quad/XS4_'),
    Row('quad_hi', 'x' + 'a' * 8 + 'b' * 8 + 'x', a='quad/XS1_', b='quad/XS2_'),
    Row('res_quad', 'quad/XRLP quad/XRGP quad/XRGN quad/XRLN', top=('VDD', 'VLO'), span=('GP', 'GN')),
    Row('caps_quad', 'quad/XCSP quad/XCCP quad/XCCN quad/XCSN', mirror=True),
]

# Spines are vertical Metal3 wires at fixed x (um).  Nets not listed get one
# near the middle of their terminals.  'edge' puts one at each side of the cell.
# GP and GN cross in the quad, so each has a spine on both sides of the axis.
SPINES = {
    'TA': [-6], 'TB': [6],
    'IFP': [-3], 'IFN': [3],
    'GP': [-10, 12], 'GN': [10, -12],
    'gm/DN': [-20], 'gm/DM': [20],
    'VSS': 'edge', 'VDDA': 'edge',
}

# Wider tracks and spines for the supplies and the branch currents (nm)
SUPPLIES = ('VSS', 'VDDA', 'VDD')
BRANCHES = ('TA', 'TB', 'IFP', 'IFN', 'FP', 'SA', 'SB', 'SD', 'gm/DN', 'gm/DM', 'gm/DD')

# Drawing rules (nm)
DBU = 0.001
TRACK_W = 300
TRACK_SPACE = 300
STUB_W = 260
VIA = 190
VIA_PITCH = 410
SPINE_W = 400
SPINE_PITCH = 1200
EDGE_SPINE_W = 3000
GAP = {'nmos': 600, 'pmos': 600, 'rppd': 600, 'cmim': 2500}
MARGIN = 400

L = {}
LAYERS = {
    'activ': (1, 0), 'poly': (5, 0), 'cont': (6, 0), 'm1': (8, 0), 'v1': (19, 0), 'm2': (10, 0),
    'v2': (29, 0), 'm3': (30, 0), 'v3': (49, 0), 'm4': (50, 0), 'v4': (66, 0), 'm5': (67, 0),
    'tv1': (125, 0), 'tm1': (126, 0), 'nwell': (31, 0), 'psd': (14, 0),
}


# Schematic

def fail(message):
    # klayout -r swallows SystemExit and returns 0, which would hide a broken layout from make
    sys.stderr.write('core.py: %s\n' % message)
    sys.stderr.flush()
    os._exit(1)


def read_spice(paths):
    subckts = {}
    for path in paths:
        lines = []
        for raw in open(path):
            line = raw.split(';')[0].rstrip()
            if not line.strip() or line.lstrip().startswith('*'):
                continue
            if line.startswith('+'):
                lines[-1] += ' ' + line[1:]
            else:
                lines.append(line)
        body = None
        for line in lines:
            words = line.split()
            key = words[0].lower()
            if key == '.subckt':
                body = subckts[words[1]] = (words[2:], [])
            elif key == '.ends':
                body = None
            elif body is not None:
                if key[0] != 'x':
                    fail('%s: the layout draws no element %s' % (path, words[0]))
                nodes = [w for w in words[1:] if '=' not in w]
                params = dict(w.split('=', 1) for w in words[1:] if '=' in w)
                body[1].append((words[0], nodes[:-1], nodes[-1], params))
    return subckts


def flatten(subckts, top):
    ports, body = subckts[top]
    devices = {}
    for name, nodes, model, params in body:
        inner_ports, inner = subckts[model]
        block = model
        mapping = dict(zip(inner_ports, nodes))
        for inst, inst_nodes, inst_model, inst_params in inner:
            if inst_model in subckts:
                fail('only two levels are drawn: %s/%s' % (block, inst))
            nets = [mapping.get(n, '%s/%s' % (block, n)) for n in inst_nodes]
            devices['%s/%s' % (block, inst)] = (inst_model, nets, inst_params)
    return devices


# Geometry helpers

def um(value):
    return int(round(value / DBU / 5)) * 5


def box(cell, layer, x0, y0, x1, y1):
    cell.shapes(L[layer]).insert(pya.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def via(cell, layer, x, y):
    box(cell, layer, x - VIA // 2, y - VIA // 2, x + VIA // 2, y + VIA // 2)


def via_array(cell, layer, x0, y0, x1, y1):
    """As many vias as fit in a crossing, 0.1 um inside its edges."""
    nx = max(1, (x1 - x0 - 200 - VIA) // VIA_PITCH + 1)
    ny = max(1, (y1 - y0 - 100 - VIA) // VIA_PITCH + 1)
    for i in range(nx):
        for j in range(ny):
            via(cell, layer, (x0 + x1) // 2 + (2 * i - nx + 1) * VIA_PITCH // 2,
                (y0 + y1) // 2 + (2 * j - ny + 1) * VIA_PITCH // 2)


def track_width(net):
    return 1000 if net in SUPPLIES else 700 if net in BRANCHES else TRACK_W


def spine_width(net):
    return EDGE_SPINE_W if SPINES.get(net) == 'edge' else 800 if net in BRANCHES else SPINE_W


def shapes_of(cell, layer):
    found = set()
    it = cell.begin_shapes_rec(L[layer])
    while not it.at_end():
        if not it.shape().is_text():
            b = it.shape().bbox().transformed(it.trans())
            found.add((b.left, b.bottom, b.right, b.top))
        it.next()
    return sorted(found)


def value(text):
    scale = {'f': 1e-15, 'p': 1e-12, 'n': 1e-9, 'u': 1e-6, 'm': 1e-3}
    if text[-1] in scale:
        return float(text[:-1]) * scale[text[-1]]
    return float(text)


# Elements
#
# An element is a placed PCell with its extra shapes and terminals.  A terminal
# is (net, x, y, side): a stub leaves the element at (x, y) downwards ('bottom')
# or upwards ('top') on Metal1, or on Metal4 for a cap.

class Element:
    pass


PCELLS = {}


def pcell(layout, name, params):
    key = (name, tuple(sorted(params.items())))
    if key not in PCELLS:
        PCELLS[key] = layout.create_cell(name, 'SG13_dev', params)
    return PCELLS[key]


def make_mos(layout, name, kind, nets, params):
    drain, gate, source, bulk = nets
    if bulk != {'nmos': 'VSS', 'pmos': 'VDDA'}[kind]:
        fail('%s: the rows tie NMOS bulks to VSS and PMOS bulks to VDDA, not %s' % (name, bulk))
    cell = pcell(layout, kind, {'w': params['w'], 'l': params['l'], 'ng': params.get('ng', '1')})
    activ = [b for b in shapes_of(cell, 'activ')]
    x0 = min(b[0] for b in activ)
    x1 = max(b[2] for b in activ)
    bottom = min(b[1] for b in activ)
    top = max(b[3] for b in activ)
    stripes = sorted({(b[0], b[2]) for b in shapes_of(cell, 'm1')})
    fingers = sorted({(b[0], b[2]) for b in shapes_of(cell, 'poly')})
    e = Element()
    e.name, e.kind, e.cell, e.nets = name, kind, cell, nets
    e.x0, e.x1, e.bottom = x0, x1, bottom
    e.terms = []
    for i, (s0, s1) in enumerate(stripes):
        e.terms.append((source if i % 2 == 0 else drain, (s0 + s1) // 2, bottom, 'bottom'))

    # gate bar and strap above the active area
    g0, g1 = fingers[0][0], fingers[-1][1]
    if g1 - g0 < 440:
        middle = (g0 + g1) // 2
        g0, g1 = middle - 220, middle + 220
    bar = top + 180
    e.extra = [('poly', g0, bar, g1, bar + 440), ('m1', g0, bar + 90, g1, bar + 350)]
    n = max(1, (g1 - g0 - 140 + 180) // 340)
    start = (g0 + g1) // 2 - (n * 340 - 180) // 2
    for k in range(n):
        cx = start + k * 340
        e.extra.append(('cont', cx, bar + 140, cx + 160, bar + 300))
    e.terms.append((gate, (g0 + g1) // 2, bar + 350, 'top'))
    e.top = bar + 440
    e.activ = (x0, bottom, x1, top)
    return e


def make_res(layout, name, nets, params, rotate, top_nets):
    cell = pcell(layout, 'rppd', {'w': params['w'], 'l': params['l']})
    low, high = shapes_of(cell, 'm1')[0], shapes_of(cell, 'm1')[-1]
    bb = cell.bbox()
    e = Element()
    e.name, e.kind, e.cell, e.nets = name, 'rppd', cell, nets
    e.extra = []
    x = (low[0] + low[2]) // 2
    if rotate:
        # R90 takes (x, y) to (-y, x): both bars end up side by side, reached from below
        e.trans = pya.Trans(pya.Trans.R90)
        e.x0, e.x1, e.bottom, e.top = -bb.top, -bb.bottom, bb.left, bb.right
        e.terms = [(nets[0], -(low[1] + low[3]) // 2, low[0], 'bottom'),
                   (nets[1], -(high[1] + high[3]) // 2, high[0], 'bottom')]
    elif nets[0] in top_nets:
        e.trans = pya.Trans(pya.Trans.R180)
        e.x0, e.x1, e.bottom, e.top = -bb.right, -bb.left, -bb.top, -bb.bottom
        e.terms = [(nets[0], -x, -low[1], 'top'), (nets[1], -x, -high[3], 'bottom')]
    else:
        e.trans = pya.Trans()
        e.x0, e.x1, e.bottom, e.top = bb.left, bb.right, bb.bottom, bb.top
        e.terms = [(nets[0], x, low[1], 'bottom'), (nets[1], x, high[3], 'top')]
    return e


def make_cap(layout, name, nets, params):
    w, l = um(value(params['w']) * 1e6), um(value(params['l']) * 1e6)
    cell = pcell(layout, 'cmim', {'w': params['w'], 'l': params['l']})
    e = Element()
    e.name, e.kind, e.cell, e.nets = name, 'cmim', cell, nets
    e.x0, e.x1, e.top = -600, w + 600, l + 600
    e.bottom = -4600
    # bottom plate tab on Metal5, top plate tab on TopMetal1 down to a Metal5 island
    plate = 1400
    island = w - 1500
    e.extra = [
        ('m5', plate - 500, -2400, plate + 500, -500),
        ('tm1', island - 900, -4500, island + 900, 2000),
        ('m5', island - 900, -4500, island + 900, -2600),
        ('tv1', island - 210, -3760, island + 210, -3340),
        ('v4', plate - 95, -2200, plate + 95, -2010),
        ('v4', island - 95, -4300, island + 95, -4110),
    ]
    e.terms = [(nets[0], island, -4205, 'bottom'), (nets[1], plate, -2105, 'bottom')]
    return e


def make_element(layout, name, devices, dummy_of=None, rail=None, rotate=False, top_nets=()):
    model, nets, params = devices[dummy_of or name]
    if dummy_of:
        nets = [rail] * len(nets)
    if model in ('sg13_lv_nmos', 'sg13_lv_pmos'):
        return make_mos(layout, name, model[-4:], nets, params)
    if model == 'rppd':
        return make_res(layout, name, nets, params, rotate, top_nets)
    if model == 'cap_cmim':
        return make_cap(layout, name, nets, params)
    fail('no PCell for %s (%s)' % (name, model))


# Rows

def expand(row, devices, used):
    """Slots of a row as (instance or None, dummy group, rotate)."""
    def take(prefix):
        pattern = re.compile(re.escape(prefix) + r'\d*$')
        free = sorted((n for n in devices if pattern.match(n) and n not in used),
                      key=lambda n: int(re.sub(r'.*?(\d*)$', r'0\1', n)))
        if not free:
            fail('row %s: no unit left for %s' % (row.name, prefix))
        used.add(free[0])
        return free[0]

    slots = []
    if ' ' in row.pattern or '/' in row.pattern:
        for token in row.pattern.split():
            name, _, flag = token.partition(':')
            slots.append((take(name), None, flag == 'r'))
        return slots
    dummy = row.legend.get('x') or row.legend[row.pattern.strip('x')[0]]
    dummy = dummy[0] if isinstance(dummy, list) else dummy
    for letter in row.pattern:
        if letter == 'x':
            slots.append((None, dummy, False))
            continue
        groups = row.legend[letter]
        for prefix in (groups if isinstance(groups, list) else [groups]):
            slots.append((take(prefix), None, False))
    return slots


class Built:
    pass


def build_row(layout, row, devices, used):
    slots = expand(row, devices, used)
    elements = []
    for name, dummy, rotate in slots:
        if name is None:
            sample = next(n for n in sorted(devices) if re.match(re.escape(dummy) + r'\d*$', n))
            rail = 'VDDA' if devices[sample][0] == 'sg13_lv_pmos' else 'VSS'
            e = make_element(layout, 'dummy', devices, dummy_of=sample, rail=rail)
        else:
            e = make_element(layout, name, devices, rotate=rotate, top_nets=row.top)
        elements.append(e)
    kinds = {e.kind for e in elements}
    if len(kinds) != 1 and kinds != {'rppd', 'cmim'}:
        fail('row %s mixes %s' % (row.name, kinds))
    kind = 'cmim' if 'cmim' in kinds else kinds.pop()

    # x positions, centred on the axis
    gaps = [row.gap or max(GAP[a.kind], GAP[c.kind]) for a, c in zip(elements, elements[1:])]
    width = sum(e.x1 - e.x0 for e in elements) + sum(gaps)
    x = -width // 2
    for e, gap in zip(elements, gaps + [0]):
        e.dx = x - e.x0
        x += e.x1 - e.x0 + gap
    for e in elements:
        e.flipped = row.mirror and e.kind == 'cmim' and e.dx + (e.x0 + e.x1) // 2 > 0

    terms = []
    for e in elements:
        for net, tx, ty, side in e.terms:
            if e.flipped:
                tx = (e.x0 + e.x1) - tx
            terms.append((net, tx + e.dx, ty, side, e))
    b = Built()
    b.row, b.kind, b.elements, b.terms = row, kind, elements, terms
    b.bottom = min(e.bottom for e in elements)
    b.top = max(e.top for e in elements)
    b.x0 = min(e.x0 + e.dx for e in elements)
    b.x1 = max(e.x1 + e.dx for e in elements)
    return b


def rail(b):
    return {'nmos': 'VSS', 'pmos': 'VDDA'}.get(b.kind)


def term_side(b, net, side):
    """Gates on the row's rail go straight to the tap track."""
    return 'tap' if side == 'top' and net == rail(b) else side


def channel_nets(b):
    channels = {'bottom': {}, 'top': {}}
    if rail(b):
        channels['tap'] = {rail(b): [b.x0, b.x1]}
    for net, x, y, side, e in b.terms:
        channels[term_side(b, net, side)].setdefault(net, []).append(x)
    return channels


def pack(intervals, pairs):
    """Left-edge packing of (net, x0, x1) into tracks; paired nets share a track when they can."""
    items = []
    done = set()
    for net, x0, x1 in sorted(intervals, key=lambda t: t[1]):
        if net in done:
            continue
        group = [(net, x0, x1)]
        partner = pairs.get(net)
        other = [t for t in intervals if t[0] == partner]
        if other and (other[0][1] > x1 + TRACK_SPACE or other[0][2] < x0 - TRACK_SPACE):
            group.append(other[0])
            done.add(partner)
        done.add(net)
        items.append(group)
    tracks = []
    for group in items:
        for track in tracks:
            if all(g[1] > t[2] + TRACK_SPACE or g[2] < t[1] - TRACK_SPACE for g in group for t in track):
                track.extend(group)
                break
        else:
            tracks.append(list(group))
    return tracks


def draw_row(layout, top, b, spines, offset, below):
    cell = layout.create_cell('row_' + b.row.name)
    channels = channel_nets(b)
    pairs = {}
    for p, q in (('TA', 'TB'), ('GP', 'GN'), ('IFP', 'IFN'), ('gm/DN', 'gm/DM')):
        pairs[p], pairs[q] = q, p

    def extent(net, xs):
        xs = list(xs)
        low, high = min(xs) - 200, max(xs) + 200
        if high - low < 800:
            low, high = (low + high) // 2 - 400, (low + high) // 2 + 400
        if net in spines:
            reach = spines[net]
            if net not in b.row.span and SPINES.get(net) != 'edge':
                middle = sum(xs) / len(xs)
                reach = [min(reach, key=lambda s: abs(s - middle))]
            half = spine_width(net) // 2 + 100
            low = min([low] + [s - half for s in reach])
            high = max([high] + [s + half for s in reach])
        return net, low, high

    plans = {side: pack([extent(n, xs) for n, xs in channels[side].items()], pairs)
             for side in ('bottom', 'top')}

    # vertical stack: bottom tracks, elements, top tracks, tap
    tracks = []

    def stack(plan, y):
        for track in plan:
            width = max(track_width(net) for net, _, _ in track)
            y += width // 2
            for net, x0, x1 in track:
                tracks.append((side, net, x0, x1, y, track_width(net)))
            y += (width + 1) // 2 + TRACK_SPACE
        return y

    # PMOS rows get a second tap under their tracks, because LU.a wants a well tie within 20 um
    y = MARGIN
    if b.kind == 'pmos' and below != 'pmos':
        net = rail(b)
        _, x0, x1 = extent(net, [b.x0, b.x1])
        tracks.append(('tap_low', net, x0, x1, y + 500, track_width(net)))
        draw_tap(layout, cell, b, y)
        y += 1000 + MARGIN
    side = 'bottom'
    y = stack(plans['bottom'], y)
    base = y - TRACK_SPACE + MARGIN + 200 - b.bottom
    side = 'top'
    height = stack(plans['top'], base + b.top + MARGIN) - TRACK_SPACE + MARGIN
    if 'tap' in channels:
        net = list(channels['tap'])[0]
        _, x0, x1 = extent(net, channels['tap'][net])
        tap_y = height + 200
        tracks.append(('tap', net, x0, x1, tap_y + 500, track_width(net)))
        height = tap_y + 1000 + MARGIN
        draw_tap(layout, cell, b, tap_y)

    # elements and their stubs
    for e in b.elements:
        trans = getattr(e, 'trans', pya.Trans())
        if e.flipped:
            trans = pya.Trans(pya.Trans.M90, e.x0 + e.x1, 0) * trans
        cell.insert(pya.CellInstArray(e.cell.cell_index(), pya.Trans(e.dx, base) * trans))
        for layer, x0, y0, x1, y1 in e.extra:
            if e.flipped:
                x0, x1 = e.x0 + e.x1 - x1, e.x0 + e.x1 - x0
            box(cell, layer, x0 + e.dx, y0 + base, x1 + e.dx, y1 + base)
    for net, x, y, side, e in b.terms:
        side = term_side(b, net, side)
        ty = next(t[4] for t in tracks if t[0] == side and t[1] == net)
        ty0 = y + base
        if e.kind == 'cmim':
            box(cell, 'm4', x - 150, ty - 200, x + 150, ty0 + 150)
            via(cell, 'v3', x, ty)
            box(cell, 'm3', x - 200, ty - 200, x + 200, ty + 200)
            via(cell, 'v2', x, ty)
        else:
            if side == 'bottom':
                box(cell, 'm1', x - STUB_W // 2, ty - VIA // 2 - 60, x + STUB_W // 2, ty0)
            else:
                box(cell, 'm1', x - STUB_W // 2, ty0, x + STUB_W // 2, ty + VIA // 2 + 60)
            if side != 'tap':
                via(cell, 'v1', x, ty)
    for side, net, x0, x1, y, width in tracks:
        box(cell, 'm2', x0, y - width // 2, x1, y + width // 2)

    if b.kind == 'pmos':
        left = min(e.activ[0] + e.dx for e in b.elements)
        right = max(e.activ[2] + e.dx for e in b.elements)
        low = min(e.activ[1] for e in b.elements) + base
        high = max(e.activ[3] for e in b.elements) + base
        box(cell, 'nwell', min(left, b.x0) - 310, 0, max(right, b.x1) + 310, height)
        box(cell, 'psd', left - 180, low - 300, right + 180, high + 300)

    trans = pya.Trans(0, offset) if not b.row.flip else pya.Trans(pya.Trans.M0, 0, offset + height)
    top.insert(pya.CellInstArray(cell.cell_index(), trans))
    placed = []
    for side, net, x0, x1, y, width in tracks:
        placed.append((net, x0, x1, trans.trans(pya.Point(0, y)).y, width))
    return height, placed


def draw_tap(layout, cell, b, y):
    if b.kind == 'nmos':
        length = um(round((b.x1 - b.x0) * DBU, 2))
        tap = pcell(layout, 'ptap1', {'w': '%gu' % (length * DBU), 'l': '1u'})
        cell.insert(pya.CellInstArray(tap.cell_index(), pya.Trans(b.x0, y)))
    else:
        # ntap1 brings its own nBuLay, which leaves NBL.b notches against the nBuLay that
        # the deck derives from a wide NWell, so the well tie is drawn from plain layers
        box(cell, 'activ', b.x0, y + 200, b.x1, y + 800)
        box(cell, 'm1', b.x0 + 100, y + 300, b.x1 - 100, y + 700)
        for x in range(b.x0 + 200, b.x1 - 360, 400):
            box(cell, 'cont', x, y + 420, x + 160, y + 580)
    for x in range(b.x0 + 600, b.x1 - 400, 1000):
        via(cell, 'v1', x, y + 500)


# Spines

def place_spines(built):
    rows = {}
    for index, b in enumerate(built):
        for nets in channel_nets(b).values():
            for net in nets:
                rows.setdefault(net, []).append(index)

    # cap stubs climb through Metal3, so no spine may pass over one in the rows that it spans
    def clear(net, x):
        return all(abs(x - t[1]) >= spine_width(net) // 2 + 600
                   for b in built[min(rows[net]):max(rows[net]) + 1] for t in b.terms if t[4].kind == 'cmim')

    fixed = {}
    xmax = max(b.x1 for b in built)
    xmin = min(b.x0 for b in built)
    edge = {'VSS': [xmin + 1500, xmax - 1500], 'VDDA': [xmin + 5500, xmax - 5500]}
    for net, xs in SPINES.items():
        if xs == 'edge':
            fixed[net] = []
            for x, inward in zip(edge[net], (500, -500)):
                others = [x for xs in fixed.values() for x in xs]
                while not clear(net, x) or any(abs(x - other) < EDGE_SPINE_W + 500 for other in others):
                    x += inward
                fixed[net].append(x)
        else:
            fixed[net] = [um(x) for x in xs]
            for x in fixed[net]:
                if not clear(net, x):
                    stubs = sorted(t[1] * DBU for b in built for t in b.terms if t[4].kind == 'cmim')
                    fail('the spine of %s at x = %.1f um runs over a cap stub (stubs at %s um)'
                         % (net, x * DBU, ', '.join('%.1f' % s for s in stubs)))

    count = {}
    centre = {}
    for b in built:
        for side, nets in channel_nets(b).items():
            for net, xs in nets.items():
                count[net] = count.get(net, 0) + 1
                centre.setdefault(net, []).extend(xs)
    taken = [x + d for xs in fixed.values() for x in xs for d in (-1000, 0, 1000)]
    spines = dict(fixed)
    for net in sorted(count, key=lambda n: -count[n]):
        if net in spines or count[net] < 2:
            continue
        middle = um(sum(centre[net]) / len(centre[net]) * DBU)
        middle -= middle % SPINE_PITCH
        for step in range(400):
            x = middle + SPINE_PITCH * ((step + 1) // 2) * (1 if step % 2 else -1)
            if all(abs(x - t) >= SPINE_PITCH for t in taken) and clear(net, x):
                break
        else:
            fail('no room for the spine of %s' % net)
        spines[net] = [x]
        taken.append(x)
    return spines


def draw_spines(top, spines, placed):
    for net, xs in spines.items():
        half = spine_width(net) // 2
        for x in xs:
            on = [(y, width) for n, x0, x1, y, width in placed if n == net and x0 < x - half and x + half < x1]
            if not on:
                continue
            low = min(y - width // 2 for y, width in on)
            high = max(y + width // 2 for y, width in on)
            box(top, 'm3', x - half, low, x + half, high)
            for y, width in on:
                via_array(top, 'v2', x - half, y - width // 2, x + half, y + width // 2)


def label(top, spines, placed):
    for net in PORTS + PROBES:
        on = [(x0, x1, y) for n, x0, x1, y, _ in placed if n == net]
        if not on:
            fail('net %s is not drawn' % net)
        if net in spines:
            x = [x for x in spines[net] if any(a < x < c for a, c, _ in on)][0]
            half = spine_width(net) // 2
            y = sorted(y for _, _, y in on)[len(on) // 2]
            layer = (30, 2) if net in PORTS else (30, 25)
            shape = pya.Box(x - half, y - 150, x + half, y + 150)
        else:
            x0, x1, y = on[0]
            x = (x0 + x1) // 2
            layer = (10, 2) if net in PORTS else (10, 25)
            shape = pya.Box(x - 150, y - TRACK_W // 2, x + 150, y + TRACK_W // 2)
        index = top.layout().layer(pya.LayerInfo(*layer))
        if layer[1] == 2:
            top.shapes(index).insert(shape)
        top.shapes(index).insert(pya.Text(net, pya.Trans(x, y)))


def main():
    if os.path.exists(GDS):
        os.remove(GDS)
    devices = flatten(read_spice(SCHEMATIC), TOP)
    layout = pya.Layout()
    layout.dbu = DBU
    layout.technology_name = 'sg13g2'
    for name, info in LAYERS.items():
        L[name] = layout.layer(*info)
    top = layout.create_cell(TOP)

    used = set()
    built = [build_row(layout, row, devices, used) for row in ROWS]
    missing = sorted(set(devices) - used)
    if missing:
        fail('not placed: ' + ' '.join(missing))

    spines = place_spines(built)
    placed = []
    y = 0
    below = None
    for b in built:
        height, tracks = draw_row(layout, top, b, spines, y, below)
        below = b.kind
        placed += tracks
        y += height
    draw_spines(top, spines, placed)
    label(top, spines, placed)

    os.makedirs(os.path.dirname(GDS), exist_ok=True)
    layout.write(GDS)
    bbox = top.dbbox()
    print('core: %.1f x %.1f um, %.0f um2, %d devices' % (bbox.width(), bbox.height(), bbox.width() * bbox.height(), len(devices)))


main()
