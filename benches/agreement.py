"""The model's frequency against the oscillator on transistors at the four end codes, varactor at mid-control.

The transistor runs are those of the tuning deck (benches/tuning.sp), run here as they stand through this run's
models and cells. The model takes its parameters from block runs at the same corner (model_params.py).
"""

import os
import re
import subprocess
import sys
from pathlib import Path

import batch
import calibration
import model_params

ROOT = Path(__file__).resolve().parent.parent
TUNING = ROOT / "benches" / "tuning.sp"
END_CODES = {"f_low_top_ghz": (0, 0), "f_low_bottom_ghz": (0, 255), "f_high_top_ghz": (1, 0),
             "f_high_bottom_ghz": (1, 127)}

WRAPPER = """* end-code frequencies on transistors, from benches/tuning.sp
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


def parse_transistors(text):
    """Frequencies in Hz by (band, code) from the tuning deck's printout; each end code must be there once."""
    found = {}
    for name, key in END_CODES.items():
        values = re.findall(rf"(?m)^{name} = (\S+)\s*$", text)
        if len(values) != 1:
            raise ValueError(f"expected one {name} from the transistor runs, found {len(values)}")
        try:
            value = float(values[0]) * 1e9
        except ValueError:
            raise ValueError(f"garbled {name}: {values[0]}") from None
        if not value > 0:
            raise ValueError(f"{name} is {values[0]}")
        found[key] = value
    return found


def worst_difference(model, transistors):
    """Largest |f_model - f_transistors| / f_transistors in percent over the end codes, and its (band, code)."""
    if set(model) != set(transistors):
        raise ValueError("the model and transistor runs cover different codes")
    worst = None
    for key in sorted(transistors):
        difference = abs(model[key] - transistors[key]) / transistors[key] * 100
        if worst is None or difference > worst[0]:
            worst = (difference, key)
    return worst


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    start = calibration.children_cpu()
    parameters, spice_cpu, _, _ = model_params.generate(folder)
    frequencies = calibration.model_codes(folder, parameters)
    model = {key: frequencies[key[0]][key[1]] for key in END_CODES.values()}

    before = calibration.children_cpu()
    deck = WRAPPER.format(header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"], root=ROOT,
                          body=tuning_body(TUNING.read_text()))
    transistors = parse_transistors(batch.run(deck, "agreement_tuning.sp", folder))
    oscillator_cpu = calibration.children_cpu() - before

    for name, key in END_CODES.items():
        stem = name[2:-4]
        print(f"model_{stem}_ghz = {model[key] / 1e9:.6g}")
        print(f"transistors_{stem}_ghz = {transistors[key] / 1e9:.6g}")
    difference, (band, code) = worst_difference(model, transistors)
    print(f"error_pct = {difference:.4g}")
    print(f"worst_band = {band}")
    print(f"worst_code = {code}")
    print(f"block_runs_cpu_s = {spice_cpu:.1f}")
    print(f"oscillator_cpu_s = {oscillator_cpu:.1f}")
    print(f"cpu_s = {calibration.children_cpu() - start:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, ValueError, subprocess.TimeoutExpired) as error:
        sys.exit(f"agreement bench: {error}")
