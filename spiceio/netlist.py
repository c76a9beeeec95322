"""The project's SPICE reader: cards, parameters, subcircuits, flattening.

cards() joins continuations and drops comments and .control blocks; Netlist reads the
subcircuits and top-level .params of a set of files, following .include (not .lib: the
kit's models stay unread); flatten() walks the hierarchy from a bench's lines to the leaf
devices of listed kinds, with their flattened node names (as ngspice names them:
xdut.xcore.tail) and numeric instance parameters (the phase-noise estimate, the stress
bench's save list and its post script); top_params() evaluates the top-level .params;
as_written() gives each subcircuit of one file as written, its parameters evaluated from
its own defaults (the sizing sheet).

Anything it cannot read (a line that is no card, an expression it cannot evaluate, an
instance of an undefined subcircuit that is not a listed kind) raises NetlistError naming
the file and line: an unread line is a failure, never a skipped device.
"""
import math
import os
import re


class NetlistError(Exception):
    pass


SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6,
         "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUM = re.compile(r"(?<![a-z_0-9.])((?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa])?[a-z]*",
                 re.I)
FUNCS = {"sqrt": math.sqrt, "exp": math.exp, "log": math.log, "ln": math.log,
         "log10": math.log10, "abs": abs, "min": min, "max": max, "pow": pow,
         "floor": math.floor, "ceil": math.ceil, "int": int, "sin": math.sin,
         "cos": math.cos, "tan": math.tan, "atan": math.atan, "pi": math.pi}
GROUND = {"0", "gnd"}


def number(tok):
    """A SPICE number with its scale suffix ('10u', '1meg', '3.14'); None if it is not one."""
    m = NUM.fullmatch(tok.strip())
    if not m:
        return None
    return float(m.group(1)) * SCALE.get((m.group(2) or "").lower(), 1.0)


def evaluate(expr, env, where):
    """Value of a parameter expression ({...}, '...' or bare) with the names in env."""
    s = expr.strip()
    if s[:1] in "{'\"" and s[-1:] in "}'\"":
        s = s[1:-1]
    n = number(s)
    if n is not None:
        return n
    py = NUM.sub(lambda m: repr(float(m.group(1)) * SCALE.get((m.group(2) or "").lower(), 1.0)),
                 s.lower())
    py = py.replace("^", "**")
    try:
        return float(eval(py, {"__builtins__": {}}, {**FUNCS, **env}))  # noqa: S307
    except Exception as exc:  # an unread expression fails the run
        raise NetlistError(f"{where}: cannot evaluate {expr!r} ({exc})") from None


def tokens(line):
    """Split a card into tokens, keeping {..} and '..' groups whole and k=v together."""
    line = re.sub(r"\s*=\s*", "=", line)
    out, cur, depth, quote = [], "", 0, False
    for ch in line:
        if ch == "'":
            quote = not quote
        elif ch == "{" and not quote:
            depth += 1
        elif ch == "}" and not quote:
            depth -= 1
        if ch.isspace() and depth == 0 and not quote:
            if cur:
                out.append(cur)
            cur = ""
        else:
            cur += ch
    if cur:
        out.append(cur)
    return out


def assignment(tok, fail):
    """(name, expression) of a k=v token; any other token raises NetlistError(fail tok)."""
    if "=" not in tok:
        raise NetlistError(f"{fail} {tok!r}")
    return tok.split("=", 1)


def cards(text, name):
    """(line number, card) pairs: comments dropped, '+' continuations joined, lowercased.
    The .control blocks are dropped."""
    out = []
    in_control = False
    for i, raw in enumerate(text.splitlines(), 1):
        line = raw.rstrip()
        low = line.strip().lower()
        if low.startswith(".control"):
            in_control = True
            continue
        if low.startswith(".endc"):
            in_control = False
            continue
        if in_control or not low or low.startswith("*"):
            continue
        line = re.split(r"\s;|^;|\s\$\s|\s\$$", line)[0].strip()
        if not line:
            continue
        if line.startswith("+"):
            if not out:
                raise NetlistError(f"{name}:{i}: continuation with no card before it")
            out[-1] = (out[-1][0], out[-1][1] + " " + line[1:].strip())
        elif line.lower().startswith((".include", ".inc ")):
            # a file name keeps its case (the folder of a clone may have capitals)
            head, _, rest = line.partition(" ")
            out.append((i, f"{head.lower()} {rest.strip()}"))
        else:
            out.append((i, line.lower()))
    return out


class Subckt:
    def __init__(self, name, ports, defaults, where):
        self.name, self.ports, self.defaults, self.where = name, ports, defaults, where
        self.body = []      # (where, tokens)
        self.params = []    # (where, name, expr) from .param inside the subcircuit


