"""Runs and minutes of each bench in a signoff output folder, from the times of each run's command and log files.

Usage: python3 benches/run_cost.py build/signoff/NAME [...]. Each run is one single-thread simulation, so its wall
time is close to its CPU time on a machine with a free core; on a loaded machine it is an upper bound. A fault's
own `signoff run` only waits for the simulations under its folder, which are listed themselves, so it is not counted.
"""

import re
import sys
from collections import defaultdict
from pathlib import Path


NESTED = re.compile(r"(^|[\s/])signoff run\s")


def runs(folder):
    """(group, bench, minutes) for every run whose command file has its log beside it."""
    found = []
    for command in sorted(Path(folder).rglob("*.log.cmd")):
        log = command.with_suffix("")
        if not log.is_file():
            raise FileNotFoundError(f"{log} is missing")
        if NESTED.search(command.read_text()):
            continue
        minutes = (log.stat().st_mtime - command.stat().st_mtime) / 60
        parts = command.relative_to(folder).parts[:-1]
        if "spec" in parts:
            # a bench's run, perhaps inside a fault's copy of the project
            at = parts.index("spec")
            group = " ".join([Path(folder).name, "/".join(parts[:at])]) if at else Path(folder).name
            bench = parts[at + 1] if len(parts) > at + 1 else "spec"
        else:
            group, bench = Path(folder).name, "/".join(parts) or "."
        found.append((group, bench, minutes))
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
