"""Clock to FLAG delay of the delay bench."""

import os
import sys
from pathlib import Path

import numpy as np

import measure

COLUMNS = ["v(vdd)", "v(clkc)", "v(inp)", "v(inn)", "v(outp)", "v(outn)", "v(flag)"]
PERIOD_S = 2.5e-9
SETTLING_EDGES = 2


def delays(table):
    """Worst clock-to-FLAG and clock-to-core delays of one run, in seconds.

    The input sign alternates every cycle, so FLAG must toggle after every
    edge. A cycle whose FLAG does not follow its input fails the run.
    """
    time = table["time"]
    vdd = table["v(vdd)"][-1]
    clock = measure.crossings(time, table["v(clkc)"], vdd / 2)[SETTLING_EDGES:]
    clock = clock[clock + PERIOD_S < time[-1]]
    if clock.size < 4:
        raise measure.MeasureError(f"only {clock.size} clock edges to judge")
    overdrive = measure.sample(time, table["v(inp)"] - table["v(inn)"], clock)
    flags = measure.sample(time, table["v(flag)"], clock + PERIOD_S * 0.99) > vdd / 2
    errors, _ = measure.judge_decisions(overdrive, flags, 0.0)
    if errors:
        raise measure.MeasureError(f"{errors} of {clock.size} decisions went the wrong way")
    flag_edges = np.sort(np.concatenate([
        measure.crossings(time, table["v(flag)"], vdd / 2, rising=True),
        measure.crossings(time, table["v(flag)"], vdd / 2, rising=False)]))
    core_edges = np.sort(np.concatenate([
        measure.crossings(time, table["v(outp)"], vdd / 2),
        measure.crossings(time, table["v(outn)"], vdd / 2)]))
    flag_delay = measure.clock_to_output(clock, flag_edges, PERIOD_S)
    core_delay = measure.clock_to_output(clock, core_edges, PERIOD_S)
    if flag_delay.size != clock.size or core_delay.size != clock.size:
        raise measure.MeasureError("an edge has no output crossing within its cycle")
    return flag_delay.max(), core_delay.max()


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    status = 0
    for label, name in (("5mv", "delay_ns"), ("1mv", "delay_1mv_ns")):
        try:
            flag_delay, core_delay = delays(measure.read_table(folder / f"delay_{label}.txt", COLUMNS))
        except measure.MeasureError as error:
            print(f"delay at {label}: {error}", file=sys.stderr)
            status = 1
            continue
        print(f"{name} = {flag_delay * 1e9:.4f}")
        print(f"core_delay_{label}_ns = {core_delay * 1e9:.4f}")
    return status


if __name__ == "__main__":
    sys.exit(main())
