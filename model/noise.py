import math
import re
from pathlib import Path
from typing import NamedTuple

import numpy as np
from scipy.constants import Boltzmann
from scipy.integrate import simpson

from model.blocks import SimulationError, require
from model.trim import ZERO_CELSIUS
from postprocess.waveform import WaveformError, read_table

TRANSRESISTANCE = 1e6    # V/A, the noise deck's ICHG sense
RESISTOR = re.compile(r"onoise_n\..+\.nr1")   # NR1 is the r3_cmc element inside the kit's rppd
THERMAL_CHECK_HZ = 1e3   # inside the converter loop and above the rppd flicker corner
GAIN_FLOOR = 1e-10       # ngspice's least noise gain
LOBES = 256              # sinc^2 lobes integrated exactly


class CurrentNoise(NamedTuple):
    current: float                  # A, ICHG at the operating point
    frequency: np.ndarray           # Hz
    psd: np.ndarray                 # A^2/Hz, one-sided, ICHG into the held node
    resistors: np.ndarray           # A^2/Hz, the part of psd that the kit resistors make
    thermal: float                  # A^2/Hz, 4kT/R of the converter resistor
    output_resistance: float        # Ohm, at the lowest frequency


# CORE SPECTRUM
def current_noise(corner, celsius, vhold, pb_v, nb_v):
    figures, folder = corner.run("noise", celsius, vhold=vhold, pb_v=pb_v, nb_v=nb_v,
                                 transresistance=TRANSRESISTANCE)
    ichg, vr = require(figures, ["ichg_na", "vr_mv"], folder)
    ichg, vr = ichg * 1e-9, vr * 1e-3

    table = read_table(folder / "noise.txt", ["frequency", "onoise_spectrum", "inoise_spectrum"])
    frequency = table["frequency"]
    psd = (table["onoise_spectrum"] / TRANSRESISTANCE) ** 2
    check_spectrum(frequency, psd)
    output_resistance = TRANSRESISTANCE * table["inoise_spectrum"][0] / table["onoise_spectrum"][0]
    if output_resistance > 0.1 * TRANSRESISTANCE / GAIN_FLOOR:
        raise SimulationError(f"{folder}: output resistance {output_resistance:.3g} Ohm at the noise gain floor")

    raw_frequency, contributions = read_raw(folder / "contributions.raw")
    if not np.allclose(raw_frequency, frequency, rtol=1e-6):
        raise WaveformError(f"{folder}: contributions.raw and noise.txt have other frequencies")
    resistors = [density for name, density in contributions if RESISTOR.fullmatch(name)]
    if not resistors:
        raise SimulationError(f"{folder}: no kit resistor among the noise contributions")
    resistors = np.sum([(density / TRANSRESISTANCE) ** 2 for density in resistors], axis=0)
    if not np.all(resistors > 0):
        raise SimulationError(f"{folder}: the kit resistors make no noise at some frequencies")

    # The loop holds VP across R, so R's own current noise reaches ICHG through the 1:1 copy.
    thermal = 4 * Boltzmann * (celsius + ZERO_CELSIUS) * ichg / vr
    found = interpolate(frequency, resistors, THERMAL_CHECK_HZ) / thermal
    if not 0.5 < found < 2.0:
        raise SimulationError(f"{folder}: resistors give {found:.3g} times 4kT/R at {THERMAL_CHECK_HZ:g} Hz")
    return CurrentNoise(ichg, frequency, psd, resistors, thermal, output_resistance)


def check_spectrum(frequency, psd):
    if len(frequency) < 2 or np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise WaveformError("noise frequencies must be positive and increasing")
    if not np.all(np.isfinite(psd)) or np.any(psd <= 0):
        raise WaveformError("noise PSD must be positive at every frequency")


