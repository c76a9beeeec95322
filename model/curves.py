"""The transistor curves for the model's interpolant: model/curves_CORNER.csv from func's runs.

    python3 model/curves.py RUNS OUT.csv [CORNER]      (CORNER: tt, the default, or ff)

RUNS is the --out folder of `signoff sim model/curves.toml func` (make model-curves), and
RUNS.commit holds `git describe --always --dirty` of the tree that the run simulated. Each
run folder RUNS/spec/func/* gives one point:
  run.sp       the printed deck: its Vtune and band are the last `.param vtune=` and
               `.param band=` lines (signoff writes them after the deck's own .param line,
               and the last one holds: the initial transient solution shows it), and its
               corner is the title line (`* run at tt, 1.2 v, 27 c` at tt);
  cells.spice  must hold `* core, extracted by the project`: the extracted core;
  post.log     benches/post.py func's figures, `freq_ghz = ` and `swing_mv = ` to 6 digits.
spec/values.csv, which signoff writes from the same figures, is read too and must agree (to
6 digits); its netlist column reads "schematic" for every point because the bias block is
simulated as its schematic, so the extracted core is taken from cells.spice, not from it.
Every point of the grid (both bands, Vtune 0.1 to 1.1 V in 0.05 V steps) must be there
once, with a frequency: a point without one (dead or unsettled) is an error, not a gap.
"""
import csv
import glob
import os
import re
import sys

BANDS = (0, 1)
GRID = [round(0.1 + 0.05 * i, 2) for i in range(21)]
# each corner's title line in signoff's deck, and its words for the CSV's first line
CORNERS = {"tt": ("tt, 1.2 v, 27 c", "tt (1.2 V, 27 C)"),
           "ff": ("ff, 1.32 v, 85 c, res bcs, cap bcs, hbt bcs",
                  "ff (1.32 V, 85 C, res and cap bcs)")}
EXTRACTED = "* core, extracted by the project"


class CurveError(Exception):
    pass


def last_params(deck):
    """The last value of each top-level `.param NAME=VALUE` line with one entry."""
    found = {}
    for line in open(deck):
        m = re.match(r"\.param\s+(\w+)\s*=\s*(\S+)\s*$", line, re.I)
        if m:
            found[m.group(1).lower()] = m.group(2)
    return found


def figures(log):
    found = {}
    for line in open(log):
        m = re.match(r"(\w+) = (\S+)$", line.strip())
        if m:
            if m.group(1) in found:
                raise CurveError(f"{log}: {m.group(1)} printed twice")
            found[m.group(1)] = m.group(2)
    return found


def point(folder, corner):
    """(band, vtune, freq string, swing string) of one run folder."""
    deck = os.path.join(folder, "run.sp")
    for name in ("run.sp", "cells.spice", "post.log"):
        if not os.path.isfile(os.path.join(folder, name)):
            raise CurveError(f"{folder}: no {name}")
    title = open(deck).readline().strip().lower()
    if title != f"* run at {CORNERS[corner][0]}":
        raise CurveError(f"{deck}: title {title!r}, not the {corner} corner "
                         f"({CORNERS[corner][0]})")
    if EXTRACTED not in open(os.path.join(folder, "cells.spice")).read().splitlines():
        raise CurveError(f"{folder}/cells.spice: the core is not the extracted one")
    par = last_params(deck)
    if "band" not in par or "vtune" not in par:
        raise CurveError(f"{deck}: no .param band or vtune")
    band, vtune = float(par["band"]), float(par["vtune"])
    fig = figures(os.path.join(folder, "post.log"))
    if "swing_mv" not in fig:
        raise CurveError(f"{folder}/post.log: no swing_mv")
    if "freq_ghz" not in fig:
        raise CurveError(f"{folder}/post.log: no frequency at band {band:g}, Vtune {vtune:g} V "
                         f"(swing {fig['swing_mv']} mV): dead or unsettled")
    return band, vtune, fig["freq_ghz"], fig["swing_mv"]


