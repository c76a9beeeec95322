# core: the drawn core of spice/core.spice (pair, varactor, band bank, tail, buffer).
# The blocks stand on one axis, top to bottom: varactor, band bank, buffer, pair, tail.
# LP and LN run as two mirrored TopMetal2 trunks 4 um wide at x = -37.71 and +37.71 from
# the header above the varactor (where the coil lands) down to the pair, with a TopVia2
# onto each block's tank pin. Between the blocks, channels carry the bias, control and
# output lines on Metal4 to the core's left and right edges; TAIL and the pair's VB drop
# on Metal5 at the axis; BAND runs from the bank down the right side on Metal3 to the
# tail. A substrate tie ring with Metal2 over it holds every block's VSS. Every port of
# the core is labelled in the top cell: LP and LN on TopMetal2 at the top, the others on
# Metal4 at the ring, VSS on the ring's Metal2.
import gdstk

import draw
from draw import metal, via, label, _cuts
from bandbank import draw_bandbank
from cmlbuf import draw_cmlbuf
from pair import draw_pair
from tail import draw_tail
from varactor import draw_varactor

TRUNK = (35.71, 39.71)    # |x| of the LP/LN trunks: over the buffer's tank pins
RING_X = 190.0            # the ring's outer edge, |x|
RING_W = 2.0
EDGE = RING_X             # port lines end at the ring's outer edge


def _at(box, x, y):
    return tuple(round(v + o, 3) for v, o in zip(box, (x, y, x, y)))


def _r(*v):
    return tuple(round(a, 3) for a in v)


def _stack_on_line(cell, line, x0, x1):
    """A tank tap from a Metal4 line to TopMetal2: Via4 cuts within the line, then Metal5,
    TopMetal1 and TopMetal2 pads 4 um tall rising from the line, so that the Metal4 stays
    the line's own and never reaches the other tank line."""
    y0, y1 = line[1], line[3]
    _cuts(cell, 4, x0, y0, x1, y1)
    pad = _r(x0, y0, x1, y0 + 4)
    for n in (5, 6, 7):
        metal(cell, n, pad)
    _cuts(cell, 5, *pad)
    _cuts(cell, 6, *pad)
    return pad


def _tv2(cell, box):
    """TopVia2 cuts with TopMetal1 and TopMetal2 pads over box."""
    metal(cell, 6, box)
    metal(cell, 7, box)
    _cuts(cell, 6, *box)


def _drop(cell, x0, x1, top_line, bottom_line):
    """A vertical on Metal5 from a Metal4 line above to one below, a Via4 at each end."""
    metal(cell, 5, (x0, bottom_line[1], x1, top_line[3]))
    for line in (top_line, bottom_line):
        _cuts(cell, 4, x0, line[1], x1, line[3])


