"""Post script of chunktank's oscillator benches: prints each bench's figures.

    python3 benches/post.py BENCH      (BENCH: func, tune, startup, push, stress, bandswitch)

Reads what the deck wrote with wrdata in $SIGNOFF_DIR (or the current folder) and
prints figures as 'name = number' in each row's unit. A frequency or a time is taken
only from a live, settled swing (design review R7); without one, the figure is not
printed, so its row fails as not measured, and the swing that failed is printed. Nor is a
frequency taken where the varactor's bias nodes were not preset to within 2 mV of VBV
(second review, case 3), nor where the tail's filtered gate moved more than
TAIL_DRIFT_MV across the window (design review R12).
"""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "lib"))
sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
import osc  # noqa: E402
from spiceio import netlist, rawfile  # noqa: E402

HERE = os.environ.get("SIGNOFF_DIR", ".")
VTUNES = ["0.1", "0.35", "0.6", "0.85", "1.1"]
T_EN = 10e-9


def path(name):
    return os.path.join(HERE, name)


VAR_OFFSET_MV = 2.0
# The tail gate's mean over the window's last 5 ns less its first 5 ns. Its filter's time
# constant is 0.7 us, so a gate still recovering by 0.2 mV in 45 ns lies about 3 mV from its
# final value: about 1.5% of the tail current (R12: 9 to 20% for a 20 to 40 mV dip).
TAIL_DRIFT_MV = 0.2


def preset_ok(name):
    """The run's settled state from the deck's file: the varactor bias nodes' mean offset
    from VBV (second review, case 3), within VAR_OFFSET_MV, and the tail gate's drift
    across the window (R12), within TAIL_DRIFT_MV; or no frequency is taken."""
    words = open(path(name)).read().split()
    if len(words) != 3:
        raise osc.BenchError(f"{path(name)}: expected two offsets and a drift, got {words!r}")
    off_p, off_n, drift = (float(w) for w in words)
    if not all(np.isfinite([off_p, off_n, drift])):
        raise osc.BenchError(f"{path(name)}: not a number: {words!r}")
    print(f"{name}: varactor bias offsets {off_p:.3f}, {off_n:.3f} mV; tail gate drift {drift:.4f} mV")
    ok = True
    if max(abs(off_p), abs(off_n)) > VAR_OFFSET_MV:
        print(f"{name}: the varactor's bias is {max(abs(off_p), abs(off_n)):.2f} mV off VBV: no frequency")
        ok = False
    if abs(drift) > TAIL_DRIFT_MV:
        print(f"{name}: the tail gate moved {drift:.3f} mV across the window: no frequency")
        ok = False
    return ok, drift


def measured(name, offset_file):
    """(frequency or None, peak, drift) of one 150-200 ns window."""
    t, v = osc.read_wrdata(path(name))
    p, drift, ok = osc.live_settled(t, v)
    preset, tail = preset_ok(offset_file)
    return (osc.frequency(t, v) if ok and preset else None), p, drift, tail


def func():
    f, p, drift, tail = measured("func_vd.txt", "func_off")
    osc.emit("swing_mv", p * 1e3)
    osc.emit("settle_drift", drift)
    osc.emit("tail_drift_mv", abs(tail))
    if f is None:
        print("no live, settled swing: no frequency")
    else:
        osc.emit("freq_ghz", f / 1e9)


def tune():
    freqs, peaks = [], []
    for vt in VTUNES:
        f, p, drift, tail = measured(f"tune_vt{vt}", f"tune_off{vt}")
        print(f"vtune {vt} V: peak {p * 1e3:.1f} mV, drift {drift:.4f}, "
              + (f"f {f / 1e9:.5f} GHz" if f else "no live, settled swing"))
        freqs.append(f)
        peaks.append(p)
    osc.emit("swing_min_mv", min(peaks) * 1e3)
    if any(f is None for f in freqs):
        print("a point has no live, settled swing: no band reach")
        return
    osc.emit("f_lowest_ghz", min(freqs) / 1e9)
    osc.emit("f_highest_ghz", max(freqs) / 1e9)
    # steepest segment (design review R1: the varactor's step lies between 0.45 and 0.75 V)
    vts = [float(v) for v in VTUNES]
    slopes = [(freqs[i + 1] - freqs[i]) / (vts[i + 1] - vts[i]) for i in range(len(vts) - 1)]
    k = max(range(len(slopes)), key=lambda i: abs(slopes[i]))
    osc.emit("kvco_max_mhz_per_v", abs(slopes[k]) / 1e6)
    osc.emit("steepest_mid_v", 0.5 * (vts[k] + vts[k + 1]))


