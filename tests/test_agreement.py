import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import pytest

import agreement

CASES = Path(__file__).resolve().parent / "cases"
RUNS = [(0, 0), (0, 255), (1, 0), (1, 127), (0, 127), (0, 128), (1, 63), (1, 64)]
PRINTED = """run0_ghz = 2.8036
run0_drift_pct = 0.004
run1_ghz = 1.9926
run1_drift_pct = -0.011
run2_ghz = 5.8891
run2_drift_pct = 0.002
run3_ghz = 4.4785
run3_drift_pct = 0.001
run4_ghz = 2.3312
run4_drift_pct = 0.003
run5_ghz = 2.3250
run5_drift_pct = 0.003
run6_ghz = 5.0900
run6_drift_pct = 0.002
run7_ghz = 5.0750
run7_drift_pct = 0.002
f_low_top_ghz = 2.8036
f_low_bottom_ghz = 1.9926
f_high_top_ghz = 5.8891
f_high_bottom_ghz = 4.4785
"""
DECK = """title line
.param band=0 code=0
.include ../spice/dl_vco.spice
.control
compose run_band values 0 0 1 1
compose run_code values 0 255 0 127
let runs=length(run_band)
.endc
.end
"""


def test_tuning_body_drops_title_and_end_and_resolves_includes(tmp_path):
    deck = "title line\n.param band=0\n.include ../spice/dl_vco.spice\n.control\nrun\n.endc\n.end\n"
    body = agreement.tuning_body(deck, tmp_path / "benches")
    assert body == f".param band=0\n.include {tmp_path / 'spice' / 'dl_vco.spice'}\n.control\nrun\n.endc"


def test_tuning_body_needs_a_control_block():
    with pytest.raises(ValueError):
        agreement.tuning_body("title\n.param band=0\n.end\n")


def test_tuning_body_of_the_tuning_deck_names_files_that_exist():
    body = agreement.tuning_body(agreement.TUNING.read_text())
    includes = [line.split()[1] for line in body.splitlines() if line.lower().startswith(".include")]
    assert "dl_vco_sources" in body and includes
    assert all(Path(path).is_absolute() and Path(path).is_file() for path in includes)


def test_with_runs_lists_every_run_in_order():
    body = agreement.with_runs(agreement.tuning_body(DECK, "/d/benches"), RUNS)
    assert "compose run_band values 0 0 1 1 0 0 1 1" in body.splitlines()
    assert "compose run_code values 0 255 0 127 127 128 63 64" in body.splitlines()
    assert "compose run_band values 0 0 1 1\n" not in body


@pytest.mark.parametrize("deck", [
    DECK.replace("compose run_code values 0 255 0 127\n", ""),
    DECK.replace("compose run_band values 0 0 1 1", "compose run_band values 0 1 0 1"),
    DECK.replace(".endc", "compose run_code values 0 255 0 127\n.endc"),
])
def test_with_runs_needs_each_compose_line_once(deck):
    with pytest.raises(ValueError):
        agreement.with_runs(agreement.tuning_body(deck, "/d/benches"), RUNS)


def test_parse_runs_by_band_and_code():
    frequencies, drifts = agreement.parse_runs(PRINTED, RUNS)
    assert frequencies[(0, 255)] == pytest.approx(1.9926e9)
    assert frequencies[(1, 64)] == pytest.approx(5.0750e9)
    assert drifts[(0, 255)] == pytest.approx(-0.011)
    assert len(frequencies) == 8


@pytest.mark.parametrize("text", [
    PRINTED.replace("run6_ghz = 5.0900\n", ""),
    PRINTED.replace("run3_drift_pct = 0.001\n", ""),
    PRINTED + "run2_ghz = 5.81\n",
    PRINTED + "run8_ghz = 5.81\n",
    PRINTED.replace("4.4785", "nan"),
    PRINTED.replace("run3_ghz = 4.4785", "run3_ghz = 4.4.7"),
    PRINTED.replace("run5_ghz = 2.3250", "run5_ghz = 0"),
])
def test_parse_runs_fails_on_missing_or_garbled_values(text):
    with pytest.raises(ValueError):
        agreement.parse_runs(text, RUNS)


def test_worst_difference_in_either_order():
    transistors = {(0, 0): 2.80e9, (0, 255): 2.00e9, (1, 0): 5.90e9, (1, 127): 4.50e9}
    model = {(0, 0): 2.81e9, (0, 255): 1.97e9, (1, 0): 5.93e9, (1, 127): 4.51e9}
    difference, key = agreement.worst_difference(model, transistors)
    assert difference == pytest.approx(1.5, rel=1e-9)
    assert key == (0, 255)
    swapped = dict(transistors)
    swapped[(0, 255)], swapped[(1, 0)] = 1.985e9, 5.80e9
    difference, key = agreement.worst_difference(model, swapped)
    assert difference == pytest.approx(130 / 58, rel=1e-9)
    assert key == (1, 0)


