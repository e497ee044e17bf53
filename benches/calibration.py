"""Frequency error and search time after calibration: dl_cal searches band and code on the real-number model for
each target.

The model's parameters come from block runs at this corner and sample (model_params.py). Targets run from band
edge to band edge in both bands, spaced at a quarter of the band's largest step on the model, with targets
added across the bit 6 and bit 7 transitions. Doubler mode has targets of its own over 5.00 to 5.45 GHz at the
LO, searched at half that frequency over the low band's codes 0 to 127. Every other search starts from the other
band, so it changes band and waits for the band switch. The error of a target is that of the model's frequency at
the band and code that the search chose, and the search's time runs from reset release to done.

The band wait's margin is the logic's band wait (BAND_WAIT_CYCLES of the 40 MHz reference) over the time the band
switch's terminals take to come within 10% of their rail, ln(10) times the time constant from this corner's
block runs, less one, in percent, for the slower of the two band changes.
"""

import argparse
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import icarus
import model_params

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "model" / "dl_vco_model.sv"
BAND_EDGES = {0: (2.30e9, 2.60e9), 1: (5.00e9, 5.45e9)}
TOPS = {0: 255, 1: 127}
DOUBLER_EDGES = (5.00e9, 5.45e9)
DOUBLER_TOP = 127
CLASSES = ("low", "high", "doubler")
TRANSITIONS = (63, 127, 191)
REF_HZ = 40.0e6
BAND_SPLIT_HZ = 3.8e9


def parse_codes(text):
    """The codes testbench's lines as {band: [f_osc by code]}; every code of both bands must be there, and div must
    run at f_osc / 64."""
    rows = {}
    for line in text.splitlines():
        if not line.startswith("code "):
            continue
        match = re.fullmatch(r"code (\d) (\d+) (\S+) (\S+)", line.strip())
        if not match:
            raise ValueError(f"garbled line from the codes testbench: {line!r}")
        band, code, f_osc, f_div = int(match[1]), int(match[2]), float(match[3]), float(match[4])
        if not f_osc > 0 or abs(f_div * 64 / f_osc - 1) > 1e-4:
            raise ValueError(f"band {band} code {code}: div runs at {f_div:.6g} Hz for {f_osc:.6g} Hz")
        rows[(band, code)] = f_osc
    frequencies = {}
    for band, top in TOPS.items():
        missing = [code for code in range(top + 1) if (band, code) not in rows]
        if missing:
            raise ValueError(f"the codes testbench gave no frequency for band {band} codes {missing[:8]}")
        frequencies[band] = [rows[(band, code)] for code in range(top + 1)]
    return frequencies


def largest_step(frequencies):
    """The largest gap between the band's frequencies in order of frequency, as a share of the lower one. With the
    frequency falling with code this is the largest step between adjacent codes."""
    if len(frequencies) < 2:
        raise ValueError("fewer than two codes")
    ordered = sorted(frequencies)
    if ordered[0] <= 0:
        raise ValueError("a code has no frequency")
    return max((b - a) / a for a, b in zip(ordered, ordered[1:]))


def targets(frequencies, low, high):
    """Targets from low to high spaced at a quarter of the largest step, plus the middle of each bit 6 and bit 7
    transition inside the band's range and a quarter step either side of it."""
    quarter = largest_step(frequencies) / 4
    found = []
    target = low
    while target < high:
        found.append(target)
        target *= 1 + quarter
    found.append(high)
    for code in TRANSITIONS:
        if code + 1 < len(frequencies):
            middle = math.sqrt(frequencies[code] * frequencies[code + 1])
            found += [middle * (1 + share * quarter) for share in (-1, 0, 1)
                      if low <= middle * (1 + share * quarter) <= high]
    return sorted(set(found))


def target_band(target, doubler=0):
    return 0 if doubler else int(target > BAND_SPLIT_HZ)


def target_class(target, doubler):
    return "doubler" if doubler else CLASSES[target_band(target)]


