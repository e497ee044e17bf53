import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

import flow

CASES = Path(__file__).resolve().parent / "cases"
BENCH = flow.ROOT / "benches" / "flow.py"


def case(name):
    return (CASES / name).read_text()


def figures_text(slow_setup, slow_hold, fast_setup, fast_hold, fast_first=False):
    slow = f"setup slow {slow_setup}\nhold slow {slow_hold}\n"
    fast = f"setup fast {fast_setup}\nhold fast {fast_hold}\n"
    return (fast + slow if fast_first else slow + fast) + "die_area 22360.7\n"


def run_folder(root):
    reports = root / "reports" / flow.DESIGN_PATH
    logs = root / "logs" / flow.DESIGN_PATH
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    shutil.copy(CASES / "flow_route.log", logs / "5_2_route.log")
    shutil.copy(CASES / "flow_report.log", logs / "6_report.log")
    shutil.copy(CASES / "flow_finish.rpt", reports / "6_finish.rpt")
    shutil.copy(CASES / "flow_figures.rpt", reports / "6_flow_figures.rpt")
    return reports, logs


def bench(*arguments, **environment):
    return subprocess.run([sys.executable, str(BENCH), *arguments], capture_output=True, text=True,
                          env=dict(os.environ, **environment), timeout=120)


# route log

def test_route_known_answer():
    assert flow.route_violations(case("flow_route.log")) == 5


def test_route_clean():
    text = "[INFO DRT-0199]   Number of violations = 0.\n[INFO ANT-0002] Found 0 net violations.\n"
    assert flow.route_violations(text) == 0


@pytest.mark.parametrize("drop", ["DRT-0199", "ANT-0002"])
def test_route_missing_line_fails(drop):
    text = "".join(line for line in case("flow_route.log").splitlines(keepends=True) if drop not in line)
    with pytest.raises(ValueError):
        flow.route_violations(text)


@pytest.mark.parametrize("old, new", [("Number of violations = 3.", "Number of violations = 3x."),
                                      ("Number of violations = 3.", "Number of violations = -3."),
                                      ("Found 2 net violations.", "Found two net violations.")])
def test_route_garbled_last_line_fails(old, new):
    # the earlier passes still read well, and must not stand in for the last
    text = case("flow_route.log").replace(old, new)
    assert text != case("flow_route.log")
    with pytest.raises(ValueError):
        flow.route_violations(text)


# slack

def test_slack_known_answer():
    assert flow.worst_slacks(case("flow_figures.rpt")) == (1.25, 0.07)


@pytest.mark.parametrize("fast_first", [False, True])
def test_slack_worst_of_either_corner(fast_first):
    assert flow.worst_slacks(figures_text(-0.5, 0.2, 3.0, 0.1, fast_first)) == (-0.5, 0.1)
    assert flow.worst_slacks(figures_text(3.0, 0.1, -0.5, 0.2, fast_first)) == (-0.5, 0.1)


def test_slack_sign_is_kept():
    assert flow.worst_slacks(figures_text(-1.5, -0.02, 4.0, 0.3)) == (-1.5, -0.02)


@pytest.mark.parametrize("line", ["hold fast 0.0700\n", "setup slow 1.2500\n"])
def test_slack_missing_corner_fails(line):
    with pytest.raises(ValueError):
        flow.worst_slacks(case("flow_figures.rpt").replace(line, ""))


@pytest.mark.parametrize("line", ["setup slow 1.2x", "setup slow", "setup typical 1.0", "hold fast nan",
                                  "setup slow 1000000000000000019884624838656.0000", "setup slow 1.25"])
def test_slack_garbled_fails(line):
    with pytest.raises(ValueError):
        flow.worst_slacks(case("flow_figures.rpt") + line + "\n")


def test_slack_empty_report_fails():
    with pytest.raises(ValueError):
        flow.worst_slacks("")


# area

def test_area_known_answer():
    assert flow.die_area(case("flow_figures.rpt")) == 22360.7
    assert flow.cell_area(case("flow_report.log")) == 5768.0


@pytest.mark.parametrize("text", ["", "die_area\n", "die_area 0\n", "die_area 1.2e3 um2\n",
                                  "die_area 100.0\ndie_area 200.0\n"])
def test_die_area_garbled_fails(text):
    with pytest.raises(ValueError):
        flow.die_area(text)