def read_raw(path):
    """Frequency and named real vectors of an ngspice binary raw file."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such raw file")
    content = path.read_bytes()
    head, marker, data = content.partition(b"Binary:\n")
    if not marker:
        raise WaveformError(f"{path}: not a binary raw file")
    lines = head.decode(errors="replace").splitlines()
    try:
        fields = dict(line.split(":", 1) for line in lines if ":" in line and not line.startswith("\t"))
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
        flags = fields["Flags"].split()
        start = lines.index("Variables:") + 1
        names = [lines[start + index].split("\t")[2] for index in range(count)]
    except (KeyError, ValueError, IndexError) as error:
        raise WaveformError(f"{path}: unreadable header ({error})") from None
    if "complex" in flags:
        raise WaveformError(f"{path}: complex vectors, a noise spectrum is real")
    if len(data) != 8 * count * points:
        raise WaveformError(f"{path}: {len(data)} bytes of data, {8 * count * points} expected")
    values = np.frombuffer(data, dtype="<f8").reshape(points, count)
    if names[0] != "frequency" or not np.all(np.isfinite(values)):
        raise WaveformError(f"{path}: no frequency scale or a non-finite value")
    return values[:, 0], [(name, values[:, index]) for index, name in enumerate(names) if index > 0]


def interpolate(frequency, psd, at):
    if not frequency[0] <= at <= frequency[-1]:
        raise ValueError(f"{at:g} Hz outside the spectrum, {frequency[0]:g} to {frequency[-1]:g} Hz")
    return float(resample(frequency, psd, at))


def resample(frequency, psd, grid):
    """PSD on another grid, straight between samples on log axes."""
    return np.exp(np.interp(np.log(grid), np.log(frequency), np.log(psd)))


def flicker_corner(frequency, psd, white_hz=10e3):
    """Frequency at which the PSD falls to twice the white level read at white_hz."""
    frequency = np.asarray(frequency, dtype=float)
    psd = np.asarray(psd, dtype=float)
    check_spectrum(frequency, psd)
    white = interpolate(frequency, psd, white_hz)
    above = np.nonzero((psd >= 2 * white) & (frequency < white_hz))[0]
    if len(above) == 0:
        raise ValueError(f"the PSD never reaches twice its level at {white_hz:g} Hz")
    last = above[-1]
    span = np.log(frequency[last:last + 2])
    level = np.log(psd[last:last + 2])
    return float(np.exp(np.interp(np.log(2 * white), level[::-1], span[::-1])))


# AVERAGE OVER A GATE
def averaged_current_rms(frequency, psd, gate, lowest=None):
    """rms of ICHG averaged over gate: sigma^2 = integral of S(f) sinc^2(pi f gate) df.

    Noise slower than about ten gates moves successive counts together and shows
    as drift over the observation rather than as scatter between counts, so the
    integral starts at lowest, 1/(10 gate) unless given. Flicker noise makes sigma
    grow with the log of the span below that limit.
    """
    frequency = np.asarray(frequency, dtype=float)
    psd = np.asarray(psd, dtype=float)
    check_spectrum(frequency, psd)
    lowest = 0.1 / gate if lowest is None else lowest
    highest = frequency[-1]
    if lowest < frequency[0] * (1 - 1e-9):
        raise ValueError(f"spectrum starts at {frequency[0]:g} Hz, above the lower limit {lowest:g} Hz")
    if lowest >= highest:
        raise ValueError(f"spectrum ends at {highest:g} Hz, below the lower limit {lowest:g} Hz")

    # Exact sinc^2 over the first lobes, 1/gate wide, on a grid fine enough to follow them
    split = min(highest, LOBES / gate)
    near = np.union1d(np.geomspace(lowest, split, 2000), np.arange(lowest, split, 1 / (32 * gate)))
    variance = simpson(resample(frequency, psd, near) * np.sinc(near * gate) ** 2, x=near)

    # Beyond them sinc^2 is replaced by its mean over a lobe, 1/(2 (pi f gate)^2)
    if highest > split:
        far = np.geomspace(split, highest, 2000)
        variance += simpson(resample(frequency, psd, far) / (2 * (math.pi * far * gate) ** 2), x=far)

    # White tail above the spectrum
    variance += psd[-1] / (2 * math.pi ** 2 * gate ** 2 * highest)
    return math.sqrt(variance)


# RECIPROCAL COUNT
def quantisation_rms(frequency_out, gate, clock):
    """Relative rms error of the time of floor(gate f) whole periods counted on a clock.

    Each end of the interval is quantised to 1/clock independently, so the two
    uniform errors add to (1/clock)/sqrt(6). The comparator's noise moves single
    edges in the same way and does not accumulate over the count.
    """
    periods = math.floor(gate * frequency_out)
    if periods < 1:
        raise ValueError(f"no whole period of {frequency_out:g} Hz in a {gate:g} s gate")
    return (1 / clock) / math.sqrt(6) / (periods / frequency_out)


def resolution_kelvin(relative_current_rms, quantisation, kelvin):
    """f is proportional to T, so a relative error in f is the same relative error in T."""
    return kelvin * math.hypot(relative_current_rms, quantisation)
