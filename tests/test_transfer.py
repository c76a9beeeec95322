"""Tests of the transfer check (pn/transfer.py) on tanks whose answer is known.

The tanks (tests/cases/transfer/tanks.spice) are ideal 100 MHz LC tanks whose capacitance
follows a control node; they are not product IP. Each reading must land within 1 dB (and
5 degrees) of its closed form at one fm below and one above the corner. Each run takes a
few seconds.
"""
import cmath
import math
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "pn"))
import estimate as E  # noqa: E402
import transfer as T  # noqa: E402

K = -20e6   # Hz/V: f0 100 MHz, C 100 pF, dC/dvc 40 pF/V (tanks.spice)
ROW = re.compile(r"^\s+([0-9.]+)\s+([0-9.]+)\s+([0-9.]+)\s+([0-9.e+-]+)\s+(-?[0-9.]+)\s+"
                 r"([0-9.e+-]+)\s+(-?[0-9.]+)\s+([+-][0-9.]+)\s+([+-][0-9.]+)\s+([+-][0-9.]+)",
                 re.M)


def run(case, tmp_path, capsys, monkeypatch, *extra):
    monkeypatch.chdir(ROOT)
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    code = T.main([os.path.join("tests", "cases", "transfer", case), "--jobs", "2",
                   "--work", str(tmp_path / "work"), *extra])
    out = capsys.readouterr()
    return code, out.out, out.err


def rows(out):
    """fm (Hz) -> measured, predicted (complex Hz/A) and the + run alone against the pair (dB)."""
    got = {}
    for m in ROW.finditer(out):
        v = [float(x) for x in m.groups()]
        got[v[0] * 1e6] = (cmath.rect(v[3] * 1e6, math.radians(v[4])),
                           cmath.rect(v[5] * 1e6, math.radians(v[6])), v[9])
    return got


def check(out, closed):
    got = rows(out)
    assert got, "no table rows printed"
    for fm, (meas, pred, _alone) in got.items():
        for what, x in (("measured", meas), ("predicted", pred)):
            r = x / closed(fm)
            db, dg = 20 * math.log10(abs(r)), math.degrees(cmath.phase(r))
            print(f"{fm/1e6:g} MHz {what}: {db:+.2f} dB, {dg:+.1f} deg against the closed form")
            assert abs(db) < 1.0 and abs(dg) < 5.0, (fm, what, db, dg)
    return got


def test_rc(tmp_path, capsys, monkeypatch):
    """A current into vc (R 10 kohm, C 10 pF): K R / (1 + j f / fc), fc 1.59 MHz, at 0.5
    and 5 MHz; the repeat at a third of the current within 0.2 dB."""
    code, out, err = run("rc.toml", tmp_path, capsys, monkeypatch)
    assert code == 0, err
    fc = 1 / (2 * math.pi * 10e3 * 10e-12)
    got = check(out, lambda f: K * 10e3 / (1 + 1j * f / fc))
    assert sorted(got) == [0.5e6, 5e6]
    assert re.search(r"^repeat_db = -?[0-9.]+$", out, re.M)
    assert re.search(r"^largest_ratio_db = [0-9.]+$", out, re.M)


def test_two_poles(tmp_path, capsys, monkeypatch):
    """A current into x reaching the tank through the slow node vc: K R1 / ((1 + j f / f1)
    (1 + j f / f2)), f2 0.995 MHz, at 0.3 and 4 MHz."""
    code, out, err = run("two_pole.toml", tmp_path, capsys, monkeypatch)
    assert code == 0, err
    f1 = 1 / (2 * math.pi * 10e3 * 1e-12)
    f2 = 1 / (2 * math.pi * 10e3 * 16e-12)
    got = check(out, lambda f: K * 10e3 / ((1 + 1j * f / f1) * (1 + 1j * f / f2)))
    assert sorted(got) == [0.3e6, 4e6]


def test_relaxing_node(tmp_path, capsys, monkeypatch):
    """A current into g, which moves the tank only through charge cq A^2 v(g) that it puts
    on vc while the tank runs and vc's 1 kohm takes back (relax_tank): K Zvc (-j w cq A^2)
    Zg at 1 and 4 MHz, below and above vc's corner, measured and predicted (the estimate's
    network with the charge read in its perturbed runs)."""
    code, out, err = run("relax.toml", tmp_path, capsys, monkeypatch)
    assert code == 0, err
    a = float(re.search(r"differential peak ([0-9.]+) mV", out).group(1)) * 1e-3

    def closed(f):
        w = 2 * math.pi * f
        zvc = 1e3 / (1 + 1j * w * 1e3 * 80e-12)
        zg = 10e3 / (1 + 1j * w * 10e3 * 1e-12)
        return K * zvc * (-1j * w * 50e-12 * a**2) * zg
    got = check(out, closed)
    assert sorted(got) == [1e6, 4e6]