def values_csv(path, corner):
    """{(row, band, vtune): value} from signoff's spec/values.csv."""
    out = {}
    with open(path) as fh:
        for rec in csv.DictReader(fh):
            m = re.fullmatch(corner + r" band=(\S+) vtune=(\S+)", rec["where"])
            if not m:
                raise CurveError(f"{path}: unread place {rec['where']!r}")
            out[(rec["row"], float(m.group(1)), round(float(m.group(2)), 2))] = rec["value"]
    return out


def main(runs, out, corner="tt"):
    if corner not in CORNERS:
        raise CurveError(f"unknown corner {corner!r} ({', '.join(CORNERS)})")
    stamp = runs.rstrip("/") + ".commit"
    if not os.path.isfile(stamp):
        raise CurveError(f"{stamp}: no commit recorded for the run")
    commit = open(stamp).read().strip()
    if not re.fullmatch(r"[0-9a-f]{7,40}(-dirty)?", commit):
        raise CurveError(f"{stamp}: not a commit: {commit!r}")
    folders = sorted(glob.glob(os.path.join(runs, "spec", "func", "*")))
    if not folders:
        raise CurveError(f"{runs}/spec/func: no run folders")
    points = {}
    for folder in folders:
        band, vtune, f, s = point(folder, corner)
        key = (int(band), round(vtune, 2))
        if key[0] not in BANDS or key[1] not in GRID or abs(vtune - key[1]) > 1e-9 or band != key[0]:
            raise CurveError(f"{folder}: band {band}, Vtune {vtune} is off the grid")
        if key in points:
            raise CurveError(f"{folder}: band {key[0]}, Vtune {key[1]} run twice")
        points[key] = (f, s)
    missing = [(b, v) for b in BANDS for v in GRID if (b, v) not in points]
    if missing:
        raise CurveError(f"no run at {len(missing)} points: {missing}")
    signed = values_csv(os.path.join(runs, "spec", "values.csv"), corner)
    for (b, v), (f, s) in points.items():
        for row, mine in (("curve_freq", f), ("curve_swing", s)):
            theirs = signed.get((row, float(b), v))
            if theirs is None or abs(float(theirs) - float(mine)) > 1e-5 * abs(float(mine)):
                raise CurveError(f"values.csv {row} at band {b}, Vtune {v}: {theirs} against "
                                 f"post.log's {mine}")
    with open(out, "w") as fh:
        fh.write(f"# generated by model/curves.py from {runs} (signoff sim model/curves.toml func) "
                 f"at commit {commit}; {CORNERS[corner][1]}, the extracted core (make extract), the "
                 f"bias block's schematic, no mismatch; do not edit\n")
        fh.write("vtune_v,band,freq_ghz,swing_mv\n")
        for b in BANDS:
            for v in GRID:
                f, s = points[(b, v)]
                fh.write(f"{v:.2f},{b},{f},{s}\n")
    print(f"wrote {out}: {len(points)} points, commit {commit}")
    for b in BANDS:
        fs = [float(points[(b, v)][0]) for v in GRID]
        ss = [float(points[(b, v)][1]) for v in GRID]
        rises = [f"{GRID[i]:.2f}-{GRID[i + 1]:.2f}" for i in range(20) if fs[i + 1] > fs[i]]
        print(f"band {b}: {max(fs):.5f} to {min(fs):.5f} GHz, least swing {min(ss):.1f} mV at "
              f"{GRID[ss.index(min(ss))]:.2f} V; frequency rises with Vtune "
              + (f"between {', '.join(rises)} V" if rises else "nowhere"))


if __name__ == "__main__":
    if len(sys.argv) not in (3, 4):
        sys.exit(__doc__.split("\n\n")[1])
    try:
        main(*sys.argv[1:])
    except (CurveError, OSError, ValueError, KeyError) as err:
        sys.exit(f"model/curves.py: {err}")
