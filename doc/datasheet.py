"""chunktank's datasheet: doc/datasheet.md and its plots in doc/img/ds_*.png, from one whole
sign-off run and the band-switch runs of `make bandswitch`.

    python3 doc/datasheet.py [--run build/signoff/chunktank] [--bandswitch build/bandswitch]
                             [--config signoff/chunktank.toml] [--out doc]

(`make datasheet` runs it with the defaults.) From the run folder (what `signoff run
signoff/chunktank.toml` leaves) it reads report.json (verdict, each row's status and pending
reason, the hashes of the run's inputs), spec/values.csv (every figure with where it was
taken), netlists/ (which cells were extracted) and the benches' written files in
spec/BENCH/CORNER_band_B[_vtune_V][_sample_N]/: tune's post.log, pn's l_curve.csv (or, in
runs older than it, the figures of command.log), startup's startup_vd.txt, standby's and
push's logs, and the model bench's transistors.csv, model_check.csv and model_curve.csv.
The rows, their limits and the points each bench ran at come from the configuration.

A missing input is an error: the message names the file, and nothing is written. The one
exception is a bench that the run's own configuration did not have (report.json says so
for its rows: "there is no [[bench]] named ..."): the datasheet and the figure print
"not in this run" where its curves and tables would be. A bench that ran and left no
curve is an error, never a blank.

Each plot and the datasheet say that this script generated them, at which commit, from
which run folder, and whether a figure comes from the extracted core, a schematic or the
model.
"""
import argparse
import csv
import datetime
import hashlib
import itertools
import json
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches" / "lib"))
sys.path.insert(0, str(ROOT / "benches"))
import osc  # noqa: E402
import settled as SR  # noqa: E402

GENERATOR = "doc/datasheet.py"
PLOTS = ["ds_tune.png", "ds_kvco.png", "ds_pn.png", "ds_startup.png", "ds_bandswitch.png"]
COLOURS = {"tt": "C0", "ss": "C1", "ff": "C2"}
NUMBER = osc.NUMBER


class Missing(Exception):
    """An input that is not there or cannot be read."""


# --------------------------------------------------------------------------- inputs

def need(path, what):
    path = Path(path)
    if not path.is_file():
        raise Missing(f"{path}: {what} is missing")
    return path


def printed(path):
    """Figures printed as 'name = number', one a line (the way signoff reads them)."""
    return osc.printed(need(path, "a bench's log").read_text(errors="replace"))


SETTLED_KEYS = ("f_preset_ghz", "f_settled_ghz", "f_left_pct", "settling_error_pct")


def read_settled(folder):
    """`make settled`'s figures of one run (benches/settled.sp, at a Newton tolerance of
    1e-6): func's window after the benches' preset, the frequency at the bias network's own
    equilibrium, what the last confirming run's drift still implies, and their difference."""
    got = printed(Path(folder) / "run.log")
    missing = [k for k in SETTLED_KEYS if k not in got or not np.isfinite(got[k])]
    if missing or got["f_preset_ghz"] <= 0 or got["f_settled_ghz"] <= 0:
        raise Missing(f"{folder}/run.log: no {', '.join(missing) or 'positive frequency'} "
                      "(a dead point, or the run ended early)")
    return got


def read_steps(folder):
    """`make steps`' frequency of func's window at each maximum step: {step in ps: GHz}."""
    text = need(Path(folder) / "run.log", "make steps' run log").read_text(errors="replace")
    steps = {float(m.group(1)): float(m.group(2))
             for m in re.finditer(rf"(?m)^f_ghz_step_([0-9.]+)p = ({NUMBER})\s*$", text)}
    if sorted(steps) != [2.5, 5.0, 10.0, 20.0]:
        raise Missing(f"{folder}/run.log: expected the frequency at 20, 10, 5 and 2.5 ps, got {sorted(steps)}")
    return steps


def settled_rows(model_folder, push_folder):
    """model_agreement three ways and static pushing two ways from `make settled-rows`' runs
    (benches/settled.py): ((bench, bench's model against settled checks, settled), (bench,
    settled), {Vtune at each end of the range: settled against the window, %})."""
    try:
        model, _push, agree, (_v1, _v2, _vt, pushing) = SR.figures(model_folder, push_folder)
    except (osc.BenchError, OSError) as err:
        raise Missing(f"make settled-rows: {err}") from err
    ends = {}
    for v in (SR.FIT[0], SR.FIT[-1]):
        g = SR.at(model, v)
        ends[v] = (g["f_settled_ghz"] / g["f_preset_ghz"] - 1) * 100
    return tuple(worst for worst, _errs in agree), tuple(pushing), ends


def load_config(path):
    """[[corner]], [[spec]] and [[bench]] of a configuration and its includes."""
    path = Path(path)
    try:
        data = tomllib.loads(need(path, "the configuration").read_text())
    except tomllib.TOMLDecodeError as err:
        raise Missing(f"{path}: not TOML ({err})") from err
    merged = {"corner": [], "spec": [], "bench": []}
    inc = data.get("include", [])
    for name in [inc] if isinstance(inc, str) else inc:
        sub = load_config(ROOT / name if not Path(name).is_absolute() else name)
        for key in merged:
            merged[key] += sub[key]
    for key in merged:
        merged[key] += data.get(key, [])
    if not merged["corner"]:
        raise Missing(f"{path}: no [[corner]] in it or its includes")
    return merged


class Row:
    def __init__(self, entry):
        self.name = entry["name"]
        self.bench, self.quantity = entry["figure"].split(".", 1)
        self.min, self.max = entry.get("min"), entry.get("max")
        self.unit = entry.get("unit", "")
        self.about = entry.get("about", self.name)
        self.corners = entry.get("corners")
        self.at = entry.get("at", {})
        self.samples = entry.get("samples", 0)
        self.stretch = entry.get("stretch", False)

    @property
    def limits(self):
        words = [f"at {w} {b:g}" for w, b in (("least", self.min), ("most", self.max)) if b is not None]
        return ", ".join(words) or "no limit"

    def margin(self, value):
        return min([s * (value - b) for s, b in ((1, self.min), (-1, self.max)) if b is not None],
                   default=0.0)

    def points(self, corners):
        """(corner, ((name, value), ...), sample or None) of every run that the row takes."""
        names = list(self.at)
        lists = [v if isinstance(v, list) else [v] for v in self.at.values()]
        out = []
        for corner in self.corners or corners:
            for combo in itertools.product(*lists):
                at = tuple(zip(names, combo))
                if self.samples:
                    out += [(corner, at, n) for n in range(1, self.samples + 1)]
                else:
                    out.append((corner, at, None))
        return out


def run_folder(run, bench, corner, at, sample=None):
    """spec/BENCH/CORNER_NAME_VALUE..[_sample_N]: a whole run writes band_0, signoff sim
    band_0.0; either is taken."""
    forms = [[f"{k}_{v}", f"{k}_{float(v)}"] if isinstance(v, (int, float)) else [f"{k}_{v}"]
             for k, v in at]
    for parts in itertools.product(*forms):
        name = "_".join([corner, *parts]) + (f"_sample_{sample}" if sample else "")
        folder = Path(run) / "spec" / bench / name
        if folder.is_dir():
            return folder
    name = "_".join([corner, *(f[0] for f in forms)]) + (f"_sample_{sample}" if sample else "")
    raise Missing(f"{Path(run) / 'spec' / bench / name}: the {bench} bench's run folder is missing")


def where(corner, at, sample=None):
    return " ".join([corner, *(f"{k}={v}" for k, v in at)] + ([f"sample {sample}"] if sample else []))


def netlist_label(run):
    """Which cells the run simulated extracted and which as schematics (its netlists/)."""
    folder = Path(run) / "netlists"
    files = sorted(folder.glob("*.spice")) if folder.is_dir() else []
    if not files:
        raise Missing(f"{folder}: the run's netlists are missing")
    extracted, schematic, configured = [], [], []
    for f in files:
        if f.name.endswith(".schematic.spice"):
            schematic.append(f.name[: -len(".schematic.spice")])
            continue
        m = re.match(r"\* (\S+), extracted by", f.read_text(errors="replace"))
        (extracted if m else configured).append(m.group(1) if m else f.stem)
    parts = [f"{', '.join(extracted)} extracted"] * bool(extracted) + \
            [f"{', '.join(schematic)} schematic"] * bool(schematic) + \
            [f"{', '.join(configured)} as configured"] * bool(configured)
    return "; ".join(parts), extracted


