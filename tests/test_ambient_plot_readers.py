"""Readers of the ambient light mode plots"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

from plot_ambient_rest import rest_curves  # noqa: E402
from plot_ambient_response import response_curves, response_figures  # noqa: E402
from plot_common import RunError, figures  # noqa: E402

# two points of each mode, the second with the mode off not held
REST_LOG = """Circuit: ambient rest
point_count = 2
idc_ua_on1 = 0
out_v_on1 = 0.4137
s1_offset_mv_on1 = 0.0008
held_on1 = 1
idc_ua_on2 = 10
out_v_on2 = 0.4091
s1_offset_mv_on2 = 0.0016
held_on2 = 1
held_count_on = 2
idc_ua_off1 = 0
out_v_off1 = 0.3497
held_off1 = 1
idc_ua_off2 = 10
out_v_off2 = 0.0044
held_off2 = 0
held_count_off = 1
"""

RESPONSE_LOG = """held_on_p1 = 1
zt_100k_kohm_on_p1 = 414.7
highpass_hz_on_p1 = 1650
held_on_p6 = 1
zt_100k_kohm_on_p6 = 49.9
highpass_hz_on_p6 = 540
held_off_p1 = 1
zt_100k_kohm_off_p1 = 463.8
"""

GRID = " 1.0e+01  6.8e+01 \n 1.0e+03  1.1e+02 \n 1.0e+05  1.12e+02 \n"


def rest_folder(tmp_path, text):
    (tmp_path / "run.log").write_text(text)
    return tmp_path


def test_rest_curves_known_log(tmp_path):
    curves = rest_curves(figures(rest_folder(tmp_path, REST_LOG)))
    print(f"\n  curves {curves}")
    assert curves["on"] == ([0.0, 10.0], [0.4137, 0.4091], [True, True])
    assert curves["off"] == ([0.0, 10.0], [0.3497, 0.0044], [True, False])


def test_rest_curves_without_a_log(tmp_path):
    with pytest.raises(RunError):
        rest_curves(figures(tmp_path))


@pytest.mark.parametrize("case, old, new", [
    ("garbled value", "out_v_on2 = 0.4091", "out_v_on2 = 0.40x1"),
    ("garbled line", "out_v_off2 = 0.0044", "out_v_off2 0.0044"),
    ("missing point count", "point_count = 2", ""),
    ("point count not whole", "point_count = 2", "point_count = 2.5"),
    ("held mark not 0 or 1", "held_off2 = 0", "held_off2 = 0.5"),
    ("held count against the marks", "held_count_off = 1", "held_count_off = 2"),
    ("current not rising", "idc_ua_on2 = 10", "idc_ua_on2 = 0"),
    ("value not finite", "out_v_on1 = 0.4137", "out_v_on1 = nan"),
])
def test_rest_curves_broken_logs_fail(tmp_path, case, old, new):
    assert old in REST_LOG
    print(f"\n  {case}")
    with pytest.raises(RunError):
        rest_curves(figures(rest_folder(tmp_path, REST_LOG.replace(old, new))))


def test_response_figures_known_log(tmp_path):
    (tmp_path / "run.log").write_text(RESPONSE_LOG)
    found = response_figures(figures(tmp_path))
    print(f"\n  figures {found}")
    assert found == {"on_p1": (414.7, 1650.0), "on_p6": (49.9, 540.0), "off_p1": (463.8, None)}


@pytest.mark.parametrize("case, old, new", [
    ("not held", "held_on_p6 = 1", "held_on_p6 = 0"),
    ("no high-pass with the mode on", "highpass_hz_on_p1 = 1650", ""),
    ("garbled transimpedance", "zt_100k_kohm_off_p1 = 463.8", "zt_100k_kohm_off_p1 = 46e.8"),
    ("negative high-pass", "highpass_hz_on_p6 = 540", "highpass_hz_on_p6 = -540"),
])
def test_response_figures_broken_logs_fail(tmp_path, case, old, new):
    assert old in RESPONSE_LOG
    (tmp_path / "run.log").write_text(RESPONSE_LOG.replace(old, new))
    print(f"\n  {case}")
    with pytest.raises(RunError):
        response_figures(figures(tmp_path))


def write_cases(folder, texts):
    for case, text in texts.items():
        (folder / f"ambient_curve_{case}.txt").write_text(text)


def test_response_curves_known_files(tmp_path):
    write_cases(tmp_path, {"on_p1": GRID, "on_p6": GRID.replace("1.1e+02", "9.0e+01"), "off_p1": GRID})
    curves = response_curves(tmp_path)
    print(f"\n  read {len(curves)} cases")
    assert curves["on_p1"] == ([10.0, 1e3, 1e5], [68.0, 110.0, 112.0])
    assert curves["on_p6"] == ([10.0, 1e3, 1e5], [68.0, 90.0, 112.0])


def test_response_curves_missing_file(tmp_path):
    write_cases(tmp_path, {"on_p1": GRID, "off_p1": GRID})
    with pytest.raises(RunError):
        response_curves(tmp_path)


@pytest.mark.parametrize("case, text", [
    ("garbled line", GRID.replace("1.1e+02", "1.1e+0x")),
    ("other frequencies", GRID.replace("1.0e+03", "2.0e+03")),
])
def test_response_curves_broken_files_fail(tmp_path, case, text):
    write_cases(tmp_path, {"on_p1": GRID, "on_p6": text, "off_p1": GRID})
    print(f"\n  {case}")
    with pytest.raises(RunError):
        response_curves(tmp_path)