def test_worst_difference_refuses_other_codes():
    with pytest.raises(ValueError):
        agreement.worst_difference({(0, 0): 2.8e9}, {(0, 1): 2.8e9})


def test_largest_step_in_band_skips_steps_outside():
    # 1% steps, 2% from code 2 to 3 and 4% from code 6 to 7, which lies below the band
    frequencies = [3.0, 2.97, 2.94, 2.8823529, 2.85, 2.82, 2.78, 2.6730769]
    step, code = agreement.largest_step_in_band(frequencies, 2.79, 2.99)
    assert code == 2
    assert step == pytest.approx(2.0, rel=1e-6)
    step, code = agreement.largest_step_in_band(frequencies, 2.70, 2.99)
    assert code == 6
    assert step == pytest.approx(4.0, rel=1e-5)


def test_largest_step_in_band_keeps_a_step_across_the_edge():
    frequencies = [3.0, 2.97, 2.94, 2.8823529, 2.85]
    assert agreement.largest_step_in_band(frequencies, 2.85, 2.90)[1] == 2


def test_largest_step_in_band_fails_on_a_rising_step_or_an_empty_band():
    with pytest.raises(ValueError):
        agreement.largest_step_in_band([3.0, 2.9, 2.95, 2.8], 2.7, 3.1)
    with pytest.raises(ValueError):
        agreement.largest_step_in_band([3.0, 2.9, 2.8], 2.0, 2.5)


def test_step_pct_of_the_lower_frequency():
    assert agreement.step_pct({(1, 63): 5.10e9, (1, 64): 5.00e9}, 1, 63) == pytest.approx(2.0)
    assert agreement.step_pct({(1, 63): 5.00e9, (1, 64): 5.10e9}, 1, 63) == pytest.approx(-10 / 5.1)


def test_worst_step_error_in_either_order():
    # low band 0.30% against 0.25% (20%), high band 0.33% against 0.30% (10%)
    difference, band = agreement.worst_step_error({0: 0.30, 1: 0.33}, {0: 0.25, 1: 0.30})
    assert difference == pytest.approx(20.0)
    assert band == 0
    difference, band = agreement.worst_step_error({0: 0.33, 1: 0.30}, {0: 0.30, 1: 0.25})
    assert difference == pytest.approx(20.0)
    assert band == 1
    # a model step half the transistors' is 50% off, twice it 100%
    assert agreement.worst_step_error({0: 0.15}, {0: 0.30})[0] == pytest.approx(50.0)
    assert agreement.worst_step_error({0: 0.60}, {0: 0.30})[0] == pytest.approx(100.0)


def test_worst_step_error_fails_on_a_transistor_step_that_does_not_fall():
    with pytest.raises(ValueError):
        agreement.worst_step_error({0: 0.3}, {0: -0.3})
    with pytest.raises(ValueError):
        agreement.worst_step_error({0: 0.3}, {1: 0.3})


def test_parameter_differences_of_the_committed_file_with_itself():
    text = (CASES / "dl_vco_params_tt.txt").read_text()
    assert agreement.parameter_differences(text, text) == 0
    assert agreement.parameter_differences("# other head\n" + text, text) == 0


def test_parameter_differences_counts_changed_missing_and_extra_values():
    committed = "# head\nc_fixed_b0 1.17e-12\nc_var_b0 1.55e-13\nyl_b0 1.6e+09 -0.0623\nyl_b0 1.61e+09 -0.0618\n"
    assert agreement.parameter_differences(committed.replace("1.17e-12", "1.18e-12"), committed) == 1
    assert agreement.parameter_differences(committed.replace("-0.0618", "-0.06180001"), committed) == 1
    assert agreement.parameter_differences(committed.replace("c_var_b0 1.55e-13\n", ""), committed) == 1
    assert agreement.parameter_differences(committed, committed.replace("c_var_b0 1.55e-13\n", "")) == 1
    assert agreement.parameter_differences(committed + "f_div_free_hz 8e7\n", committed) == 1


@pytest.mark.parametrize("fresh", [
    "",
    "# only a head\n",
    "c_fixed_b0\n",
    "c_fixed_b0 1e-12 2e-12\n",
    "c_fixed_b0 1e-12\nc_fixed_b0 1e-12\n",
])
def test_parameter_differences_fails_on_a_garbled_file(fresh):
    with pytest.raises(ValueError):
        agreement.parameter_differences(fresh, "c_fixed_b0 1e-12\n")


