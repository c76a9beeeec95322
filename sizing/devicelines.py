"""Read the hand-written SPICE of the blocks: subcircuits, .param lines and device lines
`X<name> nodes... <kind> w=.. l=.. ng=.. [m=..]`.

A line that cannot be read is an error that size.py prints and fails on, never skipped.
"""
import math
import re
from pathlib import Path

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3,
          "meg": 1e6, "g": 1e9, "t": 1e12, "mil": 25.4e-6}
NUM = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)(meg|mil|[fpnumkgt])?[a-z]*$",
                 re.I)
KINDS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos", "rppd", "rsil",
         "rhigh", "cap_cmim", "cap_rfcmim"}


class NetlistError(RuntimeError):
    pass


def number(tok):
    m = NUM.match(tok.strip())
    if not m:
        raise ValueError(tok)
    return float(m.group(1)) * SUFFIX.get((m.group(2) or "").lower(), 1.0)


def evaluate(text, params):
    """A SPICE value: a number with a suffix, a parameter name, or {expression}."""
    t = text.strip()
    if t.startswith("{") and t.endswith("}") or t.startswith("'") and t.endswith("'"):
        t = t[1:-1]
    try:
        return number(t)
    except ValueError:
        pass
    # expression: numbers with suffixes and parameter names

    def num_sub(m):
        return repr(number(m.group(0)))
    expr = re.sub(r"(?<![\w.])(\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?(meg|mil|[fpnumkgt])(?![\w])",
                  num_sub, t, flags=re.I)
    ns = {"sqrt": math.sqrt, "pi": math.pi, "exp": math.exp, "log": math.log,
          "min": min, "max": max, "abs": abs}
    ns.update({k.lower(): v for k, v in params.items()})
    try:
        return float(eval(expr.lower().replace("^", "**"), {"__builtins__": {}}, ns))
    except Exception as e:  # noqa: BLE001
        raise NetlistError(f"cannot evaluate '{text}': {e}") from None


class Device:
    def __init__(self, name, nodes, kind, params, line, lineno):
        self.name, self.nodes, self.kind = name, nodes, kind
        self.p, self.line, self.lineno = params, line, lineno

    def get(self, key, default=None):
        return self.p.get(key, default)

    @property
    def w(self):
        return self.p["w"]

    @property
    def l(self):  # noqa: E743
        return self.p["l"]

    @property
    def m(self):
        return self.p.get("m", 1.0)

    def __repr__(self):
        return f"{self.name} {' '.join(self.nodes)} {self.kind} {self.p}"


class Subckt:
    def __init__(self, name, ports, params):
        self.name, self.ports, self.params = name, ports, params
        self.devices = {}
        self.instances = []


def logical_lines(text):
    out = []
    for n, raw in enumerate(text.splitlines(), 1):
        line = raw.split(";", 1)[0].split("$ ", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not out:
                raise NetlistError(f"line {n}: continuation without a line")
            out[-1] = (out[-1][0], out[-1][1] + " " + line.lstrip()[1:])
        else:
            out.append((n, line.strip()))
    return out


def split_params(tokens, params, where):
    pos, kv = [], {}
    joined = " ".join(tokens)
    # keep {expr} with spaces together
    for m in re.finditer(r"(\w+)\s*=\s*(\{[^}]*\}|'[^']*'|\S+)|(\S+)", joined):
        if m.group(3) is not None:
            if kv:
                raise NetlistError(f"{where}: positional '{m.group(3)}' after parameters")
            if m.group(3).lower() == "params:":
                continue
            pos.append(m.group(3))
        else:
            kv[m.group(1).lower()] = m.group(2)
    vals = {}
    for k, v in kv.items():
        vals[k] = evaluate(v, {**params, **vals})
    return pos, vals


def parse(path, global_params=None):
    """Returns ({subckt name: Subckt}, [errors])."""
    path = Path(path)
    text = path.read_text()
    subckts, errors = {}, []
    cur = None
    top_params = dict(global_params or {})
    for n, line in logical_lines(text):
        where = f"{path.name}:{n}"
        low = line.lower()
        try:
            if low.startswith(".subckt"):
                toks = line.split()[1:]
                pos, vals = split_params(toks, top_params, where)
                cur = Subckt(pos[0].lower(), [p.upper() for p in pos[1:]], {**top_params, **vals})
                subckts[cur.name] = cur
            elif low.startswith(".ends"):
                cur = None
            elif low.startswith(".param"):
                _, vals = split_params(line.split()[1:], cur.params if cur else top_params,
                                       where)
                (cur.params if cur else top_params).update(vals)
            elif low.startswith((".include", ".lib", ".end")) and not low.startswith(".ends"):
                continue
            elif low[0] == "x":
                if cur is None:
                    raise NetlistError("device outside a subcircuit")
                toks = line.split()
                # the kind is the token before the first parameter (or the last token)
                eq = [i for i, t in enumerate(toks) if "=" in t]
                idx = (eq[0] - 1) if eq else len(toks) - 1
                if idx < 2:
                    raise NetlistError("device line without nodes and kind")
                pos, vals = split_params(toks[idx + 1:], cur.params, where)
                if pos:
                    raise NetlistError(f"unexpected '{' '.join(pos)}' after the device kind")
                name, nodes, kind = toks[0].upper(), [t.upper() for t in toks[1:idx]], \
                    toks[idx].lower()
                d = Device(name, nodes, kind, vals, line, n)
                if kind in KINDS:
                    if kind.startswith("sg13") and ("w" not in vals or "l" not in vals):
                        raise NetlistError(f"{name}: MOS without w and l")
                    if kind == "rppd" and ("w" not in vals or "l" not in vals):
                        raise NetlistError(f"{name}: rppd without w and l")
                    if kind.startswith("cap_") and ("w" not in vals or "l" not in vals):
                        raise NetlistError(f"{name}: cap_cmim without w and l")
                    cur.devices[name] = d
                else:
                    cur.instances.append(d)           # a subcircuit instance
            elif low[0] in "rclvie":
                if cur is None:
                    raise NetlistError("element outside a subcircuit")
                toks = line.split()
                cur.devices[toks[0].upper()] = Device(toks[0].upper(), toks[1:3], low[0],
                                                      {}, line, n)
            else:
                raise NetlistError(f"cannot read '{line}'")
        except (NetlistError, IndexError, ValueError) as e:
            errors.append(f"{where}: {e}")
    return subckts, errors
