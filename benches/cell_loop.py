import sys

import numpy as np

from model.blocks import Corner, SimulationError, require
from postprocess.waveform import WaveformError, read_table

CELL = "ptat_cell"
OPENED = "ptat_cell_opened"
CLOSED = "ptat_cell_closed"
GATES = "KGATE"          # new port of the opened copy, on the K devices' gates
OUTPUT = "OUT"
TAIL = "TAIL"
K_PREFIX = "XMB"

# The pair's well sits on TAIL; its capacitance to the substrate, about
# 0.35 pF at zero bias from the kit's nwell area and sidewall values, is not in
# the schematic, so both copies add it as an extra element, rounded up.
WELL_CAPACITANCE = "0.5p"

LEVELS = {"bottom": 0.195, "top": 0.395}    # V at 27 C, scaled with absolute temperature
ENDS = {"cold": -30.0, "hot": 125.0}
STEP = 1e-3           # V on IN
STEP_START = 2e-6     # s
STEP_STOP = 100e-6    # s
SETTLE_BAND = 0.01    # of the final change
BIAS_FLOOR = 25.0     # nA in the unit probe, half a unit: below it the bias has not started


class NetlistError(Exception):
    pass


# NETLIST REWRITE
def logical_lines(text):
    """Lines with SPICE continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def words(line):
    """Words of a line without its comment; none for a comment line."""
    if line.lstrip().startswith("*"):
        return []
    return line.split(";")[0].split()


def subcircuit(text, name=CELL):
    """The lines of one subcircuit, from .subckt to .ends."""
    lines = logical_lines(text)
    heads = [[word.lower() for word in words(line)[:2]] for line in lines]
    start = [i for i, head in enumerate(heads) if head == [".subckt", name.lower()]]
    if len(start) != 1:
        raise NetlistError(f"{len(start)} definitions of subcircuit {name}")
    for end in range(start[0] + 1, len(lines)):
        if heads[end][:1] == [".subckt"]:
            raise NetlistError(f"subcircuit {name} holds another subcircuit")
        if heads[end][:1] == [".ends"]:
            return lines[start[0]:end + 1]
    raise NetlistError(f"subcircuit {name} has no .ends")


def ports(lines):
    return [word for word in words(lines[0])[2:] if "=" not in word]


def nets(lines):
    """Every node name on the subcircuit's device lines, upper case."""
    found = set()
    for line in lines[1:-1]:
        tokens = words(line)
        if tokens and not tokens[0].startswith("."):
            found.update(token.upper() for token in tokens[1:] if "=" not in token)
    return found


def is_k_device(tokens):
    return bool(tokens) and tokens[0].upper().startswith(K_PREFIX)


def rename(lines, name, extra_port=None):
    header = words(lines[0])
    header[1] = name
    if extra_port:
        header.insert(2 + len(ports(lines)), extra_port)
    return [" ".join(header)] + lines[1:-1] + [f".ends {name}"]


def open_k_gates(lines):
    """Copy of the cell with every K device's gate moved from OUT to the new port."""
    opened = []
    for line in lines[1:-1]:
        tokens = words(line)
        if is_k_device(tokens):
            if len(tokens) < 6 or "=" in "".join(tokens[1:6]):
                raise NetlistError(f"K device without drain, gate, source, bulk and model: {line.strip()}")
            if tokens[2].upper() != OUTPUT:
                raise NetlistError(f"K device whose gate is not on {OUTPUT}: {line.strip()}")
            tokens[2] = GATES
            comment = line.partition(";")[2]
            line = " ".join(tokens) + (f"    ;{comment}" if comment else "")
        opened.append(line)
    return rename([lines[0]] + opened + [lines[-1]], OPENED, GATES)


def check_opened(original, opened):
    """Raise unless the copy differs from the cell in the K devices' gates alone."""
    if OUTPUT not in [port.upper() for port in ports(original)]:
        raise NetlistError(f"subcircuit has no port {OUTPUT}")
    if GATES in nets(original) or GATES in [port.upper() for port in ports(original)]:
        raise NetlistError(f"net {GATES} already exists in the cell")
    if ports(opened) != ports(original) + [GATES]:
        raise NetlistError(f"ports {' '.join(ports(opened))} are not the cell's plus {GATES}")
    if len(opened) != len(original):
        raise NetlistError("the copy has a different number of lines")

    moved = 0
    for before, after in zip(original[1:-1], opened[1:-1]):
        old, new = words(before), words(after)
        if is_k_device(old):
            expected = old[:2] + [GATES] + old[3:]
            if len(old) < 4 or old[2].upper() != OUTPUT or new != expected:
                raise NetlistError(f"K device not opened at its gate alone: {before.strip()}")
            moved += 1
        elif new != old:
            raise NetlistError(f"the copy changes a device other than a K device: {before.strip()}")
    if moved == 0:
        raise NetlistError(f"no K device ({K_PREFIX}...) in the cell")
    return moved


