"""Post scripts of the input range and DC tolerance benches

Each table is made here with a known answer and run through the script as the
sign-off runs it, and the printed figures are read back.
"""

import math
import subprocess
import sys
from pathlib import Path

import pytest

from conftest import close, parse_figures

SCRIPTS = Path(__file__).resolve().parents[1] / "scripts"

# gains of the datasheet and their figure names
NAMES = {10: "gain10", 3: "gain3", 1: "gain1", 0.3: "gain0p3"}


def run_script(script, table):
    result = subprocess.run([sys.executable, str(SCRIPTS / script), str(table)],
                            capture_output=True, text=True, timeout=60)
    print(f"\n  {script}: exit {result.returncode}")
    for line in (result.stdout + result.stderr).splitlines():
        print(f"    {line}")
    return result.returncode, parse_figures(result.stdout)


def write(path, header, rows):
    lines = [header] + [" ".join(f"{value:.9g}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


# DC tolerance

DC_HEADER = "ratio step idc_a transimpedance_ohm current_gain s1_offset_mv x_offset_mv"


def dc_rows(ratio, knee, slope_db, zero_ohm, steps=24):
    """A sweep as the bench writes it, with the gain flat up to knee and then
    changing by slope_db per octave, until the first step past 1 dB."""
    rows = []
    for step in range(steps):
        idc = 0.0 if step == 0 else 20e-9 * 2 ** ((step - 1) / 2)
        change = slope_db * math.log2(idc / knee) if idc > knee else 0.0
        zt = zero_ohm * 10 ** (change / 20)
        rows.append((ratio, step, idc, zt, ratio * zt / zero_ohm, 0.1, -0.3))
        if abs(change) > 1:
            break
    return rows


# knee on a sweep step, so the crossing lies on the straight part in log current
DC_CASES = {10: (80e-9, -0.7, 455e3), 3: (320e-9, -1.5, 143e3),
            1: (1.28e-6, 0.8, 49.6e3), 0.3: (5.12e-6, -2.5, 15.5e3)}


def dc_expected(ratio):
    knee, slope, _ = DC_CASES[ratio]
    return knee * 2 ** (1 / abs(slope)) * 1e6


def dc_table(path, order=(10, 3, 1, 0.3)):
    rows = [row for ratio in order for row in dc_rows(ratio, *DC_CASES[ratio])]
    return write(path, DC_HEADER, rows)


@pytest.mark.parametrize("order", [(10, 3, 1, 0.3), (0.3, 1, 3, 10)])
def test_dc_tolerance_known_limits(tmp_path, order):
    status, figures = run_script("dc_tolerance.py", dc_table(tmp_path / "t.txt", order))
    assert status == 0
    for ratio, name in NAMES.items():
        # a gain that rises (ratio 1) reaches the limit as one that falls
        close(figures[f"dc_max_ua_{name}"], dc_expected(ratio), rel=1e-5)
        close(figures[f"transimpedance_kohm_{name}"], DC_CASES[ratio][2] / 1e3, rel=1e-5)
        close(figures[f"current_gain_{name}"], ratio, rel=1e-5)


def test_dc_tolerance_first_step_past_the_limit(tmp_path):
    # 2 dB at the first nonzero step of 20 nA, so 1 dB lies halfway from zero
    rows = []
    for ratio in NAMES:
        rows += [(ratio, 0, 0.0, 1e5, ratio, 0, 0),
                 (ratio, 1, 20e-9, 1e5 * 10 ** (-2 / 20), ratio, 0, 0)]
    status, figures = run_script("dc_tolerance.py", write(tmp_path / "t.txt", DC_HEADER, rows))
    assert status == 0
    close(figures["dc_max_ua_gain10"], 0.010, rel=1e-5)
    close(figures["dc_below_ua_gain10"], 0, abs_=1e-12)
    close(figures["dc_above_ua_gain10"], 0.020, rel=1e-5)


def test_dc_tolerance_takes_the_first_crossing(tmp_path):
    # the gain leaves the band at 160 nA, and a later step back inside does not count
    rows = dc_rows(10, 80e-9, -1.5, 4.5e5)
    crossed = len(rows)
    rows.append((10, crossed, 20e-9 * 2 ** ((crossed - 1) / 2), 4.5e5, 10, 0.1, -0.3))
    rows += [row for ratio in (3, 1, 0.3) for row in dc_rows(ratio, *DC_CASES[ratio])]
    status, figures = run_script("dc_tolerance.py", write(tmp_path / "t.txt", DC_HEADER, rows))
    assert status == 0
    close(figures["dc_max_ua_gain10"], 80e-9 * 2 ** (1 / 1.5) * 1e6, rel=1e-5)


@pytest.mark.parametrize("case", ["missing file", "garbled number", "short line", "wrong header",
                                  "missing gain", "never past 1 dB", "no zero step",
                                  "S1 not held", "X not held"])
def test_dc_tolerance_broken_tables_fail(tmp_path, case):
    table = dc_table(tmp_path / "t.txt")
    lines = table.read_text().splitlines()
    if case == "missing file":
        table.unlink()
    elif case == "garbled number":
        lines[5] = lines[5].replace("e-", "x-", 1)
    elif case == "short line":
        lines[5] = " ".join(lines[5].split()[:-1])
    elif case == "wrong header":
        lines[0] = "ratio step idc_a current_gain transimpedance_ohm"
    elif case == "missing gain":
        lines = [line for line in lines if not line.startswith("3 ")]
    elif case == "never past 1 dB":
        lines = [line for line in lines if not line.startswith("10 ")]
        lines += [" ".join(f"{v:.9g}" for v in row) for row in dc_rows(10, 1.0, -1, 4.5e5, steps=10)]
    elif case == "no zero step":
        lines = [line for line in lines if not line.startswith("10 0 ")]
    elif case in ("S1 not held", "X not held"):
        # 5.2 mV off the pin at the reference step of gain 3
        index = next(i for i, line in enumerate(lines) if line.startswith("3 0 "))
        words = lines[index].split()
        words[5 if case == "S1 not held" else 6] = "5.2"
        lines[index] = " ".join(words)
    if table.exists():
        table.write_text("\n".join(lines) + "\n")
    status, figures = run_script("dc_tolerance.py", table)
    assert status != 0
    assert not figures


# input range

RANGE_HEADER = "ratio step amplitude_a thd_pct out_amplitude_v"

# THD in % per uA of amplitude and the transimpedance, different at each gain
RANGE_CASES = {10: (2.2, 455e3), 3: (0.9, 143e3), 1: (0.3, 49.6e3), 0.3: (0.07, 15.5e3)}


def range_rows(ratio, thd_per_ua, transimpedance, steps=24):
    rows = []
    for step in range(steps):
        amplitude = 1e-6 / ratio * 2 ** (step / 4)
        thd = thd_per_ua * amplitude * 1e6
        rows.append((ratio, step, amplitude, thd, transimpedance * amplitude))
        if thd > 1:
            break
    return rows


@pytest.mark.parametrize("order", [(10, 3, 1, 0.3), (0.3, 1, 3, 10)])
def test_input_range_known_limits(tmp_path, order):
    rows = [row for ratio in order for row in range_rows(ratio, *RANGE_CASES[ratio])]
    status, figures = run_script("input_range.py", write(tmp_path / "t.txt", RANGE_HEADER, rows))
    assert status == 0
    for ratio, name in NAMES.items():
        thd_per_ua, transimpedance = RANGE_CASES[ratio]
        close(figures[f"range_ua_{name}"], 1 / thd_per_ua, rel=1e-5)
        # the two sweep steps around the limit
        below, above = figures[f"range_below_ua_{name}"], figures[f"range_above_ua_{name}"]
        assert below < 1 / thd_per_ua < above
        close(above / below, 2 ** 0.25, rel=1e-5)
        close(figures[f"swing_mv_{name}"], transimpedance / thd_per_ua * 1e-3, rel=1e-5)


@pytest.mark.parametrize("case", ["missing file", "garbled number", "missing gain",
                                  "over 1 % at the first step", "never past 1 %", "zero THD",
                                  "channel off"])
def test_input_range_broken_tables_fail(tmp_path, case):
    rows = [row for ratio in NAMES for row in range_rows(ratio, *RANGE_CASES[ratio])]
    table = write(tmp_path / "t.txt", RANGE_HEADER, rows)
    lines = table.read_text().splitlines()
    if case == "missing file":
        table.unlink()
    elif case == "garbled number":
        lines[3] = lines[3] + "x"
    elif case == "missing gain":
        lines = [line for line in lines if not line.startswith("0.3 ")]
    elif case == "over 1 % at the first step":
        lines = [line for line in lines if not line.startswith("10 ")]
        lines += [" ".join(f"{v:.9g}" for v in row) for row in range_rows(10, 50, 455e3)]
    elif case == "never past 1 %":
        lines = [line for line in lines if not line.startswith("1 ")]
        lines += [" ".join(f"{v:.9g}" for v in row) for row in range_rows(1, 1e-3, 49.6e3, steps=6)]
    elif case == "channel off":
        # OUT at 0.4 of what gain 3 and the 50 kOhm resistor give at the first step
        index = next(i for i, line in enumerate(lines) if line.startswith("3 0 "))
        words = lines[index].split()
        words[4] = f"{0.4 * 3 * 50e3 * float(words[2]):.9g}"
        lines[index] = " ".join(words)
    elif case == "zero THD":
        words = lines[2].split()
        words[3] = "0"
        lines[2] = " ".join(words)
    if table.exists():
        table.write_text("\n".join(lines) + "\n")
    status, figures = run_script("input_range.py", table)
    assert status != 0
    assert not figures
