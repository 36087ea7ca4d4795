"""Run readers of the datasheet plots"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

from plot_common import RunError, corners, figures, wrdata_columns  # noqa: E402


def test_wrdata_columns_known_values(tmp_path):
    path = tmp_path / "response.txt"
    path.write_text(" 1.0e+03  1.1e+02  1.0e+03  1.8e+02 \n"
                    " 2.0e+03  1.0e+02  2.0e+03 -9.0e+01 \n")
    scale, (magnitude, phase) = wrdata_columns(path, 2)
    print(f"\n  read {len(scale)} points")
    assert scale == [1e3, 2e3]
    assert magnitude == [110, 100]
    assert phase == [180, -90]


@pytest.mark.parametrize("case, text", [
    ("garbled number", " 1.0e+03  1.1e+0x  1.0e+03  1.8e+02 \n 2.0e+03  1 2.0e+03 2\n"),
    ("missing column", " 1.0e+03  1.1e+02  1.0e+03 \n 2.0e+03  1 2.0e+03 2\n"),
    ("scales differ", " 1.0e+03  1.1e+02  1.5e+03  1.8e+02 \n 2.0e+03  1 2.0e+03 2\n"),
    ("one point", " 1.0e+03  1.1e+02  1.0e+03  1.8e+02 \n"),
    ("not finite", " 1.0e+03  nan  1.0e+03  1.8e+02 \n 2.0e+03  1 2.0e+03 2\n"),
])
def test_wrdata_columns_broken_files_fail(tmp_path, case, text):
    path = tmp_path / "response.txt"
    path.write_text(text)
    print(f"\n  {case}")
    with pytest.raises(RunError):
        wrdata_columns(path, 2)


def test_wrdata_columns_missing_file(tmp_path):
    with pytest.raises(RunError):
        wrdata_columns(tmp_path / "response.txt", 2)


def test_figures_from_a_log(tmp_path):
    (tmp_path / "run.log").write_text("Circuit: x\ngain_p1 = 9.1314\nzt_10k = 4.5e5 at= 1e4\n"
                                      "gain_p2 = 2.8673\nerror = nan-ish\n")
    found = figures(tmp_path)
    print(f"\n  figures {found}")
    assert found == {"gain_p1": 9.1314, "gain_p2": 2.8673}


def test_figures_without_a_log(tmp_path):
    with pytest.raises(RunError):
        figures(tmp_path)


def test_corners_of_the_datasheet_run():
    names = corners("runs/datasheet.toml")
    print(f"\n  corners {names}")
    assert names == ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot_low"]


def test_corners_of_a_missing_configuration():
    with pytest.raises(RunError):
        corners("runs/missing.toml")


def test_corner_curves_read_every_corner_and_refuse_a_void_run(tmp_path):
    from plot_common import corner_curves, plot_options
    options = plot_options(["--run", str(tmp_path)], "test", "doc/unused.png")
    for corner in corners(options.config):
        folder = tmp_path / "spec" / "response" / corner
        folder.mkdir(parents=True)
        (folder / "run.log").write_text("f3db_mhz = 1.5\n")
        (folder / "response.txt").write_text(" 1e3 110 1e3 180\n 1e6 107 1e6 170\n")
    curves = corner_curves(options, "response", "f3db_mhz", 2, "test")
    assert list(curves) == corners(options.config)
    assert curves["tt"] == ([1e3, 1e6], [[110.0, 107.0], [180.0, 170.0]])
    (tmp_path / "spec" / "response" / "ss_hot" / "run.log").write_text("no figure\n")
    with pytest.raises(RunError):
        corner_curves(options, "response", "f3db_mhz", 2, "test")
