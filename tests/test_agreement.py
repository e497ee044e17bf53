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
