import shutil
from pathlib import Path

import pytest

import logic_power_sta
import power


def test_analog_current_is_the_supply_current_drawn():
    assert power.analog_current("x\nanalog -0.00912\n") == pytest.approx(9.12e-3)


def test_analog_current_fails_without_a_figure():
    with pytest.raises(ValueError):
        power.analog_current("analog\n")


def test_analog_current_fails_on_garbled_numbers():
    with pytest.raises(ValueError):
        power.analog_current("analog -9.1z\n")


def test_logic_power_reads_its_figure():
    text = "count_read = 16\nstall_end = 0\ni_logic_ma = 0.0655\np_logic_mw = 0.0786\n"
    assert power.logic_power(text) == pytest.approx(0.0786)


def test_logic_power_fails_on_a_wrong_count_or_a_stall():
    with pytest.raises(ValueError):
        power.logic_power("count_read = 15\nstall_end = 0\np_logic_mw = 0.0786\n")
    with pytest.raises(ValueError):
        power.logic_power("count_read = 16\nstall_end = 1\np_logic_mw = 0.0786\n")
    with pytest.raises(ValueError):
        power.logic_power("p_logic_mw = 0.0786\n")


def test_logic_power_fails_without_a_figure():
    with pytest.raises(ValueError):
        power.logic_power("i_logic_ma = 0.0655\n")


