#!/usr/bin/env python3
# dcore's layout (KLayout, IHP SG13G2 PCells): python3 layout/dcore.py [cells/dcore.spice] [out.gds]
# Devices and nets come from the schematic; rows of devices, one M3 track per net under each row,
# M2 drops, M4 trunks. Layout notes: doc/design_note.md, "The drawn core".
import os
import re
import sys

P = os.environ['PDK_ROOT'] + '/ihp-sg13g2/libs.tech/klayout/python'
sys.path[:0] = [P, P + '/pycell4klayout-api/source/python']
import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  (registers SG13_dev)

LAYER = {'Activ': (1, 0), 'GatPoly': (5, 0), 'Cont': (6, 0), 'Metal1': (8, 0), 'Via1': (19, 0),
         'Metal2': (10, 0), 'Via2': (29, 0), 'Metal3': (30, 0), 'Via3': (49, 0), 'Metal4': (50, 0),
         'Via4': (66, 0), 'Metal5': (67, 0), 'TopVia1': (125, 0), 'TopMetal1': (126, 0),
         'NWell': (31, 0), 'M4pin': (50, 2), 'M4text': (50, 25)}
VIAS = {1: ('Via1', 'Metal1', 'Metal2'), 2: ('Via2', 'Metal2', 'Metal3'),
        3: ('Via3', 'Metal3', 'Metal4'), 4: ('Via4', 'Metal4', 'Metal5')}
GAP = 0.6           # between devices in a row
PITCH = 0.6         # M3 tracks, M4 trunks
CUT, PAD = 0.19, 0.29

ly = pya.Layout()
ly.dbu = 0.001
top = ly.create_cell('dcore')
li = {k: ly.layer(*v) for k, v in LAYER.items()}


