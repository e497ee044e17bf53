"""Parameters of the real-number model of dl_vco, from block runs at the run's corner and mismatch sample.

One ngspice run holds one instance of each tank block, each held at its tank pins by its own pair of sources, so
the blocks are measured apart and the whole file comes from one mismatch draw. No run holds the oscillator.

- AC sweeps: the coils with the band switch (the Y_L table), dl_tune at code 0 and with each bit on alone, the
  varactor through its vtune pin with one side driven at a time, the core, the buffer and the wiring.
- Transients with the tank pins driven by a differential sine at several amplitudes: the effective conductance
  of dl_tune, the core and the buffer. The oscillation amplitude is where the core's conductance meets the loss
  of the rest at the band's centre.
- A second ngspice run drives each band at its oscillation amplitude until the AC-coupled biases (varactor and
  buffer gates, bank plates) have settled, and the effective capacitances and the supply currents are read from
  its last cycles. The capacitances' change from a window ending 10 ns earlier is printed as the tank frequency's
  drift.
- A third run, where a bench asks for it, holds dl_tune alone at the oscillation amplitude of each band's middle
  code with vtune at each point of VTUNE_SHARES, settled as the second run, for the varactor's large-signal
  capacitance against vtune. Without it the file holds the varactor at mid-control only (c_var), which is all
  that a search at mid-control reads.
- A dead tank (the first divider running free), an enable step (tail rise) and a band step (switch settling, and
  the supply current with the core disabled).
- The doubler, on the buffer's outputs in every run as in dl_vco, is on in one more settled run of the low band,
  for its own supply current in doubler mode (i_doubler).
- A last run, the power-down bench's own deck of dl_vco in the low band, gives the supply current of the off mode
  (i_off): the reference's 100 uA through the pull-up on ibias and every block's leakage, over the last 200 ns of
  reset.

c_fixed + c_var is the large-signal capacitance of dl_tune at code 0, the core and the buffer, plus the wiring of
dl_vco at the tank. c_var is the varactor's small-signal value plus the large-signal shift of dl_tune at code 0,
and the table cv adds to it dl_tune's large-signal change from mid-control at each vtune of the third run.
"""

import argparse
import bisect
import math
import os
import resource
import sys
from pathlib import Path

import batch
import powerdown

ROOT = Path(__file__).resolve().parent.parent
BOLTZMANN = 1.380649e-23
BANDS = {
    0: {"fmin": 1.6e9, "fmax": 3.4e9, "points": 181, "top": 255, "centre": 2.45e9},
    1: {"fmin": 3.8e9, "fmax": 6.6e9, "points": 141, "top": 127, "centre": 5.2e9},
}
AMPLITUDES = (0.1, 0.4, 0.7, 1.0, 1.3, 1.6)
DRIVE_CYCLES = 8
MEASURED_CYCLES = 4
STEPS_PER_CYCLE = 60
ENABLE_RUN = 6e-9
ENABLE_EDGE = 1.025e-9
FREE_RUN = 12e-9
FREE_RUN_FROM = 4e-9
BAND_STEP = 20.1e-9
SETTLE_RUN = 2.5e-6
# 20 ns of drive: against 30 ns the model's end-code frequencies at tt moved by 0.008% or less (doc/run_cost.rst)
SETTLED_RUN = 20e-9
EARLY_WINDOW_END = 10e-9
# vtune as a share of vdd, mid-control included, closer near mid-control where Kvco is read
VTUNE_SHARES = (0.0, 0.2, 0.35, 0.45, 0.5, 0.55, 0.65, 0.8, 1.0)
# The varactor's table is driven at the swing of each band's middle code (the vtune bench's), because the swing
# falls across a band by half (0.78 to 0.39 V in the high band at tt) and the large-signal slope with it.
MIDDLE_CODES = {0: 128, 1: 64}
PAIRS = {"coils": "vl", "tune": "vt", "core": "vk", "buffer": "vb", "wiring": "vw"}
NODES = {"tank_p": "w_p", "tank_n": "w_n", "sw_p": "sw_p", "sw_n": "sw_n", "lo_p": "lo_p", "lo_n": "lo_n",
         "vss": "0", "0": "0"}
