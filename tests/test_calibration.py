import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import pytest

import calibration


def band_of(f_top, ratio, count):
    return [f_top / ratio ** code for code in range(count)]


def codes_text(frequencies, skip=None, div_share=1.0):
    lines = []
    for band, values in frequencies.items():
        for code, f in enumerate(values):
            if (band, code) != skip:
                lines.append(f"code {band} {code} {f:.9e} {f / 64 * div_share:.9e}")
    return "\n".join(lines)


FREQUENCIES = {0: band_of(2.8e9, 1.0014, 256), 1: band_of(5.9e9, 1.003, 128)}


def test_parse_codes_reads_every_code():
    found = calibration.parse_codes("noise\n" + codes_text(FREQUENCIES))
    assert len(found[0]) == 256 and len(found[1]) == 128
    assert found[1][127] == pytest.approx(FREQUENCIES[1][127], rel=1e-8)


def test_parse_codes_fails_on_a_missing_code():
    with pytest.raises(ValueError):
        calibration.parse_codes(codes_text(FREQUENCIES, skip=(0, 128)))


def test_parse_codes_fails_when_div_is_not_a_64th():
    with pytest.raises(ValueError):
        calibration.parse_codes(codes_text(FREQUENCIES, div_share=2.0))


def test_parse_codes_fails_on_a_garbled_line():
    with pytest.raises(ValueError):
        calibration.parse_codes(codes_text(FREQUENCIES) + "\ncode 0 3 fast 1e7")


@pytest.mark.parametrize("values, worst", [
    ([5.0e9, 4.9e9, 4.89e9], 0.1 / 4.9),
    ([5.0e9, 4.99e9, 4.89e9], 0.1 / 4.89),
    # out of order, the gaps between neighbouring frequencies count
    ([5.0e9, 4.8e9, 4.9e9], 0.1 / 4.8),
    ([4.8e9, 5.0e9, 4.95e9], 0.15 / 4.8),
])
def test_largest_step_anywhere_and_in_any_order(values, worst):
    assert calibration.largest_step(values) == pytest.approx(worst, rel=1e-9)


def test_largest_step_needs_two_codes_with_frequencies():
    with pytest.raises(ValueError):
        calibration.largest_step([5e9])
    with pytest.raises(ValueError):
        calibration.largest_step([5e9, 0.0])


def test_targets_cover_the_range_at_a_quarter_step():
    values = FREQUENCIES[0]
    chosen = calibration.targets(values, 2.30e9, 2.60e9)
    assert chosen[0] == pytest.approx(2.30e9) and chosen[-1] == pytest.approx(2.60e9)
    assert max(b / a - 1 for a, b in zip(chosen, chosen[1:])) <= 0.0014 / 4 * (1 + 1e-9)
    # about ln(2.6 / 2.3) / (0.0014 / 4) grid points, a factor of 2 off either way would show
    assert 330 <= len(chosen) <= 360


def test_targets_straddle_the_bit_transitions_in_range():
    values = FREQUENCIES[0]
    chosen = calibration.targets(values, 2.30e9, 2.60e9)
    for code in (63, 127):
        middle = math.sqrt(values[code] * values[code + 1])
        assert 2.30e9 <= middle <= 2.60e9
        assert any(abs(target / middle - 1) < 1e-12 for target in chosen)
    # code 191 to 192 lies below 2.30 GHz here, so nothing is added for it
    middle = math.sqrt(values[191] * values[192])
    assert middle < 2.30e9 and all(target >= 2.30e9 for target in chosen)


def result_text(rows, stall=0, misses=(), starts=None, modes=None, times=None):
    lines = []
    for index, (target, band, code, frequency) in enumerate(rows):
        doubler = modes[index] if modes else 0
        start = starts[index] if starts else band ^ (index % 2)
        time_ns = times[index] if times else 200e3 + index
        lines.append(f"result {target:.9e} {band} {code} {frequency:.9e} {stall} 1840 {int(index in misses)} {start} "
                     f"{doubler} {time_ns:.1f} {10 + index} {2 + index}")
    return "\n".join(lines)


ROWS = [(2.30e9, 0, 180, 2.301e9), (2.40e9, 0, 120, 2.397e9), (5.0e9, 1, 100, 5.004e9)]


def test_parse_results_reads_every_target():
    rows = calibration.parse_results(result_text(ROWS), 3)
    assert rows[1] == (2.40e9, 0, 120, 2.397e9)


