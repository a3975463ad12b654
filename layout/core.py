# Straight straps only: M1 to the S/D strips, M2 along each column of units, M3 tracks in a
# channel, M4 drops from a column's end to its track. Units that share a gate are stacked in a
# column, their gate polys overlapping into one sheet contacted at one end.
import os
import pya

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUT_DIR = os.path.join(ROOT, 'build', 'layout')

# Unit counts of the schematics (cells/preamp.spice, cells/shaper.spice)
N_CF = 2            # Cf units
N_CPZ = 112         # Cpz units, N x Cf
N_MPZ = 112         # Mpz units, 2N copies of Mf's unit
N_MF = 2            # Mf units, at the centre of the Mpz array
N_BAL = 38          # balance units (Mf's device, drains on VDD), a column right of the array
MPZ_COLS = 3        # Mpz/Mf array columns; the middle one holds Mf
N_MIN = 7           # CSA input PMOS units
N_MCP = 7           # CSA PMOS cascode units
N_MSN = 35          # CSA NMOS sink units
N_MCN = 35          # CSA NMOS cascode units
CPZ_COLS = 8        # Cpz array: 8 columns x 14 rows, Cf below the middle of its lower edge
N_M4 = 10           # integrator sink units, and cascode units, one on each
N_RF = 5            # Rf pieces in the schematic (210 um each)
RF_SPLIT = 8        # each drawn as this many straight rhigh bars in series (LVS merges them):
                    # 40 bars of 26 um make a near-square well, the least edge for its area
RF_L = 210.0 / RF_SPLIT
C2_SIDE = 4.6       # C2's cap_cmim side (cells/shaper.spice, shaper_rc)
CINT_SIDE = 44.5    # Cint's cap_cmim side (cells/shaper.spice, shaper_blr)
RF_PITCH = 0.7      # Rf's bar pitch: the poly space the kit allows, a smaller well on X
RING_GAP = 1.8      # dummy MIM ring to the live MIMs: keeps TopMetal1 1.64 um apart
MID_PITCH = 1.0     # shaper's S/D channel track pitch: 0.7 um gaps keep X off SHI's tracks
INNER = 2.0         # middle Mpz column: SHI drains leave inward, over the gate, to a line there
SHIELD = 0.6        # FB's line to each VSS shield line beside it
PORTS = {'preamp': 'VDD VSS IN FB OUT SHI VBN VCN VBP VCP VGF'.split(),
         'shaper': 'VDD VSS SHI SHF BLR SHO VREF VBN VCN VBP VCP FAST'.split()}

# Layers (GDS layer, datatype)
LY = {'Activ': (1, 0), 'GatPoly': (5, 0), 'Cont': (6, 0), 'nSD': (7, 0), 'M1': (8, 0), 'M2': (10, 0),
      'pSD': (14, 0), 'V1': (19, 0), 'V2': (29, 0), 'M3': (30, 0), 'NWell': (31, 0), 'MIM': (36, 0),
      'V3': (49, 0), 'M4': (50, 0), 'V4': (66, 0), 'M5': (67, 0), 'TV1': (125, 0), 'TM1': (126, 0)}
METAL = ['M1', 'M2', 'M3', 'M4', 'M5']
VIA = {1: 'V1', 2: 'V2', 3: 'V3', 4: 'V4'}

layout = None
lib = None
_pcells = {}


def new_layout():
    global layout, lib, _pcells
    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = 'sg13g2'
    lib = pya.Library.library_by_name('SG13_dev')
    _pcells = {}
    return layout


def layer(name):
    return layout.layer(*LY[name])


def snap(v):
    return round(v / 0.005) * 0.005


def box(cell, name, x1, y1, x2, y2):
    x1, y1, x2, y2 = snap(x1), snap(y1), snap(x2), snap(y2)
    cell.shapes(layer(name)).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def pcell(name, **params):
    """One kit PCell variant, generated once (parameters as strings)."""
    key = (name, tuple(sorted(params.items())))
    if key not in _pcells:
        decl = lib.layout().pcell_declaration(name)
        pv = {p.name: p.default for p in decl.get_parameters()}
        pv.update(params)
        _pcells[key] = layout.create_cell(name, 'SG13_dev', pv)
    return _pcells[key]


def place(cell, child, x, y, mirror=False):
    x, y = snap(x), snap(y)
    t = pya.DTrans(pya.DTrans.M90, x, y) if mirror else pya.DTrans(x, y)
    cell.insert(pya.DCellInstArray(child.cell_index(), t))