class Netlist:
    """Subcircuits, top-level .params and top-level element cards read from a set of files."""

    def __init__(self):
        self.subckts = {}
        self.params = []  # (where, name, expr)
        self.top = []     # (where, tokens): element cards outside any subcircuit
        self.globals = set(GROUND)
        self.files = []

    def read_file(self, path, errors=None):
        path = os.path.abspath(path)
        if not os.path.isfile(path):
            raise NetlistError(f"{path}: missing")
        if path in self.files:
            return
        self.files.append(path)
        with open(path) as f:
            text = f.read()
        self.read_text(text, path, os.path.dirname(path), errors)

    def read_text(self, text, name, folder, errors=None):
        """Reads one file's cards. With a list as errors, an unread card is appended to it
        and reading goes on; without, it raises NetlistError."""
        self._cur = None
        try:
            found = cards(text, name)
        except NetlistError as exc:
            if errors is None:
                raise
            errors.append(str(exc))
            return
        for lno, card in found:
            try:
                self._card(lno, card, name, folder, errors)
            except NetlistError as exc:
                if errors is None:
                    raise
                errors.append(str(exc))

    def _card(self, lno, card, name, folder, errors):
        where = f"{name}:{lno}"
        tk = tokens(card)
        head = tk[0]
        cur = self._cur
        if head in (".include", ".inc"):
            if len(tk) < 2:
                raise NetlistError(f"{where}: .include without a file")
            inc = card.split(None, 1)[1].strip().strip("\"'")
            inc = os.path.expandvars(inc)
            if not os.path.isabs(inc):
                inc = os.path.join(folder, inc)
            self.read_file(inc, errors)
            self._cur = cur
        elif head == ".subckt":
            if cur is not None:
                raise NetlistError(f"{where}: nested .subckt")
            if len(tk) < 2:
                raise NetlistError(f"{where}: .subckt without a name")
            ports = [t for t in tk[2:] if "=" not in t and t != "params:"]
            defaults = [tuple(t.split("=", 1)) for t in tk[2:] if "=" in t]
            self._cur = Subckt(tk[1], ports, defaults, where)
            self.subckts[tk[1]] = self._cur
        elif head == ".ends":
            if cur is None:
                raise NetlistError(f"{where}: .ends without .subckt")
            self._cur = None
        elif head == ".param":
            for t in tk[1:]:
                k, v = assignment(t, f"{where}: unread .param")
                (cur.params if cur else self.params).append((where, k, v))
        elif head == ".global":
            self.globals.update(tk[1:])
        elif head.startswith("."):
            pass  # .lib, .temp, .options, .end and others: no devices
        elif cur is None:
            # a deck's title, a header's own source: no IP device
            self.top.append((where, tk))
        elif not head[0].isalpha() or len(tk) < 3:
            raise NetlistError(f"{where}: cannot read the line {card!r}")
        else:
            cur.body.append((where, tk))


class Device:
    """A leaf device of the flattened circuit: kind (subcircuit name or 'resistor'),
    path (xdut.xcore.xpair.xm1), nodes (flattened), params (evaluated, as text)."""

    def __init__(self, kind, path, nodes, params, where):
        self.kind, self.path, self.nodes, self.params, self.where = kind, path, nodes, params, where

    def __repr__(self):
        return f"Device({self.kind} {self.path} {self.nodes})"


def fmt(v):
    if float(v).is_integer() and abs(v) < 1e15:
        return str(int(v))
    return f"{v:.9g}"


def top_params(net, env):
    """The top-level .params of the files read, evaluated in order over env."""
    glob = dict(env)
    for where, k, v in net.params:
        glob[k] = evaluate(v, glob, where)
    return glob


