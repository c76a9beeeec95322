"""Tests of the phase-noise estimate (pn/estimate.py) on circuits whose answer is known.

Test circuits (tests/cases/pn_*.spice) use ideal elements; they are not product IP.
Each case must land within 1 dB of its closed form at 100 kHz, 1 MHz and 10 MHz, so a
factor of 2 (3 dB) fails. The whole file takes about a minute on 2 cores.
"""
import math
import os
import re
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "pn"))
import estimate as E  # noqa: E402

KT = 1.380649e-23 * 300.15   # tt: 27 C
OFFSETS = {"l100k_dbc": 1e5, "l1m_dbc": 1e6, "l10m_dbc": 1e7}


def run(case, tmp_path, capsys, monkeypatch, *extra):
    monkeypatch.chdir(ROOT)
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    code = E.main([os.path.join("tests", "cases", case), "--jobs", "2",
                   "--work", str(tmp_path / "work"), *extra])
    out = capsys.readouterr()
    return code, out.out, out.err


def figures(text):
    got = dict(re.findall(r"^(\w+) = (-?[0-9.eE+-]+)$", text, re.M))
    return {k: float(v) for k, v in got.items()}


def db(x):
    return 10 * math.log10(x)


def check_offsets(fig, expected):
    errs = []
    for name, df in OFFSETS.items():
        assert name in fig, f"{name} not printed"
        errs.append(fig[name] - db(expected(df)))
    # the errors are printed (pytest -s shows them) before they are held to 1 dB
    print("errors (dB, 100 kHz / 1 MHz / 10 MHz): " + " ".join(f"{e:+.2f}" for e in errs))
    for (name, df), e in zip(OFFSETS.items(), errs):
        assert abs(e) < 1.0, f"{name}: {fig[name]:.2f} against {db(expected(df)):.2f} dBc/Hz"


def test_parallel_rlc(tmp_path, capsys, monkeypatch):
    """R 1 kohm, C 1 pF, A 1 V (cubic negative conductance): L = kT / (R C^2 A^2 w^2)."""
    code, out, err = run("pn_rlc.toml", tmp_path, capsys, monkeypatch)
    assert code == 0, err
    assert "(estimate)" in out
    R, C, A = 1e3, 1e-12, 1.0
    check_offsets(figures(out), lambda df: KT / (R * C**2 * A**2 * (2 * math.pi * df)**2))


def test_series_loss_through_an_inner_node(tmp_path, capsys, monkeypatch):
    """The loss in series with L (the coil's form), charge injected at the inner node:
    Rp = Rs (1 + Q^2), Q = w0 L / Rs = 10."""
    code, out, err = run("pn_rlcs.toml", tmp_path, capsys, monkeypatch)
    assert code == 0, err
    Rs, L, C, A = 15.915, 25.330296e-9, 1e-12, 1.0
    Q = 2 * math.pi * 1e9 * L / Rs
    Rp = Rs * (1 + Q**2)
    check_offsets(figures(out), lambda df: KT / (Rp * C**2 * A**2 * (2 * math.pi * df)**2))


def test_tuned_through_noisy_rc(tmp_path, capsys, monkeypatch):
    """Noiseless tank, C tuned by node vc fed through R 100 kohm, C 10 pF:
    L = K^2 4kTR / (1 + (w R C)^2) / (2 df^2), K = -200 MHz/V."""
    code, out, err = run("pn_tuned.toml", tmp_path, capsys, monkeypatch)
    assert code == 0, err
    K, R, C = -200e6, 100e3, 10e-12
    check_offsets(figures(out), lambda df: K**2 * 4 * KT * R
                  / (1 + (2 * math.pi * df * R * C)**2) / (2 * df**2))
    m = re.search(r"^\s+vc\s+(-?[0-9.]+)", out, re.M)
    assert m and abs(float(m.group(1)) + 200) < 6, "K of vc not within 3% of -200 MHz/V"


