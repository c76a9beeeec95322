# varactor: the MOS varactors of spice/varactor.spice, drawn.
# Each device (W 1000 um, 200 fingers of 5 um, L 0.5 um, source and drain joined) is four
# units of 50 fingers in common centroid over two rows (A B B A over A B B A; A = XMV1 on SP,
# B = XMV2 on SN), with a 2-finger dummy at each row end whose gate, source and drain are
# VSS. Substrate ties run along every row. The joined source/drains rise on Metal3 straps to
# the SP and SN lines above, the gates fall to the VTUNE line below. SP and SN go down on
# Metal4 risers at the array's sides to their coupling caps' bottom plates (XCV1 on the
# left, XCV2 on the right, two 63.64 um units each, top plates LP and LN) and to their bias
# resistors (XRV1, XRV2: 49 straight rppd of 80 um in series, mirrored under the array).
# LP and LN leave at the top edge on TopMetal1; VTUNE, VBV and VSS at the bottom on Metal4.
import gdstk

import draw
from draw import METAL, metal, via, strap, label, shapes

UNIT_GAP = 1.2      # between units' actives, as in the pair
STRAP_W, STRAP_P = 0.5, 0.8   # Metal3 straps: width and pitch
LINE_H = 2.0        # Metal4 lines: each carries one side's varactor current (about 20 mA peak)
RISER_W = 2.0       # the SP and SN risers on Metal4
CAP_W = 63.64       # two cmim units a side: 2 x 63.64^2 = 8100 um^2, the schematic's 90 x 90
CAP_GAP = 4.0       # between the two units' MIM: TopMetal1 3.92 apart (TM1.b 1.64)
SEG_L, SEG_N, SEG_P = 80.0, 49, 1.5   # rppd 0.5 x 80 um, 49 in series (3920 um; odd, so the last
                                      # segment's free head is at the bottom, VBV), pitch 1.5:
                                      # SalBlock 0.5 apart (Sal.b 0.42)


