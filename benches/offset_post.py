"""Trip points of the offset bench, before and after calibration."""

import sys

import numpy as np

import measure

COLUMNS = ["v(vdd)", "v(rail)", "v(flag)", "v(ph0)", "v(ph1)", "v(xana.clkc)", "v(xana.inp)", "v(xana.inn)"]
REFERENCE_V = 0.85
# inputs drift by up to about 0.12 mV between trials as TAP and the branches settle
OVERLAP_V = 0.2e-3
# ten bits of the rail code, two decisions each
SEARCH_DECISIONS = 20


def trip_points(table):
    """Trip points of the pre-trim and post-trim searches, at the comparator input and on the rail."""
    time = table["time"]
    vdd = table["v(vdd)"][-1]
    clock = measure.crossings(time, table["v(xana.clkc)"], vdd / 2)
    deciding, judged = clock[:-1], clock[1:]
    phase = (measure.sample(time, table["v(ph0)"], deciding) > 0.5) + 2 * (measure.sample(time, table["v(ph1)"], deciding) > 0.5)
    positive = measure.sample(time, table["v(flag)"], judged) < vdd / 2
    overdrive = measure.sample(time, table["v(xana.inp)"] - table["v(xana.inn)"], deciding)
    rail = measure.sample(time, table["v(rail)"], deciding) / 2 - REFERENCE_V
    figures = {}
    for number, name in ((1, "pretrim"), (2, "residual")):
        inside = phase == number
        # The first decision of a search is taken as its first rail code lands: the rail is sampled
        # after the step while the comparator still decided on the input before it. For the pre-trim
        # search it is also still decided with the residual search's trim code, before the stub's
        # code zero reaches the core, so both figures leave it out.
        if inside.any():
            inside[np.argmax(inside)] = False
        if np.count_nonzero(inside) < SEARCH_DECISIONS - 1:
            raise measure.MeasureError(f"the {name} search holds {np.count_nonzero(inside)} decisions after its first")
        figures[name] = measure.trip_point(overdrive[inside], positive[inside], OVERLAP_V)[0]
        figures[name + "_rail"] = measure.trip_point(rail[inside], positive[inside], OVERLAP_V)[0]
    return figures


def figures(table):
    points = trip_points(table)
    return {
        "pretrim_mv": f"{points['pretrim'] * 1e3:.3f}",
        "residual_mv": f"{abs(points['residual']) * 1e3:.3f}",
        "pretrim_rail_mv": f"{points['pretrim_rail'] * 1e3:.3f}",
        "residual_rail_mv": f"{abs(points['residual_rail']) * 1e3:.3f}",
    }


if __name__ == "__main__":
    sys.exit(measure.post("offset", "offset.txt", COLUMNS, figures))