def test_pair_cancels_a_drift(tmp_path, capsys, monkeypatch):
    """rc.toml with the frequency drifting 1 MHz over 2 us (curved): the pair reads the
    closed form; the + run alone would read 1 dB or more off at 0.5 MHz."""
    code, out, err = run("rc_drift.toml", tmp_path, capsys, monkeypatch)
    assert code == 0, err
    fc = 1 / (2 * math.pi * 10e3 * 10e-12)
    got = check(out, lambda f: K * 10e3 / (1 + 1j * f / fc))
    print(f"+ run alone at 0.5 MHz: {got[0.5e6][2]:+.2f} dB against the pair")
    assert abs(got[0.5e6][2]) > 1.0


def test_missing_run_fails(tmp_path, capsys, monkeypatch):
    """A transient whose output is gone (a hook removes it after the run) fails the tool."""
    real = E.run_ngspice

    def hook(setup, name, text, outputs):
        paths = real(setup, name, text, outputs)
        if name == "m0_1m":
            os.remove(paths[0])
        return paths
    monkeypatch.setattr(E, "run_ngspice", hook)
    code, out, err = run("rc.toml", tmp_path, capsys, monkeypatch)
    assert code == 1 and "m0_1m" in err, err
    assert "largest_ratio_db" not in out


def test_failed_run_fails(tmp_path, capsys, monkeypatch):
    """A transient that ngspice cannot run (an unknown subcircuit) fails the tool."""
    real = E.run_ngspice

    def hook(setup, name, text, outputs):
        if name == "m0_0p":
            text = text.replace(".control", "xbroken a nowhere_at_all\n.control", 1)
        return real(setup, name, text, outputs)
    monkeypatch.setattr(E, "run_ngspice", hook)
    code, out, err = run("rc.toml", tmp_path, capsys, monkeypatch)
    assert code == 1 and "m0_0p" in err, err
    assert "largest_ratio_db" not in out


def test_measured_pairs_reread(tmp_path, capsys, monkeypatch):
    """--measured reads the sine pairs of an earlier run instead of running them: the
    same table; a pair that is missing there, or one run at another current, fails."""
    code, out, err = run("rc.toml", tmp_path, capsys, monkeypatch)
    assert code == 0, err
    first = rows(out)
    old = str(tmp_path / "work")
    code, out, err = run("rc.toml", tmp_path / "again", capsys, monkeypatch, "--measured", old)
    assert code == 0, err
    again = rows(out)
    assert sorted(again) == sorted(first)
    for fm in first:
        assert abs(again[fm][0] - first[fm][0]) <= 1e-9 * abs(first[fm][0])
    assert not [f for f in os.listdir(tmp_path / "again" / "work") if f.startswith("m0_")]
    os.remove(os.path.join(old, "m0_1m.raw"))
    code, out, err = run("rc.toml", tmp_path / "gone", capsys, monkeypatch, "--measured", old)
    assert code == 1 and "m0_1m.raw is missing" in err, err
    deck = os.path.join(old, "m0_0p.cir")
    text = open(deck).read()
    open(deck, "w").write(re.sub(r"(iinj \S+ \S+ dc 0 sin\(0 )(\S+)", r"\g<1>1e-3", text))
    code, out, err = run("rc.toml", tmp_path / "other", capsys, monkeypatch, "--measured", old)
    assert code == 1 and "not the same circuit" in err, err


def test_signoff_mode(tmp_path, capsys, monkeypatch):
    """As a signoff command bench: header and netlist from SIGNOFF_*; every deck includes
    them; everything is written in $SIGNOFF_DIR."""
    monkeypatch.chdir(ROOT)
    work = tmp_path / "signoff"
    header = tmp_path / "header.spice"
    header.write_text("* signoff header of the test\n.param vdd=1.2\n")
    netl = tmp_path / "netlist.spice"
    netl.write_text("* signoff netlist of the test (the tanks come from upper)\n")
    for k, v in {"SIGNOFF_DIR": work, "SIGNOFF_HEADER": header, "SIGNOFF_NETLIST": netl,
                 "SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.2", "SIGNOFF_TEMP": "27",
                 "SIGNOFF_BAND": "0"}.items():
        monkeypatch.setenv(k, str(v))
    work.mkdir()
    code = T.main([os.path.join("tests", "cases", "transfer", "rc.toml"), "--jobs", "2",
                   "--fm", "5"])
    out = capsys.readouterr()
    assert code == 0, out.err
    decks = sorted(work.glob("*.cir"))
    assert decks
    for d in decks:
        text = d.read_text()
        assert f".include {header}" in text and f".include {netl}" in text, d
    assert not (tmp_path / "work").exists()