def with_well(lines):
    if TAIL not in nets(lines):
        raise NetlistError(f"no net {TAIL} in the cell for the well's capacitance")
    return lines[:-1] + [f"CWELL {TAIL} VSS {WELL_CAPACITANCE}    ; pair's well to substrate, not in the schematic",
                         lines[-1]]


def cell_copies(text):
    """Opened and closed copies of the cell, both with the well's capacitance."""
    original = subcircuit(text)
    opened = open_k_gates(original)
    check_opened(original, opened)
    closed = rename(original, CLOSED)
    return "\n".join(with_well(opened) + [""] + with_well(closed)) + "\n"


# DECKS
# Both decks share the supply, the bias with its probe, and the operating point
# that check_bias reads before the loop or the step is trusted.
BIAS_SECTION = """* SUPPLY AND BIAS
vsup supply 0 {vdd}
rsup supply vdd 10
xbias vdd 0 pb nb bias
xprobe ndrain nb 0 0 sg13_lv_nmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u
vdrain ndrain 0 0.6
"""

OPERATING_POINT = """.control
op
let bias_na = -1e9 * i(vdrain)
let cell_mv = 1000 * (v(out) - v(in))
print bias_na cell_mv
"""

LOOP_DECK = """lone ptat cell opened at OUT, {label} level
.include {copies}

{bias}
* CELL AND NEXT CELL INPUT
bin in 0 v = {level} * (temper + 273.15) / 300.15
xcell vdd 0 in out pb nb gates {opened}
xload 0 out 0 vdd sg13_lv_pmos w=36u l=4u ng=4

* MIDDLEBROOK INJECTION
vinj gates out dc 0 ac 1
iinj 0 gates dc 0 ac 0

{operating_point}
ac dec 40 10 100meg
let tv = -v(out) / v(gates)
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 40 10 100meg
let ti = i(vinj) / (1 - i(vinj))
let t = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
let gain_real = real(t)
let gain_imag = imag(t)
set wr_vecnames
set wr_singlescale
wrdata loop.txt gain_real gain_imag
.endc
.end
"""

STEP_DECK = """lone ptat cell, {step_mv:g} mV step on IN at the bottom level
.include {copies}

{bias}
* CELL AND NEXT CELL INPUT
bbase base 0 v = {level} * (temper + 273.15) / 300.15
vstep in base pwl(0 0 {start} 0 {rise_end} {step})
xcell vdd 0 in out pb nb {closed}
xload 0 out 0 vdd sg13_lv_pmos w=36u l=4u ng=4

{operating_point}
* Tighter reltol for this run alone: 1% of the step is 10 uV, less than the
* header's reltol allows on OUT.
option reltol=1e-6 vntol=1e-9
tran 5n {stop} 0 5n
let vout = v(out)
let vin = v(in)
set wr_vecnames
set wr_singlescale
wrdata step.txt vout vin
.endc
.end
"""


# LOOP FIGURES
def loop_figures(path):
    """Gain at the sweep's first frequency (10 Hz), first crossover and least phase margin of T."""
    table = read_table(path, ["frequency", "gain_real", "gain_imag"])
    frequency = table["frequency"]
    gain = table["gain_real"] + 1j * table["gain_imag"]
    decibel = 20 * np.log10(np.abs(gain))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if abs(phase[0]) > 45:
        raise WaveformError(f"{path}: loop phase {phase[0]:.0f} deg at {frequency[0]:g} Hz, not negative feedback")

    cross = np.nonzero(np.sign(decibel[:-1]) != np.sign(decibel[1:]))[0]
    if len(cross) == 0:
        raise WaveformError(f"{path}: the loop gain does not cross 0 dB")
    crossover, margins = [], []
    for i in cross:
        share = decibel[i] / (decibel[i] - decibel[i + 1])
        crossover.append(frequency[i] * (frequency[i + 1] / frequency[i]) ** share)
        margins.append(180 + phase[i] + share * (phase[i + 1] - phase[i]))
    return {"gain_db": decibel[0], "crossover_khz": crossover[0] / 1e3, "pm_deg": min(margins)}


