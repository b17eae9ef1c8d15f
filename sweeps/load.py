#!/usr/bin/env python3
# =============================================================================
# load.py  chain figures per LO-line load
# =============================================================================

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
from measure import PINS, MeasureError, h3_min_mv, hrr_min_db, keyed_file, quad_error_deg, read_table  # noqa: E402

TABLE   = "load_table.dat"
COLUMNS = ("c_line_ff", "h3_min_mv", "hrr_min_db", "quad_error_deg")


def load_file(text):
    """C=FILE, with the line capacitance in fF."""
    return keyed_file(text, "C", "capacitance in fF")


def load_rows(runs, f0, start, stop):
    """(c_line_ff, h3_min_mv, hrr_min_db, quad_error_deg) for each (fF, path), by capacitance."""
    loads = [capacitance for capacitance, _ in runs]
    if len(runs) < 2 or len(set(loads)) != len(loads):
        raise MeasureError("the load sweep needs two or more runs at distinct capacitances")
    return [(capacitance, *chain_row(path, f0, start, stop)) for capacitance, path in sorted(runs)]


def chain_row(path, f0, start, stop):
    """(h3_min_mv, hrr_min_db, quad_error_deg) of one chain table."""
    table = read_table(path, ("time", *PINS))
    return (h3_min_mv(table, f0, start, stop),
            hrr_min_db(table, f0, start, stop),
            quad_error_deg(table, f0, start, stop))


def label(capacitance):
    return f"{capacitance:g}f".replace(".", "p")


def write_table(path, rows, columns=COLUMNS):
    lines = ["  ".join(f"{name:>14}" for name in columns)]
    lines += ["  ".join(f"{value:14.6f}" for value in row) for row in rows]
    Path(path).write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="load.py", description="Chain figures against LO-line capacitance.")
    parser.add_argument("runs", nargs="+", type=load_file, metavar="C=FILE")
    parser.add_argument("--f0", type=float, required=True)
    parser.add_argument("--start", type=float, required=True)
    parser.add_argument("--stop", type=float, required=True)
    parser.add_argument("--table", required=True)
    arguments = parser.parse_args(argv)

    try:
        rows = load_rows(arguments.runs, arguments.f0, arguments.start, arguments.stop)
        write_table(arguments.table, rows)
    except (MeasureError, OSError) as error:
        print(f"load.py: error: {error}", file=sys.stderr)
        return 1

    for capacitance, *figures in rows:
        for name, value in zip(COLUMNS[1:], figures):
            print(f"{name}_{label(capacitance)} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
