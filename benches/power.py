"""Supply power of the macro in one band: the analog blocks on transistors plus the synthesised logic.

The analog part is dl_vco oscillating at code 0 of the band, averaged over 10 ns once settled. The logic part is
the gate netlist on the kit's standard-cell SPICE through reset release and one count (benches/logic_power.sp).
"""

import os
import re
import sys
from pathlib import Path

from batch import run

ROOT = Path(__file__).resolve().parent.parent

ANALOG = """* analog supply current, band {band}
.include {header}
.include {netlist}
.include {root}/spice/dl_vco.spice
.include {root}/benches/dl_vco_sources.inc
.param band={band}
.include {root}/benches/power_analog.sp
.end
"""


def logic_deck(header):
    """The logic's own deck, with this corner's models and supply in place of its defaults."""
    text = (ROOT / "benches" / "logic_power.sp").read_text()
    text = text.replace("$ROOT", str(ROOT)).replace("$PDK_ROOT", os.environ["PDK_ROOT"])
    lines = text.split("\n")
    body = [line for line in lines[1:] if not re.match(r"(?i)\.param\s+vdd\s*=", line)]
    return "\n".join([lines[0], f".include {header}", *body])


def analog_current(text):
    match = re.search(r"(?m)^analog (\S+)\s*$", text)
    if not match:
        raise ValueError("no supply current in the analog run")
    return -float(match[1])


def logic_power(text):
    """The logic's power; the run must also have counted its 80 MHz div to 16 over the 8-cycle window."""
    match = re.search(r"(?m)^p_logic_mw\s*=\s*(\S+)", text)
    if not match:
        raise ValueError("no logic power in the logic run")
    count = re.search(r"(?m)^count_read\s*=\s*(\S+)", text)
    stall = re.search(r"(?m)^stall_end\s*=\s*(\S+)", text)
    if not count or not stall:
        raise ValueError("no count read back in the logic run")
    if float(count[1]) != 16 or float(stall[1]) != 0:
        raise ValueError(f"the logic counted {count[1]} (stall {stall[1]}) where 16 was due")
    return float(match[1])


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    band = int(float(os.environ["SIGNOFF_BAND"]))
    vdd = float(os.environ["SIGNOFF_VDD"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    current = analog_current(run(ANALOG.format(band=band, header=header, netlist=netlist, root=ROOT), "analog.sp", folder))
    if current <= 0:
        raise ValueError("the analog blocks drew no current")
    logic = logic_power(run(logic_deck(header), "logic.sp", folder))
    print(f"i_analog_ma = {current * 1e3:.4g}")
    print(f"p_analog_mw = {current * vdd * 1e3:.4g}")
    print(f"p_logic_mw = {logic:.4g}")
    print(f"total_mw = {current * vdd * 1e3 + logic:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