def via(cell, x, y, lo, hi, pad=0.40):
    """Via stack from metal lo to hi (1 = M1) at (x, y), with landing pads."""
    x, y = snap(x), snap(y)
    for m in range(lo, hi):
        box(cell, VIA[m], x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    for m in range(lo, hi + 1):
        p = 0.30 if m == 1 else pad
        box(cell, METAL[m - 1], x - p / 2, y - p / 2, x + p / 2, y + p / 2)


def wire(cell, name, x1, y1, x2, y2, w=0.30):
    """Straight strap of width w from (x1, y1) to (x2, y2); horizontal or vertical."""
    h = w / 2
    x1, y1, x2, y2 = snap(x1), snap(y1), snap(x2), snap(y2)
    if abs(y1 - y2) < 1e-6:
        box(cell, name, min(x1, x2) - h, y1 - h, max(x1, x2) + h, y1 + h)
    else:
        box(cell, name, x1 - h, min(y1, y2) - h, x1 + h, max(y1, y2) + h)


def label(cell, name, text, x, y):
    """Port label on metal, in the top cell (text and pin purpose)."""
    num, _ = LY[name]
    cell.shapes(layout.layer(num, 25)).insert(pya.DText(text, x, y))
    cell.shapes(layout.layer(num, 2)).insert(pya.DBox(x - 0.1, y - 0.1, x + 0.1, y + 0.1))


class Net:
    """Terminals of one net at M2 (x, y) points, joined by an M3 track and M4 drops."""

    def __init__(self):
        self.points = []


def column(cell, kind, w, l, x0, y0, units, mirror=False, gate='bottom'):
    """Stack of units (dicts with s, d, and optional alt, dummy) sharing one gate sheet.

    Activ spans x0..x0+a; S strip at the left (right if mirror). M2 lines run along the S strip
    and the D strip; an 'alt' unit's drain leaves by M1 to a second line 0.5 um outside the D line.
    Returns the lines {net: (x, ylo, yhi)} and the gate bar (x1, x2, y)."""
    a = l + 0.68
    pitch = w + 0.26
    dev = pcell('nmos' if kind == 'n' else 'pmos', w='%gu' % w, l='%gu' % l, ng='1')
    sx = x0 + (a - 0.15 if mirror else 0.15)
    dx = x0 + (0.15 if mirror else a - 0.15)
    out = -1 if mirror else 1                      # direction from S to D
    lines = {}

    def on_line(key, x, y):
        lo = lines.get(key, (x, y, y))
        lines[key] = (x, min(lo[1], y), max(lo[2], y))

    n = len(units)
    for i, u in enumerate(units):
        yb = y0 + i * pitch
        yc = yb + w / 2
        place(cell, dev, x0 + a if mirror else x0, yb, mirror)
        via(cell, sx, yc, 1, 2)
        on_line(('s', u['s']), sx, yc)
        if u.get('dummy'):
            # drain tied to source by an M1 loop past the end of the column
            ye = yb + w + 0.26 if i == n - 1 else yb - 0.26
            box(cell, 'M1', sx - 0.08, yc, sx + 0.08, ye)
            box(cell, 'M1', dx - 0.08, yc, dx + 0.08, ye)
            box(cell, 'M1', min(sx, dx) - 0.08, ye - 0.08, max(sx, dx) + 0.08, ye + 0.08)
        elif u.get('inner'):
            xa = dx - out * INNER                   # over the gate, away from the D strip's side
            box(cell, 'M1', min(dx, xa) - 0.08, yc - 0.08, max(dx, xa) + 0.08, yc + 0.08)
            via(cell, xa, yc, 1, 2)
            on_line(('i', u['d']), xa, yc)
        elif u.get('alt'):
            xa = dx + out * 0.65
            box(cell, 'M1', min(dx, xa) - 0.08, yc - 0.08, max(dx, xa) + 0.08, yc + 0.08)
            via(cell, xa, yc, 1, 2)
            on_line(('a', u['d']), xa, yc)
        else:
            via(cell, dx, yc, 1, 2)
            on_line(('d', u['d']), dx, yc)
    for (_, net), (x, ylo, yhi) in lines.items():
        wire(cell, 'M2', x, ylo, x, yhi)
    # gate sheet contact: poly past the dummy loops, a row of contacts, M1 bar, Via1 to an M2 bar
    gx1, gx2 = x0 + 0.34, x0 + a - 0.34
    ytop = y0 + (n - 1) * pitch + w
    if gate == 'bottom':
        yg = y0 - 0.74
        box(cell, 'GatPoly', gx1, yg - 0.15, gx2, y0)
    else:
        yg = ytop + 0.74
        box(cell, 'GatPoly', gx1, ytop, gx2, yg + 0.15)
    ncont = max(1, int((gx2 - gx1 - 0.14 + 0.18) / 0.36))
    span = ncont * 0.36 - 0.18
    cx0 = snap((gx1 + gx2) / 2 - span / 2)
    for k in range(ncont):
        box(cell, 'Cont', cx0 + k * 0.36, yg - 0.08, cx0 + k * 0.36 + 0.16, yg + 0.08)
    box(cell, 'M1', min(cx0 - 0.05, (gx1 + gx2) / 2 - 0.15), yg - 0.15,
        max(cx0 + span + 0.05, (gx1 + gx2) / 2 + 0.15), yg + 0.15)
    nv = max(1, int((gx2 - gx1) / 1.0))
    for k in range(nv):
        xv = snap(gx1 + (gx2 - gx1) * (k + 0.5) / nv)
        box(cell, 'V1', xv - 0.095, yg - 0.095, xv + 0.095, yg + 0.095)
    box(cell, 'M2', min(gx1, (gx1 + gx2) / 2 - 0.2), yg - 0.15, max(gx2, (gx1 + gx2) / 2 + 0.2), yg + 0.15)
    return {'lines': {net: v for (_, net), v in lines.items()}, 'keys': lines,
            'gate': (gx1, gx2, yg), 'x0': x0, 'x1': x0 + a, 'y0': y0, 'y1': ytop}


def drop(cell, x, y, ytrack, lo=2):
    """From an M<lo> point up to M4, down M4 to a track, Via3 onto the M3 track."""
    via(cell, x, y, lo, 4)
    wire(cell, 'M4', x, y, x, ytrack)
    via(cell, x, ytrack, 3, 4)


def track(cell, net_x, y, name='M3'):
    xs = sorted(net_x)
    wire(cell, name, xs[0] - 0.2, y, xs[-1] + 0.2, y)


def ptap(cell, x, y, n=1):
    """n ptap1 units in a row at (x, y), their M1 joined; returns the M1 centre."""
    t = pcell('ptap1', w='1u', l='1u')
    for k in range(n):
        place(cell, t, x + k * 1.4, y)
    box(cell, 'M1', x + 0.08, y + 0.08, x + (n - 1) * 1.4 + 0.92, y + 0.92)
    return x + ((n - 1) * 1.4 + 1.0) / 2, y + 0.5


def ntap(cell, x, y):
    place(cell, pcell('ntap1', w='1u', l='1u'), x, y)
    return x + 0.5, y + 0.5


def mim(cell, x, y, w=1.77):
    place(cell, pcell('cmim', w='%gu' % w, l='%gu' % w), x, y)


def mim_row(n, x1, x2):
    """n MIM origins from x1 to x2 (last origin), at least 2.37 um apart."""
    if n == 1:
        return [x1]
    return [snap(x1 + k * (x2 - x1) / (n - 1)) for k in range(n)]


def preamp():
    top = layout.create_cell('preamp')
    g = {}                                         # net -> list of M2 terminal points
    lab = {}

    def term(net, x, y, lo=2):
        g.setdefault(net, []).append((x, y, lo))

    # --- Mf and Mpz: MPZ_COLS columns of w=0.5u l=10u units, a dummy at each end of every column,
    # Mf's two units at the centre rows of the middle column (common centroid), drains on FB.
    # The middle column's SHI drains leave inward to a line over the gate, so that FB's line in the
    # gap to the left column has only VSS shields beside it: charge from SHI onto FB is fed back
    # into the CSA's input, and 5 fF of it cost 15 % of gain.
    rows = (N_MPZ + N_MF) // MPZ_COLS
    xs = [0.0, 12.3, 24.06]                         # col0 | SHI, VSS, FB, VSS lines | col1 | col2
    cols = []
    for c in range(MPZ_COLS):
        mid = c == MPZ_COLS // 2
        units = [{'s': 'OUT', 'd': 'SHI', 'dummy': True}]
        for r in range(rows):
            mf = mid and r in (rows // 2 - 1, rows // 2)
            units.append({'s': 'OUT', 'd': 'FB' if mf else 'SHI', 'alt': mf, 'inner': mid and not mf})
        units.append({'s': 'OUT', 'd': 'SHI', 'dummy': True})
        cols.append(column(top, 'n', 0.5, 10, xs[c], 0.0, units, mirror=(c == 1)))
    ytop = cols[0]['y1']
    y_shi = ytop + 0.9
    for col in cols:
        x, ylo, yhi = col['lines']['SHI']
        wire(top, 'M2', x, yhi, x, y_shi)
        via(top, x, y_shi, 2, 3)
        x, ylo, yhi = col['lines']['OUT']
        term('OUT', x, ylo)
        gx1, gx2, yg = col['gate']
        term('VGF', (gx1 + gx2) / 2, yg)
    # FB leaves Mf's two drains straight up to M4 and rises on M4 to Cf: no FB line on M2 beside
    # the SHI lines; the VSS shields on M2 keep their fringe off it
    xfb, ylo, yhi = cols[1]['lines']['FB']
    y_fb = (ylo + yhi) / 2
    via(top, xfb, y_fb, 2, 4)
    lab['FB'] = ('M2', xfb, ylo)
    for xsd in (xfb - SHIELD, xfb + SHIELD):             # FB's VSS shields, joined below its line
        wire(top, 'M2', xsd, ylo - 2.0, xsd, y_shi + 1.2, w=0.24)
        via(top, xsd, ylo - 2.0, 2, 3)
    wire(top, 'M3', xfb - SHIELD, ylo - 2.0, xfb + SHIELD, ylo - 2.0)
    term('VSS', xfb + SHIELD, ylo - 2.0)
    # substrate ties left and right of the array
    xtr = cols[2]['x1'] + 1.56
    for k in range(5):
        ptap(top, -2.2, 2.0 + k * 7.0)
    box(top, 'M1', -1.95, 2.0, -1.45, 31.0)
    term('VSS', -1.8, 2.3, 1)
    for k in range(5):
        ptap(top, xtr, 2.0 + k * 7.0)
    box(top, 'M1', xtr + 0.25, 2.0, xtr + 0.75, 31.0)
    term('VSS', xtr + 0.5, 2.3, 1)
    # balance units: one column right of the ties, a dummy at each end, drains on VDD
    xb0 = xtr + 2.2
    units = ([{'s': 'OUT', 'd': 'VDD', 'dummy': True}] + [{'s': 'OUT', 'd': 'VDD'}] * N_BAL
             + [{'s': 'OUT', 'd': 'VDD', 'dummy': True}])
    bal = column(top, 'n', 0.5, 10, xb0, 0.0, units)
    x, ylo, yhi = bal['lines']['OUT']
    term('OUT', x, ylo)
    x, ylo, yhi = bal['lines']['VDD']
    term('VDD', x, ylo)
    gx1, gx2, yg = bal['gate']
    term('VGF', (gx1 + gx2) / 2, yg)
    xtb = bal['x1'] + 1.0
    for k in range(4):
        ptap(top, xtb, 2.0 + k * 7.0)
    box(top, 'M1', xtb + 0.25, 2.0, xtb + 0.75, 24.0)
    term('VSS', xtb + 0.5, 2.3, 1)

    # --- MIM array: Cpz grid of CPZ_COLS columns (bottom plates one M5 sheet = SHI, top plates one TM1
    # sheet = OUT); Cf below the middle of its lower edge, right above FB, its own M5 island inside
    # a VSS M5 guard on three sides (the ring's bottom row is the fourth); a ring of dummies
    # (plates shorted, on VSS) 1.8 um outside, open at the lower right for OUT.
    p = 2.37
    crow = N_CPZ // CPZ_COLS
    x_cf = xfb - 0.885
    gx = x_cf - (CPZ_COLS // 2 - 1) * p
    y_ring0 = y_shi + 1.9
    y_cf = y_ring0 + 1.77 + RING_GAP
    gy = y_cf + 1.77 + 1.45 + 1.0
    gx2, gy2 = gx + (CPZ_COLS - 1) * p + 1.77, gy + (crow - 1) * p + 1.77
    for i in range(CPZ_COLS):
        for j in range(crow):
            mim(top, gx + i * p, gy + j * p)
    box(top, 'M5', gx - 0.6, gy - 0.6, gx2 + 0.6, gy2 + 0.6)
    box(top, 'TM1', gx + 0.065, gy + 0.065, gx2 - 0.065, gy2 - 0.065)
    for k in range(N_CF):                                  # Cf, top plates one TM1 strip
        mim(top, x_cf + k * p, y_cf)
    box(top, 'TM1', x_cf + 0.065, y_cf + 0.065, x_cf + (N_CF - 1) * p + 1.705, gy + 1.0)
    wire(top, 'M4', xfb, y_fb, xfb, y_cf - 0.3, w=0.2)
    via(top, xfb, y_cf - 0.3, 4, 5)
    ix1, ix2, iy2, yr0 = x_cf - 0.6, x_cf + (N_CF - 1) * p + 2.37, y_cf + 2.37, y_ring0 + 2.0
    box(top, 'M5', ix1 - 0.85, yr0, ix1 - 0.4, iy2 + 0.85)
    box(top, 'M5', ix2 + 0.4, yr0, ix2 + 0.85, iy2 + 0.85)
    box(top, 'M5', ix1 - 0.85, iy2 + 0.4, ix2 + 0.85, iy2 + 0.85)
    # SHI: the left column's line and the two others' reach the sheet on separate M3 tracks and
    # M4 risers, so that FB's line rises between them and crosses no SHI metal
    x0s, x1s, x2s = (col['lines']['SHI'][0] for col in cols)
    xl = x_cf - 2 * p + 0.9
    wire(top, 'M3', xl, y_shi, x0s, y_shi)
    wire(top, 'M3', x1s, y_shi, x2s, y_shi)
    lab['SHI'] = ('M3', x2s, y_shi)
    for xr in (xl, x_cf + 2 * p + 0.9, x_cf + 4 * p + 0.9):
        via(top, xr, y_shi, 3, 4)
        wire(top, 'M4', xr, y_shi, xr, gy - 0.3)
        via(top, xr, gy - 0.3, 4, 5)
    # dummy ring
    rx1, rx2 = gx - RING_GAP - 1.77, gx2 + RING_GAP
    ry1, ry2 = y_ring0, gy2 + RING_GAP
    nb = int((rx2 - rx1) / p) + 1
    nside = int((ry2 - ry1) / p) + 1
    bottom = mim_row(nb, rx1, rx2)
    side = mim_row(nside, ry1, ry2)
    ring = []
    cut_x = gx2 - 3 * p                                     # opening at the lower right
    cut_y = gy + 1 * p
    ring += [(x, ry1) for x in bottom if x < cut_x]
    ring += [(x, ry2) for x in bottom]
    ring += [(rx1, y) for y in side[1:-1]]
    ring += [(rx2, y) for y in side[1:-1] if y > cut_y]
    for (x, y) in ring:
        mim(top, x, y)
    xb = max(x for x, y in ring if y == ry1)
    yr = min(y for x, y in ring if x == rx2)
    tm = [(rx1, ry1, xb + 1.77, ry1 + 1.77), (rx1, ry2, rx2 + 1.77, ry2 + 1.77),
          (rx1, ry1, rx1 + 1.77, ry2 + 1.77), (rx2, yr, rx2 + 1.77, ry2 + 1.77)]
    for (a, b, c, d) in tm:
        box(top, 'M5', a - 0.6, b - 0.6, c + 0.6, d + 0.6)
        box(top, 'TM1', a + 0.065, b + 0.065, c - 0.065, d - 0.065)
    # ring plates shorted at its two open ends (TopVia1 on an M5 and TM1 tab), tied to VSS there
    tx, ty = xb + 0.885, ry1 - 1.2                          # tab below the bottom row's end
    box(top, 'TM1', xb + 0.065, ty - 0.7, xb + 1.705, ry1 + 1.0)
    box(top, 'M5', xb - 0.6, ty - 0.5, xb + 2.37, ry1)
    box(top, 'TV1', tx - 0.21, ty - 0.21, tx + 0.21, ty + 0.21)
    tx, ty = rx2 + 1.77 + 1.2, yr + 0.885                   # tab right of the right column's end
    box(top, 'TM1', rx2 + 1.0, yr + 0.065, tx + 0.7, yr + 1.705)
    box(top, 'M5', rx2 + 1.77, yr - 0.6, tx + 0.5, yr + 2.37)
    box(top, 'TV1', tx - 0.21, ty - 0.21, tx + 0.21, ty + 0.21)
    # OUT leaves the top-plate sheet at the lower right, through the ring's opening
    ox, oy = gx2 - 0.82, gy - 2.5
    box(top, 'TM1', gx2 - 1.705, oy - 0.82, gx2 + 0.065, gy + 1.0)
    box(top, 'M5', ox - 0.6, oy - 0.6, ox + 0.6, oy + 0.6)
    box(top, 'TV1', ox - 0.21, oy - 0.21, ox + 0.21, oy + 0.21)
    xo = cols[2]['x1'] + 0.8
    box(top, 'M5', ox - 0.25, oy - 0.25, xo + 0.25, oy + 0.25)
    via(top, xo, oy, 4, 5)
    term('OUT', xo, oy, 4)
    # ring to VSS: M4 from its lower open end down the left of the array
    xv = min(rx1 - 0.3, -2.9)                               # left of the Mpz array's drops
    wire(top, 'M5', xv, ry1 - 0.3, rx1 - 0.3, ry1 - 0.3, w=0.4)
    via(top, xv, ry1 - 0.3, 4, 5)
    term('VSS', xv, ry1 - 0.3, 4)

    # --- CSA: NMOS sink and cascode columns, PMOS input and cascode columns, below a channel
    y_tr = [-1.7 - 0.7 * k for k in range(6)]
    tr = dict(zip(['VGF', 'OUT', 'nc', 'pc', 'VSS', 'VDD'], y_tr))
    ybase = y_tr[-1] - 0.8                                  # tops of the lower columns
    def lower(kind, w, l, n, x0, s, d, mirror):
        pitch = w + 0.26
        y0 = ybase - ((n - 1) * pitch + w)
        col = column(top, kind, w, l, x0, y0, [{'s': s, 'd': d}] * n, mirror=mirror)
        for net in (s, d):
            x, ylo, yhi = col['lines'][net]
            term(net, x, yhi)
        return col
    nsa, nsb = (N_MSN + 1) // 2, N_MSN // 2
    nca, ncb = (N_MCN + 1) // 2, N_MCN // 2
    low = [lower('n', 1, 2, nsa, 0.0, 'VSS', 'nc', False), lower('n', 1, 2, nsb, 3.68, 'VSS', 'nc', True),
           lower('n', 1, 0.5, nca, 7.36, 'nc', 'OUT', False), lower('n', 1, 0.5, ncb, 9.54, 'nc', 'OUT', True),
           lower('p', 2, 0.5, N_MIN, 12.9, 'VDD', 'pc', False), lower('p', 2, 0.5, N_MCP, 15.08, 'pc', 'OUT', False)]
    gates = ['VBN', 'VBN', 'VCN', 'VCN', 'IN', 'VCP']
    # n-well over the PMOS columns with its tie above the input column
    px1, px2 = low[4]['x0'] - 0.31, low[5]['x1'] + 0.31
    py1 = min(low[4]['y0'], low[5]['y0']) - 0.31
    nt = ntap(top, low[5]['x1'] + 0.4, ybase - 9.0)
    box(top, 'NWell', px1, py1, nt[0] + 0.5 + 0.24, ybase + 0.31)
    term('VDD', nt[0], nt[1], 1)
    for k, x in enumerate((-1.6, 11.0)):
        t = ptap(top, x, ybase - 12.0)
        t2 = ptap(top, x, ybase - 24.0)
        box(top, 'M1', t[0] - 0.2, t2[1], t[0] + 0.2, ybase + 0.5)
        term('VSS', t[0], ybase + 0.5, 1)
    y_gt = [low[0]['gate'][2] - 0.9 - 0.7 * k for k in range(4)]
    gtr = dict(zip(['VBN', 'VCN', 'IN', 'VCP'], y_gt))
    for col, net in zip(low, gates):
        gx1, gx2, yg = col['gate']
        x = (gx1 + gx2) / 2
        g.setdefault(net, []).append((x, yg, 2))
    tr.update(gtr)
    # the few lower gates sit above their own track: drop from the bar to the track
    for net, pts in g.items():
        ytk = tr[net]
        for (x, y, lo) in pts:
            drop(top, x, y, ytk, lo)
        track(top, [x for x, y, lo in pts], ytk)
        if net in PORTS['preamp']:
            lab.setdefault(net, ('M3', min(x for x, y, lo in pts), ytk))
    lab['VBP'] = ('M3', -3.0, y_gt[-1] - 0.7)
    wire(top, 'M3', -3.3, y_gt[-1] - 0.7, -2.3, y_gt[-1] - 0.7)
    for net, (m, x, y) in lab.items():
        label(top, m, net, x, y)
    return top



def group(cell, kind, w, l, x0, ytop, units, side):
    """One gate's units in a column; side 'below' (of the S/D channel): top edge at ytop, gate bar
    under it; 'above': bottom edge at ytop, gate bar over it. Every S and D leaves by M1 to its
    own exit point left (S) or right (D) of the column, a terminal each.
    Returns (terminals [(net, x, y)], gate point, x extent)."""
    a = l + 0.68
    pitch = w + 0.26
    n = len(units)
    dev = pcell('nmos' if kind == 'n' else 'pmos', w='%gu' % w, l='%gu' % l, ng='1')
    y0 = ytop - ((n - 1) * pitch + w) if side == 'below' else ytop
    xs0 = x0 + 0.15 + 0.7 * n                       # room for the source exits on the left
    terms = []
    for i, u in enumerate(units):
        yb = y0 + i * pitch
        yc = yb + w / 2
        place(cell, dev, xs0, yb)
        k = i
        for net, xs, xe in ((u['s'], xs0 + 0.15, xs0 - 0.35 - 0.7 * k), (u['d'], xs0 + a - 0.15, xs0 + a + 0.35 + 0.7 * k)):
            box(cell, 'M1', min(xs, xe) - 0.08, yc - 0.08, max(xs, xe) + 0.08, yc + 0.08)
            via(cell, xe, yc, 1, 2)
            terms.append((net, xe, yc))
    gx1, gx2 = xs0 + 0.34, xs0 + a - 0.34
    ytop_ = y0 + (n - 1) * pitch + w
    if side == 'above':
        yg = ytop_ + 0.74
        box(cell, 'GatPoly', gx1, ytop_, gx2, yg + 0.15)
    else:
        yg = y0 - 0.74
        box(cell, 'GatPoly', gx1, yg - 0.15, gx2, y0)
    ncont = max(1, int((gx2 - gx1 - 0.14 + 0.18) / 0.36))
    span = ncont * 0.36 - 0.18
    cx0 = snap((gx1 + gx2) / 2 - span / 2)
    for k in range(ncont):
        box(cell, 'Cont', cx0 + k * 0.36, yg - 0.08, cx0 + k * 0.36 + 0.16, yg + 0.08)
    xm = snap((gx1 + gx2) / 2)
    box(cell, 'M1', min(cx0 - 0.05, xm - 0.15), yg - 0.15, max(cx0 + span + 0.05, xm + 0.15), yg + 0.15)
    via(cell, xm, yg, 1, 2)
    return terms, (xm, yg), (x0, xs0 + a + 0.35 + 0.7 * n), (xs0, y0, xs0 + a, ytop_)


class Router:
    """Tracks: each net gets one M3 track in each channel it reaches; M4 drops from terminals;
    a net in several channels is joined by one M4 riser right of everything."""

    def __init__(self, cell):
        self.cell = cell
        self.pts = {}                                  # (channel, net) -> [(x, y, lo)]
        self.chan = {}                                 # channel -> [nets in track order]
        self.ybase = {}

    def add(self, ch, net, x, y, lo=2):
        self.pts.setdefault((ch, net), []).append((x, y, lo))
        if net not in self.chan.setdefault(ch, []):
            self.chan[ch].append(net)

    def run(self, xriser, labels, order=None, last=None):
        ytk = {}
        for ch, nets in self.chan.items():
            y0, step = self.ybase[ch]
            first, end = (order or {}).get(ch, ()), (last or {}).get(ch, ())
            nets = ([n for n in first if n in nets] + [n for n in nets if n not in first and n not in end]
                    + [n for n in end if n in nets])
            for k, net in enumerate(nets):
                ytk[(ch, net)] = y0 + step * k
        for (ch, net), pts in self.pts.items():
            y = ytk[(ch, net)]
            for (x, yy, lo) in pts:
                drop(self.cell, x, yy, y, lo)
            xs = [x for x, yy, lo in pts]
            multi = sum(1 for (c, n) in self.pts if n == net) > 1
            track(self.cell, xs + ([xriser[net]] if multi else []), y)
        for net, x in xriser.items():
            ys = [ytk[(ch, n)] for (ch, n) in ytk if n == net]
            if len(ys) > 1:
                wire(self.cell, 'M4', x, min(ys), x, max(ys))
                for y in ys:
                    via(self.cell, x, y, 3, 4)
        for net in labels:
            for (ch, n), y in ytk.items():
                if n == net:
                    label(self.cell, 'M3', net, min(x for x, yy, lo in self.pts[(ch, n)]), y)
                    break
        return ytk


def cap_terms(cell, x, y, w, top_dir):
    """MIM of side w at (x, y); returns the bottom plate's and the top plate's M4 points.
    The top plate leaves on TopMetal1 to an M5 island (TopVia1), both reach M4 by Via4."""
    mim(cell, x, y, w)
    tw = max(1.64, w - 0.13)
    cx = x + w / 2
    box(cell, 'TM1', cx - tw / 2, y + 0.065, cx + tw / 2, y + w - 0.065)
    # the island stands 0.3 um off the bottom plate's M5: 0.24 um beside a line wider than 0.39 um
    if top_dir == 'up':
        ty = y + w + 0.6 + 0.3 + 0.7
        box(cell, 'TM1', cx - 0.82, y + w - 0.5, cx + 0.82, ty + 0.82)
    else:
        ty = y - 0.6 - 0.3 - 0.7
        box(cell, 'TM1', cx - 0.82, ty - 0.82, cx + 0.82, y + 0.5)
    box(cell, 'M5', cx - 0.7, ty - 0.7, cx + 0.7, ty + 0.7)
    box(cell, 'TV1', cx - 0.21, ty - 0.21, cx + 0.21, ty + 0.21)
    bx, by = x - 0.3, y + w / 2
    via(cell, bx, by, 4, 5)
    via(cell, cx + 0.4, ty, 4, 5)
    return (bx, by), (cx + 0.4, ty)


def rchain(cell, x0, y0, nbar, l, pit=0.8):
    """nbar straight rhigh bars (w=0.5u) at pitch pit joined in series by M1 at alternate
    ends; returns the two end points (M1)."""
    r = pcell('rhigh', w='0.5u', l='%gu' % l, b='0')
    for k in range(nbar):
        place(cell, r, x0 + k * pit, y0)
    for k in range(nbar - 1):
        yh = y0 + l + 0.28 if k % 2 == 0 else y0 - 0.28
        box(cell, 'M1', x0 + k * pit + 0.02, yh - 0.13, x0 + (k + 1) * pit + 0.48, yh + 0.13)
    a = (x0 + 0.25, y0 - 0.28)
    yb = y0 - 0.28 if (nbar - 2) % 2 == 0 else y0 + l + 0.28
    b = (x0 + (nbar - 1) * pit + 0.25, yb)
    return a, b


def shaper():
    top = layout.create_cell('shaper')
    R = Router(top)
    y_mid = 0.0                                   # middle channel: S/D nets of both rows
    nmid = 22
    R.ybase['mid'] = (y_mid, -MID_PITCH)
    yP = y_mid + 1.0                              # PMOS row above, bottoms at yP
    yN = y_mid - MID_PITCH * nmid - 0.3            # NMOS row below, tops at yN
    x = 0.0
    gates_p, gates_n = [], []
    pw = []                                       # PMOS extents for the n-wells (net, box)

    def put(kind, w, l, units, gate, bulk='VDD'):
        nonlocal x
        side = 'above' if kind == 'p' else 'below'
        terms, gp, (xa, xb), ext = group(top, kind, w, l, x, yP if kind == 'p' else yN, units, side)
        for (net, tx, ty) in terms:
            R.add('mid', net, tx, ty)
        (gates_p if kind == 'p' else gates_n).append((gate, gp))
        if kind == 'p':
            pw.append((bulk, ext))
            if l >= 20:                            # long device: one more well tie above its middle
                t = ntap(top, (ext[0] + ext[2]) / 2 + 1.5, ext[3] + 1.3)
                R.add('mid', bulk, t[0], t[1], 1)
            t = ntap(top, xb + 0.3, yP - 0.01)
            R.add('mid', bulk, t[0], t[1], 1)
            pw.append((bulk, (xb + 0.3, yP, xb + 1.3, yP + 1.0)))
            x = xb + 1.9
        else:
            t = ptap(top, xb + 0.3, yN - 1.5)
            R.add('mid', 'VSS', t[0], t[1], 1)
            if l >= 20:                            # long device: ties over its quarters, joined by M1
                a = ext[2] - ext[0]                # to the one at its end: no N+ beyond 20 um
                xq = [ext[0] + a * q - 0.5 for q in (0.25, 0.75)]
                for xt in xq:
                    ptap(top, xt, yN + 0.4)        # pSD 0.3 um off the gates
                box(top, 'M1', xq[0] + 0.08, yN + 0.75, t[0] + 0.15, yN + 1.05)
                box(top, 'M1', t[0] - 0.15, t[1], t[0] + 0.15, yN + 1.05)
            x = xb + 1.9
    # amplifier (shaper_amp), restorer (shaper_blr); bulks at their rail but Mpa/Mpb (tail)
    put('p', 2, 0.5, [{'s': 'VDD', 'd': 'd1'}] * 2, 'SHI')
    put('p', 2, 0.5, [{'s': 'd1', 'd': 'X'}] * 2, 'VCP')
    put('p', 0.3, 4, [{'s': 'VDD', 'd': 'BLR'}, {'s': 'VDD', 'd': 'dc'}], 'G')
    put('p', 0.3, 10, [{'s': 'VDD', 'd': 'pa'}, {'s': 'VDD', 'd': 'G'}], 'pa')
    put('p', 0.5, 0.5, [{'s': 'VDD', 'd': 'FASTB'}], 'FAST')
    put('p', 2, 2, [{'s': 'VDD', 'd': 'tf'}], 'VBP')
    put('p', 1, 0.5, [{'s': 'tf', 'd': 'tail'}], 'FASTB')
    put('p', 0.3, 40, [{'s': 'VDD', 'd': 'tail'}], 'VBP')
    x += 3.0
    put('p', 0.3, 10, [{'s': 'tail', 'd': 'na'}], 'SHO', bulk='tail')
    put('p', 0.3, 10, [{'s': 'tail', 'd': 'nb'}], 'VREF', bulk='tail')
    xp_end = x
    x = 0.0
    put('n', 1, 0.5, [{'s': 'n3', 'd': 'X'}] * 2, 'VCN')
    put('n', 1, 2, [{'s': 'VSS', 'd': 'n3'}] * N_M4, 'VBN')
    put('n', 1, 2, [{'s': 'VSS', 'd': 'dc'}, {'s': 'VSS', 'd': 'X'}], 'dc')
    put('n', 0.5, 0.5, [{'s': 'VSS', 'd': 'FASTB'}], 'FAST')
    put('n', 0.3, 40, [{'s': 'sa', 'd': 'na'}, {'s': 'VSS', 'd': 'sa'}, {'s': 'soa', 'd': 'pa'}, {'s': 'VSS', 'd': 'soa'}], 'na')
    put('n', 0.3, 40, [{'s': 'sb', 'd': 'nb'}, {'s': 'VSS', 'd': 'sb'}, {'s': 'sob', 'd': 'G'}, {'s': 'VSS', 'd': 'sob'}], 'nb')
    # the other cascode units at the row's end, so that the drops of the row's first groups keep
    # their x under the PMOS row's
    put('n', 1, 0.5, [{'s': 'n3', 'd': 'X'}] * (N_M4 - 2), 'VCN')
    xn_end = x
    # gates: P gates to a channel above the PMOS row, N gates to one below the NMOS row
    ytopP = max(e[3] for b, e in pw) + 0.74 + 0.9
    R.ybase['top'] = (ytopP, 0.7)
    for g_, (gx, gy) in gates_p:
        R.add('top', g_, gx, gy)
    ymin = min(gy for g_, (gx, gy) in gates_n)
    R.ybase['bot'] = (ymin - 0.9, -0.7)
    for g_, (gx, gy) in gates_n:
        R.add('bot', g_, gx, gy)
    # n-wells and their ties: one well on VDD for the first PMOS, one on tail for Mpa/Mpb
    for bulk in ('VDD', 'tail'):
        exts = [e for b, e in pw if b == bulk]
        x1 = min(e[0] for e in exts) - 0.31
        x2 = max(e[2] for e in exts) + 1.3
        y1 = yP - 1.31
        y2 = max(e[3] for e in exts) + 0.31
        box(top, 'NWell', x1, y1, x2, y2)
    t = ptap(top, -2.4, yN - 1.5)
    R.add('mid', 'VSS', t[0], t[1], 1)

    # risers of the nets that only transistors touch (the restorer's OTA nodes among them) stand
    # right of the transistor rows, so that their tracks stay short; the rest rise past Cint
    passive_nets = {'X', 'SHO', 'SHF', 'G', 'VDD', 'VSS'}
    chans = {}
    for (ch, n) in R.pts:
        chans.setdefault(n, set()).add(ch)
    local = sorted(n for n, c in chans.items() if len(c) > 1 and n not in passive_nets)
    x_local = max(xp_end, xn_end) + 1.0
    xriser = {n: x_local + 0.8 * k for k, n in enumerate(local)}

    # --- passives, right of the transistor rows, above the middle channel: R2 and C2 first, next
    # to Mpa, so that SHO is one short track in the gate channel; then Cfs, Rf over its well, Cint
    y_r = y_mid + 3.0
    xr2 = x_local + 0.8 * len(local) + 3.2
    # R2: 2 x 150 um as 6 bars of 50 um over the substrate (body VSS), X to SHO
    r2_a, r2_b = rchain(top, xr2, y_r, 6, 50.0)
    R.add('mid', 'X', r2_a[0], r2_a[1], 1)
    R.add('top', 'SHO', r2_b[0], r2_b[1], 1)
    # capacitors: C2 (SHO top, VSS bottom), Cfs (SHI top, X bottom), Cint (G top, VDD bottom)
    xc = xr2 + 6 * 0.8 + 2.0
    b, tp = cap_terms(top, xc, y_r + 2.0, C2_SIDE, 'up')
    R.add('mid', 'VSS', b[0], b[1], 4)
    R.add('top', 'SHO', tp[0], tp[1], 4)
    xc += C2_SIDE + 4.0
    b, tp = cap_terms(top, xc, y_r + 2.0, 1.77, 'up')
    R.add('mid', 'X', b[0], b[1], 4)
    R.add('top', 'SHF', tp[0], tp[1], 4)
    # Rf's bars, over an n-well tied to X (the rhigh body terminal) by one tap beside the last
    # bar; the well's area and edge go to well.inc
    xr = xc + 1.77 + 3.0
    nrf = N_RF * RF_SPLIT
    rf_a, rf_b = rchain(top, xr, y_r, nrf, RF_L, RF_PITCH)
    wx1, wy1 = xr - 0.5, y_r - 0.9
    xt = xr + (nrf - 1) * RF_PITCH + 0.5 + 0.8
    wx2, wy2 = xt + 1.0 + 0.5, y_r + RF_L + 0.9
    box(top, 'NWell', wx1, wy1, wx2, wy2)
    t = ntap(top, xt, y_r + 0.5)
    R.add('mid', 'X', t[0], t[1], 1)
    with open(os.path.join(OUT_DIR, 'well.inc'), 'w') as f:
        f.write('* drawn n-well under Rf (tied to X): area and edge, written by layout/core.py\n'
                '.param rf_well_a = %.4gp rf_well_p = %.4gu\n' % ((wx2 - wx1) * (wy2 - wy1), 2 * (wx2 - wx1 + wy2 - wy1)))
    R.add('top', 'SHF', rf_a[0], rf_a[1], 1)
    R.add('mid', 'X', rf_b[0], rf_b[1], 1)
    xc = wx2 + 3.0
    b, tp = cap_terms(top, xc, y_r + 2.0, CINT_SIDE, 'up')
    R.add('mid', 'VDD', b[0], b[1], 4)
    R.add('mid', 'G', tp[0], tp[1], 4)
    xend = xc + CINT_SIDE + 3.0
    # ports that the channel ties to SHI: SHF (Rf's end) and BLR (Mr's drain) keep their own nets.
    # SHO and SHF (Cfs's top, Rf's start) go up to the gate channel, X down to the S/D channel, so
    # that no drop of SHF or SHO runs beside one of X. Track order: SHO first in the gate channel,
    # beside VREF, the start-up lines at its far side (the S/D channel's order keeps the P row's
    # nets above the N row's, whose drops share their x).
    nets = sorted({n for (ch, n) in R.pts} - set(local))
    xriser.update({n: xend + 0.8 * k for k, n in enumerate(nets)})
    R.run(xriser, [p for p in PORTS['shaper'] if any(n == p for (ch, n) in R.pts)],
          order={'top': ['SHO', 'VREF', 'SHF']}, last={'top': ['FAST', 'FASTB']})
    return top

def main():
    os.makedirs(OUT_DIR, exist_ok=True)
    for name in ('preamp', 'shaper'):
        new_layout()
        top = globals()[name]()
        top.flatten(True)
        layout.write(os.path.join(OUT_DIR, name + '.gds'))
        print(name, 'bbox', top.dbbox())


main()
