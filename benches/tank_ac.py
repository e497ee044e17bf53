"""Small-signal tank runs: start-up margin at the end codes, the bank's frequency steps over every code, and the
tuning law over vtune.

Each point gets an operating point with the core enabled and an AC sweep of the tank's differential admittance.
The resonance is where its imaginary part crosses zero. There the real part is the tank's loss less the pair's
negative conductance, so the margin gm Rp / 2 follows from the pair's gm at the operating point.

The tuning law uses the small-signal resonance at each vtune point. The oscillation averages the varactor's C-V
over the swing, and an average of a monotonic curve stays monotonic, so the sign of each step carries over.
"""

import argparse
import os
import re
import sys
from pathlib import Path

import batch

ROOT = Path(__file__).resolve().parent.parent
BANDS = {0: (1.6e9, 3.6e9, 255), 1: (3.8e9, 6.6e9, 127)}
# twelve vtune points over 0 to vdd, with 0.45 and 0.55 either side of mid-control
LAW_SHARES = (0.0, 0.1, 0.2, 0.3, 0.4, 0.45, 0.55, 0.6, 0.7, 0.8, 0.9, 1.0)

WRAPPER = """* tank admittance, band {band}, {swept} from {first} to {last}
.include {header}
.include {netlist}
.include {root}/spice/dl_vco.spice
.include {root}/benches/dl_vco_sources.inc
.param band={band} code={code} vt={vt}
.control
set wr_singlescale
{spectra}set swept = {swept}
set points = ( {points} )
set ac_points = {ac_points}
set fmin = {fmin}
set fmax = {fmax}
set gm_vector = @n.xvco.xcore.{pair}.nsg13_lv_pmos[gm]
.endc
.include {root}/benches/tank_ac.sp
.end
"""


def run(band, codes, folder, name, swept="code", code=0, vt=0.5, ac_points=401, spectra=False):
    """Rows of (point, resonance, net conductance, gm) for each point of the swept parameter, code or vt. With
    spectra, each point's admittance is also written to spectrum_POINT in the folder."""
    fmin, fmax, _ = BANDS[band]
    deck = WRAPPER.format(band=band, swept=swept, ac_points=ac_points, spectra="set spectra\n" if spectra else "", first=codes[0], last=codes[-1], code=code, vt=vt,
                          header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"], root=ROOT,
                          points=" ".join(map(str, codes)), fmin=fmin, fmax=fmax,
                          pair=batch.pair_device(os.environ["SIGNOFF_NETLIST"]))
    return parse(batch.run(deck, f"{name}.sp", folder), codes)


def resonance_vs_vtune(band, code, shares, folder, name):
    """(vtune as a share of vdd, small-signal resonance in Hz) at each share, one AC run each."""
    rows = run(band, list(shares), folder, name, swept="vt", code=code)
    return [(share, f0) for share, f0, _, _ in rows]


def parse(text, points):
    """Rows of point, resonance, net conductance and gm, in the order of points; any missing or failed point is
    an error."""
    rows = {}
    for match in re.finditer(r"(?m)^row (\S+) (\S+) (\S+) (\S+)\s*$", text):
        rows[float(match[1])] = tuple(float(value) for value in match.group(2, 3, 4))
    keys = [float(point) for point in points]
    if sorted(rows) != sorted(keys):
        missing = sorted(set(keys) - set(rows))
        raise ValueError(f"no resonance for points {missing[:8]}")
    if re.search(r"(?m)^\s*meas\w* .* failed!|^Error", text):
        raise ValueError("a measure failed or ngspice reported an error")
    return [(point, *rows[float(point)]) for point in points]


def margin(f0, g_net, gm):
    """gm Rp / 2, where the tank's own conductance is the measured net one plus the pair's gm / 2."""
    g_tank = g_net + gm / 2
    if g_tank <= 0:
        raise ValueError("the tank's conductance came out negative")
    return gm / 2 / g_tank


def read_spectrum(text):
    """Frequency, real and imaginary admittance columns of a spectrum file (ngspice's wrdata, one scale)."""
    rows = []
    for line in text.splitlines():
        fields = line.split()
        if len(fields) != 3:
            raise ValueError(f"unreadable spectrum line: {line!r}")
        rows.append(tuple(float(field) for field in fields))
    if len(rows) < 2:
        raise ValueError("the spectrum has fewer than two points")
    return [row[0] for row in rows], [row[1] for row in rows], [row[2] for row in rows]


def resonance(frequencies, susceptance):
    """The first frequency where the susceptance crosses zero going up, interpolated linearly."""
    for index in range(len(frequencies) - 1):
        low, high = susceptance[index], susceptance[index + 1]
        if low < 0 <= high:
            share = -low / (high - low)
            return frequencies[index] + share * (frequencies[index + 1] - frequencies[index])
    raise ValueError("the susceptance does not cross zero in the sweep")


