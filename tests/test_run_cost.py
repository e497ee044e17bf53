import os

import pytest

import run_cost


def make_run(root, bench, name, minutes, group="spec", text="done\n"):
    folder = root / group / bench / name
    folder.mkdir(parents=True)
    command, log = folder / "run.log.cmd", folder / "run.log"
    command.write_text("ngspice -b run.sp\n")
    log.write_text(text)
    os.utime(command, (1000.0, 1000.0))
    os.utime(log, (1000.0 + 60 * minutes, 1000.0 + 60 * minutes))


def test_minutes_per_bench_in_both_orders(tmp_path):
    make_run(tmp_path, "whole", "tt_band_0", 3.0)
    make_run(tmp_path, "whole", "tt_band_1", 6.5)
    make_run(tmp_path, "startup", "tt_band_1_end_0", 1.5)
    found = sorted(run_cost.runs(tmp_path))
    assert [(bench, round(minutes, 3)) for _, bench, minutes, _ in found] == [
        ("startup", 1.5), ("whole", 3.0), ("whole", 6.5)]
    text = run_cost.table(found)
    assert f"| {tmp_path.name} | whole | 2 | 6.5 | 9.5 | 9.5 | 2 |" in text
    assert "| all | | 3 | 6.5 | 11.0 | 11.0 | 3 |" in text


def test_own_count_from_ngspice_rusage_and_from_a_command_benchs_cpu_s(tmp_path):
    deck = "Total analysis time (seconds) = 30.0\nTotal analysis time (seconds) = 60\n"
    make_run(tmp_path, "tuning", "tt", 2.0, text=deck)
    make_run(tmp_path, "calibration", "tt", 3.0, text="cpu_s = 12.5\ncpu_s = 120.0\n")
    make_run(tmp_path, "drc", "tt", 0.5)
    found = sorted(run_cost.runs(tmp_path))
    assert [(bench, cpu if cpu is None else round(cpu, 3)) for _, bench, _, cpu in found] == [
        ("calibration", 2.0), ("drc", None), ("tuning", 1.5)]
    text = run_cost.table(found)
    assert f"| {tmp_path.name} | tuning | 1 | 2.0 | 2.0 | 1.5 | 0 |" in text
    assert "| all | | 3 | 3.0 | 5.5 | 4.0 | 1 |" in text


def test_a_run_without_its_log_fails(tmp_path):
    make_run(tmp_path, "whole", "tt_band_0", 3.0)
    (tmp_path / "spec" / "whole" / "tt_band_0" / "run.log").unlink()
    with pytest.raises(FileNotFoundError):
        run_cost.runs(tmp_path)


def test_an_empty_folder_fails(tmp_path):
    with pytest.raises(ValueError):
        run_cost.runs(tmp_path)


def test_fault_runs_and_tool_runs_are_named_by_their_folders(tmp_path):
    make_run(tmp_path, "startup", "slow_cold_band_1_end_1", 2.0, group="faults/tail/run/spec")
    tool = tmp_path / "drc"
    tool.mkdir()
    (tool / "magic.log.cmd").write_text("magic\n")
    (tool / "magic.log").write_text("done\n")
    os.utime(tool / "magic.log.cmd", (1000.0, 1000.0))
    os.utime(tool / "magic.log", (1030.0, 1030.0))
    found = sorted(run_cost.runs(tmp_path))
    assert [(group.split(" ", 1)[-1], bench, round(minutes, 3)) for group, bench, minutes, _ in found] == [
        (tmp_path.name, "drc", 0.5), ("faults/tail/run", "startup", 2.0)]


def test_a_faults_own_signoff_run_is_not_counted_again(tmp_path):
    make_run(tmp_path, "startup", "slow_cold_band_1_end_1", 2.0, group="faults/tail/run/spec")
    wrapper = tmp_path / "faults" / "tail"
    (wrapper / "run.log.cmd").write_text("cd /tmp/x && /opt/signoff/bin/signoff run signoff/x.toml --only =spec\n")
    (wrapper / "run.log").write_text("done\n")
    os.utime(wrapper / "run.log.cmd", (1000.0, 1000.0))
    os.utime(wrapper / "run.log", (1000.0 + 60 * 2.5, 1000.0 + 60 * 2.5))
    found = run_cost.runs(tmp_path)
    assert [(bench, round(minutes, 3)) for _, bench, minutes, _ in found] == [("startup", 2.0)]
