"""Runs and minutes of each bench in a signoff output folder: wall time from the times of each run's command and
log files, and each run's own count.

Usage: python3 benches/run_cost.py build/signoff/NAME [...]. A run's own count is the cpu_s that a command bench
prints (the CPU time of its own process and of every process it ran), or else the sum of ngspice's "Total analysis
time" lines in a deck's log. ngspice's figure is elapsed time inside its analyses, so it is close to CPU time only
where the run had a free core. A run that printed neither (DRC, extraction, LVS, a fault's patch) counts its wall
time. The CPU time of a whole sign-off is the second line of `times` that .ci/run prints. A fault's own
`signoff run` only waits for the simulations under its folder, which are listed themselves, so it is not counted.
"""

import re
import sys
from collections import defaultdict
from pathlib import Path


NESTED = re.compile(r"(^|[\s/])signoff run\s")
COMMAND_CPU = re.compile(r"(?m)^cpu_s = ([0-9.]+)\s*$")
NGSPICE_CPU = re.compile(r"(?m)^Total analysis time \(seconds\) = ([0-9.]+)\s*$")


def cpu_minutes(text):
    """The minutes of a run's own count in its log, or None where it prints none."""
    command = COMMAND_CPU.findall(text)
    if command:
        return float(command[-1]) / 60
    ngspice = NGSPICE_CPU.findall(text)
    if ngspice:
        return sum(float(value) for value in ngspice) / 60
    return None


def runs(folder):
    """(group, bench, wall minutes, own count in minutes or None) for every run whose command file has its log
    beside it."""
    found = []
    for command in sorted(Path(folder).rglob("*.log.cmd")):
        log = command.with_suffix("")
        if not log.is_file():
            raise FileNotFoundError(f"{log} is missing")
        if NESTED.search(command.read_text()):
            continue
        minutes = (log.stat().st_mtime - command.stat().st_mtime) / 60
        cpu = cpu_minutes(log.read_text(errors="replace"))
        parts = command.relative_to(folder).parts[:-1]
        if "spec" in parts:
            # a bench's run, perhaps inside a fault's copy of the project
            at = parts.index("spec")
            group = " ".join([Path(folder).name, "/".join(parts[:at])]) if at else Path(folder).name
            bench = parts[at + 1] if len(parts) > at + 1 else "spec"
        else:
            group, bench = Path(folder).name, "/".join(parts) or "."
        found.append((group, bench, minutes, cpu))
    if not found:
        raise ValueError(f"no runs under {folder}")
    return found


def charged(minutes, cpu):
    """A run's own count, or its wall minutes where it printed none."""
    return minutes if cpu is None else cpu


def table(found):
    """The per-bench table; its own-count column takes wall time for runs that printed no count, and says how many."""
    totals = defaultdict(list)
    for group, bench, minutes, cpu in found:
        totals[(group, bench)].append((minutes, cpu))
    lines = [
        "| configuration | bench | runs | longest run, wall minutes | wall minutes in all | own count, minutes in all "
        "| runs counted by wall |",
        "|---|---|---|---|---|---|---|",
    ]
    for (group, bench), runs_of in sorted(totals.items()):
        walls = [minutes for minutes, _ in runs_of]
        cpus = [charged(minutes, cpu) for minutes, cpu in runs_of]
        by_wall = sum(cpu is None for _, cpu in runs_of)
        lines.append(f"| {group} | {bench} | {len(runs_of)} | {max(walls):.1f} | {sum(walls):.1f} | {sum(cpus):.1f} "
                     f"| {by_wall} |")
    walls = [minutes for _, _, minutes, _ in found]
    cpus = [charged(minutes, cpu) for _, _, minutes, cpu in found]
    by_wall = sum(cpu is None for *_, cpu in found)
    lines.append(f"| all | | {len(found)} | {max(walls):.1f} | {sum(walls):.1f} | {sum(cpus):.1f} | {by_wall} |")
    return "\n".join(lines)


if __name__ == "__main__":
    print(table([run for folder in sys.argv[1:] for run in runs(folder)]))
