"""The model bench: block simulations at the corner, the model, and the whole circuit at one temperature.

Run by signoff as a command bench with SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR
and SIGNOFF_TEMP set. Exits non-zero, printing no figure, when a simulation fails.
The whole-circuit run, the longest, goes side by side with the block runs, so the
bench runs two ngspice processes at most, each in a folder of its own.
"""

import json
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from model import mismatch, noise, system, trim
from model.blocks import HELD_RAMP, Corner, SimulationError, converter_resistors, half_periods, require
from postprocess.measure import Run
from postprocess.waveform import WaveformError

BLOCK_CELSIUS = (-30.0, 0.0, 27.0, 55.0, 85.0, 125.0)
RAMP_CAPACITANCE = 5.6e-12
HALF_PERIODS_RUN = 8   # the oscillator deck runs this many estimated half periods after its start
GATE = 1e-3            # s, the PMIC's count of OUT
BRANCH_UNITS = 3.5     # half of a cell's seven tail units
CLOCK = 10e6           # Hz, the PMIC's clock


def block_figures(corner, celsius, resistor, pedestal):
    """One temperature: core, pair device, resistors and oscillator."""
    core, where = corner.run("core", celsius, vhold=HELD_RAMP)
    ichg, unit, vp, ped, pb, nb = require(core, ["ichg_na", "unit_na", "vp_mv", "ped_mv", "pb_v", "nb_v"], where)
    ichg, unit, vp, ped = ichg * 1e-9, unit * 1e-9, vp * 1e-3, ped * 1e-3

    pair, where = corner.run("eta", celsius, branch=BRANCH_UNITS * unit, ratio=system.RATIO)
    cell = require(pair, ["cell_mv"], where)[0] * 1e-3
    eta = cell / (system.thermal_voltage(celsius) * np.log(system.RATIO))

    resistors, where = corner.run("resistors", celsius, vr=vp - ped, vped=ped,
                                  r_w=resistor["w"], r_l=resistor["l"], r_b=resistor["b"],
                                  ped_w=pedestal["w"], ped_l=pedestal["l"], ped_b=pedestal["b"])
    r_mohm, ped_mohm = require(resistors, ["r_mohm", "ped_mohm"], where)
    passing = ped / (ped_mohm * 1e6)

    half = RAMP_CAPACITANCE * float(corner.vref) / ichg
    _, where = corner.run("oscillator", celsius, ichg=ichg, unit=unit, stop=30e-6 + HALF_PERIODS_RUN * half)
    ramp = half_periods(where / "oscillator.txt")

    return {"celsius": celsius, "ichg": ichg, "unit": unit, "pb": pb, "nb": nb,
            "stack": vp - ped, "pedestal": ped, "cell": cell, "eta": eta,
            "resistance": r_mohm * 1e6, "pedestal_resistance": ped_mohm * 1e6,
            "offset": passing * r_mohm * 1e6 - (vp - ped), "copy": ichg / passing,
            "capacitance": ichg / ramp["slope"], "swing": ramp["slope"] * ramp["rise"],
            "delay": ramp["delay"], "half_period": ramp["rise"] + ramp["delay"]}


def slopes(model, rows):
    """Analytic slope with eta at 27 C against the simulated stack's, V/K."""
    celsius = np.array([row["celsius"] for row in rows])
    stack = np.array([row["stack"] for row in rows])
    cell = np.array([row["cell"] for row in rows])
    eta = float(model.figure("eta", system.TRIM_CELSIUS))
    return {"eta": eta,
            "analytic": system.analytic_slope(eta),
            "stack": float(system.local_slope(celsius, stack, system.TRIM_CELSIUS)),
            "stack_secant": float(system.secant_slope(celsius, stack, -30.0, 125.0)),
            "pair": float(system.CELLS * system.local_slope(celsius, cell, system.TRIM_CELSIUS))}


def record(model):
    """Model error after the fixed correction and the trim at 27 C, in 5 C steps."""
    frequency = {float(celsius): float(model.frequency(celsius)) for celsius in system.RANGE_CELSIUS}
    error = trim.errors(frequency, trim.load_correction("frequency"))
    return frequency, error


def resolution_c(corner, rows, frequency):
    """rms temperature error of one count, from the core's current noise and the clock."""
    row = [row for row in rows if row["celsius"] == corner.celsius]
    if not row:
        raise SimulationError(f"no block run at the corner's {corner.celsius:g} C for the noise operating point")
    spectrum = noise.current_noise(corner, corner.celsius, HELD_RAMP, row[0]["pb"], row[0]["nb"])
    current = noise.averaged_current_rms(spectrum.frequency, spectrum.psd, GATE)
    quantisation = noise.quantisation_rms(frequency, GATE, CLOCK)
    kelvin = corner.celsius + system.ZERO_CELSIUS
    return noise.resolution_kelvin(current / spectrum.current, quantisation, kelvin), {
        "current_rms": current, "relative_current": current / spectrum.current, "quantisation": quantisation,
        "frequency": spectrum.frequency.tolist(), "psd": spectrum.psd.tolist(),
        "resistors": spectrum.resistors.tolist(), "output_resistance": spectrum.output_resistance}


def main():
    try:
        corner = Corner()
        resistor, pedestal = converter_resistors()
        with ThreadPoolExecutor(max_workers=1) as whole:
            circuit_run = whole.submit(corner.run, "benches/osc.sp", corner.celsius)
            rows = [block_figures(corner, celsius, resistor, pedestal) for celsius in BLOCK_CELSIUS]
            model = system.Model(system.Blocks.from_rows(rows))
            frequency, error = record(model)
            spread = mismatch.estimate(corner, {celsius: float(model.stack_voltage(celsius))
                                                for celsius in mismatch.ESTIMATE_CELSIUS})
            slope = slopes(model, rows)
            _, where = circuit_run.result()

        circuit = Run(where / "osc.txt", corner.celsius).frequency
        predicted = float(model.frequency(corner.celsius))

        resolution, spectrum = resolution_c(corner, rows, predicted)
    except (SimulationError, WaveformError, ValueError, KeyError, OSError) as error:
        print(f"model: no figure: {error}", file=sys.stderr)
        return 1

    summary = {"corner": corner.name, "celsius": corner.celsius, "blocks": rows,
               "model_hz": predicted, "circuit_hz": circuit,
               "record_hz": {str(k): v for k, v in frequency.items()},
               "record_error_c": {str(k): v for k, v in error.items()}, "slopes": slope,
               "resolution_c": resolution, "noise": spectrum,
               "mismatch_3sigma_c": {str(k): v for k, v in spread.three_sigma.items()},
               "mismatch_terms_c": {term.name: [term.error(c) for c in mismatch.END_CELSIUS] for term in spread.terms}}
    (corner.folder / "model.json").write_text(json.dumps(summary, indent=1) + "\n")

    figure("f_model_khz", predicted / 1e3)
    figure("f_circuit_khz", circuit / 1e3)
    figure("error_pct", 100.0 * (predicted / circuit - 1.0))
    figure("resolution_c", resolution)
    figure("record_error_c", trim.worst(error.values()))
    figure("mismatch_cold_3sigma_c", spread.three_sigma[-30.0])
    figure("mismatch_hot_3sigma_c", spread.three_sigma[125.0])
    figure("eta_27c", slope["eta"])
    figure("slope_analytic_uv_per_k", slope["analytic"] * 1e6)
    figure("slope_stack_uv_per_k", slope["stack"] * 1e6)
    figure("slope_difference_pct", 100.0 * (slope["stack"] / slope["analytic"] - 1.0))
    return 0


def figure(name, value):
    print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    sys.exit(main())
