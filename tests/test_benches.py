"""The benches' readers (benches/lib/osc.py, benches/post.py) on waveforms with a known
answer, stress's post script on a small run simulated here, and the stress bench's
generated save list (benches/lib/gen_stress_save.py)."""
import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches", "lib"))
import osc  # noqa: E402


def sine(f, peak, t0=150e-9, t1=200e-9, grow=0.0, n=20000):
    t = np.linspace(t0, t1, n)
    return t, peak * (1 + grow * (t - t0) / (t1 - t0)) * np.sin(2 * np.pi * f * t + 0.3)


def write(path, t, v):
    np.savetxt(path, np.column_stack([t, v]))


def test_frequency_and_peak():
    t, v = sine(0.8123e9, 0.4)
    assert osc.frequency(t, v) == pytest.approx(0.8123e9, rel=1e-5)
    p, drift, ok = osc.live_settled(t, v)
    assert p == pytest.approx(0.4, rel=1e-3) and drift < 1e-3 and ok


def test_dead_oscillator_is_not_live():
    t, v = sine(1e9, 1e-12)
    assert not osc.live_settled(t, v)[2]


def test_growing_swing_is_not_settled():
    t, v = sine(1e9, 0.4, grow=0.1)
    p, drift, ok = osc.live_settled(t, v)
    assert drift > osc.SETTLED and not ok


def test_odd_file_fails(tmp_path):
    bad = tmp_path / "bad.txt"
    bad.write_text("0 1 2\n")
    with pytest.raises(osc.BenchError):
        osc.read_wrdata(str(bad))
    with pytest.raises(osc.BenchError):
        osc.read_wrdata(str(tmp_path / "missing.txt"))


def post(bench, folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, os.path.join(ROOT, "benches", "post.py"), bench],
                          capture_output=True, text=True, env=env)


def test_func_post_prints_frequency_only_when_live(tmp_path):
    write(tmp_path / "func_vd.txt", *sine(0.99e9, 0.55))
    (tmp_path / "func_off").write_text("0.5 -0.4 0.03\n")
    out = post("func", tmp_path)
    assert out.returncode == 0 and "freq_ghz = 0.99" in out.stdout
    write(tmp_path / "func_vd.txt", *sine(0.99e9, 0.1))
    out = post("func", tmp_path)
    assert out.returncode == 0 and "freq_ghz" not in out.stdout and "swing_mv = 99.9" in out.stdout


def test_func_post_refuses_an_unpreset_varactor(tmp_path):
    write(tmp_path / "func_vd.txt", *sine(0.99e9, 0.55))
    (tmp_path / "func_off").write_text("11.4 11.2 0.03\n")
    out = post("func", tmp_path)
    assert out.returncode == 0 and "freq_ghz" not in out.stdout


def test_func_post_refuses_a_recovering_tail_gate(tmp_path):
    """R12: a live swing whose window halves agree, but the tail's filtered gate still
    recovering (0.25 mV across the window, as func at tt, low band, started from standby)."""
    write(tmp_path / "func_vd.txt", *sine(0.806e9, 0.53))
    (tmp_path / "func_off").write_text("-0.02 0.03 0.2459\n")
    out = post("func", tmp_path)
    assert out.returncode == 0 and "freq_ghz" not in out.stdout and "tail_drift_mv = 0.2459" in out.stdout
    (tmp_path / "func_off").write_text("-0.02 0.03 -0.0607\n")
    out = post("func", tmp_path)
    assert out.returncode == 0 and "freq_ghz = 0.806" in out.stdout


def test_settled_file_without_drift_fails(tmp_path):
    write(tmp_path / "func_vd.txt", *sine(0.99e9, 0.55))
    (tmp_path / "func_off").write_text("0.5 -0.4\n")
    out = post("func", tmp_path)
    assert out.returncode != 0 and "drift" in out.stdout


def push_files(folder, f1, f2, fstep, step_tail):
    write(folder / "push_v1_vd.txt", *sine(f1, 0.5))
    write(folder / "push_v2_vd.txt", *sine(f2, 0.5))
    for name in ("push_off1", "push_off2"):
        (folder / name).write_text("0.1 -0.1 0.02\n")
    (folder / "push_v1.txt").write_text("1.2\n")
    (folder / "push_v2.txt").write_text("1.26\n")
    tb, vb = sine(f1, 0.5)
    ta, va = sine(fstep, 0.5, 1.15e-6, 1.25e-6)
    write(folder / "push_step_vd.txt", np.concatenate([tb, ta]), np.concatenate([vb, va]))
    (folder / "push_step_tail").write_text(f"{step_tail}\n")


def test_push_post_figures(tmp_path):
    push_files(tmp_path, 1.0e9, 1.0012e9, 1.0006e9, 0.01)
    out = post("push", tmp_path)
    assert out.returncode == 0
    figures = dict(ln.split(" = ") for ln in out.stdout.splitlines() if " = " in ln)
    assert float(figures["mhz_per_v"]) == pytest.approx(20.0, rel=1e-3)
    assert float(figures["mhz_per_v_step"]) == pytest.approx(10.0, rel=1e-3)


