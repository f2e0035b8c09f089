"""Fit the fixed curvature correction at typical and write model/correction.json."""

import json
import sys
from pathlib import Path

from model import trim

MODEL_RUNS = Path("build/signoff/fratick.sim.model/spec/model")
CURRENT_RUN = Path("build/signoff/fratick.sim.mismatch/spec/mismatch/typ/currents.json")


def model_record():
    """OUT frequency of the model at typ in 5 C steps, from the model bench's run at 27 C."""
    found = sorted(MODEL_RUNS.glob("typ*/model.json"))
    if len(found) != 1:
        raise FileNotFoundError(f"{MODEL_RUNS}: {len(found)} typical model runs, one needed")
    summary = json.loads(found[0].read_text())
    if summary.get("corner") != "typ":
        raise ValueError(f"{found[0]}: corner {summary.get('corner')!r}, typ needed")
    return found[0], {float(celsius): value for celsius, value in summary["record_hz"].items()}


def core_currents():
    """The core's ICHG at -30, 27 and 125 C from the mismatch bench's nominal run at typ."""
    if not CURRENT_RUN.is_file():
        raise FileNotFoundError(f"{CURRENT_RUN}: missing")
    return CURRENT_RUN, {float(celsius): value for celsius, value in json.loads(CURRENT_RUN.read_text()).items()}


def main():
    table = {"generated_by": "python3 -m model.fit_correction (make correction): frequency from the model "
                             "at typ in 5 C steps, current from the mismatch bench's nominal run at typ"}
    try:
        sources = {"frequency": model_record(), "current": core_currents()}
    except (OSError, ValueError, KeyError) as error:
        print(f"no correction: {error}", file=sys.stderr)
        return 1
    for quantity, (path, readings) in sources.items():
        coefficients = trim.fit(readings)
        residual = trim.errors(readings, coefficients)
        table[quantity] = {"source": str(path),
                           "coefficients": list(coefficients),
                           "readings": {str(k): v for k, v in sorted(readings.items())},
                           "residual_c": {str(k): round(v, 4) for k, v in sorted(residual.items())}}
        shown = ", ".join(f"{c:.6g}" for c in coefficients)
        print(f"{quantity}: coefficients {shown}, largest residual {trim.worst(residual.values()):.3f} C")
    trim.CORRECTION_FILE.write_text(json.dumps(table, indent=2) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
