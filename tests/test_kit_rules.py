"""Kit rule script tests"""

# Each test writes a small GDS into tests/cases/ and runs the script on it. The
# layer numbers are written out here on their own, so a wrong number in the
# script shows.

import contextlib
import importlib.util
import io
import math
import random
import re
import subprocess
import sys
from pathlib import Path

import pytest

try:
    import klayout.db as kdb
except ImportError as exc:  # the tests must fail, not skip, without klayout
    kdb = None
    KLAYOUT_ERROR = str(exc)

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "kit_rules.py"
CASES = Path(__file__).resolve().parent / "cases"

ACTIV, CONT, PSD, NWELL = (1, 0), (6, 0), (14, 0), (31, 0)
METAL = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
         "TopMetal2": (134, 0)}
IND = (27, 0)

LU_LINE = re.compile(r"^LU\.b: (PASS|FAIL): (\d+) violations, (.*)$", re.M)
LU_WORST = re.compile(r"worst ([0-9.]+) um from a tie")
WM_LINE = re.compile(r"^wide-metal space: (PASS|FAIL): (\d+) violations, (.*)$", re.M)
WM_GAP = re.compile(r"(?:worst|closest) gap ([0-9.]+) um where ([0-9.]+) um is required \(([A-Za-z0-9.]+)\)")


@pytest.fixture(autouse=True)
def klayout_present():
    assert kdb is not None, f"klayout.db cannot be imported ({KLAYOUT_ERROR}): pip install klayout"


# layouts

def write_case(name, shapes, cell="rhimir_core", sub=None):
    """Write shapes [(layer, (x1, y1, x2, y2) um), ...] in their order into a
    cell; sub = (shapes, (dx, dy)) adds them in a child cell placed at dx, dy."""
    CASES.mkdir(exist_ok=True)
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)

    def put(target, items):
        for layer, (x1, y1, x2, y2) in items:
            index = layout.layer(*layer)
            target.shapes(index).insert(kdb.DBox(x1, y1, x2, y2))

    put(top, shapes)
    if sub:
        child = layout.create_cell("child")
        put(child, sub[0])
        top.insert(kdb.DCellInstArray(child.cell_index(), kdb.DTrans(*sub[1])))
    path = CASES / f"kit_rules_{name}.gds"
    layout.write(str(path))
    return path


def tie(x, y, contacted=True):
    """A substrate tie: 1 x 1 um P+ Activ with its lower left corner at x, y."""
    shapes = [(ACTIV, (x, y, x + 1, y + 1)), (PSD, (x - 0.2, y - 0.2, x + 1.2, y + 1.2))]
    if contacted:
        shapes.append((CONT, (x + 0.42, y + 0.42, x + 0.58, y + 0.58)))
    return shapes


def nplus(x1, y1, x2, y2):
    """N+ Activ: Activ without pSD."""
    return [(ACTIV, (x1, y1, x2, y2))]


def load_script():
    spec = importlib.util.spec_from_file_location("kit_rules", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def run(path, *args, cli=False):
    """Run the script on path: in this process (fast), or with cli=True as its
    own command, the way make calls it. Returns (exit status, output)."""
    argv = [str(path), *args]
    if cli:
        cmd = [sys.executable, str(SCRIPT), *argv]
        print(f"\n  $ {Path(sys.executable).name} scripts/kit_rules.py {' '.join(argv)}")
        result = subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True, timeout=120)
        code, out = result.returncode, result.stdout + result.stderr
    else:
        print(f"\n  kit_rules.py {' '.join(argv)}")
        buffer = io.StringIO()
        with contextlib.redirect_stdout(buffer):
            code = load_script().main(argv)
        out = buffer.getvalue()
    for line in out.splitlines():
        if not line.startswith("kit_rules: layer"):
            print(f"    {line}")
    return code, out


def lu_b(path, *args):
    code, out = run(path, "--rule", "lu_b", *args)
    match = LU_LINE.search(out)
    assert match, f"no LU.b line in:\n{out}"
    worst = LU_WORST.search(match.group(3))
    return code, match.group(1), int(match.group(2)), float(worst.group(1)) if worst else None, out


