#!/usr/bin/env python3
"""Phase-noise estimate of an LC oscillator (estimate): ISF by charge injection,
device noise from .noise with each device held at each phase's voltages, tuning
ports from K = df/dV and .noise at the node.

    python3 pn/estimate.py pn/chunktank.toml [--corner tt] [--band 0] [--work DIR]

Under signoff (SIGNOFF_DIR set) the corner, band, header and netlist come from
the SIGNOFF_* variables and every file is written in $SIGNOFF_DIR.

Cost, measured with 3 ngspice runs at once on the shared machine: one run of the
product (chunktank at tt, Vtune 0.6 V) takes 7.1 minutes wall in the high band (22
ngspice runs, 16.8 ngspice-minutes) and 9.8 in the low band (30 runs, 25.6); the
budget is 12 (printed with each run). The test tanks take 2 to 5 s a run.

Method (architecture.md, "The estimate (R5)"):
  fast nodes n:  h_n(phi) = dphi/dq from charges at N phases (24 for the product),
                 read from a +dq train against a -dq train at the node, each step less
                 the drift the window before it showed (second review, R8); a listed
                 node pair (the bank's switch) by +dq at one node and -dq at the other
  devices i:     S_i(phi, f) = S_i,white(phi) + S_i,flicker(phi, f), short-circuit noise
                 current of a copy of the device held at the phase's node voltages
  L_isf(df)  = sum_i [ <h_i^2 S_i,white> + <h_i sqrt(S_i,flicker(df))>^2 ] / (2 (2 pi df)^2),
                 h_i = h_a - h_b across the device's noise pins (0 off the fast nodes),
                 or the pair's own h where the pins are a listed pair
  preset:        the varactor's bias nodes start (.ic) where their bias resistors carry
                 no current on average, found as the benches do (two runs, then run0)
  slow nodes m:  K_m from a pair of settled runs a node (+I and -I, half the difference),
                 solved less the slow nodes' linear DC coupling (tf at the operating
                 point; the preset's nodes held in their reference's pair), which the
                 .noise below carries with its frequency dependence; the frequency noise
                 S_f(df) = |sum_m K_m v_m(df)|^2 from one .noise of sum_m K_m v(m) at
                 the DC operating point, per generator (correlations kept)
  L_tune(df) = S_f(df) / (2 df^2)
  L(df)      = L_isf(df) + L_tune(df), less the bench elements listed as quiet
                 (the bench's VTUNE source), whose share is printed beside.

    python3 pn/estimate.py pn/chunktank.toml --sides ...   # make pn-sides: no mirror

Exit status: 0 with the figures printed; 1 when a simulation fails, an output file is
missing, empty or unread, the oscillator is not alive and settled, the preset leaves an
offset over its tolerance, or (--sides) mirrored devices differ by more than 1 dB.
"""
import argparse
import concurrent.futures as cf
import math
import os
import re
import subprocess
import sys
import time
import tomllib

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from spiceio import netlist as NL  # noqa: E402
from spiceio import kit, runlog  # noqa: E402
from spiceio.rawfile import RawError, column, read_raw  # noqa: E402

KB = 1.380649e-23
TAG = "(estimate)"
CORNERS = {  # outside signoff: the kit's corner libraries, temperature, supply
    "tt": ("mos_tt", "res_typ", "cap_typ", 27.0, 1.2),
    "ss": ("mos_ss", "res_wcs", "cap_wcs", -20.0, 1.08),
    "ff": ("mos_ff", "res_bcs", "cap_bcs", 85.0, 1.32),
}
FLICKER = re.compile(r"flicker|1/f|1overf", re.I)
RELAX_FLOOR_V = 10e-6    # a relaxing node back within this of its operating point has relaxed


class Fail(Exception):
    """A failed step: the run exits non-zero with this message."""


# --------------------------------------------------------------------------- setup

class Setup:
    def __init__(self, args):
        self.root = os.getcwd()
        self.cfg = tomllib.load(open(args.description, "rb"))
        self.desc = args.description
        self.signoff = bool(os.environ.get("SIGNOFF_DIR"))
        if self.signoff:
            self.work = os.path.abspath(os.environ["SIGNOFF_DIR"])
            self.corner = os.environ.get("SIGNOFF_CORNER", "?")
            self.band = float(os.environ.get("SIGNOFF_BAND", args.band))
            self.temp = float(os.environ["SIGNOFF_TEMP"])
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.header = os.path.abspath(os.environ["SIGNOFF_HEADER"])
            self.leaves = [os.path.abspath(os.environ["SIGNOFF_NETLIST"])]
            for f in [self.header] + self.leaves:
                if not os.path.isfile(f):
                    raise Fail(f"{f}: missing")
        else:
            if args.corner not in CORNERS:
                raise Fail(f"unknown corner {args.corner!r} (tt, ss, ff)")
            self.corner = args.corner
            mos, res, cap, self.temp, self.vdd = CORNERS[args.corner]
            self.band = float(args.band)
            self.work = os.path.abspath(args.work or os.path.join(
                "build", "pn", f"{os.path.splitext(os.path.basename(args.description))[0]}"
                f"_{args.corner}_b{args.band}"))
            os.makedirs(self.work, exist_ok=True)
            self.header = os.path.join(self.work, "header.spice")
            self._write_header(mos, res, cap)
            self.leaves = [os.path.join(self.root, p) for p in self.cfg.get("leaves", [])]
        os.makedirs(self.work, exist_ok=True)
        self.vtune = float(args.vtune if args.vtune is not None else
                           os.environ.get("SIGNOFF_VTUNE", self.cfg.get("vtune", 0.0))
                           if self.signoff else self.cfg.get("vtune", 0.0))
        self.upper = [os.path.join(self.root, p) for p in self.cfg.get("upper", [])]
        for f in self.leaves + self.upper:
            if not os.path.isfile(f):
                raise Fail(f"{f}: missing")
        try:
            self.env = kit.spiceinit(self.work)
        except kit.KitError as e:
            raise Fail(str(e))
        self.kt = KB * (self.temp + 273.15)
        self.jobs = int(args.jobs)
        self.times = {}
        self.procs = []        # the ngspice runs this estimate started (ended on a failure)
        self.stopping = False
        self.plot = getattr(args, "plot", None)
        self.sides = bool(getattr(args, "sides", False))
        self.sides_worst = 0.0
        self.bench = self.cfg["bench"]
        self.ip = self.cfg["ip"].lower()

    def _write_header(self, mos, res, cap):
        pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
        m = os.path.join(pdk, "ihp-sg13g2", "libs.tech", "ngspice", "models")
        lines = [f"* pn estimate header, corner written by pn/estimate.py",
                 f".lib {m}/cornerMOSlv.lib {mos}", f".lib {m}/cornerRES.lib {res}",
                 f".lib {m}/cornerCAP.lib {cap}", f".temp {self.temp:g}",
                 f".param vdd={self.vdd:g}"]
        for p in self.cfg.get("header_extra", []):
            lines.append(f".include {os.path.join(self.root, p)}")
        open(self.header, "w").write("\n".join(lines) + "\n")

    def deck(self, title, body, control, noise=False):
        """A whole deck: the header, the IP's netlists, the bench, body, control lines.
        A deck that runs .noise takes Sparse 1.3 whatever the options say: ngspice 45
        runs no .noise with KLU (it stops with an error)."""
        opts = self.cfg.get("options", "")
        lines = [f"* {title} {TAG}",
                 f".include {self.header}"]
        lines += [f".include {f}" for f in self.leaves + self.upper]
        lines += [f".param band={self.band:g} vtune={self.vtune:g}"]
        if opts:
            lines.append(f".options {opts}")
        if noise:
            lines.append(".options sparse")
        lines += [self.bench.strip(), body.strip(), ".control", "set num_threads=1"]
        lines += [control.strip(), ".endc", ".end", ""]
        return "\n".join(lines)

    def netlist(self):
        net = NL.Netlist()
        for f in [self.header] + self.leaves + self.upper:
            net.read_file(f)
        top = NL.cards(self.bench, "bench")
        env = {"vdd": self.vdd, "band": self.band, "vtune": self.vtune}
        kinds = {k.lower() for k in self.cfg["noise"]["kinds"]}
        quiet = {k.lower() for k in self.cfg["noise"].get("noiseless", [])}
        return NL.flatten(net, top, env, kinds, quiet)


# --------------------------------------------------------------------------- ngspice