def git(*args, cwd=ROOT):
    try:
        return subprocess.run(["git", *args], cwd=cwd, capture_output=True, text=True,
                              timeout=30).stdout.strip()
    except (OSError, subprocess.SubprocessError):
        return ""


def commit_here(outputs):
    """Short commit of this tree, with +changes where a tracked file other than the
    outputs differs from it."""
    head = git("rev-parse", "--short", "HEAD")
    if not head:
        raise Missing(f"{ROOT}: not a git checkout (the datasheet names its commit)")
    changed = [ln[3:] for ln in git("status", "--porcelain", "--untracked-files=no").splitlines()]
    changed = [c for c in changed if c not in outputs]
    return head + ("+changes" if changed else "")


def named(folder):
    """A run folder as the datasheet names it: its path inside the git checkout that holds it
    and that checkout's commit, never a folder of the machine that made it."""
    folder = Path(folder)
    top = git("rev-parse", "--show-toplevel", cwd=folder) if folder.is_dir() else ""
    if not top:
        return f"a folder named {folder.name} outside any git checkout"
    rel = os.path.relpath(folder.resolve(), Path(top).resolve())
    return f"{rel} of a checkout at {git('rev-parse', '--short', 'HEAD', cwd=folder)}"


def config_name(path):
    """The configuration's path inside the project, or its bare name where it lies outside."""
    full = Path(path).resolve()
    return str(full.relative_to(ROOT.resolve())) if full.is_relative_to(ROOT.resolve()) else full.name


class Run:
    """One whole sign-off run: its report, its figures and its folders."""

    def __init__(self, folder, config):
        self.folder = Path(folder)
        self.report_path = need(self.folder / "report.json", "the run's report (a whole `signoff run`)")
        try:
            self.report = json.loads(self.report_path.read_text())
        except json.JSONDecodeError as err:
            raise Missing(f"{self.report_path}: not JSON ({err})") from err
        self.verdict = self.report.get("verdict", "")
        if self.verdict not in ("PASS", "OPEN", "FAIL"):
            raise Missing(f"{self.report_path}: verdict {self.verdict!r}: not a whole run "
                          "(PASS, OPEN or FAIL)")
        spec = self.report.get("checks", {}).get("spec")
        if not spec or "items" not in spec:
            raise Missing(f"{self.report_path}: no spec check with items")
        self.items = {i["name"]: i for i in spec["items"]}
        self.notes = spec.get("notes", [])
        self.values = {}
        vpath = need(self.folder / "spec" / "values.csv", "the run's spec/values.csv")
        with open(vpath, newline="") as stream:
            reader = csv.DictReader(stream)
            if reader.fieldnames is None or not {"row", "where", "value", "unit"} <= set(reader.fieldnames):
                raise Missing(f"{vpath}: expected the columns row, where, value, unit")
            for rec in reader:
                try:
                    value = float(rec["value"])
                except ValueError as err:
                    raise Missing(f"{vpath}: {rec['row']} at {rec['where']}: not a number") from err
                self.values.setdefault(rec["row"], []).append((value, rec["where"]))
        self.rows = [Row(e) for e in config["spec"]]
        self.corners = [c["name"] for c in config["corner"]]
        self.corner_table = config["corner"]
        self.label, self.extracted = netlist_label(self.folder)
        self.name = named(self.folder)

    def absent(self, bench):
        """True where the run's configuration had no such bench (its rows say so)."""
        rows = [r for r in self.rows if r.bench == bench and not r.stretch]
        texts = [self.items.get(r.name, {}).get("text", "") for r in rows]
        return bool(rows) and all(f"no [[bench]] named {bench}" in t for t in texts)

    def points(self, bench):
        """Every (corner, at, sample) that the configuration's rows run the bench at."""
        seen = []
        for row in self.rows:
            if row.bench == bench:
                for p in row.points(self.corners):
                    if p not in seen:
                        seen.append(p)
        if not seen:
            raise Missing(f"the configuration has no row of bench {bench}")
        return seen

    def folder_of(self, bench, corner, at, sample=None):
        return run_folder(self.folder, bench, corner, at, sample)

    def inputs_against_tree(self):
        """(equal, differing, absent here) of the run's input files against this tree."""
        equal, differ, absent = [], [], []
        for name, digest in sorted(self.report.get("inputs", {}).items()):
            path = ROOT / os.path.normpath(name)
            if not path.is_file():
                absent.append(os.path.normpath(name))
            elif hashlib.sha256(path.read_bytes()).hexdigest() == digest:
                equal.append(os.path.normpath(name))
            else:
                differ.append(os.path.normpath(name))
        return equal, differ, absent


def band_of(at):
    return dict(at).get("band")


# ----------------------------------------------------------------------------- readers

TUNE_LINE = re.compile(rf"^vtune ({NUMBER}) V: peak ({NUMBER}) mV, drift \S+, "
                       rf"(?:f ({NUMBER}) GHz|no live, settled swing)")


def read_tune(folder):
    """[(vtune V, f GHz or None, peak mV)] from tune's post.log."""
    log = need(folder / "post.log", "tune's post.log")
    pts = []
    for line in log.read_text(errors="replace").splitlines():
        m = TUNE_LINE.match(line)
        if m:
            pts.append((float(m.group(1)), float(m.group(3)) if m.group(3) else None,
                        float(m.group(2))))
    if len(pts) < 2:
        raise Missing(f"{log}: fewer than two 'vtune ... V: ...' lines")
    return pts


def read_csv(path, columns):
    path = need(path, "a curve file")
    lines = [ln for ln in path.read_text(errors="replace").splitlines()
             if ln.strip() and not ln.startswith("#")]
    if not lines or [c.strip() for c in lines[0].split(",")][: len(columns)] != columns:
        raise Missing(f"{path}: expected the columns {', '.join(columns)}")
    head = [c.strip() for c in lines[0].split(",")]
    rows = []
    for ln in lines[1:]:
        cells = dict(zip(head, (c.strip() for c in ln.split(","))))
        rows.append(cells)
    if not rows:
        raise Missing(f"{path}: no data lines")
    return rows


def read_model(folder):
    """(transistor points, check points, model curve) of the model bench."""
    tr = read_csv(folder / "transistors.csv", ["vtune_v", "role", "freq_ghz"])
    ck = read_csv(folder / "model_check.csv", ["vtune_v", "f_transistors_ghz", "f_model_ghz", "err_pct"])
    cv = read_csv(folder / "model_curve.csv", ["vtune_v", "f_model_ghz"])
    try:
        return ([{k: (v if k == "role" else float(v)) for k, v in r.items()} for r in tr],
                [{k: float(v) for k, v in r.items()} for r in ck],
                np.array([[float(r["vtune_v"]), float(r["f_model_ghz"])] for r in cv]))
    except ValueError as err:
        raise Missing(f"{folder}: a model bench file holds a value that is not a number ({err})") from err


def read_pn(folder):
    """('curve', offsets, L, Leeson) from l_curve.csv, or ('points', offsets, L, leeson at
    1 MHz) from command.log where the run predates l_curve.csv."""
    curve = folder / "l_curve.csv"
    if curve.is_file():
        rows = read_csv(curve, ["offset_hz", "l_dbc", "leeson_dbc"])
        a = np.array([[float(r["offset_hz"]), float(r["l_dbc"]), float(r["leeson_dbc"])] for r in rows])
        return "curve", a[:, 0], a[:, 1], a[:, 2]
    log = folder / "command.log"
    if not log.is_file():
        raise Missing(f"{curve}: pn's curve is missing (and so is {log})")
    got = printed(log)
    names = ["l100k_dbc", "l1m_dbc", "l10m_dbc", "leeson_1m_dbc"]
    if not all(n in got for n in names):
        raise Missing(f"{log}: no l_curve.csv beside it and not all of {', '.join(names)} printed")
    return ("points", np.array([1e5, 1e6, 1e7]),
            np.array([got["l100k_dbc"], got["l1m_dbc"], got["l10m_dbc"]]), got["leeson_1m_dbc"])


