import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import pytest

import model_params


def sine_table(frequency, amplitude, capacitance, conductance, cycles=8, points=80):
    """Source currents of a block of differential admittance G + j omega C under a differential sine."""
    lines = ["time i(vx_p) i(vx_n)"]
    omega = 2 * math.pi * frequency
    for index in range(cycles * points + 1):
        time = index / (frequency * points)
        current = amplitude * (conductance * math.sin(omega * time) + capacitance * omega * math.cos(omega * time))
        # the block takes current at p and gives it back at n; the sources see the opposite
        lines.append(f"{time:.9e} {-current:.9e} {current:.9e}")
    return "\n".join(lines)


def test_read_columns_joins_complex_pairs():
    text = " frequency i(v1) i(v1) v(b)\n 1e6 -1 2 0.5\n 2e6 -3 4 0.25\n"
    columns = model_params.read_columns(text)
    assert columns["frequency"] == [1e6, 2e6]
    assert columns["i(v1)"] == [complex(-1, 2), complex(-3, 4)]
    assert columns["v(b)"] == [0.5, 0.25]


@pytest.mark.parametrize("text", [
    "",
    "time v(a)\n",
    "time v(a)\n0 1\n1e-9 nonsense\n",
    "time v(a)\n0 1\n1e-9\n",
    "time v(a)\n0 nan\n",
])
def test_read_columns_refuses_missing_or_garbled_tables(text):
    with pytest.raises(ValueError):
        model_params.read_columns(text, "table")


def test_differential_admittance_of_a_capacitor():
    # 1 pF across the pins at 1 GHz with 1 V between them: the block takes j 6.28 mA at p
    current = 2j * math.pi * 1e9 * 1e-12
    columns = {"i(vx_p)": [-current], "i(vx_n)": [current]}
    value = model_params.differential(columns, "vx", "test")[0]
    assert value.imag / (2 * math.pi * 1e9) == pytest.approx(1e-12, rel=1e-9, abs=0)
    assert value.real == pytest.approx(0, abs=1e-15)


def test_fundamental_separates_sine_and_cosine():
    frequency = 2e9
    times = [index / (frequency * 100) for index in range(1001)]
    values = [0.3 * math.sin(2 * math.pi * frequency * t) - 0.7 * math.cos(2 * math.pi * frequency * t) + 0.1
              for t in times]
    sine, cosine = model_params.fundamental(times, values, frequency, 4)
    assert sine == pytest.approx(0.3, abs=1e-3)
    assert cosine == pytest.approx(-0.7, abs=1e-3)


def test_fundamental_refuses_a_short_waveform():
    with pytest.raises(ValueError):
        model_params.fundamental([0, 1e-10, 2e-10], [0, 1, 0], 1e9, 4)


def test_large_signal_gives_the_block_values_back():
    columns = model_params.read_columns(sine_table(5e9, 0.8, 0.5e-12, -2e-3))
    conductance, capacitance = model_params.large_signal(columns, "vx", 0.8, 5e9, "test")
    assert capacitance == pytest.approx(0.5e-12, rel=2e-3, abs=0)
    assert conductance == pytest.approx(-2e-3, rel=2e-3, abs=0)


def test_crossing_reads_between_points():
    assert model_params.crossing([0, 1, 2], [-2, -1, 1]) == pytest.approx(1.5)
    assert model_params.crossing([0, 1, 2], [1, 2, 3]) is None
    assert model_params.crossing([0, 1], [0, 2], 1.0) == pytest.approx(0.5)


def test_interpolate_refuses_points_outside():
    assert model_params.interpolate(1.5, [1, 2], [10, 20]) == pytest.approx(15)
    with pytest.raises(ValueError):
        model_params.interpolate(2.5, [1, 2], [10, 20])


def test_settle_time_of_an_exponential():
    tau = 300e-9
    times = [index * 1e-9 for index in range(3000)]
    values = [1.2 if t < 20e-9 else 1.2 * math.exp(-(t - 20e-9) / tau) for t in times]
    settle = model_params.settle_time(times, values, 0.0, 0.12, 20e-9)
    assert settle == pytest.approx(tau * math.log(10), abs=2e-9)


def test_settle_time_fails_when_never_settled():
    times = [index * 1e-9 for index in range(100)]
    with pytest.raises(ValueError):
        model_params.settle_time(times, [1.2] * 100, 0.0, 0.12, 0.0)


