"""Decision counter of the slice bench."""

import sys

import numpy as np

import measure

COLUMNS = ["v(vdd)", "v(rst_n)", "v(rail)", "v(flag)", "v(done)", "v(xana.clkc)", "v(xana.inp)", "v(xana.inn)"]
OVERDRIVE_V = 4e-3
LEAST_DECISIONS = 40
REFERENCE_V = 0.85
PERIOD_S = 2.5e-9


def judge(table):
    """Figures of one slice run: wrong flags, counted decisions and clocks to DONE."""
    time = table["time"]
    vdd = table["v(vdd)"][-1]
    clock = measure.crossings(time, table["v(xana.clkc)"], vdd / 2)
    release = measure.rising_once(time, table["v(rst_n)"], vdd / 2, "RST_N")
    done = measure.rising_once(time, table["v(done)"], vdd / 2, "DONE")
    done_cycles = measure.edges_between(clock, release, done)

    # judge from the second rising edge after DONE, each flag one clock late
    first = np.nonzero(clock > done)[0]
    if first.size < 2:
        raise measure.MeasureError("fewer than two clock edges after DONE")
    deciding = clock[first[1]:-1]
    judged = clock[first[1] + 1:]
    overdrive = measure.sample(time, table["v(xana.inp)"] - table["v(xana.inn)"], deciding)
    flags = measure.sample(time, table["v(flag)"], judged) > vdd / 2
    errors, checked = measure.judge_decisions(overdrive, flags, OVERDRIVE_V)

    # the same flags against the rail itself, but for the first decision after a rail step
    rail_overdrive = measure.sample(time, table["v(rail)"], deciding) / 2 - REFERENCE_V
    earlier = measure.sample(time, table["v(rail)"], deciding - PERIOD_S) / 2 - REFERENCE_V
    settled = np.abs(rail_overdrive - earlier) < OVERDRIVE_V
    rail_errors, rail_checked = measure.judge_decisions(rail_overdrive[settled], flags[settled], OVERDRIVE_V)
    return {
        "decision_errors": errors,
        "decisions_checked": checked,
        "done_cycles": done_cycles,
        "rail_decision_errors": rail_errors,
        "rail_decisions_checked": rail_checked,
    }


def figures(table):
    """The slice figures, refused where too few decisions count."""
    values = judge(table)
    if values["decisions_checked"] < LEAST_DECISIONS:
        raise measure.MeasureError(f"only {values['decisions_checked']} decisions beyond 4 mV, fewer than {LEAST_DECISIONS}")
    return values


if __name__ == "__main__":
    sys.exit(measure.post("slice", "slice.txt", COLUMNS, figures))