def close_in(folder):
    """What sets L(100 kHz), from the estimate's "At 100 kHz" line: the tuning path's and
    the ISF's parts in percent, or a plain statement where the run does not print it."""
    log = folder / "command.log"
    m = re.search(r"^At 100 kHz .*?: ISF white ([0-9.]+)%, ISF flicker ([0-9.]+)%, tuning white "
                  r"([0-9.]+)%, tuning flicker ([0-9.]+)%", log.read_text(errors="replace")
                  if log.is_file() else "", re.M)
    if not m:
        return "not printed by this run"
    iw, ifl, tw, tf = (float(x) for x in m.groups())
    if tw + tf >= iw + ifl:
        return f"the tuning path, {tw + tf:.0f}% (white {tw:.0f}, flicker {tf:.0f})"
    return f"the tank's ISF, {iw + ifl:.0f}% (white {iw:.0f}, flicker {ifl:.0f})"


def envelope_over_final(folder):
    """(t us, peak / final) of startup's differential output, with t90 and the final swing."""
    t, v = osc.read_wrdata(need(folder / "startup_vd.txt", "startup's startup_vd.txt"))
    tw, vw = osc.window(t, v, t[-1] - 0.2e-6, t[-1])
    final, _drift, ok = osc.live_settled(tw, vw)
    if not ok:
        return None
    mids, peaks = osc.envelope(t, v, 1.0 / osc.frequency(tw, vw))
    return mids * 1e6, peaks / final, final


def standby_lines(folder):
    log = need(folder / "run.log", "standby's run.log")
    text = log.read_text(errors="replace")
    m1 = re.search(rf"standby before EN: ({NUMBER}) mA; running: ({NUMBER}) mA", text)
    m2 = re.search(rf"standby after EN falls: ({NUMBER}) mA", text)
    got = printed(log)
    if not (m1 and m2 and "idd_ma" in got):
        raise Missing(f"{log}: the standby lines and idd_ma are not all there")
    return float(m1.group(1)), float(m2.group(1)), float(m1.group(2)), got["idd_ma"]


def push_lines(folder):
    log = need(folder / "post.log", "push's post.log")
    text = log.read_text(errors="replace")
    got = printed(log)
    runs = re.search(rf"run at ({NUMBER}) V: peak \S+ mV; run at ({NUMBER}) V", text)
    step = re.search(rf"step run: ({NUMBER}) GHz before the step, ({NUMBER}) GHz 1 us after it", text)
    return got, runs, step, log


def op_iref(folder):
    """V(IREF) of the first 'Initial Transient Solution' in a deck's run.log: the running
    bias's operating point at t = 0, before the kick (EN high from t = 0)."""
    log = need(folder / "run.log", "the deck's run.log")
    text = log.read_text(errors="replace")
    at = text.find("Initial Transient Solution")
    m = re.search(rf"(?m)^iref\s+({NUMBER})\s*$", text[at:]) if at >= 0 else None
    if not m:
        raise Missing(f"{log}: no node iref in an 'Initial Transient Solution' table")
    return float(m.group(1))


def bandswitch_windows(folder, window=20e-9, step=10e-9):
    """(t us, f / f_unswitched - 1, swing / swing_unswitched - 1) over the switched run, each
    window against the unswitched run in the band of that time, and the edges (s)."""
    run = osc.read_wrdata(need(folder / "bandsw_vd.txt", "bandswitch's bandsw_vd.txt"))
    ctl1 = osc.read_wrdata(need(folder / "bandsw_ctl1_vd.txt", "bandswitch's unswitched run, first band"))
    ctl2 = osc.read_wrdata(need(folder / "bandsw_ctl2_vd.txt", "bandswitch's unswitched run, second band"))
    edges = [float(w) for w in need(folder / "bandsw_edges", "bandswitch's edges").read_text().split()]
    if len(edges) != 2:
        raise Missing(f"{folder / 'bandsw_edges'}: expected two times")

    def read(t, v, s):
        tw, vw = osc.window(t, v, s, s + window)
        try:
            return osc.frequency(tw, vw), osc.peak(tw, vw)
        except osc.BenchError:
            return np.nan, osc.peak(tw, vw)

    ts, df, dp = [], [], []
    for s in np.arange(run[0][0], run[0][-1] - window, step):
        ref = ctl2 if edges[0] <= s + window / 2 < edges[1] else ctl1
        (f, p), (fr, pr) = read(*run, s), read(*ref, s)
        ts.append((s + window / 2) * 1e6)
        df.append(f / fr - 1)
        dp.append(p / pr - 1)
    return np.array(ts), np.array(df), np.array(dp), edges


# ------------------------------------------------------------------------------ plots

def new_plot(ncols=1, sharey=False):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, axes = plt.subplots(1, ncols, figsize=(6, 4), dpi=100, sharey=sharey, squeeze=False)
    return plt, fig, list(axes[0])


def save(plt, fig, path, stamp, what):
    import textwrap
    foot = textwrap.wrap(f"generated by {GENERATOR} at {stamp['commit']}; run {stamp['run']}; {what}", 150)
    fig.text(0.005, 0.005, "\n".join(foot), fontsize=5.5, color="0.35", va="bottom")
    fig.tight_layout(rect=(0, 0.022 * len(foot) + 0.005, 1, 1))
    fig.savefig(path, metadata={"Software": GENERATOR,
                                "Description": f"generated by {GENERATOR} at {stamp['commit']} from "
                                               f"{stamp['run']}: {what}"})
    plt.close(fig)


def plot_tune(run, tune, model, path, stamp):
    plt, fig, (ax,) = new_plot()
    ax.axhspan(0.97, 1.03, color="0.92", lw=0)
    ax.axhspan(0.776, 0.824, color="0.92", lw=0)
    for (corner, band), pts in tune.items():
        v = [p[0] for p in pts if p[1]]
        f = [p[1] for p in pts if p[1]]
        ax.plot(v, f, "o" if band == 0 else "s", color=COLOURS.get(corner, "k"), ms=4, mfc="none" if band else None)
    if model:
        for (corner, band), (tr, ck, cv) in model.items():
            ax.plot(cv[:, 0], cv[:, 1], "-", color=COLOURS.get(corner, "k"), lw=1)
            ax.plot([c["vtune_v"] for c in ck], [c["f_transistors_ghz"] for c in ck], "x",
                    color=COLOURS.get(corner, "k"), ms=5)
    for corner in dict.fromkeys(c for c, _ in tune):
        ax.plot([], [], "-" if model else "o", color=COLOURS.get(corner, "k"), label=corner)
    ax.plot([], [], "ko", ms=4, label="transistors, tune bench (high band)")
    ax.plot([], [], "ks", ms=4, mfc="none", label="transistors, tune bench (low band)")
    if model:
        ax.plot([], [], "kx", label="transistors, model bench's check points")
        ax.plot([], [], "k-", lw=1, label="model (model/chunktank.va)")
    else:
        ax.text(0.02, 0.02, "model: not in this run", transform=ax.transAxes, fontsize=8)
    finish_vtune(plt, fig, ax, "frequency (GHz)",
                 "frequency against Vtune; grey: the coverage windows", run, model, path, stamp)


def finish_vtune(plt, fig, ax, ylabel, title, run, model, path, stamp):
    """Labels, grid and legend of a plot against Vtune, saved with its run's stamp."""
    ax.set_xlabel("Vtune (V)")
    ax.set_ylabel(ylabel)
    ax.set_title(title, fontsize=9)
    ax.grid(alpha=0.3)
    ax.legend(fontsize=7, ncol=2)
    save(plt, fig, path, stamp, f"transistors: {run.label}" + "; and the model" * bool(model))


def slopes(pts):
    v = np.array([p[0] for p in pts if p[1]])
    f = np.array([p[1] for p in pts if p[1]])
    return 0.5 * (v[1:] + v[:-1]), np.abs(np.diff(f) / np.diff(v)) * 1e3


