import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

DECK = """* oscillation read on a known waveform
btank tank 0 v={source}
rtank tank 0 1k
.control
tran 5p 60n
let vtank=v(tank)
let t_early=25n
let t_late=45n
.include {root}/benches/read_oscillation.inc
echo "f_ghz = $&f_ghz"
echo "drift_pct = $&drift_pct"
echo "swing_mvpp = $&swing_mvpp"
.endc
.end
"""


def read(tmp_path, source):
    if not shutil.which("ngspice"):
        pytest.fail("ngspice not found")
    deck = tmp_path / "read.sp"
    deck.write_text(DECK.format(root=ROOT, source=source))
    done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path, timeout=60)
    figures = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)\s*$", done.stdout)}
    errors = re.findall(r"(?m)^Error: (.*)$", done.stdout + done.stderr)
    return figures, errors


def test_steady_sine(tmp_path):
    figures, errors = read(tmp_path, "0.5*sin(2*pi*2.4e9*time)")
    assert errors == []
    assert figures["f_ghz"] == pytest.approx(2.4, rel=1e-4)
    assert figures["drift_pct"] < 1e-3
    assert figures["swing_mvpp"] == pytest.approx(1000, rel=0.01)


def test_chirp_gives_its_drift(tmp_path):
    # 2 GHz rising 2 MHz every 20 ns: 0.1% between the windows, read at the late one
    figures, errors = read(tmp_path, "0.5*sin(2*pi*(2e9*time+0.5*1e14*time*time))")
    assert errors == []
    assert figures["drift_pct"] == pytest.approx(0.1, rel=0.05)
    assert figures["f_ghz"] == pytest.approx(2.0 + 1e14 * 47.5e-9 / 1e9, rel=3e-4)


def test_slow_growth_passes(tmp_path):
    # 1% every 5 cycles at 5 GHz is under the 2% bar
    _, errors = read(tmp_path, "0.3*exp(time/100e-9)*sin(2*pi*5e9*time)")
    assert errors == []


def test_dead_tank_voids_the_run(tmp_path):
    _, errors = read(tmp_path, "40e-6*sin(2*pi*2.4e9*time)")
    assert any("under 200 mV" in error for error in errors)


def test_growing_tank_voids_the_run(tmp_path):
    # grows 3.4% every 5 cycles at 5 GHz
    _, errors = read(tmp_path, "0.3*exp(time/30e-9)*sin(2*pi*5e9*time)")
    assert any("still grows" in error for error in errors)


def test_settled_tank_is_not_growing(tmp_path):
    _, errors = read(tmp_path, "0.3*(1-0.5*exp(-time/5e-9))*sin(2*pi*5e9*time)")
    assert errors == []