def test_parse_searches_reads_miss_and_start():
    rows = calibration.parse_searches(result_text(ROWS, misses=(2,)), 3)
    assert [row[4:6] for row in rows] == [(0, 0), (0, 1), (1, 1)]


def test_parse_searches_reads_mode_time_and_windows():
    rows = calibration.parse_searches(result_text(ROWS, times=[150e3, 250.5e3, 90e3]), 3)
    assert [row[6:] for row in rows] == [(0, 150.0, 10, 2), (0, 250.5, 11, 3), (0, 90.0, 12, 4)]


DOUBLER_ROWS = [(2.30e9, 0, 180, 2.301e9), (2.55e9, 0, 60, 2.551e9), (2.65e9, 0, 40, 2.649e9)]


def test_parse_searches_doubler_starts_from_the_high_band():
    # a doubler target's own band is the low band, so every other search starts from the high band
    text = result_text(DOUBLER_ROWS, modes=[0, 1, 1], starts=[0, 1, 0])
    rows = calibration.parse_searches(text, 3, [0, 1, 1])
    assert [row[6] for row in rows] == [0, 1, 1]
    with pytest.raises(ValueError):
        calibration.parse_searches(text, 3, [0, 1, 1][:2])


@pytest.mark.parametrize("modes", [[0, 0, 1], [0, 1, 0], [1, 1, 1]])
def test_parse_searches_fails_when_dbl_en_differs_from_the_mode(modes):
    text = result_text(DOUBLER_ROWS, modes=[0, 1, 1], starts=[0, 1, 0])
    with pytest.raises(ValueError):
        calibration.parse_searches(text, 3, modes)


def test_parse_results_without_modes_takes_dbl_en_from_the_log():
    text = result_text(DOUBLER_ROWS, modes=[0, 1, 1], starts=[0, 1, 0])
    assert calibration.parse_results(text, 3) == DOUBLER_ROWS


@pytest.mark.parametrize("time_ns", ["0.0", "-3.0", "nan", "inf"])
def test_parse_searches_fails_on_a_bad_time(time_ns):
    text = result_text(ROWS).splitlines()
    fields = text[1].split()
    fields[10] = time_ns
    text[1] = " ".join(fields)
    with pytest.raises(ValueError):
        calibration.parse_searches("\n".join(text), 3)


def test_worst_times_by_class():
    rows = calibration.parse_searches(
        result_text(ROWS + DOUBLER_ROWS[1:], modes=[0, 0, 0, 1, 1], starts=[0, 1, 1, 1, 0],
                    times=[150e3, 250.5e3, 90e3, 120e3, 230e3]), 5, [0, 0, 0, 1, 1])
    worst = calibration.worst_times(rows)
    assert worst["low"] == (250.5, 2.40e9, 11, 3)
    assert worst["high"] == (90.0, 5.0e9, 12, 4)
    # the doubler's target is given at the LO, twice the tank's
    assert worst["doubler"] == (230.0, 5.30e9, 14, 6)


def test_search_lines_name_the_lo():
    rows = calibration.parse_searches(result_text(DOUBLER_ROWS, modes=[0, 1, 1], starts=[0, 1, 0]), 3, [0, 1, 1])
    lines = calibration.search_lines(rows)
    assert len(lines) == 3
    assert lines[1].startswith("search 5.100000 GHz doubler band 0 code  60 error +0.0392%")
    assert " = " not in "".join(lines)


def test_parse_results_fails_on_a_missing_target():
    with pytest.raises(ValueError):
        calibration.parse_results(result_text(ROWS[:2]), 3)


def test_parse_results_fails_on_a_timeout():
    with pytest.raises(ValueError):
        calibration.parse_results(result_text(ROWS) + "\ntimeout 2.5e9", 3)


def test_parse_results_fails_on_a_stall():
    with pytest.raises(ValueError):
        calibration.parse_results(result_text(ROWS, stall=1), 3)


@pytest.mark.parametrize("line", ["result 2.5e9 0 12", "result 2.5e9 0 12 2.5e9 0 2000 0",
                                  "result 2.5e9 0 12 2.5e9 0 2000 2 0 0 2e5 10 2",
                                  "result 2.5e9 0 12 2.5e9 0 2000 0 x 0 2e5 10 2",
                                  "result 2.5e9 0 12 2.5e9 0 2000 0 0 2 2e5 10 2",
                                  "result 2.5e9 0 12 2.5e9 0 2000 0 0 0 2e5 10",
                                  "result 2.5e9 0 12 2.5e9 0 2000 0 0 0 2e5 10 2 0"])
