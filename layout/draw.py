# Drawing primitives for chunktank's core, on IHP SG13G2 (gdstk, um).
# Devices are the kit's own KLayout PCells (layout/pcell.py, one KLayout job each, into
# build/layout/pcells/); this file places them and draws the wires, vias and ties around
# them. Rules quoted are the kit's (SG13G2 layout rules, the DRC deck's tables).
import json
import os
import pathlib
import shutil
import subprocess
import tempfile

import gdstk

# (layer, datatype) of the drawing purpose; pins are datatype 2, texts 25
ACTIV, GATPOLY, CONT, NSD, PSD, NWELL = (1, 0), (5, 0), (6, 0), (7, 0), (14, 0), (31, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0), 7: (134, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0), 5: (125, 0), 6: (133, 0)}  # VIA[n]: metal n to n+1
# Via n: (size, space, enclosure by the metal below, enclosure by the metal above).
# Via1-4: 0.19 (V1.a), spaced 0.29, the rule for arrays (V1.b1, Vn.b1; V1.b alone is 0.22);
# enclosures 0.05 all round cover the end-cap rules (Vn.c1).
# TopVia1: 0.42, 0.42, Metal5 0.1, TopMetal1 0.42 (TV1.a-d). TopVia2: 0.9, 1.06, 0.5, 0.5.
VIARULE = {1: (0.19, 0.29, 0.05, 0.05), 2: (0.19, 0.29, 0.05, 0.05), 3: (0.19, 0.29, 0.05, 0.05),
           4: (0.19, 0.29, 0.05, 0.05), 5: (0.42, 0.42, 0.1, 0.42), 6: (0.9, 1.06, 0.5, 0.5)}
MINW = {1: 0.16, 2: 0.2, 3: 0.2, 4: 0.2, 5: 0.2, 6: 1.64, 7: 2.0}  # M1.a, Mn.a, TM1.a, TM2.a
ROOT = pathlib.Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "layout"


class DrawError(Exception):
    pass


def pcell(kind, name, **params):
    """The kit's PCell kind with params (strings such as '4u'), drawn by KLayout into its own GDS."""
    out = BUILD / "pcells" / f"{name}.gds"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.unlink(missing_ok=True)
    # The kit's PCell library writes a module under one fixed name in the temporary folder:
    # each job gets a folder of its own, so two runs at once never share it.
    BUILD.mkdir(parents=True, exist_ok=True)
    tmp = pathlib.Path(tempfile.mkdtemp(prefix="pcell-", dir=BUILD))
    env = dict(os.environ, TMPDIR=str(tmp),
               KLAYOUT_PATH=f"{os.environ.get('PDK_ROOT', '/opt/pdk')}/ihp-sg13g2/libs.tech/klayout")
    run = subprocess.run(["klayout", "-n", "sg13g2", "-zz", "-r", str(ROOT / "layout" / "pcell.py"),
                          "-rd", f"pcell={kind}", "-rd", f"name={name}", "-rd", f"params={json.dumps(params)}",
                          "-rd", f"out={out}"], env=env, capture_output=True, text=True)
    shutil.rmtree(tmp, ignore_errors=True)
    if run.returncode or not out.exists():
        raise DrawError(f"KLayout drew no {kind} {params}: {run.stdout[-400:]}{run.stderr[-400:]}")
    cell = gdstk.read_gds(str(out)).cells[0]
    return cell


def rect(cell, layer, x0, y0, x1, y1):
    if x1 - x0 <= 0 or y1 - y0 <= 0:
        raise DrawError(f"an empty rectangle on {layer}: {x0} {y0} {x1} {y1}")
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))
    return (x0, y0, x1, y1)


def metal(cell, n, box):
    return rect(cell, METAL[n], *box)


