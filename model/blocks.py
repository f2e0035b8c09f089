"""Block simulations of the model, run at the corner that signoff names."""

import os
import re
import subprocess
from pathlib import Path

import numpy as np

from postprocess.waveform import WaveformError, crossings, read_table

DECKS = Path(__file__).with_name("decks")
CONVERTER = Path(__file__).resolve().parents[1] / "netlist" / "vtoi.spice"
FIGURE = re.compile(r"\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$")
HELD_RAMP = 0.3    # V, the capacitor node held mid-ramp wherever the core runs without the oscillator


class SimulationError(Exception):
    pass


class Corner:
    """Header, cells and folder that signoff hands to a command bench."""

    def __init__(self, environment=os.environ):
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP", "SIGNOFF_VREF")
                   if not environment.get(name)]
        if missing:
            raise SimulationError(f"not set: {', '.join(missing)}")
        self.header = Path(environment["SIGNOFF_HEADER"]).read_text()
        self.netlist = Path(environment["SIGNOFF_NETLIST"]).resolve()
        self.folder = Path(environment["SIGNOFF_DIR"]).resolve()
        self.celsius = float(environment["SIGNOFF_TEMP"])
        self.vref = float(environment["SIGNOFF_VREF"])
        self.name = environment.get("SIGNOFF_CORNER", "")
        if not re.search(r"^\.temp\s", self.header, re.MULTILINE):
            raise SimulationError("the corner header sets no temperature")
        text = self.netlist.read_text()
        self.cells = set(re.findall(r"^\.subckt\s+(\S+)", text, re.MULTILINE | re.IGNORECASE))
        self.extracted = set(re.findall(r"^\*\s*(\S+), extracted by", text, re.MULTILINE))

    def is_cell_include(self, line):
        """A deck's own copy of a cell, which the corner's netlist replaces."""
        match = re.match(r"\s*\.include\s+\S*/(\w+)\.spice\s*$", line, re.IGNORECASE)
        return bool(match) and match.group(1) in self.cells

    def flat_nodes(self, body):
        """An extracted cell is flat, so the node xdut.x1.n of its schematic is xdut.x1_n there."""
        for cell in self.extracted:
            for instance in re.findall(rf"(?im)^(x\S*)[ \t].*[ \t]{re.escape(cell)}[ \t]*$", body):
                body = re.sub(rf"(?i)(?<![\w.])({re.escape(instance)}\.)((?:x[\w\[\]]*\.)+)",
                              lambda match: match[1] + match[2].replace(".", "_"), body)
        return body

    def deck(self, name, celsius, params):
        """Text of a deck from model/decks or benches/, at a temperature, with more .params."""
        source = Path(name) if "/" in str(name) else DECKS / f"{name}.sp"
        title, _, body = source.read_text().partition("\n")
        body = "\n".join(line for line in body.splitlines() if not self.is_cell_include(line))
        body = self.flat_nodes(body)
        header = re.sub(r"^\.temp\s.*$", f".temp {celsius:g}", self.header, flags=re.MULTILINE)
        lines = [title, header.rstrip(), f".include {self.netlist}"]
        lines += [f".param {key}={value:.9g}" for key, value in params.items()]
        return "\n".join(lines) + "\n" + body

    def run(self, name, celsius, **params):
        """Run one deck in a folder of its own; returns the figures and the folder."""
        label = Path(name).stem
        folder = self.folder / f"{label}_{celsius:g}c"
        folder.mkdir(parents=True, exist_ok=True)
        deck = folder / "run.sp"
        deck.write_text(self.deck(name, celsius, params))
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True)
        log = result.stdout + result.stderr
        (folder / "run.log").write_text(log)
        if result.returncode != 0 or re.search(r"^\s*error", log, re.IGNORECASE | re.MULTILINE):
            raise SimulationError(f"{folder}: ngspice failed, see run.log")
        figures = {}
        for line in result.stdout.splitlines():
            match = FIGURE.match(line)
            if match:
                figures[match.group(1)] = float(match.group(2))
        return figures, folder


def require(figures, names, where):
    missing = [name for name in names if name not in figures]
    if missing:
        raise SimulationError(f"{where}: no value for {', '.join(missing)}")
    return [figures[name] for name in names]


def converter_resistors(path=CONVERTER):
    """Width, length and bends of the converter's R (xr) and pedestal (xped) from its netlist."""
    found = {}
    for line in Path(path).read_text().splitlines():
        words = line.split(";")[0].split()
        if words and words[0].lower() in ("xr", "xped") and "rppd" in words:
            sizes = dict(word.split("=", 1) for word in words if "=" in word)
            try:
                found[words[0].lower()] = {key: spice_number(sizes[key]) for key in ("w", "l", "b")}
            except KeyError as error:
                raise SimulationError(f"{path}: {words[0]} has no {error}") from None
    if set(found) != {"xr", "xped"}:
        raise SimulationError(f"{path}: converter resistors xr and xped not both found")
    return found["xr"], found["xped"]


SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def spice_number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumkg])?", text.strip().lower())
    if not match:
        raise SimulationError(f"unreadable number {text!r}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


# OSCILLATOR WAVEFORM
def half_periods(path, count=4):
    """Ramp capacitance, swing and delay of the last settled half periods.

    Each half period starts at a latch edge, ramps one capacitor until it crosses
    VREF, and ends delay later at the next latch edge. The swing is the voltage
    that the mid-ramp slope would cover from the start to the crossing, so that
    half period = C swing / I + delay holds exactly at the simulated current.
    """
    table = read_table(path, ["time", "q", "vref", "ca", "cb"])
    time = table["time"]
    level = 0.5 * np.max(table["q"])
    edges = np.sort(np.concatenate([crossings(time, table["q"], level, rising=True),
                                    crossings(time, table["q"], level, rising=False)]))
    if len(edges) < count + 2:
        raise WaveformError(f"{path}: {len(edges)} latch edges, {count + 2} needed")
    vref = float(np.median(table["vref"][time > edges[0]]))
    halves = []
    for start, end in zip(edges[-count - 1:-1], edges[-count:]):
        inside = (time > start) & (time < end)
        for ramp in (table["ca"], table["cb"]):
            cross = crossings(time[inside], ramp[inside] - vref, 0.0)
            if len(cross) == 1:
                break
        else:
            raise WaveformError(f"{path}: no single VREF crossing between {start:.4e} and {end:.4e} s")
        middle = inside & (ramp > 0.3 * vref) & (ramp < 0.7 * vref)
        if np.count_nonzero(middle) < 10:
            raise WaveformError(f"{path}: ramp too short to fit between {start:.4e} and {end:.4e} s")
        slope = np.polyfit(time[middle], ramp[middle], 1)[0]
        if not slope > 0:
            raise WaveformError(f"{path}: ramp does not rise between {start:.4e} and {end:.4e} s")
        halves.append((slope, cross[0] - start, end - cross[0]))
    halves = np.array(halves)
    spread = np.ptp(halves[:, 1] + halves[:, 2]) / np.mean(halves[:, 1] + halves[:, 2])
    if spread > 2e-3:
        raise WaveformError(f"{path}: half periods spread {spread:.2e}, not settled")
    slope, rise, delay = halves.mean(axis=0)
    return {"slope": slope, "rise": rise, "delay": delay, "vref": vref}