def startup():
    t, v = osc.read_wrdata(path("startup_vd.txt"))
    f_guess = None
    tw, vw = osc.window(t, v, t[-1] - 0.2e-6, t[-1])
    final, drift, ok = osc.live_settled(tw, vw)
    osc.emit("final_mv", final * 1e3)
    osc.emit("settle_drift", drift)
    if not ok:
        print("no live, settled final swing: no t90")
        return
    f_guess = osc.frequency(tw, vw)
    mids, peaks = osc.envelope(t, v, 1.0 / f_guess)
    above = mids[(peaks >= 0.9 * final) & (mids > T_EN)]
    osc.emit("t90_us", (above[0] - T_EN) * 1e6)
    osc.emit("peak_over_final", peaks[mids > T_EN].max() / final)


def push():
    f1, p1, d1, t1 = measured("push_v1_vd.txt", "push_off1")
    f2, p2, d2, t2 = measured("push_v2_vd.txt", "push_off2")
    v1 = float(open(path("push_v1.txt")).read())
    v2 = float(open(path("push_v2.txt")).read())
    print(f"run at {v1:.3f} V: peak {p1 * 1e3:.1f} mV; run at {v2:.3f} V: peak {p2 * 1e3:.1f} mV")
    osc.emit("swing_mv", min(p1, p2) * 1e3)
    if f1 is None or f2 is None:
        print("a run has no live, settled swing: no pushing figure")
        return
    osc.emit("f_ghz", f1 / 1e9)
    osc.emit("mhz_per_v", abs(f2 - f1) / abs(v2 - v1) / 1e6)
    # the step while running: the frequency 1 us after it against the one before it
    t, v = osc.read_wrdata(path("push_step_vd.txt"))
    tb, vb = osc.window(t, v, 150e-9, 200e-9)
    ta, va = osc.window(t, v, 1.15e-6, 1.25e-6)
    pb, db_, okb = osc.live_settled(tb, vb)
    pa, da, oka = osc.live_settled(ta, va)
    if not (okb and oka):
        print(f"step run: peak {pb * 1e3:.1f} mV before, {pa * 1e3:.1f} mV after, not live "
              f"and settled: no step figure")
        return
    words = open(path("push_step_tail")).read().split()
    if len(words) != 1:
        raise osc.BenchError(f"{path('push_step_tail')}: expected one drift, got {words!r}")
    step_tail = float(words[0])
    print(f"step run: tail gate drift {step_tail:.4f} mV over 1.15 to 1.25 us")
    if abs(step_tail) > TAIL_DRIFT_MV:
        print(f"step run: the tail gate moved {step_tail:.3f} mV across the window: no step figure")
        return
    fb, fa = osc.frequency(tb, vb), osc.frequency(ta, va)
    print(f"step run: {fb / 1e9:.5f} GHz before the step, {fa / 1e9:.5f} GHz 1 us after it")
    osc.emit("mhz_per_v_step", abs(fa - fb) / abs(v2 - v1) / 1e6)


def dut_mos():
    """(the run's netlist, its parameters, every MOS device of the IP (xdut)), flattened
    from the run's deck and the cells that signoff wrote beside it."""
    deck = path("run.sp")
    net = netlist.Netlist()
    text = open(deck).read()
    net.read_text(text, deck, HERE)
    top = [(i, c) for i, c in netlist.cards(text, deck) if c.startswith("xdut ")]
    if len(top) != 1:
        raise osc.BenchError(f"{deck}: expected one 'xdut' line, found {len(top)}")
    env = {"vdd": float(os.environ.get("SIGNOFF_VDD", "1.2"))}
    return net, env, netlist.flatten(net, top, env, {"sg13_lv_nmos", "sg13_lv_pmos"},
                                     {"rppd", "cap_cmim"})