SAVED_AC = "i(vl_p) i(vl_n) i(vt_p) i(vt_n) i(vk_p) i(vk_n) i(vb_p) i(vb_n) i(vw_p) i(vw_n) i(vtune_src)"
SUPPLIES = "i(vsupply) i(vsupply_core) i(vsupply_buffer) i(vsupply_prescaler) i(vsupply_doubler)"
SAVED_TRAN = SAVED_AC + f" {SUPPLIES} v(xpre.q1_p) v(xpre.q1_n) v(xbandsw.a) v(xbandsw.b)"
SAVED_SETTLED = f"i(vt_p) i(vt_n) i(vk_p) i(vk_n) i(vb_p) i(vb_n) {SUPPLIES}"

WRAPPER = """* dawnlock model parameters from block runs
.include {header}
.include {netlist}
.param band=0 band_from=0 en_from=1 en_to=1 code=0 amp=0 freq=2.45e9 tune_p=0.5 tune_n=-0.5 dbl_on=0

* capacitors of dl_vco outside its blocks, from {vco}
{capacitors}

.include {root}/benches/model_blocks.sp

* The trapezoidal rule reads a capacitor's current exactly at 60 steps a cycle, where gear's fundamental read 0.27%
* high (a 1 pF capacitor at 5.2 GHz, doc/notes/frequency-integration.rst).
.options method=trap

.control
set wr_singlescale
set wr_vecnames
save {saved}
{control}
.endc
.end
"""

VARACTOR_WRAPPER = """* dawnlock varactor against vtune: dl_tune alone at code 0, tank pins driven differentially
.include {header}
.include {netlist}
.param amp=0 freq=2.45e9 share=0.5

vsupply vdd 0 {{vdd}}
vtune_src vtune 0 {{share*vdd}}
vcode off 0 0
vt_p t_p 0 dc 0 sin(0 {{amp/2}} {{freq}})
vt_n t_n 0 dc 0 sin(0 {{-amp/2}} {{freq}})
xtune vdd 0 vtune vdd off off off off off off off off t_p t_n dl_tune

.options method=trap

.control
set wr_singlescale
set wr_vecnames
save i(vt_p) i(vt_n)
{control}
.endc
.end
"""


def vco_capacitors(text):
    """Capacitor instances of the dl_vco subcircuit as (name, node, node, model and parameters), nets renamed
    to those of the block runs. A capacitor on a net that the block runs do not hold is an error."""
    found = []
    inside = False
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            inside = len(fields) > 1 and fields[1] == "dl_vco"
            continue
        if keyword == ".ends":
            inside = False
            continue
        if not inside:
            continue
        device = keyword[0]
        if device == "x" and len(fields) >= 4 and fields[3].lower() in ("cparasitic", "cap_cmim"):
            nodes, rest = fields[1:3], " ".join(fields[3:])
        elif device == "c" and len(fields) >= 4:
            nodes, rest = fields[1:3], " ".join(fields[3:])
        else:
            continue
        mapped = []
        for node in nodes:
            if node.lower() not in NODES:
                raise ValueError(f"capacitor {fields[0]} of dl_vco sits on net {node}, which no block run holds")
            mapped.append(NODES[node.lower()])
        found.append((fields[0], *mapped, rest))
    if not found:
        raise ValueError("dl_vco has no capacitor instance; the netlist was not read")
    return found


def read_columns(text, name="table"):
    """An ngspice wrdata table (one scale, vector names on the first line) as name: list. A complex vector
    takes two columns of the same name, real then imaginary, and comes back complex."""
    lines = [line for line in text.splitlines() if line.strip()]
    if len(lines) < 2:
        raise ValueError(f"{name} holds no data")
    names = lines[0].split()
    rows = []
    for line in lines[1:]:
        try:
            row = [float(token) for token in line.split()]
        except ValueError:
            raise ValueError(f"{name} has a line that is not numbers: {line.strip()[:60]}") from None
        if len(row) != len(names):
            raise ValueError(f"{name} has a row of {len(row)} values under {len(names)} names")
        if not all(math.isfinite(value) for value in row):
            raise ValueError(f"{name} holds a value that is not finite")
        rows.append(row)
    columns = {}
    index = 0
    while index < len(names):
        if index + 1 < len(names) and names[index + 1] == names[index]:
            columns[names[index]] = [complex(row[index], row[index + 1]) for row in rows]
            index += 2
        else:
            columns[names[index]] = [row[index] for row in rows]
            index += 1
    return columns


