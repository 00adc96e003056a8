"""Pre-trim read-out of the stub bench: the comparator input against its known value."""

import sys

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


def figures(table):
    reading, high_flags = read_out(table)
    return {
        "input_mv": f"{reading * 1e3:.3f}",
        "input_error_mv": f"{(reading - HELD_V) * 1e3:.3f}",
        "high_flags": high_flags,
    }


if __name__ == "__main__":
    sys.exit(measure.post("stub", "stub.txt", COLUMNS, figures))
