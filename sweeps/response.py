#!/usr/bin/env python3
# =============================================================================
# response.py  least output third harmonic per input frequency
# =============================================================================

import argparse
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
from measure import PINS, MeasureError, frequency_file, h3_min_mv, read_table  # noqa: E402

TABLE = "response_table.dat"


def whole_window(f0, earliest, stop):
    """Start and period count of the longest whole-period window ending at stop."""
    if not (math.isfinite(f0) and f0 > 0 and earliest < stop):
        raise MeasureError(f"no window of {f0:g} Hz between {earliest:g} and {stop:g} s")
    periods = math.floor((stop - earliest) * f0 + 1e-6)
    if periods < 1:
        raise MeasureError(f"{stop - earliest:g} s holds no whole period of {f0:g} Hz")
    return stop - periods / f0, periods


def response_rows(runs, earliest, stop):
    """(f0, start, periods, h3_min_mv) for each (f0, path), sorted by frequency."""
    frequencies = [f0 for f0, _ in runs]
    if len(runs) < 2 or len(set(frequencies)) != len(frequencies):
        raise MeasureError("the response needs two or more runs at distinct frequencies")
    rows = []
    for f0, path in sorted(runs):
        table = read_table(path, ("time", *PINS))
        start, periods = whole_window(f0, earliest, stop)
        rows.append((f0, start, periods, h3_min_mv(table, f0, start, stop)))
    return rows


def label(f0):
    return f"{f0 / 1e9:.1f}".replace(".", "g")


def write_table(path, rows):
    lines = [f"{'f_in_hz':>14}  {'start_s':>14}  {'periods':>7}  {'h3_min_mv':>10}"]
    lines += [f"{f0:14.6e}  {start:14.6e}  {periods:7d}  {h3:10.4f}" for f0, start, periods, h3 in rows]
    Path(path).write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="response.py", description="Least per-pin third harmonic against input frequency.")
    parser.add_argument("runs", nargs="+", type=frequency_file, metavar="FREQ=FILE")
    parser.add_argument("--earliest", type=float, required=True)
    parser.add_argument("--stop", type=float, required=True)
    parser.add_argument("--table", required=True)
    arguments = parser.parse_args(argv)

    try:
        rows = response_rows(arguments.runs, arguments.earliest, arguments.stop)
        write_table(arguments.table, rows)
    except (MeasureError, OSError) as error:
        print(f"response.py: error: {error}", file=sys.stderr)
        return 1

    for f0, _, _, h3 in rows:
        print(f"h3_min_mv_{label(f0)} = {h3:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
