import os
import re
import shutil
import subprocess
import sys

import pytest

import logic

SCRIPT = logic.ROOT / "benches" / "logic.py"
WINDOW_SHORT = logic.ROOT / "tests" / "faults" / "window_short.patch"
CASES = ["first case", "second case", "third case"]


def cases_text(verdicts, failures):
    lines = [f"case {name}: {verdict}  window 64 band 0 code 12" for name, verdict in zip(CASES, verdicts)]
    return "\n".join(lines + [f"failures = {failures}", ""])


def test_known_answer():
    text = "FAIL 2 unknown output bits, no clocks, reset cycle 1\nchecked_instants = 48\nreset_unknowns = 17\n"
    assert logic.reset_unknowns(text) == 17
    assert logic.reset_unknowns("reset_unknowns = 0\n") == 0


def test_missing_line_fails():
    with pytest.raises(ValueError):
        logic.reset_unknowns("checked_instants = 48\n$finish called at 1175000 (1ps)\n")


@pytest.mark.parametrize("line", ["reset_unknowns = 1x", "reset_unknowns = ", "reset_unknowns = -3",
                                  "reset_unknowns = 2.5", "reset_unknowns=4 5"])
def test_garbled_number_fails(line):
    with pytest.raises(ValueError):
        logic.reset_unknowns(line + "\n")


def test_two_results_fail():
    with pytest.raises(ValueError):
        logic.reset_unknowns("reset_unknowns = 0\nreset_unknowns = 3\n")


def test_failures_known_answer():
    count, results = logic.failures(cases_text(["PASS", "FAIL", "PASS"], 3), CASES)
    assert count == 3
    assert [results[name][0] for name in CASES] == [True, False, True]
    assert results["second case"][1] == "window 64 band 0 code 12"
    assert logic.failures(cases_text(["PASS"] * 3, 0), CASES)[0] == 0


@pytest.mark.parametrize("line", ["failures = ", "failures = 2x", "failures = -1", "failures=1",
                                  "failures = 1.0", "failures = 1 2"])
def test_garbled_failures_fails(line):
    text = cases_text(["PASS", "FAIL", "PASS"], 1).replace("failures = 1", line)
    with pytest.raises(ValueError):
        logic.failures(text, CASES)


def test_missing_failures_fails():
    text = cases_text(["PASS"] * 3, 0).replace("failures = 0\n", "")
    with pytest.raises(ValueError):
        logic.failures(text, CASES)


def test_two_failures_lines_fail():
    with pytest.raises(ValueError):
        logic.failures(cases_text(["PASS"] * 3, 0) + "failures = 0\n", CASES)


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("case third case: PASS  window 64 band 0 code 12\n", ""),
    lambda text: text + "case first case: PASS\n",
    lambda text: text + "case fourth case: PASS\n",
    lambda text: text.replace("case second case: PASS", "case second case: MAYBE"),
    lambda text: text.replace("case second case: PASS", "case second case PASS"),
])
def test_case_lines_checked(edit):
    with pytest.raises(ValueError):
        logic.failures(edit(cases_text(["PASS"] * 3, 0)), CASES)


def test_failures_agree_with_cases():
    with pytest.raises(ValueError):
        logic.failures(cases_text(["PASS", "FAIL", "PASS"], 0), CASES)
    with pytest.raises(ValueError):
        logic.failures(cases_text(["PASS"] * 3, 2), CASES)


def test_reset_clean(tmp_path):
    output = logic.simulate(tmp_path)
    assert logic.reset_unknowns(output) == 0, output
    assert "FAIL" not in output, output
    assert re.search(r"(?m)^clocks running: vco_en 1 done 1 stall 0 miss [01] band 1 code \d+ count \d+$",
                     output), output
    assert re.search(r"(?m)^clocks running: pwr_en 1 dbl_en 0, no clocks: pwr_en 1 dbl_en 1$", output), output
    assert logic.enable_failures(output) == 0, output


@pytest.mark.parametrize("old, new", [
    ("  assign pwr_en = rst_n;\n", "  assign pwr_en = 1'b1;\n"),
    ("  assign dbl_en = rst_n & dbl_latch;\n", "  assign dbl_en = dbl_latch;\n"),
])
def test_wrong_enable_is_counted(tmp_path, old, new):
    # pwr_en high in reset, or dbl_en high in reset in the two doubler cases
    source = logic.DESIGN.read_text()
    assert source.count(old) == 1
    design = tmp_path / "dl_cal_enable.sv"
    design.write_text(source.replace(old, new))
    output = logic.simulate(tmp_path, design)
    assert logic.enable_failures(output) > 0, output
    assert re.search(r"(?m)^FAIL .*, reset cycle \d+: pwr_en [01x] dbl_en [01x] with rst_n 0$", output), output