def column(columns, name, where):
    if name not in columns:
        raise ValueError(f"{where} has no vector {name}")
    return columns[name]


def differential(columns, prefix, where):
    """Current into a block from its pair of sources, per volt of differential drive when the drive is 1 V.
    A source's current runs from the circuit into it, so the block takes minus that at p and that at n."""
    return [(n - p) / 2 for p, n in zip(column(columns, f"i({prefix}_p)", where),
                                       column(columns, f"i({prefix}_n)", where))]


def interpolate(x, xs, ys):
    """ys read linearly at x; x must lie within xs, which rise."""
    if not xs[0] <= x <= xs[-1]:
        raise ValueError(f"{x:.6g} lies outside {xs[0]:.6g} to {xs[-1]:.6g}")
    index = min(max(bisect.bisect_left(xs, x), 1), len(xs) - 1)
    share = (x - xs[index - 1]) / (xs[index] - xs[index - 1])
    return ys[index - 1] + share * (ys[index] - ys[index - 1])


def mean_over(times, values, start):
    picked = [value for time, value in zip(times, values) if time >= start]
    if not picked:
        raise ValueError("no points in the averaging window")
    return sum(picked) / len(picked)


def fundamental(times, values, frequency, cycles, end=None):
    """Sine and cosine amplitudes at frequency over whole cycles of a waveform ending at end (its last point by
    default), by the trapezoid rule."""
    span = cycles / frequency
    end = times[-1] if end is None else end
    start = end - span
    if start < times[0] or end > times[-1] or len(times) < 8 * cycles:
        raise ValueError("the waveform is too short for its Fourier window")
    steps = 64 * cycles
    sine = cosine = 0.0
    for index in range(steps + 1):
        time = start + span * index / steps
        weight = 0.5 if index in (0, steps) else 1.0
        value = interpolate(min(time, end), times, values) * weight
        phase = 2 * math.pi * frequency * time
        sine += value * math.sin(phase)
        cosine += value * math.cos(phase)
    return 2 * sine / steps, 2 * cosine / steps


def large_signal(columns, prefix, amplitude, frequency, where, end=None):
    """Conductance and capacitance of a block at the fundamental of a differential sine of peak amplitude."""
    in_phase, quadrature = fundamental(column(columns, "time", where), differential(columns, prefix, where),
                                       frequency, MEASURED_CYCLES, end)
    return in_phase / amplitude, quadrature / amplitude / (2 * math.pi * frequency)


def crossing(xs, ys, level=0.0):
    """First x where ys, read linearly between points, rises through level; None if it never does."""
    for index in range(len(xs) - 1):
        below, above = ys[index] - level, ys[index + 1] - level
        if below <= 0 < above or below < 0 <= above:
            return xs[index] + (xs[index + 1] - xs[index]) * (-below) / (above - below)
    return None


def settle_time(times, values, rail, tolerance, start):
    """Time from start until values enter and stay within tolerance of rail; error if they never do."""
    outside = [index for index, value in enumerate(values) if abs(value - rail) > tolerance]
    if not outside:
        raise ValueError("the terminal was at its rail before the step")
    if outside[-1] == len(times) - 1:
        raise ValueError("the terminal did not settle within the run")
    return times[outside[-1] + 1] - start


def rising_edges(times, values, level):
    edges = []
    for index in range(len(times) - 1):
        if values[index] < level <= values[index + 1]:
            share = (level - values[index]) / (values[index + 1] - values[index])
            edges.append(times[index] + share * (times[index + 1] - times[index]))
    return edges