def parse_searches(text, expected, modes=None):
    """Rows of target, band, code, model frequency, miss, the band the search started from, doubler mode, search
    time in us, windows opened and windows run to their end. modes, where given, holds each search's doubler flag,
    which dbl_en must show. A timeout, a stall or a missing target is an error, and so is any but every other
    search starting from the other band."""
    if modes is not None and len(modes) != expected:
        raise ValueError(f"{len(modes)} modes for {expected} targets")
    timeouts = re.findall(r"(?m)^timeout (\S+)", text)
    if timeouts:
        raise ValueError(f"the search did not finish for {len(timeouts)} targets, first {float(timeouts[0]):.6g} Hz")
    rows = []
    for line in text.splitlines():
        if line.startswith("result "):
            fields = line.split()
            if len(fields) != 13 or any(fields[index] not in ("0", "1") for index in (7, 8, 9)):
                raise ValueError(f"garbled result line: {line!r}")
            target, band, code, frequency, stall, count, miss, start, doubler, time_ns, windows, full = fields[1:]
            if int(stall):
                raise ValueError(f"the search stalled at target {float(target):.6g} Hz")
            if modes is not None and len(rows) < expected and int(doubler) != modes[len(rows)]:
                raise ValueError(f"dbl_en {doubler} at target {float(target):.6g} Hz, doubler mode {modes[len(rows)]}")
            time_us = float(time_ns) / 1e3
            if not (math.isfinite(time_us) and time_us > 0):
                raise ValueError(f"search time {time_ns} ns at target {float(target):.6g} Hz")
            rows.append((float(target), int(band), int(code), float(frequency), int(miss), int(start), int(doubler),
                         time_us, int(windows), int(full)))
    if len(rows) != expected:
        raise ValueError(f"{len(rows)} results for {expected} targets")
    changes = [index for index, row in enumerate(rows) if row[5] != target_band(row[0], row[6])]
    if changes != list(range(1, expected, 2)):
        raise ValueError(f"{len(changes)} of {expected} searches started from the other band, every other expected")
    return rows


def parse_results(text, expected, modes=None):
    """Rows of target, band, code and model frequency."""
    return [row[:4] for row in parse_searches(text, expected, modes)]


def worst_times(rows):
    """Per class of target (low, high, doubler): the longest search in us, its target (at the LO in doubler mode),
    and the most windows and full windows of any search in it."""
    worst = {}
    for target, _, _, _, _, _, doubler, time_us, windows, full in rows:
        name = target_class(target, doubler)
        lo = target * 2 if doubler else target
        time_us_old, lo_old, windows_old, full_old = worst.get(name, (0.0, 0.0, 0, 0))
        if time_us > time_us_old:
            time_us_old, lo_old = time_us, lo
        worst[name] = (time_us_old, lo_old, max(windows_old, windows), max(full_old, full))
    return worst


def band_wait_cycles(design_text):
    """BAND_WAIT_CYCLES of the logic's source."""
    found = re.findall(r"(?m)^\s*localparam\s+int\s+BAND_WAIT_CYCLES\s*=\s*(\S+?)\s*;", design_text)
    if len(found) != 1:
        raise ValueError(f"expected one BAND_WAIT_CYCLES in the logic, found {len(found)}")
    if not re.fullmatch(r"\d+", found[0]) or int(found[0]) == 0:
        raise ValueError(f"garbled BAND_WAIT_CYCLES: {found[0]}")
    return int(found[0])


def band_wait_margin(wait_s, parameters):
    """The smaller of the two bands' wait / (ln(10) tau_settle) - 1 in percent, and its band."""
    worst = None
    for band in TOPS:
        tau = parameters.get(f"tau_settle_b{band}")
        if tau is None:
            raise ValueError(f"no tau_settle_b{band} in the model's parameters")
        if not (math.isfinite(tau) and tau > 0):
            raise ValueError(f"tau_settle_b{band} is {tau}")
        margin = (wait_s / (math.log(10) * tau) - 1) * 100
        if worst is None or margin < worst[0]:
            worst = (margin, band)
    return worst


def worst_error(rows):
    """The largest |f - target| / target in percent, and its target."""
    if not rows:
        raise ValueError("no results")
    worst = None
    for target, band, code, frequency in rows:
        if not frequency > 0:
            raise ValueError(f"the model gave no frequency at band {band} code {code}")
        error = abs(frequency - target) / target * 100
        if worst is None or error > worst[0]:
            worst = (error, target)
    return worst


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def model_codes(folder, parameters):
    image = icarus.compile_image(folder, "codes", [MODEL, ROOT / "model" / "codes_tb.sv"])
    text = icarus.run_image(folder, image, "codes.log", [f"+dl_vco_params={parameters}"])
    return parse_codes(text)


