# bandbank: the one-bit band bank of spice/bandbank.spice, drawn.
# One row on the axis: pull-down XMP1, the switch XMS (75 fingers of 4 um), pull-down XMP2,
# all gated by BAND, with ties above and below. The bank caps stand mirrored at the sides
# (XCB1 LP to BP on the left, XCB2 LN to BN on the right), the fixed cap XCFIX on the axis
# above the row, and the off-state resistors XRM1 and XRM2 run mirrored under everything,
# their outer heads on BP and BN, their inner heads joined at VBMID on the axis.
import gdstk

import draw
from draw import metal, via, strap, label

GAP = 3.0                    # between the row's devices
CAP = 43.9                   # XCB1, XCB2 (2.88 pF a side)
FIX = 17.2                   # XCFIX


def draw_bandbank():
    cell = gdstk.Cell("bandbank")
    sw = draw.Mos("bank_sw", 4, 0.13, 75)
    pd = draw.Mos("bank_pd", 2, 0.13, 1)
    xs = {"XMS": -sw.width / 2, "XMP1": -sw.width / 2 - GAP - pd.width, "XMP2": sw.width / 2 + GAP}
    devs = {"XMS": sw, "XMP1": pd, "XMP2": pd}
    term = {}
    for name, x in xs.items():
        x = round(x, 3)
        draw.place(cell, devs[name].cell, x, 0)
        m = devs[name]
        term[name] = {k: tuple(round(v + o, 3) for v, o in zip(getattr(m, k), (x, 0, x, 0))) for k in "gsd"}
    # one Metal2 gate line under the row: BAND
    band2 = (term["XMP1"]["g"][0], -0.72, term["XMP2"]["g"][2], -0.22)
    metal(cell, 2, band2)
    x_in = round(sw.width / 2 + GAP + pd.width + 6, 3)      # inner edge of the bank caps' MIM
    reach = round(x_in + CAP + 30, 3)
    res_l = 95.0
    # Metal4 lines
    lines = {"BP": (-(res_l + 3), 6.0, sw.width / 2 + 1, 7.0), "BN": (-sw.width / 2 - 1, 8.0, res_l + 3, 9.0),
             "BAND": (-sw.width / 2 - 8.5, -4.0, sw.width / 2 + 8.5, -3.0),
             "VSS": (-sw.width / 2 - 8.5, -6.0, sw.width / 2 + 8.5, -5.0)}
    lines = {k: tuple(round(v, 3) for v in b) for k, b in lines.items()}
    for box in lines.values():
        metal(cell, 4, box)
    # ties above and below the row, joined at their ends on Metal2 and strapped to VSS
    tx = round(xs["XMP2"] + pd.width + 3.5, 3)   # clear of the pull-downs' drain straps
    ties, _ = draw.tie_rows(cell, [("bank_tie0", (-tx, 4.6, tx, 5.4)), ("bank_tie1", (-tx, -2.4, tx, -1.6))],
                            bar=(0.1, 0.6), inset=0.1)
    # straps: switch drains to BP, sources to BN; pull-downs' drains to BP / BN, sources
    # to VSS; every gate to BAND
    for k in range(6):
        x = round(xs["XMS"] + 2 + k * 6.2, 3)
        strap(cell, x, 0.5, [(term["XMS"]["d"], 2), (lines["BP"], 4)])
        strap(cell, round(x + 1.2, 3), 0.5, [(term["XMS"]["s"], 2), (lines["BN"], 4)])
        strap(cell, round(x + 2.4, 3), 0.5, [(band2, 2), (lines["BAND"], 4)])
    for name, drain in (("XMP1", "BP"), ("XMP2", "BN")):
        x = round(xs[name] + 0.15, 3)
        t = term[name]
        # the pull-down is 0.81 um wide: its drain rises beside it, its source falls
        d = (round(x - 1.4, 3), t["d"][1], t["d"][2], t["d"][3]) if name == "XMP1" else (t["d"][0], t["d"][1], round(t["d"][2] + 1.4, 3), t["d"][3])
        metal(cell, 2, d)
        sx = round(x - 1.4, 3) if name == "XMP1" else round(t["d"][2] + 0.9, 3)
        strap(cell, sx, 0.5, [(d, 2), (lines[drain], 4)])
        s = (t["s"][0], t["s"][1], t["s"][2], t["s"][3])
        strap(cell, round(s[0] + 0.15, 3), 0.5, [(s, 2), (lines["VSS"], 4)])
    for bar_x in (-tx + 0.15, tx - 0.65):
        strap(cell, round(bar_x, 3), 0.5, [((round(bar_x, 3), ties[1][1], round(bar_x + 0.5, 3), ties[0][3]), 2), (lines["VSS"], 4)])
    # bank caps, mirrored: bottom plate tab and Via4 onto BP / BN, top plate is the port
    cb = draw.pcell("cmim", "bank_cb", w=f"{CAP}u", l=f"{CAP}u")
    cy = -7.0
    for side, node, port in ((-1, "BP", "LP"), (1, "BN", "LN")):
        cx = round(-x_in - CAP if side < 0 else x_in, 3)
        draw.place(cell, cb, cx, cy)
        edge = cx + CAP + 0.6 if side < 0 else cx - 0.6
        line = lines[node]
        tab = (round(min(edge, edge - side * 3), 3), line[1], round(max(edge, edge - side * 3), 3), line[3])
        metal(cell, 5, tab)
        draw._cuts(cell, 4, max(tab[0], line[0]), line[1], min(tab[2], line[2]), line[3])
        top = (round(cx - 0.04, 3), round(cy - 0.04, 3), round(cx + CAP + 0.04, 3), round(cy + CAP + 0.04, 3))
        mid = ((top[0] + top[2]) / 2, (top[1] + top[3]) / 2)
        lines[port] = tuple(round(v, 3) for v in (mid[0] - 2, mid[1] - 2, mid[0] + 2, mid[1] + 2))  # a pin inside the plate
    # fixed cap on the axis: top plate (LP) to the left cap's top plate, bottom plate (LN)
    # out to the right by a Metal5 tab and TopVia1, then to the right cap's top plate
    cf = draw.pcell("cmim", "bank_cfix", w=f"{FIX}u", l=f"{FIX}u")
    fy = 14.0
    draw.place(cell, cf, -FIX / 2, fy)
    metal(cell, 6, (round(-x_in - 5, 3), fy + 6, -FIX / 2 + 5, fy + 8))   # 5 um into each plate
    metal(cell, 5, (FIX / 2 + 0.6 - 0.1, fy + 12, FIX / 2 + 5.6, fy + 14))
    via(cell, 5, 6, (FIX / 2 + 2.6, fy + 12, FIX / 2 + 5.6, fy + 14))
    metal(cell, 6, (FIX / 2 + 2.6, fy + 12, round(x_in + 5, 3), fy + 14))
    # off-state resistors under everything, mirrored; inner heads join at VBMID
    rm = draw.pcell("rppd", "bank_rm", w="0.5u", l=f"{res_l}u")
    yr = -11.0
    heads = {}
    for side, node in ((-1, "BP"), (1, "BN")):
        if side < 0:
            draw.place(cell, rm, -1.5, yr, rotation=1.5707963267948966)
            inner = (-1.5 + 0.13, yr + 0.02, -1.5 + 0.43, yr + 0.48)
            outer = (-1.5 - res_l - 0.43, yr + 0.02, -1.5 - res_l - 0.13, yr + 0.48)
        else:
            draw.place(cell, rm, 1.5, yr + 0.5, rotation=-1.5707963267948966)
            inner = (1.5 - 0.43, yr + 0.02, 1.5 - 0.13, yr + 0.48)
            outer = (1.5 + res_l + 0.13, yr + 0.02, 1.5 + res_l + 0.43, yr + 0.48)
        # pads 0.4 x 0.46 (the Metal2/3 minimum area), away from the body
        grow = -0.1 if side < 0 else 0.1
        inner = (min(inner[0], inner[0] - grow), inner[1], max(inner[2], inner[2] - grow), inner[3])
        outer = (min(outer[0], outer[0] + grow), outer[1], max(outer[2], outer[2] + grow), outer[3])
        inner = tuple(round(v, 3) for v in inner)
        outer = tuple(round(v, 3) for v in outer)
        via(cell, 1, 3, outer)
        metal(cell, 3, (outer[0], outer[1], outer[2], lines[node][3]))
        draw._cuts(cell, 3, outer[0], lines[node][1], outer[2], lines[node][3])
        via(cell, 1, 4, inner)
        heads[side] = inner
    vbmid = (heads[-1][0], heads[-1][1], heads[1][2], heads[1][3])
    metal(cell, 4, vbmid)
    lines["VBMID"] = vbmid
    return cell, lines


LEVEL = {"LP": 6, "LN": 6}


if __name__ == "__main__":
    import sys
    cell, lines = draw_bandbank()
    for name in ("LP", "LN", "BAND", "VBMID", "VSS"):
        label(cell, LEVEL.get(name, 4), lines[name], name)
    lib = gdstk.Library()
    lib.add(cell, *cell.dependencies(True))
    lib.write_gds(sys.argv[1])
