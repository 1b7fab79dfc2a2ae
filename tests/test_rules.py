# Tests of the specification's own measurement of LU.b and the wide-line
# spacing (layout/rules.py), on small drawn cases and on the drawn core

import os
import shutil
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
RULES = ROOT / "layout" / "rules.py"
PLANTED = ROOT / "tests" / "faults" / "no_strip_ties.patch"

ACTIV, CONT, PSD, NWELL = (1, 0), (6, 0), (14, 0), (31, 0)
METAL1, METAL2 = (8, 0), (10, 0)


def measure(gds):
    """Status and printout of the measurement; a distance is printed as an upper
    bound within 0.01 um, found by halving."""
    run = subprocess.run(["klayout", "-zz", "-r", str(RULES), "-rd", "gds=%s" % gds],
                         capture_output=True, text=True, timeout=300)
    print(run.stdout, run.stderr)
    return run.returncode, run.stdout


def drawn(tmp_path, shapes):
    """GDS of one cell with boxes given as (layer, x1, y1, x2, y2) in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("case")
    for spec, *box in shapes:
        cell.shapes(layout.layer(*spec)).insert(db.DBox(*box))
    path = tmp_path / "case.gds"
    layout.write(str(path))
    return path


def tie(x, y):
    return [(ACTIV, x, y, x + 1, y + 1), (PSD, x - 0.03, y - 0.03, x + 1.03, y + 1.03),
            (CONT, x + 0.42, y + 0.42, x + 0.58, y + 0.58), (METAL1, x + 0.3, y + 0.3, x + 0.7, y + 0.7)]


# LU.b

def test_n_plus_within_reach_is_met(tmp_path):
    status, out = measure(drawn(tmp_path, tie(0, 0) + [(ACTIV, 5, 0, 15, 2)]))
    assert status == 0
    assert "LU.b met: farthest N+ Activ outside NWell lies 14.04 um" in out
    assert out.rstrip().endswith("rules: met")


def test_part_of_n_plus_beyond_reach_is_missed(tmp_path):
    # one N+ area that starts 5 um from the tie and ends 30 um from it: the
    # kit's deck passes it, because the area touches the tie's reach
    status, out = measure(drawn(tmp_path, tie(0, 0) + [(ACTIV, 5, 0, 31, 1)]))
    assert status == 1
    assert "LU.b missed: farthest N+ Activ outside NWell lies 30.0" in out
    assert "LU.b miss: 10.000 um2 of N+ Activ beyond 20.0 um, centred at (26.00, 0.50)" in out
    assert out.rstrip().endswith("rules: 1 missed")


def test_n_plus_in_a_well_and_p_plus_are_not_judged(tmp_path):
    shapes = tie(0, 0) + [(ACTIV, 40, 0, 42, 2), (NWELL, 39, -1, 43, 3),
                          (ACTIV, 50, 0, 52, 2), (PSD, 49.9, -0.1, 52.1, 2.1),
                          (ACTIV, 3, 0, 4, 1)]
    status, out = measure(drawn(tmp_path, shapes))
    assert status == 0
    assert "farthest N+ Activ outside NWell lies 3.01 um" in out


def test_p_plus_without_a_contact_is_no_tie(tmp_path):
    shapes = tie(0, 0) + [(ACTIV, 40, 0, 41, 1), (PSD, 39.97, -0.03, 41.03, 1.03), (ACTIV, 44, 0, 45, 1)]
    status, out = measure(drawn(tmp_path, shapes))
    assert status == 1
    assert "LU.b missed: farthest N+ Activ outside NWell lies 44.0" in out


def test_layout_without_a_tie_cant_be_measured(tmp_path):
    status, out = measure(drawn(tmp_path, [(ACTIV, 0, 0, 2, 2)]))
    assert status == 2
    assert "rules: can't measure: LU.b: the layout has no substrate tie" in out


def test_missing_layout_cant_be_measured(tmp_path):
    status, out = measure(tmp_path / "none.gds")
    assert status == 2
    assert "rules: can't measure: can't read" in out


# Wide-line spacing

def test_wide_metal1_lines_too_close_are_missed(tmp_path):
    shapes = tie(0, 0) + [(ACTIV, 2, 0, 3, 1), (METAL1, 0, 10, 5, 10.4), (METAL1, 0, 10.6, 5, 10.8)]
    status, out = measure(drawn(tmp_path, shapes))
    assert status == 1
    assert "M1.e missed: 1 places under the space" in out
    assert "M1.e miss: space 0.200 um at (2.50, 10.50)" in out


def test_narrow_metal1_lines_and_short_runs_are_met(tmp_path):
    shapes = tie(0, 0) + [(ACTIV, 2, 0, 3, 1),
                          (METAL1, 0, 10, 5, 10.3), (METAL1, 0, 10.5, 5, 10.8),       # 0.3 um is not wider
                          (METAL1, 10, 10, 15, 10.4), (METAL1, 14, 10.6, 14.9, 11)]   # run of 0.9 um
    status, out = measure(drawn(tmp_path, shapes))
    assert status == 0
    assert "M1.e met: 0 places under the space" in out


def test_metal2_beside_a_wide_line_needs_0_24_um(tmp_path):
    shapes = tie(0, 0) + [(ACTIV, 2, 0, 3, 1), (METAL2, 0, 10, 5, 10.5), (METAL2, 0, 10.73, 5, 10.93),
                          (METAL2, 0, 20, 5, 20.5), (METAL2, 0, 20.74, 5, 20.94)]
    status, out = measure(drawn(tmp_path, shapes))
    assert status == 1
    assert "M2.e missed: 1 places under the space" in out
    assert "M2.e miss: space 0.230 um at (2.50, 10.62)" in out or "M2.e miss: space 0.230 um at (2.50, 10.61)" in out


def test_very_wide_metal_needs_0_6_um(tmp_path):
    shapes = tie(0, 0) + [(ACTIV, 2, 0, 3, 1), (METAL2, 0, 10, 20, 22), (METAL2, 0, 22.5, 20, 23)]
    status, out = measure(drawn(tmp_path, shapes))
    assert status == 1
    assert "M2.f missed: 1 places under the space" in out
    assert "M2.e met" in out


# The drawn core

def build_core(tmp_path, patch=None):
    copy = tmp_path / "project"
    shutil.copytree(ROOT / "layout", copy / "layout")
    shutil.copytree(ROOT / "netlist", copy / "netlist")
    if patch:
        subprocess.run(["git", "apply", str(patch)], cwd=copy, check=True)
    env = dict(os.environ)
    env.setdefault("KLAYOUT_PATH", os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout"))
    gds = copy / "kimro_core.gds"
    run = subprocess.run(["klayout", "-zz", "-r", "layout/core.py", "-rd", "output=%s" % gds],
                         cwd=copy, env=env, capture_output=True, text=True, timeout=600)
    print(run.stdout[-2000:], run.stderr[-2000:])
    assert run.returncode == 0 and gds.exists()
    return gds, run.stdout


def test_drawn_core_meets_both_rules(tmp_path):
    gds, drawing = build_core(tmp_path)
    assert "layout: 5 substrate ties on strips far from a VSS band" in drawing
    status, out = measure(gds)
    assert status == 0
    assert "rules: LU.b met" in out
    assert out.rstrip().endswith("rules: met")


def test_planted_strip_ties_taken_away_are_caught(tmp_path):
    assert PLANTED.read_text().startswith("Deliberate test bug")
    gds, drawing = build_core(tmp_path, PLANTED)
    assert "layout: 0 substrate ties on strips far from a VSS band" in drawing
    status, out = measure(gds)
    assert status == 1
    assert "LU.b missed: farthest N+ Activ outside NWell lies 24.0" in out
    assert out.count("LU.b miss:") == 3
