# Layout rule script tests

import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "check_rules.py"

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
METAL3 = (30, 0)
TOPMETAL2 = (134, 0)


def write_gds(path, boxes, top="rules_case"):
    # Draw boxes given in um as (layer, left, bottom, right, top)
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(top)
    for (layer, datatype), *corners in boxes:
        index = layout.layer(layer, datatype)
        cell.shapes(index).insert(db.DBox(*corners))
    layout.write(str(path))
    return path


def check(path, *arguments):
    result = subprocess.run([sys.executable, str(SCRIPT), str(path), *arguments],
                            capture_output=True, text=True, timeout=120)
    print(result.stdout, result.stderr)
    return result


def tie_at(x, y):
    return [(ACTIV, x, y, x + 1, y + 1), (PSD, x - 0.2, y - 0.2, x + 1.2, y + 1.2)]


def test_lu_b_passes_n_plus_10_um_from_a_tie(tmp_path):
    gds = write_gds(tmp_path / "near.gds", tie_at(0, 0) + [(ACTIV, 11, 0, 13, 1)])
    result = check(gds)
    assert result.returncode == 0
    assert "PASS" in result.stdout


def test_lu_b_fails_n_plus_25_um_from_the_only_tie(tmp_path):
    gds = write_gds(tmp_path / "far.gds", tie_at(0, 0) + [(ACTIV, 26, 0, 28, 1)])
    result = check(gds)
    assert result.returncode == 1
    assert "LU.b" in result.stdout


def test_lu_b_fails_far_end_of_n_plus_that_starts_near_a_tie(tmp_path):
    # Near end 5 um from the tie, far end 30 um away
    gds = write_gds(tmp_path / "long.gds", tie_at(0, 0) + [(ACTIV, 6, 0, 31, 1)])
    result = check(gds)
    assert result.returncode == 1
    assert "LU.b" in result.stdout
    assert "30.0" in result.stdout


def test_lu_b_passes_n_plus_inside_nwell(tmp_path):
    gds = write_gds(tmp_path / "nwell.gds", tie_at(0, 0) + [
        (NWELL, 24, -2, 32, 3), (ACTIV, 26, 0, 28, 1)])
    result = check(gds)
    assert result.returncode == 0


def test_m1_e_fails_wide_lines_0p20_apart_over_2_um(tmp_path):
    gds = write_gds(tmp_path / "m1_close.gds", [(METAL1, 0, 0, 1, 2), (METAL1, 1.2, 0, 2.2, 2)])
    result = check(gds)
    assert result.returncode == 1
    assert "M1.e" in result.stdout
    assert "space 0.200 um" in result.stdout


def test_m1_e_passes_wide_lines_0p22_apart_over_2_um(tmp_path):
    gds = write_gds(tmp_path / "m1_spaced.gds", [(METAL1, 0, 0, 1, 2), (METAL1, 1.22, 0, 2.22, 2)])
    result = check(gds)
    assert result.returncode == 0


def test_m1_e_fails_wide_line_0p20_from_a_narrow_line(tmp_path):
    # The kit's rule applies when at least one of the two lines is wide
    gds = write_gds(tmp_path / "m1_narrow.gds", [(METAL1, 0, 0, 1, 2), (METAL1, 1.2, 0, 1.36, 2)])
    result = check(gds)
    assert result.returncode == 1
    assert "M1.e" in result.stdout


def test_m1_e_passes_wide_lines_0p20_apart_over_1_um(tmp_path):
    gds = write_gds(tmp_path / "m1_short.gds", [(METAL1, 0, 0, 1, 2), (METAL1, 1.2, 1, 2.2, 3)])
    result = check(gds)
    assert result.returncode == 0


def test_m3_f_fails_12_um_lines_0p5_apart_over_12_um(tmp_path):
    gds = write_gds(tmp_path / "m3_close.gds", [(METAL3, 0, 0, 12, 12), (METAL3, 12.5, 0, 24.5, 12)])
    result = check(gds)
    assert result.returncode == 1
    assert "M3.f" in result.stdout
    assert "M3.e" not in result.stdout


def test_m3_f_passes_12_um_lines_0p6_apart_over_12_um(tmp_path):
    gds = write_gds(tmp_path / "m3_spaced.gds", [(METAL3, 0, 0, 12, 12), (METAL3, 12.6, 0, 24.6, 12)])
    result = check(gds)
    assert result.returncode == 0


def test_tm2_br_fails_6_um_lines_4_um_apart_over_60_um(tmp_path):
    gds = write_gds(tmp_path / "tm2_close.gds", [(TOPMETAL2, 0, 0, 6, 60), (TOPMETAL2, 10, 0, 16, 60)])
    result = check(gds)
    assert result.returncode == 1
    assert "TM2.bR" in result.stdout


def test_tm2_br_passes_6_um_lines_5_um_apart_over_60_um(tmp_path):
    gds = write_gds(tmp_path / "tm2_spaced.gds", [(TOPMETAL2, 0, 0, 6, 60), (TOPMETAL2, 11, 0, 17, 60)])
    result = check(gds)
    assert result.returncode == 0


def test_missing_file_is_an_error(tmp_path):
    result = check(tmp_path / "absent.gds")
    assert result.returncode == 2
    assert "does not exist" in result.stdout


def test_unreadable_file_is_an_error(tmp_path):
    garbage = tmp_path / "garbage.gds"
    garbage.write_bytes(b"not a layout\n")
    result = check(garbage)
    assert result.returncode == 2
    assert "cannot read" in result.stdout


def test_zero_byte_file_is_an_error(tmp_path):
    empty = tmp_path / "zero.gds"
    empty.write_bytes(b"")
    result = check(empty)
    assert result.returncode == 2
    assert "cannot read" in result.stdout


def test_layout_without_cells_is_an_error(tmp_path):
    gds = tmp_path / "no_cells.gds"
    db.Layout().write(str(gds))
    result = check(gds)
    assert result.returncode == 2
    assert "empty" in result.stdout


def test_empty_layout_is_an_error(tmp_path):
    gds = write_gds(tmp_path / "empty.gds", [])
    result = check(gds)
    assert result.returncode == 2
    assert "empty" in result.stdout


def test_unknown_top_cell_is_an_error(tmp_path):
    gds = write_gds(tmp_path / "named.gds", [(METAL1, 0, 0, 1, 2)])
    result = check(gds, "--top", "haygm_ota")
    assert result.returncode == 2
    assert "no cell haygm_ota" in result.stdout