def test_held_preset_node(tmp_path, capsys, monkeypatch):
    """Noiseless tank tuned by the preset node vc, which its reference vb reaches through
    R1 1 Mohm with C1 20 pF: K_vc = -200 MHz/V, and vb, which moves the tank only through
    vc, reads K_vb = 0 (vc held in vb's run). L = K^2 4kT R1 |Z1 / (R1 + Z1 + Zb)|^2 /
    (2 df^2), where Z1 = 1 / (j w C1) and Zb = R2 / (1 + j w R2 C2), vb's own impedance (R2
    100 kohm, C2 10 pF), which R1's noise current also crosses (0.75 dB at 100 kHz)."""
    code, out, err = run("pn_held.toml", tmp_path, capsys, monkeypatch)
    assert code == 0, err
    K, R, C, R2, C2 = -200e6, 1e6, 20e-12, 100e3, 10e-12

    def expected(df):
        w = 2 * math.pi * df
        z1, zb = 1 / (1j * w * C), R2 / (1 + 1j * w * R2 * C2)
        return K**2 * 4 * KT * R * abs(z1 / (R + z1 + zb))**2 / (2 * df**2)
    check_offsets(figures(out), expected)
    kvc = re.search(r"^\s+vc\s+(-?[0-9.]+)", out, re.M)
    kvb = re.search(r"^\s+vb\s+(-?[0-9.]+)", out, re.M)
    assert kvc and abs(float(kvc.group(1)) + 200) < 6, "K of vc not within 3% of -200 MHz/V"
    assert kvb and abs(float(kvb.group(1))) < 2, "K of vb not within 1% of K_vc of zero"


def relax_closed_form(K, A, cq=50e-12, rvc=1e3, cvc=80e-12, rg=10e3, cg=1e-12):
    """L(df) of relax_tank (tests/cases/transfer/tanks.spice): rg's noise current moves g,
    whose charge cq A^2 v(g) on vc exists only while the tank runs and leaves through
    vc's own R-C; rvc's noise moves vc directly."""
    def expected(df):
        w = 2 * math.pi * df
        zvc = rvc / (1 + 1j * w * rvc * cvc)
        zg = rg / (1 + 1j * w * rg * cg)
        h = K * zvc * (-1j * w * cq * A**2) * zg
        return (abs(h)**2 * 4 * KT / rg + K**2 * abs(zvc)**2 * 4 * KT / rvc) / (2 * df**2)
    return expected


def relax_read(out):
    """K of vc (Hz/V) and the tank's peak (V), as the run printed them."""
    k = re.search(r"^\s+vc\s+(-?[0-9.]+)", out, re.M)
    a = re.search(r"differential peak ([0-9.]+) mV \(output pair\)", out)
    assert k and a, "K of vc or the swing not printed"
    return float(k.group(1)) * 1e6, float(a.group(1)) * 1e-3


def test_relaxing_node(tmp_path, capsys, monkeypatch):
    """A node g that moves the tank only through charge it puts on vc while the tank runs,
    which vc's 1 kohm takes back within 80 ns (relax_tank): the perturbed runs read that
    charge (cq A^2 per volt) and the network puts it back, so L holds to the closed form
    at 100 kHz, 1 MHz and 10 MHz."""
    code, out, err = run("pn_relax.toml", tmp_path, capsys, monkeypatch)
    assert code == 0, err
    K, A = relax_read(out)
    assert abs(K + 20e6) < 0.6e6, "K of vc not within 3% of -20 MHz/V"
    q = re.search(r"relaxing node vc at once, pC/V: g (-?[0-9.]+), vc (-?[0-9.]+)", out)
    assert q and abs(float(q.group(1)) / (50 * A**2) - 1) < 0.03, "charge not cq A^2 a volt"
    check_offsets(figures(out), relax_closed_form(K, A))


def test_relaxing_node_left_out(tmp_path, capsys, monkeypatch):
    """The same tank with vc not listed as relaxing: the network has no path from g to
    the tank, and L falls 2 dB or more under the closed form at 1 MHz and 10 MHz (the case
    above needs the charge read and put back)."""
    text = open(os.path.join(ROOT, "tests", "cases", "pn_relax.toml")).read()
    assert 'relax = ["vc"]' in text
    case = tmp_path / "pn_relax_left_out.toml"
    case.write_text(text.replace('relax = ["vc"]', ""))
    code, out, err = run(str(case), tmp_path, capsys, monkeypatch)
    assert code == 0, err
    K, A = relax_read(out)
    fig, expected = figures(out), relax_closed_form(K, A)
    for name in ("l1m_dbc", "l10m_dbc"):
        print(f"{name}: {fig[name] - db(expected(OFFSETS[name])):+.2f} dB against the closed form")
        assert fig[name] - db(expected(OFFSETS[name])) < -2.0