def model_text(f_dbl=None, skip_code=None, modes=agreement.MODES):
    """The codes testbench's doubler, vtune and mode lines for a low band falling 4 MHz a code from 2.8 GHz, and a
    law falling 150 MHz/V from 2.4 GHz at band 0 code 128."""
    lines = ["code 0 0 2.8e9 4.375e7"]
    for code in range(128):
        if code == skip_code:
            continue
        f_lo = 2.8e9 - 4e6 * code
        lines.append(f"doubler {code} {f_lo:.9e} {(f_dbl or 2 * f_lo):.9e}")
    for step in range(21):
        vtune = 1.2 * step / 20
        lines.append(f"vtune 0 128 {vtune:.6f} {2.4e9 - 150e6 * vtune:.9e}")
    for index, name in enumerate(modes):
        lines.append(f"mode {name} {1e-3 * index:.9e} 0.0 0.0 0")
    return "\n".join(lines) + "\n"


def test_parse_model_reads_doubler_law_and_modes():
    doubler, law, modes = agreement.parse_model(model_text())
    assert doubler[127] == pytest.approx(2 * (2.8e9 - 508e6))
    assert len(law[(0, 128)]) == 21
    assert modes["low"][0] == pytest.approx(3e-3)
    assert modes["off"][0] == 0


@pytest.mark.parametrize("text", [
    model_text(f_dbl=5.0e9),
    model_text(skip_code=127),
    model_text(modes=agreement.MODES[:-1]),
    model_text() + "mode low 1e-3 0 0\n",
    model_text() + "doubler 5 2.7e9\n",
    model_text().replace("vtune 0 128 0.600000", "vtune 0 128 0.6x"),
])
def test_parse_model_fails_on_missing_or_garbled_lines(text):
    with pytest.raises(ValueError):
        agreement.parse_model(text)


def test_kvco_mid_of_a_falling_and_a_rising_law():
    rows = [(1.2 * step / 20, 2.4e9 - 150e6 * 1.2 * step / 20) for step in range(21)]
    assert agreement.kvco_mid(rows, 1.2) == pytest.approx(-150.0)
    assert agreement.kvco_mid([(v, 5e9 + 400e6 * v) for v, _ in rows], 1.2) == pytest.approx(400.0)
    # only the points at 0.45 and 0.55 vdd count, with mid-control left out
    bent = [(v, f + (1e9 if v < 0.6 else 0)) for v, f in rows if abs(v - 0.6) > 1e-9]
    assert agreement.kvco_mid(bent, 1.2) == pytest.approx(-150.0 - 1e9 / 0.12 / 1e6)


def test_kvco_mid_needs_both_points():
    rows = [(1.2 * step / 20, 2.4e9) for step in range(21) if step != 11]
    with pytest.raises(ValueError):
        agreement.kvco_mid(rows, 1.2)


def test_reach_from_mid_control_both_ways():
    rows = [(0.0, 2.5e9), (0.6, 2.4e9), (1.2, 2.2e9)]
    up, down = agreement.reach_pct(rows, 1.2)
    assert up == pytest.approx(100 / 24)
    assert down == pytest.approx(200 / 24)
    with pytest.raises(ValueError):
        agreement.reach_pct(rows[1:], 1.2)


def test_doubler_codes_are_added_once_in_order():
    assert agreement.with_doubler_codes(RUNS) == RUNS
    runs = [(0, 0), (0, 255), (1, 0), (1, 127), (0, 191), (0, 192), (1, 63), (1, 64)]
    assert agreement.with_doubler_codes(runs) == runs + [(0, 127)]
    assert agreement.with_doubler_codes([(1, 0)]) == [(1, 0), (0, 0), (0, 127)]


def test_doubler_agreement_against_twice_the_tank_in_either_order():
    doubler = {code: 2 * (2.8e9 - 4e6 * code) for code in range(128)}
    transistors = {(0, 0): 2.8e9 * 1.01, (0, 127): (2.8e9 - 508e6) * 0.995}
    model, doubled, difference, code = agreement.doubler_agreement(doubler, transistors)
    assert doubled[(0, 127)] == pytest.approx(2 * transistors[(0, 127)])
    assert difference == pytest.approx(1 / 1.01, rel=1e-9)
    assert code == 0
    transistors = {(0, 0): 2.8e9 * 0.998, (0, 127): (2.8e9 - 508e6) * 1.02}
    difference, code = agreement.doubler_agreement(doubler, transistors)[2:]
    assert difference == pytest.approx(2 / 1.02, rel=1e-9)
    assert code == 127


def test_parameter_differences_reads_the_varactor_table():
    committed = "# head\nvdd 1.2\ncv_b0 0 4.9e-14\ncv_b0 1.2 1.96e-13\nyl_b0 1.6e+09 -0.0623\n"
    assert agreement.parameter_differences(committed, committed) == 0
    assert agreement.parameter_differences(committed.replace("1.96e-13", "1.95e-13"), committed) == 1
    assert agreement.parameter_differences(committed.replace("cv_b0 0 4.9e-14\n", ""), committed) == 1
