"""Fixed curvature correction and one-point trim at 27 C, as the PMIC applies them."""

import json
from pathlib import Path

import numpy as np

ZERO_CELSIUS = 273.15
TRIM_CELSIUS = 27.0
TRIM_KELVIN = ZERO_CELSIUS + TRIM_CELSIUS
CHECK_CELSIUS = (-30.0, 27.0, 85.0, 125.0)

CORRECTION_FILE = Path(__file__).with_name("correction.json")


def load_correction(quantity):
    """Coefficients (c1, c2, ...) for 'frequency' (OUT) or 'current' (the core's ICHG)."""
    table = json.loads(CORRECTION_FILE.read_text())
    return tuple(float(c) for c in table[quantity]["coefficients"])


def temperature(ratio, coefficients):
    """Read temperature in C from x = f(T) / f(27 C)."""
    x = np.asarray(ratio, dtype=float)
    factor = 1.0 + sum(c * (x - 1.0) ** power for power, c in enumerate(coefficients, start=1))
    return TRIM_KELVIN * x * factor - ZERO_CELSIUS


def errors(readings, coefficients):
    """Error in C at each temperature of readings {celsius: frequency}, trimmed at 27 C."""
    if TRIM_CELSIUS not in readings:
        raise ValueError("no reading at 27 C to trim against")
    reference = readings[TRIM_CELSIUS]
    if not reference > 0:
        raise ValueError(f"reading at 27 C is {reference}")
    return {celsius: float(temperature(value / reference, coefficients) - celsius)
            for celsius, value in readings.items()}


def worst(values):
    """The value of largest magnitude, sign kept."""
    values = list(values)
    if not values:
        raise ValueError("no values")
    return max(values, key=abs)


def fit(readings, order=3):
    """Least-squares coefficients that make the trimmed readings {celsius: value} read true.

    The order drops to the count of readings besides 27 C, so three checkpoints
    give an exact cubic and two an exact quadratic.
    """
    if TRIM_CELSIUS not in readings:
        raise ValueError("no reading at 27 C to trim against")
    reference = readings[TRIM_CELSIUS]
    points = [(celsius, value) for celsius, value in readings.items() if celsius != TRIM_CELSIUS]
    if len(points) < 2:
        raise ValueError("two readings besides 27 C are needed")
    order = min(order, len(points))
    rows, targets = [], []
    for celsius, value in points:
        x = value / reference
        base = TRIM_KELVIN * x
        rows.append([base * (x - 1.0) ** power for power in range(1, order + 1)])
        targets.append(celsius + ZERO_CELSIUS - base)
    coefficients, *_ = np.linalg.lstsq(np.array(rows), np.array(targets), rcond=None)
    return tuple(float(c) for c in coefficients)
