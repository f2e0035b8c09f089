"""Figures of the whole-circuit benches, from the waveforms that each deck writes.

Run as a signoff post script: python3 -m postprocess.measure BENCH, with SIGNOFF_DIR set.
A figure is printed only from a settled run with the bias up; anything else
exits non-zero with the reason on stderr.
"""

import json
import os
import re
import sys
from pathlib import Path

import numpy as np

from model import trim
from postprocess.waveform import WaveformError, crossings, read_table, settled_period, startup_time

# Supply current below half the budgeted 2.9 uA (scaled PTAT) means a dead bias
HALF_SUPPLY_UA = 1.45

TEMPCO_FILES = {-30.0: "tempco_-30.txt", 27.0: "tempco_27.txt", 85.0: "tempco_85.txt", 125.0: "tempco_125.txt"}
SUPPLY_FILES = {1.08: "supply_1.08.txt", 1.20: "supply_1.20.txt", 1.32: "supply_1.32.txt"}
MISMATCH_NAMES = {-30.0: "ichg_m30_na", 27.0: "ichg_p27_na", 125.0: "ichg_p125_na"}


class Run:
    """One settled oscillation: frequency, power and dead time over the last four periods."""

    def __init__(self, path, celsius=27.0):
        table = read_table(path, ["time", "out", "vsup", "isup"])
        time = table["time"]
        self.period, self.edges = settled_edges(table)
        self.frequency = 1.0 / self.period

        window = (time >= self.edges[-5]) & (time <= self.edges[-1])
        self.power = time_average(time[window], table["vsup"][window] * table["isup"][window])
        supply_current = self.power / np.median(table["vsup"][window])
        floor = HALF_SUPPLY_UA * 1e-6 * (celsius + trim.ZERO_CELSIUS) / trim.TRIM_KELVIN
        if supply_current < floor:
            raise WaveformError(f"{path}: supply current {supply_current * 1e6:.3f} uA, bias is down")

        self.table, self.path = table, path


def settled_edges(table):
    """Settled period and rising edges of OUT, read at half the settled supply."""
    level = 0.5 * np.median(table["vsup"][len(table["time"]) // 2:])
    return settled_period(table["time"], table["out"], level)


def time_average(time, values):
    area = np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(time))
    return float(area / (time[-1] - time[0]))


def dead_time(run):
    """Comparator plus latch delay as a share of the half period, in %."""
    table = read_table(run.path, ["time", "ca", "cb", "vref", "q", "vsup"])
    time = table["time"]
    start = run.edges[-5]

    # The trip is read against VREF's settled level. The comparator's kick lifts VREF over
    # the ramp for a moment just before the latch flips, and a crossing of the moving VREF
    # there would stand in for the trip.
    vref = float(np.median(table["vref"][time > start]))
    trips = np.sort(np.concatenate([
        crossings(time, table["ca"], vref),
        crossings(time, table["cb"], vref)]))
    level = 0.5 * np.median(table["vsup"])
    flips = np.sort(np.concatenate([
        crossings(time, table["q"], level, rising=True),
        crossings(time, table["q"], level, rising=False)]))
    flips = flips[flips > start]
    delays = []
    for flip in flips:
        before = trips[trips < flip]
        if len(before) == 0:
            raise WaveformError(f"{run.path}: latch edge at {flip:.4e} s with no trip before it")
        delays.append(flip - before[-1])
    if len(delays) < 4:
        raise WaveformError(f"{run.path}: {len(delays)} latch edges in the settled window")
    delay = float(np.mean(delays))
    return 100.0 * delay / (0.5 * run.period), delay


def log_figures(folder, names):
    """Figures printed by the deck itself, as 'name = number' lines of run.log."""
    log = Path(folder, "run.log")
    if not log.is_file():
        raise WaveformError(f"{log}: no log")
    found = {}
    for line in log.read_text().splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*", line)
        if match and match.group(1) in names:
            found[match.group(1)] = float(match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        raise WaveformError(f"{log}: no value for {', '.join(missing)}")
    return found


def figure(name, value):
    print(f"{name} = {value:.6g}")


# BENCHES
def osc(folder):
    run = Run(folder / "osc.txt", float(os.environ.get("SIGNOFF_TEMP", "27")))
    share, delay = dead_time(run)
    figure("f_khz", run.frequency / 1e3)
    figure("power_uw", run.power * 1e6)
    figure("dead_time_pct", share)
    figure("delay_ns", delay * 1e9)


def tempco(folder):
    correction = trim.load_correction("frequency")
    frequency = {celsius: Run(folder / name, celsius).frequency for celsius, name in TEMPCO_FILES.items()}
    error = trim.errors(frequency, correction)
    for celsius, value in frequency.items():
        figure(f"f_{int(celsius):+d}c_khz".replace("+", "p").replace("-", "m"), value / 1e3)
    figure("error_c", trim.worst(error.values()))
    (folder / "frequencies.json").write_text(json.dumps({str(k): v for k, v in frequency.items()}))


def supply_shifts(folder):
    """Reading at 27 C at each supply, less 27 C, trimmed at 1.2 V: {volts: C}."""
    correction = trim.load_correction("frequency")
    frequency = {volts: Run(folder / name).frequency for volts, name in SUPPLY_FILES.items()}
    reference = frequency[1.20]
    return {volts: float(trim.temperature(value / reference, correction) - trim.TRIM_CELSIUS)
            for volts, value in frequency.items()}


def supply(folder):
    figure("shift_c", trim.worst(supply_shifts(folder).values()))


def startup(folder):
    table = read_table(folder / "startup.txt", ["time", "out", "vsup"])
    period, edges = settled_edges(table)
    figure("time_us", startup_time(edges, period) * 1e6)


def late_vref(folder):
    table = read_table(folder / "late_vref.txt", ["time", "out", "vsup", "vref"])
    period, edges = settled_edges(table)
    arrival = crossings(table["time"], table["vref"], 0.01 * np.max(table["vref"]))
    if len(arrival) == 0:
        raise WaveformError(f"{folder}: VREF never arrives")
    figure("time_us", (startup_time(edges, period) - arrival[0]) * 1e6)


def mismatch(folder):
    correction = trim.load_correction("current")
    values = log_figures(folder, MISMATCH_NAMES.values())
    current = {celsius: values[name] for celsius, name in MISMATCH_NAMES.items()}
    if min(current.values()) <= 0:
        raise WaveformError(f"{folder}: charging current not positive: {current}")
    error = trim.errors(current, correction)
    figure("error_cold_c", error[-30.0])
    figure("error_hot_c", error[125.0])
    (folder / "currents.json").write_text(json.dumps({str(k): v for k, v in current.items()}))


BENCHES = {"osc": osc, "tempco": tempco, "supply": supply, "startup": startup,
           "late_vref": late_vref, "mismatch": mismatch}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: python3 -m postprocess.measure {{{'|'.join(BENCHES)}}}", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        BENCHES[argv[1]](Path(folder))
    except (WaveformError, ValueError, KeyError, OSError) as error:
        print(f"{argv[1]}: no figure: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