@pytest.mark.parametrize("text", ["", "Design area 5768 um^2\n", "Design area x um^2 46% utilization.\n",
                                  "Design area 5768 um^2 46% utilization.\nDesign area 5800 um^2 46% utilization.\n"])
def test_cell_area_garbled_fails(text):
    with pytest.raises(ValueError):
        flow.cell_area(text)


# power

def test_power_known_answer():
    assert flow.corner_power(case("flow_finish.rpt")) == {"slow": 2.27e-4, "fast": 3.45e-4}


def test_power_highest_of_either_corner():
    text = case("flow_finish.rpt")
    swapped = text.replace("Corner: slow", "Corner: swap").replace("Corner: fast", "Corner: slow")
    swapped = swapped.replace("Corner: swap", "Corner: fast")
    for report in (text, swapped):
        assert max(flow.corner_power(report).values()) == 3.45e-4
    assert flow.corner_power(swapped) == {"slow": 3.45e-4, "fast": 2.27e-4}


def test_power_section_missing_fails():
    text = case("flow_finish.rpt").replace("finish report_power", "finish report_clock_skew")
    with pytest.raises(ValueError):
        flow.corner_power(text)


def test_power_missing_corner_fails():
    text = case("flow_finish.rpt")
    with pytest.raises(ValueError):
        flow.corner_power(text[:text.rindex("Corner: fast")])


@pytest.mark.parametrize("old, new", [("3.45e-04 100.0%", "3.45e-04"), ("2.27e-04 100.0%", "2.2x-04 100.0%"),
                                      ("Corner: fast", "Corner: typical"), ("Corner: fast", "Corner: slow")])
def test_power_garbled_fails(old, new):
    with pytest.raises(ValueError):
        flow.corner_power(case("flow_finish.rpt").replace(old, new))


# whole script

def test_script_prints_figures(tmp_path):
    run_folder(tmp_path)
    run = bench("--parse", str(tmp_path))
    assert run.returncode == 0, run.stderr
    lines = run.stdout.splitlines()
    assert lines[:-1] == [
        "route_violations = 5",
        "setup_slack_ns = 1.2500",
        "hold_slack_ns = 0.0700",
        "area_um2 = 22360.7",
        "cell_area_um2 = 5768.0",
        "power_mw = 0.3450",
    ]
    assert re.fullmatch(r"cpu_s = \d+\.\d", lines[-1])


@pytest.mark.parametrize("name", ["5_2_route.log", "6_report.log", "6_finish.rpt", "6_flow_figures.rpt"])
def test_script_fails_on_missing_report(tmp_path, name):
    reports, logs = run_folder(tmp_path)
    for folder in (reports, logs):
        (folder / name).unlink(missing_ok=True)
    run = bench("--parse", str(tmp_path))
    assert run.returncode != 0
    assert run.stdout == ""


def test_script_fails_on_garbled_report(tmp_path):
    reports, _ = run_folder(tmp_path)
    path = reports / "6_flow_figures.rpt"
    path.write_text(path.read_text().replace("hold fast 0.0700", "hold fast INF"))
    run = bench("--parse", str(tmp_path))
    assert run.returncode != 0
    assert run.stdout == ""


def test_script_fails_when_flow_fails(tmp_path):
    # an empty FLOW_HOME has no Makefile, so make stops at once
    flow_home = tmp_path / "flow_home"
    flow_home.mkdir()
    run = bench(FLOW_HOME=str(flow_home), SIGNOFF_DIR=str(tmp_path / "run"))
    assert run.returncode != 0
    assert "flow failed" in run.stderr
    assert run.stdout == ""


def test_script_fails_without_flow_home(tmp_path):
    environment = {name: value for name, value in os.environ.items() if name != "FLOW_HOME"}
    environment["SIGNOFF_DIR"] = str(tmp_path)
    run = subprocess.run([sys.executable, str(BENCH)], capture_output=True, text=True, env=environment, timeout=60)
    assert run.returncode != 0
    assert run.stdout == ""


def test_run_folder_inside_flow_home_is_refused(tmp_path):
    flow_home = tmp_path / "flow_home"
    flow_home.mkdir()
    run = subprocess.run(["bash", str(flow.SCRIPT), str(flow_home / "run")], capture_output=True, text=True,
                         env=dict(os.environ, FLOW_HOME=str(flow_home)), timeout=60)
    assert run.returncode != 0
    assert "inside FLOW_HOME" in run.stderr
    assert not (flow_home / "run" / "logs").exists()
