"""layout/rules.py on small drawn cases of known answer: the space beside a wide line (Mn.e) and
the reach of a substrate tie (LU.b), each just inside and just outside its figure, on both sides,
and inputs that must fail."""
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent

M1, M5, ACTIV, PSD, NWELL = (8, 0), (67, 0), (1, 0), (14, 0), (31, 0)


def write(path, cells):
    """Cells of boxes {cell: [[layer, datatype, x1, y1, x2, y2], ...]} (um) as one GDS."""
    ly = db.Layout()
    ly.dbu = 0.001
    for name, boxes in cells.items():
        c = ly.create_cell(name)
        for (l, d, x1, y1, x2, y2) in boxes:
            c.shapes(ly.layer(l, d)).insert(db.DBox(x1, y1, x2, y2))
    ly.write(str(path))
    return path


def rules(tmp_path, cells):
    return run(write(tmp_path / "case.gds", cells))


def run(path):
    return subprocess.run([sys.executable, str(ROOT / "layout/rules.py"), str(path)],
                          capture_output=True, text=True, timeout=60)


def counts(done):
    found = dict(re.findall(r"^\w+ (M\d\.e|LU\.b) (\d+)", done.stdout, re.M))
    assert sorted(found) == ["LU.b", "M1.e", "M2.e", "M3.e", "M4.e", "M5.e"], done.stdout
    return {k: int(v) for k, v in found.items()}


def box(layer, x1, y1, x2, y2):
    return [*layer, x1, y1, x2, y2]


def plate_and_island(layer, gap, side="above", run=1.4, plate=5.0, island=1.4):
    """A wide plate and a square-ish island gap um off one of its sides, facing it over run um."""
    c = plate / 2
    if side == "above":
        isl = box(layer, c - run / 2, plate + gap, c + run / 2, plate + gap + island)
    elif side == "below":
        isl = box(layer, c - run / 2, -gap - island, c + run / 2, -gap)
    elif side == "left":
        isl = box(layer, -gap - island, c - run / 2, -gap, c + run / 2)
    else:
        isl = box(layer, plate + gap, c - run / 2, plate + gap + island, c + run / 2)
    return {"top": [box(layer, 0, 0, plate, plate), isl]}


@pytest.mark.parametrize("gap, side, run, markers", [
    (0.21, "above", 1.4, 1),        # the drawn slip: an island 0.21 um off a MIM's plate
    (0.23, "above", 1.4, 1),        # just under 0.24
    (0.25, "above", 1.4, 0),        # just over it (a doubled figure would flag this)
    (0.23, "below", 1.4, 1),        # the same on each side of the plate
    (0.23, "left", 1.4, 1),
    (0.23, "right", 1.4, 1),
    (0.25, "right", 1.4, 0),
    (0.21, "above", 0.8, 0),        # a run of 1.0 um or less is not held to it
    (0.21, "above", 1.2, 1),        # just over 1.0 um (a doubled run would pass this)
])
def test_space_beside_a_wide_metal5_line(tmp_path, gap, side, run, markers):
    done = rules(tmp_path, plate_and_island(M5, gap, side, run))
    assert counts(done)["M5.e"] == markers, done.stdout
    assert done.returncode == (1 if markers else 0)


@pytest.mark.parametrize("wide, markers", [(0.35, 0), (0.40, 1)])
def test_only_a_line_wider_than_0_39_um_asks_more_than_the_least_space(tmp_path, wide, markers):
    cells = {"top": [box(M5, 0, 0, wide, 10), box(M5, wide + 0.22, 0, wide + 0.22 + 0.3, 10)]}
    assert counts(rules(tmp_path, cells))["M5.e"] == markers


@pytest.mark.parametrize("gap, markers", [(0.21, 1), (0.23, 0)])
def test_metal1_has_its_own_figures(tmp_path, gap, markers):
    # 0.35 um is wider than Metal1's 0.30 um; 0.23 um clears its 0.22 um though not the 0.24 um
    # of the upper metals
    cells = {"top": [box(M1, 0, 0, 0.35, 10), box(M1, 0.35 + gap, 0, 0.35 + gap + 0.2, 10)]}
    found = counts(rules(tmp_path, cells))
    assert found["M1.e"] == markers and found["M5.e"] == 0


def tie(x, y):
    return [box(ACTIV, x, y, x + 1, y + 1), box(PSD, x - 0.1, y - 0.1, x + 1.1, y + 1.1)]


@pytest.mark.parametrize("space, markers", [(19.0, 0), (21.0, 1)])
def test_reach_of_a_substrate_tie(tmp_path, space, markers):
    # an N+ Activ square space um right of a tie; a halved or doubled reach gives the other answer
    cells = {"top": tie(0, 0) + [box(ACTIV, 1 + space, 0, 2 + space, 1)]}
    done = rules(tmp_path, cells)
    assert counts(done)["LU.b"] == markers, done.stdout
    assert done.returncode == (1 if markers else 0)


def test_every_part_of_a_long_n_activ_is_held_to_the_reach(tmp_path):
    # 38 um of N+ Activ: a tie at its left end leaves its right part out of reach, one at its middle
    # reaches all of it
    strip = box(ACTIV, 0, 2, 38, 2.3)
    assert counts(rules(tmp_path, {"top": tie(0, 0) + [strip]}))["LU.b"] == 1
    assert counts(rules(tmp_path, {"top": tie(18.5, 0) + [strip]}))["LU.b"] == 0


def test_n_activ_in_an_n_well_is_a_well_tie_not_held_to_the_reach(tmp_path):
    cells = {"top": tie(0, 0) + [box(ACTIV, 40, 0, 41, 1), box(NWELL, 39, -1, 42, 2)]}
    assert counts(rules(tmp_path, cells))["LU.b"] == 0


def test_n_activ_with_no_tie_at_all_is_marked(tmp_path):
    assert counts(rules(tmp_path, {"top": [box(ACTIV, 0, 0, 1, 1)]}))["LU.b"] == 1


def test_missing_file_fails(tmp_path):
    done = run(tmp_path / "none.gds")
    assert done.returncode == 2 and "no GDS" in done.stdout


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58 not a stream")
    done = run(path)
    assert done.returncode == 2 and "not a readable GDS" in done.stdout


def test_two_top_cells_fail(tmp_path):
    done = rules(tmp_path, {"a": [box(M5, 0, 0, 1, 1)], "b": [box(M5, 0, 0, 1, 1)]})
    assert done.returncode == 2 and "2 top cells" in done.stdout