def draw_core():
    cell = gdstk.Cell("core")
    ports = {}                   # name: (metal, box)
    vss_lines = []               # Metal4 lines that end on the ring: (box, side)

    # --- varactor at the top, its tank leads up to the TopMetal2 header
    var, vlines, vports, _ = draw_varactor()
    draw.place(cell, var, 0, 0)
    head = (15.6, 19.6)
    for side, node in ((-1, "LP"), (1, "LN")):
        lead = vports[node][1]                       # TopMetal1, its top at y = 15.6
        pad = _r(lead[0], head[0], lead[2], head[1])
        _tv2(cell, pad)
        inner = TRUNK[0] * side
        outer = TRUNK[1] * side
        metal(cell, 7, _r(min(lead[0], inner, outer), head[0], max(lead[2], inner, outer), head[1]))
        port = _r(lead[0], head[1], lead[2], 24.0)         # over the ring's top strip
        metal(cell, 7, port)
        ports[node] = (7, port)
    vb = -118.88                                     # the varactor's bottom edge
    vt = vports["VTUNE"][1]
    vv = vports["VBV"][1]
    # channel A: VSS out to both rings, VTUNE to the left edge, VBV to the right
    for k, pad in enumerate((vports["VSS"][1], _r(-vports["VSS"][1][2], vb, -vports["VSS"][1][0], vb + 2))):
        side = -1 if k == 0 else 1
        metal(cell, 4, _r(pad[0], -121.0, pad[2], vb))
        line = _r(-EDGE, -121.0, pad[2], -120.0) if side < 0 else _r(pad[0], -121.0, EDGE, -120.0)
        metal(cell, 4, line)
        vss_lines.append(line)
    metal(cell, 4, _r(vt[0], -123.0, vt[2], vb))
    ports["VTUNE"] = (4, _r(-EDGE, -123.0, vt[2], -122.0))
    metal(cell, 4, _r(vv[0], -123.0, vv[2], vb))
    ports["VBV"] = (4, _r(vv[0], -123.0, EDGE, -122.0))

    # --- band bank
    yb = -164.5
    bank, blines = draw_bandbank()
    draw.place(cell, bank, 0, yb)
    bl = {k: _at(v, 0, yb) for k, v in blines.items()}
    for side, node in ((-1, "LP"), (1, "LN")):
        pin = bl[node]
        _tv2(cell, pin)
        x_in = TRUNK[0] * side
        metal(cell, 7, _r(min(pin[0], x_in), pin[1], max(pin[2], x_in), pin[3]))
    # channel B: the bank's VSS (Metal5 down at x = -20) to the left ring, VBMID to the left
    # edge, BAND (Metal5 down at x = +20) to the right side and on down to the tail
    vss_b = _r(-EDGE, -177.0, -19.0, -176.0)
    metal(cell, 4, vss_b)
    _drop(cell, -21.0, -19.0, bl["VSS"], vss_b)
    vss_lines.append(vss_b)
    band_b = _r(19.0, -177.0, 186.0, -176.0)
    metal(cell, 4, band_b)
    _drop(cell, 19.0, 21.0, bl["BAND"], band_b)
    vm = bl["VBMID"]
    metal(cell, 4, _r(vm[0], -179.0, vm[2], vm[3]))
    ports["VBMID"] = (4, _r(-EDGE, -179.0, vm[2], -178.0))

    # --- buffer
    yu = -200.0
    buf, ulines = draw_cmlbuf()
    draw.place(cell, buf, 0, yu)
    ul = {k: _at(v, 0, yu) for k, v in ulines.items()}
    for node in ("LP", "LN"):
        _tv2(cell, ul[node])
    ports["VDD"] = (4, _r(-EDGE, ul["VDD"][1], ul["VDD"][0], ul["VDD"][3]))
    ports["OUTN"] = (4, _r(-EDGE, ul["OUTN"][1], ul["OUTN"][0], ul["OUTN"][3]))
    ports["OUTP"] = (4, _r(ul["OUTP"][2], ul["OUTP"][1], EDGE, ul["OUTP"][3]))
    # channel C: the buffer's VSS (Metal5 at x = -20) to the left ring, VBBUF (Metal5 at
    # x = +20) to the right edge, VB to the left edge and down to the pair's gate resistors
    vss_c = _r(-EDGE, -223.0, -19.0, -222.0)
    metal(cell, 4, vss_c)
    _drop(cell, -21.0, -19.0, ul["VSS"], vss_c)
    vss_lines.append(vss_c)
    vbb = _r(19.0, -223.0, EDGE, -222.0)
    _drop(cell, 19.0, 21.0, ul["VBBUF"], vbb)
    ports["VBBUF"] = (4, vbb)
    vbu = ul["VB"]
    metal(cell, 4, _r(vbu[0], -225.0, vbu[2], vbu[3]))
    vb_line = _r(-EDGE, -225.0, vbu[2], -224.0)
    ports["VB"] = (4, vb_line)

    # --- pair
    yp = -243.32
    pair, plines, _ = draw_pair()
    draw.place(cell, pair, 0, yp)
    pl = {k: _at(v, 0, yp) for k, v in plines.items()}
    bottoms = {}
    for side, node in ((-1, "LP"), (1, "LN")):
        x0, x1 = sorted((TRUNK[0] * side, TRUNK[1] * side))
        pad = _stack_on_line(cell, pl[node], x0, x1)
        bottoms[node] = pad[1]
    # the pair's VB: Metal5 at the axis from the VB line in channel C
    _drop(cell, -1.0, 1.0, _r(-1.0, -225.0, 1.0, -224.0), _r(-1.0, pl["VB"][1], 1.0, pl["VB"][3]))
    # the pair's VSS bars (Metal2, both ends of its ties) down on Metal3 to channel D
    vss_d = _r(-EDGE, -266.0, EDGE, -265.0)
    metal(cell, 4, vss_d)
    vss_lines.append(vss_d)
    bar = pl["VSS"]
    for x0, x1 in ((bar[0], bar[2]), (-bar[2], -bar[0])):
        foot = _r(x0, bar[1], x1, bar[1] + 0.8)
        _cuts(cell, 2, *foot)
        metal(cell, 3, _r(x0, vss_d[1], x1, foot[3]))
        _cuts(cell, 3, x0, vss_d[1], x1, vss_d[3])

    # --- the trunks: TopMetal2 from the header down to the pair's taps
    for side, node in ((-1, "LP"), (1, "LN")):
        x0, x1 = sorted((TRUNK[0] * side, TRUNK[1] * side))
        metal(cell, 7, _r(x0, bottoms[node], x1, head[1]))

    # --- tail, centred on the axis; TAIL on Metal5 at the axis from the pair
    xt, yt = -180.86, -293.0
    tail, tlines, toutline = draw_tail()
    draw.place(cell, tail, xt, yt)
    tl = {k: _at(v, xt, yt) for k, v in tlines.items()}
    _drop(cell, -2.0, 2.0, _r(-2.0, pl["TAIL"][1], 2.0, pl["TAIL"][3]), _r(-2.0, tl["TAIL"][1], 2.0, tl["TAIL"][3]))
    # the tail's right-hand lines out to the ring; BAND from the bank on Metal3 at x = 185
    for name in ("ENT", "BAND", "VBT"):
        box = _r(tl[name][0], tl[name][1], EDGE, tl[name][3])
        metal(cell, 4, box)
        ports[name] = (4, _r(EDGE - RING_W, box[1], EDGE, box[3]))
    metal(cell, 3, (185.0, tl["BAND"][1], 186.0, band_b[3]))
    for y0, y1 in ((band_b[1], band_b[3]), (tl["BAND"][1], tl["BAND"][3])):
        _cuts(cell, 3, 185.0, y0, 186.0, y1)
    vss_t = _r(tl["VSS"][0], tl["VSS"][1], EDGE, tl["VSS"][3])
    metal(cell, 4, vss_t)
    vss_lines.append(vss_t)

    # --- the substrate ring (ptap) with Metal2 over it, and each VSS line down onto it
    top, bottom = 22.0, round(yt + toutline[1] - 3.0, 3)
    strips = [("core_ring_t", -RING_X, top, RING_X, top + RING_W),
              ("core_ring_b", -RING_X, bottom - RING_W, RING_X, bottom),
              ("core_ring_l", -RING_X, bottom, -RING_X + RING_W, top),
              ("core_ring_r", RING_X - RING_W, bottom, RING_X, top)]
    for name, *box in strips:
        draw.ptap(cell, name, *_r(*box))
        metal(cell, 2, _r(*box))
        x0, y0, x1, y1 = box
        long_x = x1 - x0 > y1 - y0
        n = int((max(x1 - x0, y1 - y0) - 1) // 10)
        for k in range(n + 1):        # Via1 every 10 um along the strip
            c = (x0 if long_x else y0) + 0.5 + k * 10
            b = _r(c, y0 + 0.5, c + 1, y1 - 0.5) if long_x else _r(x0 + 0.5, c, x1 - 0.5, c + 1)
            _cuts(cell, 1, *b)
    for line in vss_lines:
        for xr in ((-RING_X, -RING_X + RING_W), (RING_X - RING_W, RING_X)):
            if line[0] <= xr[0] and line[2] >= xr[1]:
                via(cell, 2, 4, _r(xr[0], line[1], xr[1], line[3]))   # onto the ring's Metal2
    ports["VSS"] = (4, _r(EDGE - RING_W, vss_t[1], EDGE, vss_t[3]))
    # every port line drawn, then the pins at the ring's outer edge
    for name, (n, box) in ports.items():
        metal(cell, n, box)
    pins = {}
    for name, (n, box) in ports.items():
        if n == 4 and box[2] - box[0] > RING_W:
            box = _r(EDGE - RING_W, box[1], EDGE, box[3]) if box[2] >= EDGE else _r(-EDGE, box[1], -EDGE + RING_W, box[3])
        pins[name] = (n, box)
    return cell, pins


if __name__ == "__main__":
    import sys
    cell, pins = draw_core()
    for name, (n, box) in pins.items():
        label(cell, n, box, name)
    lib = gdstk.Library()
    lib.add(cell, *cell.dependencies(True))
    lib.write_gds(sys.argv[1])
