"""layout/latchup.py, the latch-up spacing of the slice and of small drawn cases."""

import json
import os
import shutil
import subprocess

import pytest

import kit

ROOT = kit.ROOT
PYTHON_EXE = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")
SLICE = ROOT / "build" / "gds" / "driver_slice.gds"
LAYERS = {"activ": (1, 0), "psd": (14, 0), "nwell": (31, 0)}

# Writes cells of rectangles {cell: [[layer, x1, y1, x2, y2], ...]} in um to a GDS
WRITER = """
import json, sys
import klayout.db as db
cells, layers, path = json.loads(sys.argv[1]), json.loads(sys.argv[2]), sys.argv[3]
layout = db.Layout()
layout.dbu = 0.001
for name, shapes in cells.items():
    cell = layout.create_cell(name)
    for layer, x1, y1, x2, y2 in shapes:
        cell.shapes(layout.layer(*layers[layer])).insert(db.DBox(x1, y1, x2, y2))
layout.write(path)
"""


def write_gds(path, cells):
    subprocess.run([PYTHON_EXE, "-c", WRITER, json.dumps(cells), json.dumps(LAYERS), str(path)],
                   check=True, capture_output=True, text=True)
    return path


def check(path, *options):
    run = subprocess.run([PYTHON_EXE, str(ROOT / "layout" / "latchup.py"), str(path), *options],
                         capture_output=True, text=True, timeout=600)
    return run.returncode, run.stdout, run.stderr


def parts(stdout, rule):
    lines = stdout.splitlines()
    start = next(k for k, line in enumerate(lines) if line.startswith(f"{rule}: "))
    count = int(lines[start].split()[1])
    boxes = [tuple(map(float, line.split())) for line in lines[start + 1:start + 1 + count]]
    assert all(len(box) == 4 for box in boxes), stdout
    return boxes


def substrate_tie(x1, y1, x2, y2):
    return [["activ", x1, y1, x2, y2], ["psd", x1, y1, x2, y2]]


def well_case(p_right):
    """An nwell tie from x = 0 to 1 and P+ from p_right - 5 to p_right, in one well."""
    return {"top": [["nwell", -5, -5, p_right + 5, 6], ["activ", 0, 0, 1, 1],
                    ["activ", p_right - 5, 0, p_right, 1], ["psd", p_right - 5, 0, p_right, 1]]}


def test_slice_within_latchup_spacing():
    """Every part of the slice's N+ and P+ lies within 20 um of a tie of its own well."""
    assert SLICE.is_file(), f"{SLICE} is missing: make layout first"
    status, stdout, stderr = check(SLICE)
    assert status == 0, stdout + stderr
    assert parts(stdout, "LU.a") == [] and parts(stdout, "LU.b") == []


