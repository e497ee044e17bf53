"""Wiring of spice/dl_cal_switch.spice against the synthesised logic it wraps (make logic first)."""

from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def subckts(path):
    """Each subcircuit of a SPICE file as (ports, instance lines), continuation lines joined."""
    lines = []
    for line in Path(path).read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            lines.append(line)
    found, name = {}, None
    for line in lines:
        fields = line.split()
        if fields[0].lower() == ".subckt":
            name = fields[1]
            found[name] = (fields[2:], [])
        elif fields[0].lower() == ".ends":
            name = None
        elif name:
            found[name][1].append(fields)
    return found


def test_switch_ports_are_the_gates_ports():
    gates = ROOT / "build" / "logic" / "dl_cal.spice"
    assert gates.is_file(), "make logic first"
    gate_ports = subckts(gates)["dl_cal_gates"][0]
    switch_ports = subckts(ROOT / "spice" / "dl_cal_switch.spice")["dl_cal_switch"][0]
    assert switch_ports == gate_ports


def test_every_output_is_clamped_by_the_delayed_reset():
    ports, instances = subckts(ROOT / "spice" / "dl_cal_switch.spice")["dl_cal_switch"]
    outputs = ports[ports.index("pwr_en"):]
    gates = [fields for fields in instances if fields[-1] == "dl_cal_gates"]
    assert len(gates) == 1
    inner = dict(zip(ports, gates[0][1:-1]))
    # the gated cells sit on vdd_l and take rst_l as their reset
    assert inner["vdd"] == "vdd_l" and inner["vss"] == "vss" and inner["rst_n"] == "rst_l"
    clamps = {fields[1]: fields[2:] for fields in instances if fields[-1] == "sg13g2_and2_1"}
    for name in outputs:
        # and2 pins: X A B VDD VSS; the enable B is rst_l and the cell is on the always-on vdd
        assert clamps[name] == [inner[name], "rst_l", "vdd", "vss", "sg13g2_and2_1"], name
    # the delayed reset and the header's gate are on the always-on supply
    drivers = {fields[1]: fields for fields in instances if fields[-1].startswith("sg13g2_")}
    assert drivers["rst_l"][-3:-1] == ["vdd", "vss"]
    assert drivers["sleep"][2] == "rst_n" and drivers["sleep"][-3:-1] == ["vdd", "vss"]