def _cuts(cell, n, x0, y0, x1, y1):
    """An array of via n cuts centred in the box that the metals enclose, as many as fit."""
    size, space, lo, hi = VIARULE[n]
    enc = max(lo, hi)
    nx = int((x1 - x0 - 2 * enc + space + 1e-6) // (size + space))
    ny = int((y1 - y0 - 2 * enc + space + 1e-6) // (size + space))
    if nx < 1 or ny < 1:
        raise DrawError(f"via {n} does not fit in {x1 - x0:.3f} x {y1 - y0:.3f} um at ({x0:.2f}, {y0:.2f})")
    sx = x0 + (x1 - x0 - nx * size - (nx - 1) * space) / 2
    sy = y0 + (y1 - y0 - ny * size - (ny - 1) * space) / 2
    for i in range(nx):
        for j in range(ny):
            x, y = sx + i * (size + space), sy + j * (size + space)
            rect(cell, VIA[n], round(x, 3), round(y, 3), round(x + size, 3), round(y + size, 3))


def via(cell, lo, hi, box):
    """Vias from metal lo up to metal hi over box, with each metal between drawn over it."""
    x0, y0, x1, y1 = box
    for n in range(lo, hi + 1):
        metal(cell, n, box)
    for n in range(lo, hi):
        _cuts(cell, n, x0, y0, x1, y1)


def label(cell, n, box, text):
    """A port: its pin shape and its name on metal n, in the top cell."""
    layer = METAL[n][0]
    cell.add(gdstk.rectangle(box[:2], box[2:], layer=layer, datatype=2))
    cell.add(gdstk.Label(text, ((box[0] + box[2]) / 2, (box[1] + box[3]) / 2), layer=layer, texttype=25))


def place(cell, sub, x, y, rotation=0, x_reflection=False):
    cell.add(gdstk.Reference(sub, (x, y), rotation=rotation, x_reflection=x_reflection))


def shapes(cell, layer):
    """Bounding boxes of the polygons of cell (flattened) on layer, as (x0, y0, x1, y1)."""
    out = []
    for p in cell.get_polygons(layer=layer[0], datatype=layer[1]):
        (a, b), (c, d) = p.bounding_box()
        out.append((round(a, 3), round(b, 3), round(c, 3), round(d, 3)))
    return out


class Mos:
    """An nmos unit of the kit's PCell, with its gates strapped and its terminals on Metal2.

    The PCell draws the fingers and a Metal1 stripe on each source and drain (even stripes
    are sources, odd ones drains). Added here: a poly bar under the fingers with a contact on
    each gate, a Metal1 bar over them and a Metal2 gate line; a Metal2 line across the
    fingers for the sources and one for the drains, each with a Via1 on a widened pad of
    each stripe that it takes. Terminals: self.g, self.s, self.d (Metal2 boxes) and, where
    the source and drain are one net (varactor), self.sd."""

    def __init__(self, name, w, l, ng, joined=False):
        self.name, self.w, self.l, self.ng = name, w, l, ng
        dev = pcell("nmos", name + "_dev", w=f"{w * ng:.3f}u", l=f"{l}u", ng=str(ng))
        self.cell = gdstk.Cell(name)
        self.cell.add(gdstk.Reference(dev))
        act = shapes(dev, ACTIV)
        x0 = min(a[0] for a in act)
        x1 = max(a[2] for a in act)
        fw = max(a[3] for a in act) - min(a[1] for a in act)
        if abs(fw - w) > 1e-3:
            raise DrawError(f"{name}: the PCell's finger is {fw} um, not {w}")
        stripes = sorted(b for b in shapes(dev, METAL[1]) if b[3] - b[1] > w - 0.01)
        stripes = sorted({b for b in stripes}, key=lambda b: b[0])
        if len(stripes) != ng + 1:
            raise DrawError(f"{name}: {len(stripes)} source/drain stripes for {ng} fingers")
        gates = sorted({b for b in shapes(dev, GATPOLY)}, key=lambda b: b[0])
        self.x0, self.x1, self.height = x0, x1, w
        c = self.cell
        # Gate strap: poly bar 0.18 under the active (the gates' own end-cap), contacts on it
        # 0.25 from the active (Cnt.e 0.14), Metal1 over them 0.2 from the stripes (M1.b 0.18).
        gy0, gy1 = -0.52, -0.18
        gx0, gx1 = round(gates[0][0] - 0.12, 3), round(gates[-1][2] + 0.12, 3)
        rect(c, GATPOLY, gx0, gy0, gx1, gy1)
        for g in gates:
            cx = (g[0] + g[2]) / 2
            rect(c, CONT, round(cx - 0.08, 3), -0.43, round(cx + 0.08, 3), -0.27)
        rect(c, METAL[1], gx0, -0.48, gx1, -0.22)
        gm2 = (gx0, -0.72, gx1, -0.22)
        for g in gates[:: max(1, len(gates) // 8)]:
            cx = (g[0] + g[2]) / 2
            rect(c, VIA[1], round(cx - 0.095, 3), -0.445, round(cx + 0.095, 3), -0.255)
        rect(c, METAL[2], *gm2)
        self.g = gm2
        # Source and drain lines on Metal2
        lh = min(0.6, w / 4)
        sy = (w * 0.25 - lh / 2, w * 0.25 + lh / 2)
        dy = (w * 0.75 - lh / 2, w * 0.75 + lh / 2)
        if joined:
            sy = dy = (w / 2 - lh / 2, w / 2 + lh / 2)
        self.s = rect(c, METAL[2], x0, round(sy[0], 3), x1, round(sy[1], 3))
        self.d = rect(c, METAL[2], x0, round(dy[0], 3), x1, round(dy[1], 3))
        self.sd = self.s if joined else None
        # each stripe's pad: one column of Via1 cuts, as many as the line's height takes at
        # VIARULE's array spacing (one in every block: the lines are 0.5 or 0.6 um tall)
        size, space, lo, hi = VIARULE[1]
        enc = max(lo, hi)
        half = round(size / 2 + enc, 3)
        for k, b in enumerate(stripes):
            ys = dy if k % 2 else sy
            cx = (b[0] + b[2]) / 2
            nv = max(1, int((ys[1] - ys[0] - 2 * enc + space + 1e-6) // (size + space)))
            py0 = (ys[0] + ys[1]) / 2 - (nv * size + (nv - 1) * space) / 2 - enc
            py1 = py0 + nv * size + (nv - 1) * space + 2 * enc
            pad = (round(cx - half, 3), round(py0, 3), round(cx + half, 3), round(py1, 3))
            rect(c, METAL[1], *pad)
            _cuts(c, 1, *pad)
        self.width = x1 - x0


def ptap(cell, name, x0, y0, x1, y1):
    """A substrate tie (the kit's ptap1) over the box, its Metal1 drawn by the PCell."""
    tie = pcell("ptap1", name, w=f"{x1 - x0:.3f}u", l=f"{y1 - y0:.3f}u")
    place(cell, tie, x0, y0)
    return tie


def tie_rows(cell, ties, bar, inset, ends=(-1, 1), bottom=None):
    """Substrate ties (ptap) joined by Metal2 end bars: VSS.

    ties: (name, box) of each tie, any order. bar: (offset, width) of each end bar, offset
    from the ties' outer end; ends: -1 for a bar at the left end, 1 at the right. A bar runs
    from the lowest tie's bottom (or from bottom, where given) to the highest tie's top, with
    Via1 cuts on each tie inset by inset from its long edges. Returns the ties' boxes and the
    bars, in the order of ends."""
    boxes = []
    for name, box in ties:
        ptap(cell, name, *box)
        boxes.append(tuple(box))
    off, w = bar
    y0 = min(b[1] for b in boxes) if bottom is None else bottom
    y1 = max(b[3] for b in boxes)
    bars = []
    for end in ends:
        x = min(b[0] for b in boxes) + off if end < 0 else max(b[2] for b in boxes) - off - w
        b = (round(x, 3), y0, round(x + w, 3), y1)
        metal(cell, 2, b)
        for t in boxes:
            _cuts(cell, 1, b[0], t[1] + inset, b[2], t[3] - inset)
        bars.append(b)
    return boxes, bars


def row_positions(widths, gap, centre=True):
    """x of each unit's left edge in a row of units of the given widths, gap apart, and the
    row's width (first active to last); centred on x = 0 unless centre is False."""
    xs, x = [], 0.0
    for w in widths:
        xs.append(x)
        x += w + gap
    width = x - gap
    if centre:
        xs = [v - width / 2 for v in xs]
    return xs, width


def strap(cell, x, w, lines, n=3):
    """A vertical Metal(n) strap at x (width w) joining the Metal(n-1) lines below it and
    the Metal(n+1) lines above it: lines is a list of (box, level) with level n-1 or n+1."""
    y0 = min(b[1] for b, _ in lines)
    y1 = max(b[3] for b, _ in lines)
    metal(cell, n, (x, y0, x + w, y1))
    for b, level in lines:
        lo = min(level, n)
        box = (x, b[1], x + w, b[3])
        _cuts(cell, lo, *box)
        metal(cell, level, box)