def code_resonances(frequencies, base, bits, top):
    """Resonance of every code 0 to top from the susceptance at code 0 and with each bit set alone. Each bit is a
    branch of its own between the tank's nodes, and no bit moves another's operating point, so the tank's
    admittance at a code is code 0's plus each set bit's increment."""
    increments = [[value - zero for value, zero in zip(bit, base)] for bit in bits]
    rows = []
    for code in range(top + 1):
        total = list(base)
        for bit, increment in enumerate(increments):
            if code >> bit & 1:
                total = [value + extra for value, extra in zip(total, increment)]
        rows.append((code, resonance(frequencies, total), 0.0, 0.0))
    return rows


def steps(band, folder):
    """Every code's resonance, from AC runs at code 0 and each bit alone."""
    top = BANDS[band][2]
    points = [0] + [2 ** bit for bit in range(top.bit_length())]
    direct = run(band, points, folder, f"steps_band{band}", ac_points=401, spectra=True)
    spectra = {point: read_spectrum((folder / f"spectrum_{point}").read_text()) for point in points}
    frequencies = spectra[0][0]
    if any(spectrum[0] != frequencies for spectrum in spectra.values()):
        raise ValueError("the spectra do not share their frequencies")
    rows = code_resonances(frequencies, spectra[0][2], [spectra[point][2] for point in points[1:]], top)
    # the sum must give back each run's own resonance, to the six digits that ngspice prints
    for point, f0, _, _ in direct:
        if abs(rows[int(point)][1] - f0) > 1e-5 * f0:
            raise ValueError(f"code {point}: {rows[int(point)][1]:.6g} Hz from the spectra, {f0:.6g} Hz from the run")
    return rows


def largest_step(rows):
    """The largest frequency step between adjacent codes, in percent of the lower frequency, and its lower code."""
    steps = [((a[1] - b[1]) / b[1] * 100, a[0]) for a, b in zip(rows, rows[1:])]
    if any(step <= 0 for step, _ in steps):
        bad = [code for step, code in steps if step <= 0]
        raise ValueError(f"frequency does not fall with code at {bad[:8]}")
    return max(steps)


def largest_rise(rows):
    """The largest frequency rise between adjacent vtune points in percent of the lower point's frequency, and the
    vtune share where it starts; negative when the frequency falls at every step. Needs two points or more."""
    if len(rows) < 2:
        raise ValueError("the tuning law needs two vtune points or more")
    shares = [row[0] for row in rows]
    if shares != sorted(shares) or len(set(shares)) != len(shares):
        raise ValueError("vtune points must rise strictly")
    return max(((b[1] - a[1]) / a[1] * 100, a[0]) for a, b in zip(rows, rows[1:]))


def kvco(rows, vdd):
    """Kvco in MHz/V between adjacent vtune points: (midpoint share, slope), negative as the frequency falls."""
    return [((a[0] + b[0]) / 2, (b[1] - a[1]) / ((b[0] - a[0]) * vdd) / 1e6) for a, b in zip(rows, rows[1:])]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("what", choices=["margin", "steps", "law"])
    args = parser.parse_args()
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    if args.what == "law":
        return law(folder)
    for band in (0, 1):
        top = BANDS[band][2]
        if args.what == "margin":
            rows = run(band, [0, top], folder, f"margin_band{band}")
        else:
            rows = steps(band, folder)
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


def law(folder):
    """Resonance against vtune over 0 to vdd at each band's end codes, where the varactor's share of the tank is
    largest and least: the largest rise between adjacent points, and Kvco at mid-control with its least and greatest
    value over the range."""
    vdd = float(os.environ["SIGNOFF_VDD"])
    worst = None
    for band in (0, 1):
        name = "low" if band == 0 else "high"
        top = BANDS[band][2]
        for code in (0, top):
            rows = resonance_vs_vtune(band, code, LAW_SHARES, folder, f"law_band{band}_code{code}")
            rise, share = largest_rise(rows)
            slopes = kvco(rows, vdd)
            mid = [slope for centre, slope in slopes if abs(centre - 0.5) < 1e-9]
            if len(mid) != 1:
                raise ValueError("no vtune step is centred on mid-control")
            print(f"law_{name}_code{code}_rise_max_pct = {rise:.4g}")
            print(f"kvco_{name}_code{code}_mid_mhz_per_v = {mid[0]:.4g}")
            print(f"kvco_{name}_code{code}_least_mhz_per_v = {min(abs(slope) for _, slope in slopes):.4g}")
            print(f"kvco_{name}_code{code}_greatest_mhz_per_v = {max(abs(slope) for _, slope in slopes):.4g}")
            if worst is None or rise > worst[0]:
                worst = (rise, band, code, share)
    rise, band, code, share = worst
    print(f"law_rise_max_pct = {rise:.4g}")
    print(f"law_worst_band = {band}")
    print(f"law_worst_code = {code}")
    print(f"law_worst_vtune_share = {share:.4g}")
    return 0


if __name__ == "__main__":
    status = main()
    batch.print_cpu()
    sys.exit(status)
