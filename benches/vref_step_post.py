"""Time for the threshold to follow a step of VREF within 1 mV, from the vref_step bench."""

import sys

import numpy as np

import measure

COLUMNS = ["v(clkc)", "v(vref_step)", "v(vref_final)", "v(inn_step)", "v(inn_final)"]
STEP_S = 20e-9
STEP_V = 0.0425
WITHIN_V = 1e-3
PERIOD_S = 2.5e-9


def settling_time(time, lag, edges, step, within):
    """Time from the step until the lag, averaged over each clock period, stays within the bound."""
    starts = edges[:-1]
    stops = edges[1:]
    after = starts >= step
    if np.count_nonzero(after) < 20:
        raise measure.MeasureError(f"only {np.count_nonzero(after)} clock periods after the step")
    averages = []
    for start, stop in zip(starts[after], stops[after]):
        inside = (time >= start) & (time <= stop)
        if np.count_nonzero(inside) < 2:
            raise measure.MeasureError(f"no time steps between {start * 1e9:.2f} and {stop * 1e9:.2f} ns")
        averages.append(np.trapezoid(lag[inside], time[inside]) / (time[inside][-1] - time[inside][0]))
    averages = np.array(averages)
    outside = np.nonzero(np.abs(averages) > within)[0]
    if len(outside) == 0:
        raise measure.MeasureError("the lag is within the bound in the first period after the step")
    if outside[-1] >= len(averages) - 4:
        raise measure.MeasureError(f"the lag is still {averages[-1] * 1e3:.2f} mV at the end of the run")
    return stops[after][outside[-1]] - step, averages[0]


def figures(table):
    time = table["time"]
    vdd = np.max(table["v(clkc)"])
    edges = measure.crossings(time, table["v(clkc)"], vdd / 2)

    # the threshold on RAIL/2 follows INN, so its lag is INN against the copy that sits at the final VREF
    final = measure.sample(time, table["v(vref_step)"] - table["v(vref_final)"], [time[-1]])[0]
    if abs(final) > 0.1e-3:
        raise measure.MeasureError(f"VREF ends {final * 1e3:.3f} mV from its final level")
    step = measure.sample(time, table["v(vref_final)"] - table["v(vref_step)"], [STEP_S - PERIOD_S])[0]
    if abs(step - STEP_V) > 2e-3:
        raise measure.MeasureError(f"the step of VREF is {step * 1e3:.1f} mV, not {STEP_V * 1e3:.1f} mV")
    lag = table["v(inn_step)"] - table["v(inn_final)"]
    settle, first = settling_time(time, lag, edges, STEP_S, WITHIN_V)
    return {
        "settle_ns": f"{settle * 1e9:.1f}",
        "first_lag_mv": f"{first * 1e3:.2f}",
    }


if __name__ == "__main__":
    sys.exit(measure.post("vref_step", "vref_step.txt", COLUMNS, figures))