def search_lines(rows):
    """One line a search: LO target, class, band, code, error, time and windows."""
    lines = []
    for target, band, code, frequency, miss, _, doubler, time_us, windows, full in rows:
        lo = target * 2 if doubler else target
        lines.append(f"search {lo / 1e9:.6f} GHz {target_class(target, doubler):7s} band {band} code {code:3d} "
                     f"error {(frequency - target) / target * 100:+.4f}% miss {miss} {time_us:7.2f} us "
                     f"windows {windows:2d} full {full}")
    return lines


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--design", default=str(ROOT / "rtl" / "dl_cal.sv"), help="calibration logic")
    args = parser.parse_args()
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))

    start = children_cpu()
    wait_s = band_wait_cycles(Path(args.design).read_text()) / REF_HZ
    parameters, spice_cpu, values, _ = model_params.generate(folder)
    frequencies = model_codes(folder, parameters)

    chosen = []
    for band, (low, high) in BAND_EDGES.items():
        chosen += targets(frequencies[band], low, high)
        print(f"step_b{band}_max_pct = {largest_step(frequencies[band]) * 100:.4g}")
    doubler_codes = frequencies[0][:DOUBLER_TOP + 1]
    doubled = targets(doubler_codes, DOUBLER_EDGES[0] / 2, DOUBLER_EDGES[1] / 2)
    print(f"step_doubler_max_pct = {largest_step(doubler_codes) * 100:.4g}")
    modes = [0] * len(chosen) + [1] * len(doubled)
    chosen += doubled
    (folder / "targets.txt").write_text("".join(f"{target:.9e}\n" for target in chosen))
    (folder / "doubler.txt").write_text("".join(f"{mode}\n" for mode in modes))

    before = children_cpu()
    image = icarus.compile_image(folder, "calibration", [MODEL, args.design, ROOT / "model" / "calibration_tb.sv"])
    text = icarus.run_image(folder, image, "calibration.log",
                            [f"+dl_vco_params={parameters}", f"+targets={folder / 'targets.txt'}",
                             f"+doubler={folder / 'doubler.txt'}"], timeout=3600)
    icarus_cpu = children_cpu() - before
    searches = parse_searches(text, len(chosen), modes)
    for line in search_lines(searches):
        print(line)
    bands = [row for row in searches if not row[6]]
    doubler = [row for row in searches if row[6]]
    error, target = worst_error([row[:4] for row in bands])
    doubler_error, doubler_target = worst_error([row[:4] for row in doubler])
    margin, margin_band = band_wait_margin(wait_s, values)
    times = worst_times(searches)
    slowest = max(times, key=lambda name: times[name][0])
    print(f"targets = {len(bands)}")
    print(f"targets_doubler = {len(doubler)}")
    print(f"band_changes = {sum(row[5] != target_band(row[0], row[6]) for row in searches)}")
    print(f"misses = {sum(row[4] for row in bands)}")
    print(f"misses_doubler = {sum(row[4] for row in doubler)}")
    print(f"error_pct = {error:.4g}")
    print(f"worst_target_ghz = {target / 1e9:.6g}")
    print(f"error_doubler_pct = {doubler_error:.4g}")
    print(f"worst_doubler_lo_ghz = {doubler_target * 2 / 1e9:.6g}")
    for name in CLASSES:
        time_us, lo, windows, full = times[name]
        print(f"search_{name}_us = {time_us:.2f}")
        print(f"search_{name}_lo_ghz = {lo / 1e9:.6g}")
        print(f"windows_{name}_max = {windows}")
        print(f"full_windows_{name}_max = {full}")
    print(f"search_us = {times[slowest][0]:.2f}")
    for band in TOPS:
        print(f"tau_settle_b{band}_ns = {values[f'tau_settle_b{band}'] * 1e9:.4g}")
    print(f"band_wait_us = {wait_s * 1e6:.4g}")
    print(f"band_wait_margin_pct = {margin:.4g}")
    print(f"band_wait_margin_band = {margin_band}")
    print(f"block_runs_cpu_s = {spice_cpu:.1f}")
    print(f"icarus_cpu_s = {icarus_cpu:.1f}")
    print(f"cpu_s = {children_cpu() - start:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, ValueError, subprocess.TimeoutExpired) as error:
        sys.exit(f"calibration bench: {error}")
