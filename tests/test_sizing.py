"""Tests of make tables / make size (sizing/). Fast: the tables are built once if absent
(about 10 s), each size.py run takes about 2 s."""
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "sizing"))
import gmid  # noqa: E402


@pytest.fixture(scope="session")
def tables():
    if not all((gmid.TABLES / f"{d}_{c}.npz").is_file()
               for d in ("nmos", "pmos") for c in ("tt", "ss", "ff")):
        subprocess.run([sys.executable, str(ROOT / "sizing" / "tables.py")], check=True)
    return {(d, c): gmid.load(d, c) for d in ("nmos", "pmos") for c in ("tt", "ss", "ff")}


@pytest.mark.parametrize("dev", ["nmos", "pmos"])
@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_tables_sane(tables, dev, corner):
    t = tables[(dev, corner)]
    for key in ("id_w", "gm", "gds", "cgg", "cgs", "cgd", "cdd", "cdb", "vth"):
        assert key in t.d and np.all(np.isfinite(t.d[key])), key
    # weak inversion: 1 / (n kT/q), about 26-38 /V from 85 C to -20 C
    weak = t.at_current(10e-9 * 10, 10e-6, 1e-6, 0.6)          # 10 nA/um
    assert 24 < weak["gm_id"] < 40, weak["gm_id"]
    # strong inversion: far lower
    strong = t.at_current(100e-6 * 10, 10e-6, 0.13e-6, 0.6)    # 100 uA/um
    assert 2 < strong["gm_id"] < 10, strong["gm_id"]
    assert 0.1 < weak["vth"] < 0.7
    # gate capacitance of a 10 x 1 um device in inversion: about 7 to 11 fF/um^2
    c = t.at_vgs(1.0, 10e-6, 1e-6, 0.6)["cgg"] / 10
    assert 7e-15 < c < 11e-15, c


def test_gmid_lookup_round_trip(tables):
    t = tables[("nmos", "ss")]
    idw = t.idw_for_gmid(18.0, 0.13e-6, 0.8)
    op = t.at_current(idw * 100, 100e-6, 0.13e-6, 0.8)
    assert abs(op["gm_id"] - 18.0) < 0.3
    with pytest.raises(gmid.TableError):
        t.at_vgs(0.5, 10e-6, 5e-6, 0.6)                         # L outside the table


def run_size(spice_dir, work):
    return subprocess.run([sys.executable, str(ROOT / "sizing" / "size.py"),
                           "--spice-dir", str(spice_dir), "--work", str(work)],
                          capture_output=True, text=True, timeout=120)


def copy_spice(tmp_path):
    src = ROOT / "spice"
    if not (src / "pair.spice").is_file():
        pytest.fail("spice/pair.spice missing: the test cannot run")
    dst = tmp_path / "spice"
    shutil.copytree(src, dst)
    return dst


def test_size_fails_on_missing_device(tables, tmp_path):
    d = copy_spice(tmp_path)
    p = d / "pair.spice"
    lines = p.read_text().splitlines()
    kept = [ln for ln in lines if not ln.upper().startswith("XCC2 ")]
    assert len(kept) == len(lines) - 1, "XCC2 not found in spice/pair.spice"
    p.write_text("\n".join(kept) + "\n")
    r = run_size(d, tmp_path / "work")
    assert r.returncode != 0
    assert "MISSING device XCC2" in r.stdout


def test_size_fails_on_missing_file(tables, tmp_path):
    d = copy_spice(tmp_path)
    (d / "tail.spice").unlink()
    r = run_size(d, tmp_path / "work")
    assert r.returncode != 0
    assert "tail.spice" in r.stdout and "MISSING file" in r.stdout
