import math
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "model" / "dl_vco_model.sv"
INDUCTANCE = {0: 1.4e-9, 1: 0.5e-9}
FIXED = {0: 1.0e-12, 1: 0.8e-12}
VARACTOR = 0.2e-12
UNIT = 10e-15


def ideal_parameters(**changes):
    """A parameter file for ideal coils, so every code's frequency is 1 / (2 pi sqrt(L C))."""
    values = {"f_div_free_hz": 80e6}
    for band in (0, 1):
        values[f"c_fixed_b{band}"] = FIXED[band]
        values[f"c_var_b{band}"] = VARACTOR
        for bit in range(8):
            values[f"c_bit_b{band}_{bit}"] = UNIT * 2 ** bit
        values[f"tau_settle_b{band}"] = 100e-9 * (band + 1)
        values[f"t_start_b{band}"] = 20e-9
        values[f"i_supply_b{band}"] = 7e-3 + band * 2e-3
        values[f"i_idle_b{band}"] = 6e-3
    values.update(changes)
    lines = ["# ideal coils for the model's tests"]
    lines += [f"{name} {value!r}" for name, value in values.items() if value is not None]
    for band, (low, high) in {0: (1.0e9, 4.0e9), 1: (3.0e9, 8.0e9)}.items():
        for index in range(301):
            frequency = low + (high - low) * index / 300
            lines.append(f"yl_b{band} {frequency:.9e} {-1 / (2 * math.pi * frequency * INDUCTANCE[band]):.9e}")
    return "\n".join(lines) + "\n"


def expected(band, code):
    capacitance = FIXED[band] + VARACTOR + UNIT * code
    return 1 / (2 * math.pi * math.sqrt(INDUCTANCE[band] * capacitance))


def simulate(folder, bench, parameters, *plusargs):
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} not found"
    image = folder / "bench.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), str(MODEL), str(bench)], check=True)
    path = folder / "params.txt"
    path.write_text(parameters)
    arguments = [f"+dl_vco_params={path}"] if parameters is not None else []
    return subprocess.run(["vvp", "-n", str(image), *arguments, *plusargs], capture_output=True, text=True,
                          timeout=300)


def states(text):
    found = {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) == 5 and not fields[0].isdigit():
            found[fields[0]] = (float(fields[2]), int(fields[3]), float(fields[4]))
    return found


def test_every_code_resonates_where_the_ideal_tank_does(tmp_path):
    done = simulate(tmp_path, ROOT / "model" / "codes_tb.sv", ideal_parameters())
    assert done.returncode == 0, done.stdout + done.stderr
    rows = [line.split() for line in done.stdout.splitlines() if line.startswith("code ")]
    assert len(rows) == 384
    for _, band, code, f_osc, f_div in rows:
        band, code = int(band), int(code)
        assert float(f_osc) == pytest.approx(expected(band, code), rel=1e-4)
        assert float(f_div) * 64 == pytest.approx(expected(band, code), rel=1e-4)


def test_start_up_and_band_settling(tmp_path):
    done = simulate(tmp_path, ROOT / "tests" / "cases" / "model_timing_tb.sv", ideal_parameters())
    assert done.returncode == 0, done.stdout + done.stderr
    found = states(done.stdout)
    assert found["powerup"][0] == 0 and found["idle"][0] == 0
    assert found["idle"][2] == pytest.approx(6e-3)
    assert found["starting"][0] == 0
    assert found["started"][0] == pytest.approx(expected(0, 5), rel=1e-4)
    # 1 us of div at f / 64 toggles 2 f / 64 times a microsecond
    assert found["running"][1] == pytest.approx(expected(0, 5) / 32 * 1e-6, abs=1)
    assert found["running"][2] == pytest.approx(7e-3)
    # 200 ns of tau in the high band: settled after 460.5 ns, div still before
    assert found["settling"][0] == 0 and found["settling"][1] == 0
    assert found["settled"][0] == pytest.approx(expected(1, 3), rel=1e-4)
    assert found["high"][1] == pytest.approx(expected(1, 3) / 32 * 1e-6, abs=1)
    assert found["disabled"][0] == 0 and found["disabled"][1] == 0


def test_dead_tank_keeps_div_still(tmp_path):
    done = simulate(tmp_path, ROOT / "tests" / "cases" / "model_timing_tb.sv", ideal_parameters(), "+dl_vco_dead")
    assert done.returncode == 0, done.stdout + done.stderr
    found = states(done.stdout)
    assert found["running"][:2] == (0, 0) and found["high"][:2] == (0, 0)


def test_free_running_divider_with_a_dead_tank(tmp_path):
    done = simulate(tmp_path, ROOT / "tests" / "cases" / "model_timing_tb.sv", ideal_parameters(),
                    "+dl_vco_free_run")
    assert done.returncode == 0, done.stdout + done.stderr
    found = states(done.stdout)
    assert found["running"][0] == 0
    assert found["running"][1] == pytest.approx(2 * 80e6 * 1e-6, abs=1)
    assert found["disabled"][1] == 0


@pytest.mark.parametrize("parameters, plusargs", [
    (ideal_parameters(), ()),
    (ideal_parameters(c_var_b1=None), None),
    (ideal_parameters(t_start_b0=None), None),
    (ideal_parameters(c_bit_b1_7=None), None),
    (ideal_parameters() + "c_fixed_b0 1.2.3e-12\n", None),
    (ideal_parameters() + "tau_settle_b1\n", None),
    (ideal_parameters() + "yl_b0 5e9\n", None),
    (ideal_parameters() + "yl_b1 1e9 -0.5\n", None),
])
def test_missing_or_garbled_parameters_are_fatal(tmp_path, parameters, plusargs):
    if plusargs == ():
        # no plusarg at all
        image = tmp_path / "bench.vvp"
        subprocess.run(["iverilog", "-g2012", "-o", str(image), str(MODEL), str(ROOT / "model" / "codes_tb.sv")],
                       check=True)
        done = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=300)
    else:
        done = simulate(tmp_path, ROOT / "model" / "codes_tb.sv", parameters)
    assert done.returncode != 0
    assert "dl_vco_model" in done.stdout + done.stderr


def test_a_missing_file_is_fatal(tmp_path):
    image = tmp_path / "bench.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), str(MODEL), str(ROOT / "model" / "codes_tb.sv")],
                   check=True)
    done = subprocess.run(["vvp", "-n", str(image), f"+dl_vco_params={tmp_path / 'none.txt'}"],
                          capture_output=True, text=True, timeout=300)
    assert done.returncode != 0
    assert "cannot open" in done.stdout + done.stderr


def test_the_committed_tt_parameters_load(tmp_path):
    committed = ROOT / "tests" / "cases" / "dl_vco_params_tt.txt"
    first = committed.read_text().splitlines()[0]
    assert first.startswith("# generated by benches/model_params.py") and "corner tt" in first
    done = simulate(tmp_path, ROOT / "model" / "codes_tb.sv", committed.read_text())
    assert done.returncode == 0, done.stdout + done.stderr
    assert sum(line.startswith("code ") for line in done.stdout.splitlines()) == 384
