"""Fit the fixed curvature correction at typical and write model/correction.json."""

import json
import sys
from pathlib import Path

from model import trim

RUNS = {
    "frequency": Path("build/signoff/fratick.sim.tempco/spec/tempco/typ/frequencies.json"),
    "current": Path("build/signoff/fratick.sim.mismatch/spec/mismatch/typ/currents.json"),
}


def main():
    table = {"generated_by": "python3 -m model.fit_correction, from the tempco and mismatch benches at typ (make correction)"}
    for quantity, path in RUNS.items():
        if not path.is_file():
            print(f"{path}: missing, run the typical bench first", file=sys.stderr)
            return 1
        readings = {float(celsius): value for celsius, value in json.loads(path.read_text()).items()}
        coefficients = trim.fit(readings)
        residual = trim.errors(readings, coefficients)
        table[quantity] = {"coefficients": list(coefficients),
                           "readings": {str(k): v for k, v in sorted(readings.items())},
                           "residual_c": {str(k): round(v, 4) for k, v in sorted(residual.items())}}
        shown = ", ".join(f"{c:.6g}" for c in coefficients)
        print(f"{quantity}: coefficients {shown}, residual {residual}")
    trim.CORRECTION_FILE.write_text(json.dumps(table, indent=2) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