def test_free_running_rate_is_a_32nd_of_the_first_divider():
    frequency = 2.5e9
    times = [index * 4e-12 for index in range(3001)]
    first = [math.sin(2 * math.pi * frequency * t) for t in times]
    columns = {"time": times, "v(xpre.q1_p)": first, "v(xpre.q1_n)": [0.0] * len(times)}
    assert model_params.free_running(columns) == pytest.approx(frequency / 32, rel=1e-3)


def test_a_held_divider_runs_at_zero():
    times = [index * 1e-11 for index in range(1201)]
    columns = {"time": times, "v(xpre.q1_p)": [1.2] * len(times), "v(xpre.q1_n)": [0.4] * len(times)}
    assert model_params.free_running(columns) == 0.0


def test_free_running_fails_without_its_column():
    times = [index * 1e-11 for index in range(1201)]
    with pytest.raises(ValueError):
        model_params.free_running({"time": times, "v(xpre.q1_p)": [1.2] * len(times)})


VCO = """* top
.subckt dl_vco vdd vss tank_p tank_n lo_p lo_n
xcore vdd vss tank_p tank_n dl_core
xwire_p tank_p vss cparasitic c=200f
cside tank_n 0 150f
.ends dl_vco
.subckt other a b
xwire a b cparasitic c=1p
.ends other
"""


def test_vco_capacitors_are_read_and_renamed():
    found = model_params.vco_capacitors(VCO)
    assert found == [("xwire_p", "w_p", "0", "cparasitic c=200f"), ("cside", "w_n", "0", "150f")]


def test_vco_capacitors_refuse_an_unknown_net():
    with pytest.raises(ValueError):
        model_params.vco_capacitors(VCO.replace("cside tank_n", "cside div"))


def test_vco_capacitors_refuse_a_netlist_without_any():
    with pytest.raises(ValueError):
        model_params.vco_capacitors(".subckt dl_vco a b\n.ends dl_vco\n")


def settling_table(frequency, amplitude, start, final, tau, cycles, points=80):
    """Source currents of dl_tune, the core and the buffer under a differential sine, dl_tune's capacitance
    settling exponentially from start to final with time constant tau, the others fixed at 0.5 and 0.05 pF."""
    lines = ["time i(vt_p) i(vt_n) i(vk_p) i(vk_n) i(vb_p) i(vb_n)"]
    omega = 2 * math.pi * frequency
    for index in range(cycles * points + 1):
        time = index / (frequency * points)
        tune = final + (start - final) * math.exp(-time / tau)
        row = [time]
        for capacitance in (tune, 0.5e-12, 0.05e-12):
            current = amplitude * capacitance * omega * math.cos(omega * time)
            row += [-current, current]
        lines.append(" ".join(f"{value:.12e}" for value in row))
    return "\n".join(lines)


def test_fundamental_reads_a_window_ending_inside_the_waveform():
    frequency = 1e9
    times = [index / (frequency * 100) for index in range(2001)]
    values = [(0.2 if t < 10e-9 else 0.6) * math.sin(2 * math.pi * frequency * t) for t in times]
    assert model_params.fundamental(times, values, frequency, 4, 8e-9)[0] == pytest.approx(0.2, abs=1e-3)
    assert model_params.fundamental(times, values, frequency, 4)[0] == pytest.approx(0.6, abs=1e-3)
    with pytest.raises(ValueError):
        model_params.fundamental(times, values, frequency, 4, 3e-9)
    with pytest.raises(ValueError):
        model_params.fundamental(times, values, frequency, 4, 21e-9)


def test_settled_reads_the_last_and_the_early_window():
    # dl_tune from 0.70 to 0.66 pF with tau 10 ns, driven at 5.2 GHz for 40 ns
    frequency = 5.2e9
    columns = model_params.read_columns(settling_table(frequency, 0.6, 0.70e-12, 0.66e-12, 10e-9, 208))
    late, early = model_params.settled(columns, 0.6, frequency, "test")
    window = (model_params.MEASURED_CYCLES / 2) / frequency
    for end, values in ((columns["time"][-1], late), (model_params.EARLY_WINDOW_END, early)):
        expected = 0.66e-12 + 0.04e-12 * math.exp(-(end - window) / 10e-9)
        assert values["tune"] == pytest.approx(expected, rel=2e-3)
        assert values["core"] == pytest.approx(0.5e-12, rel=2e-3)
        assert values["buffer"] == pytest.approx(0.05e-12, rel=2e-3)


