"""Phase-noise estimate at 1 MHz from 2.45 GHz, by Leeson's formula. It is an estimate, not a simulation of phase noise.

The low band's code whose oscillating frequency is nearest 2.45 GHz is found from the small-signal resonance at
the end codes, corrected by the ratio of oscillating to small-signal frequency at a first guess. At that code an AC
run gives the tank's loss and Q, .noise gives the noise current across the tank with the core biased, and a
transient gives the settled swing. The noise factor is that noise current over the tank's own 4kT G. The kit's
poly resistors' share of the output noise is read from the per-device contributions of the same .noise run.
"""

import math
import os
import re
import sys
from pathlib import Path

from batch import pair_device, run

ROOT = Path(__file__).resolve().parent.parent
BOLTZMANN = 1.380649e-23
TARGET = 2.45e9
OFFSET = 1e6

WRAPPER = """* {kind} run at code {code}
.include {header}
.include {netlist}
.include {root}/spice/dl_vco.spice
.include {root}/benches/dl_vco_sources.inc
.param code={code}
.control
set rawfile = noise_{code}.raw
set gm_vector = @n.xvco.xcore.{pair}.nsg13_lv_pmos[gm]
.endc
.include {root}/benches/pnoise_{kind}.sp
.end
"""


def simulate(kind, code, folder):
    deck = WRAPPER.format(kind=kind, code=code, header=os.environ["SIGNOFF_HEADER"],
                          netlist=os.environ["SIGNOFF_NETLIST"], root=ROOT,
                          pair=pair_device(os.environ["SIGNOFF_NETLIST"]))
    return run(deck, f"pnoise_{kind}_{code}.sp", folder)


def small_signal(text):
    match = re.search(r"(?m)^small (\S+) (\S+) (\S+) (\S+)\s*$", text)
    if not match:
        raise ValueError("no resonance in the AC run")
    noise = [float(value) for value in re.findall(r"(?m)^\s*\d+\s+\S+\s+(\S+)\s*$", text.split("inoise_spectrum")[-1])]
    if len(noise) != 3:
        raise ValueError("no input noise spectrum in the noise run")
    f0, g_net, gm, capacitance = map(float, match.groups())
    return f0, g_net, gm, capacitance, noise


def large_signal(text):
    match = re.search(r"(?m)^large (\S+) (\S+) (\S+)\s*$", text)
    if not match:
        raise ValueError("no swing in the transient run")
    peak, t_first, t_last = map(float, match.groups())
    return peak, 10 / (t_last - t_first)


def code_for(f_target, f_top, f_bottom, top=255):
    """The code whose frequency is nearest f_target, with 1/f^2 linear in code between code 0 and the top code."""
    share = (f_target ** -2 - f_top ** -2) / (f_bottom ** -2 - f_top ** -2)
    return min(top, max(0, round(share * top)))


def read_raw(text):
    """Vectors of an ngspice ASCII raw file as name: list of values."""
    head, _, body = text.partition("Values:\n")
    names = []
    for line in head.split("Variables:\n")[-1].splitlines():
        fields = line.split("\t")
        if len(fields) < 4 or not fields[1].isdigit():
            raise ValueError(f"garbled variable line: {line!r}")
        names.append(fields[2])
    if not names or not body.strip():
        raise ValueError("no vectors in the raw file")
    values = [float(token) for token in body.split() if not re.fullmatch(r"\d+", token)]
    if len(values) % len(names):
        raise ValueError("the raw file's values do not fill its vectors")
    points = len(values) // len(names)
    return {name: [values[point * len(names) + index] for point in range(points)] for index, name in enumerate(names)}


def poly_share(vectors, point=1):
    """Share of the output noise power from the r3_cmc poly resistors, whose device totals end in .nr1."""
    total = vectors["onoise_spectrum"][point] ** 2
    poly = sum(values[point] ** 2 for name, values in vectors.items() if re.fullmatch(r"onoise_\S+\.nr1", name))
    if total <= 0:
        raise ValueError("no output noise")
    return poly / total


def leeson(f0, q, noise_factor, power, temperature, offset=OFFSET):
    """dBc/Hz at the offset: 10 log(2 F k T / P (f0 / (2 Q df))^2)."""
    return 10 * math.log10(2 * noise_factor * BOLTZMANN * temperature / power * (f0 / (2 * q * offset)) ** 2)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    temperature = float(os.environ["SIGNOFF_TEMP"]) + 273.15

    # first guess from the small-signal ends, then the oscillating frequency's offset
    f_top = small_signal(simulate("small", 0, folder))[0]
    f_bottom = small_signal(simulate("small", 255, folder))[0]
    guess = code_for(TARGET, f_top, f_bottom)
    small = small_signal(simulate("small", guess, folder))
    large = large_signal(simulate("large", guess, folder))
    code = code_for(TARGET * small[0] / large[1], f_top, f_bottom)
    if code != guess:
        small = small_signal(simulate("small", code, folder))
        large = large_signal(simulate("large", code, folder))

    f0, g_net, gm, capacitance, noise = small
    peak, f_osc = large
    g_tank = g_net + gm / 2
    q = 2 * math.pi * f0 * capacitance / g_tank
    # the middle point of the noise sweep, near resonance; input-referred current noise is flat there
    noise_factor = noise[1] ** 2 / (4 * BOLTZMANN * temperature * g_tank)
    power = peak ** 2 / 2 * g_tank
    share = poly_share(read_raw((folder / f"noise_{code}.raw").read_text()))
    print(f"code = {code}")
    print(f"f_osc_ghz = {f_osc / 1e9:.5g}")
    print(f"tank_q = {q:.4g}")
    print(f"noise_factor = {noise_factor:.4g}")
    print(f"poly_noise_pct = {share * 100:.4g}")
    print(f"swing_peak_v = {peak:.4g}")
    print(f"pn_1mhz_dbc = {leeson(f0, q, noise_factor, power, temperature):.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