def plot_kvco(run, tune, model, path, stamp):
    plt, fig, (ax,) = new_plot()
    for (corner, band), pts in tune.items():
        x, k = slopes(pts)
        ax.plot(x, k, "o--" if band == 0 else "s:", color=COLOURS.get(corner, "k"), ms=4, lw=0.8,
                mfc="none" if band else None, label=f"{corner}, band {band} ({'high' if band == 0 else 'low'})")
    if model:
        for (corner, band), (_tr, _ck, cv) in model.items():
            ax.plot(cv[:, 0], np.abs(np.gradient(cv[:, 1], cv[:, 0])) * 1e3,
                    "-" if band == 0 else "-.", color=COLOURS.get(corner, "k"), lw=1)
        ax.plot([], [], "k-", lw=1, label="model (derivative of its curve)")
    else:
        ax.text(0.02, 0.95, "model: not in this run", transform=ax.transAxes, fontsize=8, va="top")
    finish_vtune(plt, fig, ax, "|KVCO| (MHz/V)",
                 "|KVCO|: transistors, slope between the tune bench's points (at each midpoint)",
                 run, model, path, stamp)


def plot_pn(run, pn, path, stamp, limit):
    plt, fig, axes = new_plot(2, sharey=True)
    for band, ax in zip((0, 1), axes):
        for (corner, b), (kind, x, lv, le) in pn.items():
            if b != band:
                continue
            c = COLOURS.get(corner, "k")
            if kind == "curve":
                ax.semilogx(x, lv, "-", color=c, lw=1.2, label=f"{corner}")
                ax.semilogx(x, le, ":", color=c, lw=0.8)
            else:
                ax.semilogx(x, lv, "o--", color=c, ms=4, lw=0.8, label=f"{corner}")
                ax.semilogx([1e6], [le], "^", color=c, ms=5)
        if limit is not None:
            ax.semilogx([1e6], [limit], "k+", ms=10, mew=1.5)
        ax.set_title(f"band {band} ({'high' if band == 0 else 'low'}), Vtune 0.6 V", fontsize=9)
        ax.set_xlabel("offset (Hz)")
        ax.grid(True, which="both", lw=0.3)
        if ax.get_legend_handles_labels()[0]:
            ax.legend(fontsize=7)
        else:
            ax.text(0.05, 0.05, f"band {band}: no pn run in this configuration", transform=ax.transAxes, fontsize=7)
    axes[0].set_ylabel("L (dBc/Hz), estimate")
    kinds = {k for k, *_ in pn.values()}
    how = ("solid: the estimate; dotted: Leeson's figure; +: the limit" if kinds == {"curve"} else
           "circles: the estimate at 100 kHz, 1 and 10 MHz (command.log: no l_curve.csv in this run);\n"
           "triangles: Leeson's figure at 1 MHz; +: the limit")
    fig.suptitle(f"phase noise, estimate (pn/estimate.py)\n{how}", fontsize=7)
    save(plt, fig, path, stamp, f"estimate on {run.label}")


def plot_startup(run, curves, path, stamp, limit):
    plt, fig, (ax,) = new_plot()
    for label, (tus, ratio, _final) in curves.items():
        ax.plot(tus, ratio, lw=0.8, label=label)
    ax.axhline(0.9, color="k", lw=0.6, ls="--")
    if limit is not None:
        ax.axvline(limit + 0.01, color="k", lw=0.6, ls=":")
    ax.set_xlabel("time (us); EN rises at 0.01 us")
    ax.set_ylabel("differential peak / final")
    ax.set_title("start-up from standby (startup bench); dashed: 90%, dotted: the 3 us limit", fontsize=9)
    ax.grid(alpha=0.3)
    ax.legend(fontsize=6, ncol=2)
    save(plt, fig, path, stamp, run.label)


def plot_bandswitch(curves, path, stamp, label):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, (a1, a2) = plt.subplots(2, 1, figsize=(6, 4), dpi=100, sharex=True)
    for corner, (ts, df, dp, edges) in curves.items():
        c = COLOURS.get(corner, "k")
        a1.semilogy(ts, np.maximum(np.abs(df) * 100, 1e-5), color=c, lw=0.8, label=corner)
        a2.plot(ts, dp * 100, color=c, lw=0.8, label=corner)
    for e in next(iter(curves.values()))[3]:
        a1.axvline(e * 1e6, color="0.6", lw=0.5)
        a2.axvline(e * 1e6, color="0.6", lw=0.5)
    a1.axhline(0.1, color="k", ls="--", lw=0.6)
    a1.set_ylim(1e-4, 50)
    a1.set_ylabel("|f / f_unswitched - 1| (%)", fontsize=7)
    for y in (2, -2):
        a2.axhline(y, color="k", ls="--", lw=0.6)
    a2.set_ylim(-10, 10)
    a2.set_ylabel("swing / unswitched - 1 (%)", fontsize=7)
    a2.set_xlabel("time (us); BAND changes at the grey lines; 20 ns windows")
    a1.set_title("bandswitch bench: BAND changed while running, Vtune 0.6 V, against the same band unswitched",
                 fontsize=7.5)
    for a in (a1, a2):
        a.grid(alpha=0.3)
        a.legend(fontsize=7, loc="upper right")
    save(plt, fig, path, stamp, label)


# --------------------------------------------------------------------------- the text

DESIGN = """\
chunktank is a two-band LC voltage-controlled oscillator near 1 GHz that clocks the
pixel-data serializer and column counters of an image-sensor platform. It is built from
IHP SG13G2 sg13_lv devices, runs from a 1.2 V supply (1.08 to 1.32 V) and is specified
from -20 to 85 C. The BAND pin selects about 1.0 GHz for full-resolution readout (BAND = 0,
the high band) or about 0.8 GHz for binned readout (BAND = 1, the low band), and VTUNE
tunes each band from 0.1 to 1.1 V with a negative gain.

An NMOS cross-coupled pair drives a centre-tapped 10 nH coil whose tap sits at VDD. Each
gate of the pair is coupled from the opposite drain through a cap_cmim and biased through
rppd below the drains, so the drains can swing above the supply while no gate oxide sees
more than 1.5 V. An NMOS varactor pair, AC-coupled to the tank through cap_cmim and biased
through rppd, takes VTUNE on its gates, so the tuning voltage is referred to ground. A
one-bit bank of cap_cmim with an NMOS switch adds about 1.4 pF across the tank for the low band,
and BAND also switches in a second tail device there, because the tank's loss grows as the
frequency falls.

The design's technique is tail-noise filtering. The tail's gate is fed from its mirror
through an rppd and cap_cmim low-pass near 180 kHz, which blocks the mirror's noise, and a
cap_cmim on the tail's drain shunts the pair's noise near twice the oscillation frequency.
The tail is degenerated, which lowers the share of phase noise that the filter's own
resistor gives through the tail gate.

A CML buffer, AC-coupled from the tank, drives the clock inputs of a transistor
divide-by-two. Every bias comes from the 100 uA current that the IP sinks at IREF, through a
cascoded mirror; no reference comes from a supply divider. EN = 0 is standby: the tail
current stops at switches below the tail devices' degeneration, the pair's and the
buffer's bias legs turn off, and only the legs that keep the tail filter and the varactor's
bias charged stay on. The core (pair, varactor, bank, tail and buffer) is drawn with the
pair and the varactor in common centroid; the coil is a lumped model outside it, and the
bias block is a schematic."""