def branch_closed_form(rb, g1, g3=4 / 3 * 1e-3, ct=1e-12, cb=2e-12, ldiff=2 * 6.3326e-9):
    """L(df) of tests/cases/pn_branch.spice: a differential tank (C_t across it, L) with a
    series branch Cb - R - Cb across it, R the only noise.

    The branch's two Cb in series are C_s = Cb / 2. Its admittance across the tank is
        Y_b = 1 / (R + 1 / (j w C_s)) = j w C_s / (1 + j x),   x = w R C_s
            = w^2 R C_s^2 / (1 + x^2)  +  j w C_s / (1 + x^2),
    so at w0 it is a conductance G_eq = w0^2 R C_s^2 / (1 + x^2), that is
        Rp_eq = (1 + x^2) / (w0^2 R C_s^2),
    in parallel with C_s / (1 + x^2). R's thermal noise, 4kTR in series with the branch,
    drives the tank with |i|^2 = 4kTR |Y_b|^2 = 4kT R w^2 C_s^2 / (1 + x^2) = 4kT G_eq:
    at w0 the branch is a noisy conductance G_eq at the temperature T.

    Frequency: the susceptance B(w) = w C_t - 1 / (w L) + w C_s / (1 + x^2) is zero at w0,
    so w0^2 L (C_t + C_s / (1 + x(w0)^2)) = 1 (solved here by iteration).

    Capacitance for the phase noise: a noise current i across a tank of admittance Y(w)
    moves the phase as i / (A dB/dw) (Kurokawa; a plain LC has dB/dw = 2 C). The branch's
    part of the susceptance falls with w (x grows), so its slope is not its value:
        d/dw [w C_s / (1 + x^2)] = C_s (1 - x^2) / (1 + x^2)^2,
        dB/dw = C_t + 1 / (w0^2 L) + C_s (1 - x^2) / (1 + x^2)^2
              = 2 C_t + 2 C_s / (1 + x^2)^2 = 2 C_eff,
    C_eff = C_t + C_s / (1 + x^2)^2: the branch's effective part is C_s / (1 + x^2)^2 for
    the phase noise but C_s / (1 + x^2) for the frequency (at x = 0.68 the two differ by
    1.2 dB in C^2; at x = 0.03, the switch's case, by 0.002 dB).

    Amplitude: the cubic negative conductance -g1 v + g3 v^3 (describing function
    g1 - 3/4 g3 A^2) against G_eq gives A = sqrt(4 (g1 - G_eq) / (3 g3)).

    With a sinusoidal ISF (Gamma_rms^2 = 1/2) and q_max = C_eff A,
        L(df) = (4kT / Rp_eq) (1/2) / (2 C_eff^2 A^2 (2 pi df)^2)
              = kT / (Rp_eq C_eff^2 A^2 (2 pi df)^2).
    Left out: the AM-to-PM conversion through dG/dw (G_eq grows with w), about 0.2 dB at
    x = 0.68 by (dG/dw / dB/dw)^2 on the amplitude half of the noise, and nothing at 0.03.
    The switch's case (R 5 ohm) tests the reading of a device between two nodes whose
    ISFs nearly cancel; R 100 ohm tests the 1 + x^2 terms (2.4 dB together in
    Rp_eq C_eff^2). Returns (L(df) function, f0, A, Rp_eq, C_eff)."""
    cs = cb / 2
    w = 1 / math.sqrt(ldiff * (ct + cs))
    for _ in range(100):
        x = w * rb * cs
        w = 1 / math.sqrt(ldiff * (ct + cs / (1 + x * x)))
    x = w * rb * cs
    rp = (1 + x * x) / (w * w * rb * cs * cs)
    ceff = ct + cs / (1 + x * x)**2
    amp = math.sqrt(4 * (g1 - 1 / rp) / (3 * g3))
    return (lambda df: KT / (rp * ceff**2 * amp**2 * (2 * math.pi * df)**2),
            w / 2 / math.pi, amp, rp, ceff)


@pytest.mark.parametrize("case,rb,g1", [("pn_branch.toml", 5, 1.2e-3),
                                        ("pn_branch_lossy.toml", 100, 4.2e-3)])
