"""Tests of layout/samegds.py (two drawings' flattened shapes XORed layer by layer) and of
draw.row_positions, on small GDS cases drawn here with gdstk into pytest's tmp_path.

The block is a top cell with a shape of its own, a label, and a sub cell placed twice:
what samegds must see through the hierarchy. Each planted change must be a difference."""
import os
import subprocess
import sys

import gdstk
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "layout", "samegds.py")
sys.path.insert(0, os.path.join(ROOT, "layout"))
import draw  # noqa: E402


def block(path, dx=0.0, label=True, extra=None, flat=False, name="blk"):
    lib = gdstk.Library()
    sub = gdstk.Cell(name + "_sub")
    sub.add(gdstk.rectangle((0, 0), (1.0, 0.5), layer=8, datatype=0))
    top = gdstk.Cell(name)
    top.add(gdstk.rectangle((0, 0), (10.0 + dx, 2.0), layer=10, datatype=0))
    if flat:
        for x in (0.0, 3.0):
            top.add(gdstk.rectangle((x, 5.0), (x + 1.0, 5.5), layer=8, datatype=0))
    else:
        top.add(gdstk.Reference(sub, (0.0, 5.0)), gdstk.Reference(sub, (3.0, 5.0)))
        lib.add(sub)
    if label:
        top.add(gdstk.Label("VSS", (5.0, 1.0), layer=10, texttype=25))
    if extra:
        top.add(gdstk.rectangle(*extra[1], layer=extra[0][0], datatype=extra[0][1]))
    lib.add(top)
    lib.write_gds(str(path))
    return str(path)


def run(a, b, *more):
    return subprocess.run([sys.executable, SCRIPT, a, b, *more], capture_output=True, text=True)


def test_same_through_hierarchy(tmp_path):
    r = run(block(tmp_path / "a.gds"), block(tmp_path / "b.gds", flat=True))
    assert r.returncode == 0, r.stdout + r.stderr
    assert r.stdout.splitlines()[-1] == "same"


@pytest.mark.parametrize("change", [
    {"dx": 0.001},                                     # one edge 1 nm out
    {"label": False},                                  # a label lost
    {"extra": ((19, 0), ((20.0, 0.0), (20.19, 0.19)))},   # a layer only in one file
])
def test_difference_found(tmp_path, change):
    r = run(block(tmp_path / "a.gds"), block(tmp_path / "b.gds", **change))
    assert r.returncode == 1, r.stdout + r.stderr
    assert "DIFFERENT" in r.stdout


def test_no_such_top(tmp_path):
    r = run(block(tmp_path / "a.gds"), block(tmp_path / "b.gds"), "--top", "nocell")
    assert r.returncode != 0
    assert "not one" in r.stderr


def test_row_positions():
    xs, width = draw.row_positions([1.0, 4.0, 4.0, 1.0], 1.2)
    assert width == pytest.approx(13.6)
    assert xs[0] == pytest.approx(-6.8)
    # centred: the row's mirror image is itself
    assert [-(x + w) for x, w in zip(xs, [1.0, 4.0, 4.0, 1.0])][::-1] == pytest.approx(xs)
    xs, width = draw.row_positions([1.0, 4.0], 1.2, centre=False)
    assert xs == pytest.approx([0.0, 2.2]) and width == pytest.approx(6.2)
