# Two rule forms of the kit's layout rules (SG13G2 Layout Rules, 5.16, 5.17 and 7.2) checked as
# they are written, on one drawn cell. The sign-off's DRC reads both more leniently: its space
# check beside a wide line is shielded by the wide line's own edge, and its latch-up check passes
# an N+ Activ that reaches within 20 um of a tie anywhere along it.
#   Mn.e: space of Metal(n) beside a line wider than w, over a parallel run of more than 1.0 um,
#         at least s (M1: w 0.30 um, s 0.22 um; M2 to M5: w 0.39 um, s 0.24 um).
#   LU.b: every part of N+ Activ outside NWell within 20 um of a substrate tie (pSD Activ outside
#         NWell).
# Run: python3 layout/rules.py build/layout/shaper.gds (KLayout's Python module)
# Prints one line a rule with its marker count and up to three marker centres, then a verdict.
# Exit 0 with no marker, 1 with any, 2 when the GDS can't be read or holds no single top cell.
import os
import sys
import klayout.db as db

LAYER = {'Activ': (1, 0), 'pSD': (14, 0), 'NWell': (31, 0),
         'M1': (8, 0), 'M2': (10, 0), 'M3': (30, 0), 'M4': (50, 0), 'M5': (67, 0)}
WIDE = {'M1': (0.30, 0.22), 'M2': (0.39, 0.24), 'M3': (0.39, 0.24), 'M4': (0.39, 0.24),
        'M5': (0.39, 0.24)}                        # (wider than, least space), um
RUN = 1.0                                          # parallel run beyond which Mn.e applies, um
LU_B = 20.0                                        # farthest N+ Activ from a tie, um
STEP = 0.5                                         # the tie grows in steps: near-round reach


class Unreadable(Exception):
    """The GDS is missing, not a stream, or holds no single top cell."""


def check(path):
    """The name of the GDS's one top cell and [(rule, marker centres in um)] for it."""
    if not os.path.isfile(path):
        raise Unreadable('no GDS at %s' % path)
    ly = db.Layout()
    try:
        ly.read(str(path))
    except RuntimeError as e:
        raise Unreadable('%s is not a readable GDS (%s)' % (path, str(e).splitlines()[0]))
    tops = ly.top_cells()
    if len(tops) != 1:
        raise Unreadable('%s holds %d top cells, not one' % (path, len(tops)))
    top = tops[0]
    um = lambda v: int(round(v / ly.dbu))

    def region(name):
        li = ly.find_layer(*LAYER[name])
        r = db.Region() if li is None else db.Region(top.begin_shapes_rec(li))
        r.merge()
        return r

    found = []
    for name, (w, s) in WIDE.items():
        m = region(name)
        half = um(w / 2)
        wide = m.sized(-half).sized(half)           # the parts wider than w
        # unshielded: the wide line's own edge must not hide the space beside it
        pairs = m.separation_check(wide, um(s), False, db.Metrics.Euclidian, None, um(RUN) + 1,
                                   None, False)
        marks = pairs.polygons()
        marks.merge()
        found.append(('%s.e' % name, marks))
    act, psd, nw = region('Activ'), region('pSD'), region('NWell')
    reach = (act & psd) - nw
    for _ in range(int(round(LU_B / STEP))):
        reach = reach.sized(um(STEP))
    far = (act - psd - nw) - reach
    far.merge()
    found.append(('LU.b', far))
    out = []
    for rule, marks in found:
        centres = [(p.bbox().center().x * ly.dbu, p.bbox().center().y * ly.dbu) for p in marks.each()]
        out.append((rule, centres))
    return top.name, out


def main(argv):
    if len(argv) != 2:
        print('usage: python3 layout/rules.py GDS')
        return 2
    try:
        name, found = check(argv[1])
    except Unreadable as e:
        print('rules: %s' % e)
        return 2
    total = 0
    for rule, centres in found:
        total += len(centres)
        pts = ', '.join('(%.3f, %.3f)' % c for c in centres[:3])
        print('%s %s %d%s' % (name, rule, len(centres), (' at ' + pts) if centres else ''))
    print('rules: %s %s' % (name, 'PASS' if total == 0 else 'FAIL, %d markers' % total))
    return 0 if total == 0 else 1


if __name__ == '__main__':
    sys.exit(main(sys.argv))
