import math
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "model" / "dl_vco_model.sv"
CODES_TB = ROOT / "model" / "codes_tb.sv"
TIMING_TB = ROOT / "tests" / "cases" / "model_timing_tb.sv"
INDUCTANCE = {0: 1.4e-9, 1: 0.5e-9}
FIXED = {0: 1.0e-12, 1: 0.8e-12}
VARACTOR = 0.2e-12
UNIT = 10e-15
VDD = 1.2
# a varactor that rises by 0.1 pF per volt over 0 to vdd, 0.2 pF at mid-control
SLOPE = 0.1e-12
RUNNING = {0: 7e-3, 1: 9e-3}
IDLE = 6e-3
OFF = 100.2e-6
DOUBLER = 0.95e-3


def varactor(vtune):
    return VARACTOR + SLOPE * (min(max(vtune, 0.0), VDD) - VDD / 2)


def ideal_parameters(table=True, **changes):
    """A parameter file for ideal coils, so every code's frequency is 1 / (2 pi sqrt(L C)); with table, the
    varactor's capacitance over vtune at five points."""
    values = {"vdd": VDD, "f_div_free_hz": 80e6, "i_off": OFF, "i_doubler": DOUBLER}
    for band in (0, 1):
        values[f"c_fixed_b{band}"] = FIXED[band]
        values[f"c_var_b{band}"] = VARACTOR
        for bit in range(8):
            values[f"c_bit_b{band}_{bit}"] = UNIT * 2 ** bit
        values[f"tau_settle_b{band}"] = 100e-9 * (band + 1)
        values[f"t_start_b{band}"] = 20e-9
        values[f"i_supply_b{band}"] = RUNNING[band]
        values[f"i_idle_b{band}"] = IDLE
    values.update(changes)
    lines = ["# ideal coils for the model's tests"]
    lines += [f"{name} {value!r}" for name, value in values.items() if value is not None]
    for band in (0, 1):
        if table:
            lines += [f"cv_b{band} {VDD * k / 4!r} {varactor(VDD * k / 4)!r}" for k in range(5)]
    for band, (low, high) in {0: (1.0e9, 4.0e9), 1: (3.0e9, 8.0e9)}.items():
        for index in range(301):
            frequency = low + (high - low) * index / 300
            lines.append(f"yl_b{band} {frequency:.9e} {-1 / (2 * math.pi * frequency * INDUCTANCE[band]):.9e}")
    return "\n".join(lines) + "\n"


def expected(band, code, vtune=VDD / 2):
    capacitance = FIXED[band] + varactor(vtune) + UNIT * code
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
    """The timing testbench's lines by name: f_lo, div edges, supply current, f_dbl and div."""
    found = {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) == 7 and not fields[0].isdigit():
            found[fields[0]] = (float(fields[2]), int(fields[3]), float(fields[4]), float(fields[5]),
                                int(fields[6]))
    return found


def codes_lines(text, kind):
    return [line.split()[1:] for line in text.splitlines() if line.startswith(kind + " ")]


def test_every_code_resonates_where_the_ideal_tank_does(tmp_path):
    done = simulate(tmp_path, CODES_TB, ideal_parameters())
    assert done.returncode == 0, done.stdout + done.stderr
    rows = codes_lines(done.stdout, "code")
    assert len(rows) == 384
    for band, code, f_osc, f_div in rows:
        band, code = int(band), int(code)
        assert float(f_osc) == pytest.approx(expected(band, code), rel=1e-4)
        assert float(f_div) * 64 == pytest.approx(expected(band, code), rel=1e-4)


def test_doubler_gives_twice_the_low_band(tmp_path):
    done = simulate(tmp_path, CODES_TB, ideal_parameters())
    assert done.returncode == 0, done.stdout + done.stderr
    rows = codes_lines(done.stdout, "doubler")
    assert [int(row[0]) for row in rows] == list(range(128))
    for code, f_lo, f_dbl in rows:
        assert float(f_lo) == pytest.approx(expected(0, int(code)), rel=1e-4)
        assert float(f_dbl) == pytest.approx(2 * expected(0, int(code)), rel=1e-4)


def test_vtune_table_gives_kvco(tmp_path):
    done = simulate(tmp_path, CODES_TB, ideal_parameters())
    assert done.returncode == 0, done.stdout + done.stderr
    rows = codes_lines(done.stdout, "vtune")
    assert {(int(row[0]), int(row[1])) for row in rows} == {(0, 0), (0, 128), (0, 255), (1, 0), (1, 64),
                                                           (1, 127)}
    for band, code, vtune, f_lo in rows:
        assert float(f_lo) == pytest.approx(expected(int(band), int(code), float(vtune)), rel=1e-4)

    # Kvco at mid-control: f falls as the varactor grows, -f / (2 C) dC/dV, about -54 MHz/V at the low band's code
    # 128 (2.48 pF) and -169 MHz/V at the high band's code 64 (1.64 pF)
    for band, code in ((0, 128), (1, 64)):
        law = {round(float(vtune), 6): float(f_lo) for b, c, vtune, f_lo in rows if (int(b), int(c)) == (band, code)}
        kvco = (law[0.66] - law[0.54]) / 0.12
        capacitance = FIXED[band] + VARACTOR + UNIT * code
        assert kvco < 0
        assert kvco == pytest.approx(-expected(band, code) / (2 * capacitance) * SLOPE, rel=2e-3)