def control():
    """The ngspice control lines of every run; each writes its vectors to a file named after it."""
    lines = []
    for band, spec in BANDS.items():
        sweep = f"ac lin {spec['points']} {spec['fmin']:g} {spec['fmax']:g}"
        lines += ["", f"* band {band}", f"alterparam band={band}", f"alterparam band_from={band}",
                  "alterparam en_from=1", "alterparam amp=0", f"alterparam freq={spec['centre']:g}"]

        # small signal, code by code, then the varactor one side at a time
        for code in codes(band):
            lines += [f"alterparam code={code}", "reset", sweep, f"wrdata ac_b{band}_c{code}.txt {SAVED_AC}"]
        lines.append("alterparam code=0")
        for side, (p, n) in (("p", (1, 0)), ("n", (0, 1))):
            lines += [f"alterparam tune_p={p}", f"alterparam tune_n={n}", "reset", sweep,
                      f"wrdata var_b{band}_{side}.txt {SAVED_AC}"]
        lines += ["alterparam tune_p=0.5", "alterparam tune_n=-0.5"]

        # driven tank, amplitude by amplitude
        period = 1 / spec["centre"]
        step = period / STEPS_PER_CYCLE
        for index, amplitude in enumerate(AMPLITUDES):
            lines += [f"alterparam amp={amplitude:g}", "reset",
                      f"tran {step:.4g} {DRIVE_CYCLES * period:.4g} 0 {step:.4g}",
                      f"wrdata ls_b{band}_a{index}.txt {SAVED_TRAN}"]

        # dead tank, the first divider running free; an enable step; a band step with the core off
        lines.append("alterparam amp=0")
        if band == 0:
            lines += ["reset", f"tran 10p {FREE_RUN:g} 0 10p", f"wrdata free.txt {SAVED_TRAN}"]
        lines += ["alterparam en_from=0", "reset",
                  f"tran 10p {ENABLE_RUN:g} 0 10p", f"wrdata en_b{band}.txt {SAVED_TRAN}",
                  f"alterparam band_from={1 - band}", "alterparam en_to=0", "reset",
                  f"tran 2n {SETTLE_RUN:g} 0 2n", f"wrdata band_b{band}.txt {SAVED_TRAN}",
                  "alterparam en_to=1"]
    lines.append("rusage time totiter tranpoints rejected")
    return "\n".join(lines)


def settled_control(amplitudes):
    """Each band driven at its oscillation amplitude for SETTLED_RUN, kept from a cycle before the early window, and
    the low band's run again with the doubler on (doubler mode), for the doubler's own current."""
    runs = [(band, amplitude, f"settled_b{band}", 0) for band, amplitude in amplitudes.items()]
    runs.append((0, amplitudes[0], "settled_dbl", 1))
    lines = []
    for band, amplitude, stem, doubler in runs:
        spec = BANDS[band]
        period = 1 / spec["centre"]
        step = period / STEPS_PER_CYCLE
        kept = EARLY_WINDOW_END - (MEASURED_CYCLES + 1) * period
        lines += ["", f"* {stem}", f"alterparam band={band}", f"alterparam band_from={band}",
                  "alterparam en_from=1", "alterparam code=0", f"alterparam freq={spec['centre']:g}",
                  f"alterparam amp={amplitude!r}", f"alterparam dbl_on={doubler}", "reset",
                  f"tran {step:.4g} {SETTLED_RUN:g} {kept:.4g} {step:.4g}",
                  f"wrdata {stem}.txt {SAVED_SETTLED}"]
    lines.append("rusage time totiter tranpoints rejected")
    return "\n".join(lines)


def varactor_control(amplitudes):
    """dl_tune alone at each band's oscillation amplitude, one run of SETTLED_RUN for each vtune share, kept from a
    cycle before the early window."""
    lines = []
    for band, amplitude in amplitudes.items():
        spec = BANDS[band]
        period = 1 / spec["centre"]
        step = period / STEPS_PER_CYCLE
        kept = EARLY_WINDOW_END - (MEASURED_CYCLES + 1) * period
        lines += ["", f"* band {band}", f"alterparam freq={spec['centre']:g}", f"alterparam amp={amplitude!r}"]
        for index, share in enumerate(VTUNE_SHARES):
            lines += [f"alterparam share={share:g}", "reset",
                      f"tran {step:.4g} {SETTLED_RUN:g} {kept:.4g} {step:.4g}",
                      f"wrdata cv_b{band}_v{index}.txt i(vt_p) i(vt_n)"]
    lines.append("rusage time totiter tranpoints rejected")
    return "\n".join(lines)