def run_ngspice(setup, name, text, outputs):
    """Write NAME.cir, run ngspice in the work folder, check the log and the outputs.

    Tests may wrap this function (a hook) to remove an output between the run and the
    check; the product never changes it."""
    deck = os.path.join(setup.work, f"{name}.cir")
    log = os.path.join(setup.work, f"{name}.log")
    open(deck, "w").write(text)
    t0 = time.time()
    if setup.stopping:
        raise Fail(f"{deck}: not run (an earlier step failed)")
    with open(log, "w") as lf:
        proc = subprocess.Popen(["ngspice", "-b", deck], cwd=setup.work, env=setup.env,
                                stdout=lf, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
        setup.procs.append(proc)
        code = proc.wait()
    setup.times[name] = time.time() - t0
    check_run(setup, name, code, outputs)
    return [os.path.join(setup.work, o) for o in outputs]


def check_run(setup, name, code, outputs):
    log = os.path.join(setup.work, f"{name}.log")
    text = open(log, errors="replace").read()
    bad = runlog.errors(text)
    if code != 0 or bad:
        raise Fail(f"{log}: ngspice failed (exit {code}): {'; '.join(bad[:3]) or 'see the log'}")
    for o in outputs:
        p = os.path.join(setup.work, o)
        if not os.path.isfile(p):
            raise Fail(f"{p}: missing (ngspice wrote no output, see {log})")
        if os.path.getsize(p) == 0:
            raise Fail(f"{p}: empty (see {log})")


def load(path):
    try:
        return read_raw(path)
    except RawError as exc:
        raise Fail(str(exc)) from None


def vname(node):
    return f"v({node})"


# --------------------------------------------------------------------------- waveforms

def crossings(t, v, rising=None):
    """Zero-crossing times (linear interpolation), with their direction (+1/-1)."""
    s = np.signbit(v)
    idx = np.nonzero(s[:-1] != s[1:])[0]
    t0, t1, v0, v1 = t[idx], t[idx + 1], v[idx], v[idx + 1]
    tc = t0 - v0 * (t1 - t0) / (v1 - v0)
    d = np.where(v1 > v0, 1, -1)
    if rising is not None:
        keep = d == (1 if rising else -1)
        return tc[keep], d[keep]
    return tc, d


def diff_out(plot, pair):
    t = column(plot, "time")
    v = column(plot, vname(pair[0]))
    if pair[1] not in NL.GROUND:
        v = v - column(plot, vname(pair[1]))
    return t, v


def live_window(setup, plot, t_a, t_b, what):
    """Frequency, differential peak and node means over [t_a, t_b]; fails on a dead or
    unsettled oscillator."""
    pair = setup.cfg["output"]["pair"]
    t, v = diff_out(plot, pair)
    up, _ = crossings(t, v, rising=True)
    up = up[(up >= t_a) & (up <= t_b)]
    if len(up) < 8:
        raise Fail(f"{what}: fewer than 8 cycles in {t_a*1e9:.0f}-{t_b*1e9:.0f} ns: "
                   f"the oscillator is not running")
    n = np.arange(len(up))
    period = np.polyfit(n, up, 1)[0]
    sel = (t >= up[0]) & (t <= up[-1])
    amp = 0.5 * (v[sel].max() - v[sel].min())
    half = (t >= 0.5 * (up[0] + up[-1])) & sel
    amp2 = 0.5 * (v[sel & ~half].max() - v[sel & ~half].min())
    amp3 = 0.5 * (v[half].max() - v[half].min())
    min_amp = float(setup.cfg["output"].get("min_peak_v", 0.05))
    if amp < min_amp:
        raise Fail(f"{what}: differential peak {amp*1e3:.1f} mV < {min_amp*1e3:.0f} mV: not live")
    if abs(amp3 - amp2) > 0.02 * amp:
        raise Fail(f"{what}: swing moves {abs(amp3-amp2)/amp*100:.1f}% within the window "
                   f"(> 2%): not settled; raise settle_ns")
    return 1.0 / period, amp, up[0], up[-1]


def mean_over(plot, node, ta, tb):
    if node in NL.GROUND:
        return 0.0
    t = column(plot, "time")
    v = column(plot, vname(node))
    sel = (t >= ta) & (t <= tb)
    return float(np.trapezoid(v[sel], t[sel]) / (t[sel][-1] - t[sel][0]))


# --------------------------------------------------------------------------- step A: DC

def slow_nodes(setup):
    return [n.lower() for n in setup.cfg.get("slow", {}).get("nodes", [])]


def slow_and_preset(setup):
    """The slow nodes, then the preset's nodes and their reference not among them."""
    pnodes, pref = preset_cfg(setup)
    return list(dict.fromkeys(slow_nodes(setup) + pnodes + ([pref] if pref else [])))


def basic_nodes(setup, pair):
    """The nodes every settled run saves: the output pair(s), the slow nodes and the
    preset's nodes with their reference."""
    return sorted(set(pair + slow_and_preset(setup)) - NL.GROUND)


def step_dc(setup):
    """Transfer resistances at the DC operating point (tf): R[m][j] = dV_m / dI_j for a
    current into slow node j, at every slow node and every node of the preset (their
    start is shifted by it in each perturbed run). The diagonal sizes the perturbation
    current for K; the rest is the linear coupling among the slow nodes that .noise also
    sees."""
    nodes = slow_nodes(setup)
    targets = slow_and_preset(setup)
    body = "\n".join(f"ipq{j} 0 {n} dc 0" for j, n in enumerate(nodes))
    ctl = ["op", "set filetype=binary", f"write dc_op.raw {' '.join(vname(n) for n in targets)}"]
    outs = {}
    for j in range(len(nodes)):
        for m, nm in enumerate(targets):
            ctl += [f"tf {vname(nm)} ipq{j}", f"write dc_tf{m}_{j}.raw"]
            outs[(m, j)] = f"dc_tf{m}_{j}.raw"
    run_ngspice(setup, "dc", setup.deck("pn DC transfer resistances of the slow nodes", body,
                                       "\n".join(ctl)), ["dc_op.raw"] + list(outs.values()))
    pop = load(os.path.join(setup.work, "dc_op.raw"))[0]
    vop = {n: float(column(pop, vname(n))[0].real) for n in targets}
    rtf = {}
    for (m, j), name in outs.items():
        p = load(os.path.join(setup.work, name))[0]
        rtf[(targets[m], nodes[j])] = float(column(p, "v(transfer_function)")[0].real)
    rdc = {n: abs(rtf[(n, n)]) for n in nodes}
    for n in nodes:
        if not rdc[n] > 0:
            raise Fail(f"{outs[(targets.index(n), nodes.index(n))]}: no DC resistance at {n}")
    return rdc, rtf, vop


# --------------------------------------------------------------------------- settled runs

def settle(setup):
    return float(setup.cfg["settle_ns"]) * 1e-9


def tran_line(setup, tstop, tstart):
    tmax = float(setup.cfg.get("tmax_ps", 20)) * 1e-12
    return f"tran {tmax:.4g} {tstop:.6g} {tstart:.6g} {tmax:.4g}"


def ic_line(ic):
    """An .ic card holding the given nodes at the start of a transient (the preset)."""
    if not ic:
        return ""
    return ".ic " + " ".join(f"{vname(n)}={v:.9e}" for n, v in sorted(ic.items()))


def run_settled(setup, name, extra, save, more=0.0, ic=None, from0=False):
    """One transient to settle + window (+ more), started from the preset ic; returns
    the plot, from the settle time on or, with from0, from t = 0 (the relaxing nodes'
    charge is read over the whole run)."""
    win = float(setup.cfg.get("window_ns", 60)) * 1e-9
    tstop = settle(setup) + max(win, more)
    ctl = [f"save {' '.join(vname(n) for n in save)}",
           tran_line(setup, tstop, 0.0 if from0 else settle(setup)),
           "set filetype=binary", f"write {name}.raw {' '.join(vname(n) for n in save)}"]
    run_ngspice(setup, name, setup.deck(f"pn settled run {name}", extra + "\n" + ic_line(ic),
                                        "\n".join(ctl)), [f"{name}.raw"])
    return load(os.path.join(setup.work, f"{name}.raw"))[0]


def preset_cfg(setup):
    """The preset's nodes and the node they are held to (lowercase), or ([], None). The
    reference need not be a slow node: a node whose only path to the tank runs through
    the preset's nodes (VBV through the varactor's bias) has no K of its own."""
    c = setup.cfg.get("preset", {})
    nodes = [n.lower() for n in c.get("nodes", [])]
    ref = c.get("ref", "").lower() or None
    if nodes and not ref:
        raise Fail(f"{setup.desc}: [preset] needs ref, the node its nodes are held to")
    return nodes, ref


def preset_offsets(setup, plot, nodes, ref):
    """Mean of each preset node less the mean of ref over the window (V)."""
    ta = settle(setup) + 5e-9
    tb = settle(setup) + float(setup.cfg.get("window_ns", 60)) * 1e-9
    vr = mean_over(plot, ref, ta, tb)
    return {n: mean_over(plot, n, ta, tb) - vr for n in nodes}


def step_preset(setup, vop, save):
    """The benches' preset (benches/func.sp) of nodes that settle over microseconds (the
    varactor's bias nodes, 1 Mohm with 19 pF): the first run starts them and ref at ref's
    own operating point (.ic), each next run starts them corrected by the mean offset
    that the last one measured over the window, so that each bias resistor carries no
    current on average. Two runs here; the third is run0, whose offset is checked.
    Returns the .ic values and the second run's plot."""
    nodes, ref = preset_cfg(setup)
    ic = {n: vop[ref] for n in nodes}
    ic[ref] = vop[ref]
    plot = None
    setup.preset_log = []
    for i in (1, 2):
        plot = run_settled(setup, f"pre{i}", "", save, ic=ic)
        off = preset_offsets(setup, plot, nodes, ref)
        setup.preset_log.append(off)
        for n in nodes:
            ic[n] -= off[n]
    return ic, plot


def k_pair(setup, plotp, plotm, node, nodes, what):
    """One pair of perturbed runs, +I and -I at one slow node from the same preset: half
    the difference of their frequencies and of every slow node's mean voltage (a
    perturbation at one slow node moves the others too), each run's means over its own
    whole cycles (the varactor's bias nodes swing by about half a volt, so a window that
    ends a fraction of a cycle off moves their mean by up to a millivolt). What the two
    runs share cancels: the frequency's own drift in the window, which a run against run0
    read as part of the step (at tt, low band, the tail gate's K came out 94, 127 and 108
    MHz/V at steps of 1.5, 3 and 10 mV), and the even part of the response."""
    ta = settle(setup) + 5e-9
    tb = settle(setup) + float(setup.cfg.get("window_ns", 60)) * 1e-9
    fp, _, ap, bp = live_window(setup, plotp, ta, tb, f"{what} +")
    fm, _, am, bm = live_window(setup, plotm, ta, tb, f"{what} -")
    dvs = np.array([0.5 * (mean_over(plotp, m, ap, bp) - mean_over(plotm, m, am, bm))
                    for m in nodes])
    if abs(dvs[nodes.index(node)]) < 1e-5:
        raise Fail(f"{what}: the perturbation moved {node} by only "
                   f"{dvs[nodes.index(node)]*1e3:.4f} mV")
    return 0.5 * (fp - fm), dvs


def held(setup, m, j):
    """True where the perturbed run of node j holds node m at its preset: the preset's
    nodes (tens of microseconds to settle) in the run of the node they are held to, where
    that reference is a slow node itself (tests/cases/pn_held; the product's reference,
    VBV, is none: its only path to the tank is the preset's nodes). Shifted by their DC
    coupling to it, they made the reference's K the small difference of two large terms
    (VBV's read 9.5 to 12.7 MHz/V at ff, high band, where the running tank shows well
    under 1); held, their DC coupling is left to the .noise network, which carries it with
    its frequency dependence, and what they drift by in the run is measured and taken out
    (coupling). Every other run shifts them by their DC coupling (the tail gate's is 0.5 V
    a volt, through VBT and VBV), so that the shift the swing gives them at once (a
    tail-gate step moves their mean) stays in that node's own K; the pair (k_pair) keeps
    that difference of terms from scattering."""
    nodes, ref = preset_cfg(setup)
    return j == ref and m in nodes


def coupling(setup, nodes, runs, rtf, di):
    """dV_jm: the shift of node m in the perturbed run of node j. A node that the run
    starts shifted holds its DC coupling over the window (the .ic and the current put it
    there); a held node's shift is what it drifted by, measured over the run's whole
    cycles (about 0.2 mV as VBV's step leaks through the bias resistor)."""
    return np.array([[runs[j][1][i] if held(setup, m, j) else rtf[(m, j)] * di[j]
                      for i, m in enumerate(nodes)] for j in nodes])


def partial_k(setup, nodes, runs, rtf, di):
    """K_m for the tuning-port sum: solve df_j = sum_m K_m dV_jm over the perturbed runs j,
    where dV_jm is the DC shift of node m that the current into node j makes at the DC
    operating point (linear, from tf), or, for a node the run holds, its drift (held). That
    linear coupling among the slow nodes is also in the .noise of sum_m K_m v(m), with its
    frequency dependence (VBV reaches the varactor's bias nodes through a 17 kHz RC), so a
    total derivative df/dV_j would count it twice. What a perturbation does only while the
    tank runs (a tail-gate step moves the swing, and with it the varactor nodes' mean at
    once) stays in that node's own K."""
    D = coupling(setup, nodes, runs, rtf, di)
    df = np.array([runs[n][0] for n in nodes])
    cond = np.linalg.cond(D)
    if not np.isfinite(cond) or cond > 1e6:
        raise Fail(f"the slow nodes' perturbations are not independent (condition {cond:.3g})")
    Q = {x: dict(zip(nodes, np.linalg.solve(D, np.array([runs[n][2][x] for n in nodes]))))
         for x in relax_nodes(setup)}
    return dict(zip(nodes, np.linalg.solve(D, df))), cond, Q


def submit_k(setup, pool, slow, rdc, rtf, ic0, save):
    """A pair of perturbed settled runs a slow node, +I and -I: a DC current sized for
    dv_mv from the node's DC resistance, each run started from the preset shifted by the
    current's DC effect on the preset's nodes, but for the nodes that the run holds
    (held). Returns the futures (by node, a pair each) and the currents."""
    dv = float(setup.cfg.get("slow", {}).get("dv_mv", 10)) * 1e-3
    futs, di = {}, {}
    for j, n in enumerate(slow):
        di[n] = dv / rdc[n]
        pair = []
        for sgn, tag in ((1, "p"), (-1, "m")):
            ick = {m: v + sgn * (0.0 if held(setup, m, n) else rtf[(m, n)] * di[n])
                   for m, v in ic0.items()}
            pair.append(pool.submit(run_settled, setup, f"k{j}{tag}",
                                    f"ipk 0 {n} dc {sgn * di[n]:.6e}", save, 0.0, ick,
                                    bool(relax_nodes(setup))))
        futs[n] = tuple(pair)
    return futs, di


def relax_nodes(setup):
    """Slow nodes whose mean relaxes within the settle time (lowercase): the swing moves
    charge onto them at once, which their DC path takes back within tens of ns (VTUNE
    through the bench's 1 kohm); the perturbed runs read that charge (relax_charge) and
    the tuning network puts it back as a current (tune_network)."""
    out = [n.lower() for n in setup.cfg.get("slow", {}).get("relax", [])]
    slow = slow_nodes(setup)
    for n in out:
        if n not in slow:
            raise Fail(f"{setup.desc}: relaxing node {n} is not a slow node")
    return out


def relax_charge(setup, plot, node, rdc, what):
    """The charge that reached a relaxing node through its DC path over a whole run from
    t = 0: -integral of (v(t) - v(0)) / R_dc, v(0) the operating point. The node must have
    come back over the window within 2% of its largest excursion (or RELAX_FLOOR_V, where
    the run moves it by less), or part of that charge is still on it and the run fails."""
    t = column(plot, "time").real
    v = column(plot, vname(node)).real
    if t[0] != 0.0:
        raise Fail(f"{what}: the run does not start at t = 0")
    ta = settle(setup) + 5e-9
    tb = settle(setup) + float(setup.cfg.get("window_ns", 60)) * 1e-9
    peak = float(np.max(np.abs(v - v[0])))
    left = abs(mean_over(plot, node, ta, tb) - v[0])
    if left > max(0.02 * peak, RELAX_FLOOR_V):
        raise Fail(f"{what}: {node} is {left*1e3:.3f} mV from its operating point over the "
                   f"window ({peak*1e3:.3f} mV at most in the run): it has not relaxed")
    return -float(np.trapezoid(v - v[0], t)) / rdc[node]


def solve_k(setup, futs, slow, rtf, di, rdc):
    """K_m (partial_k) and, beside it, df/dV_m of node m's own pair (the nodes it holds
    held, the others moved by their DC coupling); each pair is its own reference. Also
    Q[x][m], the charge that the swing moves onto each relaxing node x at once per volt
    at node m, solved as K is from the charge each pair's runs read (relax_charge)."""
    relax = relax_nodes(setup)
    runs = {}
    for j, n in enumerate(slow):
        pp, pm = futs[n][0].result(), futs[n][1].result()
        df, dvs = k_pair(setup, pp, pm, n, slow, f"k{j} ({n})")
        dq = {x: 0.5 * (relax_charge(setup, pp, x, rdc, f"k{j}p") -
                        relax_charge(setup, pm, x, rdc, f"k{j}m")) for x in relax}
        runs[n] = (df, dvs, dq)
    K, _cond, Q = partial_k(setup, slow, runs, rtf, di) if slow else ({}, 0.0, {})
    Ktot = {n: runs[n][0] / runs[n][1][j] for j, n in enumerate(slow)}
    return K, Ktot, Q


# --------------------------------------------------------------------------- ISF runs

def isf_span(setup):
    """Length of the injection train after the settle time (an upper bound)."""
    c = setup.cfg["isf"]
    return (int(c.get("phases", 32)) + 2) * float(c.get("spacing_ns", 30)) * 1e-9 * 1.1


def isf_plan(setup, plot0):
    """Injection times from run0's own cycles (run0 starts as the ISF runs do, preset
    included, and runs as long as they do): the k-th charge falls k/N of a cycle after
    the rising crossing nearest t0 + k spacing, so the phases stay spread over the cycle
    while the frequency drifts with the slow nodes (in the high band at tt the period
    moves by 4e-4 over the train; extrapolated from the window alone, the phases left a
    gap of 0.13 cycle)."""
    c = setup.cfg["isf"]
    nph = int(c.get("phases", 32))
    spacing = float(c.get("spacing_ns", 30)) * 1e-9
    t, v = diff_out(plot0, setup.cfg["output"]["pair"])
    up, _ = crossings(t, v, rising=True)
    t0 = settle(setup) + 0.5 * spacing
    times = []
    for k in range(nph):
        j = int(np.argmin(np.abs(up - (t0 + k * spacing))))
        if j + 1 >= len(up):
            raise Fail("run0 ends before the injection train does")
        times.append(up[j] + (k / nph) * (up[j + 1] - up[j]))
    times = np.array(times)
    T = float(np.median(np.diff(up)))
    w = T * float(c.get("pulse_share", 1 / 50))
    return times, spacing, w


def dq_of(setup, node):
    """The injected charge at a fast node (C): isf.dq_fc, a number or a table by node
    with a 'default' entry."""
    d = setup.cfg["isf"].get("dq_fc", 10)
    if isinstance(d, dict):
        d = {k.lower(): v for k, v in d.items()}
        d = d.get(node, d.get("default", 10))
    return float(d) * 1e-15


def pwl(times, w, amp):
    pts = ["0 0"]
    for tk in times:
        pts.append(f"{tk - w:.6e} 0 {tk:.6e} {amp:.6e} {tk + w:.6e} 0")
    return "pwl(" + " ".join(pts) + ")"


def run_isf(setup, name, times, w, charges, sources, save, ic=None):
    """A transient with a pulse train on every injection node (sources): zero, or at the
    nodes in charges (node -> C, signed) that charge at each time, so that every run
    has the same breakpoints."""
    lines = []
    for j, n in enumerate(sources):
        lines.append(f"iinj{j} 0 {n} {pwl(times, w, charges.get(n, 0.0) / w)}")
    step = float(setup.cfg["isf"].get("spacing_ns", 30)) * 1e-9
    tstop = times[-1] + step + 1e-9
    tstart = times[0] - step
    ctl = [f"save {' '.join(vname(n) for n in save)}", tran_line(setup, tstop, tstart),
           "set filetype=binary", f"write {name}.raw {' '.join(vname(n) for n in save)}"]
    body = "\n".join(lines) + "\n" + ic_line(ic)
    run_ngspice(setup, name, setup.deck(f"pn ISF run {name}", body, "\n".join(ctl)),
                [f"{name}.raw"])
    return load(os.path.join(setup.work, f"{name}.raw"))[0]


def phase_lines(setup, ref, run, times):
    """The phase of run against ref (rad, advance positive) in the window before each
    injection k = 0..N (N: after the last), as a straight line fitted to the crossings
    there: (level at the window's start, slope, window's start)."""
    pair = setup.cfg["output"]["pair"]
    tr, vr = diff_out(ref, pair)
    ti, vi = diff_out(run, pair)
    cr, dr = crossings(tr, vr)
    ci, di = crossings(ti, vi)
    step = float(setup.cfg["isf"].get("spacing_ns", 30)) * 1e-9
    T = 2 * np.median(np.diff(cr))
    ends = list(times) + [times[-1] + step]
    n0 = np.sum(cr < times[0] - 0.08 * step)
    if np.sum(ci < times[0] - 0.08 * step) != n0 or n0 == 0 or np.max(
            np.abs(ci[:n0] - cr[:n0])) > 1e-3 * T or np.any(di[:n0] != dr[:n0]):
        raise Fail(f"{run['title']}: differs from {ref['title']} before the first charge "
                   f"(did the circuit files change while it ran?)")
    out = []
    for te in ends:
        a, b = te - 0.45 * step, te - 0.08 * step
        sel = np.nonzero((cr >= a) & (cr <= b))[0]
        if len(sel) < 4:
            raise Fail(f"too few crossings before {te*1e9:.1f} ns to read the phase")
        shifts = []
        for i in sel:
            j = np.searchsorted(ci, cr[i])
            best = min((k for k in (j - 1, j) if 0 <= k < len(ci)),
                       key=lambda k: abs(ci[k] - cr[i]))
            if di[best] != dr[i] or abs(ci[best] - cr[i]) > T / 4:
                raise Fail("the injected run lost track of the reference (dq too large?)")
            shifts.append(ci[best] - cr[i])
        th = -2 * np.pi * np.array(shifts) / T
        slope, level = np.polyfit(cr[sel] - a, th, 1)
        out.append((level, slope, a))
    return out, T


def phases_at(setup, ref, times):
    pair = setup.cfg["output"]["pair"]
    t, v = diff_out(ref, pair)
    up, _ = crossings(t, v, rising=True)
    ph = []
    for tk in times:
        j = np.searchsorted(up, tk) - 1
        if j < 0 or j + 1 >= len(up):
            raise Fail("an injection time lies outside the reference's cycles")
        ph.append(2 * np.pi * (tk - up[j]) / (up[j + 1] - up[j]))
    return np.array(ph)


def weights(ph):
    """Share of the cycle each phase sample stands for (circular midpoints)."""
    order = np.argsort(ph)
    s = ph[order]
    nxt = np.roll(s, -1) + np.where(np.arange(len(s)) == len(s) - 1, 2 * np.pi, 0)
    prv = np.roll(s, 1) - np.where(np.arange(len(s)) == 0, 2 * np.pi, 0)
    w = np.empty(len(s))
    w[order] = (nxt - prv) / 2 / (2 * np.pi)
    gap = np.max(nxt - s)
    if gap > 3 * 2 * np.pi / len(s):
        raise Fail(f"the injection phases leave a gap of {gap/2/np.pi:.2f} cycle")
    return w


def interp_circ(ph, h, at):
    order = np.argsort(ph)
    x = np.concatenate([ph[order] - 2 * np.pi, ph[order], ph[order] + 2 * np.pi])
    y = np.tile(h[order], 3)
    return np.interp(np.mod(at, 2 * np.pi), x, y)


# --------------------------------------------------------------------------- noise

def noise_freqs(setup):
    c = setup.cfg.get("grid", {})
    return (float(c.get("fmin", 1e3)), float(c.get("fmax", 1e8)), int(c.get("per_decade", 10)))


def noise_cmd(out, src, setup):
    fmin, fmax, ppd = noise_freqs(setup)
    return f"noise {out} {src} dec {ppd} {fmin:g} {fmax:g} 1"


def noise_plot(setup, path):
    """The spectral plot of a noise raw file, with a frequency column and generators."""
    plots = load(path)
    for p in plots:
        if p["names"] and p["names"][0].lower() == "frequency" and len(p["data"]) > 0:
            return p
    raise Fail(f"{path}: no noise spectrum in the file")


def generators(plot, path):
    """Per generator: name -> list of one-sided densities squared (V^2/Hz) over frequency.
    Primitive totals (a name that prefixes others) are dropped; each name kept once with
    duplicates summed."""
    names = [n for n in plot["names"] if n.lower().startswith("onoise_")
             and n.lower() != "onoise_spectrum"]
    if not names:
        raise Fail(f"{path}: no per-generator noise (was .noise run with a summary count?)")
    low = [n.lower() for n in names]
    gens = {}
    idx = {n.lower(): [] for n in names}
    for i, n in enumerate(plot["names"]):
        if n.lower() in idx:
            idx[n.lower()].append(i)
    for n in set(low):
        if any(o.startswith(n + "_") for o in low if o != n):
            continue  # a device's total: its generators are listed
        cols = idx[n]
        gens[n] = np.sum(plot["data"][:, cols] ** 2, axis=1)
    total = column(plot, "onoise_spectrum") ** 2
    s = np.sum(list(gens.values()), axis=0)
    bad = np.abs(s - total) > 0.02 * total + 1e-60
    if np.any(bad):
        raise Fail(f"{path}: generators do not add up to onoise_spectrum "
                   f"({s[bad][0]:.3e} against {total[bad][0]:.3e})")
    return gens


def owner(gen, devices):
    """The flattened device path a generator vector belongs to (the longest device path
    it starts with, after ngspice's one-letter prefix), or its first name segment."""
    g = gen[len("onoise_"):].lower()
    g = re.sub(r"^[a-z]\.", "", g)
    best = None
    for d in devices:
        p = d.path
        if g == p or g.startswith(p + ".") or g.startswith(p + "_"):
            if best is None or len(p) > len(best):
                best = p
    if best:
        return best
    if "." in g:  # a primitive inside a kit cell that is no listed kind: that cell
        return g.rsplit(".", 1)[0]
    return re.split(r"[_ ]", g)[0]


def k_chain(nodes, K, tag="fm"):
    """sum_m K_m v(m) as a chain of noiseless VCVS: the lines and the chain's output node."""
    chain, prev = [], "0"
    for j, n in enumerate(nodes):
        chain.append(f"e{tag}{j} {tag}{j} {prev} {n} 0 {K[n]:.9e}")
        prev = f"{tag}{j}"
    return chain, prev


def tune_network(nodes, K, Q=None):
    """The tuning-port network at the DC operating point: the output sum_m K_m v(m) (a VCVS
    chain), and at each relaxing node x the swing's charge put back as a current,
    -d/dt sum_m Q[x][m] v(m): a VCVS chain of the charge across a noiseless 1 F capacitor
    into a 0 V ammeter, whose current a CCCS draws out of x. At DC it carries nothing (x
    relaxes, as in the perturbed runs); above 1 / (2 pi R C) of x's own node x follows the
    swing's charge, as in the running tank. Returns the lines and the output node."""
    chain, out = k_chain(nodes, K)
    for i, x in enumerate(sorted(Q or {})):
        lines, q = k_chain(nodes, Q[x], tag=f"qr{i}_")
        chain += lines + [f"cqr{i} {q} qra{i} 1", f"vqr{i} qra{i} 0 dc 0",
                          f"fqr{i} {x} 0 vqr{i} 1"]
    return chain, out


def step_tune(setup, devices, K, Q=None):
    """Frequency noise of the tuning ports at the DC operating point: one .noise of
    sum_m K_m v(m) (tune_network, the relaxing nodes' charge included), per generator, and
    one .noise per node for the table."""
    nodes = slow_nodes(setup)
    chain, prev = tune_network(nodes, K, Q)
    body = "\n".join(chain + ["vnin nin 0 dc 0 ac 1"])
    ctl = ["op", "set filetype=binary", noise_cmd(f"v({prev})", "vnin", setup),
           "setplot noise1", "write tune_fm.raw"]
    outs = ["tune_fm.raw"]
    for j, n in enumerate(nodes):
        ctl += [noise_cmd(vname(n), "vnin", setup), f"setplot noise{2*j+3}", f"write tune_v{j}.raw"]
        outs.append(f"tune_v{j}.raw")
    run_ngspice(setup, "tune", setup.deck("pn tuning-port noise at the DC operating point", body,
                                         "\n".join(ctl), noise=True), outs)
    p = noise_plot(setup, os.path.join(setup.work, outs[0]))
    f = p["data"][:, 0].real
    gens = generators(p, outs[0])
    per = {}
    for g, s in gens.items():
        k = owner(g, devices)
        fl = bool(FLICKER.search(g))
        w, fk = per.setdefault(k, [np.zeros_like(f), np.zeros_like(f)])
        (fk if fl else w)[:] += s
    node_sv = {}
    for j, n in enumerate(nodes):
        pj = noise_plot(setup, os.path.join(setup.work, outs[j + 1]))
        node_sv[n] = column(pj, "onoise_spectrum").real ** 2
    return f, per, node_sv


def step_devices(setup, devices, volts, f0):
    """One deck, every device copy at every phase held by sources; one .noise over the
    offset grid and one at f0, per generator. Returns S_white[k, d] at f0 and
    S_flicker[k, d, f] over the grid (A^2/Hz)."""
    kinds = {k.lower(): v for k, v in setup.cfg["noise"]["kinds"].items()}
    lines, chain, prev = [], [], "0"
    nph = len(volts)
    for k in range(nph):
        for d, dev in enumerate(devices):
            pins = kinds[dev.kind]
            nodes = []
            for p, node in enumerate(dev.nodes):
                nn = f"q{k}d{d}p{p}"
                lines.append(f"vq{k}d{d}p{p} {nn} 0 dc {volts[k][node]:.9e}")
                if p == pins[0] - 1:
                    lines.append(f"vaq{k}d{d} {nn} {nn}a 0")
                    nn = nn + "a"
                nodes.append(nn)
            if dev.kind == "resistor":
                lines.append(f"rqp{k}d{d} {' '.join(nodes)} {dev.params}")
            else:
                lines.append(f"xqp{k}d{d} {' '.join(nodes)} {dev.kind} {dev.params}")
            chain.append(f"hq{k}d{d} hc{k}d{d} {prev} vaq{k}d{d} 1")
            prev = f"hc{k}d{d}"
    lines.append("vnin nin 0 dc 0 ac 1")
    ctl = ["op", "set filetype=binary", noise_cmd(f"v({prev})", "vnin", setup),
           "setplot noise1", "write dev_grid.raw",
           f"noise v({prev}) vnin lin 1 {f0:.9e} {f0:.9e} 1", "setplot noise3",
           "write dev_f0.raw"]
    run_ngspice(setup, "devices", setup.deck("pn device noise held at each phase",
                                            "\n".join(lines + chain), "\n".join(ctl),
                                            noise=True),
                ["dev_grid.raw", "dev_f0.raw"])
    grid = noise_plot(setup, os.path.join(setup.work, "dev_grid.raw"))
    at0 = noise_plot(setup, os.path.join(setup.work, "dev_f0.raw"))
    f = grid["data"][:, 0].real
    sw = np.zeros((nph, len(devices)))
    sf = np.zeros((nph, len(devices), len(f)))
    pat = re.compile(r"(?:^|\.)[xr]qp(\d+)d(\d+)(?:[._]|$)")
    for plot, path, white in ((at0, "dev_f0.raw", True), (grid, "dev_grid.raw", False)):
        gens = generators(plot, path)
        for g, s in gens.items():
            m = pat.search(g[len("onoise_"):])
            if not m:
                if np.any(s > 0):
                    raise Fail(f"{path}: noise from {g}, which is no device copy")
                continue
            k, d = int(m.group(1)), int(m.group(2))
            if FLICKER.search(g):
                if not white:
                    sf[k, d] += s
            elif white:
                sw[k, d] += s[0]
    return f, sw, sf


# --------------------------------------------------------------------------- main

def logi(f, y, at):
    return float(np.exp(np.interp(np.log(at), np.log(f), np.log(np.maximum(y, 1e-300)))))


def db(x):
    return 10 * math.log10(max(x, 1e-300))


def estimate(setup):
    t_start = time.time()
    cfg = setup.cfg
    fast = [n.lower() for n in cfg["isf"]["nodes"]]
    fast += [n.lower() for n in cfg["isf"].get("band", {}).get(f"{setup.band:g}", [])]
    mirror = {k.lower(): v.lower() for k, v in cfg["isf"].get("mirror", {}).items()
              if v.lower() in fast}
    allfast = fast + list(mirror)
    # node pairs read by their own charge pair (+dq at one, -dq at the other): a device
    # between two fast nodes whose ISFs nearly cancel (the bank's switch)
    pairs = []
    for a, b in cfg["isf"].get("pairs", []):
        a, b = a.lower(), b.lower()
        if a in allfast and b in allfast:
            pairs.append((a, b))
    mpairs = {}   # a mirrored pair -> its source pair (h half a cycle later)
    for a, b in pairs:
        ma, mb = mirror_of(cfg, a), mirror_of(cfg, b)
        if (ma, mb) not in pairs and (mb, ma) not in pairs and (ma, mb) != (a, b) \
                and (mb, ma) != (a, b):
            mpairs[(ma, mb)] = (a, b)
    if setup.sides:   # no mirror: every mirrored node and pair is injected itself
        fast = fast + list(mirror)
        pairs = pairs + list(mpairs)
        mirror, mpairs = {}, {}
    slow = slow_nodes(setup)
    quiet = {q.lower() for q in cfg.get("slow", {}).get("quiet", [])}
    pair = [p.lower() for p in cfg["output"]["pair"]]
    lpair = [p.lower() for p in cfg.get("leeson", {}).get("pair", pair)]

    devices_all = setup.netlist()
    ipdev = [d for d in devices_all if d.path.startswith(setup.ip + ".")]
    kinds = {k.lower(): v for k, v in cfg["noise"]["kinds"].items()}
    isfdev = []
    for d in ipdev:
        a, b = kinds[d.kind]
        if d.nodes[a - 1] in allfast or d.nodes[b - 1] in allfast:
            isfdev.append(d)
    print(f"pn {TAG}: {setup.desc}, corner {setup.corner}, band {setup.band:g}, "
          f"vtune {setup.vtune:g} V, {setup.temp:g} C, {setup.vdd:g} V"
          + (", both sides injected (no mirror)" if setup.sides else ""))
    print(f"  {len(ipdev)} noise devices in the IP, {len(isfdev)} on fast nodes; "
          f"work folder {setup.work}")

    pool = cf.ThreadPoolExecutor(max_workers=setup.jobs)
    try:
        return _estimate(setup, pool, fast, mirror, pairs, mpairs, allfast, slow, quiet, pair,
                         lpair, devices_all, ipdev, kinds, isfdev, t_start)
    finally:
        setup.stopping = True
        pool.shutdown(wait=False, cancel_futures=True)


def mirror_of(cfg, node):
    """The twin of a node under the description's mirror map (either way), or itself."""
    m = {k.lower(): v.lower() for k, v in cfg["isf"].get("mirror", {}).items()}
    m.update({v: k for k, v in list(m.items())})
    return m.get(node, node)


def read_h(setup, plus, minus, dq, what):
    """h (rad/C) at each charge, from a +dq run read against a -dq run (halved): what the
    two share (the even-order part of the response, and the integration's error that
    the pulses' time steps bring, alike in both) cancels. Each charge's phase step is
    read where its fast response has settled (the next window's start), less the drift
    that the charges before it left (the last window's slope carried over the gap): a
    node that settles slowly (the tail, the second tail's drain, the bank's inner
    nodes) keeps moving the phase for hundreds of ns after a charge, and read from
    levels alone that drift lands on every later charge. Returns h, the read floor (the
    phase before the first charge / dq) and the drift rate left at the train's end
    (rad/s per C injected in all)."""
    lines, _T = phase_lines(setup, minus, plus, setup.times_isf)
    steps = []
    for (lv0, sl0, a0), (lv1, sl1, a1) in zip(lines[:-1], lines[1:]):
        steps.append(lv1 - (lv0 + sl0 * (a1 - a0)))
    h = np.array(steps) / (2 * dq)
    floor = abs(lines[0][0]) / (2 * dq)
    drift = lines[-1][1] / (2 * dq * len(steps))
    return h, floor, drift


def _estimate(setup, pool, fast, mirror, pairs, mpairs, allfast, slow, quiet, pair, lpair,
              devices_all, ipdev, kinds, isfdev, t_start):
    cfg = setup.cfg
    basic = basic_nodes(setup, pair + lpair)
    # step A: DC transfer resistances and operating point of the slow nodes
    rdc, rtf, vop = step_dc(setup) if slow else ({}, {}, {})
    pnodes, pref = preset_cfg(setup)
    ic0 = {}
    if pnodes:   # the preset's first two runs, in turn, before anything else
        ic0, _ = step_preset(setup, vop, basic)
    # run0 runs as long as the ISF runs and is their reference: the phases met and the
    # node voltages at each charge are read from it (it carries no pulse sources, so its
    # time steps differ a little from theirs; the h are read between +dq and -dq runs)
    save_ref = sorted(set(basic + allfast + [n for d in isfdev for n in d.nodes]) - NL.GROUND)
    futs = {"run0": pool.submit(run_settled, setup, "run0", "", save_ref, isf_span(setup), ic0)}
    # tuning ports: a pair of perturbed runs a slow node, +I and -I
    futk, di = submit_k(setup, pool, slow, rdc, rtf, ic0, basic)
    futs.update(futk)
    # ISF runs, planned on run0's cycles; every injection node carries a pulse train,
    # only the charged ones move
    times, step, w = isf_plan(setup, futs["run0"].result())
    setup.times_isf = times
    sources = list(dict.fromkeys(fast + [n for pr in pairs for n in pr]))
    save_out = sorted(set(pair) - NL.GROUND)
    fut_inj = {}
    for j, n in enumerate(fast):
        dq = dq_of(setup, n)
        for sgn, tag in ((1, "p"), (-1, "m")):
            fut_inj[(n, tag)] = pool.submit(run_isf, setup, f"isf{j}{tag}", times, w,
                                            {n: sgn * dq}, sources, save_out, ic0)
    for j, (a, b) in enumerate(pairs):
        dq = dq_of(setup, f"{a}~{b}")
        for sgn, tag in ((1, "p"), (-1, "m")):
            fut_inj[((a, b), tag)] = pool.submit(run_isf, setup, f"isfpair{j}{tag}", times, w,
                                                 {a: sgn * dq, b: -sgn * dq}, sources,
                                                 save_out, ic0)
    plot0 = futs["run0"].result()
    f0, amp0, _, _ = live_window(setup, plot0, settle(setup) + 5e-9,
                                 settle(setup) + float(cfg.get("window_ns", 60)) * 1e-9, "run0")
    preset_off = {}
    if pnodes:
        preset_off = preset_offsets(setup, plot0, pnodes, pref)
        tol = float(cfg["preset"].get("tol_mv", 2)) * 1e-3
        bad = {n: v for n, v in preset_off.items() if abs(v) > tol}
        if bad:
            raise Fail(f"run0: the preset leaves " + ", ".join(
                f"{n} {v*1e3:+.2f} mV" for n, v in bad.items()) +
                f" from {pref} on average (over {tol*1e3:g} mV)")
    K, Ktot, Q = solve_k(setup, futs, slow, rtf, di, rdc)
    fut_tune = pool.submit(step_tune, setup, devices_all, K, Q) if slow else None
    ref = plot0
    ph = phases_at(setup, ref, times)
    wts = weights(ph)
    h, hp, drift = {}, {}, {}
    floor = []
    for n in fast:
        h[n], fl, drift[n] = read_h(setup, fut_inj[(n, "p")].result(),
                                    fut_inj[(n, "m")].result(), dq_of(setup, n), n)
        floor.append(fl)
    for pr in pairs:
        hp[pr], fl, drift[pr] = read_h(setup, fut_inj[(pr, "p")].result(),
                                       fut_inj[(pr, "m")].result(),
                                       dq_of(setup, f"{pr[0]}~{pr[1]}"), pr)
        floor.append(fl)
    for m, src in mirror.items():
        h[m] = interp_circ(ph, h[src], ph + np.pi)
    for m, src in mpairs.items():
        hp[m] = interp_circ(ph, hp[src], ph + np.pi)

    def h_dev(a, b):
        if (a, b) in hp:
            return hp[(a, b)]
        if (b, a) in hp:
            return -hp[(b, a)]
        return h.get(a, 0) - h.get(b, 0)
    # device voltages at each phase
    tref = column(ref, "time")
    volts = []
    for tk in times:
        vk = {}
        for d in isfdev:
            for node in d.nodes:
                if node in NL.GROUND:
                    vk[node] = 0.0
                elif node not in vk:
                    vk[node] = float(np.interp(tk, tref, column(ref, vname(node))))
        volts.append(vk)
    if isfdev:
        fgrid, sw, sf = step_devices(setup, isfdev, volts, f0)
    else:
        fmin, fmax, ppd = noise_freqs(setup)
        nf = int(round(ppd * math.log10(fmax / fmin))) + 1
        fgrid = fmin * 10 ** (np.arange(nf) / ppd)
        sw = np.zeros((len(times), 0))
        sf = np.zeros((len(times), 0, nf))
    if fut_tune:
        ft, tune_per, node_sv = fut_tune.result()
        if len(ft) != len(fgrid) or np.max(np.abs(ft / fgrid - 1)) > 1e-6:
            raise Fail("the tuning and device noise grids differ")
    else:
        tune_per, node_sv = {}, {}

    # sum up: per source, white and flicker parts of L (1/Hz)
    om2 = (2 * np.pi * fgrid) ** 2
    rows = {}
    for d, dev in enumerate(isfdev):
        a, b = kinds[dev.kind]
        hd = h_dev(dev.nodes[a - 1], dev.nodes[b - 1]) * np.ones(len(times))
        white = np.sum(wts * hd ** 2 * sw[:, d]) / (2 * om2)
        flick = np.sum(wts[:, None] * hd[:, None] * np.sqrt(sf[:, d, :]), axis=0) ** 2 / (2 * om2)
        rows[dev.path] = [white, flick, np.zeros_like(fgrid), np.zeros_like(fgrid)]
    for who, (wv, fv) in tune_per.items():
        r = rows.setdefault(who, [np.zeros_like(fgrid)] * 2 + [np.zeros_like(fgrid)] * 2)
        rows[who] = [r[0], r[1], r[2] + wv / (2 * fgrid ** 2), r[3] + fv / (2 * fgrid ** 2)]
    bench_quiet = {k: v for k, v in rows.items() if k in quiet}
    ip_rows = {k: v for k, v in rows.items() if k not in quiet}
    lw = sum((v[0] + v[2] for v in ip_rows.values()), np.zeros_like(fgrid))
    lf = sum((v[1] + v[3] for v in ip_rows.values()), np.zeros_like(fgrid))
    ltot = lw + lf
    if not np.all(np.isfinite(ltot)) or np.all(ltot <= 0):
        raise Fail("the estimate has no finite, positive noise: check the noise kinds")

    # 1/f^3 corner: where the flicker-made part equals the white-made part
    ratio = lf / np.maximum(lw, 1e-300)
    above = np.nonzero(ratio >= 1)[0]
    if len(above) == 0:
        corner = fgrid[0] * ratio[0]
        cnote = "below the grid, extrapolated as 1/f"
    elif above[-1] == len(fgrid) - 1:
        corner = fgrid[-1] * ratio[-1]
        cnote = "above the grid, extrapolated as 1/f"
    else:
        i = above[-1]
        x = np.interp(0.0, [math.log(ratio[i + 1]), math.log(ratio[i])],
                      [math.log(fgrid[i + 1]), math.log(fgrid[i])])
        corner, cnote = math.exp(x), "flicker-made part equals the white-made part"

    # Leeson beside it
    lc = cfg.get("leeson", {})
    ta, tb = settle(setup) + 5e-9, settle(setup) + float(cfg.get("window_ns", 60)) * 1e-9
    tl, vl = diff_out(plot0, lpair)
    sel = (tl >= ta) & (tl <= tb)
    amp_l = 0.5 * (vl[sel].max() - vl[sel].min())
    ind = float(lc.get("l_nh", 0)) * 1e-9
    w0 = 2 * np.pi * f0
    if "rs_ohm" in lc:
        rp = (w0 * ind) ** 2 / float(lc["rs_ohm"]) + float(lc["rs_ohm"])
    else:
        rp = float(lc.get("rp_ohm", 0))
    F = float(lc.get("f", 3))
    have_leeson = ind > 0 and rp > 0
    if have_leeson:
        cap = 1 / (w0 ** 2 * ind)

        def leeson(df):
            return F * setup.kt / (rp * cap ** 2 * amp_l ** 2 * (2 * np.pi * df) ** 2)
    else:
        raise Fail(f"{setup.desc}: [leeson] needs l_nh and rs_ohm or rp_ohm")

    at = [1e5, 1e6, 1e7]
    L = {x: logi(fgrid, ltot, x) for x in at}
    elapsed = (time.time() - t_start) / 60
    print(f"  f0 {f0/1e9:.6f} GHz, differential peak {amp0*1e3:.1f} mV (output pair), "
          f"{amp_l*1e3:.1f} mV (Leeson pair)")
    print(f"  ISF read floor (phase before the first charge / dq): "
          f"{max(floor):.3e} rad/C; h rms by node:")
    for n in list(fast) + list(mirror):
        src = " (mirrored)" if n in mirror else (
            f"; slow drift left at the train's end {drift[n]/2/np.pi*1e-15:+.3g} Hz per fC "
            f"injected (not in h)")
        print(f"    {n:34s} {np.sqrt(np.sum(wts*h[n]**2)):.4e} rad/C{src}")
    for pr in list(hp):
        src = " (mirrored)" if pr in mpairs else ""
        diff = h.get(pr[0], 0) - h.get(pr[1], 0)
        beside = (f"; the difference of the two nodes' h would give "
                  f"{np.sqrt(np.sum(wts*diff**2)):.4e}") if pr[0] in h and pr[1] in h else ""
        print(f"    {pr[0] + ' - ' + pr[1]:34s} {np.sqrt(np.sum(wts*hp[pr]**2)):.4e} rad/C, "
              f"read by its own charge pair{src}{beside}")
    if pnodes:
        print(f"  preset of {', '.join(pnodes)} against {pref}: mean offset over the window "
              + "; ".join(f"run {i+1} " + ", ".join(f"{v*1e3:+.2f}" for v in o.values())
                          for i, o in enumerate(setup.preset_log))
              + "; run0 " + ", ".join(f"{v*1e3:+.2f}" for v in preset_off.values()) + " mV")
    print(f"\nPhase noise {TAG}, IP only, VTUNE driven quietly:")
    for x in at:
        print(f"  L({x/1e6:g} MHz) = {db(L[x]):7.2f} dBc/Hz {TAG}   Leeson (F={F:g}, Rp "
              f"{rp:.0f} ohm, A {amp_l*1e3:.0f} mV): {db(leeson(x)):7.2f} dBc/Hz")
    print(f"  1/f^3 corner {corner/1e3:.1f} kHz {TAG} ({cnote})")
    print(f"\nShares at 1 MHz {TAG} (ISF white, ISF flicker, tuning white, tuning flicker):")
    tot1 = L[1e6]
    share = sorted(ip_rows.items(), key=lambda kv: -sum(logi(fgrid, p, 1e6) for p in kv[1]))
    print(f"  {'source':40s} {'dBc/Hz':>8s} {'share':>7s}  isf_w  isf_f  tun_w  tun_f")
    for who, parts in share:
        vals = [logi(fgrid, p, 1e6) for p in parts]
        s = sum(vals)
        if s < 1e-4 * tot1:
            continue
        print(f"  {who:40s} {db(s):8.2f} {100*s/tot1:6.1f}%  " +
              "  ".join(f"{100*v/tot1:5.1f}" for v in vals))
    rest = sum(sum(logi(fgrid, p, 1e6) for p in parts) for _, parts in share
               if sum(logi(fgrid, p, 1e6) for p in parts) < 1e-4 * tot1)
    print(f"  {'(each under 0.01%, together)':40s} {db(rest):8.2f} {100*rest/tot1:6.1f}%")
    # what sets the close-in figure: the four parts' sums and the largest sources at 100 kHz
    tot01 = L[1e5]
    parts01 = [sum(logi(fgrid, parts[i], 1e5) for parts in ip_rows.values()) for i in range(4)]
    big01 = sorted(((sum(logi(fgrid, p, 1e5) for p in parts), who)
                    for who, parts in ip_rows.items()), reverse=True)[:3]
    print(f"\nAt 100 kHz {TAG}: ISF white {100*parts01[0]/tot01:.1f}%, ISF flicker "
          f"{100*parts01[1]/tot01:.1f}%, tuning white {100*parts01[2]/tot01:.1f}%, tuning flicker "
          f"{100*parts01[3]/tot01:.1f}%; largest sources "
          + ", ".join(f"{who} {100*v/tot01:.1f}%" for v, who in big01))
    if slow:
        print(f"\nTuning ports {TAG}: K from a pair of runs a node, +I and -I, less the "
              f"slow nodes' linear DC coupling (which the .noise carries), the preset's nodes "
              f"held in the runs of the node they are held to; df/dV of the node's own pair "
              f"beside; S_v at the DC point:")
        print(f"  {'node':34s} {'K MHz/V':>10s} {'own pair MHz/V':>14s} {'S_v(1M) nV/rtHz':>16s} "
              f"{'alone dBc/Hz':>13s}")
        for n in slow:
            sv = logi(fgrid, node_sv[n], 1e6)
            print(f"  {n:34s} {K[n]/1e6:10.3f} {Ktot[n]/1e6:14.3f} {math.sqrt(sv)*1e9:16.3f} "
                  f"{db(K[n]**2*sv/(2*1e12)):13.2f}")
        for x in sorted(Q):
            print(f"  charge the swing moves onto relaxing node {x} at once, pC/V: " +
                  ", ".join(f"{n} {Q[x][n]*1e12:.3f}" for n in slow))
        for q in sorted(quiet):
            if q in bench_quiet:
                s = sum(logi(fgrid, p, 1e6) for p in bench_quiet[q])
                print(f"  bench source {q} (not in the figure): {db(s):.2f} dBc/Hz at 1 MHz {TAG}")
            else:
                print(f"  bench source {q} (not in the figure): no noise reaches the ports")
    if setup.sides:
        sides_table(setup, cfg, isfdev, ip_rows, fgrid, tot1)
    if setup.times:
        longest = max(setup.times, key=setup.times.get)
        budget = float(cfg.get("budget_min", 12))
        print(f"\nrun cost {TAG}: {elapsed:.2f} min wall with at most {setup.jobs} ngspice runs "
              f"at once ({'within' if elapsed <= budget else 'OVER'} the {budget:g} min budget); "
              f"{len(setup.times)} ngspice runs, {sum(setup.times.values())/60:.2f} "
              f"ngspice-minutes, longest {longest} {setup.times[longest]/60:.2f} min")
    print(f"l100k_dbc = {db(L[1e5]):.2f}")
    print(f"l1m_dbc = {db(L[1e6]):.2f}")
    print(f"l10m_dbc = {db(L[1e7]):.2f}")
    print(f"corner_khz = {corner/1e3:.2f}")
    print(f"leeson_1m_dbc = {db(leeson(1e6)):.2f}")
    write_curve(os.path.join(setup.work, "l_curve.csv"), fgrid, ltot, leeson)
    if setup.plot:
        draw(setup, fgrid, ip_rows, ltot, leeson, corner)
    return {"f0": f0, "amp": amp0, "amp_leeson": amp_l, "L": L, "corner": corner,
            "leeson_1m": leeson(1e6), "K": K, "Q": Q, "h": h, "hp": hp, "phases": ph,
            "weights": wts, "fgrid": fgrid, "ltot": ltot, "rows": rows, "minutes": elapsed}


def sides_table(setup, cfg, isfdev, rows, fgrid, tot):
    """Each mirrored pair of devices (same kind, nodes mapped by the mirror map, the
    tuning ports' twins included) with its two shares at 1 MHz and their difference."""
    twin = {k.lower(): v.lower() for k, v in cfg["isf"].get("mirror", {}).items()}
    twin.update({k.lower(): v.lower() for k, v in cfg.get("twins", {}).items()})
    twin.update({v: k for k, v in list(twin.items())})
    devs = setup.netlist()
    bynodes = {(d.kind, tuple(d.nodes)): d for d in devs}
    seen, out = set(), []
    for d in devs:
        if d.path in seen:
            continue
        m = bynodes.get((d.kind, tuple(twin.get(n, n) for n in d.nodes)))
        if m is None or m.path == d.path:
            continue
        seen.update({d.path, m.path})
        s1 = sum(logi(fgrid, p, 1e6) for p in rows.get(d.path, [np.zeros_like(fgrid)]))
        s2 = sum(logi(fgrid, p, 1e6) for p in rows.get(m.path, [np.zeros_like(fgrid)]))
        if max(s1, s2) < 1e-4 * tot:
            continue
        out.append((max(s1, s2), d.path, m.path, s1, s2))
    lim = float(cfg.get("sides_db", 1.0))
    minshare = float(cfg.get("sides_min_share", 0.0))
    print(f"\nMirrored devices, both sides injected {TAG}: shares at 1 MHz and their "
          f"difference (each pair over 0.01% held to {lim:g} dB"
          + (f" where either share is {100*minshare:g}% or more)" if minshare > 0 else ")"))
    print(f"  {'device':34s} {'twin':34s} {'share':>7s} {'share':>7s} {'dB':>6s}")
    worst = 0.0
    for _, a, b, s1, s2 in sorted(out, reverse=True):
        d = db(s1) - db(s2)
        held = max(s1, s2) >= minshare * tot
        flag = ("" if abs(d) <= lim else "  OVER") if held else "  (small, not held)"
        if held:
            worst = max(worst, abs(d))
        print(f"  {a:34s} {b:34s} {100*s1/tot:6.2f}% {100*s2/tot:6.2f}% {d:+6.2f}{flag}")
    print(f"  largest difference among the held pairs: {worst:.2f} dB "
          f"({'within' if worst <= lim else 'OVER'} {lim:g} dB)")
    setup.sides_worst = worst


def write_curve(path, f, ltot, leeson):
    """L(df) on the offset grid with Leeson's figure beside, for the datasheet."""
    with open(path, "w") as out:
        out.write(f"# L(df) {TAG} and Leeson's figure, written by pn/estimate.py\n")
        out.write("offset_hz,l_dbc,leeson_dbc\n")
        for x, lv in zip(f, ltot):
            out.write(f"{x:.6g},{db(lv):.3f},{db(leeson(x)):.3f}\n")


def draw(setup, f, rows, ltot, leeson, corner):
    """L(df) with its parts and Leeson's line, for the datasheet (a small PNG)."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    parts = [sum((v[i] for v in rows.values()), np.zeros_like(f)) for i in range(4)]
    fig, ax = plt.subplots(figsize=(6, 4), dpi=100)
    ax.semilogx(f, 10 * np.log10(ltot), "k", lw=2, label="L (estimate)")
    for p, lab, st in zip(parts, ["ISF, white", "ISF, flicker", "tuning ports, white",
                                  "tuning ports, flicker"], ["-", "--", "-.", ":"]):
        if np.any(p > 0):
            ax.semilogx(f, 10 * np.log10(np.maximum(p, 1e-30)), st, label=lab)
    ax.semilogx(f, 10 * np.log10(leeson(f)), color="grey", lw=1, label="Leeson")
    ax.axvline(corner, color="grey", lw=0.5)
    ax.set_ylim(10 * np.log10(ltot.min()) - 20, 10 * np.log10(ltot.max()) + 5)
    ax.set_xlabel("offset (Hz)")
    ax.set_ylabel("L (dBc/Hz)")
    ax.set_title(f"phase noise (estimate), {setup.corner}, band {setup.band:g}, "
                 f"Vtune {setup.vtune:g} V", fontsize=10)
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(setup.plot)
    print(f"plot {setup.plot}")


def stop_runs(setup):
    """End the ngspice runs this estimate started that still run (by their own ids)."""
    setup.stopping = True
    for p in setup.procs:
        if p.poll() is None:
            p.terminate()
    for p in setup.procs:
        try:
            p.wait(timeout=10)
        except subprocess.TimeoutExpired:
            p.kill()


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("description", help="circuit description (TOML)")
    ap.add_argument("--corner", default="tt", help="tt, ss or ff (outside signoff)")
    ap.add_argument("--band", default="0", help="band pin (outside signoff)")
    ap.add_argument("--vtune", default=None, help="tuning voltage (default: the description's)")
    ap.add_argument("--work", default=None, help="work folder (outside signoff)")
    ap.add_argument("--plot", default=None, help="draw L(df) into this PNG")
    ap.add_argument("--sides", action="store_true",
                    help="inject every mirrored node itself (no mirror) and compare the "
                         "mirrored devices' shares")
    ap.add_argument("--jobs", default=os.environ.get("PN_JOBS", "3"),
                    help="ngspice runs at once (at most 3)")
    args = ap.parse_args(argv)
    if int(args.jobs) > 3 or int(args.jobs) < 1:
        print("pn: --jobs must be 1 to 3", file=sys.stderr)
        return 2
    setup = None
    try:
        setup = Setup(args)
        try:
            estimate(setup)
        finally:
            stop_runs(setup)
        if setup.sides and setup.sides_worst > float(setup.cfg.get("sides_db", 1.0)):
            raise Fail(f"mirrored devices differ by {setup.sides_worst:.2f} dB, over "
                       f"{float(setup.cfg.get('sides_db', 1.0)):g} dB")
    except (Fail, NL.NetlistError, RawError, KeyError, OSError) as exc:
        print(f"pn {TAG}: FAILED: {exc}", file=sys.stderr)
        print(f"pn {TAG}: FAILED: {exc}")
        return 1
    except Exception as exc:  # a crash is a failure too, never a figure
        print(f"pn {TAG}: FAILED (crash): {type(exc).__name__}: {exc}", file=sys.stderr)
        print(f"pn {TAG}: FAILED (crash): {type(exc).__name__}: {exc}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
