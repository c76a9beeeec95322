"""Merge the parallel fingers of Magic's extracted netlist into one MOS instance each.

    python3 layout/merge.py IN.spice OUT.spice

IN is a flat netlist that `signoff extract CONFIG CELL` wrote (build/extracted/CELL.spice):
Magic writes one instance a finger. Fingers with the same model, gate, bulk, w, ng, l,
every other parameter but m, and the same drain and source with the same junction areas on
each (ad/pd on one node, as/ps on the other, in either orientation) are exactly parallel in
a capacitance-only extraction (no wire resistance), so they become one instance, named
after the group's first: the finger's own w, ng and areas, m = the finger count. A finger
written with drain and source swapped against the group's first has its ad/as and pd/ps
swapped. Fingers with other areas (a row's end fingers) form groups of their own: a mean
of unequal areas would not be the same circuit, since the kit's junction takes ps less
the finger's width, clipped at zero.

Why m and not w summed with ng = the count: the kit's model card makes the outer fringe
capacitance (PSP's CFR, cfrw = 2e-16/ng for sg13_lv_nmos) one finger's worth for a whole
ng-finger device, so w = 480u ng = 120 has 1/120 of the gate-drain and gate-source fringe
of 120 separate 4u fingers. PSP multiplies every current and charge of an instance by m,
so m copies of the finger are the same circuit; the kit's mismatch draw, sigma over
sqrt(m l w), is one draw scaled by the whole area, as the schematic's device has.

A finger with as = 0 is one whose source diffusion Magic wrote on another instance: for a
joined source/drain (the varactors) Magic writes the whole diffusion of a side on one
finger (as = 171 um^2, ps = 2160 um in the core) and as = 0 on the others. The kit's
sg13_lv_nmos reads as <= 1e-50 as "compute the junctions from w and ng", ignoring the
given ad/pd/ps too, so each such finger would get a single finger's areas again: about
2.3 times the varactors' drawn junction edge and area (design notes: "The kit counts
Magic's shared diffusion twice"). Here such fingers form groups of their own, written with
as = 1e-30 (m^2): a value the kit takes as given, so every finger keeps the areas that
Magic measured. (A mean over fingers with and without as is not the same circuit: the
kit's junction takes ps less the finger's width, clipped at zero.) Every other line (comments, subckt lines,
capacitors, resistors, diodes) is kept as it was, in its order. A line that cannot be
read, an m other than 1, a unit that cannot be read, a missing or empty input: an error on
stderr and exit status 2.
"""
import os
import re
import sys
from decimal import Decimal, InvalidOperation

MOS = re.compile(r"^sg13_(lv|hv)_(nmos|pmos)$")
SCALE = {"t": "1e12", "g": "1e9", "meg": "1e6", "k": "1e3", "m": "1e-3", "u": "1e-6",
         "n": "1e-9", "p": "1e-12", "f": "1e-15", "a": "1e-18"}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?$")
JUNCTION = ("ad", "as", "pd", "ps")
# how a mean is written back: Magic's own units, 12 digits
# a source area of zero that the kit's sg13_lv_nmos/pmos take as given (their test is as <= 1e-50)
AS_GIVEN = "1e-30"
UNIT = {"pd": ("u", "1e-6"), "ps": ("u", "1e-6"), "ad": ("p", "1e-12"), "as": ("p", "1e-12")}


class Unreadable(Exception):
    pass


def value(text, where):
    """A SPICE number with an optional scale suffix, as an exact Decimal."""
    m = NUMBER.match(text.lower())
    if not m:
        raise Unreadable(f"{where}: cannot read the value '{text}'")
    try:
        return Decimal(m.group(1)) * Decimal(SCALE.get(m.group(2), "1"))
    except InvalidOperation:
        raise Unreadable(f"{where}: cannot read the value '{text}'")


def write_value(name, v):
    suffix, scale = UNIT[name]
    return f"{float(v / Decimal(scale)):.12g}" + suffix


def statements(lines, path):
    """Join '+' continuations: a list of (first line number, [raw lines], kind)."""
    out = []
    for n, raw in enumerate(lines, 1):
        text = raw.rstrip("\r\n")
        if text.lstrip().startswith("+"):
            if not out or out[-1][2] == "comment":
                raise Unreadable(f"{path}:{n}: a continuation line with no statement "
                                 f"right before it")
            out[-1][1].append(text)
            continue
        s = text.strip()
        if not s or s.startswith("*"):
            kind = "comment"
        elif s.startswith("."):
            kind = "control"
        elif re.match(r"^[A-Za-z]\S*$", s.split()[0]):
            kind = "element"
        else:
            raise Unreadable(f"{path}:{n}: cannot read the line '{s}'")
        out.append((n, [text], kind))
    return out


def parse_element(n, raw, path):
    """([name, nodes..., model], [(param, text)], where) of an element line."""
    text = " ".join(r.strip().lstrip("+") for r in raw)
    tokens = text.split()
    where = f"{path}:{n}"
    positional, params = [], []
    for tok in tokens:
        if "=" in tok:
            key, _, val = tok.partition("=")
            if not key or not val or "=" in val:
                raise Unreadable(f"{where}: cannot read the parameter '{tok}'")
            params.append((key, val))
        elif params:
            raise Unreadable(f"{where}: '{tok}' follows the parameters")
        else:
            positional.append(tok)
    if len(positional) < 3:
        raise Unreadable(f"{where}: cannot read the element line '{text}'")
    if positional[0][0].upper() in "CR" and len(positional) >= 4:
        value(positional[3], where)          # a capacitor's or resistor's value
    return positional, params, where


