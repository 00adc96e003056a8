"""Waveform measurements for the foyer-trip benches."""

import os
import sys
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    """A waveform or result that cannot give a trustworthy figure."""


def read_table(path, names):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two data rows")
    header = [word.lower() for word in lines[0].split()]
    if header[0] != "time":
        raise MeasureError(f"{path}: the first column is {header[0]!r}, not time")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(header):
            raise MeasureError(f"{path}:{number}: {len(words)} columns, the header has {len(header)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: {error}") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not finite")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise MeasureError(f"{path}: time does not increase")
    table = {"time": data[:, 0]}
    for name in names:
        key = name.lower()
        if key not in header:
            raise MeasureError(f"{path}: no column {name}")
        table[name] = data[:, header.index(key)]
    return table


def crossings(time, values, level, rising=True):
    """Times where values cross level in the given direction, by linear interpolation."""
    values = np.asarray(values, dtype=float)
    below = values < level
    if rising:
        index = np.nonzero(below[:-1] & ~below[1:])[0]
    else:
        index = np.nonzero(~below[:-1] & below[1:])[0]
    start, stop = values[index], values[index + 1]
    share = (level - start) / (stop - start)
    return time[index] + share * (time[index + 1] - time[index])


def rising_once(time, values, level, name):
    """The time of the one rising crossing of a signal that must rise exactly once."""
    edges = crossings(time, values, level)
    if edges.size != 1:
        raise MeasureError(f"{name} rose {edges.size} times, not once")
    return edges[0]


def sample(time, values, at):
    """Values at the given times, by linear interpolation."""
    at = np.asarray(at, dtype=float)
    if at.size and (at.min() < time[0] or at.max() > time[-1]):
        raise MeasureError("a sample time lies outside the waveform")
    return np.interp(at, time, values)


def first_after(events, start):
    """The first event at or after start, or None."""
    later = events[events >= start]
    return later[0] if later.size else None


def edges_between(edges, start, stop):
    """How many edges lie in (start, stop]."""
    return int(np.count_nonzero((edges > start) & (edges <= stop)))


def judge_decisions(overdrive, flag_after, threshold):
    """Count wrong flags among decisions whose overdrive exceeds the threshold.

    overdrive is INP - INN at each deciding edge; flag_after is FLAG one clock
    later. FLAG must be high exactly where INN > INP.
    """
    overdrive = np.asarray(overdrive, dtype=float)
    flag_after = np.asarray(flag_after, dtype=bool)
    if overdrive.shape != flag_after.shape:
        raise MeasureError("overdrive and flags differ in length")
    counted = np.abs(overdrive) > threshold
    wrong = counted & (flag_after != (overdrive < 0))
    return int(np.count_nonzero(wrong)), int(np.count_nonzero(counted))


def clock_to_output(clock_edges, output_edges, period):
    """Delay from each clock edge to the first output edge within one period after it."""
    delays = []
    for edge in clock_edges:
        after = first_after(output_edges, edge)
        if after is not None and after - edge < period:
            delays.append(after - edge)
    return np.array(delays)


def trip_point(values, positive, overlap=0.0):
    """Trip point from a set of trials: the middle of the bracket between the two decisions.

    positive[i] is True where the comparator read values[i] as above its trip
    point. Every positive trial must lie above every negative one, or below it
    by no more than overlap, which allows for inputs sampled at slightly
    different kickback states. Returns the trip point and the bracket width,
    negative where the trials overlap.
    """
    values = np.asarray(values, dtype=float)
    positive = np.asarray(positive, dtype=bool)
    if not positive.any() or positive.all():
        raise MeasureError("the trials do not bracket the trip point")
    low, high = values[~positive].max(), values[positive].min()
    if low - high > overlap:
        raise MeasureError(f"the decisions are not monotonic: negative at {low:.6g}, positive at {high:.6g}")
    return 0.5 * (low + high), high - low


def bisect(decide, low, high, resolution, widen=8, limit=40):
    """Find where decide turns True between low and high, to the given bracket width.

    The bracket is widened by doubling, at most widen times, until decide(low)
    is False and decide(high) is True. Returns the middle of the last bracket
    and the number of decisions taken.
    """
    calls = 0

    def ask(value):
        nonlocal calls
        calls += 1
        return bool(decide(value))

    for _ in range(widen + 1):
        if not ask(low):
            break
        low -= high - low
    else:
        raise MeasureError("the low end of the bracket never read negative")
    for _ in range(widen + 1):
        if ask(high):
            break
        high += high - low
    else:
        raise MeasureError("the high end of the bracket never read positive")
    for _ in range(limit):
        if high - low <= resolution:
            return 0.5 * (low + high), calls
        middle = 0.5 * (low + high)
        if ask(middle):
            high = middle
        else:
            low = middle
    raise MeasureError("the bisection did not reach its resolution")


def trim_figures(trips):
    """Range, largest step and wrong-way steps of the trip points of codes -31 to +31.

    A positive code adds current on the DIP side, which the comparator reads as
    a higher INP, so the trip point must fall as the code rises.
    """
    trips = np.asarray(trips, dtype=float)
    if trips.shape != (63,):
        raise MeasureError(f"{trips.size} trip points, not 63")
    if not np.all(np.isfinite(trips)):
        raise MeasureError("a trip point is missing")
    zero = trips[31]
    trim_range = min(abs(trips[0] - zero), abs(trips[62] - zero))
    steps = np.diff(trips)
    return trim_range, float(np.abs(steps).max()), int(np.count_nonzero(steps > 0))


def post(bench, filename, columns, figures):
    """Read a bench's waveform file from its run folder and print its figures.

    figures takes the table and returns the printed figures by name. A
    measurement error is reported and gives exit status 1.
    """
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        values = figures(read_table(folder / filename, columns))
    except MeasureError as error:
        print(f"{bench}: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value}")
    return 0
