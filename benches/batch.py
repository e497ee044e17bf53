"""One batch run of ngspice on a deck that a bench script wrote, with its log kept beside the deck."""

import re
import resource
from pathlib import Path
import subprocess

FAILED = re.compile(r"(?m)^\s*meas\w* .* failed!|^Error|^Warning from checkvalid|Timestep too small")


def print_cpu():
    """Print the CPU seconds of this bench's own process and of every process it ran, as cpu_s, for
    benches/run_cost.py."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime:.1f}")


def run(deck, name, folder):
    """Write the deck as folder/name, run it, and return what ngspice printed. Any error or failed measure raises."""
    path = folder / name
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=folder)
    path.with_suffix(".log").write_text(done.stdout + done.stderr)
    if done.returncode or FAILED.search(done.stdout + done.stderr):
        raise ValueError(f"ngspice failed in {name}; see {path.with_suffix('.log')}")
    return done.stdout


def pair_device(netlist):
    """The instance name, in lower case, of the pair device in dl_core whose gate is tank_n and drain tank_p.

    The schematic calls it xpair_p; an extracted core numbers its devices, so the name is found by its terminals
    (drain and source may come either way round from extraction). Raises if dl_core has no such device.
    """
    inside = False
    for line in Path(netlist).read_text().splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0].lower() == ".subckt":
            inside = len(fields) > 1 and fields[1] == "dl_core"
        elif fields[0].lower() == ".ends":
            inside = False
        elif inside and fields[0][0] in "xX" and len(fields) > 5 and "pmos" in fields[5]:
            drain, gate, source = fields[1:4]
            if gate == "tank_n" and {drain, source} == {"tank_p", "tail"}:
                return fields[0].lower()
    raise ValueError(f"no pair device with gate tank_n in dl_core of {netlist}")
