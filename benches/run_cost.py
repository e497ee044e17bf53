"""Runs and minutes of each bench in a signoff output folder, from the times of each run's command and log files.

Usage: python3 benches/run_cost.py build/signoff/NAME [...]. Each run is one single-thread simulation, so its wall
time is close to its CPU time on a machine with a free core; on a loaded machine it is an upper bound.
"""

import sys
from collections import defaultdict
from pathlib import Path


def runs(folder):
    """(group, bench, minutes) for every run whose command file has its log beside it."""
    found = []
    for command in sorted(Path(folder).rglob("*.log.cmd")):
        log = command.with_suffix("")
        if not log.is_file():
            raise FileNotFoundError(f"{log} is missing")
        minutes = (log.stat().st_mtime - command.stat().st_mtime) / 60
        parts = command.relative_to(folder).parts
        group = parts[0] if parts[0] != "spec" else Path(folder).name
        found.append((group, parts[-3], minutes))
    if not found:
        raise ValueError(f"no runs under {folder}")
    return found


def table(found):
    totals = defaultdict(list)
    for group, bench, minutes in found:
        totals[(group, bench)].append(minutes)
    lines = ["| configuration | bench | runs | longest run, minutes | minutes in all |", "|---|---|---|---|---|"]
    for (group, bench), minutes in sorted(totals.items()):
        lines.append(f"| {group} | {bench} | {len(minutes)} | {max(minutes):.1f} | {sum(minutes):.1f} |")
    lines.append(f"| all | | {len(found)} | {max(m for _, _, m in found):.1f} | {sum(m for _, _, m in found):.1f} |")
    return "\n".join(lines)


if __name__ == "__main__":
    print(table([run for folder in sys.argv[1:] for run in runs(folder)]))
