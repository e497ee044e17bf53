"""The model's frequency against the oscillator on transistors, varactor at mid-control: at the four end codes, at
the two codes of the model's largest step inside each band, and at the doubler band's end codes (the low band's
codes 0 and 127), where the model's 2f is held against twice the transistors' tank frequency.

The transistor runs are those of the tuning deck (benches/tuning.sp), run here through this run's models and cells
with its list of runs extended by the step codes. The model takes its parameters from block runs at the same corner
(model_params.py). At tt without mismatch those parameters are also compared, value by value as text, with the logic
bench's committed file. The model's own Kvco at mid-control and its supply current in each mode are printed beside
them.
"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import batch
import calibration
import icarus
import model_params

ROOT = Path(__file__).resolve().parent.parent
TUNING = ROOT / "benches" / "tuning.sp"
COMMITTED = ROOT / "tests" / "cases" / "dl_vco_params_tt.txt"
END_CODES = {"f_low_top_ghz": (0, 0), "f_low_bottom_ghz": (0, 255), "f_high_top_ghz": (1, 0),
             "f_high_bottom_ghz": (1, 127)}
BAND_NAMES = {0: "low", 1: "high"}
DOUBLER_CODES = {"dbl_top": 0, "dbl_bottom": 127}
# the vtune bench's codes, with Kvco read between 0.45 and 0.55 vdd as the datasheet reads it
VTUNE_CODES = {0: 128, 1: 64}
MODES = ("off", "idle_low", "idle_high", "low", "high", "doubler")
COMPOSE = {"run_band": "compose run_band values 0 0 1 1", "run_code": "compose run_code values 0 255 0 127"}

WRAPPER = """* frequencies on transistors at listed band and code runs, from benches/tuning.sp
.include {header}
.include {netlist}
{body}
.end
"""


def tuning_body(text, folder=TUNING.parent):
    """The tuning deck without its title line and its .end, which the wrapper provides, with each include pointing
    at its file from the deck's own folder, so that the run folder reads the same files."""
    body = []
    for line in text.splitlines()[1:]:
        if re.match(r"(?i)\s*\.end\b", line):
            continue
        include = re.match(r"(?i)\s*\.include\s+(\S+)\s*$", line)
        if include:
            line = f".include {(Path(folder) / include[1]).resolve()}"
        body.append(line)
    if not any(line.strip().lower() == ".control" for line in body):
        raise ValueError("the tuning deck has no control block")
    return "\n".join(body)


def with_runs(body, runs):
    """The deck's body with its two compose lines replaced by the bands and codes of runs, a list of (band, code).
    Each line must be there exactly once, as the deck's interface gives it."""
    for line in COMPOSE.values():
        if sum(text.strip() == line for text in body.splitlines()) != 1:
            raise ValueError(f"the tuning deck does not hold the line '{line}' exactly once")
    lines = body.splitlines()
    for name, line in COMPOSE.items():
        values = " ".join(str(band if name == "run_band" else code) for band, code in runs)
        lines = [text.replace(line, f"compose {name} values {values}") if text.strip() == line else text
                 for text in lines]
    return "\n".join(lines)


def number(text, name):
    try:
        value = float(text)
    except ValueError:
        raise ValueError(f"garbled {name}: {text}") from None
    if not math.isfinite(value):
        raise ValueError(f"{name} is {text}")
    return value


def parse_runs(text, runs):
    """Frequencies in Hz and drift in percent by (band, code) from the deck's run{k}_ghz and run{k}_drift_pct lines;
    each run must print each once."""
    frequencies, drifts = {}, {}
    for index, key in enumerate(runs):
        for suffix, found in (("ghz", frequencies), ("drift_pct", drifts)):
            name = f"run{index}_{suffix}"
            values = re.findall(rf"(?m)^{name} = (\S+)\s*$", text)
            if len(values) != 1:
                raise ValueError(f"expected one {name} from the transistor runs, found {len(values)}")
            found[key] = number(values[0], name)
        if not frequencies[key] > 0:
            raise ValueError(f"run{index} (band {key[0]}, code {key[1]}) gave {frequencies[key]} GHz")
        frequencies[key] *= 1e9
    printed = len(re.findall(r"(?m)^run\d+_ghz = ", text))
    if printed != len(runs):
        raise ValueError(f"{printed} runs printed for {len(runs)} listed")
    return frequencies, drifts


def worst_difference(model, transistors):
    """Largest |f_model - f_transistors| / f_transistors in percent over the codes, and its (band, code)."""
    if set(model) != set(transistors):
        raise ValueError("the model and transistor runs cover different codes")
    worst = None
    for key in sorted(transistors):
        difference = abs(model[key] - transistors[key]) / transistors[key] * 100
        if worst is None or difference > worst[0]:
            worst = (difference, key)
    return worst


