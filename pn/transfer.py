#!/usr/bin/env python3
"""The tuning ports' transfer with the tank running, against the estimate's tuning-port
network (design review R22, R25, R26).

    python3 pn/transfer.py pn/chunktank.toml [--corner ff] [--band 0] [--work DIR]
                           [--port NAME ...] [--fm MHZ ...] [--jobs 3] [--measured DIR]

For each port of the description's [transfer] table (a current into a node, or from one
node into another) and each modulation frequency fm:

  measured:  a pair of transients from one preset (the estimate's step_preset, the
             benches' varactor-bias preset), with a current I0 cos(2 pi fm (t - ts)) at
             the port in one and its negative in the other. The instantaneous frequency
             is read from the rising zero crossings of the output pair (interpolated),
             one sample a period at its midpoint, and fitted over whole modulation
             cycles by c0 + c1 t + Re{D exp(j 2 pi fm (t - ts))}; half the difference of
             the two runs' D, over I0, is the transfer (Hz/A). What both runs share (the
             bias network's own drift, the integration's error) cancels (R26); the line
             c0 + c1 t takes what is left of the start's slow response. I0 is sized from
             the port node's impedance at the DC operating point (.ac) for dv_mv at fm
             (the port's own, or the table's); the swing the pair then shows at the node
             (the same fit on the node's mean over each period) must lie within half and
             one and a half times it (1 to 3 mV for 2 mV). Each repeat point is run again
             at a third of I0 and must agree within 0.2 dB.
  predicted: one .ac at the DC operating point with a unit AC current at the port and
             the output sum_m K_m v(m) of the estimate's tuning network (tune_network,
             the relaxing nodes' charge included), with K_m and that charge from the
             estimate's own runs (step_dc, step_preset, a pair of perturbed runs a slow
             node, partial_k).

Printed: a table per port (measured and predicted Hz/uA with their phases, the ratio in
dB and degrees, the node's swing, and what the + run alone would have read), the repeats,
and 'name = number' lines: largest_ratio_db (the largest |ratio| in dB over every point
run), one largest_ratio_db_PORT a port, repeat_db (the repeats' largest difference). The
cost: wall minutes and the user + system CPU minutes of the ngspice runs.

--measured DIR reads the sine pairs from the work folder of an earlier run of the same
circuit, corner and band (each pair's current must be the one sized now) and runs the
preset, K and the prediction anew: the estimate's tuning-port term, once changed, is held
to the same measurement without its 42 transients.

Under signoff (SIGNOFF_DIR set) the corner, band, header and netlist come from the
SIGNOFF_* variables and every file is written in $SIGNOFF_DIR, as for the estimate.

Exit status: 0 with the table printed; 1 when a simulation fails, an output file is
missing, empty or unread, the oscillator is not live and settled, the preset leaves an
offset over its tolerance, a port's swing leaves half to one and a half times the swing it
is sized for, or a repeat differs by more than 0.2 dB.
"""
import argparse
import cmath
import concurrent.futures as cf
import math
import os
import resource
import sys
import time

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import estimate as E  # noqa: E402

TAG = "(transfer)"
SWING = (0.5, 1.5)       # the port node's swing at fm over the one sized for, held (R26)
REPEAT_DB = 0.2          # each repeat at a third of the current, held


def fm_key(fm):
    """The description's key of a modulation frequency (MHz, as written: "0.3", "1")."""
    return f"{fm / 1e6:g}"


class Port:
    def __init__(self, row):
        self.name = row["name"]
        self.into = row["into"].lower()
        self.frm = row.get("from", "0").lower()
        self.dv_mv = row.get("dv_mv")   # the port's own swing, a number or a table by fm

    def source(self, tag, i0, fm, td, tr):
        """The port's current, I0 cos(2 pi fm (t - td)) from td on and 0 before it: the
        kit's SIN with a phase of 90 degrees holds I0 before its delay, which a PWL of
        -I0 cancels up to td (its ramp, one time step, also sets the breakpoint)."""
        return [f"iinj{tag} {self.frm} {self.into} dc 0 sin(0 {i0:.9e} {fm:.9e} {td:.6e} 0 90)",
                f"iinz{tag} {self.frm} {self.into} dc 0 pwl(0 {-i0:.9e} {td:.6e} {-i0:.9e} "
                f"{td + tr:.6e} 0)"]