def test_mode_currents_and_outputs(tmp_path):
    done = simulate(tmp_path, CODES_TB, ideal_parameters(i_doubler=2.5e-3, i_off=5e-6))
    assert done.returncode == 0, done.stdout + done.stderr
    modes = {row[0]: (float(row[1]), float(row[2]), float(row[3]), int(row[4]))
             for row in codes_lines(done.stdout, "mode")}
    assert modes["low"][:3] == pytest.approx((RUNNING[0], expected(0, 0), 0.0), rel=1e-4)
    assert modes["doubler"][0] == pytest.approx(RUNNING[0] + 2.5e-3)
    assert modes["doubler"][2] == pytest.approx(2 * expected(0, 0), rel=1e-4)
    assert modes["high"][:3] == pytest.approx((RUNNING[1], expected(1, 0), 0.0), rel=1e-4)
    assert modes["idle_low"] == (IDLE, 0.0, 0.0, 0)
    assert modes["idle_high"] == (IDLE, 0.0, 0.0, 0)
    assert modes["off"] == (pytest.approx(5e-6), 0.0, 0.0, 0)


@pytest.mark.parametrize("name", ["i_off", "i_doubler"])
def test_off_current_and_doubler_current_are_required(tmp_path, name):
    done = simulate(tmp_path, CODES_TB, ideal_parameters(**{name: None}))
    assert done.returncode != 0
    assert name in done.stdout + done.stderr


def test_start_up_and_band_settling(tmp_path):
    done = simulate(tmp_path, TIMING_TB, ideal_parameters())
    assert done.returncode == 0, done.stdout + done.stderr
    found = states(done.stdout)
    assert found["powerup"][0] == 0 and found["idle"][0] == 0
    assert found["idle"][2] == pytest.approx(IDLE)
    assert found["starting"][0] == 0
    assert found["started"][0] == pytest.approx(expected(0, 5), rel=1e-4)
    # 1 us of div at f / 64 toggles 2 f / 64 times a microsecond
    assert found["running"][1] == pytest.approx(expected(0, 5) / 32 * 1e-6, abs=1)
    assert found["running"][2] == pytest.approx(RUNNING[0])
    assert found["running"][3] == 0
    assert found["doubled"][3] == pytest.approx(2 * expected(0, 5), rel=1e-4)
    # 200 ns of tau in the high band: settled after 460.5 ns, div still before
    assert found["settling"][0] == 0 and found["settling"][1] == 0
    assert found["settled"][0] == pytest.approx(expected(1, 3), rel=1e-4)
    assert found["high"][1] == pytest.approx(expected(1, 3) / 32 * 1e-6, abs=1)
    assert found["disabled"][0] == 0 and found["disabled"][1] == 1 and found["disabled"][4] == 0


def test_vtune_moves_the_frequency_and_holds_beyond_the_rails(tmp_path):
    done = simulate(tmp_path, TIMING_TB, ideal_parameters())
    assert done.returncode == 0, done.stdout + done.stderr
    found = states(done.stdout)
    assert found["tuned"][0] == pytest.approx(expected(1, 3, 0.15), rel=1e-4)
    assert found["vtune_low"][0] == pytest.approx(expected(1, 3, 0.0), rel=1e-4)
    assert found["vtune_low"][0] > found["tuned"][0] > found["high"][0]
    assert found["vtune_below"][0] == found["vtune_low"][0]
    assert found["vtune_beyond"][0] == pytest.approx(expected(1, 3, VDD), rel=1e-4)


def test_power_down_stops_the_tank_and_restarts_the_band_wait(tmp_path):
    done = simulate(tmp_path, TIMING_TB, ideal_parameters())
    assert done.returncode == 0, done.stdout + done.stderr
    found = states(done.stdout)
    for name in ("off", "off_enabled"):
        assert found[name][0] == 0 and found[name][2] == pytest.approx(OFF) and found[name][4] == 0
    assert found["repowering"][0] == 0 and found["repowering"][2] == pytest.approx(RUNNING[1])
    assert found["repowered"][0] == pytest.approx(expected(1, 3), rel=1e-4)


