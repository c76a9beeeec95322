"""The rows that compare like with like, against the settled state (make settled-rows).

Reads runs of the settled bench (benches/settled.sp): each prints func's reading after the
benches' preset (f_preset_ghz) and the frequency at the bias network's own equilibrium
(f_settled_ghz, with f_left_pct, what the last confirming run's drift still implies).

    python3 benches/settled.py MODEL_RUN PUSH_RUN

MODEL_RUN: one corner and band at the model's eight Vtune points (five fit points, three
check points); PUSH_RUN: the same corner and band at Vtune 0.6 V and a second supply.
Prints, each from the same runs:
  model_agreement, the model's interpolant (model/interp.py, steffen_cw20, the form of
    model/chunktank.va) through the bench's five points against the bench at the check
    points (what the row reads), against the settled check points, and the interpolant
    through the settled five points against the settled check points;
  static pushing, |df / dVDD| between the two supplies, from the bench's readings and
    from the settled frequencies.
A run without its figures, or a missing point, fails.
"""
import glob
import os
import re
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "lib"))
sys.path.insert(0, os.path.dirname(HERE))

import numpy as np  # noqa: E402

import osc  # noqa: E402
from model import interp  # noqa: E402

FIT = (0.1, 0.35, 0.6, 0.85, 1.1)
CHECK = (0.225, 0.475, 0.975)
FORM = "steffen_cw20"
LIMIT_PCT = 1.0
PUSHING_MAX = 40.0


def deck_param(text, name):
    """The last '.param NAME=value' of the deck that signoff assembled (its own comes last)."""
    found = re.findall(rf"^\.param\s+.*?\b{name}=([-+0-9.eE]+)\b", text, re.M)
    if not found:
        raise osc.BenchError(f"no .param {name}= in the deck")
    return float(found[-1])


def runs(folder):
    """[(vtune, vdd, figures)] of every settled run under folder."""
    out = []
    logs = sorted(glob.glob(os.path.join(folder, "spec", "settled", "*", "run.log")))
    if not logs:
        raise osc.BenchError(f"{folder}: no settled runs (spec/settled/*/run.log)")
    for log in logs:
        deck = open(os.path.join(os.path.dirname(log), "run.sp")).read()
        got = osc.printed(open(log, errors="replace").read())
        for key in ("f_preset_ghz", "f_settled_ghz", "f_left_pct"):
            if key not in got or not np.isfinite(got[key]):
                raise osc.BenchError(f"{log}: no {key} (a dead point, or the run ended early)")
        if got["f_preset_ghz"] <= 0 or got["f_settled_ghz"] <= 0:
            raise osc.BenchError(f"{log}: a frequency that is not positive (a failed measure)")
        out.append((deck_param(deck, "vtune"), deck_param(deck, "vdd"), got))
    return out


def at(points, vtune):
    hit = [p for p in points if abs(p[0] - vtune) < 1e-6]
    if len(hit) != 1:
        raise osc.BenchError(f"{len(hit)} runs at Vtune {vtune:g} V, expected one")
    return hit[0][2]


def agreement(fit_f, check_f):
    """Largest |model - transistors| / transistors (%) at the check points."""
    curve = interp.fit(FORM, np.array(FIT), np.array(fit_f))
    errs = [100 * (curve(v) - f) / f for v, f in zip(CHECK, check_f)]
    return max(abs(e) for e in errs), errs


AGREEMENT = ("bench's model, bench's check points (the row as CI reads it)",
             "bench's model, settled check points",
             "settled model, settled check points")


def figures(model_folder, push_folder):
    """Both rows from the two runs' folders: (model runs, push runs, [(worst %, [error % at
    each check point])] in AGREEMENT's order, (vdd1, vdd2, Vtune, [MHz/V from the bench's
    readings, from the settled states]))."""
    model = runs(model_folder)
    push = runs(push_folder)
    bench = {v: at(model, v)["f_preset_ghz"] for v in FIT + CHECK}
    settled = {v: at(model, v)["f_settled_ghz"] for v in FIT + CHECK}
    agree = [agreement([a[v] for v in FIT], [b[v] for v in CHECK])
             for a, b in ((bench, bench), (bench, settled), (settled, settled))]
    if len(push) != 1:
        raise osc.BenchError(f"{push_folder}: {len(push)} runs, expected one")
    vt2, vdd2, g2 = push[0]
    same = [p for p in model if abs(p[0] - vt2) < 1e-6]
    if len(same) != 1 or abs(same[0][1] - vdd2) < 1e-6:
        raise osc.BenchError(f"{model_folder}: no run at the push run's Vtune and another supply")
    vdd1, g1 = same[0][1], same[0][2]
    pushing = [abs(g1[k] - g2[k]) * 1e3 / abs(vdd1 - vdd2) for k in ("f_preset_ghz", "f_settled_ghz")]
    return model, push, agree, (vdd1, vdd2, vt2, pushing)


def main():
    if len(sys.argv) != 3:
        osc.fail("usage: settled.py MODEL_RUN PUSH_RUN")
    try:
        model, push, agree, (vdd1, vdd2, vt2, pushing) = figures(sys.argv[1], sys.argv[2])
        print(f"{'Vtune V':>8} {'VDD V':>6} {'bench GHz':>10} {'settled GHz':>12} "
              f"{'bench - settled':>16} {'left by J':>10}")
        for vt, vdd, g in sorted(model + push, key=lambda p: (p[1], p[0])):
            d = 100 * (g["f_preset_ghz"] - g["f_settled_ghz"]) / g["f_settled_ghz"]
            print(f"{vt:8.3f} {vdd:6.3f} {g['f_preset_ghz']:10.6f} {g['f_settled_ghz']:12.6f} "
                  f"{d:+15.3f}% {g['f_left_pct']:+9.3f}%")
        for name, (worst, errs) in zip(AGREEMENT, agree):
            each = ", ".join(f"{v:g} V {e:+.3f}%" for v, e in zip(CHECK, errs))
            verdict = "met" if worst <= LIMIT_PCT else "MISSED"
            print(f"model_agreement, {name}: {worst:.3f}% ({each}); limit {LIMIT_PCT:g}%, {verdict}")
        for name, mhz_per_v in zip(("bench", "settled"), pushing):
            verdict = "met" if mhz_per_v <= PUSHING_MAX else "MISSED"
            print(f"static pushing, {name}: {mhz_per_v:.2f} MHz/V between {vdd1:g} and "
                  f"{vdd2:g} V at Vtune {vt2:g} V; limit {PUSHING_MAX:g}, {verdict}")
    except (osc.BenchError, OSError, ValueError) as err:
        osc.fail(str(err))


if __name__ == "__main__":
    main()