def largest_step_in_band(frequencies, low, high):
    """The largest step between adjacent codes whose frequencies overlap low to high, in percent of the lower
    frequency, and the lower code of the pair. The frequency must fall with code there."""
    worst = None
    for code in range(len(frequencies) - 1):
        upper, lower = frequencies[code], frequencies[code + 1]
        if upper <= low or lower >= high:
            continue
        if not lower < upper:
            raise ValueError(f"the model's frequency does not fall from code {code} to {code + 1}")
        step = (upper - lower) / lower * 100
        if worst is None or step > worst[0]:
            worst = (step, code)
    if worst is None:
        raise ValueError(f"no code lies within {low / 1e9:.4g} to {high / 1e9:.4g} GHz")
    return worst


def step_pct(frequencies, band, code):
    upper, lower = frequencies[(band, code)], frequencies[(band, code + 1)]
    return (upper - lower) / lower * 100


def worst_step_error(model_steps, transistor_steps):
    """Largest |model step - transistor step| / transistor step in percent over the bands, and its band."""
    if set(model_steps) != set(transistor_steps) or not model_steps:
        raise ValueError("the model and transistor steps cover different bands")
    worst = None
    for band in sorted(transistor_steps):
        if not transistor_steps[band] > 0:
            raise ValueError(f"band {band}: the transistors' frequency does not fall across the step")
        error = abs(model_steps[band] - transistor_steps[band]) / transistor_steps[band] * 100
        if worst is None or error > worst[0]:
            worst = (error, band)
    return worst


def with_doubler_codes(runs):
    """runs with the doubler band's end codes added where they are missing, in order."""
    added = [(0, code) for code in DOUBLER_CODES.values() if (0, code) not in runs]
    return list(runs) + added


def doubler_agreement(doubler, transistors):
    """The model's 2f at the doubler band's end codes, twice the transistors' tank frequency there, and the larger
    difference in percent with its code."""
    model = {(0, code): doubler[code] for code in DOUBLER_CODES.values()}
    doubled = {key: 2 * transistors[key] for key in model}
    difference, (_, code) = worst_difference(model, doubled)
    return model, doubled, difference, code


def parse_model(text):
    """The codes testbench's doubler, vtune and mode lines: f_dbl by low band code (every code 0 to 127, each twice
    its f_lo), (vtune, f_lo) rows by (band, code), and (supply current, f_lo, div) by mode name (every mode)."""
    shapes = {"doubler": (int, float, float), "vtune": (int, int, float, float),
              "mode": (str, float, float, float, int)}
    doubler, law, modes = {}, {}, {}
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0] not in shapes:
            continue
        kinds = shapes[fields[0]]
        try:
            if len(fields) != len(kinds) + 1:
                raise ValueError
            values = [kind(field) for kind, field in zip(kinds, fields[1:])]
        except ValueError:
            raise ValueError(f"garbled line from the codes testbench: {line.strip()[:60]}") from None
        if fields[0] == "doubler":
            code, f_lo, f_dbl = values
            if not f_lo > 0 or abs(f_dbl / (2 * f_lo) - 1) > 1e-9:
                raise ValueError(f"the model's f_dbl at code {code} is {f_dbl:.6g} Hz for f_lo {f_lo:.6g} Hz")
            doubler[code] = f_dbl
        elif fields[0] == "vtune":
            law.setdefault(tuple(values[:2]), []).append(tuple(values[2:]))
        else:
            modes[values[0]] = (values[1], values[2], values[4])
    missing = [code for code in range(128) if code not in doubler]
    if missing:
        raise ValueError(f"the codes testbench gave no doubler frequency for codes {missing[:8]}")
    if set(modes) != set(MODES):
        raise ValueError(f"the codes testbench gave modes {sorted(modes)}, not {sorted(MODES)}")
    return doubler, law, modes


def kvco_mid(rows, vdd):
    """Kvco in MHz/V between 0.45 and 0.55 vdd, both of which rows must hold."""
    found = {}
    for share in (0.45, 0.55):
        matches = [f for v, f in rows if abs(v - share * vdd) < 1e-6]
        if len(matches) != 1:
            raise ValueError(f"the tuning law has {len(matches)} points at {share} vdd")
        found[share] = matches[0]
    return (found[0.55] - found[0.45]) / (0.1 * vdd) / 1e6


def reach_pct(rows, vdd):
    """The frequency's rise from mid-control to vtune at 0 and its fall to vtune at vdd, in percent of mid."""
    ends = {}
    for share in (0.0, 0.5, 1.0):
        matches = [f for v, f in rows if abs(v - share * vdd) < 1e-6]
        if len(matches) != 1 or not matches[0] > 0:
            raise ValueError(f"the tuning law has no single frequency at {share} vdd")
        ends[share] = matches[0]
    return (ends[0.0] - ends[0.5]) / ends[0.5] * 100, (ends[0.5] - ends[1.0]) / ends[0.5] * 100


def parameter_values(text, name):
    """The values of a parameter file by key (the name, and the frequency for a table row), as written."""
    values = {}
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        if len(fields) == 2:
            key, value = fields[0], fields[1]
        elif len(fields) == 3 and fields[0].startswith(("yl_", "cv_")):
            key, value = f"{fields[0]} {fields[1]}", fields[2]
        else:
            raise ValueError(f"{name} has a garbled line: {line.strip()[:60]}")
        if key in values:
            raise ValueError(f"{name} holds {key} twice")
        values[key] = value
    if not values:
        raise ValueError(f"{name} holds no values")
    return values


