"""Power of the synthesised logic from its gate-level activity and the kit's typical Liberty.

The gate netlist runs in Icarus on the kit's Verilog cell models through the sequence of benches/logic_power.sp
(benches/logic_activity_tb.sv), from reset release to done, and OpenSTA's report_power reads the VCD of that span
(benches/logic_activity.tcl). The result is the average supply power over the span: internal and switching power
from the Liberty tables and the toggles seen, plus state-weighted leakage.

The kit's Liberty gives many input pins, the flip-flops' CLK among them, conditional internal_power groups and an
unconditional one as well. OpenSTA adds the unconditional group on top of the conditional ones, which counts a
flip-flop's clock energy about twice (0.112 mW against 0.049 mW on transistors for the 279-cell logic,
doc/run_cost.rst). OpenSTA therefore reads a copy of the Liberty in the run folder without those groups.

Run as a script with a gate netlist and a run folder, it prints the logic's figures.
"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import icarus

ROOT = Path(__file__).resolve().parent.parent
COUNT_DUE = 16
RELEASE_PS = 5100
LIBERTY_NAME = "sg13g2_stdcell_typ_1p20V_25C.lib"
LIBERTY_VDD = 1.2
SCOPE = ("logic_activity_tb", "dut")


def kit_cells():
    return Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"


# liberty without the default internal power groups

TOKEN = re.compile(r'/\*.*?\*/|"(?:\\.|[^"\\])*"|[{}]', re.S)
HEADER = re.compile(r"(\w+)\s*\([^()]*\)\s*$")


def liberty_groups(text):
    """Every group as [name, header start, end, parent index], in order of its opening brace."""
    groups, stack = [], []
    previous = 0
    for token in TOKEN.finditer(text):
        brace = token.group()
        if brace == "{":
            header = HEADER.search(text, previous, token.start())
            if not header:
                raise ValueError(f"Liberty group without a header near character {token.start()}")
            groups.append([header[1], header.start(), None, stack[-1] if stack else None])
            stack.append(len(groups) - 1)
            previous = token.end()
        elif brace == "}":
            if not stack:
                raise ValueError(f"unbalanced brace in the Liberty near character {token.start()}")
            groups[stack.pop()][2] = token.end()
            previous = token.end()
        elif brace.startswith("/*"):
            previous = token.end()
    if stack:
        raise ValueError("the Liberty ends inside a group")
    return groups


def drop_default_power(text):
    """The Liberty without the unconditional internal_power groups of pins that also have conditional ones."""
    groups = liberty_groups(text)
    children = {}
    for index, (name, start, end, parent) in enumerate(groups):
        children.setdefault(parent, []).append(index)

    def own_text(index):
        _, start, end, _ = groups[index]
        own = text[start:end]
        for child in sorted(children.get(index, []), key=lambda c: groups[c][1], reverse=True):
            own = own[:groups[child][1] - start] + own[groups[child][2] - start:]
        return own

    def conditional(index):
        return re.search(r"\bwhen\s*:", own_text(index)) is not None

    # Output pins are left whole: OpenSTA shares an output's transitions among its groups.
    dropped = []
    for index, group in enumerate(groups):
        if group[0] != "pin" or not re.search(r'\bdirection\s*:\s*"?input\b', own_text(index)):
            continue
        powers = [child for child in children.get(index, []) if groups[child][0] == "internal_power"]
        defaults = [power for power in powers if not conditional(power)]
        if defaults and len(defaults) < len(powers):
            dropped.extend(defaults)

    spans = sorted(((text.rfind("\n", 0, groups[index][1]) + 1, groups[index][2]) for index in dropped), reverse=True)
    for start, end in spans:
        if text.startswith("\n", end):
            end += 1
        text = text[:start] + text[end:]
    return text, len(spans)


# gate-level run

def count_read(text):
    """The done time in ns; the run must have counted COUNT_DUE without stall."""
    fields = {}
    for name in ("t_done_ns", "count_read", "stall_end"):
        match = re.search(rf"(?m)^{name} = (\S+)\s*$", text)
        if not match:
            raise ValueError(f"no {name} in the gate-level run")
        fields[name] = match[1]
    if re.search(r"(?m)^FAIL", text):
        raise ValueError("the gate-level testbench failed")
    try:
        count, stall, done = int(fields["count_read"]), int(fields["stall_end"]), float(fields["t_done_ns"])
    except ValueError as error:
        raise ValueError(f"unreadable count in the gate-level run: {error}") from None
    if count != COUNT_DUE or stall != 0:
        raise ValueError(f"the logic counted {count} (stall {stall}) where {COUNT_DUE} was due")
    return done


def vcd_activity(text, signal):
    """First and last time stamp in seconds, and the transitions of signal under SCOPE between them."""
    scale = re.search(r"\$timescale\s+(\d+)\s*(s|ms|us|ns|ps|fs)\s+\$end", text)
    if not scale:
        raise ValueError("no timescale in the VCD")
    unit = int(scale[1]) * {"s": 1, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}[scale[2]]
    header, separator, body = text.partition("$enddefinitions")
    if not separator:
        raise ValueError("no $enddefinitions in the VCD")

    # identifiers may hold a dollar sign, so declarations are read by position
    scope, ident = [], None
    words = header.split()
    for index, word in enumerate(words):
        if word == "$scope":
            scope.append(words[index + 2])
        elif word == "$upscope" and scope:
            scope.pop()
        elif word == "$var" and tuple(scope) == SCOPE and words[index + 2:index + 5:2] == ["1", signal]:
            ident = words[index + 3]
    if ident is None:
        raise ValueError(f"no one-bit {signal} under {'.'.join(SCOPE)} in the VCD")

    # a vector's value is followed by its identifier, which may begin with any character
    times, value, transitions = [], None, 0
    tokens = iter(body.split())
    for token in tokens:
        if token[0] in "bBrR":
            next(tokens, None)
        elif token[0] == "#":
            try:
                times.append(int(token[1:]))
            except ValueError:
                raise ValueError(f"unreadable time stamp {token} in the VCD") from None
        elif token[0] in "01xzXZ" and token[1:] == ident:
            if value is not None and token[0] != value:
                transitions += 1
            value = token[0]
    if len(times) < 2 or times != sorted(times):
        raise ValueError("the VCD has fewer than two time stamps or they go backwards")
    return times[0] * unit, times[-1] * unit, transitions


def report_total(text):
    """Total power in watts from report_power; internal, switching and leakage must add up to it."""
    if not re.search(r"(?m)^\s+Power\s+Power\s+Power\s+Power \(Watts\)\s*$", text):
        raise ValueError("no report_power table in watts")
    match = re.search(r"(?m)^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+100\.0%\s*$", text)
    if not match:
        raise ValueError("no total line in the power report")
    try:
        internal, switching, leakage, total = (float(word) for word in match.groups())
    except ValueError:
        raise ValueError(f"unreadable total line: {match[0].strip()}") from None
    if not all(math.isfinite(value) and value >= 0 for value in (internal, switching, leakage, total)):
        raise ValueError(f"unreadable total line: {match[0].strip()}")
    if total <= 0 or abs(internal + switching + leakage - total) > 1e-3 * total:
        raise ValueError(f"the power report's parts do not add up to its total: {match[0].strip()}")
    return total


def reported_density(text, signal):
    match = re.search(rf"(?m)^{signal}_activity = (\S+) (\S+) (\S+)\s*$", text)
    if not match:
        raise ValueError(f"no activity of {signal} in the power report")
    if match[3] != "vcd":
        raise ValueError(f"the activity of {signal} came from {match[3]}, not the VCD")
    try:
        return float(match[1])
    except ValueError:
        raise ValueError(f"unreadable activity of {signal}: {match[1]}") from None


def check_span(vcd_text, done_ns, report):
    """The span is release to done, and report_power's activity of div is its toggles over that span."""
    first, last, transitions = vcd_activity(vcd_text, "div")
    if abs(first - RELEASE_PS * 1e-12) > 1e-12 or abs(last - done_ns * 1e-9) > 1e-12:
        raise ValueError(f"the VCD spans {first * 1e9:.3f} to {last * 1e9:.3f} ns, not release to done")
    expected = transitions / (last - first)
    density = reported_density(report, "div")
    if expected <= 0 or abs(density - expected) > 1e-3 * expected:
        raise ValueError(f"report_power took div at {density:.6g}/s, the VCD gives {expected:.6g}/s")
    return last - first