def test_drift_pct_is_the_frequency_change():
    # 2 fF more in a 1 pF tank lowers the frequency by 0.1%
    early = {"tune": 0.600e-12, "core": 0.3e-12}
    late = {"tune": 0.602e-12, "core": 0.3e-12}
    assert model_params.drift_pct(late, early, 1e-12) == pytest.approx(-0.1, rel=1e-6)
    assert model_params.drift_pct(early, late, 1e-12) == pytest.approx(0.1, rel=1e-6)
    with pytest.raises(ValueError):
        model_params.drift_pct(late, early, 0.0)


def test_settled_fails_on_a_run_shorter_than_its_early_window():
    frequency = 5.2e9
    columns = model_params.read_columns(settling_table(frequency, 0.6, 0.70e-12, 0.66e-12, 10e-9, 40))
    with pytest.raises(ValueError):
        model_params.settled(columns, 0.6, frequency, "test")


def test_settled_control_drives_each_band_at_its_amplitude_past_the_early_window():
    text = model_params.settled_control({0: 0.5365708, 1: 0.6647})
    assert "alterparam amp=0.5365708" in text and "alterparam amp=0.6647" in text
    runs = [line.split() for line in text.splitlines() if line.startswith("tran ")]
    assert len(runs) == 3
    for fields, band in zip(runs, (0, 1, 0)):
        stop, kept = float(fields[2]), float(fields[3])
        cycles = model_params.MEASURED_CYCLES / model_params.BANDS[band]["centre"]
        assert stop == pytest.approx(model_params.SETTLED_RUN)
        assert kept < model_params.EARLY_WINDOW_END - cycles
        assert stop - model_params.EARLY_WINDOW_END >= 10e-9 * (1 - 1e-9)


def test_settled_control_runs_the_low_band_again_with_the_doubler_on():
    text = model_params.settled_control({0: 0.5365708, 1: 0.6647})
    blocks = [block.splitlines() for block in text.strip().split("\n\n")]
    assert [block[0] for block in blocks] == ["* settled_b0", "* settled_b1", "* settled_dbl"]
    for block, band, doubler in zip(blocks, (0, 1, 0), (0, 0, 1)):
        assert f"alterparam band={band}" in block and f"alterparam dbl_on={doubler}" in block
        assert block.index(f"alterparam dbl_on={doubler}") < block.index("reset")
    assert "alterparam amp=0.5365708" in blocks[2]
    assert blocks[2][-2:] == ["wrdata settled_dbl.txt " + model_params.SAVED_SETTLED,
                              "rusage time totiter tranpoints rejected"]
    assert "i(vsupply_doubler)" in model_params.SAVED_SETTLED


