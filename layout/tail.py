# tail: the NMOS tail of spice/tail.spice, drawn.
# XMT (84 fingers of 10 um, L 1.1 um) and XMT2 (77 fingers) are 23 units of 7 fingers in
# one row, interdigitated A B A ... B A (12 A = XMT, 11 B = XMT2, A at both ends and the
# centre) with a 2-finger dummy at each row end whose gate, source and drain are VSS.
# Substrate ties run above and below the row. The drains rise on Metal3 straps to the TAIL
# line above; the sources and gates fall to the S1, S2 and G lines below. Beside the row on
# the right: the degeneration resistors XRS1, XRS2 with the standby switches above them
# (XMSE1 over XRS1, XMSB2 over XRS2 with XMSE2 beside it, in series), and the gate filter
# resistor XRF. Below: the filter capacitor XCF as 4 x 6 units (m=24 in the schematic) and
# the drain shunt XCD. TAIL leaves at the left edge, VSS, ENT, BAND and VBT at the right,
# all on Metal4.
import gdstk

import draw
from draw import metal, via, strap, label

UNIT_GAP = 1.2      # between units' actives, as in the pair
STRAP_W = 0.5       # Metal3 straps
CAP = 69.0          # XCF unit: 24 x 69^2 um^2 = 114,264 um^2, 172 pF (the PCell refuses over 8 pF)
NX, NY = 4, 6       # XCF's units: 4 columns, 6 rows (m=24 in the schematic)
RF_L = 12           # XRF: 1 x 12 um, 3.1 kohm
CAP_GAP = 4.0       # between MIMs: Metal5 plates 2.8 apart, TopMetal1 plates 4.97


def _at(box, x, y):
    return tuple(round(v + o, 3) for v, o in zip(box, (x, y, x, y)))


def _r(*v):
    return tuple(round(a, 3) for a in v)


