#!/usr/bin/env python3
"""Kit rules on a drawn cell"""

import argparse
import math
import os
import sys
import traceback

try:
    import klayout.db as kdb
except ImportError as exc:  # never pass without the checker
    print(f"kit_rules: ERROR: cannot import klayout.db ({exc}); install the PyPI package klayout")
    sys.exit(2)


# GDS layers of the kit, drawing purposes
LAYERS = {
    "Activ": (1, 0),
    "Cont": (6, 0),
    "nSD": (7, 0),
    "nSD.block": (7, 21),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "IND": (27, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
    "PWell": (46, 0),
    "PWell.block": (46, 21),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

LU_B_MAX_UM = 20.0

# rule, layer, line wider than, parallel run above, least space (um)
# TM2.bR is not checked inside IND, as the rule's note says.
WIDE_RULES = [
    ("M1.e", "Metal1", 0.30, 1.0, 0.22),
    ("M1.f", "Metal1", 10.0, 10.0, 0.60),
]
for _n in range(2, 6):
    WIDE_RULES += [
        (f"M{_n}.e", f"Metal{_n}", 0.39, 1.0, 0.24),
        (f"M{_n}.f", f"Metal{_n}", 10.0, 10.0, 0.60),
    ]
WIDE_RULES.append(("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0))
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal2"]

# vertices of the inscribed polygons used for circles; 512 leaves the flats
# 0.4 nm inside a 20 um circle
DISK_STEPS = (16, 32, 64, 128, 256, 512, 1024, 2048, 4096)
MERGE_GROUP = 16  # ties merged together before the groups are merged
GDS_HEADER = b"\x00\x06\x00\x02"  # first record of a GDSII stream: HEADER


class CannotDecide(Exception):
    """The input does not let the rules be decided: the run must fail."""


def log(msg):
    print(f"kit_rules: {msg}", flush=True)


# input

def load(path, cell_name):
    if not os.path.exists(path):
        raise CannotDecide(f"{path} does not exist")
    if not os.path.isfile(path):
        raise CannotDecide(f"{path} is not a file")
    size = os.path.getsize(path)
    if size == 0:
        raise CannotDecide(f"{path} is empty")
    with open(path, "rb") as handle:
        head = handle.read(4)
    if head != GDS_HEADER:
        raise CannotDecide(f"{path} is not a GDSII stream (first bytes {head.hex()}, expected {GDS_HEADER.hex()})")
    layout = kdb.Layout()
    try:
        layout.read(path)
    except Exception as exc:  # klayout raises RuntimeError on a damaged stream
        raise CannotDecide(f"{path} cannot be read: {exc}") from exc
    tops = [layout.cell(i).name for i in layout.each_top_cell()]
    log(f"read {path}: {size} bytes, {layout.cells()} cells, top cells {', '.join(tops) or 'none'}, dbu {layout.dbu:g} um")
    if layout.cells() == 0:
        raise CannotDecide(f"{path} holds no cell")
    cell = layout.cell(cell_name)
    if cell is None:
        raise CannotDecide(f"{path} has no cell {cell_name} (top cells: {', '.join(tops) or 'none'})")
    if cell_name not in tops:
        log(f"note: {cell_name} is not a top cell of {path}; it is measured on its own")
    if cell.bbox().empty():
        raise CannotDecide(f"cell {cell_name} in {path} holds no shapes")
    return layout, cell


def read_layers(layout, cell):
    regions = {}
    for name, (layer, datatype) in LAYERS.items():
        index = layout.find_layer(layer, datatype)
        region = kdb.Region() if index is None else kdb.Region(cell.begin_shapes_rec(index))
        raw = region.count()
        region.merge()
        regions[name] = region
        log(f"layer {name:<11} {layer}/{datatype}: {raw} shapes, {region.count()} merged polygons")
    return regions


# geometry

def fmt_pt(x, y, dbu):
    return f"({x * dbu:.3f}, {y * dbu:.3f})"


def fmt_box(box, dbu):
    return f"({box.left * dbu:.3f}, {box.bottom * dbu:.3f}; {box.right * dbu:.3f}, {box.top * dbu:.3f})"


def disk_vertices(radius, tolerance):
    """Vertices of an inscribed polygon of the circle of radius (dbu) whose
    flats lie at most tolerance (dbu) inside the circle."""
    for n in DISK_STEPS:
        if radius * (1 - math.cos(math.pi / n)) <= tolerance:
            return n
    return DISK_STEPS[-1]


def cover(ties, radius, vertices):
    """The area within radius (dbu, may be fractional) of the ties: their
    Minkowski sum with an inscribed polygon of the circle, drawn as the ties,
    a band along every edge and the polygon at every vertex. Every point it
    covers lies within radius (to the grid's rounding) of a tie. The pieces
    are merged in small groups of neighbouring ties first, then pairwise,
    since one merge of many deeply overlapping circles is slow."""
    if radius <= 0:
        return ties.merged()
    disk = kdb.Polygon([
        kdb.Point(int(round(radius * math.cos(2 * math.pi * i / vertices))),
                  int(round(radius * math.sin(2 * math.pi * i / vertices))))
        for i in range(vertices)
    ])
    polys = sorted(ties.each(), key=lambda p: (p.bbox().center().x, p.bbox().center().y))
    level = []
    for first in range(0, len(polys), MERGE_GROUP):
        group = kdb.Region()
        for poly in polys[first:first + MERGE_GROUP]:
            group.insert(poly)
            for edge in poly.each_edge():
                length = edge.length()
                if length == 0:
                    continue
                nx = -edge.dy() / length * radius
                ny = edge.dx() / length * radius
                a, b = edge.p1, edge.p2
                group.insert(kdb.Polygon([
                    kdb.Point(int(round(a.x + nx)), int(round(a.y + ny))),
                    kdb.Point(int(round(b.x + nx)), int(round(b.y + ny))),
                    kdb.Point(int(round(b.x - nx)), int(round(b.y - ny))),
                    kdb.Point(int(round(a.x - nx)), int(round(a.y - ny))),
                ]))
                group.insert(disk.moved(a.x, a.y))
        level.append(group.merged())
    while len(level) > 1:
        level = [(level[i] + level[i + 1]).merged() if i + 1 < len(level) else level[i]
                 for i in range(0, len(level), 2)]
    return level[0] if level else kdb.Region()


def ties_near(ties, area, radius):
    """The ties that can lie within radius (dbu) of area."""
    return ties.interacting(area.sized(int(math.ceil(radius)) + 2))


def beyond(area, ties, radius):
    """The parts of area farther than radius (dbu) from every tie, found with a
    coarse circle first and then a fine one on what the coarse one left."""
    rest = area - cover(ties_near(ties, area, radius), radius, 64)
    if rest.is_empty():
        return rest
    fine = disk_vertices(radius, 0.5)
    return (rest - cover(ties_near(ties, rest, radius), radius, fine)).merged()


def distance_bound(box, ties):
    """An upper bound (dbu) of the distance from any point of box to the ties:
    for each tie, the farthest box corner from one of its vertices."""
    corners = [(box.left, box.bottom), (box.left, box.top), (box.right, box.bottom), (box.right, box.top)]
    best = None
    for poly in ties.each():
        p = next(iter(poly.each_point_hull()))
        far = max(math.hypot(x - p.x, y - p.y) for x, y in corners)
        best = far if best is None else min(best, far)
    return best


def farthest(area, ties, lo, hi, resolution, hi_known=False):
    """Bisect the largest distance (dbu) from a point of area to the ties, which
    lies in [lo, hi]. Returns (upper end of the bracket, region near the
    farthest point). Early steps use coarse circles: a covered area is within
    the radius whatever the circle, and an uncovered one is farther than the
    coarse circle's flats, which raises lo by a little less than the step."""
    if not hi_known:
        for _ in range(8):  # hi is a safe bound; widen it only if rounding bit it
            if (area - cover(ties_near(ties, area, hi), hi, disk_vertices(hi, max(hi / 64, 0.5)))).is_empty():
                break
            hi *= 2
    where = area
    for _ in range(200):
        if hi - lo <= resolution:
            break
        mid = (lo + hi) / 2
        vertices = disk_vertices(mid, max((hi - lo) / 8, 0.25))
        local = ties_near(ties, area, mid)
        rest = area - cover(local, mid, vertices)
        if rest.is_empty():
            hi = mid
            continue
        flats = mid * math.cos(math.pi / vertices)
        if flats <= lo:
            break  # no progress left at the finest circle
        lo = flats
        where = rest
        if mid - flats <= 0.5:
            area = rest  # the farthest point is in rest, to half a grid step
        else:
            area = area - cover(local, lo, vertices)  # what lies within lo cannot be farthest
    return hi, where


# LU.b
# The derived layers follow the kit's layout rules (section 4.2). PWell is all
# that is not NWell or PWell:block, N+ is Activ without pSD or nSD:block, and a
# tie is P+ Activ in PWell that holds a Cont. The rule text asks for every
# portion of N+ within 20 um, while the kit's deck flags only an N+ area that
# no tie touches at all, so a long N+ strip with one end near a tie passes
# there and fails here.

def require_layers(regions, rules):
    """Refuse, before any verdict, a cell that lacks what a rule needs."""
    if rules in ("all", "lu_b") and regions["Activ"].is_empty():
        raise CannotDecide("LU.b needs Activ (1/0) and the cell has none: not the expected layout")
    if rules in ("all", "wide_metal") and not any(not regions[m].is_empty() for m in METALS):
        raise CannotDecide("the wide-metal rules need Metal1..Metal5 or TopMetal2 and the cell has none of them")


def check_lu_b(regions, cell, dbu):
    log("LU.b: every part of N+Activ in PWell within 20.00 um of a contacted pSD-PWell tie")
    chip = kdb.Region(cell.bbox().enlarged(1, 1))
    pwell = (chip - (regions["NWell"] | regions["PWell.block"])) | regions["PWell"]
    nsd = (chip - (regions["pSD"] | regions["nSD.block"])) | regions["nSD"]
    nact = regions["Activ"] & nsd & pwell
    pact = regions["Activ"] & regions["pSD"] & pwell
    ties = pact.overlapping(regions["Cont"])
    bare = pact.not_overlapping(regions["Cont"])
    n_in_nwell = (regions["Activ"] & nsd & regions["NWell"]).count()
    log(f"LU.b: {nact.count()} N+Activ areas in PWell, {ties.count()} contacted substrate ties, "
        f"{bare.count()} P+ areas in PWell without Cont (not ties), {n_in_nwell} N+ areas in NWell (not counted)")
    limit = LU_B_MAX_UM / dbu
    resolution = 1.0  # dbu: the circles' grid rounding is about 0.7 dbu
    violations = []
    if nact.is_empty():
        log("LU.b: no N+Activ in PWell, nothing to measure")
        return {"violations": [], "worst": None, "note": "no N+Activ in PWell"}
    if ties.is_empty():
        for poly in nact.each():
            violations.append({"box": poly.bbox(), "distance": None, "point": poly.bbox().center()})
        return {"violations": violations, "worst": None, "note": "no contacted substrate tie in the cell"}
    outside = beyond(nact, ties, limit)
    for poly in outside.each():
        piece = kdb.Region(poly)
        box = poly.bbox()
        hi = distance_bound(box, ties) + 2
        local = ties.interacting(kdb.Region(box.enlarged(int(math.ceil(hi)) + 2, int(math.ceil(hi)) + 2)))
        dist, where = farthest(piece, local, limit, hi, resolution)
        if dist <= limit + resolution:
            continue  # a rounding sliver at the 20 um circle, not a part farther away
        violations.append({"box": box, "distance": dist, "point": where.bbox().center()})
    if violations:
        violations.sort(key=lambda v: -v["distance"])
        worst = violations[0]["distance"]
        return {"violations": violations, "worst": worst, "note": ""}
    # The rule holds: measure how far the farthest N+ point is, for the record.
    dist, where = farthest(nact, ties_near(ties, nact, limit), 0.0, limit + resolution, resolution, hi_known=True)
    return {"violations": [], "worst": dist, "point": where.bbox().center(), "note": ""}


def print_lu_b(report, dbu):
    v = report["violations"]
    verdict = "FAIL" if v else "PASS"
    if report["worst"] is None:
        worst = report["note"]
    else:
        worst = f"worst {report['worst'] * dbu:.3f} um from a tie (limit {LU_B_MAX_UM:.2f} um)"
        if not v and report.get("point") is not None:
            worst += f" at {fmt_pt(report['point'].x, report['point'].y, dbu)} um"
    print(f"LU.b: {verdict}: {len(v)} violations, {worst}", flush=True)
    for i, item in enumerate(v, 1):
        if item["distance"] is None:
            where = "no contacted substrate tie in the cell"
        else:
            where = (f"farthest point near {fmt_pt(item['point'].x, item['point'].y, dbu)} um is "
                     f"{item['distance'] * dbu:.3f} um from the nearest contacted substrate tie")
        print(f"  LU.b violation {i}: N+Activ in PWell at {fmt_box(item['box'], dbu)} um, {where}", flush=True)


# wide-metal space
# A line is wide where the metal survives an opening by half the width, and the
# run is the length over which two edges face each other, as in the kit's deck.
# The space is measured on the metal itself, so a gap between two wide lines
# or a notch in one is checked too, which the deck's own check misses.

def facing_run(edge_a, edge_b, part):
    """Length of part (a piece of edge_a) that faces edge_b: projected on edge_b."""
    length = edge_b.length()
    if length == 0:
        return 0.0
    ux, uy = edge_b.dx() / length, edge_b.dy() / length
    t1 = (part.p1.x - edge_b.p1.x) * ux + (part.p1.y - edge_b.p1.y) * uy
    t2 = (part.p2.x - edge_b.p1.x) * ux + (part.p2.y - edge_b.p1.y) * uy
    lo, hi = max(0.0, min(t1, t2)), min(float(length), max(t1, t2))
    return max(0.0, hi - lo)


def wide_run(pair, wide_near):
    """Parallel run of the pair along a wide line: the longest part of either
    edge that lies on the wide part and faces the other edge."""
    best = 0.0
    for a, b in ((pair.first, pair.second), (pair.second, pair.first)):
        for part in (kdb.Edges([a]) & wide_near).each():
            best = max(best, facing_run(a, b, part))
    return best


def check_wide_metal(regions, dbu):
    log("wide-metal space: M1.e/M1.f, M2..M5 .e/.f, TM2.bR")
    present = [m for m in METALS if not regions[m].is_empty()]
    found = {}  # (layer, box) -> location record
    for rule, layer, width, run, space in WIDE_RULES:
        metal = regions[layer]
        if metal.is_empty():
            continue
        base = metal - regions["IND"] if layer == "TopMetal2" else metal
        half = int(round(width / 2 / dbu))
        wide = base.sized(-half).sized(half) & metal
        if wide.is_empty():
            log(f"{rule}: no {layer} line wider than {width:g} um")
            continue
        run_min = int(round(run / dbu)) + 1
        search = int(round(2 * space / dbu))
        pairs = metal.space_check(search, False, kdb.Region.Projection, None, run_min, None, True)
        wide_near = wide.sized(2)
        kept = 0
        for pair in pairs.each():
            length = wide_run(pair, wide_near)
            if length < run_min:
                continue
            kept += 1
            gap = pair.distance()
            key = (layer, pair.bbox().left, pair.bbox().bottom, pair.bbox().right, pair.bbox().top)
            rec = found.setdefault(key, {"layer": layer, "pair": pair, "gap": gap, "checks": []})
            rec["checks"].append((rule, width, run, space, length))
        log(f"{rule}: {wide.count()} wide {layer} areas, {kept} facing pairs with a run over {run:g} um within {2 * space:g} um")
    violations, closest = [], None
    for rec in found.values():
        # a gap is too small when it is under the space, both on the grid
        failed = [c for c in rec["checks"] if rec["gap"] < int(round(c[3] / dbu))]
        margin, governing = min(((rec["gap"] * dbu - c[3], c) for c in rec["checks"]), key=lambda t: t[0])
        rec["margin"], rec["governing"], rec["failed"] = margin, governing, failed
        if failed:
            rec["governing"] = max(failed, key=lambda c: c[3])
            rec["margin"] = rec["gap"] * dbu - rec["governing"][3]
            violations.append(rec)
        if closest is None or rec["margin"] < closest["margin"]:
            closest = rec
    violations.sort(key=lambda r: r["margin"])
    return {"violations": violations, "closest": closest, "present": present}


def describe_pair(rec, dbu):
    rule, width, run, space, length = rec["governing"]
    pair = rec["pair"]
    c = pair.bbox().center()
    e1, e2 = pair.first, pair.second
    return (f"{rec['layer']} gap {rec['gap'] * dbu:.3f} um where {space:.2f} um is required ({rule}: line wider than "
            f"{width:g} um, parallel run {length * dbu:.3f} um > {run:g} um) at {fmt_pt(c.x, c.y, dbu)} um, "
            f"between edges {fmt_pt(e1.p1.x, e1.p1.y, dbu)}-{fmt_pt(e1.p2.x, e1.p2.y, dbu)} and "
            f"{fmt_pt(e2.p1.x, e2.p1.y, dbu)}-{fmt_pt(e2.p2.x, e2.p2.y, dbu)}")


def print_wide_metal(report, dbu):
    v = report["violations"]
    verdict = "FAIL" if v else "PASS"
    if report["closest"] is None:
        worst = f"no wide line faces another edge closer than twice its space ({', '.join(report['present'])} checked)"
    else:
        rec = report["closest"]
        rule, _, _, space, _ = rec["governing"]
        word = "worst" if v else "closest"
        worst = f"{word} gap {rec['gap'] * dbu:.3f} um where {space:.2f} um is required ({rule})"
    print(f"wide-metal space: {verdict}: {len(v)} violations, {worst}", flush=True)
    for i, rec in enumerate(v, 1):
        also = [c[0] for c in rec["failed"] if c is not rec["governing"]]
        extra = f"; also below {', '.join(also)}" if also else ""
        print(f"  wide-metal violation {i}: {describe_pair(rec, dbu)}{extra}", flush=True)


# command line

def main(argv=None):
    parser = argparse.ArgumentParser(description="Measure LU.b and the wide-metal space rules of IHP SG13G2 on a GDS.")
    parser.add_argument("gds", help="GDSII file, e.g. build/layout/rhimir_core.gds")
    parser.add_argument("--cell", default="rhimir_core", help="cell to measure, flattened (default rhimir_core)")
    parser.add_argument("--rule", choices=["all", "lu_b", "wide_metal"], default="all",
                        help="measure both rules (default) or only one")
    args = parser.parse_args(argv)
    try:
        log(f"klayout {getattr(kdb, '__version__', '?')}; measuring {args.gds}, cell {args.cell}, rules {args.rule}")
        layout, cell = load(args.gds, args.cell)
        dbu = layout.dbu
        log(f"cell {args.cell}: bbox {fmt_box(cell.bbox(), dbu)} um, flattened")
        regions = read_layers(layout, cell)
        require_layers(regions, args.rule)
        failed = False
        if args.rule in ("all", "lu_b"):
            lu = check_lu_b(regions, cell, dbu)
            print_lu_b(lu, dbu)
            failed |= bool(lu["violations"])
        if args.rule in ("all", "wide_metal"):
            wm = check_wide_metal(regions, dbu)
            print_wide_metal(wm, dbu)
            failed |= bool(wm["violations"])
    except CannotDecide as exc:
        print(f"kit_rules: ERROR: {exc}", flush=True)
        print("kit_rules: FAIL (cannot decide)", flush=True)
        return 2
    except Exception:  # a checker that breaks must not pass, nor look like a violation
        traceback.print_exc(file=sys.stdout)
        print("kit_rules: ERROR: the check itself failed (traceback above)", flush=True)
        print("kit_rules: FAIL (cannot decide)", flush=True)
        return 2
    print(f"kit_rules: {'FAIL' if failed else 'PASS'}", flush=True)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