def test_varactor_control_runs_every_vtune_share_at_each_band_amplitude():
    text = model_params.varactor_control({0: 0.5218, 1: 0.6564})
    assert "alterparam amp=0.5218" in text and "alterparam amp=0.6564" in text
    shares = [float(line.split("=")[1]) for line in text.splitlines() if line.startswith("alterparam share=")]
    assert shares == list(model_params.VTUNE_SHARES) * 2
    assert 0.0 in shares and 1.0 in shares and 0.5 in shares
    runs = [line.split() for line in text.splitlines() if line.startswith("tran ")]
    assert len(runs) == 2 * len(model_params.VTUNE_SHARES)
    for index, fields in enumerate(runs):
        centre = model_params.BANDS[index // len(model_params.VTUNE_SHARES)]["centre"]
        assert float(fields[2]) == pytest.approx(model_params.SETTLED_RUN)
        assert float(fields[3]) < model_params.EARLY_WINDOW_END - model_params.MEASURED_CYCLES / centre
    written = [line.split()[1] for line in text.splitlines() if line.startswith("wrdata ")]
    assert written[0] == "cv_b0_v0.txt" and written[-1] == f"cv_b1_v{len(model_params.VTUNE_SHARES) - 1}.txt"


def varactor_run(frequency, amplitude, capacitance, start=None, tau=4e-9, points=60):
    """Source currents of dl_tune alone under a differential sine for SETTLED_RUN, its capacitance settling from
    start to capacitance with time constant tau (no settling without start)."""
    lines = ["time i(vt_p) i(vt_n)"]
    omega = 2 * math.pi * frequency
    cycles = int(model_params.SETTLED_RUN * frequency) + 1
    for index in range(cycles * points + 1):
        time = index / (frequency * points)
        value = capacitance if start is None else capacitance + (start - capacitance) * math.exp(-time / tau)
        current = amplitude * value * omega * math.cos(omega * time)
        lines.append(f"{time:.12e} {-current:.12e} {current:.12e}")
    return "\n".join(lines) + "\n"


def write_varactor_runs(folder, band, amplitude, law, unsettled=None):
    frequency = model_params.BANDS[band]["centre"]
    for index, share in enumerate(model_params.VTUNE_SHARES):
        start = unsettled if share == 0.5 else None
        (folder / f"cv_b{band}_v{index}.txt").write_text(varactor_run(frequency, amplitude, law(share), start))


def test_varactor_table_adds_the_change_from_mid_control_to_its_value(tmp_path):
    # dl_tune rises 150 fF over 0 to vdd; the varactor at mid-control is 120 fF from the other runs
    def law(share):
        return 0.60e-12 + 0.15e-12 * share

    write_varactor_runs(tmp_path, 0, 0.52, law)
    table, drift = model_params.varactor_table(tmp_path, 0, 0.52, 0.12e-12, 1.3e-12, 1.2)
    assert [v for v, _ in table] == pytest.approx([share * 1.2 for share in model_params.VTUNE_SHARES])
    for (_, c), share in zip(table, model_params.VTUNE_SHARES):
        assert c == pytest.approx(0.12e-12 + 0.15e-12 * (share - 0.5), abs=2e-16)
    assert drift == pytest.approx(0, abs=1e-4)


def test_varactor_table_drift_is_mid_control_still_settling(tmp_path):
    # mid-control settles 2 fF with tau 4 ns: its offset to every other point moves by about 2 fF e^(-t / tau)
    # between the windows centred 4 cycles before 10 ns and before 20 ns, in a 1.3 pF tank
    def law(share):
        return 0.60e-12 + 0.15e-12 * share

    write_varactor_runs(tmp_path, 1, 0.66, law, unsettled=0.60e-12 + 0.15e-12 * 0.5 - 2e-15)
    table, drift = model_params.varactor_table(tmp_path, 1, 0.66, 0.12e-12, 1.3e-12, 1.2)
    window = model_params.MEASURED_CYCLES / 2 / 5.2e9
    moved = 2e-15 * (math.exp(-(10e-9 - window) / 4e-9) - math.exp(-(20e-9 - window) / 4e-9))
    assert drift == pytest.approx(moved / (2 * 1.3e-12) * 100, rel=0.03)
    centre = model_params.VTUNE_SHARES.index(0.5)
    assert table[centre][1] == pytest.approx(0.12e-12)


def test_varactor_table_fails_on_a_missing_run(tmp_path):
    write_varactor_runs(tmp_path, 0, 0.52, lambda share: 0.6e-12)
    (tmp_path / "cv_b0_v3.txt").unlink()
    with pytest.raises(ValueError):
        model_params.varactor_table(tmp_path, 0, 0.52, 0.12e-12, 1.3e-12, 1.2)


def test_supply_currents_by_block_with_their_signs():
    times = [index * 1e-9 for index in range(21)]
    columns = {"time": times, "i(vsupply)": [-9e-3 if t >= 10e-9 else -1e-3 for t in times],
               "i(vsupply_core)": [4.7e-3] * 21, "i(vsupply_buffer)": [3.0e-3] * 21,
               "i(vsupply_prescaler)": [1.8e-3] * 21,
               "i(vsupply_doubler)": [0.2e-3 if t >= 10e-9 else 0.0 for t in times]}
    currents = model_params.supply_currents(columns, 10e-9, "test")
    assert currents == pytest.approx({"total": 9e-3, "core": 4.7e-3, "buffer": 3.0e-3, "prescaler": 1.8e-3,
                                      "doubler": 0.2e-3})
    del columns["i(vsupply_buffer)"]
    with pytest.raises(ValueError):
        model_params.supply_currents(columns, 10e-9, "test")


def test_write_puts_the_varactor_table_between_the_values_and_y_l(tmp_path):
    path = tmp_path / "params.txt"
    model_params.write(path, {"vdd": 1.2, "c_var_b0": 1.2e-13}, {0: [(1.6e9, -0.06)]},
                       {0: [(0.0, 4.9e-14), (1.2, 1.96e-13)]}, ["head"])
    assert path.read_text() == "# head\nvdd 1.2\nc_var_b0 1.2e-13\ncv_b0 0 4.9e-14\ncv_b0 1.2 1.96e-13\n" \
                               "yl_b0 1.6e+09 -0.06\n"
    model_params.write(path, {"vdd": 1.2}, {0: [(1.6e9, -0.06)]}, {0: None}, [])
    assert "cv_b0" not in path.read_text()