def test_dead_tank_keeps_div_still(tmp_path):
    done = simulate(tmp_path, TIMING_TB, ideal_parameters(), "+dl_vco_dead")
    assert done.returncode == 0, done.stdout + done.stderr
    found = states(done.stdout)
    assert found["running"][:2] == (0, 0) and found["high"][:2] == (0, 0)


def test_free_running_divider_with_a_dead_tank(tmp_path):
    done = simulate(tmp_path, TIMING_TB, ideal_parameters(), "+dl_vco_free_run")
    assert done.returncode == 0, done.stdout + done.stderr
    found = states(done.stdout)
    assert found["running"][0] == 0
    assert found["running"][1] == pytest.approx(2 * 80e6 * 1e-6, abs=1)
    # div falls once as the tank is disabled, and stays low
    assert found["disabled"][1] == 1 and found["off"][1] == 1
    assert found["disabled"][4] == 0 and found["off"][4] == 0


def test_a_file_without_the_varactor_table_serves_mid_control_only(tmp_path):
    done = simulate(tmp_path, CODES_TB, ideal_parameters(table=False))
    assert done.returncode == 0, done.stdout + done.stderr
    assert len(codes_lines(done.stdout, "code")) == 384
    assert not codes_lines(done.stdout, "vtune")
    done = simulate(tmp_path, TIMING_TB, ideal_parameters(table=False))
    assert done.returncode != 0
    assert "mid-control only" in done.stdout + done.stderr


@pytest.mark.parametrize("parameters, plusargs", [
    (ideal_parameters(), ()),
    (ideal_parameters(vdd=None), None),
    (ideal_parameters(c_var_b1=None), None),
    (ideal_parameters(t_start_b0=None), None),
    (ideal_parameters(c_bit_b1_7=None), None),
    (ideal_parameters() + "c_fixed_b0 1.2.3e-12\n", None),
    (ideal_parameters() + "tau_settle_b1\n", None),
    (ideal_parameters() + "yl_b0 5e9\n", None),
    (ideal_parameters() + "yl_b1 1e9 -0.5\n", None),
    (ideal_parameters(table=False) + "cv_b0 0.6 2e-13\n", None),
    (ideal_parameters(table=False) + "cv_b1 0.1 2e-13\ncv_b1 1.2 2e-13\n", None),
    (ideal_parameters(table=False) + "cv_b1 0 2e-13\ncv_b1 1.1 2e-13\n", None),
    (ideal_parameters() + "cv_b0 0.3 2e-13\n", None),
    (ideal_parameters() + "cv_b0 0.3 2e-1x\n", None),
])
def test_missing_or_garbled_parameters_are_fatal(tmp_path, parameters, plusargs):
    if plusargs == ():
        # no plusarg at all
        image = tmp_path / "bench.vvp"
        subprocess.run(["iverilog", "-g2012", "-o", str(image), str(MODEL), str(CODES_TB)], check=True)
        done = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=300)
    else:
        done = simulate(tmp_path, CODES_TB, parameters)
    assert done.returncode != 0
    assert "dl_vco_model" in done.stdout + done.stderr


def test_a_missing_file_is_fatal(tmp_path):
    image = tmp_path / "bench.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), str(MODEL), str(CODES_TB)], check=True)
    done = subprocess.run(["vvp", "-n", str(image), f"+dl_vco_params={tmp_path / 'none.txt'}"],
                          capture_output=True, text=True, timeout=300)
    assert done.returncode != 0
    assert "cannot open" in done.stdout + done.stderr


def test_the_committed_tt_parameters_load(tmp_path):
    committed = ROOT / "tests" / "cases" / "dl_vco_params_tt.txt"
    first = committed.read_text().splitlines()[0]
    assert first.startswith("# generated by benches/model_params.py") and "corner tt" in first
    done = simulate(tmp_path, CODES_TB, committed.read_text())
    assert done.returncode == 0, done.stdout + done.stderr
    assert len(codes_lines(done.stdout, "code")) == 384
    # the committed file carries the varactor's table, so the model tunes
    law = {float(row[2]): float(row[3]) for row in codes_lines(done.stdout, "vtune") if row[:2] == ["0", "128"]}
    assert len(law) == 21
    values = [law[vtune] for vtune in sorted(law)]
    assert all(later < earlier for earlier, later in zip(values, values[1:]))


@pytest.mark.parametrize("sources", [
    [ROOT / "rtl" / "dl_cal.sv", ROOT / "model" / "calibration_tb.sv"],
    [ROOT / "rtl" / "dl_cal.sv", ROOT / "tests" / "cases" / "dl_cal_model_tb.sv"],
])
def test_every_testbench_of_the_model_compiles_against_its_ports(tmp_path, sources):
    done = subprocess.run(["iverilog", "-g2012", "-o", str(tmp_path / "bench.vvp"), str(MODEL), *map(str, sources)],
                          capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stdout + done.stderr