def test_push_post_refuses_a_step_with_a_moving_tail_gate(tmp_path):
    push_files(tmp_path, 1.0e9, 1.0012e9, 1.0006e9, 0.5)
    out = post("push", tmp_path)
    assert out.returncode == 0 and "mhz_per_v = " in out.stdout and "mhz_per_v_step" not in out.stdout


def test_startup_post_dead_pair_prints_no_t90(tmp_path):
    t = np.linspace(0, 4e-6, 400000)
    write(tmp_path / "startup_vd.txt", t, 1e-12 * np.sin(2 * np.pi * 0.8e9 * t))
    out = post("startup", tmp_path)
    assert "t90_us" not in out.stdout


def test_startup_post_t90(tmp_path):
    t = np.linspace(0, 4e-6, 400000)
    env = np.clip((t - 10e-9) / 1e-6, 0, 1)       # reaches its final swing 1 us after EN
    write(tmp_path / "startup_vd.txt", t, 0.5 * env * np.sin(2 * np.pi * 0.8e9 * t))
    out = post("startup", tmp_path)
    line = [ln for ln in out.stdout.splitlines() if ln.startswith("t90_us")]
    assert line and float(line[0].split("=")[1]) == pytest.approx(0.9, abs=0.01)


def test_missing_file_fails(tmp_path):
    out = post("tune", tmp_path)
    assert out.returncode != 0 and "tune_vt0.1" in out.stdout


def test_stress_save_list_is_current():
    out = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "lib", "gen_stress_save.py"),
                          "--check"], capture_output=True, text=True)
    assert out.returncode == 0, out.stdout


def deck(name):
    return open(os.path.join(ROOT, "benches", name)).read()


@pytest.mark.parametrize("name", ["func.sp", "tune.sp", "push.sp"])
def test_settled_benches_start_running(name):
    """R12: func, tune and push start from the running operating point (EN high from t = 0),
    kick at 1 ns, and take the varactor preset from its one file."""
    text = deck(name)
    assert "drive en0={vrun}" in text
    assert "ikick 0 xdut.lp pwl(0 0 1n 0 1.1n 20u 2n 20u 2.1n 0)" in text
    assert ".include lib/preset.spice" in text and "repeat 2" not in text
    assert "v(xdut.xcore.xtail_g)" in text


@pytest.mark.parametrize("name", ["startup.sp", "stress.sp"])
def test_standby_benches_start_from_standby(name):
    text = deck(name)
    assert "xdrv vdd iref en vtune drive\n" in text


def test_settled_file_with_nan_fails(tmp_path):
    write(tmp_path / "func_vd.txt", *sine(0.99e9, 0.55))
    (tmp_path / "func_off").write_text("nan 0.1 0.02\n")
    out = post("func", tmp_path)
    assert out.returncode != 0 and "not a number" in out.stdout


def test_stress_post_reads_a_run(tmp_path):
    """post.py stress on a run folder as signoff leaves it: a deck whose xdut is one kit
    NMOS with its drain driven as a known waveform, the deck's edges as .params, and the
    raw file that ngspice wrote. The largest drain-to-source voltage is the source's
    1.7 V peak, the gate's largest difference 1.2 V (gate to source)."""
    pdk = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
    shutil.copy(os.path.join(pdk, "libs.tech", "ngspice", ".spiceinit"), tmp_path)
    (tmp_path / "cells.spice").write_text(
        ".subckt dut d g s\nxm1 d g s s sg13_lv_nmos w=1u l=0.13u ng=1\n.ends dut\n")
    (tmp_path / "run.sp").write_text(f"""* run at tt
.lib {pdk}/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include cells.spice
.param tb1=1n tb2=2n ten_off=3n
vd d 0 pwl(0 0 1.5n 1.7 4n 0.2)
vg g 0 1.2
xdut d g 0 dut
.control
set num_threads=1
set filetype=binary
tran 10p 4n
write stress.raw v(d) v(g)
.endc
.end
""")
    r = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True,
                       text=True, timeout=120, env=dict(os.environ, PDK="ihp-sg13g2"))
    assert r.returncode == 0 and (tmp_path / "stress.raw").is_file(), r.stdout + r.stderr
    r = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "post.py"), "stress"],
                       capture_output=True, text=True, timeout=120,
                       env=dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="1.2"))
    assert r.returncode == 0, r.stdout + r.stderr
    got = dict(ln.split(" = ") for ln in r.stdout.splitlines() if " = " in ln)
    assert float(got["vd_max_v"]) == pytest.approx(1.7, abs=1e-3), r.stdout
    assert float(got["vg_max_v"]) == pytest.approx(1.2, abs=1e-3), r.stdout
