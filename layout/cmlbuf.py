# cmlbuf: the CML output buffer of spice/cmlbuf.spice, drawn.
# The switching pair XM1 (left) and XM2 (right) mirrored about the axis in one row, the
# tail XMT on the axis below, ties along both rows. The load resistors XRL1 and XRL2 stand
# above their outputs, mirrored, up to the VDD line; the input caps XCP (LP to GP) and XCN
# (LN to GN) stand mirrored at the sides; the gate resistors XRBP and XRBN run mirrored
# under everything, their outer heads on GP and GN, their inner heads joined at VB.
import math

import gdstk

import draw
from draw import metal, via, strap, label


def draw_cmlbuf():
    cell = gdstk.Cell("cmlbuf")
    sw = draw.Mos("buf_sw", 2, 0.13, 16)
    tl = draw.Mos("buf_tail", 2, 1.0, 24)
    at = {"XM1": (round(-1.5 - sw.width, 3), 0.0), "XM2": (1.5, 0.0), "XMT": (round(-tl.width / 2, 3), -10.0)}
    devs = {"XM1": sw, "XM2": sw, "XMT": tl}
    term = {}
    for name, (x, y) in at.items():
        draw.place(cell, devs[name].cell, x, y)
        m = devs[name]
        term[name] = {k: tuple(round(v + o, 3) for v, o in zip(getattr(m, k), (x, y, x, y))) for k in "gsd"}
    w = round(tl.width / 2 + 12, 3)          # half-width of the lines
    res_b = 39.0
    lines = {"OUTN": (-w, 6.0, -0.5, 7.0), "OUTP": (0.5, 6.0, w, 7.0), "VDD": (-w, 18.0, w, 19.0),
             "GP": (-(res_b + 3), -3.0, -0.5, -2.0), "GN": (0.5, -3.0, res_b + 3, -2.0),
             "TAIL": (-w, -5.0, w, -4.0), "VBBUF": (-w, -14.0, w, -13.0), "VSS": (-w, -16.0, w, -15.0)}
    for box in lines.values():
        metal(cell, 4, box)
    # ties: above the pair, between the rows, below the tail; joined at their ends, to VSS
    tx = round(tl.width / 2 + 3, 3)
    ties = [(-tx, 4.4, tx, 5.2), (-tx, -1.8, tx, -1.0), (-tx, -12.6, tx, -11.8)]
    _, bars = draw.tie_rows(cell, [(f"buf_tie{k}", t) for k, t in enumerate(ties)], bar=(0.1, 0.6), inset=0.1)
    for bar in bars:
        x = round(bar[0] + 0.05, 3)
        strap(cell, x, 0.5, [((x, bar[1], round(x + 0.5, 3), bar[3]), 2), (lines["VSS"], 4)])
    # pair straps, mirrored: drain up to its output, source down to TAIL, gate down
    for name, out, gate in (("XM1", "OUTN", "GP"), ("XM2", "OUTP", "GN")):
        t = term[name]
        # slots from the axis outwards, so the two devices' straps mirror
        if name == "XM1":
            slots = [round(t["s"][2] - 1.1 - k * 1.6, 3) for k in range(5)]
        else:
            slots = [round(t["s"][0] + 0.6 + k * 1.6, 3) for k in range(5)]
        strap(cell, slots[0], 0.5, [(t["d"], 2), (lines[out], 4)])
        strap(cell, slots[3], 0.5, [(t["d"], 2), (lines[out], 4)])
        strap(cell, slots[1], 0.5, [(t["s"], 2), (lines["TAIL"], 4)])
        strap(cell, slots[4], 0.5, [(t["s"], 2), (lines["TAIL"], 4)])
        strap(cell, slots[2], 0.5, [(t["g"], 2), (lines[gate], 4)])
    # tail straps, mirrored about the axis
    t = term["XMT"]
    for k in range(4):
        for side in (-1, 1):
            x = side * (2.3 + k * 3.6)   # clear of the pair's source straps on TAIL
            xa = round(x if side > 0 else x - 0.5, 3)
            strap(cell, xa, 0.5, [(t["d"], 2), (lines["TAIL"], 4)])
            xb = round(xa + side * 1.2, 3)
            strap(cell, xb, 0.5, [(t["s"], 2), (lines["VSS"], 4)])
            if k % 2:
                xc = round(xa + side * 2.4, 3)
                strap(cell, xc, 0.5, [(t["g"], 2), (lines["VBBUF"], 4)])
    # loads, mirrored: bottom head on the output line, top head on VDD
    rl = draw.pcell("rppd", "buf_rl", w="4u", l="7.4u")
    ry = 8.5
    for side, out in ((-1, "OUTN"), (1, "OUTP")):
        rx = round(-8.0 - 4.0 if side < 0 else 8.0, 3)
        draw.place(cell, rl, rx, ry)
        lo = tuple(round(v, 3) for v in (rx + 0.02, ry - 0.53, rx + 3.98, ry - 0.13))
        hi = tuple(round(v, 3) for v in (rx + 0.02, ry + 7.53, rx + 3.98, ry + 7.93))
        via(cell, 1, 3, lo)
        metal(cell, 3, (lo[0], lines[out][1], lo[2], lo[3]))
        draw._cuts(cell, 3, lo[0], lines[out][1], lo[2], lines[out][3])
        via(cell, 1, 3, hi)
        metal(cell, 3, (hi[0], hi[1], hi[2], lines["VDD"][3]))
        draw._cuts(cell, 3, hi[0], lines["VDD"][1], hi[2], lines["VDD"][3])
    # input caps, mirrored: bottom plate by a Metal5 tab onto the gate's line, top plate the port
    cc = draw.pcell("cmim", "buf_cc", w="10u", l="10u")
    cy = -8.0
    for side, gate, port in ((-1, "GP", "LP"), (1, "GN", "LN")):
        cx = round(-w - 14 if side < 0 else w + 4, 3)
        draw.place(cell, cc, cx, cy)
        line = lines[gate]
        edge = cx + 10.6 if side < 0 else cx - 0.6
        # the gate line is carried out under the cap on Metal4
        xs = (edge, edge - side * 3, line[0] if side < 0 else line[2])
        metal(cell, 4, (round(min(xs), 3), line[1], round(max(xs), 3), line[3]))
        tab = (round(min(edge, edge - side * 3), 3), line[1], round(max(edge, edge - side * 3), 3), line[3])
        metal(cell, 5, tab)
        draw._cuts(cell, 4, *tab)
        mid = (cx + 5, cy + 5)
        lines[port] = (mid[0] - 2, mid[1] - 2, mid[0] + 2, mid[1] + 2)
    # gate resistors under everything, mirrored, inner heads joined at VB
    rb = draw.pcell("rppd", "buf_rb", w="0.5u", l=f"{res_b}u")
    yr = -20.0
    heads = {}
    for side, gate in ((-1, "GP"), (1, "GN")):
        if side < 0:
            draw.place(cell, rb, -1.5, yr, rotation=math.pi / 2)
            inner = (-1.37, yr + 0.02, -0.97, yr + 0.48)
            outer = (-1.5 - res_b - 0.53, yr + 0.02, -1.5 - res_b - 0.13, yr + 0.48)
        else:
            draw.place(cell, rb, 1.5, yr + 0.5, rotation=-math.pi / 2)
            inner = (0.97, yr + 0.02, 1.37, yr + 0.48)
            outer = (1.5 + res_b + 0.13, yr + 0.02, 1.5 + res_b + 0.53, yr + 0.48)
        inner = tuple(round(v, 3) for v in inner)
        outer = tuple(round(v, 3) for v in outer)
        via(cell, 1, 3, outer)
        metal(cell, 3, (outer[0], outer[1], outer[2], lines[gate][3]))
        draw._cuts(cell, 3, outer[0], lines[gate][1], outer[2], lines[gate][3])
        via(cell, 1, 4, inner)
        heads[side] = inner
    lines["VB"] = (heads[-1][0], heads[-1][1], heads[1][2], heads[1][3])
    metal(cell, 4, lines["VB"])
    return cell, lines


LEVEL = {"LP": 6, "LN": 6}


if __name__ == "__main__":
    import sys
    cell, lines = draw_cmlbuf()
    for name in ("LP", "LN", "OUTP", "OUTN", "VB", "VBBUF", "VDD", "VSS"):
        label(cell, LEVEL.get(name, 4), lines[name], name)
    lib = gdstk.Library()
    lib.add(cell, *cell.dependencies(True))
    lib.write_gds(sys.argv[1])
