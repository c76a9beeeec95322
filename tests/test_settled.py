"""Tests of the settled bench's reader (benches/settled.py) on run folders written here.

Each folder holds what signoff leaves for one run of benches/settled.sp: its deck (the
.param lines the reader takes Vtune and the supply from) and its log (the printed figures).
"""
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "benches", "settled.py")
sys.path.insert(0, os.path.join(ROOT, "model"))
import interp  # noqa: E402

FIT = (0.1, 0.35, 0.6, 0.85, 1.1)
CHECK = (0.225, 0.475, 0.975)


def curve(v):
    """A falling S like the high band's (GHz)."""
    return 1.0 - 0.25 / (1 + np.exp(-(v - 0.6) / 0.08))


def write_run(folder, name, vtune, vdd, preset, settled, left=0.01, drop=None):
    d = folder / "spec" / "settled" / name
    d.mkdir(parents=True)
    (d / "run.sp").write_text(f"* run\n.param vdd={vdd}\n.param vtune=0.6 ten_off=1\n"
                              f".param vtune={vtune}\n")
    lines = {"f_preset_ghz": preset, "f_settled_ghz": settled, "f_left_pct": left}
    if drop:
        del lines[drop]
    (d / "run.log").write_text("".join(f"{k} = {v:.9g}\n" for k, v in lines.items()))


def model_runs(tmp_path, scale=1.0, drop_at=None):
    folder = tmp_path / "model"
    for v in FIT + CHECK:
        f = curve(v)
        write_run(folder, f"ff_vtune_{v}", v, 1.32, f, f * scale,
                  drop="f_settled_ghz" if v == drop_at else None)
    return folder


def push_run(tmp_path, f_pre, f_set):
    folder = tmp_path / "push"
    write_run(folder, "ff_vdd", 0.6, 1.26, f_pre, f_set)
    return folder


def run(*args):
    return subprocess.run([sys.executable, SCRIPT, *map(str, args)], capture_output=True,
                          text=True)


def test_known_answer(tmp_path):
    """A settled curve 1% under the bench's leaves the settled model's agreement as the
    bench's (a scale passes through the interpolant on 1 / f^2) and moves the bench's
    model against settled check points by about 1%; pushing from each pair as given."""
    model = model_runs(tmp_path, scale=0.99)
    f6 = curve(0.6)
    push = push_run(tmp_path, f6 - 0.0012, f6 * 0.99 - 0.0006)
    got = run(model, push)
    assert got.returncode == 0, got.stdout + got.stderr
    fit = interp.fit("steffen_cw20", np.array(FIT), np.array([curve(v) for v in FIT]))
    own = max(abs(100 * (fit(v) - curve(v)) / curve(v)) for v in CHECK)
    lines = got.stdout.splitlines()
    first = [s for s in lines if s.startswith("model_agreement, bench's model, bench's")][0]
    last = [s for s in lines if s.startswith("model_agreement, settled model")][0]
    assert f"{own:.3f}%" in first and f"{own:.3f}%" in last
    mixed = [s for s in lines if s.startswith("model_agreement, bench's model, settled")][0]
    worst = float(mixed.split(": ")[1].split("%")[0])
    assert 0.5 < worst < 1.5 + own
    bench = [s for s in lines if s.startswith("static pushing, bench")][0]
    settled = [s for s in lines if s.startswith("static pushing, settled")][0]
    assert "20.00 MHz/V" in bench
    assert f"{abs(f6 * 0.99 - (f6 * 0.99 - 0.0006)) * 1e3 / 0.06:.2f} MHz/V" in settled


@pytest.mark.parametrize("case", ["missing figure", "missing point", "no runs"])
def test_fails(tmp_path, case):
    if case == "missing figure":
        model = model_runs(tmp_path, drop_at=0.475)
    elif case == "missing point":
        model = model_runs(tmp_path)
        for p in (model / "spec" / "settled" / "ff_vtune_0.975").iterdir():
            p.unlink()
        (model / "spec" / "settled" / "ff_vtune_0.975").rmdir()
    else:
        model = tmp_path / "empty"
        model.mkdir()
    push = push_run(tmp_path, 0.9, 0.9)
    got = run(model, push)
    assert got.returncode != 0
    assert "bench error" in got.stdout