NOT_MEASURED = [
    "Phase noise is an estimate, not a simulation of noise in the oscillating circuit: ngspice "
    "has no periodic steady-state noise analysis and its devices are silent in a transient. "
    "pn/estimate.py takes the impulse sensitivity from charges injected at 24 phases of a cycle and "
    "each device's noise from .noise with the device held at that phase's voltages (pn/README.md); "
    "Leeson's figure is printed beside it, not checked against a measurement.",
    "The coil is the specification's lumped model (two 5 nH halves, 3.14 ohm each, Q of 10 at "
    "1 GHz): no drawn inductor, no extracted inductance, substrate loss or coupling to the core.",
    "The core's extraction holds capacitance only (no wire resistance or inductance); the bias "
    "block is simulated as its schematic.",
    "The corners move process, supply, temperature, resistors and capacitors together (tt, ss, ff); "
    "their crossings (`make crossings`) and intermediate temperatures are not in this datasheet.",
    "The divide-by-two is its input stage only (benches/lib/div2_load.spice); no divider, PLL or "
    "loop filter is simulated, and the VTUNE source's own noise is printed beside the estimate, "
    "not in it.",
    "Not simulated: the output's spectrum, harmonics and duty cycle, supply noise other than "
    "a 60 mV step, ESD, pads and package, ageing, and the varactor's 2 Mohm bias settling in time "
    "after a disturbance while running (tens of microseconds): the benches preset it, and the "
    "settled state is found at one tolerance from its drift, not by a run that long (see 'The "
    "settled state, the tolerance and the time step'). At power-up that settling is a failing "
    "case: the frequency lies above the band until the bias has settled (see 'Start-up from "
    "standby').",
    "Band switching and start-up are shown at the corners named beside them, nominal, without "
    "mismatch; band switching is no row of the specification and gates nothing.",
]

PINS = [
    ("VDD", "supply", "1.2 V (1.08 to 1.32 V); the coil's centre tap"),
    ("VSS", "ground", ""),
    ("IREF", "bias input", "100 uA sunk by the IP; every bias is mirrored from it"),
    ("EN", "input", "1 (VDD) runs, 0 is standby; drives NMOS gates, no logic"),
    ("BAND", "input", "0: high band, about 1.0 GHz; 1: low band, about 0.8 GHz"),
    ("VTUNE", "input", "0.1 to 1.1 V, referred to ground; negative gain"),
    ("OUTP, OUTN", "output", "CML buffer, differential; at least 250 mV peak into a divide-by-two input"),
]


def check_pins():
    """The pins of the table must be chunktank's ports (spice/chunktank.spice)."""
    text = need(ROOT / "spice" / "chunktank.spice", "the top level's netlist").read_text()
    m = re.search(r"(?im)^\.subckt\s+chunktank\s+(.*)$", text)
    if not m:
        raise Missing("spice/chunktank.spice: no .subckt chunktank line")
    ports = [p.upper() for p in m.group(1).split()]
    listed = [p.strip() for name, _, _ in PINS for p in name.split(",")]
    if sorted(ports) != sorted(listed):
        raise Missing(f"spice/chunktank.spice: ports {ports} differ from the datasheet's pins {listed}")
    return ports


def fmt(x, unit=""):
    return f"{x:.5g}" + (f" {unit}" if unit else "")


def md_escape(s):
    return s.replace("|", "\\|")


def pending_file():
    out = {}
    path = ROOT / "signoff" / "pending"
    if path.is_file():
        for line in path.read_text().splitlines():
            parts = line.split(None, 1)
            if len(parts) == 2:
                out[parts[0]] = parts[1]
    return out


def row_table(run):
    """The rows with limit, worst and where, and a status from the run's report."""
    pending = pending_file()
    figures = run.report.get("figures", {})
    out = ["| Row | Limit | Worst | Where | Values (count, least to greatest) | From | Status |",
           "|---|---|---|---|---|---|---|"]
    for row in run.rows:
        vals = run.values.get(row.name, [])
        item = run.items.get(row.name)
        if vals:
            value, at = min(vals, key=lambda p: row.margin(p[0]))
            nums = [v for v, _ in vals]
            rep = figures.get(f"spec.{row.name}")
            if not row.stretch and rep is not None and abs(rep - value) > 1e-6 * max(1.0, abs(value)):
                raise Missing(f"{run.report_path}: spec.{row.name} is {rep}, but values.csv's worst is "
                              f"{value}: the report and values.csv are not from one run")
            worst = fmt(value, row.unit)
            spread = (f"{len(nums)}, {fmt(min(nums))} to {fmt(max(nums))}" if len(nums) > 1 else "1")
        else:
            worst, at, spread = "", "", "0"
        within = bool(vals) and row.margin(min(vals, key=lambda p: row.margin(p[0]))[0]) >= 0
        if row.stretch:
            status = ("met" if within else "missed" if vals else "not measured") + " (stretch, gates nothing)"
        elif item is None:
            status = "not in this run (the row was not in its configuration)"
        elif item["status"] == "pass":
            status = "met"
        else:
            status = "missed" if vals else "not measured: " + item.get("text", "")
            reason = item.get("pending") or pending.get(f"chunktank:spec:{row.name}")
            if reason:
                where_from = "pending" if item.get("pending") else "signoff/pending now"
                status += f"; {where_from}: {reason}"
            elif item["status"] != "pass":
                status += "; not on the pending list"
        source = {"pn": "estimate on the transistors", "model": "model against the transistors"}.get(
            row.bench, "transistors")
        out.append("| " + " | ".join(md_escape(c) for c in [
            f"{row.about} (`{row.name}`, {row.bench})", row.limits, worst, at, spread, source, status]) + " |")
    return out


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("--run", default="build/signoff/chunktank", help="a whole signoff run's folder")
    ap.add_argument("--bandswitch", default="build/bandswitch",
                    help="the --out folder of `make bandswitch` (signoff sim of benches/bandswitch.toml)")
    ap.add_argument("--settled", default="build/settled",
                    help="the --out folder of `make settled` (signoff sim of benches/settle.toml)")
    ap.add_argument("--settled-model", default="build/settled-model",
                    help="`make settled-rows`' runs at the model's eight Vtune points")
    ap.add_argument("--settled-push", default="build/settled-push",
                    help="`make settled-rows`' run at the second supply")
    ap.add_argument("--steps", default="build/steps",
                    help="the --out folder of `make steps` (signoff sim of benches/settle.toml)")
    ap.add_argument("--config", default="signoff/chunktank.toml", help="the configuration the run used")
    ap.add_argument("--out", default="doc", help="where datasheet.md and img/ go")
    args = ap.parse_args(argv)
    try:
        write(args)
    except (Missing, osc.BenchError) as err:
        print(f"make datasheet: {err}", file=sys.stderr)
        return 1
    return 0