def tcfg(setup):
    c = setup.cfg.get("transfer")
    if not c:
        raise E.Fail(f"{setup.desc}: no [transfer] table")
    return c


def by_fm(table, fm, what, setup):
    """A number from a table by fm (MHz key) with a 'default' entry, or a plain number."""
    if not isinstance(table, dict):
        return float(table)
    v = table.get(fm_key(fm), table.get("default"))
    if v is None:
        raise E.Fail(f"{setup.desc}: [transfer] {what} has no entry for {fm_key(fm)} MHz")
    return float(v)


def plan(setup, fm):
    """The sine's start, the window (whole cycles) and the run's stop time (s)."""
    c = tcfg(setup)
    ts = float(c.get("start_ns", 5)) * 1e-9
    lead = by_fm(c.get("lead_ns", 1000), fm, "lead_ns", setup) * 1e-9
    ncyc = int(by_fm(c.get("cycles", 1), fm, "cycles", setup))
    if ncyc < 1:
        raise E.Fail(f"{setup.desc}: [transfer] cycles must be 1 or more")
    ta = max(E.settle(setup), ts + lead)
    tb = ta + ncyc / fm
    return ts, ta, tb, ncyc


# --------------------------------------------------------------------------- .ac decks

def step_ac(setup, name, ports, fms, K=None, Q=None):
    """One .ac at the DC operating point a port and fm, a unit AC current at the port
    (the others at 0): the port node's voltage and, with K, the network's output
    sum_m K_m v(m) (the estimate's tune_network, with the relaxing nodes' charge Q).
    Returns {(port, fm): (v_node, v_out)}."""
    body, out = [], None
    if K is not None:
        body, out = E.tune_network(E.slow_nodes(setup), K, Q)
    for j, p in enumerate(ports):
        body.append(f"iac{j} {p.frm} {p.into} dc 0 ac 0")
    ctl = ["op", "set filetype=binary"]
    files = {}
    for j, p in enumerate(ports):
        ctl.append(f"alter @iac{j}[acmag] = 1")
        for k, fm in enumerate(fms):
            f = f"{name}_{j}_{k}.raw"
            vecs = [E.vname(p.into)] + ([f"v({out})"] if out else [])
            ctl += [f"ac lin 1 {fm:.9e} {fm:.9e}", f"write {f} {' '.join(vecs)}"]
            files[(p.name, fm)] = f
        ctl.append(f"alter @iac{j}[acmag] = 0")
    E.run_ngspice(setup, name, setup.deck(f"transfer {name}: .ac at the DC operating point",
                                          "\n".join(body), "\n".join(ctl), noise=True),
                  list(files.values()))
    into = {p.name: p.into for p in ports}
    res = {}
    for key, f in files.items():
        plot = E.load(os.path.join(setup.work, f))[0]
        vn = complex(E.column(plot, E.vname(into[key[0]]))[0])
        vo = complex(E.column(plot, f"v({out})")[0]) if out else None
        res[key] = (vn, vo)
    return res


# --------------------------------------------------------------------------- transients

def run_mod(setup, name, port, i0, fm, ic):
    """A transient from the preset with the port's current (I0 may be negative)."""
    ts, ta, tb, _ = plan(setup, fm)
    tmax = float(setup.cfg.get("tmax_ps", 20)) * 1e-12
    save = sorted({n for n in setup.cfg["output"]["pair"] + [port.into, port.frm]}
                  - E.NL.GROUND)
    save = [n.lower() for n in save]
    body = "\n".join(port.source("", i0, fm, ts, tmax)) + "\n" + E.ic_line(ic)
    tstart = max(0.0, ta - 5e-9)
    ctl = [f"save {' '.join(E.vname(n) for n in save)}", E.tran_line(setup, tb + 3e-9, tstart),
           "set filetype=binary", f"write {name}.raw {' '.join(E.vname(n) for n in save)}"]
    E.run_ngspice(setup, name, setup.deck(f"transfer run {name}: {port.name}, "
                                          f"{fm_key(fm)} MHz", body, "\n".join(ctl)),
                  [f"{name}.raw"])
    return E.load(os.path.join(setup.work, f"{name}.raw"))[0]