def test_unreset_register_is_counted(tmp_path):
    # stall left out of the reset stays unknown at every checked instant in all three cases
    source = logic.DESIGN.read_text()
    broken = source.replace("      stall         <= 1'b0;\n", "", 1)
    assert broken != source
    design = tmp_path / "dl_cal_stall_unreset.sv"
    design.write_text(broken)
    output = logic.simulate(tmp_path, design)
    instants = int(re.search(r"(?m)^checked_instants = (\d+)$", output)[1])
    assert instants > 100
    assert logic.reset_unknowns(output) == 3 * instants, output


def test_unreset_register_seen_after_a_count(tmp_path):
    # edges and armed left out of the reset reach count only through the first count
    source = logic.DESIGN.read_text()
    broken = source.replace("      armed     <= 1'b0;\n", "", 1).replace("      edges     <= 13'd0;\n", "", 1)
    assert len(broken) < len(source) - 40
    design = tmp_path / "dl_cal_armed_unreset.sv"
    design.write_text(broken)
    output = logic.simulate(tmp_path, design)
    assert logic.reset_unknowns(output) > 0, output
    cycles = [int(cycle) for cycle in re.findall(r"(?m)^FAIL .*clocks running, cycle (\d+) after release", output)]
    assert cycles and min(cycles) > 48, output
    assert not re.search(r"(?m)^FAIL .*(reset cycle|rst_n fell|1 ns after release|clk_ref stopped|no clocks)",
                         output), output


def test_unreset_miss_is_counted(tmp_path):
    # miss left out of the reset is unknown until the search in case 0 ends, and for good without clk_ref
    source = logic.DESIGN.read_text()
    broken = source.replace("      miss          <= 1'b0;\n", "", 1)
    assert broken != source
    design = tmp_path / "dl_cal_miss_unreset.sv"
    design.write_text(broken)
    output = logic.simulate(tmp_path, design)
    instants = int(re.search(r"(?m)^checked_instants = (\d+)$", output)[1])
    unknowns = logic.reset_unknowns(output)
    assert 2 * instants < unknowns < 3 * instants, output
    assert re.search(r"(?m)^FAIL 1 unknown output bits, no clocks, .* miss x$", output), output


def test_model_bench_clean(tmp_path):
    outputs = logic.simulate_model(tmp_path)
    for name, text in outputs.items():
        count, results = logic.failures(text, logic.MODEL_RUNS[name][1])
        assert count == 0, text
        assert all(passed for passed, _ in results.values()), text


def test_window_short_fault_fails(tmp_path):
    copy = tmp_path / "copy"
    (copy / "rtl").mkdir(parents=True)
    shutil.copy(logic.DESIGN, copy / "rtl" / "dl_cal.sv")
    applied = subprocess.run(["patch", "-p1", "-d", str(copy), "-i", str(WINDOW_SHORT)],
                             capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    outputs = logic.simulate_model(tmp_path, design=copy / "rtl" / "dl_cal.sv", runs=["tank"])
    count, _ = logic.failures(outputs["tank"], logic.MODEL_RUNS["tank"][1])
    assert count > 0, outputs["tank"]


def test_missing_parameters_fail(tmp_path):
    with pytest.raises(RuntimeError):
        logic.simulate_model(tmp_path, params=tmp_path / "missing_params.txt", runs=["tank"])


def test_missing_model_fails(tmp_path):
    with pytest.raises(RuntimeError):
        logic.simulate_model(tmp_path, model=tmp_path / "dl_vco_model.sv", runs=["tank"])


def test_script_fails_without_icarus(tmp_path):
    environment = dict(os.environ, PATH=str(tmp_path), SIGNOFF_DIR=str(tmp_path))
    run = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True, env=environment)
    assert run.returncode != 0
    assert "reset_unknowns" not in run.stdout
    assert "failures" not in run.stdout


def test_script_prints_result(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    run = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True, env=environment, timeout=900)
    assert run.returncode == 0, run.stderr
    lines = run.stdout.splitlines()
    assert lines[-3:-1] == ["reset_unknowns = 0", "failures = 0"], run.stdout
    assert lines[-1].startswith("cpu_s = "), run.stdout
    expected = [logic.RESET_CASE] + [case for _, cases in logic.MODEL_RUNS.values() for case in cases]
    assert [line.split(":")[0][len("case "):] for line in lines[:-3]] == expected, run.stdout
    assert all(": PASS" in line for line in lines[:-3]), run.stdout