# STEP FIGURES
def step_figures(path):
    """Overshoot in percent of the final change and settling time to 1%."""
    table = read_table(path, ["time", "vout"])
    time, out = table["time"], table["vout"]
    before = time <= STEP_START
    late = time >= 0.8 * STEP_STOP
    initial = np.mean(out[before])
    final = np.mean(out[time >= 0.9 * STEP_STOP])
    change = final - initial
    if not 0.5 * STEP < abs(change) < 1.5 * STEP:
        raise WaveformError(f"{path}: OUT moved {1e3 * change:.3f} mV for a {1e3 * STEP:g} mV step")
    if np.max(np.abs(out[before] - initial)) > 0.1 * SETTLE_BAND * abs(change):
        raise WaveformError(f"{path}: OUT not at rest before the step")
    if np.max(np.abs(out[late] - final)) > 0.5 * SETTLE_BAND * abs(change):
        raise WaveformError(f"{path}: OUT still moving at the end of the run")

    after = time > STEP_START
    response = (out[after] - initial) / change
    outside = np.nonzero(np.abs(response - 1) > SETTLE_BAND)[0]
    if len(outside) == 0 or outside[-1] + 1 >= len(response):
        raise WaveformError(f"{path}: no settling within {100 * SETTLE_BAND:g}% found")
    settled = time[after][outside[-1] + 1]
    return {"overshoot_pct": 100 * max(0.0, np.max(response) - 1),
            "settling_us": 1e6 * (settled - STEP_START)}


# RUNS
def temperatures(corner):
    ends = dict(ENDS)
    if corner.celsius not in ends.values():
        ends["corner"] = corner.celsius
    return ends


def check_bias(figures, where):
    bias, cell = require(figures, ["bias_na", "cell_mv"], where)
    if not bias > BIAS_FLOOR or not cell > 0:
        raise SimulationError(f"{where}: bias at {bias:.3g} nA and cell at {cell:.3g} mV, not running")


def run_loop(corner, copies, label, celsius):
    deck = corner.folder / f"loop_{label}.sp"
    deck.write_text(LOOP_DECK.format(label=label, copies=copies, level=LEVELS[label], opened=OPENED,
                                     bias=BIAS_SECTION, operating_point=OPERATING_POINT))
    figures, where = corner.run(deck, celsius)
    check_bias(figures, where)
    return loop_figures(where / "loop.txt")


def run_step(corner, copies, celsius):
    deck = corner.folder / "step.sp"
    deck.write_text(STEP_DECK.format(step_mv=1e3 * STEP, copies=copies, level=LEVELS["bottom"],
                                     start=STEP_START, rise_end=STEP_START + 10e-9, step=STEP,
                                     stop=STEP_STOP, closed=CLOSED, bias=BIAS_SECTION,
                                     operating_point=OPERATING_POINT))
    figures, where = corner.run(deck, celsius)
    check_bias(figures, where)
    return step_figures(where / "step.txt")


def main():
    try:
        corner = Corner()
        copies = corner.folder / "cell_copies.spice"
        copies.write_text(cell_copies(corner.netlist.read_text()))
        loops = {(label, end): run_loop(corner, copies, label, celsius)
                 for end, celsius in temperatures(corner).items() for label in LEVELS}
        steps = {end: run_step(corner, copies, celsius) for end, celsius in ENDS.items()}
    except (NetlistError, SimulationError, WaveformError, ValueError, KeyError, OSError) as error:
        print(f"cell_loop: no figure: {error}", file=sys.stderr)
        return 1

    for (label, end), loop in loops.items():
        figure(f"{label}_pm_{end}_deg", loop["pm_deg"])
        figure(f"{label}_crossover_{end}_khz", loop["crossover_khz"])
        figure(f"{label}_gain_{end}_db", loop["gain_db"])
    figure("phase_margin_deg", min(loop["pm_deg"] for loop in loops.values()))
    figure("loop_gain_db", min(loop["gain_db"] for loop in loops.values()))

    for end, step in steps.items():
        figure(f"step_overshoot_{end}_pct", step["overshoot_pct"])
        figure(f"step_settling_{end}_us", step["settling_us"])
    figure("step_overshoot_pct", max(step["overshoot_pct"] for step in steps.values()))
    figure("step_settling_us", max(step["settling_us"] for step in steps.values()))
    return 0


def figure(name, value):
    print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    sys.exit(main())