def inst_freq(setup, plot):
    """Instantaneous frequency from the output pair's rising zero crossings (linear
    interpolation): one sample a period, at its midpoint. Also the crossings."""
    t, v = E.diff_out(plot, setup.cfg["output"]["pair"])
    up, _ = E.crossings(t, v, rising=True)
    if len(up) < 3:
        raise E.Fail(f"{plot['title']}: no oscillation at the output pair")
    return 0.5 * (up[1:] + up[:-1]), 1.0 / np.diff(up), up


def cycle_means(plot, node, up):
    """A node's mean over each period between rising crossings (at the midpoints)."""
    if node in E.NL.GROUND:
        return np.zeros(len(up) - 1)
    t = E.column(plot, "time").real
    v = E.column(plot, E.vname(node)).real
    q = np.concatenate([[0.0], np.cumsum(0.5 * (v[1:] + v[:-1]) * np.diff(t))])
    qa = np.interp(up, t, q)
    return np.diff(qa) / np.diff(up)


def fit_fm(tm, y, fm, ts, ta, tb, what):
    """Least squares of y over [ta, tb] (whole cycles) by c0 + c1 t + Re{D e^{jw(t-ts)}};
    returns D (complex)."""
    sel = (tm >= ta) & (tm <= tb)
    n = int(np.sum(sel))
    if n < 16:
        raise E.Fail(f"{what}: only {n} periods in the window {ta*1e9:.0f}-{tb*1e9:.0f} ns")
    x = tm[sel]
    w = 2 * np.pi * fm
    ph = w * (x - ts)
    u = (x - 0.5 * (ta + tb)) / (tb - ta)
    A = np.column_stack([np.ones(n), u, np.cos(ph), np.sin(ph)])
    c, *_ = np.linalg.lstsq(A, y[sel], rcond=None)
    return complex(c[2], -c[3])


def read_run(setup, plot, port, fm, what):
    """D of the frequency and of the port node's swing (the node the current goes into,
    as sized)."""
    ts, ta, tb, _ = plan(setup, fm)
    E.live_window(setup, plot, ta, tb, what)
    tm, f, up = inst_freq(setup, plot)
    vm = cycle_means(plot, port.into, up)
    return fit_fm(tm, f, fm, ts, ta, tb, what), fit_fm(tm, vm, fm, ts, ta, tb, what)


def pair_reading(setup, plus, minus, port, fm, i0, tag):
    dfp, dvp = read_run(setup, plus, port, fm, f"{tag}p")
    dfm, dvm = read_run(setup, minus, port, fm, f"{tag}m")
    return {"H": (dfp - dfm) / 2 / i0, "V": (dvp - dvm) / 2, "H1": dfp / i0, "i0": i0}


# --------------------------------------------------------------------------- main

def dbv(x):
    return 20 * math.log10(max(abs(x), 1e-300))


def deg(x):
    return math.degrees(cmath.phase(x))


def select(setup, want_ports, want_fm):
    c = tcfg(setup)
    ports = [Port(r) for r in c.get("port", [])]
    if not ports:
        raise E.Fail(f"{setup.desc}: [transfer] lists no port")
    fms = [float(x) * 1e6 for x in c.get("fm_mhz", [])]
    if want_ports:
        names = {p.name for p in ports}
        for n in want_ports:
            if n not in names:
                raise E.Fail(f"no port {n!r} in {setup.desc} ({', '.join(sorted(names))})")
        ports = [p for p in ports if p.name in want_ports]
    if want_fm:
        fms = [float(x) * 1e6 for x in want_fm]
    if not fms:
        raise E.Fail(f"{setup.desc}: [transfer] lists no fm_mhz")
    reps = c.get("repeat", [])
    reps = [reps] if isinstance(reps, dict) else reps
    rp = [(r.get("port"), float(r.get("fm_mhz", 0)) * 1e6) for r in reps]
    return ports, fms, [r for r in rp if r[0] in [p.name for p in ports] and r[1] in fms]