def test_compile_error_fails(tmp_path):
    design = tmp_path / "dl_cal_broken.sv"
    design.write_text(logic.DESIGN.read_text().replace("endmodule", "", 1))
    with pytest.raises(RuntimeError):
        logic.simulate(tmp_path, design)


MISS_CASES = ["between the bands, 3.2 GHz", "between the bands, 3.9 GHz", "beyond the low band's code 0",
              "beyond the low band's code 255", "beyond the high band's code 0", "beyond the high band's code 127",
              "doubler beyond code 0", "doubler beyond code 127"]


def test_miss_cases_listed():
    cases = logic.MODEL_RUNS["tank"][1]
    assert all(case in cases for case in MISS_CASES)
    assert "on low band code 100" in cases and "on high band code 77" in cases


def test_search_without_miss_fails(tmp_path):
    source = logic.DESIGN.read_text()
    broken = source.replace("                miss   <= off_target({5'd0, take_cleared ? cleared_error : kept_error});\n", "",
                            1)
    assert broken != source
    design = tmp_path / "dl_cal_no_miss.sv"
    design.write_text(broken)
    text = logic.simulate_model(tmp_path, design=design, runs=["tank"])["tank"]
    count, results = logic.failures(text, logic.MODEL_RUNS["tank"][1])
    failed = {name for name, (passed, _) in results.items() if not passed}
    assert set(MISS_CASES) <= failed, text
    assert "on low band code 100" not in failed and count >= len(MISS_CASES), text


def test_target_inside_the_reach_fails(tmp_path):
    # a quarter less fixed capacitance puts the low band's code 0 above 2.95 GHz, so that case no longer holds
    lines = logic.PARAMS.read_text().splitlines()
    shifted = []
    for line in lines:
        if line.startswith("c_fixed_b0 "):
            line = f"c_fixed_b0 {float(line.split()[1]) * 0.75:.9g}"
        shifted.append(line)
    assert shifted != lines
    params = tmp_path / "dl_vco_params_shifted.txt"
    params.write_text("\n".join(shifted) + "\n")
    text = logic.simulate_model(tmp_path, params=params, runs=["tank"])["tank"]
    _, results = logic.failures(text, logic.MODEL_RUNS["tank"][1])
    assert not results["beyond the low band's code 0"][0], text
    assert re.search(r"(?m)^  FAIL beyond the low band's code 0: 2\.9500 GHz is not beyond the reach of band 0 "
                     r"code 0 \(\d\.\d+ GHz\), so the case proves nothing$", text), text


def test_enable_failures_parsed():
    assert logic.enable_failures("checked_instants = 48\nenable_failures = 3\n") == 3
    with pytest.raises(ValueError):
        logic.enable_failures("checked_instants = 48\n")
    with pytest.raises(ValueError):
        logic.enable_failures("enable_failures = 1x\n")


def test_new_cases_listed():
    cases = logic.MODEL_RUNS["tank"][1]
    for case in ("trial within one short count of its target", "doubler bottom 5.00 GHz", "doubler top 5.45 GHz",
                 "reset in mid-search", "reset during a doubler search"):
        assert case in cases


@pytest.mark.parametrize("guard", [0])
def test_short_count_without_guard_fails(tmp_path, guard):
    # deciding every bit on the short count alone loses the trial within one short count of its target
    source = logic.DESIGN.read_text()
    old = "  localparam int GUARD_COUNTS = 2;\n"
    assert source.count(old) == 1
    design = tmp_path / "dl_cal_no_guard.sv"
    design.write_text(source.replace(old, f"  localparam int GUARD_COUNTS = {guard};\n"))
    text = logic.simulate_model(tmp_path, design=design, runs=["tank"])["tank"]
    _, results = logic.failures(text, logic.MODEL_RUNS["tank"][1])
    assert not results["trial within one short count of its target"][0], text


def test_doubler_codes_unmasked_fails(tmp_path):
    # a doubler search over all 256 codes sets code[7] and ends below code 127 for a target beyond it
    source = logic.DESIGN.read_text()
    old = "  wire        doubled = band_q | dbl_latch;\n"
    assert source.count(old) == 1
    design = tmp_path / "dl_cal_no_doubler.sv"
    design.write_text(source.replace(old, "  wire        doubled = band_q;\n"))
    text = logic.simulate_model(tmp_path, design=design, runs=["tank"])["tank"]
    _, results = logic.failures(text, logic.MODEL_RUNS["tank"][1])
    assert not results["doubler beyond code 127"][0], text
    assert re.search(r"(?m)^  FAIL doubler beyond code 127: code \d+ in doubler mode$", text), text
