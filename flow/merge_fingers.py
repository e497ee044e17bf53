"""Merges the parallel fingers of each MOS device in a Magic-extracted netlist into one instance with ng fingers.

Usage: python3 flow/merge_fingers.py IN.spice OUT.spice. Magic extracts every finger as a transistor of its own,
which multiplies the devices that ngspice evaluates at each time point; the merged netlist keeps every wiring
capacitor and gives each device the sum of its fingers' width, junction areas and perimeters, as the schematic
does with ng. Fingers merge when model, gate, bulk, length, pre_layout and the pair of source and drain nets
agree. Fingers of unequal width, an instance parameter other than those, and a line it cannot read stop the
script, since ngspice would average the widths and the merged line would lose the parameter.
"""

import re
import sys
from pathlib import Path

SUMMED = ("w", "ad", "as", "pd", "ps")
KEPT = ("l", "pre_layout")
SCALE = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
MODEL = re.compile(r"sg13_(lv|hv)_[np]mos$")


def number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([munpf]?)", text)
    if not match:
        raise ValueError(f"cannot read the value {text!r}")
    return float(match[1]) * SCALE[match[2]]


def device(line):
    """Nets, model and parameters of one MOS line."""
    fields = line.split()
    if len(fields) < 6 or not MODEL.match(fields[5]):
        raise ValueError(f"cannot read the device line {line!r}")
    if any(field.count("=") != 1 or field.startswith("=") or field.endswith("=") for field in fields[6:]):
        raise ValueError(f"cannot read the device line {line!r}")
    params = {key.lower(): value for key, value in (field.split("=", 1) for field in fields[6:])}
    unknown = sorted(set(params) - set(SUMMED) - set(KEPT) - {"ng"})
    if unknown:
        raise ValueError(f"{fields[0]} has {', '.join(unknown)}, which the merge would drop")
    missing = [name for name in SUMMED + ("l",) if name not in params]
    if missing:
        raise ValueError(f"{fields[0]} lacks {', '.join(missing)}")
    ng = number(params.get("ng", "1"))
    if ng < 1 or ng != int(ng):
        raise ValueError(f"{fields[0]} has ng={params['ng']}")
    return fields[:6], params, int(ng)


def merge(text):
    """The netlist of one subcircuit with its MOS fingers merged; raises on anything it cannot read."""
    if len(re.findall(r"(?im)^\.subckt\b", text)) != 1 or len(re.findall(r"(?im)^\.ends\b", text)) != 1:
        raise ValueError("the netlist must hold exactly one subcircuit")
    devices, order, other = {}, [], []
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].startswith("+"):
            raise ValueError(f"cannot read the continuation line {line!r}")
        if not fields or not fields[0].upper().startswith("X") or not any(MODEL.match(field) for field in fields):
            other.append(line)
            continue
        (name, drain, gate, source, bulk, model), params, ng = device(line)
        kept = tuple((key, params[key]) for key in KEPT if key in params)
        key = (model, gate, bulk, frozenset((drain, source)), kept)
        finger = number(params["w"]) / ng
        if key not in devices:
            devices[key] = {"nets": (drain, source), "sums": dict.fromkeys(SUMMED, 0.0), "ng": 0, "finger": finger,
                            "first": name}
            order.append(key)
        merged = devices[key]
        if abs(finger - merged["finger"]) > 1e-6 * merged["finger"]:
            raise ValueError(f"{name} has fingers of {finger * 1e6:.6g} um where {merged['first']} has "
                             f"{merged['finger'] * 1e6:.6g} um, and ngspice would average them")
        swapped = (drain, source) != merged["nets"]
        for summed in SUMMED:
            source_name = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}.get(summed, summed) if swapped else summed
            merged["sums"][summed] += number(params[source_name])
        merged["ng"] += ng
    if not order:
        raise ValueError("no MOS device in the netlist")
    lines = [line for line in other if not line.lower().startswith(".ends")]
    for index, key in enumerate(order):
        merged = devices[key]
        drain, source = merged["nets"]
        model, gate, bulk, _, kept = key
        sums = merged["sums"]
        kept = dict(kept)
        line = (f"Xm{index} {drain} {gate} {source} {bulk} {model} w={sums['w']:.6g} l={kept['l']} ng={merged['ng']} "
                f"ad={sums['ad']:.6g} as={sums['as']:.6g} pd={sums['pd']:.6g} ps={sums['ps']:.6g}")
        if "pre_layout" in kept:
            line += f" pre_layout={kept['pre_layout']}"
        lines.append(line)
    lines += [line for line in other if line.lower().startswith(".ends")]
    return "\n".join(lines) + "\n"


def main(arguments):
    if len(arguments) != 2:
        sys.exit("usage: merge_fingers.py IN.spice OUT.spice")
    source, target = map(Path, arguments)
    try:
        merged = merge(source.read_text())
    except (OSError, ValueError) as error:
        sys.exit(f"merge_fingers: {source}: {error}")
    target.write_text(merged)


if __name__ == "__main__":
    main(sys.argv[1:])
