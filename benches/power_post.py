"""Average power of the slice after DONE."""

import sys

import numpy as np

import measure

COLUMNS = ["v(vdd)", "v(done)", "v(xdut.xana.clkc)", "v(rail_src)", "v(vref_src)", "i(vdd)", "i(vrail)", "i(vref)"]
SUPPLIES = [("v(vdd)", "i(vdd)"), ("v(rail_src)", "i(vrail)"), ("v(vref_src)", "i(vref)")]
SKIPPED_EDGES = 2
CYCLES = 20


def average_power(table):
    """Power drawn from every supply over whole cycles, from the third clock edge after DONE."""
    time = table["time"]
    vdd = table["v(vdd)"][-1]
    done = measure.rising_once(time, table["v(done)"], vdd / 2, "DONE")
    clock = measure.crossings(time, table["v(xdut.xana.clkc)"], vdd / 2)
    after = clock[clock > done]
    if after.size < SKIPPED_EDGES + CYCLES + 1:
        raise measure.MeasureError(f"only {after.size} clock edges after DONE")
    start, stop = after[SKIPPED_EDGES], after[SKIPPED_EDGES + CYCLES]
    inside = (time >= start) & (time <= stop)
    total = 0.0
    for volts, amps in SUPPLIES:
        # a source delivers -v*i in ngspice's sign convention
        energy = np.trapezoid(-table[volts][inside] * table[amps][inside], time[inside])
        total += energy / (time[inside][-1] - time[inside][0])
    return total


if __name__ == "__main__":
    sys.exit(measure.post("power", "power.txt", COLUMNS, lambda table: {"power_mw": f"{average_power(table) * 1e3:.4f}"}))