def draw_varactor():
    cell = gdstk.Cell("varactor")
    unit = draw.Mos("var_unit", 5, 0.5, 50, joined=True)
    dummy = draw.Mos("var_dummy", 5, 0.5, 2, joined=True)
    # One device a column: each lower unit's straps rise past the unit above it, so that
    # unit is of the same side (A B B A over A B B A; the centroids still coincide). With
    # B A A B below, SP and SN straps alternated 0.3 um apart over both rows: 280 fF from
    # SP to SN in the core's extraction (design notes).
    rows = [["D", "A", "B", "B", "A", "D"], ["D", "A", "B", "B", "A", "D"]]
    row_y = [0.0, -10.0]
    # x of each unit's left edge; the axis of symmetry is x = 0
    xs, width = draw.row_positions([(dummy if k == "D" else unit).width for k in rows[0]], UNIT_GAP)
    half = width / 2
    tx = round(half + 3, 3)            # ties' half length
    xr = round(tx + 3, 3)              # risers' inner edge, each side
    net = {"A": "SP", "B": "SN"}
    top = row_y[0] + unit.height
    bottom = row_y[1] - 0.72
    H = LINE_H
    # SP's line stops short on the right and SN's on the left, where the other's riser falls.
    # SP's line sits 3 um above SN's, so SP's 108 straps are each 3 um longer: a side-to-side
    # difference in wire capacitance that only the extraction (not run yet) will size.
    lines = {"SN": (-xr + 1.5, top + 3, xr + RISER_W, top + 3 + H),
             "SP": (-xr - RISER_W, top + 4 + H, xr - 1.5, top + 4 + 2 * H),
             "VTUNE": (-half, bottom - 3 - H, half, bottom - 3)}
    lines = {k: tuple(round(v, 3) for v in b) for k, b in lines.items()}
    for box in lines.values():
        metal(cell, 4, box)
    # ties: above row 0, between the rows, below row 1, joined on Metal2 at both ends down
    # past VTUNE's line to a Via2/3 and a Metal4 lead to the bottom edge: VSS
    ties = [(top + 0.8, top + 1.8), (row_y[1] + unit.height + 1.2, row_y[0] - 0.72 - 1.2), (bottom - 2.0, bottom - 1.0)]
    vss_y = round(lines["VTUNE"][1] - 2 - H, 3)
    ties, bars = draw.tie_rows(cell, [(f"var_tie{k}", (-tx, round(y0, 3), tx, round(y1, 3)))
                                      for k, (y0, y1) in enumerate(ties)], bar=(0.3, 0.8), inset=0.2, bottom=vss_y)
    vss_pads = []
    for side, bar in zip((-1, 1), bars):
        px = bar[0] if side < 0 else round(bar[2] - 2, 3)
        pad = (px, vss_y, round(px + 2, 3), round(vss_y + H, 3))
        via(cell, 2, 4, pad)
        vss_pads.append(pad)
    # units and their straps: a unit's slots alternate row 0 and row 1; in each slot the
    # source/drain strap rises and, below it, the gate strap falls (their spans do not meet)
    for r, (kinds, y) in enumerate(zip(rows, row_y)):
        for kind, x0 in zip(kinds, xs):
            mos = dummy if kind == "D" else unit
            draw.place(cell, mos.cell, round(x0, 3), y)
            g = [round(v + o, 3) for v, o in zip(mos.g, (x0, y, x0, y))]
            sd = [round(v + o, 3) for v, o in zip(mos.sd, (x0, y, x0, y))]
            if kind == "D":
                # dummy: gate and source/drain joined on Metal2 at its side, taken to the tie
                # above it (row 0) or between the rows (row 1): all VSS
                tie = ties[0] if r == 0 else ties[1]
                bar = (g[0], min(g[1], tie[1]), round(g[0] + 0.6, 3), max(sd[3], tie[3]))
                metal(cell, 2, bar)
                draw._cuts(cell, 1, bar[0], tie[1] + 0.2, bar[2], tie[3] - 0.2)
                continue
            n = int((mos.width - 1.2 - STRAP_W) // (2 * STRAP_P)) + 1
            for k in range(n):
                sx = round(x0 + 0.6 + (2 * k + r) * STRAP_P, 3)
                strap(cell, sx, STRAP_W, [(sd, 2), (lines[net[kind]], 4)])
                strap(cell, sx, STRAP_W, [(g, 2), (lines["VTUNE"], 4)])
    # bias resistors, mirrored under the array: segment 0 under its riser (SP or SN end),
    # joined by Metal1 at alternate ends; the last segment's bottom is VBV
    seg = draw.pcell("rppd", "var_rseg", w="0.5u", l=f"{SEG_L}u")
    ry = round(vss_y - 2.5 - SEG_L - 0.43, 3)
    vbv_y1 = round(ry - 0.53 - 2.5, 3)
    vbv = (None, round(vbv_y1 - H, 3), None, vbv_y1)
    ends = []
    for side, node in ((-1, "SP"), (1, "SN")):
        rcx = side * (xr + RISER_W / 2)           # segment 0's centre, under the riser
        cxs = [round(rcx - side * k * SEG_P, 3) for k in range(SEG_N)]
        for cx in cxs:
            draw.place(cell, seg, round(cx - 0.25, 3), ry)
        for k in range(SEG_N - 1):
            a, b = sorted((cxs[k], cxs[k + 1]))
            if k % 2 == 0:       # bottom heads
                metal(cell, 1, (round(a - 0.23, 3), round(ry - 0.43, 3), round(b + 0.23, 3), round(ry - 0.13, 3)))
            else:                # top heads
                metal(cell, 1, (round(a - 0.23, 3), round(ry + SEG_L + 0.13, 3), round(b + 0.23, 3), round(ry + SEG_L + 0.43, 3)))
        # the node's end: a pad 0.46 x 0.4 (Metal2/3 minimum area) up to Metal4, the riser
        c0 = cxs[0]
        hi = (round(c0 - 0.23, 3), round(ry + SEG_L + 0.13, 3), round(c0 + 0.23, 3), round(ry + SEG_L + 0.53, 3))
        via(cell, 1, 4, hi)
        # VBV's end: a pad up to Metal3, down to the VBV line
        cn = cxs[-1]
        lo = (round(cn - 0.23, 3), round(ry - 0.53, 3), round(cn + 0.23, 3), round(ry - 0.13, 3))
        via(cell, 1, 3, lo)
        metal(cell, 3, (lo[0], vbv[1], lo[2], lo[3]))
        ends.append((hi, lo))
    vbv = (ends[0][1][0], vbv[1], ends[1][1][2], vbv[3])
    metal(cell, 3, vbv)
    lines["VBV"] = vbv
    # coupling caps, mirrored: XCV1 (LP top plate, SP bottom) left, XCV2 (LN, SN) right;
    # two units stacked a side, the upper one's top level with SP's line
    cc = draw.pcell("cmim", "var_cc", w=f"{CAP_W}u", l=f"{CAP_W}u")
    tm1 = shapes(cc, METAL[6])[0]
    m5 = shapes(cc, METAL[5])[0]
    y_up = round(lines["SP"][3] - CAP_W, 3)
    y_lo = round(y_up - CAP_GAP - CAP_W, 3)
    y_bottom = round(y_lo + m5[1], 3)          # the block's bottom edge: the lower caps' Metal5
    y_top = round(y_up + m5[3] + 2, 3)         # and its top edge: the tank leads
    risers = {}
    ports = {}
    for side, node, tank in ((-1, "SP", "LP"), (1, "SN", "LN")):
        rx0 = -xr - RISER_W if side < 0 else xr
        edge = rx0 - 3 if side < 0 else rx0 + RISER_W + 3      # the caps' Metal5 edge nearest
        cx = round(edge - m5[2] if side < 0 else edge - m5[0], 3)
        taps = []
        for cy in (y_up, y_lo):
            draw.place(cell, cc, cx, cy)
            # bottom plate: a Metal5 tab at the unit's middle to a Via4 on the riser
            mid = cy + CAP_W / 2
            tab = (min(edge, rx0) - (1 if side < 0 else 0), mid - H, max(edge, rx0 + RISER_W) + (1 if side > 0 else 0), mid + H)
            tab = tuple(round(v, 3) for v in tab)
            metal(cell, 5, tab)
            draw._cuts(cell, 4, round(rx0, 3), tab[1], round(rx0 + RISER_W, 3), tab[3])
            taps.append(tab)
        riser = (round(rx0, 3), taps[1][1], round(rx0 + RISER_W, 3), lines[node][3])
        metal(cell, 4, riser)
        risers[node] = riser
        # top plates: joined by a TopMetal1 bar at the outer side; the tank lead rises from the
        # upper unit's middle to the top edge
        ox = cx + tm1[0] if side < 0 else cx + tm1[2] - 4
        metal(cell, 6, (round(ox, 3), round(y_lo + tm1[3] - 2, 3), round(ox + 4, 3), round(y_up + tm1[1] + 2, 3)))
        lead = (round(cx + CAP_W / 2 - 2, 3), round(y_up + tm1[3] - 2, 3), round(cx + CAP_W / 2 + 2, 3), y_top)
        metal(cell, 6, lead)
        ports[tank] = (6, (lead[0], round(y_top - 2, 3), lead[2], y_top))
    # the risers reach the resistors' node ends
    for node, (hi, lo) in zip(("SP", "SN"), ends):
        r = risers[node]
        if hi[1] < r[1]:
            metal(cell, 4, (r[0], hi[1], r[2], r[1]))
        metal(cell, 4, (min(r[0], hi[0]), hi[1], max(r[2], hi[2]), hi[3]))
    # bottom leads on Metal4: VTUNE on the axis, VBV beside it, VSS at both ends
    vt = (-1.0, y_bottom, 1.0, lines["VTUNE"][1])
    metal(cell, 4, vt)
    ports["VTUNE"] = (4, (vt[0], y_bottom, vt[2], round(y_bottom + 2, 3)))
    vb = (4.0, vbv[1], 6.0, vbv[3])
    via(cell, 3, 4, vb)
    metal(cell, 4, (4.0, y_bottom, 6.0, vbv[3]))
    ports["VBV"] = (4, (4.0, y_bottom, 6.0, round(y_bottom + 2, 3)))
    pad = vss_pads[0]
    metal(cell, 4, (pad[0], y_bottom, pad[2], pad[3]))
    metal(cell, 4, (vss_pads[1][0], y_bottom, vss_pads[1][2], vss_pads[1][3]))
    ports["VSS"] = (4, (pad[0], y_bottom, pad[2], round(y_bottom + 2, 3)))
    lines.update(risers)
    return cell, lines, ports, width


if __name__ == "__main__":
    import sys
    cell, lines, ports, width = draw_varactor()
    for name, (n, box) in ports.items():
        label(cell, n, box, name)
    lib = gdstk.Library()
    lib.add(cell, *cell.dependencies(True))
    lib.write_gds(sys.argv[1])