def varactor_deck(amplitudes):
    return VARACTOR_WRAPPER.format(header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"],
                                   control=varactor_control(amplitudes))


def varactor_table(folder, band, amplitude, mid, total, vdd):
    """(vtune, capacitance) at each of VTUNE_SHARES: mid at vdd/2, plus dl_tune's large-signal change from vdd/2
    in the varactor runs; and the largest frequency drift of those changes from the window ending at
    EARLY_WINDOW_END to the run's last cycles, in percent of a tank of total capacitance.

    Only the changes from vdd/2 are taken from these runs, so their integration error cancels, and a mismatch
    run keeps mid-control from the draw of the other block runs.
    """
    if 0.5 not in VTUNE_SHARES:
        raise ValueError("the vtune shares leave out mid-control")
    if not total > 0:
        raise ValueError("the tank's capacitance is not positive")
    centre = BANDS[band]["centre"]
    late, early = [], []
    for index in range(len(VTUNE_SHARES)):
        where = f"cv_b{band}_v{index}"
        columns = read(folder, where)
        late.append(large_signal(columns, "vt", amplitude, centre, where)[1])
        early.append(large_signal(columns, "vt", amplitude, centre, where, EARLY_WINDOW_END)[1])
    centre_index = VTUNE_SHARES.index(0.5)
    table, drift = [], 0.0
    for share, now, before in zip(VTUNE_SHARES, late, early):
        change = now - late[centre_index]
        moved = change - (before - early[centre_index])
        table.append((share * vdd, mid + change))
        drift = max(drift, abs(moved) / (2 * total) * 100)
    return table, drift


def codes(band):
    return [0] + [2 ** bit for bit in range(8)] + [BANDS[band]["top"]]


def deck(control_lines=None):
    vco = ROOT / "spice" / "dl_vco.spice"
    lines = []
    for name, a, b, rest in vco_capacitors(vco.read_text()):
        lines.append(f"{name[0]}vco_{name[1:]} {a} {b} {rest}")
    return WRAPPER.format(header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"], vco=vco,
                          root=ROOT, capacitors="\n".join(lines), saved=SAVED_TRAN,
                          control=control() if control_lines is None else control_lines)


def read(folder, stem):
    path = folder / f"{stem}.txt"
    if not path.exists():
        raise ValueError(f"the block runs wrote no {path.name}")
    return read_columns(path.read_text(), path.name)


def small_signal(folder, band):
    """The band's AC sweeps: frequencies, each block's admittance at code 0, and dl_tune's at each code."""
    sweeps = {code: read(folder, f"ac_b{band}_c{code}") for code in codes(band)}
    frequencies = column(sweeps[0], "frequency", "the AC run")
    y = {block: differential(sweeps[0], prefix, f"ac_b{band}_c0") for block, prefix in PAIRS.items()}
    tune = {code: differential(sweeps[code], "vt", f"ac_b{band}_c{code}") for code in codes(band)}
    return frequencies, y, tune


def driven(folder, band, code=None):
    """Effective values of the blocks at each drive amplitude, and the amplitude where the tank's loss meets the
    core's gain: at the band's centre, or with a code's bank loss added at that code's own resonance."""
    centre = BANDS[band]["centre"]
    frequencies, y, tune = small_signal(folder, band)
    if code is None:
        loss = interpolate(centre, frequencies, [a + b for a, b in zip(y["coils"], y["wiring"])]).real
    else:
        total = [sum(values) for values in zip(y["coils"], y["wiring"], tune[code], y["core"], y["buffer"])]
        f0 = crossing(frequencies, [value.imag for value in total])
        if f0 is None:
            raise ValueError(f"band {band}, code {code}: no resonance in the sweep")
        loss = interpolate(f0, frequencies, [a + b + c - d for a, b, c, d in
                                             zip(y["coils"], y["wiring"], tune[code], tune[0])]).real
    rows = []
    for index, amplitude in enumerate(AMPLITUDES):
        where = f"ls_b{band}_a{index}"
        columns = read(folder, where)
        rows.append({block: large_signal(columns, PAIRS[block], amplitude, centre, where)
                     for block in ("tune", "core", "buffer")})
    net = [loss + sum(row[block][0] for block in ("tune", "core", "buffer")) for row in rows]
    amplitude = crossing(AMPLITUDES, net)
    if amplitude is None:
        raise ValueError(f"band {band}: the core's conductance never meets the tank's loss between "
                         f"{AMPLITUDES[0]} and {AMPLITUDES[-1]} V")
    return amplitude, rows