def wide(path, *args):
    code, out = run(path, "--rule", "wide_metal", *args)
    match = WM_LINE.search(out)
    assert match, f"no wide-metal line in:\n{out}"
    gap = WM_GAP.search(match.group(3))
    return code, match.group(1), int(match.group(2)), (float(gap.group(1)), gap.group(3)) if gap else None, out


# LU.b

@pytest.mark.parametrize("order", ["tie_first", "nplus_first"])
@pytest.mark.parametrize("distance, verdict", [(19.5, "PASS"), (20.5, "FAIL")])
def test_lu_b_distance(distance, verdict, order):
    # the far (left) edge of the N+ area lies `distance` from the tie's left edge
    parts = [tie(0, 0), nplus(-distance, 0, -distance + 1, 1)]
    if order == "nplus_first":
        parts.reverse()
    path = write_case(f"lu_{distance}_{order}", parts[0] + parts[1])
    code, got, count, worst, _ = lu_b(path)
    assert got == verdict
    assert code == (0 if verdict == "PASS" else 1)
    assert count == (0 if verdict == "PASS" else 1)
    assert worst == pytest.approx(distance, abs=0.002)


def test_lu_b_measures_every_part_of_the_area():
    # a long N+ strip whose near end is 1 um from the tie and far end 25 um
    path = write_case("lu_long_strip", tie(0, 0) + nplus(-25, 0, -1, 1))
    code, got, count, worst, out = lu_b(path)
    assert (code, got, count) == (1, "FAIL", 1)
    assert worst == pytest.approx(25.0, abs=0.002)
    assert "(-25.000, 0.000; -20.000, 1.000)" in out  # the part beyond 20 um


@pytest.mark.parametrize("offset, verdict", [(13.8, "PASS"), (14.5, "FAIL")])
def test_lu_b_is_euclidean(offset, verdict):
    # N+ square diagonally below left of the tie: the corner is offset*sqrt(2) away
    path = write_case(f"lu_diag_{offset}", tie(0, 0) + nplus(-offset, -offset, -offset + 0.5, -offset + 0.5))
    code, got, _, worst, _ = lu_b(path)
    assert got == verdict and code == (0 if verdict == "PASS" else 1)
    assert worst == pytest.approx(offset * 2 ** 0.5, abs=0.003)


def test_lu_b_nplus_in_nwell_not_counted():
    # a far N+ area inside NWell (an NWell tie) is no N+Activ in PWell
    shapes = tie(0, 0) + nplus(-5, 0, -4, 1) + nplus(-40, 0, -39, 1) + [(NWELL, (-41, -1, -38, 2))]
    code, got, count, worst, _ = lu_b(write_case("lu_nwell", shapes))
    assert (code, got, count) == (0, "PASS", 0)
    assert worst == pytest.approx(5.0, abs=0.002)
    # the same area without the NWell fails
    code, got, count, worst, _ = lu_b(write_case("lu_nwell_removed", shapes[:-1]))
    assert (code, got, count) == (1, "FAIL", 1)
    assert worst == pytest.approx(40.0, abs=0.002)


def test_lu_b_tie_needs_a_contact_and_pwell():
    code, got, count, _, out = lu_b(write_case("lu_no_cont", tie(0, 0, contacted=False) + nplus(-5, 0, -4, 1)))
    assert (code, got, count) == (1, "FAIL", 1)
    assert "no contacted substrate tie" in out
    # a P+ area inside NWell is no substrate tie either
    shapes = tie(0, 0) + [(NWELL, (-1, -1, 2, 2))] + nplus(-5, 0, -4, 1)
    code, got, count, _, _ = lu_b(write_case("lu_tie_in_nwell", shapes))
    assert (code, got, count) == (1, "FAIL", 1)


