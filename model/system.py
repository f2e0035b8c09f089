"""System model of the sensor: OUT frequency against temperature from block figures.

    VP(T)   = N eta(T) (k/q) T ln K s(T)
    ICHG(T) = copy(T) (VP(T) + offset(T)) / R(T)
    f(T)    = ICHG / (2 (C(T) swing(T) + ICHG delay(T)))

eta comes from the pair device alone and K is the drawn ratio, so the model's VP
at 27 C owes nothing to the stack's own simulation. The stack gives only the
shape s(T), its simulated VP against the analytic one, normalised to 1 at 27 C.
Each block figure is simulated at a few temperatures and interpolated between
them by a natural cubic spline, so the model holds the simulated values exactly.
"""

from dataclasses import dataclass, fields

import numpy as np
from scipy.interpolate import CubicSpline

from model.trim import TRIM_CELSIUS, ZERO_CELSIUS

BOLTZMANN_OVER_CHARGE = 8.617333262e-5   # V/K
CELLS = 4                                # N
RATIO = 8                                # K, the cell's width ratio
RANGE_CELSIUS = np.union1d(np.arange(-30.0, 125.0 + 1e-9, 5.0), [TRIM_CELSIUS])


def thermal_voltage(celsius):
    return BOLTZMANN_OVER_CHARGE * (np.asarray(celsius, dtype=float) + ZERO_CELSIUS)


def analytic_stack(eta, celsius):
    """N eta (k/q) T ln K."""
    return CELLS * np.asarray(eta, dtype=float) * thermal_voltage(celsius) * np.log(RATIO)


@dataclass
class Blocks:
    """Block figures at the simulated temperatures, SI units."""

    celsius: np.ndarray
    eta: np.ndarray           # slope factor of the pair device at the cell's currents
    stack: np.ndarray         # simulated VP - PED of the core
    offset: np.ndarray        # voltage across R less the stack voltage
    copy: np.ndarray          # ICHG over the current in R
    resistance: np.ndarray    # R
    capacitance: np.ndarray   # ramp capacitance, ICHG over the mid-ramp slope
    swing: np.ndarray         # ramp voltage from the start of a half period to the trip
    delay: np.ndarray         # comparator and latch, from the trip to the latch edge

    def __post_init__(self):
        self.celsius = np.asarray(self.celsius, dtype=float)
        if self.celsius.ndim != 1 or len(self.celsius) < 3 or len(set(self.celsius)) != len(self.celsius):
            raise ValueError(f"three distinct temperatures are needed, not {self.celsius!r}")
        for field in fields(self):
            value = np.asarray(getattr(self, field.name), dtype=float)
            if value.shape != self.celsius.shape or not np.all(np.isfinite(value)):
                raise ValueError(f"block figure {field.name}: {value!r}")
            setattr(self, field.name, value)
        for name in ("eta", "stack", "copy", "resistance", "capacitance", "swing"):
            if np.any(getattr(self, name) <= 0):
                raise ValueError(f"block figure {name} not positive: {getattr(self, name)!r}")
        if np.any(self.delay < 0):
            raise ValueError(f"block figure delay negative: {self.delay!r}")

    @classmethod
    def from_rows(cls, rows):
        names = [field.name for field in fields(cls)]
        return cls(**{name: [row[name] for row in rows] for name in names})


class Model:
    FITTED = ("eta", "offset", "copy", "resistance", "capacitance", "swing", "delay")

    def __init__(self, blocks):
        self.blocks = blocks
        order = np.argsort(blocks.celsius)
        self.span = blocks.celsius[order[0]], blocks.celsius[order[-1]]
        figures = {name: getattr(blocks, name) for name in self.FITTED}
        figures["shape"] = blocks.stack / analytic_stack(blocks.eta, blocks.celsius)
        self.splines = {name: CubicSpline(blocks.celsius[order], values[order], bc_type="natural")
                        for name, values in figures.items()}

    def figure(self, name, celsius):
        celsius = np.asarray(celsius, dtype=float)
        if np.any(celsius < self.span[0] - 1e-9) or np.any(celsius > self.span[1] + 1e-9):
            raise ValueError(f"{celsius} C lies outside the simulated {self.span[0]:g} to {self.span[1]:g} C")
        return self.splines[name](celsius)

    def shape(self, celsius):
        return self.figure("shape", celsius) / self.figure("shape", TRIM_CELSIUS)

    def stack_voltage(self, celsius):
        return analytic_stack(self.figure("eta", celsius), celsius) * self.shape(celsius)

    def charging_current(self, celsius):
        voltage = self.stack_voltage(celsius) + self.figure("offset", celsius)
        return self.figure("copy", celsius) * voltage / self.figure("resistance", celsius)

    def frequency(self, celsius):
        current = self.charging_current(celsius)
        charge = self.figure("capacitance", celsius) * self.figure("swing", celsius)
        return current / (2.0 * (charge + current * self.figure("delay", celsius)))


def analytic_slope(eta):
    """dVP/dT of N eta (k/q) T ln K with eta held, V/K."""
    return CELLS * eta * BOLTZMANN_OVER_CHARGE * np.log(RATIO)


def local_slope(celsius, volts, at):
    """dVP/dT at one temperature from simulated points, through a natural cubic spline."""
    order = np.argsort(celsius)
    spline = CubicSpline(np.asarray(celsius, dtype=float)[order], np.asarray(volts, dtype=float)[order],
                         bc_type="natural")
    return spline(at, 1)


def secant_slope(celsius, volts, low, high):
    """(VP(high) - VP(low)) / (high - low) from simulated points, by linear interpolation."""
    order = np.argsort(celsius)
    points = np.interp([low, high], np.asarray(celsius)[order], np.asarray(volts)[order])
    return (points[1] - points[0]) / (high - low)