def write(args):
    out = Path(args.out)
    img = out / "img"
    mine = [(out / "datasheet.md").resolve()] + [(img / p).resolve() for p in PLOTS]
    commit = commit_here([str(p.relative_to(ROOT)) for p in mine if p.is_relative_to(ROOT)])
    config = load_config(args.config)
    run = Run(args.run, config)
    ports = check_pins()
    layout_png = need(ROOT / "doc" / "img" / "core_layout.png", "the layout's picture (layout/plot.py)")
    stamp = {"commit": commit, "run": run.name}
    rows = {r.name: r for r in run.rows}

    # --- curves: every point that the configuration's rows ran each bench at
    tune = {}
    for corner, at, _s in run.points("tune"):
        tune[(corner, band_of(at))] = read_tune(run.folder_of("tune", corner, at))
    model, model_absent = {}, run.absent("model")
    if not model_absent:
        for corner, at, _s in run.points("model"):
            model[(corner, band_of(at))] = read_model(run.folder_of("model", corner, at))
    pn, pn_src = {}, {}
    for corner, at, _s in run.points("pn"):
        pn[(corner, band_of(at))] = read_pn(run.folder_of("pn", corner, at))
        pn_src[(corner, band_of(at))] = close_in(run.folder_of("pn", corner, at))
    startup = {}
    for corner, at, sample in run.points("startup"):
        got = envelope_over_final(run.folder_of("startup", corner, at, sample))
        if got is None:
            raise Missing(f"{run.folder_of('startup', corner, at, sample)}: no live, settled final swing to plot")
        startup[where(corner, at, sample)] = got
    standby = {(c, band_of(at)): standby_lines(run.folder_of("standby", c, at)) for c, at, _ in run.points("standby")}
    push = {(c, band_of(at)): push_lines(run.folder_of("push", c, at)) for c, at, _ in run.points("push")}
    irefs = {} if model else {(c, band_of(at)): op_iref(run.folder_of("push", c, at))
                              for c, at, _ in run.points("push")}

    # --- band switching (make bandswitch): one signoff sim folder, each corner
    bs_root = Path(args.bandswitch)
    need(bs_root / "spec" / "values.csv", "`make bandswitch`'s run (its spec/values.csv)")
    bs_label, _ = netlist_label(bs_root)
    bandsw, bs_curves = {}, {}
    for corner in run.corners:
        folder = run_folder(bs_root, "bandswitch", corner, (("band", 0),))
        got = printed(folder / "post.log")
        text = (folder / "post.log").read_text(errors="replace")
        crash = re.search(r"(?m)^bench error: .*$", text)
        if crash:
            raise Missing(f"{folder / 'post.log'}: {crash.group(0)}")
        if need(folder / "bandsw_first", "bandswitch's first band").read_text().split() != ["0"]:
            raise Missing(f"{folder}: the run did not start in the high band (make bandswitch runs band=0)")
        t0 = need(folder / "run.sp", "bandswitch's deck").stat().st_mtime
        wall = (folder / "post.log").stat().st_mtime - t0
        bandsw[corner] = (got, text, wall)
        if "f_band0_ghz" in got and "f_band1_ghz" in got:
            bs_curves[corner] = bandswitch_windows(folder)

    if not bs_curves:
        raise Missing(f"{bs_root}: no corner of the band-switch run has both bands' settled frequencies")

    # --- the settled state, the tolerance and the time step (make settled, make steps,
    # make settled-rows)
    st_root, sp_root = Path(args.settled), Path(args.steps)
    settled = {(c, b): read_settled(run_folder(st_root, "settled", c, (("band", b),)))
               for c in ("tt", "ff") for b in (0, 1)}
    steps = {c: read_steps(run_folder(sp_root, "steps", c, (("band", 0),))) for c in ("tt", "ff")}
    rows_model, rows_push = Path(args.settled_model), Path(args.settled_push)
    agree, pushing, ends = settled_rows(rows_model, rows_push)

    # --- the text
    equal, differ, absent = run.inputs_against_tree()
    L = []
    L.append("<!-- generated by doc/datasheet.py (make datasheet): do not edit; edit the generator -->")
    L.append("# chunktank datasheet")
    L.append("")
    L.append("## The design")
    L.append("")
    L.append(DESIGN)
    f_hi = [v for v, w in run.values.get("function_freq_hi", [])]
    f_lo = [v for v, w in run.values.get("function_freq_lo", [])]
    pw = run.values.get("power", [])
    if f_hi and f_lo and pw:
        L.append("")
        L.append(f"In this run, at typical (1.2 V, 27 C) and Vtune 0.6 V, the high band runs at "
                 f"{f_hi[0]:.4f} GHz and the low band at {f_lo[0]:.4f} GHz, and the IP draws "
                 f"{min(v for v, _ in pw):.2f} to {max(v for v, _ in pw):.2f} mW with the bench current "
                 "(the divide-by-two's own supply apart).")
    L.append("")
    L.append("## Where the figures come from")
    L.append("")
    L.append(f"Generated by `{GENERATOR}` at commit {commit} on "
             f"{datetime.date.today().isoformat()} from the whole sign-off run in {run.name} (`make test`, as CI runs it), "
             f"whose verdict was SIGNOFF {run.verdict}. The run simulated the transistors: {run.label}; "
             f"the coil is the lumped model of spice/coil.spice. "
             + (f"Of the run's {len(equal) + len(differ) + len(absent)} input files (decks and netlists, by "
                f"their hashes in report.json) {len(equal)} equal this tree's"
                + (f"; these differ: {', '.join(differ)}" if differ else "")
                + (f"; these are not in this tree: {', '.join(absent)}" if absent else "") + ". "
                if equal or differ or absent else "report.json lists none of the run's input files. ")
              + f"Band switching comes from `make bandswitch` in {named(bs_root)} ({bs_label}). Every plot below "
             f"was written by the same script and names its run in its bottom line.")
    L.append("")
    L.append("## What was not measured")
    L.append("")
    L += [f"- {s}" for s in NOT_MEASURED]
    mc = [f"{r.name} at {', '.join(r.corners or run.corners)} ({r.samples} samples)" for r in run.rows if r.samples]
    L.append("- Mismatch is simulated only in these rows: " + ("; ".join(mc) if mc else "none")
             + ". Every other figure is nominal.")
    for bench in ("model",):
        if run.absent(bench):
            L.append(f"- The {bench} bench is not in this run: its configuration had no such bench, so the "
                     "model's curves and the model agreement row are not in this datasheet, and the IREF "
                     "pin's voltage is taken from an operating point instead.")
    L.append("- Model agreement and static pushing against the settled state: rerun at the settled state "
             "at ff, high band only (the section 'The settled state, the tolerance and the time step'); at "
             "the other corners and bands both rows compare two readings of one bench, which share its "
             "tolerance and settling errors.")
    unmeasured = [r.name for r in run.rows if not run.values.get(r.name)]
    if unmeasured:
        L.append(f"- Rows without a figure in this run: {', '.join(unmeasured)} (see Rows).")
    L.append("")
    L.append("## Pins")
    L.append("")
    L.append(f"`.subckt chunktank {' '.join(ports)}` (spice/chunktank.spice).")
    L.append("")
    L.append("| Pin | Kind | What |")
    L.append("|---|---|---|")
    L += [f"| {a} | {b} | {c} |" for a, b, c in PINS]
    L.append("")
    L.append("## Operating conditions")
    L.append("")
    L.append("Every bench drives VDD through 1 ohm, IREF from a 100 uA source with 1 Mohm and 0.2 pF, "
             "EN and BAND through 1 kohm with 100 ps edges, and VTUNE through 1 kohm with 10 pF, and "
             "loads OUTP and OUTN with the clock inputs of a CML divide-by-two "
             "(benches/lib/div2_load.spice), which has a supply of its own.")
    L.append("")
    L.append("| Corner | Devices | VDD (V) | Temperature (C) | Resistors | Capacitors |")
    L.append("|---|---|---|---|---|---|")
    for c in run.corner_table:
        L.append(f"| {c['name']} | {c.get('process', '')} | {c.get('vdd', '')} | {c.get('temp', '')} | "
                 f"{c.get('res', 'typical')} | {c.get('cap', 'typical')} |")
    L.append("")
    L.append("## Rows")
    L.append("")
    L.append(f"Every figure of this table comes from the run in {run.name}, simulated on the "
             f"transistors ({run.label}); `pn` is an estimate, and `model` compares the Verilog-A model with "
             f"those transistors. Limits are the configuration's ({config_name(args.config)} and its includes); the status is the run's report.json, and a row that is not "
             "met gives its reason from the pending list.")
    L.append("")
    L += row_table(run)

    # figures
    L.append("")
    L.append("## Frequency against Vtune")
    L.append("")
    L.append("![frequency against Vtune](img/ds_tune.png)")
    L.append("")
    L.append(f"The tune bench's five points a band at each corner (transistors: {run.label})"
             + (", with the model's curve and the model bench's three check points on the transistors."
                if model else ". The model is not in this run."))
    L.append("")
    L.append("![|KVCO| against Vtune](img/ds_kvco.png)")
    L.append("")
    L.append("|KVCO| between neighbouring points of the tune bench, at each segment's midpoint"
             + (", and the derivative of the model's curve." if model else "; the model is not in this run."))
    if model:
        L.append("")
        L.append("| Corner | Band | Vtune (V) | Transistors (GHz) | Model (GHz) | Error (%) |")
        L.append("|---|---|---|---|---|---|")
        for (corner, band), (_tr, ck, _cv) in model.items():
            for c in ck:
                L.append(f"| {corner} | {band} | {c['vtune_v']:g} | {c['f_transistors_ghz']:.5f} | "
                         f"{c['f_model_ghz']:.5f} | {c['err_pct']:.3f} |")
    L.append("")
    L.append("## Phase noise (estimate)")
    L.append("")
    L.append("![phase noise against offset](img/ds_pn.png)")
    L.append("")
    L.append("| Corner | Band | 100 kHz | Leeson at 100 kHz | 1 MHz | Leeson at 1 MHz | 10 MHz | "
             "100 kHz set by |")
    L.append("|---|---|---|---|---|---|---|---|")
    for (corner, band), (kind, x, lv, le) in pn.items():
        at = [float(np.interp(np.log10(f), np.log10(x), lv)) for f in (1e5, 1e6, 1e7)]
        if kind == "curve":
            le01, l1 = (f"{float(np.interp(d, np.log10(x), le)):.2f}" for d in (5.0, 6.0))
        else:
            le01, l1 = "not printed", f"{le:.2f}"
        L.append(f"| {corner} | {band} | {at[0]:.2f} | {le01} | {at[1]:.2f} | {l1} | {at[2]:.2f} | "
                 f"{pn_src[(corner, band)]} |")
    L.append("")
    L.append("dBc/Hz at Vtune 0.6 V, estimates (pn/estimate.py) on the transistors; Leeson's figure with "
             "F = 3 from the coil's loss and the measured swing. The last column is the estimate's "
             "split of L(100 kHz) between the tank's ISF and the tuning path (white and flicker). The "
             "tuning path's terms are held to the running tank by the transfer check (`make transfer`; "
             "its table is in pn/README.md, \"The tuning ports with the tank running\").")
    L.append("")
    L.append("## Start-up from standby")
    L.append("")
    L.append("![start-up](img/ds_startup.png)")
    L.append("")
    t90 = run.values.get("startup", [])
    L.append(f"EN rises at 10 ns from the standby operating point; each curve is one mismatch sample "
             f"({len(startup)} runs: {', '.join(startup)})."
             + (f" The swing reaches 90% of its final value {min(v for v, _ in t90):.3f} to "
                f"{max(v for v, _ in t90):.3f} us after EN." if t90 else "")
             + " These times are from a settled standby. When the supply comes up, the tank's nodes "
             "carry the varactor's bias nodes up through their coupling capacitors, and until those "
             "have settled through 2 Mohm, tens of microseconds, the frequency lies above the curves "
             "of this datasheet at every Vtune, above the band over the whole Vtune range at first. "
             "The coverage rows and the tuning curve hold once it has settled. The tail filter also "
             "charges from 0 V at power-up, so the swing comes later than here.")
    L.append("")
    L.append("## Standby current")
    L.append("")
    L.append("| Corner | Band | Before EN rises (mA) | After EN falls (mA) | Running (mA) | Figure (mA) |")
    L.append("|---|---|---|---|---|---|")
    for (corner, band), (before, after, running, idd) in standby.items():
        L.append(f"| {corner} | {band} | {before:.4f} | {after:.4f} | {running:.3f} | {idd:.4f} |")
    L.append("")
    L.append("Supply current of the IP with EN = 0, IREF included, from a transient (standby bench); "
             f"limit {rows['standby_current'].limits if 'standby_current' in rows else 'none'} mA.")
    L.append("")
    L.append("## The IREF pin")
    L.append("")
    L.append("| Corner | Band | V(IREF) (V) |")
    L.append("|---|---|---|")
    if model:
        for (corner, band), (tr, _ck, _cv) in model.items():
            at6 = [r for r in tr if abs(r["vtune_v"] - 0.6) < 1e-9]
            if not at6 or "viref_v" not in at6[0]:
                raise Missing(f"model bench at {corner} band {band}: no viref_v at Vtune 0.6 V in transistors.csv")
            L.append(f"| {corner} | {band} | {at6[0]['viref_v']:.4f} |")
        L.append("")
        L.append("The IREF pin with 100 uA sunk, Vtune 0.6 V: the mean over 150 to 200 ns of the running "
                 "oscillator (the model bench's transistor run at 0.6 V).")
    else:
        for (corner, band), iref in irefs.items():
            L.append(f"| {corner} | {band} | {iref:.4f} |")
        L.append("")
        L.append("The IREF pin with 100 uA sunk, Vtune 0.6 V. The model bench, which reads it on the "
                 "running oscillator, is not in this run: these are the push bench's operating points at "
                 "t = 0 (EN high, before the oscillation starts), from its run.log.")
    L.append("")
    L.append("## Supply pushing and a supply step")
    L.append("")
    L.append("| Corner | Band | f (GHz) | Static pushing (MHz/V) | Before the step (GHz) | 1 us after (GHz) | Step (MHz/V) |")
    L.append("|---|---|---|---|---|---|---|")
    for (corner, band), (got, runs, step, log) in push.items():
        cells = [f"{got['f_ghz']:.5f}" if "f_ghz" in got else "none",
                 f"{got['mhz_per_v']:.2f}" if "mhz_per_v" in got else "none",
                 step.group(1) if step else "none", step.group(2) if step else "none",
                 f"{got['mhz_per_v_step']:.1f}" if "mhz_per_v_step" in got else "none"]
        L.append(f"| {corner} | {band} | " + " | ".join(cells) + " |")
    L.append("")
    L.append("Vtune 0.6 V (push bench). Static: the frequency at two settled supplies 60 mV apart. Step: "
             "the supply steps by the same 60 mV while running, and the frequency 1 us later is compared "
             "with the one before; a 'none' is a run without a live, settled swing.")
    L.append("")
    L.append("## Band switching")
    L.append("")
    L.append("![band switching](img/ds_bandswitch.png)")
    L.append("")
    L.append("| Corner | High band alone (GHz) | Low band alone (GHz) | Edge | BAND 10-90% (ns) | "
             "Swing within 2% after (us) | Frequency within 0.1% after (us) | At the segment's end: against "
             "the unswitched run, against the band alone | The unswitched run's drift (%/us) | Wall time (min) |")
    L.append("|---|---|---|---|---|---|---|---|---|---|")

    def num(got, key, f, unit=""):
        return format(got[key], f) + unit if key in got else "none"

    def settle(got, key):
        return num(got, key, ".3f") if key in got else "not by the end"

    for corner, (got, text, wall) in bandsw.items():
        for word, what in (("rise", "BAND rises, to the low band"), ("fall", "BAND falls, to the high band")):
            L.append(f"| {corner} | {num(got, 'f_band0_ghz', '.5f')} | {num(got, 'f_band1_ghz', '.5f')} | {what} | "
                     f"{num(got, f'band_{word}_ns', '.2f')} | {settle(got, f'settle_{word}_swing_us')} | "
                     f"{settle(got, f'settle_{word}_f_us')} | {num(got, f'end_{word}_pct', '+.3f', '%')}, "
                     f"{num(got, f'alone_{word}_pct', '+.3f', '%')} | {num(got, f'drift_{word}_pct_per_us', '+.3f')} | "
                     f"{wall / 60:.1f} |")
    reach = [ln for ln in next(iter(bandsw.values()))[1].splitlines() if ln.startswith("BAND reaches")]
    moves = []
    for corner, (_got, text, _wall) in bandsw.items():
        nodes = [(m.group(1), float(m.group(2)), float(m.group(3)), float(m.group(4)), float(m.group(5)))
                 for m in re.finditer(rf"(?m)^\s+(\S+)\s+(?:{NUMBER}\s+){{5}}\s*edge 1 ({NUMBER}), segment "
                                      rf"({NUMBER}), edge 2 ({NUMBER}), segment ({NUMBER})\s*$", text)]
        big = sorted(nodes, key=lambda n: -abs(n[1]))[:2]
        if big:
            moves.append(f"at {corner} " + " and ".join(
                f"{n[0]} {n[1]:+.1f} mV at the rise, {n[2]:+.1f} over the low band, {n[3]:+.1f} at the fall and "
                f"{n[4]:+.1f} after it" for n in big))
    L.append("")
    e0, e1 = next(iter(bs_curves.values()))[3]
    t_end = max(c[0][-1] for c in bs_curves.values()) + 0.01
    L.append("The bandswitch bench (benches/bandswitch.sp, `make bandswitch`): running at Vtune 0.6 V in the "
             f"high band, BAND rises at {e0 * 1e6:g} us and falls at {e1 * 1e6:g} us through 1 kohm with 100 ps "
             f"edges; {t_end:.1f} us in all. "
             "Each band is first preset alone (the func bench's way: the varactor's bias preset, 150 to "
             "200 ns; the 'alone' columns) and then run on without a switch from that state: the reference, "
             "because that state itself drifts (the last column). Each criterion is timed on its own: the "
             "frequency has settled from the end of the first 20 ns window (read every 10 ns) after which "
             "every window stays within 0.1% of the unswitched run's, in the same band at the same time, "
             "to the end of the segment, and the swing likewise within 2%; 'not by the end' where "
             "that never held for the segment's last 0.3 us. Wall time: from the deck's writing to the "
             "post script's log, beside other runs. "
             + (reach[0] + ". " if reach else "")
             + ("The slow nodes that moved most (means over 50 ns windows, post.log): " + "; ".join(moves) + "."
                if moves else ""))
    L.append("")
    L.append("## The settled state, the tolerance and the time step")
    L.append("")
    L.append("func, tune, push and the model bench read the frequency over 150 to 200 ns after a running "
             "start, with the varactor's bias nodes preset (no mean current in their resistors), at 10 ps "
             "steps and a Newton tolerance (ngspice's reltol) of 1e-4, the configuration's option for every "
             f"bench. Two make targets outside CI measure what that reading leaves out. `make settled` "
             f"({named(st_root)}) runs the same circuit at a tolerance of 1e-6 (benches/settled.sp): the "
             "benches' preset and window, then the start at which the mean of the varactor's bias nodes and "
             "VBV no longer drift, found from three placing runs and their Jacobian and confirmed by runs of "
             "1 us, until what the last run's drift still implies is under 0.02% (or after two). At the "
             "benches' tolerance those nodes, 2 Mohm to VBV with about 19 pF, drift by up to about 1 mV/us "
             "from Newton's error alone, so no run at 1e-4 shows where they settle. `make steps` "
             f"({named(sp_root)}) runs func's window at the benches' tolerance at four maximum steps. "
             "The benches' own reading is the whole run's model bench at Vtune 0.6 V, func's deck.")
    L.append("")
    L.append("| Corner | Band | Benches' reading (GHz) | Same window at 1e-6 | Settled at 1e-6 | Tolerance | "
             "Settling | Both | Left after the last run |")
    L.append("|---|---|---|---|---|---|---|---|---|")
    boths, settles = [], []
    for (c, b), got in settled.items():
        tr = model.get((c, b))
        at06 = [r["freq_ghz"] for r in tr[0] if abs(r["vtune_v"] - 0.6) < 1e-6] if tr else []
        settle_pct = (got["f_settled_ghz"] / got["f_preset_ghz"] - 1) * 100
        settles.append(settle_pct)
        if at06:
            tol = (got["f_preset_ghz"] / at06[0] - 1) * 100
            both = (got["f_settled_ghz"] / at06[0] - 1) * 100
            boths.append(both)
            bench_cells = f"{at06[0]:.5f} | {got['f_preset_ghz']:.5f} | {got['f_settled_ghz']:.5f} | {tol:+.3f}%"
            both_cell = f"{both:+.3f}%"
        else:
            bench_cells = f"not in this run | {got['f_preset_ghz']:.5f} | {got['f_settled_ghz']:.5f} | -"
            both_cell = "-"
        L.append(f"| {c} | {b} | {bench_cells} | {settle_pct:+.3f}% | {both_cell} | {got['f_left_pct']:+.3f}% |")
    L.append("")
    L.append("Tolerance: the same window at 1e-6 against the benches' reading; settling: the settled state "
             "against that window; both: the settled state against the benches' reading. A positive figure "
             "is a settled frequency above what the benches read.")
    L.append("")
    L.append("| Corner | Band | 20 ps (GHz) | 10 ps | 5 ps | 2.5 ps | 10 ps against 2.5 ps |")
    L.append("|---|---|---|---|---|---|---|")
    errs = []
    for c, st in steps.items():
        e = (st[10.0] / st[2.5] - 1) * 100
        errs.append(e)
        L.append(f"| {c} | 0 | {st[20.0]:.5f} | {st[10.0]:.5f} | {st[5.0]:.5f} | {st[2.5]:.5f} | {e:+.3f}% |")
    L.append("")
    near = ", ".join(f"{c} {(settled[(c, 0)]['f_preset_ghz'] / st[2.5] - 1) * 100:+.3f}%"
                     for c, st in steps.items() if (c, 0) in settled)
    L.append("These four readings are at the benches' tolerance of 1e-4. The same window at 10 ps and 1e-6 "
             f"(the table above) lies from the 2.5 ps reading here by {near}, and hand-run decks at 1e-6 "
             "read alike at 10 and 5 ps (within 0.002% at tt, high band; design notes, 'The settled state is "
             "the solver's'): what this table shows is mostly the tolerance, not the step.")
    L.append("")
    margins = []
    for r in run.rows:
        vals = [v for v, _w in run.values.get(r.name, [])]
        if r.name.startswith("cover_") and vals:
            worst = max(vals) if r.max is not None else min(vals)
            limit = r.max if r.max is not None else r.min
            margins.append((abs(limit / worst - 1) * 100, r.name))
    span = boths or settles
    L.append(f"So the settled frequency lies {min(span):+.2f} to {max(span):+.2f}% from "
             + ("the benches' reading" if boths else "the benches' window at 1e-6")
             + " at Vtune 0.6 V"
             + (f"; the coverage rows' least margin in this run is {min(margins)[0]:.1f}% ({min(margins)[1]})"
                if margins else "")
             + ".")
    L.append("")
    L.append(f"The two rows that compare two readings of one bench, against the settled state, at ff, high band "
             f"only (`make settled-rows`: {named(rows_model)} and {named(rows_push)}; the model's eight Vtune "
             "points and a supply 60 mV under ff's, each a run of the settled bench, read by "
             "benches/settled.py):")
    L.append("")
    L.append("| Row | From the benches' readings | Benches' model against settled check points | "
             "From the settled states | Limit |")
    L.append("|---|---|---|---|---|")
    L.append(f"| model_agreement (%) | {agree[0]:.3f} | {agree[1]:.3f} | {agree[2]:.3f} | 1 |")
    L.append(f"| static pushing (MHz/V) | {pushing[0]:.2f} | - | {pushing[1]:.2f} | 40 |")
    L.append("")
    L.append("The benches' readings here are the same runs' windows at 1e-6, not CI's at 1e-4. At the ends "
             f"of the range, where the coverage rows read, the settled state lies {ends[SR.FIT[0]]:+.2f}% "
             f"(Vtune {SR.FIT[0]:g} V) and {ends[SR.FIT[-1]]:+.2f}% (Vtune {SR.FIT[-1]:g} V) from the window at "
             "ff, high band; the other corners and the low band's ends were not run settled.")
    L.append("")
    L.append("## Layout")
    L.append("")
    L.append(f"![the drawn core]({layout_png.relative_to(ROOT / 'doc').as_posix()})")
    L.append("")
    L.append("The drawn core (layout/core.py; picture by layout/plot.py from build/gds/core.gds, not by "
             "this script): pair and varactor in common centroid on the axis through the coil's tap, the "
             "band bank beside them, the tail and its filter below, the buffer at the bottom edge. The "
             "coil is not drawn.")
    # --- every input read and every check passed: the plots, then the text, each written
    # beside its place and moved into it, so that a failure leaves the old files whole
    img.mkdir(parents=True, exist_ok=True)
    tmp = {p: img / f".{p}.new.png" for p in PLOTS}
    plot_tune(run, tune, model, tmp["ds_tune.png"], stamp)
    plot_kvco(run, tune, model, tmp["ds_kvco.png"], stamp)
    plot_pn(run, pn, tmp["ds_pn.png"], stamp, rows["pn_1m"].max if "pn_1m" in rows else None)
    plot_startup(run, startup, tmp["ds_startup.png"], stamp, rows["startup"].max if "startup" in rows else None)
    plot_bandswitch(bs_curves, tmp["ds_bandswitch.png"], {"commit": commit, "run": named(bs_root)},
                    f"{bs_label} (make bandswitch)")
    (out / ".datasheet.md.new").write_text("\n".join(L) + "\n")
    for p, t in tmp.items():
        os.replace(t, img / p)
    os.replace(out / ".datasheet.md.new", out / "datasheet.md")
    print(f"wrote {out / 'datasheet.md'} and {', '.join(str(img / p) for p in PLOTS)} "
          f"from {run.folder} at {commit}")


if __name__ == "__main__":
    sys.exit(main())
