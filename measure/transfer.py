"""Transfer sweep: code error at each input, and the transfer error between codes from the
plate residue at the last decision."""

import sys
from pathlib import Path

from .codes import BITS, FULL, first_result, ideal_code, load_edges
from .waves import WaveError, column, crossings, read_table, value_at

# read the plates this long before a decision edge, after the dac has settled
BEFORE_EDGE = 1e-9


def decision_edges(table, threshold):
    """Falling clock edges between the sampling instant and the load edge, in order."""
    sample, load, _ = load_edges(table, threshold)
    falls = [time for time in crossings(table["time"], column(table, "clk"), threshold, rising=False)
             if sample < time < load]
    if len(falls) < BITS:
        raise WaveError(f"{len(falls)} decision edges before the load edge, expected {BITS}")
    return falls[-BITS:]


def residue_error(table, code, threshold):
    """Transfer error in LSB from the plates at the last decision.

    The plate difference there is 1024 x - (2 (code >> 1) + 1) LSB on an ideal converter.
    Its LSB is the step of the plate difference between the last two decisions, which is
    the move of the one LSB unit, so the figure needs no capacitor values.
    """
    times = table["time"]
    top_p, top_n = column(table, "top_p"), column(table, "top_n")
    vin = column(table, "vin_source")[0]
    vref = column(table, "vref_source")[0]
    ninth, tenth = decision_edges(table, threshold)[-2:]

    def difference(edge):
        when = edge - BEFORE_EDGE
        return value_at(times, top_p, when) - value_at(times, top_n, when)

    return plate_error(difference(ninth), difference(tenth), code, vin, vref)


def plate_error(ninth, tenth, code, vin, vref):
    """Transfer error in LSB from the plate differences at the last two decisions."""
    step = abs(tenth - ninth)
    if not step > 0:
        raise WaveError("the lsb unit did not move between the last two decisions")
    return tenth / step + 2 * (code >> 1) + 1 - FULL * vin / vref


def convert_table(path, threshold=None):
    """(vin, code, ideal, residue error) of one conversion table."""
    table = read_table(path)
    if threshold is None:
        threshold = 0.5 * column(table, "vdd")[0]
    vin = column(table, "vin_source")[0]
    vref = column(table, "vref_source")[0]
    code, _ = first_result(table, threshold)
    return vin, code, ideal_code(vin, vref), residue_error(table, code, threshold)


def fit_line(points):
    """Least-squares offset and slope of (x, y) points."""
    count = len(points)
    if count < 2:
        raise ValueError("a line needs two points")
    mean_x = sum(x for x, _ in points) / count
    mean_y = sum(y for _, y in points) / count
    spread = sum((x - mean_x) ** 2 for x, _ in points)
    if spread == 0:
        raise ValueError("all points at one input")
    slope = sum((x - mean_x) * (y - mean_y) for x, y in points) / spread
    return mean_y - slope * mean_x, slope


def summary(rows, vref):
    """Code error, and the offset, gain error and INL of the residue errors about their best line."""
    if not rows:
        raise ValueError("no conversions")
    points = [(vin / vref, error) for vin, _, _, error in rows]
    offset, slope = fit_line(points)
    inl = max(abs(error - offset - slope * x) for x, error in points)
    return {"code_error_lsb": max(abs(code - ideal) for _, code, ideal, _ in rows),
            "residue_error_lsb": max(abs(error) for _, error in points),
            "offset_lsb": offset, "gain_error_lsb": slope, "inl_lsb": inl}


def main(folder, expected):
    folder = Path(folder)
    tables = sorted(folder.glob("transfer_[0-9]*.txt"))
    if len(tables) != expected:
        raise SystemExit(f"transfer: {len(tables)} conversion tables in {folder}, expected {expected}")
    rows = sorted(convert_table(path) for path in tables)
    vref = column(read_table(tables[0]), "vref_source")[0]

    lines = ["input_mv code ideal error_lsb residue_error_lsb"]
    lines += [f"{vin * 1e3:.3f} {code} {ideal} {code - ideal:+d} {error:+.3f}"
              for vin, code, ideal, error in rows]
    (folder / "table.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))

    for name, value in summary(rows, vref).items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    main(sys.argv[1], int(sys.argv[2]))