def stress():
    """Largest |Vg - Vs|, |Vg - Vd|, |Vg - Vb| and |Vd - Vs|, |Vd - Vb|, |Vs - Vb| over every
    MOS device of the IP and the whole run (source and drain are interchangeable), and the
    gate figure in each stretch of the run between the deck's edges."""
    deck = path("run.sp")
    net, env, mos = dut_mos()
    if not mos:
        raise osc.BenchError("no MOS device found under xdut")
    found = netlist.top_params(net, env)
    missing = [n for n in ("tb1", "tb2", "ten_off") if n not in found]
    if missing:
        raise osc.BenchError(f"{deck}: no .param value for {', '.join(missing)}")
    tb1, tb2, ten_off = (found[n] for n in ("tb1", "tb2", "ten_off"))
    raw = path("stress.raw")
    plot = rawfile.read_raw(raw)[-1]
    names = [n.lower() for n in plot["names"]]
    data = plot["data"].real

    def volts(node):
        if node in ("0", "gnd"):
            return np.zeros(len(data))
        for key in (node, f"v({node})"):
            if key in names:
                return data[:, names.index(key)]
        raise osc.BenchError(f"{raw}: node {node} was not saved")

    t = data[:, names.index("time")]
    env_g, env_d = np.zeros(len(t)), np.zeros(len(t))
    worst_g, worst_d = (0.0, "", 0.0), (0.0, "", 0.0)
    for m in mos:
        d, g, s_, b = (volts(n) for n in m.nodes)
        vg = np.maximum.reduce([abs(g - s_), abs(g - d), abs(g - b)])
        vd = np.maximum.reduce([abs(d - s_), abs(d - b), abs(s_ - b)])
        np.maximum(env_g, vg, out=env_g)
        np.maximum(env_d, vd, out=env_d)
        worst_g = max(worst_g, (vg.max(), m.path, t[vg.argmax()]))
        worst_d = max(worst_d, (vd.max(), m.path, t[vd.argmax()]))
    print(f"{len(mos)} MOS devices; worst gate {worst_g[1]} at {worst_g[2] * 1e6:.3f} us, "
          f"worst drain {worst_d[1]} at {worst_d[2] * 1e6:.3f} us")
    edges = [("enable", 0.0, tb1), ("band change", tb1, tb2), ("band back", tb2, ten_off),
             ("disable", ten_off, t[-1] + 1.0)]
    for what, a, b in edges:
        sel = (t >= a) & (t < b)
        if not sel.any():
            raise osc.BenchError(f"{raw}: no points between {a * 1e6:.2f} and {b * 1e6:.2f} us")
        print(f"  {what}, {a * 1e6:.2f} to {min(b, t[-1]) * 1e6:.2f} us: gate {env_g[sel].max():.3f} V, "
              f"drain {env_d[sel].max():.3f} V")
    osc.emit("vg_max_v", worst_g[0])
    osc.emit("vd_max_v", worst_d[0])
    os.remove(raw)  # waveforms are not kept


# bandswitch: after an edge the switched run and the unswitched run in the same band (from
# the same preset, so alike before the first edge) are read in windows of BS_WINDOW every
# BS_STEP; each quantity has settled from the end of the first window after which every
# window is within BS_FREQ (frequency) or BS_SWING (swing) of the unswitched run's, to the
# end of the segment, which must hold at least BS_HOLD of such windows.
BS_FREQ = 1e-3
BS_SWING = 0.02
BS_WINDOW = 20e-9
BS_STEP = 10e-9
BS_HOLD = 0.3e-6


def band_gates():
    """MOS gates on the top-level BAND net, in the core and in the bias block (from the
    run's deck and the cells that signoff wrote beside it)."""
    _, _, mos = dut_mos()
    on_band = [m.path for m in mos if m.nodes[1] == "band"]
    return ([p for p in on_band if p.startswith("xdut.xcore.")],
            [p for p in on_band if p.startswith("xdut.xbias.")])


def edge_time(t, v, t0, rising, vhigh):
    """10-90% time of the BAND pin after t0 (s)."""
    sel = (t >= t0) & (t <= t0 + 20e-9)
    tt_, vv = t[sel], v[sel]
    cross = []
    for frac in ((0.1, 0.9) if rising else (0.9, 0.1)):
        above = vv >= frac * vhigh
        idx = np.nonzero(above if rising else ~above)[0]
        if len(idx) == 0 or idx[0] == 0:
            raise osc.BenchError(f"BAND pin: no {'rise' if rising else 'fall'} through "
                                 f"{frac:.0%} of {vhigh:.3f} V within 20 ns of {t0 * 1e6:.3f} us")
        cross.append(tt_[idx[0]])
    return cross[1] - cross[0]


