# samegds: do two drawings of a block hold the same shapes? For a change to the drawing
# code that must move nothing (a tidy-up):
#   python layout/samegds.py OLD.gds NEW.gds [--top CELL]
# Each top cell is flattened; on every (layer, datatype) of either file the two sets of
# polygons are XORed (gdstk boolean, 1 nm, the database unit) and the area left is
# printed; the labels (text, layer, texttype, origin to 1 nm) are compared as multisets.
# Exits 0 only when every layer's XOR is empty and the labels agree; a layer or label found
# in one file only, or a file with no single top cell, is a difference, never a pass.
import argparse
import collections
import sys

import gdstk


def flat(path, top):
    lib = gdstk.read_gds(path)
    tops = lib.top_level()
    if top:
        tops = [c for c in lib.cells if c.name == top]
    if len(tops) != 1:
        raise SystemExit(f"samegds: {path}: {len(tops)} top cells named {top or '(any)'}, not one")
    cell = tops[0].copy(tops[0].name + "_flat", deep_copy=True).flatten()
    polys = collections.defaultdict(list)
    for p in cell.polygons:
        polys[(p.layer, p.datatype)].append(p)
    labels = collections.Counter((lb.text, lb.layer, lb.texttype, round(lb.origin[0], 3), round(lb.origin[1], 3))
                                 for lb in cell.labels)
    return polys, labels


def main():
    ap = argparse.ArgumentParser(description="XOR two GDS files layer by layer, labels included")
    ap.add_argument("old")
    ap.add_argument("new")
    ap.add_argument("--top", help="the top cell's name (default: the one top cell)")
    a = ap.parse_args()
    old, old_lab = flat(a.old, a.top)
    new, new_lab = flat(a.new, a.top)
    differ = 0
    for key in sorted(set(old) | set(new)):
        po, pn = old.get(key, []), new.get(key, [])
        xor = gdstk.boolean(po, pn, "xor", precision=1e-3, layer=key[0], datatype=key[1])
        area = sum(p.area() for p in xor)
        same = not xor
        differ += not same
        print(f"{key[0]:>4}/{key[1]:<3} polygons {len(po):>6} {len(pn):>6}  xor {area:.6f} um2"
              f"{'' if same else '  DIFFERENT'}")
    gone, added = old_lab - new_lab, new_lab - old_lab
    for lb in sorted(gone.elements()):
        print(f"label only in {a.old}: {lb}")
    for lb in sorted(added.elements()):
        print(f"label only in {a.new}: {lb}")
    print(f"labels {sum(old_lab.values())} {sum(new_lab.values())}"
          f"{'' if not (gone or added) else '  DIFFERENT'}")
    differ += bool(gone or added)
    print("same" if not differ else f"{differ} differences")
    return 1 if differ else 0


if __name__ == "__main__":
    sys.exit(main())