def test_parse_results_fails_on_a_garbled_line(line):
    with pytest.raises(ValueError):
        calibration.parse_results(result_text(ROWS) + "\n" + line, 4)


@pytest.mark.parametrize("starts", [[0, 0, 1], [1, 0, 1], [1, 1, 0], [0, 1, 0]])
def test_parse_results_fails_unless_every_other_search_starts_in_the_other_band(starts):
    with pytest.raises(ValueError):
        calibration.parse_results(result_text(ROWS, starts=starts), 3)


def test_target_band_splits_at_3_8_ghz():
    assert [calibration.target_band(f) for f in (2.6e9, 3.79e9, 3.81e9, 5.0e9)] == [0, 0, 1, 1]
    assert [calibration.target_band(f, 1) for f in (2.6e9, 5.0e9)] == [0, 0]
    assert [calibration.target_class(f, d) for f, d in ((2.6e9, 0), (5.0e9, 0), (2.6e9, 1))] == \
        ["low", "high", "doubler"]


def test_band_wait_cycles_of_the_logic():
    assert calibration.band_wait_cycles(calibration.ROOT.joinpath("rtl", "dl_cal.sv").read_text()) == 48
    assert calibration.band_wait_cycles("  localparam int BAND_WAIT_CYCLES = 40;\n") == 40


@pytest.mark.parametrize("text", ["", "localparam int SETTLE_CYCLES = 3;\n",
                                  "localparam int BAND_WAIT_CYCLES = 48;\nlocalparam int BAND_WAIT_CYCLES = 40;\n",
                                  "localparam int BAND_WAIT_CYCLES = 4x;\n", "localparam int BAND_WAIT_CYCLES = 0;\n",
                                  "localparam int BAND_WAIT_CYCLES = 12'd48;\n"])
def test_band_wait_cycles_missing_or_garbled_fails(text):
    with pytest.raises(ValueError):
        calibration.band_wait_cycles(text)


def test_band_wait_margin_known_answer_in_either_order():
    # 1.2 us against ln(10) x 447 ns = 1.029 us is 16.6% in hand, against 451 ns 15.5%
    margin, band = calibration.band_wait_margin(1.2e-6, {"tau_settle_b0": 447e-9, "tau_settle_b1": 451e-9})
    assert margin == pytest.approx(15.55, abs=0.01) and band == 1
    margin, band = calibration.band_wait_margin(1.2e-6, {"tau_settle_b0": 451e-9, "tau_settle_b1": 447e-9})
    assert margin == pytest.approx(15.55, abs=0.01) and band == 0
    margin, _ = calibration.band_wait_margin(1.2e-6, {"tau_settle_b0": 285e-9, "tau_settle_b1": 289e-9})
    assert margin == pytest.approx(80.33, abs=0.01)
    # a wait too short gives a negative margin
    margin, _ = calibration.band_wait_margin(0.6e-6, {"tau_settle_b0": 447e-9, "tau_settle_b1": 300e-9})
    assert margin == pytest.approx(-41.71, abs=0.01)


@pytest.mark.parametrize("parameters", [{"tau_settle_b0": 447e-9}, {"tau_settle_b0": 447e-9, "tau_settle_b1": 0.0},
                                        {"tau_settle_b0": -1e-9, "tau_settle_b1": 447e-9},
                                        {"tau_settle_b0": float("nan"), "tau_settle_b1": 447e-9}])
def test_band_wait_margin_needs_both_time_constants(parameters):
    with pytest.raises(ValueError):
        calibration.band_wait_margin(1.2e-6, parameters)


def test_worst_error_in_either_order():
    error, target = calibration.worst_error(ROWS)
    assert error == pytest.approx(0.125, rel=1e-9)
    assert target == 2.40e9
    error, target = calibration.worst_error(list(reversed(ROWS)))
    assert error == pytest.approx(0.125, rel=1e-9)
    assert target == 2.40e9


def test_worst_error_refuses_no_frequency():
    with pytest.raises(ValueError):
        calibration.worst_error([(2.4e9, 0, 3, 0.0)])
    with pytest.raises(ValueError):
        calibration.worst_error([])
