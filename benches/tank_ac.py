"""Small-signal tank runs: start-up margin at the end codes, and the bank's frequency steps over every code.

Each code gets an operating point with the core enabled and an AC sweep of the tank's differential admittance.
The resonance is where its imaginary part crosses zero. There the real part is the tank's loss less the pair's
negative conductance, so the margin gm Rp / 2 follows from the pair's gm at the operating point.
"""

import argparse
import os
import re
import sys
from pathlib import Path

import batch

ROOT = Path(__file__).resolve().parent.parent
BANDS = {0: (1.6e9, 3.6e9, 255), 1: (3.8e9, 6.6e9, 127)}

WRAPPER = """* tank admittance, band {band}, codes {first} to {last}
.include {header}
.include {netlist}
.include {root}/spice/dl_vco.spice
.include {root}/benches/dl_vco_sources.inc
.param band={band} code=0
.control
set codes = ( {codes} )
set fmin = {fmin}
set fmax = {fmax}
set gm_vector = @n.xvco.xcore.{pair}.nsg13_lv_pmos[gm]
.endc
.include {root}/benches/tank_ac.sp
.end
"""


def run(band, codes, folder, name):
    fmin, fmax, _ = BANDS[band]
    deck = WRAPPER.format(band=band, first=codes[0], last=codes[-1], header=os.environ["SIGNOFF_HEADER"],
                          netlist=os.environ["SIGNOFF_NETLIST"], root=ROOT, codes=" ".join(map(str, codes)),
                          fmin=fmin, fmax=fmax, pair=batch.pair_device(os.environ["SIGNOFF_NETLIST"]))
    return parse(batch.run(deck, f"{name}.sp", folder), codes)


def parse(text, codes):
    """Rows of code, resonance and net conductance, in code order; any missing or failed code is an error."""
    rows = {}
    for match in re.finditer(r"(?m)^row (\d+) (\S+) (\S+) (\S+)\s*$", text):
        rows[int(match[1])] = tuple(float(value) for value in match.group(2, 3, 4))
    if sorted(rows) != sorted(codes):
        missing = sorted(set(codes) - set(rows))
        raise ValueError(f"no resonance for codes {missing[:8]}")
    if re.search(r"(?m)^\s*meas\w* .* failed!|^Error", text):
        raise ValueError("a measure failed or ngspice reported an error")
    return [(code, *rows[code]) for code in codes]


def margin(f0, g_net, gm):
    """gm Rp / 2, where the tank's own conductance is the measured net one plus the pair's gm / 2."""
    g_tank = g_net + gm / 2
    if g_tank <= 0:
        raise ValueError("the tank's conductance came out negative")
    return gm / 2 / g_tank


def largest_step(rows):
    """The largest frequency step between adjacent codes, in percent of the lower frequency, and its lower code."""
    steps = [((a[1] - b[1]) / b[1] * 100, a[0]) for a, b in zip(rows, rows[1:])]
    if any(step <= 0 for step, _ in steps):
        bad = [code for step, code in steps if step <= 0]
        raise ValueError(f"frequency does not fall with code at {bad[:8]}")
    return max(steps)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("what", choices=["margin", "steps"])
    args = parser.parse_args()
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    for band in (0, 1):
        top = BANDS[band][2]
        codes = [0, top] if args.what == "margin" else list(range(top + 1))
        rows = run(band, codes, folder, f"{args.what}_band{band}")
        name = "low" if band == 0 else "high"
        if args.what == "margin":
            for end, (code, f0, g_net, gm) in zip(("top", "bottom"), rows):
                print(f"margin_{name}_{end} = {margin(f0, g_net, gm):.4g}")
                print(f"f0_{name}_{end}_ghz = {f0 / 1e9:.5g}")
        else:
            step, code = largest_step(rows)
            print(f"step_{name}_max_pct = {step:.4g}")
            print(f"step_{name}_at_code = {code}")
            for bit in (6, 7):
                if 2 ** bit <= top:
                    lower = [row for row in rows if row[0] == 2 ** bit - 1][0]
                    upper = [row for row in rows if row[0] == 2 ** bit][0]
                    print(f"step_{name}_bit{bit}_pct = {(lower[1] - upper[1]) / upper[1] * 100:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