def logic_power(netlist, folder):
    """The logic's average power in mW over reset release to done, and the span in seconds."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    cells = kit_cells()
    models = [cells / "verilog" / "sg13g2_stdcell.v", cells / "verilog" / "sg13g2_udp.v"]
    for path in [Path(netlist), *models]:
        if not path.is_file():
            raise ValueError(f"missing {path}")

    image = icarus.compile_image(folder, "logic_activity",
                                 [ROOT / "benches" / "logic_activity_tb.sv", netlist, *models])
    done_ns = count_read(icarus.run_image(folder, image, "logic_activity.log", ["+vcd=logic_activity.vcd"]))

    liberty, dropped = drop_default_power((cells / "lib" / LIBERTY_NAME).read_text())
    if dropped == 0:
        raise ValueError(f"no default internal power group found in {LIBERTY_NAME}")
    (folder / "logic_typ.lib").write_text(liberty)
    environment = dict(os.environ, LOGIC_LIBERTY=str(folder / "logic_typ.lib"), LOGIC_NETLIST=str(netlist),
                       LOGIC_VCD=str(folder / "logic_activity.vcd"))
    command = ["sta", "-no_init", "-no_splash", "-exit", str(ROOT / "benches" / "logic_activity.tcl")]
    result = subprocess.run(command, capture_output=True, text=True, cwd=folder, env=environment)
    report = result.stdout + result.stderr
    (folder / "logic_power.rpt").write_text(report)
    if result.returncode or re.search(r"(?m)^Error", report):
        raise ValueError(f"sta failed; see {folder / 'logic_power.rpt'}")

    span = check_span((folder / "logic_activity.vcd").read_text(), done_ns, report)
    return report_total(report) * 1e3, span


def main():
    if len(sys.argv) != 3:
        print("usage: logic_power_sta.py NETLIST FOLDER", file=sys.stderr)
        return 2
    power, span = logic_power(Path(sys.argv[1]).resolve(), Path(sys.argv[2]).resolve())
    print(f"span_ns = {span * 1e9:.4f}")
    print(f"p_logic_mw = {power:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