@pytest.mark.parametrize("seed", [1, 2, 3, 4])
def test_lu_b_worst_distance_matches_sampling(seed):
    # scattered ties and N+ rectangles; the script's worst distance against the
    # largest distance found at sample points 0.1 um apart on every N+ area
    rng = random.Random(seed)
    ties, areas, shapes = [], [], []
    for _ in range(rng.randint(2, 5)):
        x, y = round(rng.uniform(0, 40), 3), round(rng.uniform(0, 40), 3)
        ties.append((x, y, x + 1, y + 1))
        shapes += tie(x, y)
    while len(areas) < 3:
        x, y = round(rng.uniform(-5, 45), 3), round(rng.uniform(-5, 45), 3)
        box = (x, y, round(x + rng.uniform(0.5, 6), 3), round(y + rng.uniform(0.5, 6), 3))
        if any(box[0] < t[2] + 0.5 and box[2] > t[0] - 0.5 and box[1] < t[3] + 0.5 and box[3] > t[1] - 0.5
               for t in ties):
            continue  # keep N+ off the ties' pSD
        areas.append(box)
        shapes += nplus(*box)

    def distance(px, py):
        return min(math.hypot(max(t[0] - px, 0, px - t[2]), max(t[1] - py, 0, py - t[3])) for t in ties)

    sampled = 0.0
    for x1, y1, x2, y2 in areas:
        nx, ny = max(1, round((x2 - x1) / 0.1)), max(1, round((y2 - y1) / 0.1))
        for i in range(nx + 1):
            for j in range(ny + 1):
                sampled = max(sampled, distance(x1 + (x2 - x1) * i / nx, y1 + (y2 - y1) * j / ny))
    code, got, _, worst, _ = lu_b(write_case(f"lu_random_{seed}", shapes))
    print(f"    sampled worst {sampled:.4f} um, script {worst:.3f} um")
    # sampling finds a lower bound, within 0.1/sqrt(2) um of the true worst
    assert sampled - 0.002 <= worst <= sampled + 0.072
    assert got == ("FAIL" if worst > 20.0 else "PASS")


def test_lu_b_flattens_the_hierarchy():
    # the tie sits in a child cell placed 19.5 um right of the N+ area's far edge
    path = write_case("lu_hier", nplus(0, 0, 1, 1), sub=(tie(0, 0), (19.5, 0)))
    code, got, count, worst, _ = lu_b(path)
    assert (code, got, count) == (0, "PASS", 0)
    assert worst == pytest.approx(19.5, abs=0.002)


# wide-metal space

def lines(layer, wide_w, gap, run, narrow_w=0.2, narrow_first=False, offset=0.0, length=None):
    """A wide line (wide_w x length) and a line above it at gap, overlapping it by run."""
    length = run if length is None else length
    wide_line = (METAL[layer], (0, 0, length, wide_w))
    other = (METAL[layer], (offset, wide_w + gap, offset + run, wide_w + gap + narrow_w))
    return [other, wide_line] if narrow_first else [wide_line, other]


@pytest.mark.parametrize("narrow_first", [False, True])
@pytest.mark.parametrize("gap, verdict", [(0.25, "PASS"), (0.23, "FAIL")])
def test_metal2_beside_a_wide_line(gap, verdict, narrow_first):
    path = write_case(f"m2_{gap}_{int(narrow_first)}", lines("Metal2", 0.5, gap, 2.0, narrow_first=narrow_first))
    code, got, count, (measured, rule), out = wide(path)
    assert got == verdict and code == (0 if verdict == "PASS" else 1)
    assert count == (0 if verdict == "PASS" else 1)
    assert measured == pytest.approx(gap, abs=0.0005) and rule == "M2.e"


def test_gap_between_two_wide_lines():
    path = write_case("m2_two_wide", lines("Metal2", 0.5, 0.23, 2.0, narrow_w=0.5))
    code, got, count, (measured, rule), _ = wide(path)
    assert (code, got, count, rule) == (1, "FAIL", 1, "M2.e")
    assert measured == pytest.approx(0.23, abs=0.0005)


def test_notch_of_a_wide_line():
    # a U of two 1 um wide arms 0.23 um apart, joined at the bottom
    m2 = METAL["Metal2"]
    shapes = [(m2, (0, 0, 2.23, 0.6)), (m2, (0, 0.6, 1, 3)), (m2, (1.23, 0.6, 2.23, 3))]
    code, got, count, (measured, _), _ = wide(write_case("m2_notch", shapes))
    assert (code, got, count) == (1, "FAIL", 1)
    assert measured == pytest.approx(0.23, abs=0.0005)


@pytest.mark.parametrize("run, verdict", [(1.0, "PASS"), (1.1, "FAIL")])
def test_parallel_run_must_exceed_one_um(run, verdict):
    # the narrow line is shifted so that it overlaps the 2 um wide line by `run`
    path = write_case(f"m2_run_{run}", lines("Metal2", 0.5, 0.23, 3.0, offset=2.0 - run, length=2.0))
    code, got, _, _, _ = wide(path)
    assert got == verdict and code == (0 if verdict == "PASS" else 1)


