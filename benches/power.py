"""Supply power of the macro in one band: the analog blocks on transistors plus the synthesised logic.

The analog part is dl_vco oscillating at code 0 of the band, averaged over 10 ns once settled. The logic part is
not simulated on transistors here. It is the gate netlist (build/logic/dl_cal_synth.v) run in Icarus on the kit's
Verilog cell models from reset release to done, with its toggles priced by OpenSTA from the kit's typical Liberty
(benches/logic_power_sta.py), so it holds at tt only. On the 279-cell logic it read 0.052 mW where the transistor
deck benches/logic_power.sp read 0.049 mW (doc/run_cost.rst).

With the argument transistor-logic the script runs that transistor deck at tt in place of the analog run, and prints
both logic figures for the same netlist; make logic-power runs it outside CI.
"""

import os
import re
import sys
from pathlib import Path

import batch
from batch import run
import logic_power_sta

ROOT = Path(__file__).resolve().parent.parent

ANALOG = """* analog supply current, band {band}
.include {header}
.include {netlist}
.include {root}/spice/dl_vco.spice
.include {root}/benches/dl_vco_sources.inc
.param band={band} dbl={dbl}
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


def gate_level_power(folder):
    """The logic's power from its gate-level activity, at tt only, where the Liberty is characterised."""
    process, vdd = os.environ["SIGNOFF_PROCESS"], float(os.environ["SIGNOFF_VDD"])
    if process != "tt" or abs(vdd - logic_power_sta.LIBERTY_VDD) > 1e-6:
        raise ValueError(f"no Liberty for the logic at process {process} and {vdd} V")
    power, _ = logic_power_sta.logic_power(ROOT / "build" / "logic" / "dl_cal_synth.v", folder / "logic")
    return power


def transistor_logic(folder, header):
    logic = logic_power(run(logic_deck(header), "logic.sp", folder))
    print(f"p_logic_transistor_mw = {logic:.4g}")
    print(f"p_logic_mw = {gate_level_power(folder):.4g}")
    return 0


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    if sys.argv[1:] == ["transistor-logic"]:
        return transistor_logic(folder, header)
    if sys.argv[1:]:
        raise ValueError(f"unknown arguments {sys.argv[1:]}")
    band = int(float(os.environ["SIGNOFF_BAND"]))
    doubler = int(float(os.environ.get("SIGNOFF_DBL", "0")))
    if doubler and band:
        raise ValueError("doubler mode runs the low band")
    vdd = float(os.environ["SIGNOFF_VDD"])
    logic = gate_level_power(folder)
    deck = ANALOG.format(band=band, dbl=doubler, header=header, netlist=netlist, root=ROOT)
    current = analog_current(run(deck, "analog.sp", folder))
    if current <= 0:
        raise ValueError("the analog blocks drew no current")
    print(f"i_analog_ma = {current * 1e3:.4g}")
    print(f"p_analog_mw = {current * vdd * 1e3:.4g}")
    print(f"p_logic_mw = {logic:.4g}")
    print(f"total_mw = {current * vdd * 1e3 + logic:.4g}")
    return 0


if __name__ == "__main__":
    status = main()
    batch.print_cpu()
    sys.exit(status)