def test_branch_across_tank(tmp_path, capsys, monkeypatch, case, rb, g1):
    """A series R-C branch across the tank (the band bank's switch), R read by its own
    charge pair: within 1 dB of branch_closed_form at 100 kHz, 1 MHz and 10 MHz."""
    code, out, err = run(case, tmp_path, capsys, monkeypatch)
    assert code == 0, err
    expected, f0, amp, rp, ceff = branch_closed_form(rb, g1)
    m = re.search(r"f0 ([0-9.]+) GHz, differential peak ([0-9.]+) mV", out)
    assert m, "f0 and peak not printed"
    assert abs(float(m.group(1)) * 1e9 / f0 - 1) < 0.01, (m.group(1), f0)
    assert abs(float(m.group(2)) * 1e-3 / amp - 1) < 0.05, (m.group(2), amp)
    assert "read by its own charge pair" in out
    check_offsets(figures(out), expected)


def test_both_sides(tmp_path, capsys, monkeypatch):
    """--sides injects every mirrored node itself: the branch case's figure stands and
    its mirrored nodes' h agree (the table of mirrored devices is printed)."""
    code, out, err = run("pn_branch_lossy.toml", tmp_path, capsys, monkeypatch, "--sides")
    assert code == 0, err
    assert "both sides injected" in out and "Mirrored devices" in out
    assert "(mirrored)" not in out
    h = {m.group(1): float(m.group(2)) for m in
         re.finditer(r"^\s+(a|b|xdut\.p|xdut\.n)\s+([0-9.e+]+) rad/C", out, re.M)}
    assert len(h) == 4, out
    assert abs(h["a"] / h["b"] - 1) < 0.02 and abs(h["xdut.p"] / h["xdut.n"] - 1) < 0.02, h
    check_offsets(figures(out), branch_closed_form(100, 4.2e-3)[0])


def _hook(monkeypatch, victim, action):
    """Between ngspice's run and the estimate's check of it, remove or empty one output
    (a test hook: the product's path is unchanged)."""
    real = E.check_run

    def hooked(setup, name, code, outputs):
        p = os.path.join(setup.work, victim)
        if victim in outputs and os.path.exists(p):
            if action == "delete":
                os.remove(p)
            else:
                open(p, "w").close()
        return real(setup, name, code, outputs)

    monkeypatch.setattr(E, "check_run", hooked)


@pytest.mark.parametrize("victim,action,word", [
    ("dev_f0.raw", "delete", "missing"),
    ("dev_grid.raw", "empty", "empty"),
    ("tune_fm.raw", "delete", "missing"),
])
def test_missing_noise_output_fails(tmp_path, capsys, monkeypatch, victim, action, word):
    case = "pn_tuned.toml" if victim.startswith("tune") else "pn_rlc.toml"
    _hook(monkeypatch, victim, action)
    code, out, err = run(case, tmp_path, capsys, monkeypatch)
    assert code != 0
    assert victim in err and word in err, err
    assert "l1m_dbc =" not in out


def test_unread_netlist_fails(tmp_path, capsys, monkeypatch):
    """An instance of a subcircuit the estimate cannot read fails, naming the line."""
    text = open(os.path.join(ROOT, "tests", "cases", "pn_rlc.toml")).read()
    bad = tmp_path / "pn_bad.toml"
    bad.write_text(text.replace("xdut a pn_rlc", "xdut a pn_nowhere"))
    monkeypatch.chdir(ROOT)
    code = E.main([str(bad), "--jobs", "1", "--work", str(tmp_path / "w")])
    err = capsys.readouterr().err
    assert code != 0 and "pn_nowhere" in err


def test_device_noise_as_held(tmp_path, capsys, monkeypatch):
    """The held-copy method on kit devices: an rppd's white noise is 4kT/R (R from its
    own operating point), an sg13_lv_nmos in saturation gives 4kT gamma gm with gamma
    between 0.5 and 1.5, and its flicker falls as 1/f."""
    monkeypatch.chdir(ROOT)
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    args = E.argparse.Namespace(description="tests/cases/pn_devices.toml", corner="tt",
                                band="0", vtune=None, work=str(tmp_path), jobs="1")
    setup = E.Setup(args)
    devs = [E.NL.Device("rppd", "xdut.xr", ["a", "b", "0"], "w=0.5u l=50u", "test"),
            E.NL.Device("sg13_lv_nmos", "xdut.xm", ["d", "g", "0", "0"],
                        "w=10u l=0.13u ng=4", "test")]
    volts = [{"a": 0.3, "b": 0.0, "0": 0.0, "d": 0.6, "g": 0.7}]
    f, sw, sf = E.step_devices(setup, devs, volts, 1e9)
    # the same devices' operating point
    body = """
va a 0 0.3
xr a 0 0 rppd w=0.5u l=50u
vd d 0 0.6
vg g 0 0.7
xm d g 0 0 sg13_lv_nmos w=10u l=0.13u ng=4
"""
    ctl = ("op\nlet ir = -i(va)\nlet gm = @n.xm.nsg13_lv_nmos[gm]\n"
           "set filetype=binary\nwrite devop.raw ir gm")
    E.run_ngspice(setup, "devop", setup.deck("device operating point", body, ctl),
                  ["devop.raw"])
    p = E.load(os.path.join(str(tmp_path), "devop.raw"))[0]
    ir, gm = (float(x) for x in p["data"][0][-2:])   # written as "ir gm", the last two
    R = 0.3 / ir
    assert abs(sw[0, 0] / (4 * KT / R) - 1) < 0.02, (sw[0, 0], 4 * KT / R)
    gamma = sw[0, 1] / (4 * KT * gm)
    assert 0.5 < gamma < 1.5, gamma
    i1, i2 = list(f).index(min(f, key=lambda x: abs(x - 1e3))), \
        list(f).index(min(f, key=lambda x: abs(x - 1e5)))
    slope = sf[0, 1, i1] / sf[0, 1, i2] * f[i1] / f[i2]
    assert 0.7 < slope < 1.4, slope


