"""Trip point in normal operation on the rail against the one at the comparator input, codes 0 and +-31."""

import sys
import time
from pathlib import Path

import measure
from spice import Spice, SpiceError, signoff_environment

DECK = Path(__file__).with_name("kickback.sp")
TOP = Path(__file__).resolve().parent.parent / "spice" / "foyer_trip.spice"
COMMON_MODE_V = 0.85
THRESHOLD_V = 1.70
PERIOD_S = 2.5e-9
CLOCK_DELAY_S = 0.2e-9
READ_AFTER_EDGE_S = 1.15e-9
INPUT_BEFORE_EDGE_S = 50e-12
RAIL_AFTER_EDGE_S = 1.2e-9
INPUT_AFTER_EDGE_S = 2.2e-9
# TAP and REFN sit behind 34 kOhm and about 5.5 pF each (a time constant of about 75 cycles), and
# their kick levels follow the operating point and each code change on that scale
SETTLING_CYCLES = 100
WARM_UP_CYCLES = 100
HORIZON = "100u"
RESOLUTION_V = 0.05e-3
BRACKET_V = 1.0e-3
CODES = (0, 31, -31)
# inputs drift by up to about 0.12 mV between trials, as in the offset bench
OVERLAP_V = 0.2e-3


class KickbackBench:
    """One transient of both circuits, one decision a cycle, inputs changed with alter."""

    def __init__(self, spice, vdd):
        self.spice = spice
        self.vdd = vdd
        self.cycle = 0
        self.undecided = 0
        self.input = 0.0
        self.trials = []

    def step(self, check=True):
        """Run to the end of the next evaluation, read both cores, and stop early in the reset phase."""
        edge = CLOCK_DELAY_S + self.cycle * PERIOD_S
        self.cycle += 1
        self.spice.run_until(edge - INPUT_BEFORE_EDGE_S, "20p", HORIZON)
        self.input = self.spice.last("v(xana.inp)") - self.spice.last("v(xana.inn)")
        self.spice.run_until(edge + READ_AFTER_EDGE_S, "20p", HORIZON)
        outputs = {}
        if not check:
            self.spice.run_until(edge + RAIL_AFTER_EDGE_S, "20p", HORIZON)
            return outputs
        # within microvolts of the trip point a core may still be resolving, and its larger output decides
        for name in ("", "xana."):
            outp, outn = self.spice.last(f"v({name}outp)"), self.spice.last(f"v({name}outn)")
            if min(outp, outn) > self.vdd / 2 or outp == outn:
                raise measure.MeasureError(f"{name}OUTP and OUTN sit at {outp:.3f} V and {outn:.3f} V in cycle {self.cycle}")
            if max(outp, outn) < self.vdd / 2:
                self.undecided += 1
            outputs[name] = outp > outn
        self.spice.run_until(edge + RAIL_AFTER_EDGE_S, "20p", HORIZON)
        return outputs

    def set_code(self, code):
        magnitude = abs(code)
        self.spice.command(f"alter vsign dc = {self.vdd if code < 0 else 0}")
        for bit in range(5):
            self.spice.command(f"alter vmag{bit} dc = {self.vdd if magnitude >> bit & 1 else 0}")
        for _ in range(SETTLING_CYCLES):
            self.step(check=False)

    def core_decides(self, differential):
        """The low-impedance input changes late in the reset phase, as in the trim bench."""
        edge = CLOCK_DELAY_S + (self.cycle - 1) * PERIOD_S
        self.spice.run_until(edge + INPUT_AFTER_EDGE_S, "20p", HORIZON)
        self.spice.command(f"alter vinp dc = {COMMON_MODE_V + differential / 2:.9f}")
        self.spice.command(f"alter vinn dc = {COMMON_MODE_V - differential / 2:.9f}")
        return self.step()[""]

    def slice_decides(self, rail_half):
        """The rail moves early in the reset phase, so INP settles through the mux before the edge.

        Each trial also keeps INP - INN just before its edge, for the trip point at the comparator input.
        """
        self.spice.command(f"alter vrail dc = {2 * (COMMON_MODE_V + rail_half):.9f}")
        positive = self.step()["xana."]
        self.trials.append((self.input, positive))
        return positive


def main():
    try:
        folder, header, netlist, vdd = signoff_environment()
    except SpiceError as error:
        print(f"kickback: {error}", file=sys.stderr)
        return 1
    deck = folder / "kickback.sp"
    deck.write_text(DECK.read_text().format(header=header, netlist=netlist, top=TOP, vdd=vdd, common=COMMON_MODE_V,
                                            rail=THRESHOLD_V, delay=CLOCK_DELAY_S * 1e9, period=PERIOD_S * 1e9))

    started = time.process_time()
    errors = {}
    drive = {}
    try:
        spice = Spice()
        spice.load(deck)
        bench = KickbackBench(spice, vdd)

        # the first decisions from the balanced operating point may not resolve
        for _ in range(WARM_UP_CYCLES):
            bench.step(check=False)
        for code in CODES:
            bench.set_code(code)
            core, _ = measure.bisect(bench.core_decides, -0.15, 0.15, RESOLUTION_V)
            bench.trials = []
            trip, _ = measure.bisect(bench.slice_decides, core - BRACKET_V, core + BRACKET_V, RESOLUTION_V, widen=12)
            inputs, positive = zip(*bench.trials)
            at_input, _ = measure.trip_point(inputs, positive, OVERLAP_V)
            errors[code] = trip - at_input
            drive[code] = at_input - core
            print(f"kickback: code {code:+d}, RAIL/2 - VREF trips at {trip * 1e3:+.3f} mV, INP - INN at "
                  f"{at_input * 1e3:+.3f} mV, the core through 100 Ohm at {core * 1e3:+.3f} mV", file=sys.stderr)
    except (SpiceError, measure.MeasureError) as error:
        print(f"kickback: {error}", file=sys.stderr)
        return 1

    for code, error in errors.items():
        name = f"{'m' if code < 0 else 'p'}{abs(code)}"
        print(f"error_code_{name}_mv = {error * 1e3:.3f}")
    print(f"trip_error_mv = {max(abs(error) for error in errors.values()) * 1e3:.3f}")

    # the slice's trip at its own input against the core driven through 100 Ohm, as the trim bench drives it
    print(f"drive_difference_mv = {max(abs(value) for value in drive.values()) * 1e3:.3f}")
    print("ngspice_runs = 1")
    print(f"restarts = {spice.restarts}")
    print(f"decisions = {bench.cycle}")
    print(f"unresolved_at_readout = {bench.undecided}")
    print(f"kickback: one transient, {bench.cycle} cycles in {time.process_time() - started:.1f} s of CPU", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