def windows(t, v, starts):
    """(frequency or nan, peak) of each window; nan where it is not live."""
    fs, ps = [], []
    for s in starts:
        tw, vw = osc.window(t, v, s, s + BS_WINDOW)
        p = osc.peak(tw, vw)
        try:
            f = osc.frequency(tw, vw) if p * 1e3 >= osc.LIVE_MV else float("nan")
        except osc.BenchError:
            f = float("nan")
        fs.append(f)
        ps.append(p)
    return np.array(fs), np.array(ps)


def settling(run, ref, a, b):
    """Of the segment from the edge at a to b, the switched run (t, v) against the unswitched
    one (t, v): the settle times of the frequency and of the swing (None for one that never
    held to the end), the largest |df/f|, the least swing ratio, and f/fref - 1 and the swing
    ratio at the end."""
    starts = np.arange(a, b - BS_WINDOW + 1e-15, BS_STEP)
    f, p = windows(*run, starts)
    fr, pr = windows(*ref, starts)
    if not np.all(np.isfinite(fr)):
        raise osc.BenchError(f"the unswitched run is not live between {a * 1e6:.2f} and {b * 1e6:.2f} us")
    dev, ratio = f / fr - 1, p / pr
    ok_f = np.isfinite(dev) & (np.abs(np.nan_to_num(dev, nan=1.0)) <= BS_FREQ)
    ok_p = np.abs(ratio - 1) <= BS_SWING

    def settle(ok):
        bad = np.nonzero(~ok)[0]
        first = bad[-1] + 1 if len(bad) else 0
        if first >= len(ok) or starts[-1] + BS_WINDOW - starts[first] < BS_HOLD:
            return None
        return starts[first] + BS_WINDOW - a

    worst = np.nanmax(np.abs(dev)) if np.any(np.isfinite(dev)) else float("inf")
    return settle(ok_f), settle(ok_p), worst, ratio.min(), dev[-1], ratio[-1], f[-1], p[-1]


def drift(t, v, a, b):
    """The frequency's drift over a to b (%/us of its mean), a line through its windows."""
    starts = np.arange(a, b - BS_WINDOW + 1e-15, BS_STEP)
    f, _ = windows(t, v, starts)
    if not np.all(np.isfinite(f)):
        raise osc.BenchError(f"not live between {a * 1e6:.2f} and {b * 1e6:.2f} us")
    return np.polyfit(starts * 1e6, f / f.mean() * 100, 1)[0]