def test_narrow_lines_keep_the_plain_space():
    # two 0.39 um lines (not wider than 0.39) 0.22 um apart: Mn.e does not apply
    path = write_case("m2_narrow", lines("Metal2", 0.39, 0.22, 2.0, narrow_w=0.39))
    code, got, count, _, _ = wide(path)
    assert (code, got, count) == (0, "PASS", 0)
    # the same pair beside a wide line elsewhere on the layer still passes
    m2 = METAL["Metal2"]
    path = write_case("m2_narrow_and_wide", lines("Metal2", 0.39, 0.22, 2.0, narrow_w=0.39) + [(m2, (0, 5, 3, 6))])
    code, got, count, _, _ = wide(path)
    assert (code, got, count) == (0, "PASS", 0)


@pytest.mark.parametrize("flush", [False, True])
@pytest.mark.parametrize("pad, verdict", [(0.8, "PASS"), (1.2, "FAIL")])
def test_run_is_measured_along_the_wide_part(pad, verdict, flush):
    # a 0.2 um line with a 0.5 um wide section `pad` long, 0.23 um below a long
    # line; flush: the section's top edge runs on in the thin line's top edge
    m2 = METAL["Metal2"]
    thin = (0, 0.3, 5, 0.5) if flush else (0, 0, 5, 0.2)
    shapes = [(m2, thin), (m2, (2, 0, 2 + pad, 0.5)), (m2, (0, 0.73, 5, 0.93))]
    code, got, _, _, _ = wide(write_case(f"m2_pad_{pad}_{int(flush)}", shapes))
    assert got == verdict and code == (0 if verdict == "PASS" else 1)


@pytest.mark.parametrize("width, gap, verdict", [(0.35, 0.21, "FAIL"), (0.35, 0.23, "PASS"), (0.30, 0.20, "PASS")])
def test_metal1(width, gap, verdict):
    path = write_case(f"m1_{width}_{gap}", lines("Metal1", width, gap, 2.0, narrow_w=0.16))
    code, got, _, gap_rule, _ = wide(path)
    assert got == verdict and code == (0 if verdict == "PASS" else 1)
    if width > 0.3:
        assert gap_rule == (pytest.approx(gap, abs=0.0005), "M1.e")


@pytest.mark.parametrize("layer", ["Metal3", "Metal4", "Metal5"])
def test_upper_metals(layer):
    n = layer[-1]
    code, got, count, (_, rule), _ = wide(write_case(f"{layer}_fail", lines(layer, 0.5, 0.23, 2.0)))
    assert (code, got, count, rule) == (1, "FAIL", 1, f"M{n}.e")
    code, got, _, _, _ = wide(write_case(f"{layer}_pass", lines(layer, 0.5, 0.25, 2.0)))
    assert (code, got) == (0, "PASS")


@pytest.mark.parametrize("layer, rule", [("Metal2", "M2.f"), ("Metal1", "M1.f")])
@pytest.mark.parametrize("narrow_first", [False, True])
def test_very_wide_line_needs_0_6(layer, rule, narrow_first):
    # 12 um wide line, 0.5 um gap over a 12 um run: below 0.6 um
    path = write_case(f"{layer}_w12_{int(narrow_first)}", lines(layer, 12.0, 0.5, 12.0, narrow_w=0.5,
                                                                narrow_first=narrow_first))
    code, got, count, (measured, got_rule), _ = wide(path)
    assert (code, got, count, got_rule) == (1, "FAIL", 1, rule)
    assert measured == pytest.approx(0.5, abs=0.0005)
    # the same gap over a 5 um run keeps only the 0.22/0.24 um rule: passes
    path = write_case(f"{layer}_w12_short_{int(narrow_first)}", lines(layer, 12.0, 0.5, 5.0, narrow_w=0.5,
                                                                      length=12.0, narrow_first=narrow_first))
    code, got, count, _, _ = wide(path)
    assert (code, got, count) == (0, "PASS", 0)
    # and 0.61 um over the 12 um run passes too
    path = write_case(f"{layer}_w12_wide_gap", lines(layer, 12.0, 0.61, 12.0, narrow_w=0.5))
    code, got, _, (measured, _), _ = wide(path)
    assert (code, got) == (0, "PASS") and measured == pytest.approx(0.61, abs=0.0005)