def settled(columns, amplitude, frequency, where):
    """Capacitance of dl_tune, the core and the buffer over the run's last cycles and over the cycles ending at
    EARLY_WINDOW_END, as two dicts by block."""
    late, early = {}, {}
    for block in ("tune", "core", "buffer"):
        late[block] = large_signal(columns, PAIRS[block], amplitude, frequency, where)[1]
        early[block] = large_signal(columns, PAIRS[block], amplitude, frequency, where, EARLY_WINDOW_END)[1]
    return late, early


def drift_pct(late, early, total):
    """The tank frequency's change in percent from the early window to the late one, for capacitances that moved
    from early to late in a tank of total capacitance."""
    if not total > 0:
        raise ValueError("the tank's capacitance is not positive")
    return -(sum(late.values()) - sum(early.values())) / (2 * total) * 100


def band_parameters(folder, band, vdd, temperature, vtune_runs=False):
    """The model's parameters of one band from its runs' files, its Y_L and varactor tables (None without the
    vtune runs), and the intermediate figures."""
    spec = BANDS[band]
    centre = spec["centre"]
    omega = 2 * math.pi * centre
    frequencies, y, tune = small_signal(folder, band)

    def at_centre(values):
        return interpolate(centre, frequencies, values)

    # bank, bit by bit
    tune_off = at_centre(tune[0]).imag / omega
    bits = {bit: at_centre(tune[2 ** bit]).imag / omega - tune_off for bit in range(8)}

    # varactor through its vtune pin, one side driven at a time; the sides add in series
    sides = [at_centre(column(read(folder, f"var_b{band}_{side}"), "i(vtune_src)", "varactor run")).imag / omega
             for side in ("p", "n")]
    if min(sides) <= 0:
        raise ValueError(f"band {band}: the varactor's capacitance came out {min(sides):.3g} F")
    varactor = sum(sides) / 4

    # capacitances at the oscillation amplitude once the biases have settled
    amplitude, rows = driven(folder, band)
    where = f"settled_b{band}"
    settled_run = read(folder, where)
    late, early = settled(settled_run, amplitude, centre, where)
    unsettled = {block: interpolate(amplitude, AMPLITUDES, [row[block][1] for row in rows])
                 for block in ("tune", "core", "buffer")}

    wiring = at_centre(y["wiring"]).imag / omega
    c_var = varactor + late["tune"] - tune_off
    c_fixed = tune_off - varactor + late["core"] + late["buffer"] + wiring
    cv, cv_drift, middle = None, None, None
    if vtune_runs:
        middle = driven(folder, band, MIDDLE_CODES[band])[0]
        cv, cv_drift = varactor_table(folder, band, middle, c_var, c_fixed + c_var, vdd)

    # supply currents over the settled run's last 10 ns
    running = supply_currents(settled_run, EARLY_WINDOW_END, where)

    # tail rise after enable
    enable = read(folder, f"en_b{band}")
    times = column(enable, "time", "enable run")
    tail = [p + n for p, n in zip(column(enable, "i(vk_p)", "enable run"), column(enable, "i(vk_n)", "enable run"))]
    final = mean_over(times, tail, times[-1] - 2e-9)
    rise = crossing(times, tail, 0.9 * final) if final > 0 else None
    if rise is None:
        raise ValueError(f"band {band}: the core's tail did not rise after enable")
    t_tail = rise - ENABLE_EDGE
    # start-up at each end code from the small-signal growth rate, kicked by the tank's thermal noise
    growth = []
    for code in (0, spec["top"]):
        total = [sum(values) for values in zip(y["coils"], y["wiring"], tune[code], y["core"], y["buffer"])]
        f0 = crossing(frequencies, [value.imag for value in total])
        if f0 is None:
            raise ValueError(f"band {band}, code {code}: no resonance in the sweep")
        conductance = interpolate(f0, frequencies, total).real
        c_total = (interpolate(f0, frequencies, total) - interpolate(f0, frequencies, y["coils"])).imag
        c_total /= 2 * math.pi * f0
        if conductance >= 0:
            raise ValueError(f"band {band}, code {code}: the core does not overcome the tank's loss")
        kick = math.sqrt(BOLTZMANN * temperature / c_total)
        growth.append(math.log(0.9 * amplitude / kick) * 2 * c_total / -conductance)

    # band switch, terminals within 10% of vdd of their rail
    step = read(folder, f"band_b{band}")
    times = column(step, "time", "band step run")
    rail = 0.0 if band else vdd
    settle = max(settle_time(times, column(step, f"v(xbandsw.{node})", "band step run"), rail, 0.1 * vdd,
                             BAND_STEP) for node in ("a", "b"))
    idle = supply_currents(step, times[-1] - 100e-9, "band step run")

    parameters = {
        f"c_fixed_b{band}": c_fixed,
        f"c_var_b{band}": c_var,
        **{f"c_bit_b{band}_{bit}": value for bit, value in bits.items()},
        f"tau_settle_b{band}": settle / math.log(10),
        f"t_start_b{band}": t_tail + max(growth),
        f"i_supply_b{band}": running["total"],
        f"i_idle_b{band}": idle["total"],
        f"amplitude_b{band}": amplitude,
    }
    table = [(f, value.imag) for f, value in zip(frequencies, y["coils"])]
    notes = {"tune_small_f": tune_off, "tune_large_f": late["tune"],
             "varactor_small_f": varactor, "core_f": late["core"],
             "buffer_f": late["buffer"], "wiring_f": wiring, "t_tail_s": t_tail,
             **{f"running_{block}_a": value for block, value in running.items() if block != "total"},
             **{f"idle_{block}_a": value for block, value in idle.items() if block != "total"},
             "settle_drift_pct": drift_pct(late, early, c_fixed + c_var),
             **({"vtune_table_drift_pct": cv_drift, "vtune_table_amplitude_v": middle} if vtune_runs else {}),
             "unsettled_f": sum(unsettled.values()) - sum(late.values())}
    return parameters, table, cv, notes


