"""Phase-noise estimate at 1 MHz offset, at the code whose oscillating frequency is nearest the target (2.45 GHz in
the low band by default). It is an estimate, not a simulation of phase noise.

The code is found from the small-signal resonance at the end codes, corrected by the ratio of oscillating to
small-signal frequency at a first guess. At that code an AC run gives the tank's loss and Q, .noise gives the noise
current across the tank with the core biased, and a transient gives the settled swing: Leeson's formula with the
noise factor as that noise current over the tank's own 4kT G.

The varactor's gate bias adds frequency noise that Leeson's formula misses. .noise at 1 MHz gives each gate's noise
against vtune, and that of the two gates' sum, which carries their shared bias coherently; each term is
(K v_n)^2 / (2 df^2), with K the frequency's sensitivity to one gate, measured by shifting the gates' bias with a
small current. The bench's own 1 kOhm vtune source is left out of the gate terms and printed apart, beside Kvco
from the small-signal resonance at 0.45 and 0.55 of vdd, so that a loop filter's noise can take its place.

With --doubler the tank runs in the low band at 2.6 GHz, half of 5.2 GHz, and the doubler's output is estimated as
the tank's phase noise plus 20 log10(2), an ideal frequency doubler's gain; the doubler's own noise is not included.
"""

import argparse
import math
import os
import re
import sys
from pathlib import Path

import batch
import tank_ac
from batch import pair_device, run

ROOT = Path(__file__).resolve().parent.parent
BOLTZMANN = 1.380649e-23
OFFSET = 1e6
BANDS = {
    0: {"target": 2.45e9, "top": 255, "sweep": (1.8e9, 3.4e9), "noise": (2.2e9, 2.7e9)},
    1: {"target": 5.2e9, "top": 127, "sweep": (3.8e9, 6.6e9), "noise": (4.7e9, 5.7e9)},
}
DOUBLER_TANK = 2.6e9
GATE_OUTPUTS = ("gate_p", "gate_n", "gates")
GATE_CURRENT = 0.5e-6
KVCO_SHARES = (0.45, 0.55)
BENCH_SOURCE = re.compile(r"onoise_r\S*xsources\S*rtune")

WRAPPER = """* {kind} run, band {band}, code {code}
.include {header}
.include {netlist}
.include {root}/spice/dl_vco.spice
.include {root}/benches/dl_vco_sources.inc
.param band={band} code={code}
.control
set rawfile = noise_b{band}_{code}.raw
set gm_vector = @n.xvco.xcore.{pair}.nsg13_lv_pmos[gm]
set fmin = {fmin:g}
set fmax = {fmax:g}
set noise_from = {noise_from:g}
set noise_to = {noise_to:g}
set gate_runs = {gate_runs}
.endc
.include {root}/benches/pnoise_{kind}.sp
.end
"""


def simulate(kind, band, code, folder, gate_runs=False):
    spec = BANDS[band]
    deck = WRAPPER.format(kind=kind, band=band, code=code, header=os.environ["SIGNOFF_HEADER"],
                          netlist=os.environ["SIGNOFF_NETLIST"], root=ROOT,
                          pair=pair_device(os.environ["SIGNOFF_NETLIST"]), fmin=spec["sweep"][0],
                          fmax=spec["sweep"][1], noise_from=spec["noise"][0], noise_to=spec["noise"][1],
                          gate_runs=int(gate_runs))
    return run(deck, f"pnoise_{kind}_b{band}_{code}.sp", folder)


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


def printed(text, name):
    """The value of one vector printed by ngspice as 'name = value'; exactly one such line must be there."""
    values = re.findall(rf"(?m)^{name} = (\S+)\s*$", text)
    if len(values) != 1:
        raise ValueError(f"expected one printed {name}, found {len(values)}")
    try:
        value = float(values[0])
    except ValueError:
        raise ValueError(f"garbled {name}: {values[0]}") from None
    if not math.isfinite(value):
        raise ValueError(f"{name} is {values[0]}")
    return value


def gate_sensitivity(text):
    """Hz per volt of one gate, from the resonances and gate voltages with the gates' bias shifted either way.
    The current into gate p moves gate n too, through their shared bias; the gates being alike, each gate's share
    of the frequency change is its own voltage change times the same K."""
    change = printed(text, "f_up") - printed(text, "f_down")
    moved = sum(printed(text, f"up_{side}") - printed(text, f"down_{side}") for side in ("p", "n"))
    if not abs(moved) > 1e-6:
        raise ValueError(f"the gates moved by {moved:.3g} V in all")
    return change / moved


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


def split_source(vectors, point=0):
    """The output noise density without the bench's vtune source, and that source's own part (V/rtHz). Devices'
    noises are independent, so their powers add."""
    if "onoise_spectrum" not in vectors:
        raise ValueError("no output noise in the raw file")
    total = vectors["onoise_spectrum"][point]
    sources = [values[point] for name, values in vectors.items() if BENCH_SOURCE.fullmatch(name)]
    if len(sources) != 1:
        raise ValueError(f"expected the bench's vtune source once among the noise sources, found {len(sources)}")
    rest = total ** 2 - sources[0] ** 2
    if not total > 0 or rest < 0:
        raise ValueError("the vtune source's noise exceeds the total")
    return math.sqrt(rest), sources[0]


