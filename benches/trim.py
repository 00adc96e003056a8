"""Trip point of every trim code, read through the calibration path."""

import sys
import time
from pathlib import Path

import numpy as np

import measure
from spice import Spice, SpiceError, signoff_environment

COMMON_MODE_V = 0.85
RAIL_V = 1.8
PERIOD_S = 2.5e-9
CLOCK_DELAY_S = 0.2e-9
READ_AFTER_EDGE_S = 1.15e-9
FLAG_AFTER_EDGE_S = 2.2e-9
# the search drops three decisions after a code change; one more lets VREF's own kick level,
# behind 1 kOhm and both hold capacitors, follow the code
SETTLING_CYCLES = 4
# VREF and both inputs come to their kick level from the operating point
WARM_UP_CYCLES = 20
HORIZON = "100u"
RESOLUTION_V = 0.05e-3
FIRST_BRACKET_V = 100e-3
BRACKET_V = 1.0e-3
LSB_GUESS_V = 1.6e-3

DECK = Path(__file__).with_name("trim.sp")


class TrimBench:
    """Bisection of the trip point in one running transient, one decision a cycle.

    Both inputs sit on VREF through the mux's calibration switches, and the input is a pair of
    sources in series with the core's pins. Codes and input are changed with alter late in each reset phase,
    so the core keeps the periodic state that the search sees.
    """

    def __init__(self, spice, vdd):
        self.spice = spice
        self.vdd = vdd
        self.cycle = 0
        self.undecided = 0

    def step(self, check=True):
        """Run one decision, read the core at the end of evaluation and FLAG in the next reset phase."""
        edge = CLOCK_DELAY_S + self.cycle * PERIOD_S
        self.cycle += 1
        if not check:
            self.spice.run_until(edge + FLAG_AFTER_EDGE_S, "20p", HORIZON)
            return None
        self.spice.run_until(edge + READ_AFTER_EDGE_S, "20p", HORIZON)
        outp, outn = self.spice.last("v(outp)"), self.spice.last("v(outn)")
        if outp == outn or max(outp, outn) > self.vdd / 2 and min(outp, outn) > self.vdd / 2:
            raise measure.MeasureError(f"the core outputs sit at {outp:.3f} V and {outn:.3f} V in cycle {self.cycle}")
        positive = outp > outn
        self.spice.run_until(edge + FLAG_AFTER_EDGE_S, "20p", HORIZON)

        # within microvolts of the trip point the latch may still be resolving at the read-out,
        # so the larger output decides and FLAG, which then holds its last state, is not compared
        if max(outp, outn) < self.vdd / 2:
            self.undecided += 1
            return positive
        flag = self.spice.last("v(flag)")
        if (flag > self.vdd / 2) == positive or self.vdd * 0.2 < flag < self.vdd * 0.8:
            raise measure.MeasureError(f"FLAG at {flag:.3f} V disagrees with the core in cycle {self.cycle}")
        return positive

    def set_code(self, code, half=False, negative=None):
        magnitude = abs(code)
        negative = code < 0 if negative is None else negative
        self.spice.command(f"alter vsign dc = {self.vdd if negative else 0}")
        self.spice.command(f"alter vhalf dc = {self.vdd if half else 0}")
        for bit in range(5):
            self.spice.command(f"alter vmag{bit} dc = {self.vdd if magnitude >> bit & 1 else 0}")

        # let the trim gates and their filtered reference settle
        for _ in range(SETTLING_CYCLES):
            self.step()

    def decide(self, differential):
        """True where the comparator reads INP above INN, so FLAG stays low."""
        self.spice.command(f"alter vinp dc = {differential / 2:.9f}")
        self.spice.command(f"alter vinn dc = {-differential / 2:.9f}")
        return self.step()

    def sweep(self):
        """Trip points of codes -31 to +31, each bisection started from the last trip point."""
        trips = []
        for _ in range(WARM_UP_CYCLES):
            self.step(check=False)
        for code in range(-31, 32):
            self.set_code(code)
            if not trips:
                low, high = -FIRST_BRACKET_V, FIRST_BRACKET_V
            else:
                step = trips[-1] - trips[-2] if len(trips) > 1 else -LSB_GUESS_V
                guess = trips[-1] + step
                low, high = guess - BRACKET_V, guess + BRACKET_V
            trip, _ = measure.bisect(self.decide, low, high, RESOLUTION_V)
            trips.append(trip)
            print(f"trim: code {code:+d} trips at {trip * 1e3:+.3f} mV", file=sys.stderr)
        return np.array(trips)

    def half_shifts(self, zero, lsb):
        """Shift of the trip point at code zero with HALF on, in LSB, for either SIGN.

        The half branch sits opposite SIGN's magnitude side, so with SIGN 0 it must raise the trip
        point and with SIGN 1 lower it; a shift the wrong way counts as negative.
        """
        shifts = []
        for negative in (False, True):
            self.set_code(0, half=True, negative=negative)
            trip, _ = measure.bisect(self.decide, zero - BRACKET_V, zero + BRACKET_V, RESOLUTION_V)
            shifts.append((zero - trip if negative else trip - zero) / lsb)
            print(f"trim: HALF with SIGN {int(negative)} trips at {trip * 1e3:+.3f} mV", file=sys.stderr)
        return shifts


def main():
    try:
        folder, header, netlist, vdd = signoff_environment()
    except SpiceError as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    deck = folder / "trim.sp"
    deck.write_text(DECK.read_text().format(header=header, netlist=netlist, vdd=vdd, common=COMMON_MODE_V,
                                            rail=RAIL_V, delay=CLOCK_DELAY_S * 1e9, period=PERIOD_S * 1e9))

    started = time.process_time()
    try:
        spice = Spice()
        spice.load(deck)
        bench = TrimBench(spice, vdd)
        trips = bench.sweep()
        trim_range, step, wrong = measure.trim_figures(trips)
        lsb = (trips[0] - trips[-1]) / 62
        half = bench.half_shifts(trips[31], lsb)
    except (SpiceError, measure.MeasureError) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    np.savetxt(folder / "trim_trips.txt", np.column_stack([np.arange(-31, 32), trips * 1e3]),
               fmt=["%d", "%.4f"], header="code trip_mv")

    print(f"range_mv = {trim_range * 1e3:.3f}")
    print(f"max_step_mv = {step * 1e3:.3f}")
    print(f"nonmonotonic_steps = {wrong}")
    print(f"lsb_mv = {lsb * 1e3:.4f}")
    print(f"trip_code_m31_mv = {trips[0] * 1e3:.3f}")
    print(f"trip_code_0_mv = {trips[31] * 1e3:.3f}")
    print(f"trip_code_p31_mv = {trips[-1] * 1e3:.3f}")
    print(f"half_lsb = {min(half, key=lambda shift: -abs(shift - 0.5)):.3f}")
    print("ngspice_runs = 1")
    print(f"restarts = {spice.restarts}")
    print(f"decisions = {bench.cycle}")
    print(f"unresolved_at_readout = {bench.undecided}")
    print(f"trim: one transient, {spice.restarts} restarts, {bench.cycle} decisions in {time.process_time() - started:.1f} s of CPU", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
