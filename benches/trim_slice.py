"""Trip point of every trim code on the rail, through the slice's own input networks."""

import sys
import time
from pathlib import Path

import numpy as np

import measure
from spice import Spice, SpiceError, signoff_environment

DECK = Path(__file__).with_name("trim_slice.sp")
TOP = Path(__file__).resolve().parent.parent / "spice" / "foyer_trip.spice"
COMMON_MODE_V = 0.85
THRESHOLD_V = 1.70
PERIOD_S = 2.5e-9
CLOCK_DELAY_S = 0.2e-9
INPUT_BEFORE_EDGE_S = 50e-12
READ_AFTER_EDGE_S = 1.15e-9
RAIL_AFTER_EDGE_S = 1.2e-9
HORIZON = "100u"
# a 50 ps step limit reads the trip points of 20 ps within the resolution at half the CPU time
TIME_STEP = "50p"
RESOLUTION_V = 0.05e-3
COARSE_RESOLUTION_V = 1e-3
FIRST_BRACKET_V = 100e-3
BRACKET_V = 0.3e-3
LSB_GUESS_V = 2.2e-3

# TAP and REFN carry the pair's average kickback through about 34 kOhm and 3.6 pF, so a one-code
# change moves the trip point on the rail by a further 0.4 mV with a time constant of about 120 ns.
# At tt the trip point comes within 0.05 mV of its settled value about 90 cycles after the change,
# and ss has the higher R and C.
SETTLING_CYCLES = 100
# the clocked kickback builds up on both networks from the operating point
WARM_UP_CYCLES = 200

# codes -31 to +31 in order, with the half branch alone at either side of code 0
NEGATIVE_HALF = -0.5
POSITIVE_HALF = 0.5
POSITIONS = list(range(-31, 0)) + [NEGATIVE_HALF, 0, POSITIVE_HALF] + list(range(1, 32))


class TrimBench:
    """Bisection of the trip point on the rail in one running transient, one decision a cycle.

    The rail moves early in each reset phase, so INP settles through the mux before the next edge.
    Code changes take effect at the same moment. FLAG of each decision is read just before the
    next edge.
    """

    def __init__(self, spice, vdd, settling=SETTLING_CYCLES, warm_up=WARM_UP_CYCLES):
        self.spice = spice
        self.vdd = vdd
        self.settling = settling
        self.warm_up = warm_up
        self.cycle = 0
        self.trials = 0
        self.undecided = 0
        self.expected_flag = None

    def run_to(self, moment):
        self.spice.run_until(moment, TIME_STEP, HORIZON)

    def edge(self, cycle):
        return CLOCK_DELAY_S + cycle * PERIOD_S

    def check_flag(self):
        """FLAG of the last resolved decision, which holds until the next one."""
        if self.expected_flag is None:
            return
        flag = self.spice.last("v(flag)")
        if (flag > self.vdd / 2) != self.expected_flag or self.vdd * 0.2 < flag < self.vdd * 0.8:
            raise measure.MeasureError(f"FLAG at {flag:.3f} V disagrees with the core in cycle {self.cycle}")
        self.expected_flag = None

    def step(self):
        """Run one decision and stop in the next reset phase, where the next input is set."""
        edge = self.edge(self.cycle)
        self.cycle += 1
        self.run_to(edge - INPUT_BEFORE_EDGE_S)
        self.check_flag()
        self.run_to(edge + READ_AFTER_EDGE_S)
        outp, outn = self.spice.last("v(xana.outp)"), self.spice.last("v(xana.outn)")
        if outp == outn or min(outp, outn) > self.vdd / 2:
            raise measure.MeasureError(f"the core outputs sit at {outp:.3f} V and {outn:.3f} V in cycle {self.cycle}")
        positive = outp > outn

        # within microvolts of the trip point the latch may still be resolving at the read-out,
        # so the larger output decides and FLAG is not compared
        if max(outp, outn) < self.vdd / 2:
            self.undecided += 1
        else:
            self.expected_flag = not positive
        self.run_to(edge + RAIL_AFTER_EDGE_S)
        return positive

    def idle(self, cycles):
        """Run whole cycles without a decision, as the networks settle."""
        if cycles <= 0:
            return
        self.run_to(self.edge(self.cycle) - INPUT_BEFORE_EDGE_S)
        self.check_flag()
        self.cycle += cycles
        self.run_to(self.edge(self.cycle - 1) + RAIL_AFTER_EDGE_S)

    def finish(self):
        """Check FLAG of the last decision."""
        self.run_to(self.edge(self.cycle) - INPUT_BEFORE_EDGE_S)
        self.check_flag()

    def set_rail(self, rail_half):
        self.spice.command(f"alter vrail dc = {2 * (COMMON_MODE_V + rail_half):.9f}")

    def set_code(self, position):
        """Code at a sweep position: a whole code, or the half branch alone.

        The half branch sits on the side opposite to SIGN's magnitude side, so SIGN 1 with HALF
        alone is half a positive code.
        """
        half = position != int(position)
        magnitude = 0 if half else abs(int(position))
        negative = position > 0 if half else position < 0
        self.spice.command(f"alter vsign dc = {self.vdd if negative else 0}")
        self.spice.command(f"alter vhalf dc = {self.vdd if half else 0}")
        for bit in range(5):
            self.spice.command(f"alter vmag{bit} dc = {self.vdd if magnitude >> bit & 1 else 0}")

    def decide(self, rail_half):
        """True where the comparator reads RAIL/2 above the reference, so FLAG stays low."""
        self.set_rail(rail_half)
        self.trials += 1
        return self.step()

    def sweep(self):
        """Trip points on the rail at every position, each bisection started around the expected trip point.

        The rail waits at the expected trip point while the networks settle, so the decisions there
        keep the kickback of operation near the trip point.
        """
        trips = []
        for index, position in enumerate(POSITIONS):
            self.set_code(position)
            if index == 0:
                self.set_rail(0.0)
                self.idle(self.warm_up)
                guess, _ = measure.bisect(self.decide, -FIRST_BRACKET_V, FIRST_BRACKET_V, COARSE_RESOLUTION_V, widen=12)
            else:
                if index > 1:
                    slope = (trips[-1] - trips[-2]) / (POSITIONS[index - 1] - POSITIONS[index - 2])
                else:
                    slope = -LSB_GUESS_V
                guess = trips[-1] + slope * (position - POSITIONS[index - 1])
            self.set_rail(guess)
            self.idle(self.settling)
            trip, _ = measure.bisect(self.decide, guess - BRACKET_V, guess + BRACKET_V, RESOLUTION_V, widen=12)
            trips.append(trip)
            print(f"trim_slice: {describe(position)} trips at {trip * 1e3:+.3f} mV on RAIL/2 in cycle {self.cycle}", file=sys.stderr)
        self.finish()
        return dict(zip(POSITIONS, trips))


