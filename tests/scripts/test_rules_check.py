"""Short tests of scripts/rules_check.py on small layouts written here."""

import pathlib
import subprocess
import sys

import klayout.db as kdb
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[2]
SCRIPT = ROOT / "scripts" / "rules_check.py"
sys.path.insert(0, str(ROOT / "scripts"))
import rules_check  # noqa: E402

ACTIV, CONT, PSD, NWELL = (1, 0), (6, 0), (14, 0), (31, 0)
METAL1, METAL2, METAL3, TOPMETAL2 = (8, 0), (10, 0), (30, 0), (134, 0)


def write(path, shapes):
    """Write one top cell; shapes are (layer, x1, y1, x2, y2) in um."""
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for layer, x1, y1, x2, y2 in shapes:
        index = layout.layer(*layer)
        top.shapes(index).insert(kdb.DBox(x1, y1, x2, y2))
    layout.write(str(path))
    return str(path)


def tie(x, y):
    """A contacted P+ substrate tie, 1 um square, lower left at (x, y)."""
    return [(ACTIV, x, y, x + 1, y + 1), (PSD, x - 0.1, y - 0.1, x + 1.1, y + 1.1),
            (CONT, x + 0.4, y + 0.4, x + 0.56, y + 0.56)]


def counts(path):
    layout, cell = rules_check.load(path)
    result = {"LU.b": len(rules_check.lu_b(layout, cell))}
    for rule, layers, width, run, space in rules_check.WIDE_RULES:
        result[rule] = sum(len(rules_check.wide_spacing(layout, cell, layer, width, run, space))
                           for layer in layers)
    return result


def only(result, rule, number):
    """The named rule has this many violations and every other rule none."""
    assert result[rule] == number, result
    assert all(n == 0 for r, n in result.items() if r != rule), result


# ---- LU.b

def test_lu_b_nplus_near_tie_passes(tmp_path):
    # N+ 2 um square, 15 um from the tie
    path = write(tmp_path / "a.gds", [(ACTIV, 0, 0, 2, 2)] + tie(17, 0))
    only(counts(path), "LU.b", 0)


def test_lu_b_nplus_far_from_tie_fails(tmp_path):
    path = write(tmp_path / "a.gds", [(ACTIV, 0, 0, 2, 2)] + tie(27, 0))
    only(counts(path), "LU.b", 1)


def test_lu_b_every_part_counts(tmp_path):
    # A 30 um N+ strip, 4 um from the tie at one end and 34 um at the other
    path = write(tmp_path / "a.gds", [(ACTIV, 0, 0, 30, 1)] + tie(-5, 0))
    only(counts(path), "LU.b", 1)


def test_lu_b_tie_needs_a_contact(tmp_path):
    bare = [(ACTIV, 17, 0, 18, 1), (PSD, 16.9, -0.1, 18.1, 1.1)]
    path = write(tmp_path / "a.gds", [(ACTIV, 0, 0, 2, 2)] + bare)
    only(counts(path), "LU.b", 1)


def test_lu_b_ignores_nplus_in_nwell(tmp_path):
    path = write(tmp_path / "a.gds", [(ACTIV, 0, 0, 2, 2), (NWELL, -1, -1, 3, 3)] + tie(40, 0))
    only(counts(path), "LU.b", 0)


# ---- Metal1: 0.22 um beside a line wider than 0.3 um, run above 1 um

def test_m1_wide_line_space_fails(tmp_path):
    path = write(tmp_path / "a.gds", [(METAL1, 0, 0, 5, 0.35), (METAL1, 0, 0.55, 5, 0.75)])
    only(counts(path), "M1.wide", 1)


def test_m1_wide_line_either_side(tmp_path):
    # the narrow line below, the wide line above: same result
    path = write(tmp_path / "a.gds", [(METAL1, 0, 0, 5, 0.2), (METAL1, 0, 0.4, 5, 0.75)])
    only(counts(path), "M1.wide", 1)


def test_m1_wide_line_space_passes(tmp_path):
    path = write(tmp_path / "a.gds", [(METAL1, 0, 0, 5, 0.35), (METAL1, 0, 0.58, 5, 0.78)])
    only(counts(path), "M1.wide", 0)


