"""The Verilog-A model (model/chunktank.va, compiled here by OpenVAF) and its parameter file.

Known answers: five equal frequencies give that frequency within 0.01%; over a 2 us run
every rising zero crossing of the output lies where the integrated phase puts it. The
parameter reader (model/params.py) refuses a missing file and every kind of garbled one,
and the model bench refuses a missing compiled model.
"""
import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
sys.path.insert(0, os.path.join(ROOT, "benches", "lib"))
import bench  # noqa: E402
import interp  # noqa: E402
import osc  # noqa: E402
import params as P  # noqa: E402

VA = os.path.join(ROOT, "model", "chunktank.va")
# the interpolant that model/chunktank.va implements (model/README.md)
CHOSEN = "steffen_cw20"
GOOD = {"band": 0, "v1": 0.1, "v2": 0.35, "v3": 0.6, "v4": 0.85, "v5": 1.1,
        "f1": 1.14e9, "f2": 1.10e9, "f3": 0.99e9, "f4": 0.87e9, "f5": 0.86e9,
        "a": 0.53, "vcm": 0.95, "idd_run": 2.5e-3, "riref": 5e3}


@pytest.fixture(scope="module")
def osdi(tmp_path_factory):
    openvaf = shutil.which("openvaf")
    assert openvaf, "openvaf is not on PATH"
    out = tmp_path_factory.mktemp("osdi") / "chunktank.osdi"
    r = subprocess.run([openvaf, VA, "-o", str(out)], capture_output=True, text=True,
                       timeout=120)
    assert r.returncode == 0 and out.is_file(), r.stdout + r.stderr
    return str(out)


def card_for(tmp_path, p):
    path = tmp_path / "model.params"
    P.write(str(path), p, "tests/test_model.py")
    card = tmp_path / "chunktank.mod"
    card.write_text(P.card(P.read(str(path))))
    return str(card)


def test_constant_frequency(tmp_path, osdi):
    p = dict(GOOD, **{f"f{k}": 1.0e9 for k in range(1, 6)})
    card = card_for(tmp_path, p)
    f = bench.model_frequencies(str(tmp_path), card, 0, 1.2, [0.225, 0.6, 0.975], osdi)
    for fk in f:
        assert abs(fk / 1.0e9 - 1) < 1e-4, f


def test_band_level_picks_the_band(tmp_path, osdi):
    """BAND high reads the low band's points: the card repeats the band's points in both,
    so the frequency is the same either way; a deck at BAND = VDD must run and agree."""
    p = dict(GOOD, **{f"f{k}": 0.8e9 for k in range(1, 6)}, band=1)
    card = card_for(tmp_path, p)
    f = bench.model_frequencies(str(tmp_path), card, 1, 1.2, [0.6], osdi)
    assert abs(f[0] / 0.8e9 - 1) < 1e-4, f


def test_phase_integrates_over_a_long_run(tmp_path, osdi):
    """vd = a cos(2 pi ph) with ph = f t: the k-th rising zero crossing lies at
    (k + 3/4) / f, here within 0.2 ps over 2 us (2000 cycles at 1 GHz)."""
    f0 = 1.0e9
    p = dict(GOOD, **{f"f{k}": f0 for k in range(1, 6)})
    card = card_for(tmp_path, p)
    deck = bench.model_deck(card, 0, 1.2, [0.6], osdi, tstop_ns=2000)
    bench.ngspice(str(tmp_path), "long.cir", deck)
    t, v = osc.read_wrdata(str(tmp_path / "model_vt0"))
    tc = osc.rising_crossings(t, v)
    k = np.arange(len(tc))
    assert len(tc) >= 1999
    err = tc - (k + 0.75) / f0
    assert np.max(np.abs(err)) < 0.2e-12, np.max(np.abs(err))


def test_model_follows_its_interpolant(tmp_path, osdi):
    """The compiled model's frequency equals model/interp.py's chosen form (Steffen on
    1/f^2 against a warped Vtune) within 0.01% between and at its points, on the extracted core's high band at tt
    (model/curves_tt.csv's five points), and it falls monotonically over 33 Vtune values."""
    x = np.array([0.1, 0.35, 0.6, 0.85, 1.1])
    y = np.array([1.14088, 1.10666, 0.990291, 0.873779, 0.859235]) * 1e9
    p = dict(GOOD, **{f"f{k + 1}": y[k] for k in range(5)})
    card = card_for(tmp_path, p)
    vq = np.round(np.linspace(0.1, 1.1, 33), 6)
    f = np.array(bench.model_frequencies(str(tmp_path), card, 0, 1.2, list(vq), osdi))
    slopes, value = interp.CANDIDATES[CHOSEN]
    want = value(x, y, slopes(x, y), vq)
    assert np.max(np.abs(f / want - 1)) < 1e-4, np.max(np.abs(f / want - 1))
    assert np.all(np.diff(f) < 0), f


def test_parameter_file_round_trip(tmp_path):
    path = tmp_path / "model.params"
    P.write(str(path), GOOD, "tests/test_model.py")
    assert P.read(str(path)) == pytest.approx(GOOD)


def test_missing_parameter_file(tmp_path):
    with pytest.raises(P.ParamError, match="no parameter file"):
        P.read(str(tmp_path / "none.params"))


@pytest.mark.parametrize("edit, message", [
    (lambda s: s.replace("f3 = ", "f3 : "), "not 'name = number'"),
    (lambda s: s.replace("f3 = 990000000", "f3 = 0.99GHz"), "not a number"),
    (lambda s: s.replace("f3 = 990000000", "f3 = nan"), "not finite"),
    (lambda s: s + "f3 = 1e9\n", "given twice"),
    (lambda s: s + "q = 1\n", "unknown parameter"),
    (lambda s: "\n".join(ln for ln in s.splitlines() if not ln.startswith("riref")),
     "missing riref"),
    (lambda s: s.replace("v2 = 0.35", "v2 = 0.05"), "do not rise"),
    (lambda s: s.replace("f5 = 860000000", "f5 = -1"), "not above 0"),
    (lambda s: s.replace("band = 0", "band = 2"), "not 0 or 1"),
    (lambda s: "\n".join(s.splitlines()[:8]), "missing"),
    (lambda s: s[: s.index("f1 = ") + 3], "not 'name = number'"),
])
def test_garbled_parameter_file(tmp_path, edit, message):
    path = tmp_path / "model.params"
    P.write(str(path), GOOD, "tests/test_model.py")
    path.write_text(edit(path.read_text()))
    with pytest.raises(P.ParamError, match=message):
        P.read(str(path))


def test_bench_needs_the_compiled_model(tmp_path):
    card = card_for(tmp_path, GOOD)
    with pytest.raises(bench.Fail, match="make model"):
        bench.model_frequencies(str(tmp_path), card, 0, 1.2, [0.6],
                                str(tmp_path / "none.osdi"))


def test_bench_needs_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(bench.Fail, match="through signoff"):
        bench.main()
