"""The model's parameter file: one band at one corner, "name = value" a line.

    band = 0                 0: high band (BAND low), 1: low band (BAND high)
    v1 .. v5                 the Vtune points (V), rising
    f1 .. f5                 the frequency at each point (Hz), > 0
    a                        differential peak at the outputs (V), >= 0
    vcm                      the outputs' common mode (V)
    idd_run                  supply current while running (A), >= 0
    riref                    V(IREF) / 100 uA (ohm), > 0

Lines starting with '*' are comments. A missing file, a line that is not "name = number",
an unknown or repeated name, a missing name, a number that is not finite or out of its
range: ParamError, naming the file and the line. card() writes the .model card of the
compiled model (model/chunktank.va) for that band; the other band's points repeat this
band's, so a card models one band.
"""
import math
import os
import re

KEYS = ["band", "v1", "v2", "v3", "v4", "v5", "f1", "f2", "f3", "f4", "f5",
        "a", "vcm", "idd_run", "riref"]
LINE = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*(\S+)\s*$")


class ParamError(Exception):
    pass


def read(path):
    if not os.path.isfile(path):
        raise ParamError(f"{path}: no parameter file")
    got = {}
    for n, raw in enumerate(open(path, errors="replace"), 1):
        s = raw.strip()
        if not s or s.startswith("*"):
            continue
        m = LINE.match(s)
        if not m:
            raise ParamError(f"{path}:{n}: not 'name = number': {s!r}")
        key, text = m.group(1), m.group(2)
        if key not in KEYS:
            raise ParamError(f"{path}:{n}: unknown parameter {key!r}")
        if key in got:
            raise ParamError(f"{path}:{n}: {key} given twice")
        try:
            val = float(text)
        except ValueError:
            raise ParamError(f"{path}:{n}: {key} = {text!r} is not a number")
        if not math.isfinite(val):
            raise ParamError(f"{path}:{n}: {key} = {text} is not finite")
        got[key] = val
    missing = [k for k in KEYS if k not in got]
    if missing:
        raise ParamError(f"{path}: missing {', '.join(missing)}")
    check(got, path)
    return got


def check(p, where):
    if p["band"] not in (0, 1):
        raise ParamError(f"{where}: band = {p['band']:g}, not 0 or 1")
    vs = [p[f"v{k}"] for k in range(1, 6)]
    if any(b <= a for a, b in zip(vs, vs[1:])):
        raise ParamError(f"{where}: the Vtune points do not rise: {vs}")
    for k in range(1, 6):
        if p[f"f{k}"] <= 0:
            raise ParamError(f"{where}: f{k} = {p[f'f{k}']:g} Hz is not above 0")
    for k in ("a", "idd_run"):
        if p[k] < 0:
            raise ParamError(f"{where}: {k} = {p[k]:g} is below 0")
    if p["riref"] <= 0:
        raise ParamError(f"{where}: riref = {p['riref']:g} is not above 0")


def write(path, p, source):
    check(p, path)
    lines = [f"* chunktank model parameters, written by {source}"]
    lines += [f"{k} = {p[k]:.9g}" for k in KEYS]
    open(path, "w").write("\n".join(lines) + "\n")


def card(p, name="chunktank_fit"):
    """The .model card of the compiled model for this band."""
    check(p, "card")
    vals = [f"v{k}={p[f'v{k}']:.9g}" for k in range(1, 6)]
    for side in ("fh", "fl"):
        vals += [f"{side}{k}={p[f'f{k}']:.9g}" for k in range(1, 6)]
    vals += [f"ah={p['a']:.9g}", f"al={p['a']:.9g}", f"vcm={p['vcm']:.9g}",
             f"idd_run={p['idd_run']:.9g}", f"riref={p['riref']:.9g}"]
    band = "high band (BAND low)" if p["band"] == 0 else "low band (BAND high)"
    return (f"* chunktank model card, {band}; the other band repeats this band's points\n"
            f".model {name} chunktank\n" + "".join(f"+ {v}\n" for v in vals))
