"""Reading ngspice wrdata files and timing the edges in them."""

import math
from pathlib import Path

import numpy as np


class WaveformError(Exception):
    pass


def read_table(path, columns):
    """Columns of a file written by ngspice's wrdata with wr_vecnames and wr_singlescale."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such waveform file")

    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise WaveformError(f"{path}: fewer than two samples")
    header, rows = lines[0], lines[1:]
    missing = [name for name in columns if name not in header]
    if missing:
        raise WaveformError(f"{path}: no column {', '.join(missing)} in header {' '.join(header)}")

    try:
        data = np.array([[float(value) for value in row] for row in rows])
    except ValueError as error:
        raise WaveformError(f"{path}: unreadable number ({error})") from None
    if data.ndim != 2 or data.shape[1] != len(header):
        raise WaveformError(f"{path}: rows do not match the {len(header)} header columns")
    if not np.all(np.isfinite(data)):
        raise WaveformError(f"{path}: non-finite sample")

    table = {name: data[:, header.index(name)] for name in columns}
    if "time" in table and np.any(np.diff(table["time"]) <= 0):
        raise WaveformError(f"{path}: time does not increase")
    return table


def crossings(time, signal, level, rising=True):
    """Times at which signal crosses level in one direction, by linear interpolation."""
    above = signal > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = signal[index], signal[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def periods(time, signal, level):
    """Edge times and the periods between successive rising edges."""
    edges = crossings(time, signal, level, rising=True)
    return edges, np.diff(edges)


class Settle:
    """Settled period of a run, or the reason why there is none.

    The settled value is the mean of the last four periods. A run counts as
    settled only when each of those four lies within the tolerance of their mean
    and the last two agree within it too.
    """

    count = 4
    tolerance = 1e-3

    def __init__(self, period_list):
        self.periods = np.asarray(period_list, dtype=float)
        self.value = math.nan
        self.reason = ""
        if len(self.periods) < self.count:
            self.reason = f"{len(self.periods)} periods, {self.count} needed"
            return
        last = self.periods[-self.count:]
        mean = last.mean()
        spread = np.max(np.abs(last / mean - 1.0))
        final_step = abs(last[-1] / last[-2] - 1.0)
        if spread > self.tolerance or final_step > self.tolerance:
            self.reason = f"not settled: last periods spread {spread:.2e}, last step {final_step:.2e}"
            return
        self.value = mean

    @property
    def ok(self):
        return not self.reason


def settled_period(time, signal, level):
    """Mean of the last four periods; raises WaveformError when the run has not settled."""
    edges, spans = periods(time, signal, level)
    settle = Settle(spans)
    if not settle.ok:
        raise WaveformError(settle.reason)
    return settle.value, edges


def startup_time(edges, settled, tolerance=0.01):
    """Time of the edge that ends the first period within tolerance of settled, all later ones too."""
    spans = np.diff(edges)
    if len(spans) == 0:
        raise WaveformError("no period")
    outside = np.nonzero(np.abs(spans / settled - 1.0) > tolerance)[0]
    first = 0 if len(outside) == 0 else outside[-1] + 1
    if first >= len(spans):
        raise WaveformError("the last period is still outside the tolerance")
    return edges[first + 1]
