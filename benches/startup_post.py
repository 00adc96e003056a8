"""Settling at reset release and trip point after DONE, from the startup bench."""

import sys

import numpy as np

import measure
from offset_post import REFERENCE_V

COLUMNS = ["v(vdd)", "v(rail)", "v(vref)", "v(flag)", "v(done)", "v(ph0)", "v(ph1)", "v(xana.clkc)",
           "v(xana.inp)", "v(xana.inn)", "v(xana.tap)", "v(xana.xmux.refn)"]
RELEASE_S = 150e-9
PERIOD_S = 2.5e-9


def period_average(time, values, start, stop):
    """Mean of a waveform over start to stop, by the trapezoid rule on the simulator's own steps."""
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise measure.MeasureError(f"no time steps between {start * 1e9:.2f} and {stop * 1e9:.2f} ns")
    return np.trapezoid(values[inside], time[inside]) / (time[inside][-1] - time[inside][0])


def figures(table):
    time = table["time"]
    vdd = table["v(vdd)"][-1]
    clock = measure.crossings(time, table["v(xana.clkc)"], vdd / 2)
    deciding, judged = clock[:-1], clock[1:]

    # every node that sets a trip point, over the last clock period ahead of reset release
    # The kickback ripples INP and INN by several mV within a period, so each node is averaged.
    stop = clock[clock < RELEASE_S][-1]
    start = stop - PERIOD_S
    tap_error = period_average(time, table["v(xana.tap)"] - table["v(rail)"] / 2, start, stop)
    # INN's normal-mode reference REFN copies TAP's network from VREF, and must be settled as well
    refn_error = period_average(time, table["v(xana.xmux.refn)"], start, stop) - REFERENCE_V
    input_error = period_average(time, table["v(xana.inp)"] - table["v(xana.inn)"], start, stop)
    settle = max(abs(tap_error), abs(refn_error), abs(input_error))

    # trip point after DONE, at the comparator input and on the rail
    done = measure.rising_once(time, table["v(done)"], vdd / 2, "DONE")
    search = (measure.sample(time, table["v(ph1)"], deciding) > 0.5) & (deciding > done)
    if np.count_nonzero(search) < 16:
        raise measure.MeasureError(f"the search after DONE holds {np.count_nonzero(search)} decisions")
    positive = measure.sample(time, table["v(flag)"], judged[search]) < vdd / 2
    overdrive = measure.sample(time, table["v(xana.inp)"] - table["v(xana.inn)"], deciding[search])
    rail = measure.sample(time, table["v(rail)"], deciding[search]) / 2 - REFERENCE_V
    # read through any overlap, which the spread figures then show
    trip, width = measure.trip_point(overdrive, positive, np.inf)
    trip_rail, width_rail = measure.trip_point(rail, positive, np.inf)
    return {
        "settle_mv": f"{settle * 1e3:.3f}",
        "tap_error_mv": f"{tap_error * 1e3:.3f}",
        "refn_error_mv": f"{refn_error * 1e3:.3f}",
        "input_error_mv": f"{input_error * 1e3:.3f}",
        "trip_mv": f"{abs(trip) * 1e3:.3f}",
        "trip_rail_mv": f"{abs(trip_rail) * 1e3:.3f}",
        "spread_mv": f"{max(0.0, -width) * 1e3:.3f}",
        "spread_rail_mv": f"{max(0.0, -width_rail) * 1e3:.3f}",
        "done_ns": f"{done * 1e9:.2f}",
    }


if __name__ == "__main__":
    sys.exit(measure.post("startup", "startup.txt", COLUMNS, figures))