def test_m1_narrow_lines_pass(tmp_path):
    path = write(tmp_path / "a.gds", [(METAL1, 0, 0, 5, 0.28), (METAL1, 0, 0.48, 5, 0.68)])
    only(counts(path), "M1.wide", 0)


def test_m1_short_run_passes(tmp_path):
    path = write(tmp_path / "a.gds", [(METAL1, 0, 0, 5, 0.35), (METAL1, 2, 0.55, 2.8, 0.75)])
    only(counts(path), "M1.wide", 0)


# ---- Metal2 to Metal5: 0.24 um beside a line wider than 0.39 um

def test_mx_wide_line_space_fails(tmp_path):
    path = write(tmp_path / "a.gds", [(METAL3, 0, 0, 5, 0.45), (METAL3, 0, 0.67, 5, 0.9)])
    only(counts(path), "Mx.wide", 1)


def test_mx_wide_line_space_passes(tmp_path):
    path = write(tmp_path / "a.gds", [(METAL3, 0, 0, 5, 0.45), (METAL3, 0, 0.7, 5, 0.93)])
    only(counts(path), "Mx.wide", 0)


def test_mx_line_of_width_0_35_passes(tmp_path):
    path = write(tmp_path / "a.gds", [(METAL2, 0, 0, 5, 0.35), (METAL2, 0, 0.57, 5, 0.8)])
    only(counts(path), "Mx.wide", 0)


# ---- 0.6 um beside a line wider than 10 um over a run above 10 um

def test_wide10_fails(tmp_path):
    path = write(tmp_path / "a.gds", [(METAL2, 0, 0, 12, 12), (METAL2, 0, 12.4, 12, 12.8)])
    only(counts(path), "Mx.wide10", 1)


def test_wide10_passes(tmp_path):
    path = write(tmp_path / "a.gds", [(METAL2, 0, 0, 12, 12), (METAL2, 0, 12.7, 12, 13.1)])
    only(counts(path), "Mx.wide10", 0)


def test_wide10_short_run_passes(tmp_path):
    path = write(tmp_path / "a.gds", [(METAL2, 0, 0, 12, 12), (METAL2, 2, 12.4, 8, 12.8)])
    only(counts(path), "Mx.wide10", 0)


# ---- TopMetal2: 5 um beside a line wider than 5 um over a run above 50 um

def test_tm2_fails(tmp_path):
    path = write(tmp_path / "a.gds", [(TOPMETAL2, 0, 0, 60, 6), (TOPMETAL2, 0, 10, 60, 12)])
    only(counts(path), "TM2.wide", 1)


def test_tm2_passes(tmp_path):
    path = write(tmp_path / "a.gds", [(TOPMETAL2, 0, 0, 60, 6), (TOPMETAL2, 0, 11.5, 60, 13.5)])
    only(counts(path), "TM2.wide", 0)


def test_tm2_short_run_passes(tmp_path):
    path = write(tmp_path / "a.gds", [(TOPMETAL2, 0, 0, 60, 6), (TOPMETAL2, 0, 10, 40, 12)])
    only(counts(path), "TM2.wide", 0)


# ---- the command

def run(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *args], capture_output=True, text=True)


def test_command_exit_codes(tmp_path):
    clean = write(tmp_path / "clean.gds", [(METAL1, 0, 0, 5, 0.35)])
    dirty = write(tmp_path / "dirty.gds", [(METAL1, 0, 0, 5, 0.35), (METAL1, 0, 0.55, 5, 0.75)])
    ok = run(clean)
    assert ok.returncode == 0, ok.stdout + ok.stderr
    assert "M1.wide: 0 violations" in ok.stdout
    bad = run(dirty)
    assert bad.returncode != 0
    assert "M1.wide: 1 violations" in bad.stdout


def test_missing_gds_fails(tmp_path):
    result = run(str(tmp_path / "none.gds"))
    assert result.returncode != 0
    assert "cannot read" in result.stderr


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58not a gds stream at all")
    result = run(str(path))
    assert result.returncode != 0


def test_two_top_cells_need_a_name(tmp_path):
    layout = kdb.Layout()
    for name in ("a", "b"):
        layout.create_cell(name)
    path = tmp_path / "two.gds"
    layout.write(str(path))
    result = run(str(path))
    assert result.returncode != 0
    assert "--cell" in result.stderr
