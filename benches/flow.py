"""Place and route of the calibration logic in the stock OpenROAD flow: routing violations, slack, area and power."""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import batch

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "flow" / "run_flow.sh"
CORNERS = ("slow", "fast")
DESIGN_PATH = Path("ihp-sg13g2") / "dl_cal" / "base"
NUMBER = r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"

# a slack beyond this means that no path was constrained
SLACK_LIMIT_NS = 1000.0


def run_flow(folder):
    if not os.environ.get("FLOW_HOME"):
        raise RuntimeError("FLOW_HOME is not set")
    folder.mkdir(parents=True, exist_ok=True)
    log = folder / "flow.log"
    with open(log, "w") as output:
        run = subprocess.run(["bash", str(SCRIPT), str(folder)], stdout=output, stderr=subprocess.STDOUT,
                             cwd=ROOT, timeout=1800)
    if run.returncode:
        tail = "".join(log.read_text(errors="replace").splitlines(keepends=True)[-30:])
        raise RuntimeError(f"flow failed with exit {run.returncode}, log in {log}:\n{tail}")


def last_count(text, tag, pattern, what):
    lines = [line for line in text.splitlines() if tag in line]
    if not lines:
        raise ValueError(f"no {what} line")
    match = re.fullmatch(pattern, lines[-1])
    if not match:
        raise ValueError(f"garbled {what} line: {lines[-1]}")
    return int(match[1])


def route_violations(route_log):
    """Detailed router's markers after its last pass, plus nets that break the antenna rule."""
    drc = last_count(route_log, "DRT-0199", r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*",
                     "detailed-route violation")
    antenna = last_count(route_log, "ANT-0002", r"\[INFO ANT-0002\] Found (\d+) net violations\.\s*", "antenna check")
    return drc + antenna


def corner_slacks(figures):
    slacks = {}
    for line in figures.splitlines():
        words = line.split()
        if not words or words[0] not in ("setup", "hold"):
            continue
        if len(words) != 3 or words[1] not in CORNERS or not re.fullmatch(NUMBER, words[2]):
            raise ValueError(f"garbled slack line: {line}")
        key = (words[0], words[1])
        if key in slacks:
            raise ValueError(f"two {words[0]} slacks at corner {words[1]}")
        slack = float(words[2])
        if not math.isfinite(slack) or abs(slack) > SLACK_LIMIT_NS:
            raise ValueError(f"no constrained path: {line}")
        slacks[key] = slack
    for check in ("setup", "hold"):
        for corner in CORNERS:
            if (check, corner) not in slacks:
                raise ValueError(f"no {check} slack at corner {corner}")
    return slacks


def worst_slacks(figures):
    slacks = corner_slacks(figures)
    return tuple(min(slacks[check, corner] for corner in CORNERS) for check in ("setup", "hold"))


def die_area(figures):
    lines = [line for line in figures.splitlines() if line.startswith("die_area")]
    if len(lines) != 1:
        raise ValueError(f"expected one die_area line, found {len(lines)}")
    match = re.fullmatch(rf"die_area ({NUMBER})\s*", lines[0])
    if not match or float(match[1]) <= 0:
        raise ValueError(f"garbled die area: {lines[0]}")
    return float(match[1])


def cell_area(report_log):
    areas = re.findall(rf"^Design area ({NUMBER}) um\^2 {NUMBER}% utilization\.\s*$", report_log, flags=re.MULTILINE)
    if len(areas) != 1:
        raise ValueError(f"expected one design area line, found {len(areas)}")
    return float(areas[0])


def corner_power(finish_report):
    """Total power of each corner in W, from the report_power tables that follow 'Corner: NAME'."""
    lines = finish_report.splitlines()
    starts = [number for number, line in enumerate(lines) if re.fullmatch(r"\S+ report_power\s*", line)]
    if len(starts) != 1:
        raise ValueError(f"expected one report_power section, found {len(starts)}")
    section = []
    for line in lines[starts[0] + 1:]:
        if line.startswith("====="):
            break
        section.append(line)
    power = {}
    corner = None
    for line in section:
        heading = re.fullmatch(r"Corner: (\S+)\s*", line)
        if heading:
            corner = heading[1]
            if corner not in CORNERS:
                raise ValueError(f"unknown corner in power report: {corner}")
            if corner in power:
                raise ValueError(f"two power tables at corner {corner}")
            continue
        if corner and line.startswith("Total"):
            match = re.fullmatch(rf"Total\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+100\.0%\s*", line)
            if not match:
                raise ValueError(f"garbled power total at corner {corner}: {line}")
            power[corner] = float(match[4])
            corner = None
    for corner in CORNERS:
        if corner not in power:
            raise ValueError(f"no power total at corner {corner}")
    return power


def figures(folder):
    reports = folder / "reports" / DESIGN_PATH
    logs = folder / "logs" / DESIGN_PATH
    texts = {}
    for name, path in (("route", logs / "5_2_route.log"), ("report", logs / "6_report.log"),
                       ("finish", reports / "6_finish.rpt"), ("figures", reports / "6_flow_figures.rpt")):
        if not path.is_file():
            raise RuntimeError(f"missing flow output {path}")
        texts[name] = path.read_text(errors="replace")
    setup, hold = worst_slacks(texts["figures"])
    return {
        "route_violations": f"{route_violations(texts['route'])}",
        "setup_slack_ns": f"{setup:.4f}",
        "hold_slack_ns": f"{hold:.4f}",
        "area_um2": f"{die_area(texts['figures']):.1f}",
        "cell_area_um2": f"{cell_area(texts['report']):.1f}",
        "power_mw": f"{max(corner_power(texts['finish']).values()) * 1e3:.4f}",
    }


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--parse", type=Path, metavar="RUN_FOLDER", help="read a finished run and run nothing")
    arguments = parser.parse_args()
    if arguments.parse:
        folder = arguments.parse.resolve()
    else:
        folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow")).resolve() / "orfs"
        run_flow(folder)
    for name, value in figures(folder).items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    try:
        status = main()
        batch.print_cpu()
        sys.exit(status)
    except (RuntimeError, ValueError, OSError, subprocess.TimeoutExpired) as error:
        sys.exit(f"flow bench: {error}")
