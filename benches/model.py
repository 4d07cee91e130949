"""The real-number model in Icarus with parameters from the block runs of the same corner:
a -0.5 dBFS sine at 14.40 kHz and near Nyquist, 4096 valid results each."""

import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import model_parameters  # noqa: E402
from measure.spectrum import SpectrumError, analyse, read_record  # noqa: E402

SOURCES = ("rtl/sar_logic.sv", "model/adc_model.sv", "model/adc_model_tb.sv")
POINTS = 4096
# valid stays low for the first seven results after reset
SKIP = 7
BACKOFF_DB = 0.5
# prime numbers of cycles in 4096 conversions of 1 us: 14.40 kHz and 497.8 kHz
TONES = (("", 59), ("nyquist_", 2039))
JOBS = 2


class ModelError(Exception):
    pass


def build(folder):
    """Compile the model and its testbench into folder."""
    target = Path(folder) / "adc_model.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-o", str(target)] + [str(ROOT / source) for source in SOURCES],
                          capture_output=True, text=True)
    if done.returncode != 0 or not target.is_file():
        raise ModelError(f"iverilog failed: {(done.stdout + done.stderr).strip()[:500]}")
    return target


def simulate(folder, runs, parameters=None, jobs=JOBS):
    """Run each (name, plusargs) in folder; each writes NAME.txt. Returns the paths."""
    folder = Path(folder)
    compiled = build(folder)

    def one(run):
        name, plusargs = run
        out = folder / f"{name}.txt"
        out.unlink(missing_ok=True)
        arguments = ["vvp", "-n", str(compiled), f"+out={out}"] + list(plusargs)
        if parameters:
            arguments.append(f"+parameters={parameters}")
        with open(folder / f"{name}.log", "w") as log:
            done = subprocess.run(arguments, cwd=folder, stdout=log, stderr=subprocess.STDOUT)
        text = (folder / f"{name}.log").read_text(errors="replace")
        trouble = [line for line in text.splitlines() if "FATAL" in line.upper() or "error" in line.lower()]
        return name, done.returncode, trouble, out

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = list(pool.map(one, runs))
    failed = [f"{name} (exit {code}) {trouble[:2]}" for name, code, trouble, out in results
              if code or trouble or not out.is_file()]
    if failed:
        raise ModelError(f"model run failed: {'; '.join(failed)}; logs in {folder}")
    return [out for _, _, _, out in results]


def sine(cycles, vref):
    amplitude = 0.5 * vref * 10 ** (-BACKOFF_DB / 20)
    return [f"+cycles={cycles}", f"+points={POINTS}", f"+skip={SKIP}",
            f"+centre={0.5 * vref:.9g}", f"+amplitude={amplitude:.9g}"]


def constant_codes(folder, volts, parameters, prefix="constant", noise=False):
    """Code of the first conversion after reset for each input, as in the static bench.

    The transistor runs are noiseless transients, so the model is compared without noise.
    """
    runs = [(f"{prefix}_{index}", [f"+vin={volt:.9g}", "+results=1"] + ([] if noise else ["+noiseless"]))
            for index, volt in enumerate(volts)]
    codes = []
    for path in simulate(folder, runs, parameters):
        record, _ = read_record(path, 1)
        codes.append(record[0][0])
    return codes


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vref = float(os.environ.get("SIGNOFF_VREF", "1.0"))
    vdd = float(os.environ["SIGNOFF_VDD"])
    parameters = model_parameters.main(folder)

    runs = [(f"tone_{cycles}", sine(cycles, vref)) for _, cycles in TONES]
    paths = simulate(folder, runs, parameters)
    for (prefix, cycles), path in zip(TONES, paths):
        record, extremes = read_record(path, POINTS)
        if any(row[1] != 1 for row in record):
            raise ModelError(f"{path.name}: a recorded result has valid low")
        for name in ("top_low", "top_high"):
            if name not in extremes:
                raise ModelError(f"{path.name}: {name} is missing")
        result = analyse([row[0] for row in record], cycles)
        print(f"{prefix}tone_khz = {cycles / POINTS * 1e3:.4f}")
        print(f"{prefix}sndr_db = {result['sndr_db']:.3f}")
        print(f"{prefix}sfdr_db = {result['sfdr_db']:.3f}")
        print(f"{prefix}spur_bin = {result['spur_bin']}")
        print(f"{prefix}top_low_mv = {extremes['top_low'] * 1e3:.3f}")
        print(f"{prefix}top_high_mv = {extremes['top_high'] * 1e3:.3f}")
        print(f"{prefix}top_below_vdd_mv = {(vdd - extremes['top_high']) * 1e3:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (ModelError, SpectrumError, model_parameters.ParameterError) as error:
        sys.exit(f"model: {error}")