def test_logic_deck_takes_the_corner_header(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/kit")
    deck = power.logic_deck("/run/header.spice")
    lines = deck.split("\n")
    assert lines[1] == ".include /run/header.spice"
    assert not any(line.lower().replace(" ", "").startswith(".paramvdd=") for line in lines)
    assert "$ROOT" not in deck and "$PDK_ROOT" not in deck


# gate-level logic power

CASES = Path(__file__).resolve().parent / "cases"
REPORT = (CASES / "power_report.rpt").read_text()
VCD = (CASES / "power_activity_vcd.txt").read_text()
RUN = "t_done_ns = 205.100\ncount_read = 16\nstall_end = 0\n"


def test_report_total_reads_the_watts_of_the_total_line():
    assert logic_power_sta.report_total(REPORT) == pytest.approx(5.0e-5, rel=1e-6)


def test_report_total_fails_without_its_table_or_total():
    with pytest.raises(ValueError):
        logic_power_sta.report_total(REPORT.replace("Power (Watts)", "Power (mW)"))
    with pytest.raises(ValueError):
        logic_power_sta.report_total("\n".join(line for line in REPORT.splitlines() if not line.startswith("Total")))
    with pytest.raises(ValueError):
        logic_power_sta.report_total("")


def test_report_total_fails_on_garbled_or_inconsistent_numbers():
    with pytest.raises(ValueError):
        logic_power_sta.report_total(REPORT.replace("5.000000e-05 100.0%", "5.0O0000e-05 100.0%"))
    with pytest.raises(ValueError):
        logic_power_sta.report_total(REPORT.replace("5.000000e-05 100.0%", "1.000000e-04 100.0%"))
    with pytest.raises(ValueError):
        logic_power_sta.report_total(REPORT.replace("Total                4.800000e-05", "Total                nan"))


def test_count_read_returns_the_done_time():
    assert logic_power_sta.count_read(RUN) == pytest.approx(205.1)


def test_count_read_fails_on_a_wrong_count_a_stall_or_a_missing_line():
    with pytest.raises(ValueError):
        logic_power_sta.count_read(RUN.replace("count_read = 16", "count_read = 15"))
    with pytest.raises(ValueError):
        logic_power_sta.count_read(RUN.replace("count_read = 16", "count_read = 32"))
    with pytest.raises(ValueError):
        logic_power_sta.count_read(RUN.replace("stall_end = 0", "stall_end = 1"))
    with pytest.raises(ValueError):
        logic_power_sta.count_read(RUN.replace("count_read = 16\n", ""))
    with pytest.raises(ValueError):
        logic_power_sta.count_read(RUN.replace("count_read = 16", "count_read = x"))
    with pytest.raises(ValueError):
        logic_power_sta.count_read(RUN + "FAIL done did not rise by 3000 ns\n")


def test_vcd_activity_counts_div_in_the_testbench_scope_only():
    first, last, transitions = logic_power_sta.vcd_activity(VCD, "div")
    assert first == pytest.approx(5.1e-9)
    assert last == pytest.approx(205.1e-9)
    assert transitions == 8


def test_vcd_activity_fails_on_a_garbled_file():
    with pytest.raises(ValueError):
        logic_power_sta.vcd_activity(VCD.replace("$timescale", "$times"), "div")
    with pytest.raises(ValueError):
        logic_power_sta.vcd_activity(VCD.replace("$var wire 1 $ div $end", "$var wire 1 $ dvi $end"), "div")
    with pytest.raises(ValueError):
        logic_power_sta.vcd_activity(VCD.replace("#105100", "#1o5100"), "div")
    with pytest.raises(ValueError):
        logic_power_sta.vcd_activity(VCD.split("$enddefinitions")[0], "div")


def test_check_span_takes_the_span_from_release_to_done():
    assert logic_power_sta.check_span(VCD, 205.1, REPORT) == pytest.approx(200e-9)


def test_check_span_fails_when_the_activity_or_the_span_is_off():
    with pytest.raises(ValueError):
        logic_power_sta.check_span(VCD, 205.1, REPORT.replace("4.00000e+07", "8.00000e+07"))
    with pytest.raises(ValueError):
        logic_power_sta.check_span(VCD, 205.1, REPORT.replace("4.00000e+07", "2.00000e+07"))
    with pytest.raises(ValueError):
        logic_power_sta.check_span(VCD, 205.1, REPORT.replace("0.250 vcd", "0.250 clock"))
    with pytest.raises(ValueError):
        logic_power_sta.check_span(VCD, 205.1, REPORT.replace("div_activity", "clk_activity"))
    with pytest.raises(ValueError):
        logic_power_sta.check_span(VCD, 230.1, REPORT)
    with pytest.raises(ValueError):
        logic_power_sta.check_span(VCD.replace("#5100", "#0", 1), 205.1, REPORT)


def test_drop_default_power_removes_only_an_input_pins_unconditional_group():
    text, dropped = logic_power_sta.drop_default_power((CASES / "power_cell.lib").read_text())
    assert dropped == 2
    for kept in ("0.011", "0.012", "0.021", "0.031", "0.032", "0.041"):
        assert f'values ("{kept}")' in text
    for gone in ("0.013", "0.042"):
        assert gone not in text
    assert [group[0] for group in logic_power_sta.liberty_groups(text)].count("internal_power") == 6


def test_drop_default_power_fails_on_unbalanced_groups():
    text = (CASES / "power_cell.lib").read_text()
    with pytest.raises(ValueError):
        logic_power_sta.drop_default_power(text.rstrip()[:-1])
    with pytest.raises(ValueError):
        logic_power_sta.drop_default_power(text + "}\n")


def test_gate_level_power_holds_at_tt_only(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_PROCESS", "ss")
    monkeypatch.setenv("SIGNOFF_VDD", "1.08")
    with pytest.raises(ValueError):
        power.gate_level_power(tmp_path)
    monkeypatch.setenv("SIGNOFF_PROCESS", "tt")
    monkeypatch.setenv("SIGNOFF_VDD", "1.32")
    with pytest.raises(ValueError):
        power.gate_level_power(tmp_path)


def test_gate_level_run_of_the_built_logic(tmp_path):
    netlist = power.ROOT / "build" / "logic" / "dl_cal_synth.v"
    assert netlist.is_file(), "make logic first"
    for tool in ("iverilog", "vvp", "sta"):
        assert shutil.which(tool), f"{tool} not found"
    milliwatts, span = logic_power_sta.logic_power(netlist, tmp_path)
    assert span == pytest.approx(1579.9e-9, abs=1e-12)
    assert 0.01 < milliwatts < 1
