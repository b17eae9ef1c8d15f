#!/usr/bin/env python3
# =============================================================================
# coil.py  chain figures per coil capacitance
# =============================================================================

import argparse
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
from measure import MeasureError  # noqa: E402
from load import chain_row, write_table  # noqa: E402

COILS   = ("tank", "trap")
TABLE   = "coil_table.dat"
COLUMNS = ("coil", "scale_pct", "h3_min_mv", "hrr_min_db", "quad_error_deg")


def coil_file(text):
    """COIL:PERCENT=FILE, the coil's capacitance in percent of its estimate, as (coil, percent, path)."""
    key, separator, path = text.partition("=")
    coil, colon, number = key.partition(":")
    try:
        percent = float(number)
    except ValueError:
        percent = math.nan
    if coil not in COILS or not colon or not separator or not path or not (math.isfinite(percent) and percent >= 0):
        raise argparse.ArgumentTypeError(f"expected COIL:PERCENT=FILE with COIL one of {', '.join(COILS)}, got {text!r}")
    return coil, percent, path


def coil_rows(runs, f0, start, stop):
    """(coil index, percent, h3_min_mv, hrr_min_db, quad_error_deg) per run, tank first, by percent."""
    for coil in COILS:
        percents = [percent for name, percent, _ in runs if name == coil]
        if len(percents) < 2 or len(set(percents)) != len(percents):
            raise MeasureError(f"the {coil} coil needs two or more runs at distinct capacitances")
    return [(COILS.index(coil), percent, *chain_row(path, f0, start, stop))
            for coil, percent, path in sorted(runs, key=lambda run: (COILS.index(run[0]), run[1]))]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="coil.py", description="Chain figures against each coil's own capacitance.")
    parser.add_argument("runs", nargs="+", type=coil_file, metavar="COIL:PERCENT=FILE")
    parser.add_argument("--f0", type=float, required=True)
    parser.add_argument("--start", type=float, required=True)
    parser.add_argument("--stop", type=float, required=True)
    parser.add_argument("--table", required=True)
    arguments = parser.parse_args(argv)

    try:
        rows = coil_rows(arguments.runs, arguments.f0, arguments.start, arguments.stop)
        write_table(arguments.table, rows, COLUMNS)
    except (MeasureError, OSError) as error:
        print(f"coil.py: error: {error}", file=sys.stderr)
        return 1

    for coil, percent, *figures in rows:
        for name, value in zip(COLUMNS[2:], figures):
            print(f"{name}_{COILS[coil]}_{percent:g}pct = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