def describe(position):
    if position == NEGATIVE_HALF:
        return "HALF with SIGN 0"
    if position == POSITIVE_HALF:
        return "HALF with SIGN 1"
    return f"code {position:+d}"


def figures(trips):
    """Printed figures from the trip points of every sweep position."""
    codes = np.array([trips[code] for code in range(-31, 32)])
    trim_range, step, wrong = measure.trim_figures(codes)
    lsb = (codes[0] - codes[-1]) / 62
    if lsb <= 0:
        raise measure.MeasureError(f"the trip point rises from code -31 to +31 by {-lsb * 62e3:.3f} mV")
    # HALF with SIGN 0 is half a negative code and must raise the trip point, with SIGN 1 lower it;
    # a shift the wrong way counts as negative
    zero = trips[0]
    shifts = [(trips[NEGATIVE_HALF] - zero) / lsb, (zero - trips[POSITIVE_HALF]) / lsb]
    return codes, {
        "range_mv": f"{trim_range * 1e3:.3f}",
        "max_step_mv": f"{step * 1e3:.3f}",
        "nonmonotonic_steps": f"{wrong}",
        "lsb_mv": f"{lsb * 1e3:.4f}",
        "half_lsb": f"{max(shifts, key=lambda shift: abs(shift - 0.5)):.3f}",
        "half_lsb_sign0": f"{shifts[0]:.3f}",
        "half_lsb_sign1": f"{shifts[1]:.3f}",
    }


def main():
    try:
        folder, header, netlist, vdd = signoff_environment()
    except SpiceError as error:
        print(f"trim_slice: {error}", file=sys.stderr)
        return 1
    for path in (header, netlist, TOP):
        if not Path(path).is_file():
            print(f"trim_slice: {path}: no such file", file=sys.stderr)
            return 1
    deck = folder / "trim_slice.sp"
    deck.write_text(DECK.read_text().format(header=header, netlist=netlist, top=TOP, vdd=vdd, common=COMMON_MODE_V,
                                            rail=THRESHOLD_V, delay=CLOCK_DELAY_S * 1e9, period=PERIOD_S * 1e9))

    started = time.process_time()
    try:
        spice = Spice()
        spice.load(deck)
        bench = TrimBench(spice, vdd)
        trips = bench.sweep()
        codes, printed = figures(trips)
    except (SpiceError, measure.MeasureError) as error:
        print(f"trim_slice: {error}", file=sys.stderr)
        return 1
    np.savetxt(folder / "trim_slice_trips.txt", np.column_stack([np.arange(-31, 32), codes * 1e3]),
               fmt=["%d", "%.4f"], header="code trip_mv")

    for name, value in printed.items():
        print(f"{name} = {value}")
    print("ngspice_runs = 1")
    print(f"restarts = {spice.restarts}")
    print(f"decisions = {bench.cycle}")
    print(f"bisection_decisions = {bench.trials}")
    print(f"unresolved_at_readout = {bench.undecided}")
    print(f"trim_slice: one transient, {spice.restarts} restarts, {bench.cycle} cycles in "
          f"{time.process_time() - started:.1f} s of CPU", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