def test_slice_without_the_trim_ties(tmp_path):
    """The deliberate test bug tests/cases/trim_ties_removed.patch on a copy of the layout: LU.b finds
    the middle of the trim block's channels, on both sides of the axis and at least 20 um in from
    the ring's inner edges at x = -47.95 and 48.15 um."""
    for folder in ("layout", "cells"):
        shutil.copytree(ROOT / folder, tmp_path / folder)
    done = subprocess.run(["git", "apply", str(ROOT / "tests/cases/trim_ties_removed.patch")],
                          cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    build = subprocess.run(["make", "-f", "layout/layout.mk", "layout"], cwd=tmp_path,
                           capture_output=True, text=True, timeout=600)
    assert build.returncode == 0, build.stdout[-2000:] + build.stderr[-2000:]
    status, stdout, stderr = check(tmp_path / "build/gds/driver_slice.gds")
    assert status == 1, stdout + stderr
    boxes = parts(stdout, "LU.b")
    assert any(x2 < 0 for x1, y1, x2, y2 in boxes) and any(x1 > 0 for x1, y1, x2, y2 in boxes)
    assert all(-27.96 < x1 and x2 < 28.16 for x1, y1, x2, y2 in boxes)
    assert parts(stdout, "LU.a") == []


@pytest.mark.parametrize("reach, far", [(19.9, False), (20.1, True)])
def test_n_plus_beside_a_substrate_tie(tmp_path, reach, far):
    """LU.b just inside and just past 20 um: N+ whose far edge lies reach from the tie's edge at x = 1."""
    cells = {"top": substrate_tie(0, 0, 1, 1) + [["activ", reach - 4, 0, 1 + reach, 1]]}
    status, stdout, _ = check(write_gds(tmp_path / "case.gds", cells))
    assert status == (1 if far else 0)
    assert len(parts(stdout, "LU.b")) == (1 if far else 0)


@pytest.mark.parametrize("reach, far", [(19.9, False), (20.1, True)])
def test_n_plus_diagonal_from_a_tie_corner(tmp_path, reach, far):
    """LU.b on the diagonal: the N+ corner lies reach from the tie's corner at (1, 1)."""
    d = reach / 2 ** 0.5
    cells = {"top": substrate_tie(0, 0, 1, 1) + [["activ", d - 2, d - 2, 1 + d, 1 + d]]}
    status, stdout, _ = check(write_gds(tmp_path / "case.gds", cells))
    assert status == (1 if far else 0)
    assert len(parts(stdout, "LU.b")) == (1 if far else 0)


def test_far_part_of_a_long_channel(tmp_path):
    """N+ from x = 10 to 30 beside a tie ending at x = 1: the part past x = 21 is reported, by hand."""
    cells = {"top": substrate_tie(0, 0, 1, 1) + [["activ", 10, 0, 30, 1]]}
    status, stdout, _ = check(write_gds(tmp_path / "case.gds", cells))
    assert status == 1
    [(x1, y1, x2, y2)] = parts(stdout, "LU.b")
    assert (x1, y1, x2, y2) == pytest.approx((21.0, 0.0, 30.0, 1.0), abs=0.005)


def test_middle_of_a_ringed_block(tmp_path):
    """A ring 25 um from the middle of the N+ inside it: the middle is reported, though a tie reaches
    the shape (the kit's deck passes this)."""
    ring = (substrate_tie(-26, -26, 26, -25) + substrate_tie(-26, 25, 26, 26)
            + substrate_tie(-26, -25, -25, 25) + substrate_tie(25, -25, 26, 25))
    cells = {"top": ring + [["activ", -24, -24, 24, 24]]}
    status, stdout, _ = check(write_gds(tmp_path / "case.gds", cells))
    assert status == 1
    [(x1, y1, x2, y2)] = parts(stdout, "LU.b")
    assert x1 < 0 < x2 and y1 < 0 < y2
    assert (x2 - x1) == pytest.approx(10.0, abs=0.01)


@pytest.mark.parametrize("order", ["near first", "far first"])
def test_only_the_far_shape_is_reported(tmp_path, order):
    """Two N+ shapes, 10 and 25 um from the tie, drawn in either order."""
    near, far = ["activ", 11, 0, 12, 1], ["activ", 26, 0, 27, 1]
    shapes = [near, far] if order == "near first" else [far, near]
    status, stdout, _ = check(write_gds(tmp_path / "case.gds", {"top": substrate_tie(0, 0, 1, 1) + shapes}))
    assert status == 1
    assert parts(stdout, "LU.b") == [(26.0, 0.0, 27.0, 1.0)]


def test_an_nwell_tie_is_no_substrate_tie(tmp_path):
    """N+ 5 um from a tie of the other kind still fails LU.b."""
    cells = {"top": [["nwell", -5, -5, 2, 6], ["activ", 0, 0, 1, 1], ["activ", 6, 0, 8, 1]]}
    status, stdout, _ = check(write_gds(tmp_path / "case.gds", cells))
    assert status == 1
    assert parts(stdout, "LU.b") == [(6.0, 0.0, 8.0, 1.0)]


@pytest.mark.parametrize("reach, far", [(19.9, False), (20.1, True)])
def test_p_plus_beside_an_nwell_tie(tmp_path, reach, far):
    """LU.a just inside and just past 20 um within one well."""
    status, stdout, _ = check(write_gds(tmp_path / "case.gds", well_case(1 + reach)))
    assert status == (1 if far else 0)
    assert len(parts(stdout, "LU.a")) == (1 if far else 0)


def test_a_tie_in_another_well_does_not_serve(tmp_path):
    """P+ 4 um from an nwell tie that stands in a second well fails LU.a."""
    cells = {"top": [["nwell", -5, -5, 3, 6], ["activ", 0, 0, 1, 1],
                     ["nwell", 5, -5, 20, 6], ["activ", 7, 0, 9, 1], ["psd", 7, 0, 9, 1]]}
    status, stdout, _ = check(write_gds(tmp_path / "case.gds", cells))
    assert status == 1
    assert parts(stdout, "LU.a") == [(7.0, 0.0, 9.0, 1.0)]


def test_missing_file(tmp_path):
    status, stdout, stderr = check(tmp_path / "none.gds")
    assert status == 2 and stdout == "" and "cannot be read" in stderr


def test_garbled_file(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_text("not a layout\n")
    status, stdout, stderr = check(path)
    assert status == 2 and stdout == "" and "cannot be read" in stderr


def test_no_active_area(tmp_path):
    status, stdout, stderr = check(write_gds(tmp_path / "case.gds", {"top": [["nwell", 0, 0, 5, 5]]}))
    assert status == 2 and stdout == "" and "no Activ" in stderr


def test_two_top_cells_need_a_name(tmp_path):
    cells = {"one": substrate_tie(0, 0, 1, 1), "two": [["activ", 30, 0, 31, 1]]}
    path = write_gds(tmp_path / "case.gds", cells)
    status, stdout, stderr = check(path)
    assert status == 2 and "2 top cells" in stderr
    assert check(path, "--cell", "one")[0] == 0
    assert check(path, "--cell", "two")[0] == 1
    status, _, stderr = check(path, "--cell", "three")
    assert status == 2 and "no cell three" in stderr