@pytest.mark.parametrize("narrow_first", [False, True])
@pytest.mark.parametrize("gap, run, verdict", [(4.9, 60.0, "FAIL"), (5.1, 60.0, "PASS"), (4.9, 40.0, "PASS")])
def test_topmetal2(gap, run, verdict, narrow_first):
    path = write_case(f"tm2_{gap}_{run}_{int(narrow_first)}",
                      lines("TopMetal2", 6.0, gap, run, narrow_w=2.0, length=60.0, narrow_first=narrow_first))
    code, got, count, gap_rule, _ = wide(path)
    assert got == verdict and code == (0 if verdict == "PASS" else 1)
    if verdict == "FAIL":
        assert count == 1 and gap_rule == (pytest.approx(gap, abs=0.0005), "TM2.bR")


def test_topmetal2_not_checked_within_ind():
    shapes = lines("TopMetal2", 6.0, 4.9, 60.0, narrow_w=2.0) + [(IND, (-1, -1, 61, 7))]
    code, got, count, _, _ = wide(write_case("tm2_ind", shapes))
    assert (code, got, count) == (0, "PASS", 0)


# both rules, and inputs that must fail

def clean_block():
    return tie(0, 0) + nplus(-10, 0, -9, 1) + lines("Metal2", 0.5, 0.25, 2.0)


def test_default_command_line_both_rules():
    code, out = run(write_case("both_pass", clean_block()), cli=True)
    assert code == 0 and LU_LINE.search(out).group(1) == "PASS" and WM_LINE.search(out).group(1) == "PASS"
    assert out.rstrip().endswith("kit_rules: PASS")
    shapes = clean_block() + nplus(-30, 0, -29, 1)
    code, out = run(write_case("both_lu_fail", shapes), cli=True)
    assert code == 1 and LU_LINE.search(out).group(1) == "FAIL" and WM_LINE.search(out).group(1) == "PASS"
    # another cell name
    code, out = run(write_case("both_other_cell", clean_block(), cell="blk"), "--cell", "blk")
    assert code == 0


def expect_error(path, text, *args, cli=False):
    code, out = run(path, *args, cli=cli)
    assert code == 2, f"exit {code}, expected 2"
    assert "kit_rules: ERROR:" in out and text in out, out
    assert "PASS" not in out


def test_missing_file_fails():
    expect_error(CASES / "kit_rules_does_not_exist.gds", "does not exist", cli=True)


def test_empty_file_fails():
    path = CASES / "kit_rules_empty.gds"
    CASES.mkdir(exist_ok=True)
    path.write_bytes(b"")
    expect_error(path, "is empty")


def test_garbled_files_fail():
    good = write_case("garble_source", clean_block()).read_bytes()
    cases = {
        "random": bytes((i * 73 + 41) % 256 for i in range(600)),
        "text": b"this is not a layout\n",
        "truncated": good[: len(good) // 2],
        "header_then_junk": good[:6] + bytes((i * 37 + 11) % 256 for i in range(400)),
    }
    for name, data in cases.items():
        path = CASES / f"kit_rules_garbled_{name}.gds"
        path.write_bytes(data)
        code, out = run(path, cli=name == "random")
        assert code == 2, f"{name}: exit {code}\n{out}"
        assert "kit_rules: ERROR:" in out and "PASS" not in out


def test_wrong_cell_fails():
    expect_error(write_case("other_top", clean_block(), cell="something_else"), "has no cell rhimir_core")


def test_missing_layers_fail():
    # metal only: LU.b cannot be decided
    expect_error(write_case("metal_only", lines("Metal2", 0.5, 0.25, 2.0)), "LU.b needs Activ")
    # device layers only: the wide-metal rules cannot be decided
    expect_error(write_case("device_only", tie(0, 0) + nplus(-5, 0, -4, 1)), "wide-metal rules need")
    # no shapes at all
    CASES.mkdir(exist_ok=True)
    layout = kdb.Layout()
    layout.create_cell("rhimir_core")
    path = CASES / "kit_rules_blank.gds"
    layout.write(str(path))
    expect_error(path, "holds no shapes")
