import os
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "flow"))
from wide_metal_space import METALS  # noqa: E402

CHECK = ROOT / "flow" / "wide_metal_space.py"
PYTHON = os.environ.get("PYTHON_EXE", "python3")


def run_check(*paths):
    return subprocess.run([PYTHON, str(CHECK), *map(str, paths)], capture_output=True, text=True, timeout=120)


def two_lines(tmp_path, metal, widths, space, run):
    """Two horizontal lines of one metal, the second above the first, overlapping over run um."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("case")
    index = layout.layer(*METALS[metal])
    lower, upper = widths
    top.shapes(index).insert(db.DBox(0, 0, 3.0, lower))
    top.shapes(index).insert(db.DBox(3.0 - run, lower + space, 6.0 - run, lower + space + upper))
    path = tmp_path / "case.gds"
    layout.write(str(path))
    return path


@pytest.mark.parametrize("metal, widths, space, run, found", [
    ("Metal3", (0.5, 0.5), 0.22, 2.0, 1),    # both wide, closer than Mn.e's 0.24 um
    ("Metal3", (0.5, 0.3), 0.22, 2.0, 1),    # one wide line is enough
    ("Metal3", (0.5, 0.5), 0.24, 2.0, 0),    # at the rule
    ("Metal3", (0.3, 0.3), 0.22, 2.0, 0),    # both narrow: only Mn.b's 0.21 um applies
    ("Metal3", (0.5, 0.5), 0.22, 0.9, 0),    # side by side for less than 1 um
    ("Metal1", (0.35, 0.35), 0.20, 2.0, 1),  # M1.e: 0.22 um beside Metal1 wider than 0.3 um
])
def test_spacing_beside_wide_metal(tmp_path, metal, widths, space, run, found):
    done = run_check(two_lines(tmp_path, metal, widths, space, run))
    rule = "M1.e" if metal == "Metal1" else "M3.e"
    assert f"case {rule}: {found} places" in done.stdout, done.stdout + done.stderr
    assert done.returncode == (1 if found else 0), done.stdout + done.stderr


def test_a_missing_layout_can_not_pass(tmp_path):
    done = run_check(tmp_path / "none.gds")
    assert done.returncode == 2
    assert "can't check" in done.stderr


@pytest.mark.parametrize("cell", ["dl_core", "dl_bandsw"])
def test_drawn_cells_keep_the_spacing_beside_wide_metal(cell):
    gds = ROOT / "build" / "layout" / f"{cell}.gds"
    assert gds.is_file(), "run make layout first"
    done = run_check(gds)
    assert done.returncode == 0, done.stdout + done.stderr
    assert done.stdout.count(f"{cell} ") == 2 * len(METALS)  # rules e and f on each metal


def test_planted_stripe_gap_is_found(tmp_path):
    """The planted bug sets the core's stripes 0.22 um apart; the check must find every pair of them."""
    for tool in ("magic", "patch"):
        assert shutil.which(tool), f"{tool} not found"
    shutil.copytree(ROOT / "layout", tmp_path / "layout")
    patch = ROOT / "tests" / "faults" / "core_stripe_gap.patch"
    subprocess.run(["patch", "-s", "-p1", "-i", str(patch)], cwd=tmp_path, check=True, timeout=60)
    rc = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"
    subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), "layout/dl_core.tcl"], cwd=tmp_path,
                   stdin=subprocess.DEVNULL, capture_output=True, check=True, timeout=300)
    done = run_check(tmp_path / "build" / "layout" / "dl_core.gds")
    assert done.returncode == 1, done.stdout + done.stderr
    # two gaps in each of the six mirror rows and two pair rows, four in the dump, and one in each of the bias
    # diode's strip, the band switch and the two control pMOS
    assert "dl_core M3.e: 24 places" in done.stdout, done.stdout
