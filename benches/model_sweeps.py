"""Runs of the model outside sign-off at typical, 1.08 V, with parameters from the block runs
on the extracted cdac: full-scale steps both ways (`make model-steps`) and the inputs of
`make transfer` with the static ones (`make model-transfer`)."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import model, model_parameters  # noqa: E402
from benches.converter import typical  # noqa: E402
from benches.static import INPUTS_MV  # noqa: E402
from benches.transfer import CODES, VREF  # noqa: E402
from measure.codes import ideal_code  # noqa: E402
from measure.spectrum import read_record  # noqa: E402
from measure.transfer import plate_error  # noqa: E402

DIRECTIONS = {"up": (0.0, 1.0), "down": (1.0, 0.0)}
AFTER = 12


def recovery(errors):
    """Number of the first conversion after the step whose code is within 1 LSB."""
    for number, error in enumerate(errors, start=1):
        if abs(error) <= 1:
            return number
    return None


def steps(folder, parameters):
    runs = [(f"step_{direction}", [f"+from={start:g}", f"+to={end:g}", f"+results={AFTER + 1}", "+noiseless"])
            for direction, (start, end) in DIRECTIONS.items()]
    paths = model.simulate(folder, runs, parameters)
    for (direction, (start, end)), path in zip(DIRECTIONS.items(), paths):
        record, extremes = read_record(path, AFTER + 1)
        ideal = ideal_code(end, VREF)
        print(f"{direction} step, {start:g} V to {end:g} V; conversion 0 is of the old input")
        print("conversion  code  error  vcm at sampling (mV)")
        errors = []
        for number, row in enumerate(record):
            error = row[0] - (ideal if number else ideal_code(start, VREF))
            print(f"{number:10d}  {row[0]:4d}  {error:+5d}  {row[2] * 1e3:9.3f}")
            if number:
                errors.append(error)
        settled = recovery(errors)
        print(f"{direction}_first_error_lsb = {errors[0]}")
        print(f"{direction}_conversions_to_1lsb = {settled if settled is not None else -1}")
        print(f"{direction}_top_low_mv = {extremes['top_low'] * 1e3:.3f}")
        print(f"{direction}_top_high_mv = {extremes['top_high'] * 1e3:.3f}")


def transfer(folder, parameters):
    inputs = sorted([(code + 0.5) / 1024 * VREF for code in CODES] + [millivolts * 1e-3 for millivolts in INPUTS_MV])
    runs = [(f"transfer_{index:02d}", [f"+vin={volt:.9g}", "+results=1", "+noiseless"])
            for index, volt in enumerate(inputs)]
    paths = model.simulate(folder, runs, parameters)
    lines = ["input_mv code ideal error_lsb residue_error_lsb"]
    worst = 0
    for volt, path in zip(inputs, paths):
        record, _ = read_record(path, 1)
        code, ninth, tenth = record[0][0], record[0][3], record[0][4]
        ideal = ideal_code(volt, VREF)
        worst = max(worst, abs(code - ideal))
        lines.append(f"{volt * 1e3:.3f} {code} {ideal} {code - ideal:+d} "
                     f"{plate_error(ninth, tenth, code, volt, VREF):+.3f}")
    (Path(folder) / "table.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    print(f"code_error_lsb = {worst}")


def main(what, folder):
    folder = typical(folder)
    parameters = model_parameters.main(folder)
    {"steps": steps, "transfer": transfer}[what](folder, parameters)


if __name__ == "__main__":
    if len(sys.argv) != 3 or sys.argv[1] not in ("steps", "transfer"):
        raise SystemExit("usage: model_sweeps.py steps|transfer FOLDER")
    main(sys.argv[1], sys.argv[2])