def port_dv(setup, port, fm):
    """The swing the port's current is sized for at fm (V): the port's own dv_mv, or the
    table's."""
    dv = port.dv_mv if port.dv_mv is not None else tcfg(setup).get("dv_mv", 2)
    return by_fm(dv, fm, f"dv_mv of {port.name}", setup) * 1e-3


class Done:
    """A finished run read from a file, in place of a future."""
    def __init__(self, plot):
        self.plot = plot

    def result(self):
        return self.plot


def reread(folder, nm, i0, port, fm):
    """The pair nm of an earlier run of the same description, corner and band, read from
    its folder instead of run again (--measured): its current must be the one sized
    here, within 1e-6, or the pair belongs to another circuit or setting."""
    deck = os.path.join(folder, nm + "p.cir")
    try:
        text = open(deck).read()
    except OSError as exc:
        raise E.Fail(f"--measured: {deck}: {exc.strerror}") from exc
    got = None
    for line in text.splitlines():
        if line.startswith("iinj "):
            got = float(line.split("sin(0 ")[1].split()[0])
    if got is None or abs(got - i0) > 1e-6 * abs(i0):
        raise E.Fail(f"--measured: {deck}: I0 {got} A where this run sizes {i0:.9e} A "
                     f"({port.name} at {fm_key(fm)} MHz): not the same circuit or setting")
    plots = []
    for sfx in ("p", "m"):
        path = os.path.join(folder, nm + sfx + ".raw")
        if not os.path.isfile(path):
            raise E.Fail(f"--measured: {path} is missing")
        plots.append(Done(E.load(path)[0]))
    return (nm, i0, plots[0], plots[1])


def transfer(setup, want_ports, want_fm, measured=None):
    t_start = time.time()
    cpu0 = resource.getrusage(resource.RUSAGE_CHILDREN)
    ports, fms, rep = select(setup, want_ports, want_fm)
    slow = E.slow_nodes(setup)
    pair = [p.lower() for p in setup.cfg["output"]["pair"]]
    basic = E.basic_nodes(setup, pair)
    print(f"transfer {TAG}: {setup.desc}, corner {setup.corner}, band {setup.band:g}, "
          f"vtune {setup.vtune:g} V, {setup.temp:g} C, {setup.vdd:g} V; work folder {setup.work}")
    pool = cf.ThreadPoolExecutor(max_workers=setup.jobs)
    try:
        fut_size = pool.submit(step_ac, setup, "size", ports, fms)
        rdc, rtf, vop = E.step_dc(setup)
        pnodes, pref = E.preset_cfg(setup)
        ic0 = {}
        if pnodes:
            ic0, _ = E.step_preset(setup, vop, basic)
        fut0 = pool.submit(E.run_settled, setup, "run0", "", basic, 0.0, ic0)
        futk, di = E.submit_k(setup, pool, slow, rdc, rtf, ic0, basic)
        size = fut_size.result()
        # the pairs, and the repeat at a third of the current
        runs = {}
        for j, p in enumerate(ports):
            for k, fm in enumerate(fms):
                z = size[(p.name, fm)][0]
                if abs(z) <= 0:
                    raise E.Fail(f"size: no impedance at {p.into} at {fm_key(fm)} MHz")
                i0 = port_dv(setup, p, fm) / abs(z)
                pts = [("", i0)] + ([("r", i0 / 3)] if (p.name, fm) in rep else [])
                for tag, ii in pts:
                    nm = f"m{j}_{k}{tag}"
                    if measured:
                        runs[(p.name, fm, tag)] = reread(measured, nm, ii, p, fm)
                        continue
                    runs[(p.name, fm, tag)] = (nm, ii, pool.submit(run_mod, setup, nm + "p", p, ii,
                                                                   fm, ic0),
                                               pool.submit(run_mod, setup, nm + "m", p, -ii,
                                                           fm, ic0))
        plot0 = fut0.result()
        win = float(setup.cfg.get("window_ns", 60)) * 1e-9
        f0, amp0, _, _ = E.live_window(setup, plot0, E.settle(setup) + 5e-9,
                                       E.settle(setup) + win, "run0")
        if pnodes:
            off = E.preset_offsets(setup, plot0, pnodes, pref)
            tol = float(setup.cfg["preset"].get("tol_mv", 2)) * 1e-3
            bad = {n: v for n, v in off.items() if abs(v) > tol}
            if bad:
                raise E.Fail("run0: the preset leaves " + ", ".join(
                    f"{n} {v*1e3:+.2f} mV" for n, v in bad.items()) +
                    f" from {pref} on average (over {tol*1e3:g} mV)")
        K, Ktot, Q = E.solve_k(setup, futk, slow, rtf, di, rdc)
        pred = step_ac(setup, "predict", ports, fms, K, Q)
        res = {}
        for key, (nm, ii, fp, fmn) in runs.items():
            p = [q for q in ports if q.name == key[0]][0]
            res[key] = pair_reading(setup, fp.result(), fmn.result(), p, key[1], ii, nm)
    finally:
        setup.stopping = True
        pool.shutdown(wait=False, cancel_futures=True)
    return report(setup, ports, fms, rep, K, Ktot, Q, f0, amp0, size, pred, res, t_start, cpu0)