def parameter_differences(fresh, committed):
    """Values that differ as text between two parameter files, a value missing from either counting once."""
    new = parameter_values(fresh, "the fresh parameter file")
    old = parameter_values(committed, "the committed parameter file")
    return sum(new.get(key) != old.get(key) for key in set(new) | set(old))


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    start = calibration.children_cpu()
    parameters, spice_cpu, _, notes = model_params.generate(folder, vtune_runs=True)
    image = icarus.compile_image(folder, "codes", [calibration.MODEL, ROOT / "model" / "codes_tb.sv"])
    printed = icarus.run_image(folder, image, "codes.log", [f"+dl_vco_params={parameters}"])
    frequencies = calibration.parse_codes(printed)
    doubler, law, modes = parse_model(printed)

    # the model's largest step inside each band, run beside the end codes and the doubler's
    step_codes = {band: largest_step_in_band(frequencies[band], low, high)[1]
                  for band, (low, high) in calibration.BAND_EDGES.items()}
    runs = list(END_CODES.values()) + [(band, code + side) for band, code in step_codes.items() for side in (0, 1)]
    runs = with_doubler_codes(runs)
    model = {key: frequencies[key[0]][key[1]] for key in runs}
    model_steps = {band: step_pct(model, band, code) for band, code in step_codes.items()}

    before = calibration.children_cpu()
    body = with_runs(tuning_body(TUNING.read_text()), runs)
    deck = WRAPPER.format(header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"], body=body)
    transistors, drifts = parse_runs(batch.run(deck, "agreement_tuning.sp", folder), runs)
    oscillator_cpu = calibration.children_cpu() - before

    for name, key in END_CODES.items():
        stem = name[2:-4]
        print(f"model_{stem}_ghz = {model[key] / 1e9:.6g}")
        print(f"transistors_{stem}_ghz = {transistors[key] / 1e9:.6g}")
    ends = {key: transistors[key] for key in END_CODES.values()}
    difference, (band, code) = worst_difference({key: model[key] for key in ends}, ends)
    print(f"error_pct = {difference:.4g}")
    print(f"worst_band = {band}")
    print(f"worst_code = {code}")

    transistor_steps = {band: step_pct(transistors, band, code) for band, code in step_codes.items()}
    for band, code in step_codes.items():
        name = BAND_NAMES[band]
        print(f"step_{name}_code = {code}")
        print(f"model_step_{name}_pct = {model_steps[band]:.5g}")
        print(f"transistors_step_{name}_pct = {transistor_steps[band]:.5g}")
    step_error, step_band = worst_step_error(model_steps, transistor_steps)
    print(f"step_error_pct = {step_error:.4g}")
    print(f"step_worst_band = {step_band}")
    print(f"drift_pct = {max(abs(value) for value in drifts.values()):.4g}")

    model_dbl, transistors_dbl, difference, code = doubler_agreement(doubler, transistors)
    for name, code_at in DOUBLER_CODES.items():
        print(f"model_{name}_ghz = {model_dbl[(0, code_at)] / 1e9:.6g}")
        print(f"transistors_{name}_ghz = {transistors_dbl[(0, code_at)] / 1e9:.6g}")
    print(f"dbl_agreement_max_pct = {difference:.4g}")
    print(f"dbl_worst_code = {code}")

    for band, code in VTUNE_CODES.items():
        name = BAND_NAMES[band]
        if (band, code) not in law:
            raise ValueError(f"the codes testbench swept no vtune at band {band} code {code}")
        up, down = reach_pct(law[(band, code)], vdd)
        print(f"model_kvco_{name}_code{code}_mhz_per_v = {kvco_mid(law[(band, code)], vdd):.4g}")
        print(f"model_vtune_{name}_up_pct = {up:.4g}")
        print(f"model_vtune_{name}_down_pct = {down:.4g}")
    for name in MODES:
        print(f"model_i_{name}_ma = {modes[name][0] * 1e3:.4g}")

    if os.environ.get("SIGNOFF_CORNER") == "tt" and not os.environ.get("SIGNOFF_SEED"):
        print(f"params_differences = {parameter_differences(parameters.read_text(), COMMITTED.read_text())}")

    for band in model_params.BANDS:
        print(f"settle_drift_b{band}_pct = {notes[band]['settle_drift_pct']:.4g}")
    print(f"block_runs_cpu_s = {spice_cpu:.1f}")
    print(f"settled_runs_cpu_s = {notes['settled_cpu_s']:.1f}")
    print(f"varactor_runs_cpu_s = {notes['varactor_cpu_s']:.1f}")
    print(f"oscillator_cpu_s = {oscillator_cpu:.1f}")
    print(f"cpu_s = {calibration.children_cpu() - start:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, ValueError, OSError, subprocess.TimeoutExpired) as error:
        sys.exit(f"agreement bench: {error}")
