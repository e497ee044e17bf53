"""Merges the parallel fingers of each MOS device in a Magic-extracted netlist into one instance with ng fingers.

Usage: python3 flow/merge_fingers.py IN.spice OUT.spice. Magic extracts every finger as a transistor of its own,
which multiplies the devices that ngspice evaluates at each time point; the merged netlist keeps every wiring
capacitor and gives each device the sum of its fingers' width, junction areas and perimeters, as the schematic
does with ng. Fingers merge when model, gate, bulk, length and the pair of source and drain nets agree.
"""

import re
import sys
from pathlib import Path

SUMMED = ("w", "ad", "as", "pd", "ps")
SCALE = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([munpf]?)", text)
    if not match:
        raise ValueError(f"cannot read the value {text!r}")
    return float(match[1]) * SCALE[match[2]]


def merge(text):
    """The netlist of one subcircuit with its MOS fingers merged; raises on anything it cannot read."""
    if len(re.findall(r"(?im)^\.subckt\b", text)) != 1 or len(re.findall(r"(?im)^\.ends\b", text)) != 1:
        raise ValueError("the netlist must hold exactly one subcircuit")
    devices, order, other = {}, [], []
    for line in text.splitlines():
        fields = line.split()
        if not fields or not fields[0].upper().startswith("X") or len(fields) < 6 \
                or not re.match(r"sg13_(lv|hv)_[np]mos$", fields[5]):
            other.append(line)
            continue
        drain, gate, source, bulk, model = fields[1:6]
        if any("=" not in field for field in fields[6:]):
            raise ValueError(f"cannot read the device line {line!r}")
        params = dict(field.split("=", 1) for field in fields[6:])
        key = (model, gate, bulk, frozenset((drain, source)), params["l"])
        if key not in devices:
            devices[key] = {"nets": (drain, source), "sums": dict.fromkeys(SUMMED, 0.0), "ng": 0, "rest": params}
            order.append(key)
        device = devices[key]
        swapped = (drain, source) != device["nets"]
        for name in SUMMED:
            source_name = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}.get(name, name) if swapped else name
            device["sums"][name] += number(params[source_name])
        device["ng"] += int(params.get("ng", "1"))
    lines = [line for line in other if not line.lower().startswith(".ends")]
    for index, key in enumerate(order):
        device = devices[key]
        drain, source = device["nets"]
        model, gate, bulk, _, length = key
        sums = device["sums"]
        lines.append(f"Xm{index} {drain} {gate} {source} {bulk} {model} w={sums['w']:.6g} l={length} ng={device['ng']} "
                     f"ad={sums['ad']:.6g} as={sums['as']:.6g} pd={sums['pd']:.6g} ps={sums['ps']:.6g} pre_layout=0")
    lines += [line for line in other if line.lower().startswith(".ends")]
    if not order:
        raise ValueError("no MOS device in the netlist")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    source, target = map(Path, sys.argv[1:3])
    Path(target).write_text(merge(source.read_text()))
