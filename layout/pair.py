# pair: the cross-coupled NMOS pair of spice/pair.spice, drawn.
# Each device (W 480 um, 120 fingers of 4 um, L 0.18 um) is four units of 30 fingers in
# common centroid over two rows (A B B A over B A A B; A = XM1, B = XM2), with a 2-finger
# dummy at each row end whose gate, source and drain are VSS. Substrate ties run along
# every row. The drains rise on Metal3 straps to the LP and LN lines above, the sources and
# gates fall to the TAIL, GP and GN lines below; every strap of one net has the same length
# from its unit to its line's end, side for side. The gate coupling caps (XCC1 LN to GP, XCC2
# LP to GN) and the gate resistors (XRB1, XRB2 to VB) stand mirrored beside the array.
import gdstk

import draw
from draw import METAL, metal, via, strap, label

UNIT_GAP = 1.2      # between units' actives: the poly bars' and pads' spacing with margin
STRAP_W, STRAP_P = 0.5, 0.8   # Metal3 straps: width and pitch
LINE_H = 1.0        # Metal4 lines


def draw_pair():
    cell = gdstk.Cell("pair")
    unit = draw.Mos("pair_unit", 4, 0.18, 30)
    dummy = draw.Mos("pair_dummy", 4, 0.18, 2)
    rows = [["D", "A", "B", "B", "A", "D"], ["D", "B", "A", "A", "B", "D"]]
    row_y = [0.0, -9.0]
    # x of each unit's left edge; the axis of symmetry is x = 0
    xs, width = draw.row_positions([(dummy if k == "D" else unit).width for k in rows[0]], UNIT_GAP)
    net = {"A": ("LP", "GP"), "B": ("LN", "GN")}
    # Metal4 lines: drains above, sources and gates below
    top = row_y[0] + 4
    bottom = row_y[1] - 0.72
    half = width / 2 + 11     # the gate lines reach under the coupling caps' tabs
    tank = width / 2 + 9      # the tank lines end at their rise to the caps' top plates
    # LN's line stops 3 um short on the right and LP's on the left, where the other rises
    lines = {"LN": (-tank, top + 3, tank - 3, top + 3 + LINE_H), "LP": (-tank + 3, top + 5, tank, top + 5 + LINE_H),
             "TAIL": (-half, bottom - 3 - 2 * LINE_H, half, bottom - 3),
             "GP": (-half, bottom - 6 - LINE_H, half, bottom - 6), "GN": (-half, bottom - 8 - LINE_H, half, bottom - 8)}
    for name, box in lines.items():
        metal(cell, 4, box)
    # ties: above row 0, between the rows, below row 1 (every active within 5 um of one),
    # joined on Metal2 at both ends: VSS
    ties = [(top + 0.8, top + 1.8), (row_y[1] + 4 + 1.2, row_y[0] - 0.72 - 1.2), (bottom - 2.0, bottom - 1.0)]
    tx = round(width / 2 + 3, 3)
    ties, (_, vss) = draw.tie_rows(cell, [(f"pair_tie{k}", (-tx, round(y0, 3), tx, round(y1, 3)))
                                          for k, (y0, y1) in enumerate(ties)], bar=(0.3, 0.8), inset=0.2)
    # units and their straps: slot s of a unit's 14 is at unit x + 0.6 + s * STRAP_P
    for r, (kinds, y) in enumerate(zip(rows, row_y)):
        for kind, x0 in zip(kinds, xs):
            mos = dummy if kind == "D" else unit
            draw.place(cell, mos.cell, round(x0, 3), y)
            g = [round(v + o, 3) for v, o in zip(mos.g, (x0, y, x0, y))]
            s = [round(v + o, 3) for v, o in zip(mos.s, (x0, y, x0, y))]
            d = [round(v + o, 3) for v, o in zip(mos.d, (x0, y, x0, y))]
            if kind == "D":
                # dummy: gate, source and drain joined on Metal2 at its side and taken to the
                # tie above it (row 0) or between the rows (row 1): all VSS
                tie = ties[0] if r == 0 else ties[1]
                bar = (g[0], min(g[1], tie[1]), g[0] + 0.6, max(d[3], tie[3]))
                metal(cell, 2, bar)
                draw._cuts(cell, 1, bar[0], tie[1] + 0.2, bar[2], tie[3] - 0.2)
                continue
            drain, gate = net[kind]
            base = x0 + 0.6 + r * 7 * STRAP_P
            slots = [round(base + k * STRAP_P, 3) for k in range(7)]
            for k in (0, 3, 6):                      # drains up
                strap(cell, slots[k], STRAP_W, [(d, 2), (lines[drain], 4)])
            for k in (1, 4, 5):                      # sources down
                strap(cell, slots[k], STRAP_W, [(s, 2), (lines["TAIL"], 4)])
            strap(cell, slots[2], STRAP_W, [(g, 2), (lines[gate], 4)])   # gate down
    # gate resistors, mirrored beside the array: the top heads on one VB line between the
    # rows' ties, the bottom heads taken down on Metal3 to the gate's line
    rb = draw.pcell("rppd", "pair_rb", w="0.5u", l="19u")
    ry = round(top + 1.55 - 19.28, 3)
    heads = []
    for side, gate in ((-1, "GP"), (1, "GN")):
        rx = round(side * (width / 2 + 4) - 0.25, 3)
        draw.place(cell, rb, rx, ry)
        lo = tuple(round(v, 3) for v in (rx + 0.02, ry - 0.53, rx + 0.48, ry - 0.13))   # pad 0.46 x 0.4: M2.d area
        hi = tuple(round(v, 3) for v in (rx + 0.02, ry + 19.13, rx + 0.48, ry + 19.53))
        via(cell, 1, 3, lo)
        strap(cell, lo[0], 0.46, [(lines[gate], 4)])
        metal(cell, 3, (lo[0], lines[gate][1], lo[2], lo[3]))
        via(cell, 1, 4, hi)
        heads.append(hi)
    vb = (heads[0][0], heads[0][1], heads[1][2], heads[0][3])
    metal(cell, 4, vb)
    lines["VB"] = vb
    # gate coupling caps: XCC1 LN (top plate) to GP, XCC2 LP to GN, mirrored
    cc = draw.pcell("cmim", "pair_cc", w="31u", l="31u")
    for side, gate, drain in ((-1, "GP", "LN"), (1, "GN", "LP")):
        cx = round(side * (width / 2 + 12) - (31 if side < 0 else 0), 3)
        cy = round(lines["GN"][1] - 1, 3)
        draw.place(cell, cc, cx, cy)
        # bottom plate (Metal5, MIM + 0.6): a tab to a Via4 on the gate's line
        edge = cx + 31.6 if side < 0 else cx - 0.6
        tab = (min(edge, edge - side * 3), lines[gate][1], max(edge, edge - side * 3), lines[gate][3])
        tab = tuple(round(v, 3) for v in tab)
        metal(cell, 5, tab)
        line = lines[gate]
        cut = (max(tab[0], line[0]), line[1], min(tab[2], line[2]), line[3])
        draw._cuts(cell, 4, *cut)
        # top plate (TopMetal1, MIM + 0.04): a tab above the cap, down to the drain's line
        mid = cx + 15.5
        ttop = cy + 31.04
        line = lines[drain]
        reach = max(line[3] + 4, ttop + 4)
        metal(cell, 6, (round(mid - 1, 3), round(cy + 29, 3), round(mid + 1, 3), round(reach, 3)))
        run = (min(mid - 1, line[0] if side < 0 else line[2]), round(reach - 2, 3), max(mid + 1, line[0] if side < 0 else line[2]), round(reach, 3))
        metal(cell, 6, tuple(round(v, 3) for v in run))
        xe = line[0] if side < 0 else line[2] - 2
        metal(cell, 4, (round(xe, 3), line[1], round(xe + 2, 3), round(reach, 3)))
        via(cell, 4, 6, (round(xe, 3), round(reach - 2, 3), round(xe + 2, 3), round(reach, 3)))
    lines["VSS"] = vss
    return cell, lines, width


if __name__ == "__main__":
    import sys
    cell, lines, width = draw_pair()
    for name, box in lines.items():
        label(cell, 2 if name == "VSS" else 4, box, name)
    lib = gdstk.Library()
    lib.add(cell, *cell.dependencies(True))
    lib.write_gds(sys.argv[1])