def box(layer, x0, y0, x1, y1):
    x0, y0, x1, y1 = (round(v / 0.005) * 0.005 for v in (x0, y0, x1, y1))     # 5 nm grid
    top.shapes(li[layer]).insert(pya.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def sq(layer, x, y, a):
    box(layer, x - a / 2, y - a / 2, x + a / 2, y + a / 2)


def via(n, x, y, pad=PAD):
    cut, lo, hi = VIAS[n]
    sq(cut, x, y, CUT)
    sq(lo, x, y, 0.31 if n == 1 else pad)      # M1.d: 0.09 um2
    sq(hi, x, y, pad)


def pcell(name, **par):
    c = ly.create_cell(name, 'SG13_dev', {k: str(v) for k, v in par.items()})
    if c is None:
        sys.exit('layout: no PCell %s' % name)
    return c


def shapes_of(c, layer):
    out, it = [], c.begin_shapes_rec(li[layer])
    while not it.at_end():
        out.append(it.shape().dbbox().transformed(it.dtrans()))
        it.next()
    return out


# ---- the schematic ----
def value(s):
    m = re.fullmatch(r'([-+0-9.eE]+)([a-zA-Z]*)', s)
    scale = {'': 1e6, 'u': 1, 'n': 1e-3, 'p': 1e-6, 'f': 1e-9, 'm': 1e3}
    return float(m.group(1)) * scale[m.group(2).lower()[:1]]


def read_spice(path, name):
    lines, body, inside = [], [], False
    for raw in open(path):
        s = raw.split(';')[0].rstrip()
        if s.startswith('+') and lines:
            lines[-1] += ' ' + s[1:]
        elif s and not s.startswith('*'):
            lines.append(s)
    ports, dev = None, {}
    for s in lines:
        t = s.split()
        if t[0].lower() == '.subckt' and t[1] == name:
            ports, inside = t[2:], True
        elif t[0].lower() == '.ends':
            inside = False
        elif inside and t[0][0] in 'xX':
            model = next((i for i, x in enumerate(t) if x in MODELS), None)
            if model is None:
                sys.exit('layout: %s: %s has no model that the script draws (%s)' % (path, t[0], ', '.join(MODELS)))
            par = {k: v for k, v in (x.split('=') for x in t[model + 1:])}
            dev[t[0].lower()] = (t[model], t[1:model], par)
            body.append(t[0].lower())
        elif inside and not t[0].startswith('.'):
            sys.exit('layout: %s: element %s cannot be drawn' % (path, t[0]))
    if ports is None:
        sys.exit('layout: %s has no subcircuit %s' % (path, name))
    return ports, dev, body


MODELS = ('sg13_lv_nmos', 'sg13_lv_pmos', 'rppd', 'rhigh', 'cap_cmim')


# ---- items: drawn at (x0, y0); extents (xl, yb, xr, yt); terminals (dx, dy, net, level) ----
class Mos:
    def __init__(self, model, nets, w, l, ng):
        self.pmos = model.endswith('pmos')
        self.c = pcell('pmos' if self.pmos else 'nmos', w='%gu' % w, l='%gu' % l, ng=ng)
        strips = sorted({(round(b.left, 3), b) for b in shapes_of(self.c, 'Metal1')}, key=lambda t: t[0])
        self.strips = [b for _, b in strips]
        poly = shapes_of(self.c, 'GatPoly')
        act = max(shapes_of(self.c, 'Activ'), key=lambda b: b.area())
        self.h, self.ar = act.top, act.right
        self.ptop = max(b.top for b in poly)
        self.pright = max(b.right for b in poly)
        d, g, s = nets[:3]
        self.gy = self.ptop + 0.13
        self.terms = [(-0.70, self.gy, g, 1)]
        for i, b in enumerate(self.strips):
            self.terms.append((b.center().x, PAD / 2, s if i % 2 == 0 else d, 1))
        self.ext = (-0.95, -0.35, self.ar + 0.35, self.ptop + 0.33)

    def draw(self, x0, y0):
        top.insert(pya.DCellInstArray(self.c.cell_index(), pya.DTrans(x0, y0)))
        box('GatPoly', x0 - 0.85, y0 + self.ptop - 0.02, x0 + self.pright, y0 + self.ptop + 0.28)
        sq('Cont', x0 - 0.70, y0 + self.gy, 0.16)


class Tap:
    def __init__(self, net, n):
        self.c = pcell('ntap1' if n else 'ptap1', w='1u', l='1u')
        self.terms = [(0.5, 0.5, net, 1)]
        self.ext = (-0.3, -0.3, 1.3, 1.3)
        self.pmos = n

    def draw(self, x0, y0):
        top.insert(pya.DCellInstArray(self.c.cell_index(), pya.DTrans(x0, y0)))


class Res:
    def __init__(self, model, nets, w, l):
        self.c = pcell(model, w='%gu' % w, l='%gu' % l, b='0')
        self.w, self.l = w, l
        self.terms = [(w / 2, -0.28, nets[0], 1), (w + 0.6, l + 0.28, nets[1], 1)]
        self.ext = (-0.3, -0.7, w + 0.9, l + 0.7)
        self.pmos = False

    def draw(self, x0, y0):
        top.insert(pya.DCellInstArray(self.c.cell_index(), pya.DTrans(x0, y0)))
        box('Metal1', x0 + self.w / 2, y0 + self.l + 0.13, x0 + self.w + 0.6 + PAD / 2, y0 + self.l + 0.43)


class Cap:
    def __init__(self, nets, w, l):
        self.c = pcell('cmim', w='%gu' % w, l='%gu' % l)
        self.w, self.l = w, l
        self.tx = w - 2.0 if w > 8 else w / 2        # top plate's stack, clear of the bottom's at x = 0
        self.terms = [(self.tx, -3.9, nets[0], 2), (0.0, -2.7, nets[1], 2)]
        self.ext = (-0.6, -4.7, max(w + 0.6, self.tx + 1.0), l + 0.6)
        self.pmos = False

    def draw(self, x0, y0):
        top.insert(pya.DCellInstArray(self.c.cell_index(), pya.DTrans(x0, y0)))
        w = self.w
        box('Metal5', x0 - 0.3, y0 - 0.3, x0 + 0.3, y0 - 3.0)                # bottom plate's tab
        for n in (4, 3, 2):
            via(n, x0, y0 - 2.7, 0.4)                      # M3.d, M4.d: 0.144 um2
        tx = x0 + self.tx
        box('TopMetal1', tx - 1.0, y0 + min(self.l / 2, 1.0), tx + 1.0, y0 - 4.6)   # into the plate
                                                           # (the PCell insets a small one's)
        sq('TopVia1', tx, y0 - 3.9, 0.42)
        sq('Metal5', tx, y0 - 3.9, 0.62)
        for n in (4, 3, 2):
            via(n, tx, y0 - 3.9, 0.4)


# ---- rows, channels, trunks ----
class Router:
    def __init__(self):
        self.y = 0.0              # top of the next row's band
        self.tracks = {}          # net -> [(y, xmin, xmax)]
        self.m4pads = []          # (x, y) of the MIM stacks' M4 pads, which trunks must avoid
        self.xmax = 0.0
        self.want = {}            # net -> trunk's x, where not the median of its drops
        self.even = set()         # nets whose trunks end at one height
        self.lone = set()         # nets whose trunks have no trunk beside them

    def place(self, items, x0, pitch, ytop):
        y0 = round((ytop - max(i.ext[3] for i in items)) / 0.005) * 0.005
        x, terms = x0, []
        for i in items:
            xi = x - i.ext[0] + (getattr(i, 'slot', 0.0) if pitch else 0.0)
            xi = round(xi / 0.005) * 0.005                       # 5 nm grid
            i.draw(xi, y0)
            terms += [(xi + dx, y0 + dy, net, lev) for dx, dy, net, lev in i.terms]
            self.m4pads += [(xi + dx, y0 + dy) for dx, dy, _, lev in i.terms if lev == 2]   # stacks
            x += pitch if pitch else i.ext[2] - i.ext[0] + GAP
        if any(i.pmos for i in items):                           # one well a PMOS row
            box('NWell', x0 - 0.4, y0 - 0.6, x, y0 + max(getattr(i, 'h', 1.0) for i in items) + 0.6)
        self.xmax = max(self.xmax, x)
        return terms, y0, y0 + min(i.ext[1] for i in items)

    def channel(self, terms, ytop, span, tp, flip, rank=lambda n: n in ('vss', 'vdd')):
        nets = sorted({t[2] for t in terms}, key=lambda n: (rank(n), n), reverse=flip)
        nets = sorted(nets, key=rank)                             # by rank; in a rank, flipped or not
        ty = {n: ytop - 0.8 - tp * k for k, n in enumerate(nets)}
        for xt, yt, net, lev in terms:
            if lev == 1:
                via(1, xt, yt)
            box('Metal2', xt - PAD / 2, ty[net], xt + PAD / 2, yt)
            via(2, xt, ty[net])
        for n in nets:
            xs = [t[0] for t in terms if t[2] == n] + (list(span) if span else [])
            self.tracks.setdefault(n, []).append([ty[n], min(xs), max(xs)])
        return below(ytop, len(nets), tp)

    def row(self, items, x0=0.0, pitch=None, span=None, tp=PITCH, flip=False):
        terms, y0, yb = self.place(items, x0, pitch, self.y)
        self.y = self.channel(terms, yb, span, tp, flip)

    def pair(self, upper, lower, pitch, span, tp, flip):
        """Two rows on one channel: the upper row's drops go down to it, the lower row's up."""
        t1, _, yb = self.place(upper, 0.0, pitch, self.y)
        nets = {t[2] for t in t1 + [t for i in lower for t in i.terms]}
        ybot = below(yb, len(nets), tp)
        t2, _, yb2 = self.place(lower, 0.0, pitch, ybot)
        rank = lambda n: {'vss': 0, 'vdd': 4}.get(n, 1 if n.startswith('gn') else 3 if n.startswith('gp') else 2)  # noqa: E731
        if self.channel(t1 + t2, yb, span, tp, flip, rank) != ybot:      # each row's own nets nearest it
            sys.exit('layout: a paired channel does not hold its nets')
        self.y = yb2 - 1.5

    def finish(self, ports):
        cols = {}                                    # column -> [(ylo, yhi)]
        x_left = -20 * PITCH
        for net in sorted(self.tracks, key=lambda n: -len(self.tracks[n])):
            tr = self.tracks[net]
            if len(tr) < 2 and net not in ports:
                for y, a, b in tr:
                    track(y, a, b)
                continue
            ylo, yhi = min(t[0] for t in tr), max(t[0] for t in tr)
            if net in self.even:                  # trunks of one length: to the lowest of the set
                ylo = min(t[0] for n in self.even for t in self.tracks[n])
            want = self.want.get(net, sorted(x for t in tr for x in t[1:])[len(tr)])
            best = None
            for k in range(int(x_left / PITCH), int((self.xmax + 40) / PITCH)):
                cx = k * PITCH
                near = (k - 1, k, k + 1) if net in self.lone else (k,)
                if any(a < yhi + 1 and b > ylo - 1 for j in near for a, b in cols.get(j, [])):
                    continue
                if any(abs(px - cx) < 0.6 and ylo - 0.5 < py < yhi + 0.5 for px, py in self.m4pads):
                    continue
                if best is None or abs(cx - want) < abs(best - want):
                    best = cx
            if best is None:
                sys.exit('layout: no free M4 column for the trunk of %s' % net)
            k = int(round(best / PITCH))
            for j in ((k - 1, k, k + 1) if net in self.lone else (k,)):
                cols.setdefault(j, []).append((ylo, yhi + (3 if net in ports else 0)))
            for y, a, b in tr:
                track(y, min(a, best), max(b, best))
                via(3, best, y)
            y1 = max(yhi + (2.5 if net in ports else 0), ylo + 0.6)
            box('Metal4', best - PAD / 2, ylo - PAD / 2, best + PAD / 2, y1)
            if net in ports:
                box('M4pin', best - PAD / 2, yhi + 1.5, best + PAD / 2, yhi + 2.5)
                top.shapes(li['M4text']).insert(pya.DText(net, best, yhi + 2.0))


def below(ytop, n, tp):
    """The bottom of a channel of n tracks, tp apart, under ytop."""
    return ytop - 0.8 - tp * (n - 1) - 1.1


def track(y, a, b):
    c, h = (a + b) / 2, max(b - a + PAD, 0.6) / 2    # M3.d
    box('Metal3', c - h, y - PAD / 2, c + h, y + PAD / 2)


def write(path):
    top.flatten(True)
    t = ly.find_layer(63, 0)                          # PCells' TEXT annotations
    if t is not None:
        top.clear(t)
    for c in list(ly.each_cell()):
        if c.cell_index() != top.cell_index():
            ly.delete_cell(c.cell_index())
    os.makedirs(os.path.dirname(path) or '.', exist_ok=True)
    ly.write(path)


# ---- dcore ----
CELLS = (1, 2, 3, 5, 6, 7)       # Gm cells: 5a 7 5b on outp, 5a 7 5b on outn
HALF = {'n': (9.0, 5), 'p': (3.5, 1)}   # half unit: w (um), fingers
ROWS, COLS = 4, 17               # 68 half-unit slots, point-symmetric pairs (r, c) ~ (3-r, 16-c)


def centroid_map(counts):
    left = dict(counts)
    seq = []
    for _ in range(sum(counts.values())):
        k = max(CELLS, key=lambda c: (left[c] / counts[c], -CELLS.index(c)))
        seq.append(k)
        left[k] -= 1
    path = [(0, c) for c in range(COLS)] + [(1, c) for c in reversed(range(COLS))]
    grid = {}
    for (r, c), k in zip(path, seq):
        grid[(r, c)] = grid[(ROWS - 1 - r, COLS - 1 - c)] = k
    return grid


def main():
    spice = sys.argv[1] if len(sys.argv) > 1 else 'cells/dcore.spice'
    out = sys.argv[2] if len(sys.argv) > 2 else 'build/layout/dcore.gds'
    ports, dev, order = read_spice(spice, 'dcore')
    def mos(n):                                   # pieces of at most ~16 um, for the taps (LU.a, LU.b)
        m, nets, par = dev[n]
        w, l, ng = value(par['w']), value(par['l']), int(par.get('ng', 1))
        one = Mos(m, nets, w, l, ng)
        k = -(-int(one.ext[2] - one.ext[0]) // 16)
        while ng % k:
            k += 1
        return [one] if k == 1 else [Mos(m, nets, w / k, l, ng // k) for _ in range(k)]
    counts, gate = {}, {}
    for k in CELLS:
        for t in 'np':
            m, nets, par = dev['xg%s%d' % (t, k)]
            w, ng = value(par['w']), int(par['ng'])
            hw, hf = HALF[t]
            if abs(w / hw - round(w / hw)) > 1e-6 or ng != round(w / hw) * hf:
                sys.exit('layout: xg%s%d is not a whole number of half units (%g um, %d fingers)' % (t, k, hw, hf))
            counts.setdefault(k, round(w / hw))
            if counts[k] != round(w / hw):
                sys.exit('layout: cell %d has unequal NMOS and PMOS unit counts' % k)
            gate[(t, k)] = nets
    grid = centroid_map({k: counts[k] // 2 for k in CELLS})
    r = Router()
    pitch = 5.9                                  # slot: NMOS half unit, then PMOS half unit 4.0 um on,
    width = pitch * (COLS + 8)                   # so that their drops never share an x
    r.lone = {gate[(t, k)][i] for t in 'np' for k in CELLS for i in (0, 1)}   # x and gate buses:
    r.want = dict.fromkeys(r.lone, width + 1.0)  # trunks beside the array, none over drops
    r.even = {gate[('n', k)][0] for k in CELLS}
    for row in range(ROWS):
        rows = {}
        for t, rail in (('n', 'vss'), ('p', 'vdd')):
            model = 'sg13_lv_%smos' % t
            dummy = lambda: Mos(model, [rail] * 3, HALF[t][0], 0.13, HALF[t][1])  # noqa: E731
            items = [Tap(rail, t == 'p'), dummy()]
            for c in range(COLS):
                k = grid[(row, c)]
                items.append(Mos(model, gate[(t, k)], HALF[t][0], 0.13, HALF[t][1]))
                if c in (3, 7, 8, 12):                # taps, symmetric about the centre
                    items.append(Tap(rail, t == 'p'))
            items += [dummy(), Tap(rail, t == 'p')]
            for i in items:
                i.slot = 4.0 if t == 'p' else 0.0
            rows[t] = items
        r.pair(rows['n'], rows['p'], pitch, (0.0, width), 1.2, row >= ROWS // 2)   # NMOS and PMOS
        # half units on one channel; tracks array-wide, 0.9 um apart, mirrored in the mirrored rows
    drawn = {'xg%s%d' % (t, k) for t in 'np' for k in CELLS}
    bal = [n for n in order if n.startswith('xcb')]       # x-node ballast of the 7-unit cells
    if bal:
        r.row([Cap(dev[n][1], value(dev[n][2]['w']), value(dev[n][2]['l'])) for n in bal], width / 3)
        drawn |= set(bal)
    rows = [['xsp%d%d' % (k, j) for j in range(8)] + ['xrtp%d' % k, 'xrtn%d' % k] +   # a cell a row:
            ['xsn%d%d' % (k, j) for j in range(8)] for k in CELLS]    # re-timing amid its steering bank
    for names in rows:
        items = fill([p for n in names for p in mos(n)])
        w = sum(i.ext[2] - i.ext[0] + GAP for i in items)
        r.row(items, (width - w) / 2)
        drawn |= set(names)
    rest = [n for n in order if n not in drawn]
    groups = [[n for n in rest if dev[n][0] == 'sg13_lv_nmos'], [n for n in rest if dev[n][0] == 'sg13_lv_pmos'],
              [n for n in rest if dev[n][0] in ('rppd', 'rhigh')], [n for n in rest if dev[n][0] == 'cap_cmim']]
    for g in groups:
        items = []
        for n in g:
            m, nets, par = dev[n]
            if m == 'cap_cmim':
                it = Cap(nets, value(par['w']), value(par['l']))
            elif m in ('rppd', 'rhigh'):
                it = Res(m, nets, value(par['w']), value(par['l']))
            else:
                it = mos(n)
            for it in (it if isinstance(it, list) else [it]):
                wid = sum(i.ext[2] - i.ext[0] + GAP for i in items)
                if items and wid + it.ext[2] - it.ext[0] > width * (0.8 if isinstance(it, Mos) else 1.6):
                    r.row(fill(items))
                    items = []
                items.append(it)
        if items:
            r.row(fill(items))
    r.finish(set(ports))
    write(out)


def fill(items):
    if not isinstance(items[0], Mos):
        return items
    p = items[0].pmos
    rail = 'vdd' if p else 'vss'
    out, run = [Tap(rail, p)], 0.0
    for i in items:
        wi = i.ext[2] - i.ext[0] + GAP
        if run + wi > 16:
            out.append(Tap(rail, p))
            run = 0.0
        out.append(i)
        run += wi
    return out + [Tap(rail, p)]


if __name__ == '__main__':
    main()