def report(setup, ports, fms, rep, K, Ktot, Q, f0, amp0, size, pred, res, t_start, cpu0):
    print(f"  run0: f0 {f0/1e9:.6f} GHz, differential peak {amp0*1e3:.1f} mV")
    print(f"  K of the estimate (partial; df/dV of its own pair beside), MHz/V: " + ", ".join(
        f"{n} {K[n]/1e6:.3f} ({Ktot[n]/1e6:.3f})" for n in E.slow_nodes(setup)))
    for x in sorted(Q):
        print(f"  charge the swing moves onto relaxing node {x} at once, pC/V: " + ", ".join(
            f"{n} {Q[x][n]*1e12:.3f}" for n in E.slow_nodes(setup)))
    print(f"\nTransfer with the tank running {TAG}: frequency deviation per current at the "
          f"port, half the difference of a +I0 and a -I0 run; predicted: the estimate's "
          f"sum_m K_m v(m) at the DC operating point (.ac)")
    worst, worst_port, bad = 0.0, {}, []
    for p in ports:
        src = f"into {p.into}" + ("" if p.frm in E.NL.GROUND else f" from {p.frm}")
        print(f"\n  port {p.name} (a current {src})")
        print(f"  {'fm MHz':>7s} {'I0 uA':>8s} {'node mV':>8s} {'measured Hz/uA':>15s} "
              f"{'deg':>7s} {'predicted Hz/uA':>16s} {'deg':>7s} {'ratio dB':>9s} "
              f"{'deg':>7s} {'+run alone dB':>14s}")
        for fm in fms:
            r = res[(p.name, fm, "")]
            P = pred[(p.name, fm)][1]
            ratio = r["H"] / P
            vmv = abs(r["V"]) * 1e3
            lo, hi = (x * port_dv(setup, p, fm) * 1e3 for x in SWING)
            flag = ""
            if not lo <= vmv <= hi:
                flag = f"  SWING OUT OF {lo:g}-{hi:g} mV"
                bad.append(f"{p.name} at {fm_key(fm)} MHz: the node moved {vmv:.2f} mV")
            print(f"  {fm/1e6:7g} {r['i0']*1e6:8.4f} {vmv:8.3f} {abs(r['H'])*1e-6:15.4g} "
                  f"{deg(r['H']):7.1f} {abs(P)*1e-6:16.4g} {deg(P):7.1f} {dbv(ratio):+9.2f} "
                  f"{deg(ratio):+7.1f} {dbv(r['H1'] / r['H']):+14.2f}{flag}")
            worst = max(worst, abs(dbv(ratio)))
            worst_port[p.name] = max(worst_port.get(p.name, 0.0), abs(dbv(ratio)))
    rep_db = None
    for name, fm in rep:
        a, b = res[(name, fm, "")], res[(name, fm, "r")]
        d = dbv(b["H"]) - dbv(a["H"])
        ok = abs(d) <= REPEAT_DB
        print(f"\n  repeat: {name} at {fm_key(fm)} MHz, I0 {a['i0']*1e6:.4f} uA "
              f"(node {abs(a['V'])*1e3:.3f} mV): {abs(a['H'])*1e-6:.5g} Hz/uA, "
              f"{deg(a['H']):.2f} deg; I0/3 (node {abs(b['V'])*1e3:.3f} mV): "
              f"{abs(b['H'])*1e-6:.5g} Hz/uA, {deg(b['H']):.2f} deg; {d:+.3f} dB "
              f"({'within' if ok else 'OVER'} {REPEAT_DB:g} dB)")
        if not ok:
            bad.append(f"the repeat of {name} at {fm_key(fm)} MHz at a third of the current "
                       f"differs by {d:+.3f} dB")
        if rep_db is None or abs(d) > abs(rep_db):
            rep_db = d
    if not rep:
        print("\n  repeat: not run (no repeat point is among the points selected)")
    wall = (time.time() - t_start) / 60
    cpu1 = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (cpu1.ru_utime - cpu0.ru_utime + cpu1.ru_stime - cpu0.ru_stime) / 60
    longest = max(setup.times, key=setup.times.get)
    print(f"\nrun cost {TAG}: {wall:.2f} min wall, {cpu:.2f} CPU-minutes (user + system) of "
          f"{len(setup.times)} ngspice runs, at most {setup.jobs} at once; longest {longest} "
          f"{setup.times[longest]/60:.2f} min wall")
    for n, v in worst_port.items():
        print(f"largest_ratio_db_{n} = {v:.3f}")
    print(f"largest_ratio_db = {worst:.3f}")
    if rep_db is not None:
        print(f"repeat_db = {rep_db:.3f}")
    if bad:
        raise E.Fail("; ".join(bad))
    return {"res": res, "pred": pred, "size": size, "K": K, "worst": worst, "repeat_db": rep_db}


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("description", help="circuit description (TOML) with a [transfer] table")
    ap.add_argument("--corner", default="tt", help="tt, ss or ff (outside signoff)")
    ap.add_argument("--band", default="0", help="band pin (outside signoff)")
    ap.add_argument("--vtune", default=None, help="tuning voltage (default: the description's)")
    ap.add_argument("--work", default=None, help="work folder (outside signoff)")
    ap.add_argument("--port", action="append", default=[], help="only this port (repeatable)")
    ap.add_argument("--fm", action="append", default=[], help="only this fm in MHz (repeatable)")
    ap.add_argument("--measured", default=None,
                    help="read the sine pairs from this earlier work folder of the same "
                         "circuit, corner and band instead of running them; the preset, K "
                         "and the prediction are run anew")
    ap.add_argument("--jobs", default=os.environ.get("PN_JOBS", "3"),
                    help="ngspice runs at once (at most 3)")
    args = ap.parse_args(argv)
    if int(args.jobs) > 3 or int(args.jobs) < 1:
        print("transfer: --jobs must be 1 to 3", file=sys.stderr)
        return 2
    if args.work is None and not os.environ.get("SIGNOFF_DIR"):
        base = os.path.splitext(os.path.basename(args.description))[0]
        args.work = os.path.join("build", "transfer", f"{base}_{args.corner}_b{args.band}")
    setup = None
    try:
        setup = E.Setup(args)
        try:
            transfer(setup, args.port, args.fm, args.measured)
        finally:
            E.stop_runs(setup)
    except (E.Fail, E.NL.NetlistError, E.RawError, KeyError, OSError) as exc:
        print(f"transfer {TAG}: FAILED: {exc}", file=sys.stderr)
        print(f"transfer {TAG}: FAILED: {exc}")
        return 1
    except Exception as exc:  # a crash is a failure too, never a figure
        print(f"transfer {TAG}: FAILED (crash): {type(exc).__name__}: {exc}", file=sys.stderr)
        print(f"transfer {TAG}: FAILED (crash): {type(exc).__name__}: {exc}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