def fm_term(sensitivity, density, offset=OFFSET):
    """dBc/Hz at the offset of a voltage noise density moving the frequency by sensitivity Hz/V:
    (K v_n)^2 / (2 df^2)."""
    power = (sensitivity * density) ** 2 / (2 * offset ** 2)
    if not power > 0:
        raise ValueError("the frequency noise term is not positive")
    return 10 * math.log10(power)


def power_sum(*terms_dbc):
    return 10 * math.log10(sum(10 ** (term / 10) for term in terms_dbc))


def leeson(f0, q, noise_factor, power, temperature, offset=OFFSET):
    """dBc/Hz at the offset: 10 log(2 F k T / P (f0 / (2 Q df))^2)."""
    return 10 * math.log10(2 * noise_factor * BOLTZMANN * temperature / power * (f0 / (2 * q * offset)) ** 2)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--band", type=int, choices=sorted(BANDS), default=0)
    parser.add_argument("--doubler", action="store_true", help="the low band at 2.6 GHz, for 5.2 GHz at dbl")
    args = parser.parse_args()
    if args.doubler and args.band != 0:
        parser.error("the doubler runs on the low band")
    band, spec = args.band, dict(BANDS[args.band], target=DOUBLER_TANK) if args.doubler else BANDS[args.band]
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    temperature = float(os.environ["SIGNOFF_TEMP"]) + 273.15
    vdd = float(os.environ["SIGNOFF_VDD"])

    # first guess from the small-signal ends, then the oscillating frequency's offset
    f_top = small_signal(simulate("small", band, 0, folder))[0]
    f_bottom = small_signal(simulate("small", band, spec["top"], folder))[0]
    guess = code_for(spec["target"], f_top, f_bottom, spec["top"])
    small_text = simulate("small", band, guess, folder, gate_runs=True)
    large = large_signal(simulate("large", band, guess, folder))
    code = code_for(spec["target"] * small_signal(small_text)[0] / large[1], f_top, f_bottom, spec["top"])
    if code != guess:
        small_text = simulate("small", band, code, folder, gate_runs=True)
        large = large_signal(simulate("large", band, code, folder))

    # leeson
    f0, g_net, gm, capacitance, noise = small_signal(small_text)
    peak, f_osc = large
    g_tank = g_net + gm / 2
    q = 2 * math.pi * f0 * capacitance / g_tank
    # the middle point of the noise sweep, near resonance; input-referred current noise is flat there
    noise_factor = noise[1] ** 2 / (4 * BOLTZMANN * temperature * g_tank)
    power = peak ** 2 / 2 * g_tank
    share = poly_share(read_raw((folder / f"noise_b{band}_{code}.raw").read_text()))
    leeson_dbc = leeson(f0, q, noise_factor, power, temperature)

    # varactor gates and the bench's vtune source
    k_gate = gate_sensitivity(small_text)
    rows = tank_ac.resonance_vs_vtune(band, code, KVCO_SHARES, folder, f"pnoise_kvco_b{band}")
    kvco = (rows[-1][1] - rows[0][1]) / ((rows[-1][0] - rows[0][0]) * vdd)
    gate_vectors = {output: read_raw((folder / f"{output}.raw").read_text()) for output in GATE_OUTPUTS}
    densities = {output: split_source(vectors) for output, vectors in gate_vectors.items()}
    # the gate resistors are the kit's r3_cmc poly; a model without their noise would leave the gate terms empty
    gate_poly = poly_share(gate_vectors["gates"], 0)
    if not gate_poly > 0:
        raise ValueError("the poly resistors make no noise at the varactor's gates")
    gate_terms = {output: fm_term(k_gate, densities[output][0]) for output in GATE_OUTPUTS}
    source_dbc = fm_term(k_gate, densities["gates"][1])
    total = power_sum(leeson_dbc, gate_terms["gates"])

    print(f"code = {code}")
    print(f"f_osc_ghz = {f_osc / 1e9:.5g}")
    print(f"tank_q = {q:.4g}")
    print(f"noise_factor = {noise_factor:.4g}")
    print(f"poly_noise_pct = {share * 100:.4g}")
    print(f"swing_peak_v = {peak:.4g}")
    print(f"kvco_mhz_per_v = {kvco / 1e6:.4g}")
    print(f"k_gate_mhz_per_v = {k_gate / 1e6:.4g}")
    print(f"gate_to_half_kvco = {k_gate / (-kvco / 2):.4g}")
    for output in ("gate_p", "gate_n"):
        print(f"vn_{output}_nv = {densities[output][0] * 1e9:.4g}")
    print(f"vn_gates_nv = {densities['gates'][0] * 1e9:.4g}")
    print(f"gate_poly_noise_pct = {gate_poly * 100:.4g}")
    print(f"pn_leeson_dbc = {leeson_dbc:.4g}")
    print(f"pn_gate_p_dbc = {gate_terms['gate_p']:.4g}")
    print(f"pn_gate_n_dbc = {gate_terms['gate_n']:.4g}")
    print(f"pn_gates_dbc = {gate_terms['gates']:.4g}")
    print(f"pn_bench_vtune_source_dbc = {source_dbc:.4g}")
    print(f"pn_1mhz_dbc = {total:.4g}")
    if args.doubler:
        print(f"pn_doubler_1mhz_dbc = {total + 20 * math.log10(2):.4g}")
    return 0


if __name__ == "__main__":
    status = main()
    batch.print_cpu()
    sys.exit(status)