def bandswitch():
    words = open(path("bandsw_first")).read().split()
    if len(words) != 1 or words[0] not in ("0", "1"):
        raise osc.BenchError(f"{path('bandsw_first')}: expected 0 or 1, got {words!r}")
    first = int(words[0])
    alone = {}
    for name, band, off in (("one", first, "bandsw_off1"), ("two", 1 - first, "bandsw_off2")):
        f, p, d, _tail = measured(f"bandsw_{name}_vd.txt", off)
        print(f"band {band} alone: peak {p * 1e3:.1f} mV, drift {d:.4f}, "
              + (f"f {f / 1e9:.5f} GHz" if f else "no live, settled swing"))
        alone[band] = (f, p)
    for band in (0, 1):
        osc.emit(f"swing_band{band}_mv", alone[band][1] * 1e3)
    if any(f is None for f, _ in alone.values()):
        print("a band has no live, settled swing alone: no settling figure")
        return
    for band in (0, 1):
        osc.emit(f"f_band{band}_ghz", alone[band][0] / 1e9)
    core, bias = band_gates()
    print(f"BAND reaches {len(core)} MOS gates in the core ({', '.join(core)}) and "
          f"{len(bias)} in the bias block (its BAND port is unused: spice/bias.spice)")
    if not core:
        raise osc.BenchError("no MOS gate of the core is on BAND")
    edges = [float(w) for w in open(path("bandsw_edges")).read().split()]
    if len(edges) != 2:
        raise osc.BenchError(f"{path('bandsw_edges')}: expected two times, got {edges!r}")
    run = osc.read_wrdata(path("bandsw_vd.txt"))
    ctl = {first: osc.read_wrdata(path("bandsw_ctl1_vd.txt")),
           1 - first: osc.read_wrdata(path("bandsw_ctl2_vd.txt"))}
    tb, vb = osc.read_wrdata(path("bandsw_band.txt"))
    vhigh = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    # before the first edge the switched run is the first band's unswitched run
    before = settling(run, ctl[first], edges[0] - 0.1e-6, edges[0])
    print(f"before the first edge: {before[4] * 100:+.5f}% and {(before[5] - 1) * 100:+.4f}% "
          f"from the unswitched run")
    if abs(before[4]) > 1e-5 or abs(before[5] - 1) > 1e-4:
        raise osc.BenchError("the switched run differs from the unswitched one before the first edge")
    for a, b, band in ((edges[0], edges[1], 1 - first), (edges[1], run[0][-1], first)):
        rising = band == 1
        word = "rise" if rising else "fall"
        edge = edge_time(tb, vb, a, rising, vhigh)
        f_s, p_s, dmax, rmin, dend, rend, fend, pend = settling(run, ctl[band], a, b)
        rate = drift(*ctl[band], a, b)
        print(f"BAND {word}s at {a * 1e6:.2f} us (10-90% {edge * 1e9:.2f} ns) to band {band}; against the "
              f"unswitched run: frequency within {BS_FREQ:.1%} after "
              + (f"{f_s * 1e6:.3f} us" if f_s is not None else "never to the end")
              + f", swing within {BS_SWING:.0%} after "
              + (f"{p_s * 1e6:.3f} us" if p_s is not None else "never to the end")
              + f"; largest |df/f| {dmax * 100:.3f}%, least swing {rmin * 100:.1f}%; at "
              f"{b * 1e6:.2f} us {dend * 100:+.4f}% and {(rend - 1) * 100:+.2f}%. Against band {band} "
              f"alone: {(fend / alone[band][0] - 1) * 100:+.3f}% and {(pend / alone[band][1] - 1) * 100:+.2f}%; "
              f"the unswitched run drifts {rate:+.4f}%/us over the segment")
        osc.emit(f"band_{word}_ns", edge * 1e9)
        osc.emit(f"end_{word}_pct", dend * 100)
        osc.emit(f"alone_{word}_pct", (fend / alone[band][0] - 1) * 100)
        osc.emit(f"drift_{word}_pct_per_us", rate)
        if f_s is not None:
            osc.emit(f"settle_{word}_f_us", f_s * 1e6)
        if p_s is not None:
            osc.emit(f"settle_{word}_swing_us", p_s * 1e6)
        if f_s is not None and p_s is not None:
            osc.emit(f"settle_{word}_us", max(f_s, p_s) * 1e6)
    lines = open(path("bandsw_nodes")).read().split("\n")
    print("slow nodes, mean over each window (mV), and their moves:")
    print("  " + lines[0])
    for line in lines[1:]:
        cells = line.split()
        if not cells:
            continue
        if len(cells) != 6:
            raise osc.BenchError(f"{path('bandsw_nodes')}: expected a node and five means: {line!r}")
        mv = [float(c) * 1e3 for c in cells[1:]]
        print(f"  {cells[0]:24s} " + " ".join(f"{m:8.2f}" for m in mv)
              + f"   edge 1 {mv[1] - mv[0]:+.2f}, segment {mv[2] - mv[1]:+.2f}, "
              f"edge 2 {mv[3] - mv[2]:+.2f}, segment {mv[4] - mv[3]:+.2f}")


BENCHES = {"func": func, "tune": tune, "startup": startup, "push": push, "stress": stress,
           "bandswitch": bandswitch}

if __name__ == "__main__":
    if len(sys.argv) != 2 or sys.argv[1] not in BENCHES:
        osc.fail(f"usage: post.py {{{','.join(BENCHES)}}}")
    try:
        BENCHES[sys.argv[1]]()
    except (osc.BenchError, netlist.NetlistError, rawfile.RawError, OSError, ValueError,
            ImportError) as err:
        osc.fail(str(err))
