"""Pre-trim read-out of the stub bench: the comparator input against its known value."""

import os
import sys
from pathlib import Path

import numpy as np

import measure

COLUMNS = ["v(vdd)", "v(flag)", "v(xana.clkc)", "v(xana.inp)", "v(xana.inn)"]
HELD_V = 10e-3
LAST_EDGES = 8


def read_out(table):
    """INP - INN at the last clock edges, and whether every decision saw INP above INN."""
    time = table["time"]
    vdd = table["v(vdd)"][-1]
    clock = measure.crossings(time, table["v(xana.clkc)"], vdd / 2)
    if clock.size < LAST_EDGES + 1:
        raise measure.MeasureError(f"only {clock.size} clock edges")
    deciding = clock[-LAST_EDGES - 1:-1]
    overdrive = measure.sample(time, table["v(xana.inp)"] - table["v(xana.inn)"], deciding)
    flags = measure.sample(time, table["v(flag)"], clock[-LAST_EDGES:]) > vdd / 2
    return float(np.mean(overdrive)), int(np.count_nonzero(flags))


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        reading, high_flags = read_out(measure.read_table(folder / "stub.txt", COLUMNS))
    except measure.MeasureError as error:
        print(f"stub: {error}", file=sys.stderr)
        return 1
    print(f"input_mv = {reading * 1e3:.3f}")
    print(f"input_error_mv = {(reading - HELD_V) * 1e3:.3f}")
    print(f"high_flags = {high_flags}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