def draw_tail():
    cell = gdstk.Cell("tail")
    unit = draw.Mos("tail_unit", 10, 1.1, 7)
    dummy = draw.Mos("tail_dummy", 10, 1.1, 2)
    kinds = ["D"] + ["A" if k % 2 == 0 else "B" for k in range(23)] + ["D"]
    # x of each unit's left edge from 0; row_r: the right end of the row's actives
    xs, row_r = draw.row_positions([(dummy if k == "D" else unit).width for k in kinds], UNIT_GAP, centre=False)
    # the right-hand part: columns A (XRS1, XMSE1), B (XRS2, XMSB2), C (XMSE2), D (XRF)
    se1 = draw.Mos("tail_se1", 4, 0.13, 24)
    sw2 = draw.Mos("tail_sw2", 4, 0.13, 44)
    colA = round(row_r + 6, 3)
    colB = round(colA + se1.width + 4, 3)
    colC = round(colB + sw2.width + 2, 3)      # XMSB2's source meets XMSE2's drain in the gap
    colD = round(colC + sw2.width + 5, 3)
    right = round(colD + 3 * 2.4 + 2, 3)       # the block's right edge
    left = -3.0
    lines = {}
    # Metal4 lines. Above the row: TAIL (2 um: 2.3 mA), reaching past the ties' implant to
    # the block's left edge. Below: S1, S2, G.
    lines["TAIL"] = (left - 0.1, 13.0, round(row_r + 2, 3), 15.0)
    lines["S1"] = (-1.0, -5.5, round(colA + 12.5, 3), -4.0)
    lines["S2"] = (-1.0, -7.5, round(colB + 11.5, 3), -6.0)
    lines["G"] = (-1.0, -9.5, round(colD + 1.5, 3), -8.5)
    # Above the right-hand part: VSS, ENT, BAND, VBT, each ending at the right edge
    rx0 = round(colA - 1, 3)
    lines["VSS"] = (rx0, 16.5, right, 18.0)
    lines["ENT"] = (rx0, 19.0, right, 20.0)
    lines["BAND"] = (rx0, 21.0, right, 22.0)
    lines["VBT"] = (round(colD - 1, 3), 23.0, right, 24.0)
    for box in lines.values():
        metal(cell, 4, box)
    # ties: above the row and the switches, below the row (every N+ within 5 um of one),
    # joined on Metal2 at the left end; a Metal4 spine from there down to the caps
    hi = (left, 10.8, round(colC + sw2.width + 2, 3), 11.8)
    lo = (left, -2.72, round(row_r + 3, 3), -1.72)
    _, (bar,) = draw.tie_rows(cell, [("tail_tie_hi", hi), ("tail_tie_lo", lo)], bar=(0.3, 0.8), inset=0.2, ends=(-1,))
    # the tail units and their straps: 7 slots a unit, 1.5 um apart
    for kind, x0 in zip(kinds, xs):
        mos = dummy if kind == "D" else unit
        draw.place(cell, mos.cell, round(x0, 3), 0)
        g, s, d = _at(mos.g, x0, 0), _at(mos.s, x0, 0), _at(mos.d, x0, 0)
        if kind == "D":
            # dummy: gate, source and drain joined on Metal2 at its side, to the tie above
            b = (g[0], g[1], round(g[0] + 0.6, 3), hi[3])
            metal(cell, 2, b)
            draw._cuts(cell, 1, b[0], hi[1] + 0.2, b[2], hi[3] - 0.2)
            continue
        src = "S1" if kind == "A" else "S2"
        slots = [round(x0 + 0.6 + 1.5 * k, 3) for k in range(7)]
        for k in (0, 3, 6):                     # drains up
            strap(cell, slots[k], STRAP_W, [(d, 2), (lines["TAIL"], 4)])
        for k in (1, 4, 5):                     # sources down
            strap(cell, slots[k], STRAP_W, [(s, 2), (lines[src], 4)])
        strap(cell, slots[2], STRAP_W, [(g, 2), (lines["G"], 4)])   # gate down
    # degeneration resistors (columns A, B), body y 0 to 3.6: the lower head is the source
    # side (straps down to S1, S2), the upper head the switch side (straps up to its drain)
    sw_y = 6.0                                 # switch actives 6 to 10, 0.8 under the tie
    for name, cx, w, src in (("tail_rs1", colA, 12, "S1"), ("tail_rs2", colB, 11, "S2")):
        rs = draw.pcell("rppd", name, w=f"{w}u", l="3.6u")
        draw.place(cell, rs, cx, 0)
        pl = _r(cx + 0.02, -0.53, cx + w - 0.02, -0.13)     # 0.4 tall: Metal2 area
        ph = _r(cx + 0.02, 3.73, cx + w - 0.02, 4.13)
        via(cell, 1, 2, pl)
        via(cell, 1, 2, ph)
        sw = se1 if src == "S1" else sw2
        d = _at(sw.d, cx, sw_y)
        for k in range(0, w - 1, 2):          # the even slots: the switch's own straps take the odd
            xk = round(cx + 0.5 + k, 3)
            strap(cell, xk, STRAP_W, [(pl, 2), (lines[src], 4)])
            strap(cell, xk, STRAP_W, [(ph, 2), (d, 2)])
    # the switches: XMSE1 (column A) and XMSB2 (B) above the resistors, XMSE2 (C)
    draw.place(cell, se1.cell, colA, sw_y)
    draw.place(cell, sw2.cell, colB, sw_y)
    draw.place(cell, sw2.cell, colC, sw_y)
    a_g, a_s = _at(se1.g, colA, sw_y), _at(se1.s, colA, sw_y)
    b_g, b_s = _at(sw2.g, colB, sw_y), _at(sw2.s, colB, sw_y)
    c_g, c_s, c_d = _at(sw2.g, colC, sw_y), _at(sw2.s, colC, sw_y), _at(sw2.d, colC, sw_y)
    # E3: XMSB2's source line and XMSE2's drain line meet on a Metal2 bar in the gap
    gx = round(b_s[2] + 0.6, 3)
    metal(cell, 2, (b_s[2], b_s[1], round(gx + 0.6, 3), b_s[3]))
    metal(cell, 2, (gx, b_s[1], round(gx + 0.6, 3), c_d[3]))
    metal(cell, 2, (gx, c_d[1], c_d[0], c_d[3]))
    # gates and sources up (the straps cross the device's other lines with no via)
    for x0, g, s, gate, n in ((colA, a_g, a_s, "ENT", se1.width), (colB, b_g, None, "BAND", sw2.width),
                              (colC, c_g, c_s, "ENT", sw2.width)):
        pitch = 1.0
        nslot = int((n - 1.0) // pitch)
        slots = [round(x0 + 0.5 + pitch * k, 3) for k in range(nslot)]
        for k, xk in enumerate(slots):
            if k % 4 == 1:
                strap(cell, xk, STRAP_W, [(g, 2), (lines[gate], 4)])
            elif k % 4 == 3 and s is not None:
                strap(cell, xk, STRAP_W, [(s, 2), (lines["VSS"], 4)])
    # the tie above joined to the VSS line at its right end
    tv = (round(hi[2] - 1.2, 3), hi[1] + 0.1, round(hi[2] - 0.3, 3), hi[3] - 0.1)
    via(cell, 1, 2, tv)
    strap(cell, tv[0], 0.9, [(tv, 2), (lines["VSS"], 4)])
    # gate filter resistor XRF (column D): one straight 1 x 12 um segment; its lower head to
    # G, its upper head to VBT
    rf = draw.pcell("rppd", "tail_rf", w="1u", l=f"{RF_L}u")
    ry = -2.0
    sx = colD
    draw.place(cell, rf, sx, ry)
    pg = _r(sx + 0.02, ry - 0.53, sx + 0.98, ry - 0.13)
    via(cell, 1, 2, pg)
    strap(cell, pg[0], 0.96, [(pg, 2), (lines["G"], 4)])
    pv = _r(sx + 0.02, ry + RF_L + 0.13, sx + 0.98, ry + RF_L + 0.53)
    via(cell, 1, 2, pv)
    strap(cell, pv[0], 0.96, [(pv, 2), (lines["VBT"], 4)])
    # capacitors below: XCF 4 x 6 units (top plate G), XCD to their right (top plate TAIL)
    cf = draw.pcell("cmim", "tail_cf", w=f"{CAP}u", l=f"{CAP}u")
    cd = draw.pcell("cmim", "tail_cd", w="60u", l="60u")
    pitch = CAP + CAP_GAP
    ytop = -14.0
    tm = {c: draw.shapes(c, draw.METAL[6])[0] for c in (cf, cd)}   # each PCell's top plate
    origins = {}
    for i in range(NX):
        for j in range(NY):
            cx, cy = round(i * pitch, 3), round(ytop - CAP - j * pitch, 3)
            draw.place(cell, cf, cx, cy)
            origins[(i, j)] = (cx, cy)
    dx, dy = round(NX * pitch, 3), round(ytop - 60, 3)
    draw.place(cell, cd, dx, dy)
    t = tm[cf]
    # XCF's top plates joined on TopMetal1 (4 um bridges), bottom plates on Metal5 (3 um)
    for (i, j), (cx, cy) in origins.items():
        mid_x, mid_y = cx + CAP / 2, cy + CAP / 2
        if i < NX - 1:
            metal(cell, 6, _r(cx + t[2] - 1, mid_y - 2, cx + pitch + t[0] + 1, mid_y + 2))
            metal(cell, 5, _r(cx + CAP, cy + 10, cx + pitch, cy + 13))
        if j < NY - 1:
            metal(cell, 6, _r(mid_x - 2, cy - pitch + t[3] - 1, mid_x + 2, cy + t[1] + 1))
            metal(cell, 5, _r(cx + 10, cy - CAP_GAP, cx + 13, cy))
    # XCD's bottom plate joined to XCF's (top right unit)
    cx, cy = origins[(NX - 1, 0)]
    metal(cell, 5, _r(cx + CAP, cy + 10, dx, cy + 13))
    # G: a TopMetal1 tab from the top-left unit up to a TopVia1 and Via4 on the G line
    cx, cy = origins[(0, 0)]
    gx0 = round(cx + CAP / 2 - 1, 3)
    gl = lines["G"]
    metal(cell, 6, _r(gx0, cy + t[3] - 1, gx0 + 2, gl[3] + 0.5))
    via(cell, 4, 6, _r(gx0, gl[1] - 0.5, gx0 + 2, gl[3] + 0.5))
    # TAIL: a TopMetal1 run from XCD's top plate up past the S and G lines, then left to
    # where the TAIL line ends (XCD stands right of it), up onto the line
    td = tm[cd]
    tx0 = round(dx + 30 - 1, 3)
    tl = lines["TAIL"]
    jx = round(tl[2] - 8, 3)
    metal(cell, 6, _r(tx0, dy + td[3] - 1, tx0 + 2, 11.0))
    metal(cell, 6, _r(jx, 9.0, tx0 + 2, 11.0))
    metal(cell, 6, _r(jx, 9.0, jx + 2, tl[3]))
    via(cell, 4, 6, _r(jx, tl[1], jx + 2, tl[3]))
    # VSS to the bottom plates: the Metal4 spine from the tie bar down, a Metal5 tab left
    cx, cy = origins[(0, 0)]
    spine = (bar[0], round(cy + 40, 3), bar[2], lo[3])
    metal(cell, 4, spine)
    via(cell, 2, 4, (bar[0], lo[1], bar[2], lo[3]))
    tab = _r(bar[0], cy + 40, cx, cy + 43)
    metal(cell, 5, tab)
    draw._cuts(cell, 4, bar[0], cy + 40, bar[2], cy + 43)
    # ... and XCD's bottom plate straight to the VSS line on a 6 um Metal5 run: 29 squares at
    # 88 mohm (the kit's magic extraction deck), 2.5 ohm against the shunt's 15 ohm at 2 GHz;
    # through the ties' Metal1 (110 mohm, 1 um wide, 360 um) it would be about 40 ohm
    xr = round(right - 6.5, 3)
    vl = lines["VSS"]
    metal(cell, 5, _r(dx + 60, dy + 40, xr + 6, dy + 46))
    metal(cell, 5, _r(xr, dy + 40, xr + 6, vl[3]))
    draw._cuts(cell, 4, xr, vl[1], xr + 6, vl[3])
    return cell, lines, (left, round(ytop - CAP - (NY - 1) * pitch - 0.6, 3), right, lines["VBT"][3])


if __name__ == "__main__":
    import sys
    cell, lines, outline = draw_tail()
    for name in ("TAIL", "VBT", "BAND", "ENT", "VSS"):
        label(cell, 4, lines[name], name)
    lib = gdstk.Library()
    lib.add(cell, *cell.dependencies(True))
    lib.write_gds(sys.argv[1])
