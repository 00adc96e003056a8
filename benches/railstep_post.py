"""Flags after the rail steps of the railstep bench."""

import sys

import numpy as np

import measure

COLUMNS = ["v(vdd)", "v(rail)", "v(flag)", "v(xana.clkc)", "v(xana.inp)", "v(xana.inn)", "v(xana.tap)"]
PERIOD_S = 2.5e-9
REFERENCE_V = 0.85
# step ends and the rail level after each
STEPS = [(23.25e-9, 1.69), (83.25e-9, 1.80), (143.25e-9, 1.68)]
FIRST_JUDGED_S = 8e-9


def figures(table):
    """Wrong flags from one clock after each step's end, and the latest settling of INP."""
    time = table["time"]
    vdd = table["v(vdd)"][-1]
    clock = measure.crossings(time, table["v(xana.clkc)"], vdd / 2)
    deciding, judged = clock[:-1], clock[1:]
    flags = measure.sample(time, table["v(flag)"], judged) > vdd / 2

    # the rail level each decision should see
    expected = np.full(deciding.shape, 1.98)
    excused = deciding < FIRST_JUDGED_S
    for end, level in STEPS:
        expected[deciding > end] = level
        excused |= (deciding > end - PERIOD_S) & (deciding < end + PERIOD_S)
    droop = expected / 2 < REFERENCE_V
    wrong = (flags != droop) & ~excused
    if np.count_nonzero(~excused) < 60:
        raise measure.MeasureError(f"only {np.count_nonzero(~excused)} decisions judged")

    # INP against RAIL/2 at each judged edge
    error = measure.sample(time, table["v(xana.inp)"] - table["v(rail)"] / 2, deciding)
    return {
        "wrong_flags": int(np.count_nonzero(wrong)),
        "decisions_judged": int(np.count_nonzero(~excused)),
        "inp_error_mv": f"{np.abs(error[~excused]).max() * 1e3:.3f}",
    }


if __name__ == "__main__":
    sys.exit(measure.post("railstep", "railstep.txt", COLUMNS, figures))