def test_signoff_mode(tmp_path, capsys, monkeypatch):
    """As a signoff command bench: header, netlist and work folder from SIGNOFF_*; every
    deck includes $SIGNOFF_HEADER and $SIGNOFF_NETLIST; nothing is written elsewhere."""
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    m = f"{pdk}/ihp-sg13g2/libs.tech/ngspice/models"
    header = tmp_path / "header.spice"
    header.write_text(f".lib {m}/cornerMOSlv.lib mos_ss\n.lib {m}/cornerRES.lib res_wcs\n"
                      f".lib {m}/cornerCAP.lib cap_wcs\n.temp -20\n.param vdd=1.08\n")
    netl = tmp_path / "netlist.spice"
    netl.write_text("* the listed leaf cells (none in this test case)\n")
    work = tmp_path / "signoff"
    work.mkdir()
    for k, v in {"SIGNOFF_DIR": work, "SIGNOFF_HEADER": header, "SIGNOFF_NETLIST": netl,
                 "SIGNOFF_CORNER": "ss", "SIGNOFF_VDD": "1.08", "SIGNOFF_TEMP": "-20",
                 "SIGNOFF_BAND": "1"}.items():
        monkeypatch.setenv(k, str(v))
    monkeypatch.chdir(ROOT)
    before = set(os.listdir(ROOT))
    code = E.main([os.path.join("tests", "cases", "pn_rlc.toml"), "--jobs", "2"])
    out = capsys.readouterr().out
    assert code == 0
    assert set(os.listdir(ROOT)) == before
    decks = [f for f in os.listdir(work) if f.endswith(".cir")]
    assert len(decks) >= 4
    for d in decks:
        text = open(work / d).read()
        assert f".include {header}" in text and f".include {netl}" in text, d
    assert "band 1" in out and "-20 C" in out
    # kT at -20 C: the figure moves by 10 log(253.15 / 300.15) = -0.74 dB from tt
    R, C, A = 1e3, 1e-12, 1.0
    want = db(1.380649e-23 * 253.15 / (R * C**2 * A**2 * (2 * math.pi * 1e6)**2))
    assert abs(figures(out)["l1m_dbc"] - want) < 1.0


def test_log_check_reads_a_glued_singular_matrix_warning(tmp_path):
    """ngspice can print the singular-matrix warning after an OSDI note on one line (seen at
    ff, high band); once gmin stepping has completed it is no failure, but any other error
    on such a line still is."""
    class Work:
        work = str(tmp_path)
    ok = ("OSDI(debug) n.x1: WARNING: V(i1,c) voltage is greater than specified"
          "Warning: singular matrix:  check node xdut.vbv\n"
          "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n")
    (tmp_path / "a.log").write_text(ok)
    (tmp_path / "a.raw").write_text("x")
    E.check_run(Work(), "a", 0, ["a.raw"])
    (tmp_path / "b.log").write_text(ok + "Warning: singular matrix:  check node n1 "
                                    "Error: no such vector v(n1)\n")
    with pytest.raises(E.Fail):
        E.check_run(Work(), "b", 0, [])
    (tmp_path / "c.log").write_text("Warning: singular matrix:  check node n1\n")
    with pytest.raises(E.Fail):
        E.check_run(Work(), "c", 0, [])
