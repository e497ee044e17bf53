"""Off current and wake-up of the macro: dl_vco through reset and release, and the synthesised logic behind its
switched supply (spice/dl_cal_switch.spice) on transistors, in reset for its leakage, since the kit's Liberty has
no view above 25 C, and then through its wake-up."""

import os
import re
import sys
from pathlib import Path

import batch
from batch import run

ROOT = Path(__file__).resolve().parent.parent

ANALOG = """* dl_vco through power-down and wake-up, band {band}
.include {header}
.include {netlist}
.include {root}/spice/dl_vco.spice
.include {root}/benches/dl_vco_sources.inc
.param band={band}
.include {body}
.end
"""

LOGIC = """* the logic behind its switched supply, in reset and at release
.include {header}
.include {pdk}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include {root}/build/logic/dl_cal.spice
.include {root}/spice/dl_cal_switch.spice
.options klu
.include {root}/benches/powerdown_logic.sp
.end
"""


def dump_device(netlist):
    """The instance name, in lower case, of dl_core's dump device (gate en_b, between tail and vss).

    The schematic calls it xdump; an extracted core numbers its devices, so the name is found by its terminals.
    """
    inside = False
    for line in Path(netlist).read_text().splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0].lower() == ".subckt":
            inside = len(fields) > 1 and fields[1] == "dl_core"
        elif fields[0].lower() == ".ends":
            inside = False
        elif inside and fields[0][0] in "xX" and len(fields) > 5 and "nmos" in fields[5]:
            drain, gate, source = fields[1:4]
            if gate == "en_b" and {drain, source} == {"tail", "vss"}:
                return fields[0].lower()
    raise ValueError(f"no dump device with gate en_b in dl_core of {netlist}")


def figure(name, text):
    match = re.search(rf"(?m)^{name}\s*=\s*(\S+)\s*$", text)
    if not match:
        raise ValueError(f"no {name} in the run")
    return float(match[1])


def analog_run(folder, band, header, netlist, stem="analog"):
    """dl_vco through reset and release in band, run in folder as STEM.sp; returns what ngspice printed."""
    body = (ROOT / "benches" / "powerdown_analog.sp").read_text().replace("$DUMP", dump_device(netlist))
    (folder / f"{stem}_body.sp").write_text(body)
    return run(ANALOG.format(band=band, header=header, netlist=netlist, root=ROOT, body=folder / f"{stem}_body.sp"),
               f"{stem}.sp", folder)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    band = int(float(os.environ["SIGNOFF_BAND"]))
    analog = analog_run(folder, band, header, netlist)
    analog_off = figure("analog_off_ua", analog)
    print(f"analog_off_ua = {analog_off:.4g}")

    # the logic behind its switched supply is the same in either band, so its run of about 3.5 CPU-minutes, in
    # reset and then through its wake-up, goes with band 1 alone
    if band == 1:
        logic = run(LOGIC.format(header=header, pdk=os.environ["PDK_ROOT"], root=ROOT), "logic.sp", folder)
        leakage = figure("logic_leakage_ua", logic)
        print(f"logic_leakage_ua = {leakage:.4g}")
        print(f"off_current_ua = {analog_off + leakage:.4g}")
        for name in ("vdd_l_off_v", "reset_margin_ns", "vdd_l_drop_mv", "wake_wrong_outputs"):
            print(f"{name} = {figure(name, logic):.4g}")
        clamp = max(figure("clamp_vco_en_v", logic), figure("clamp_code_v", logic))
        print(f"clamp_max_v = {clamp:.4g}")
    for name in ("div_off_v", "tail_final_ma", "wake_error_pct", "vgb_error_mv"):
        print(f"{name} = {figure(name, analog):.4g}")
    return 0


if __name__ == "__main__":
    status = main()
    batch.print_cpu()
    sys.exit(status)