def flatten(net, top_cards, env, kinds, noiseless, top_name="bench"):
    """Leaf devices of the kinds listed, under every instance of top_cards.

    kinds: names of subcircuits that are noise sources (kit devices) plus
    'resistor' for primitive R cards. noiseless: subcircuit names that are known
    leaves without noise (kit capacitors). Any other undefined subcircuit fails."""
    glob = top_params(net, env)
    devices = []

    def node(n, path, portmap):
        if n in portmap:
            return portmap[n]
        if n in net.globals or not path:
            return n
        return f"{path}.{n}"

    def walk(body, path, portmap, scope):
        for where, tk in body:
            name = tk[0]
            letter = name[0]
            full = f"{path}.{name}" if path else name
            if letter == "x":
                pos = [t for t in tk[1:] if "=" not in t]
                if len(pos) < 2:
                    raise NetlistError(f"{where}: an instance without pins and subcircuit")
                sub = pos[-1]
                pins = [node(n, path, portmap) for n in pos[:-1]]
                inst = {k: evaluate(v, scope, where)
                        for k, v in (t.split("=", 1) for t in tk[1:] if "=" in t)}
                if sub in kinds:
                    devices.append(Device(sub, full, pins,
                                          " ".join(f"{k}={fmt(v)}" for k, v in inst.items()), where))
                elif sub in net.subckts:
                    sc = net.subckts[sub]
                    if len(sc.ports) != len(pins):
                        raise NetlistError(f"{where}: {len(pins)} pins for {sub} of {len(sc.ports)}")
                    inner = dict(glob)
                    for k, v in sc.defaults:
                        inner[k] = evaluate(v, inner, sc.where)
                    inner.update(inst)
                    for w2, k, v in sc.params:
                        inner[k] = evaluate(v, inner, w2)
                    walk(sc.body, full, dict(zip(sc.ports, pins)), inner)
                elif sub in noiseless:
                    continue
                else:
                    raise NetlistError(f"{where}: subcircuit {sub!r} is neither read, a noise "
                                       f"kind nor a noiseless kind")
            elif letter == "r" and "resistor" in kinds:
                if len(tk) < 4:
                    raise NetlistError(f"{where}: unread resistor card")
                pins = [node(n, path, portmap) for n in tk[1:3]]
                rest = tk[3:]
                if "=" in rest[0] and rest[0].startswith("r="):
                    rest = [rest[0][2:]] + rest[1:]
                if "=" in rest[0]:
                    raise NetlistError(f"{where}: resistor without a value")
                val = evaluate(rest[0], scope, where)
                extra = []
                for t in rest[1:]:
                    k, v = assignment(t, f"{where}: unread resistor field")
                    extra.append(f"{k}={fmt(evaluate(v, scope, where))}")
                devices.append(Device("resistor", full, pins, " ".join([fmt(val)] + extra), where))

    walk([(f"{top_name}:{i}", tokens(c)) for i, c in top_cards], "", {}, glob)
    return devices


# --------------------------------------------------------------------------- as written

class Element:
    """An element line as written: name and nodes in capitals, kind (the subcircuit or kit
    device of an X line, else the element's letter), p (the parameters after the kind,
    evaluated, in the line's order), where (file:line)."""

    def __init__(self, name, nodes, kind, p, where):
        self.name, self.nodes, self.kind, self.p, self.where = name, nodes, kind, p, where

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


class Block:
    """A subcircuit as written: devices (of the listed kinds, and r, c, l, v, i, e elements)
    by name, instances of other subcircuits, params (its defaults and .params, evaluated)."""

    def __init__(self, name, ports, params):
        self.name, self.ports, self.params = name, ports, params
        self.devices = {}
        self.instances = []


def as_written(path, kinds):
    """Each subcircuit of one file as written, no instance's parameters applied:
    ({name: Block}, [errors]). A device of a listed kind needs w and l; an X line of
    another kind is an instance. A line that cannot be read (another element, one outside
    a subcircuit, a value that cannot be evaluated) is an error naming the file and line,
    and reading goes on. A missing file raises NetlistError."""
    path = os.path.abspath(path)
    if not os.path.isfile(path):
        raise NetlistError(f"{path}: missing")
    errors = []
    net = Netlist()
    net.files.append(path)
    with open(path) as f:
        net.read_text(f.read(), os.path.basename(path), os.path.dirname(path), errors)
    glob = _evaluated(net.params, {}, errors)
    errors += [f"{where}: an element outside a subcircuit" for where, _ in net.top]
    blocks = {}
    for sc in net.subckts.values():
        env = _evaluated([(sc.where, k, v) for k, v in sc.defaults] + sc.params, dict(glob),
                         errors)
        block = blocks[sc.name] = Block(sc.name, [p.upper() for p in sc.ports], env)
        for where, tk in sc.body:
            try:
                _written(block, tk, env, kinds, where)
            except NetlistError as exc:
                errors.append(str(exc))
    return blocks, errors


def _evaluated(items, env, errors):
    """env with each (where, name, expression) evaluated in order; failures into errors."""
    for where, k, v in items:
        try:
            env[k] = evaluate(v, env, where)
        except NetlistError as exc:
            errors.append(str(exc))
    return env


def _written(block, tk, env, kinds, where):
    name, letter = tk[0].upper(), tk[0][0]
    if letter in "rclvie":
        block.devices[name] = Element(name, [t.upper() for t in tk[1:3]], letter, {}, where)
        return
    if letter != "x":
        raise NetlistError(f"{where}: cannot read {' '.join(tk)!r}")
    # the kind is the token before the first parameter (or the last token)
    eq = [i for i, t in enumerate(tk) if "=" in t]
    idx = eq[0] - 1 if eq else len(tk) - 1
    if idx < 2:
        raise NetlistError(f"{where}: a device line without nodes and kind")
    p = {}
    for t in tk[idx + 1:]:
        k, v = assignment(t, f"{where}: unread parameter")
        p[k] = evaluate(v, {**env, **p}, where)
    el = Element(name, [t.upper() for t in tk[1:idx]], tk[idx], p, where)
    if tk[idx] not in kinds:
        block.instances.append(el)
    elif "w" not in p or "l" not in p:
        raise NetlistError(f"{where}: {name}: {tk[idx]} without w and l")
    else:
        block.devices[name] = el