def mos_of(n, raw, path):
    """A MOS instance as a dict, or None for any other element."""
    positional, params, where = parse_element(n, raw, path)
    if not positional[0].upper().startswith("X") or not MOS.match(positional[-1].lower()):
        return None
    if len(positional) != 6:
        raise Unreadable(f"{where}: a MOS instance needs drain, gate, source and bulk")
    name, d, g, s, b, model = positional
    p = {}
    for key, val in params:
        k = key.lower()
        if k in p:
            raise Unreadable(f"{where}: parameter '{key}' given twice")
        p[k] = val
    if "w" not in p or "l" not in p:
        raise Unreadable(f"{where}: a MOS instance without w or l")
    geo = {k: value(p[k], where) for k in JUNCTION if k in p}
    ng = value(p.get("ng", "1"), where)
    if ng != ng.to_integral_value() or ng < 1:
        raise Unreadable(f"{where}: ng = {p['ng']} is not a whole count")
    if "m" in p and value(p["m"], where) != 1:
        raise Unreadable(f"{where}: m = {p['m']}; only m = 1 can be merged")
    # w, ng, l and the rest must be equal (as numbers) for fingers to merge
    rest = tuple((k, value(p[k], where).normalize()) for k in sorted(p)
                 if k not in JUNCTION and k != "m")
    rest += (("ng", ng.normalize()),) if "ng" not in p else ()
    # fingers with as = 0 group apart from the others: a mean would not be the same circuit,
    # since the kit's junction takes ps less the finger's width, clipped at 0
    zero = geo.get("as", Decimal(0)) <= Decimal("1e-50")
    return {"name": name, "d": d, "g": g, "s": s, "b": b, "model": model, "params": params,
            "geo": geo,
            "key": (model.lower(), g.lower(), b.lower(),
                    frozenset(((d.lower(), geo.get("ad"), geo.get("pd")),
                               (s.lower(), geo.get("as"), geo.get("ps")))), rest, zero)}


def merged_line(group):
    first = group[0]
    total = {k: Decimal(0) for k in JUNCTION}
    for inst in group:
        geo = dict(inst["geo"])
        side = (inst["d"].lower(), geo.get("ad"), geo.get("pd"))
        if side != (first["d"].lower(), first["geo"].get("ad"), first["geo"].get("pd")):
            # drain and source swapped
            geo["ad"], geo["as"] = geo.get("as", Decimal(0)), geo.get("ad", Decimal(0))
            geo["pd"], geo["ps"] = geo.get("ps", Decimal(0)), geo.get("pd", Decimal(0))
        for k in JUNCTION:
            total[k] += geo.get(k, Decimal(0))
    m = len(group)
    out, seen = [], set()
    for key, val in first["params"]:
        k = key.lower()
        seen.add(k)
        if k == "as" and total[k] / m <= Decimal("1e-50"):
            out.append(f"{key}={AS_GIVEN}")       # not the kit's "compute it"
        elif k in JUNCTION:
            out.append(f"{key}={write_value(k, total[k] / m)}")
        elif k != "m":
            out.append(f"{key}={val}")
    for k in JUNCTION:
        if k not in seen and total[k] != 0:
            out.append(f"{k}={write_value(k, total[k] / m)}")
    if "as" not in seen:
        out.append(f"as={AS_GIVEN}")
    if m > 1:
        out.append(f"m={m}")
    return " ".join([first["name"], first["d"], first["g"], first["s"], first["b"],
                     first["model"]] + out)


def merge(lines, path):
    """The merged netlist's lines and the instance counts before and after."""
    stmts = statements(lines, path)
    if not any(kind != "comment" for _, _, kind in stmts):
        raise Unreadable(f"{path}: no netlist in it")
    items, groups = [], {}
    n_in = n_out = 0
    for n, raw, kind in stmts:
        if kind == "control":
            head = raw[0].strip().split()[0].lower()
            if head in (".subckt", ".ends"):
                groups = {}       # fingers merge only inside one subcircuit
            items.append(("raw", raw))
            continue
        inst = mos_of(n, raw, path) if kind == "element" else None
        if inst is None:
            if kind == "element":
                parse_element(n, raw, path)   # any element's parameters must be readable
            items.append(("raw", raw))
            continue
        n_in += 1
        if inst["key"] in groups:
            groups[inst["key"]]["members"].append(inst)
        else:
            groups[inst["key"]] = {"members": [inst], "raw": raw}
            items.append(("group", groups[inst["key"]]))
            n_out += 1
    out = []
    for kind, thing in items:
        if kind == "raw":
            out.extend(thing)
        elif len(thing["members"]) == 1 and not thing["members"][0]["key"][-1]:
            out.extend(thing["raw"])        # a group of one with its areas: its own lines
        else:
            out.append(merged_line(thing["members"]))
    return out, n_in, n_out


def main(argv):
    if len(argv) != 2:
        print("usage: merge.py IN.spice OUT.spice", file=sys.stderr)
        return 2
    src, dst = argv
    try:
        with open(src) as f:
            lines = f.readlines()
        body, n_in, n_out = merge(lines, src)
    except (OSError, UnicodeDecodeError) as e:
        print(f"merge.py: cannot read {src}: {e}", file=sys.stderr)
        return 2
    except Unreadable as e:
        print(f"merge.py: {e}", file=sys.stderr)
        return 2
    head = (f"* generated by layout/merge.py from Magic's netlist {os.path.basename(src)}: "
            f"{n_in} MOS instances became {n_out} (parallel fingers as m copies); do not edit")
    tmp = dst + ".tmp"
    try:
        with open(tmp, "w") as f:
            f.write("\n".join([head] + body) + "\n")
        os.replace(tmp, dst)
    except OSError as e:
        print(f"merge.py: cannot write {dst}: {e}", file=sys.stderr)
        return 2
    print(f"{dst}: {n_in} MOS instances became {n_out}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