def supply_currents(columns, start, where):
    """Mean supply current from start on: the total, and the core's, buffer's, prescaler's and doubler's own.
    vsupply's current runs out of the supply into vdd, and each ammeter's from vdd into its block."""
    times = column(columns, "time", where)
    currents = {"total": -mean_over(times, column(columns, "i(vsupply)", where), start)}
    for block in ("core", "buffer", "prescaler", "doubler"):
        currents[block] = mean_over(times, column(columns, f"i(vsupply_{block})", where), start)
    return currents


def free_running(columns):
    """div rate with a dead tank: the first divider's own rate over the 32 that the stages after it divide by.

    A divider whose latches settle and hold (seen at some mismatch samples) gives fewer than three edges, and its
    rate is 0: a dead tank then leaves div still.
    """
    times = column(columns, "time", "free-running run")
    first = [p - n for p, n in zip(column(columns, "v(xpre.q1_p)", "free-running run"),
                                   column(columns, "v(xpre.q1_n)", "free-running run"))]
    edges = [edge for edge in rising_edges(times, first, 0.0) if edge > FREE_RUN_FROM]
    if len(edges) < 3:
        return 0.0
    return (len(edges) - 1) / (edges[-1] - edges[0]) / 32


def write(path, parameters, tables, varactors, header):
    lines = [f"# {line}" for line in header]
    for name, value in parameters.items():
        lines.append(f"{name} {value:.9g}")
    for band, table in varactors.items():
        if table:
            lines += [f"cv_b{band} {v:.9g} {c:.9g}" for v, c in table]
    for band, table in tables.items():
        lines += [f"yl_b{band} {f:.9g} {b:.9g}" for f, b in table]
    path.write_text("\n".join(lines) + "\n")


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def generate(folder, header_lines=(), vtune_runs=False):
    """Run the blocks in folder and write folder/dl_vco_params.txt, with the varactor's table over vtune when
    vtune_runs is set. Returns its path, the runs' CPU seconds, the parameters and the intermediate figures by
    band."""
    folder = Path(folder)
    start = children_cpu()
    batch.run(deck(), "model_blocks_run.sp", folder)
    amplitudes = {band: driven(folder, band)[0] for band in BANDS}
    settling = children_cpu()
    batch.run(deck(settled_control(amplitudes)), "model_settled_run.sp", folder)
    sweeping = children_cpu()
    if vtune_runs:
        middle = {band: driven(folder, band, MIDDLE_CODES[band])[0] for band in BANDS}
        batch.run(varactor_deck(middle), "model_varactor_run.sp", folder)
    varying = children_cpu()
    off = powerdown.analog_run(folder, 0, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], "model_off_run")
    end = children_cpu()
    cpu = end - start
    vdd = float(os.environ["SIGNOFF_VDD"])
    temperature = float(os.environ["SIGNOFF_TEMP"]) + 273.15
    parameters, tables, varactors, notes = {"vdd": vdd}, {}, {}, {}
    for band in BANDS:
        values, tables[band], varactors[band], notes[band] = band_parameters(folder, band, vdd, temperature,
                                                                             vtune_runs)
        parameters.update(values)
    parameters["f_div_free_hz"] = free_running(read(folder, "free"))
    parameters["i_doubler"] = supply_currents(read(folder, "settled_dbl"), EARLY_WINDOW_END,
                                              "doubler run")["doubler"]
    parameters["i_off"] = powerdown.figure("supply_off_ua", off) * 1e-6
    notes["settled_cpu_s"] = sweeping - settling
    notes["varactor_cpu_s"] = varying - sweeping
    notes["off_cpu_s"] = end - varying
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")
    seed = os.environ.get("SIGNOFF_SEED", "")
    sample = f"mismatch seed {seed}" if seed else "no mismatch"
    path = folder / "dl_vco_params.txt"
    write(path, parameters, tables, varactors,
          [f"generated by benches/model_params.py from block runs at corner {corner}, {sample}", *header_lines])
    return path, cpu, parameters, notes


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--note", action="append", default=[], help="a comment line for the file's head")
    args = parser.parse_args()
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    path, cpu, parameters, notes = generate(folder, args.note, vtune_runs=True)
    for band in BANDS:
        for name in ("c_fixed", "c_var"):
            print(f"{name}_b{band}_ff = {parameters[f'{name}_b{band}'] * 1e15:.5g}")
        print(f"amplitude_b{band}_v = {parameters[f'amplitude_b{band}']:.4g}")
        print(f"tau_settle_b{band}_ns = {parameters[f'tau_settle_b{band}'] * 1e9:.4g}")
        print(f"t_start_b{band}_ns = {parameters[f't_start_b{band}'] * 1e9:.4g}")
        print(f"i_supply_b{band}_ma = {parameters[f'i_supply_b{band}'] * 1e3:.4g}")
        print(f"i_idle_b{band}_ma = {parameters[f'i_idle_b{band}'] * 1e3:.4g}")
        print(f"settle_drift_b{band}_pct = {notes[band].pop('settle_drift_pct'):.4g}")
        print(f"vtune_table_drift_b{band}_pct = {notes[band].pop('vtune_table_drift_pct'):.4g}")
        for name, value in notes[band].items():
            print(f"block_b{band}_{name} = {value:.5g}")
    print(f"i_doubler_ma = {parameters['i_doubler'] * 1e3:.4g}")
    print(f"i_off_ua = {parameters['i_off'] * 1e6:.4g}")
    print(f"model_params_cpu_s = {cpu:.1f}")
    print(f"settled_runs_cpu_s = {notes['settled_cpu_s']:.1f}")
    print(f"varactor_runs_cpu_s = {notes['varactor_cpu_s']:.1f}")
    print(f"off_run_cpu_s = {notes['off_cpu_s']:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
