"""Trip point of every trim code, core and output latch."""

import os
import sys
import time
from pathlib import Path

import numpy as np

import measure
from spice import Spice, SpiceError

COMMON_MODE_V = 0.85
PERIOD_S = 2.5e-9
CLOCK_DELAY_S = 0.2e-9
READ_AFTER_EDGE_S = 1.15e-9
FLAG_AFTER_EDGE_S = 2.2e-9
SETTLING_CYCLES = 3
HORIZON = "100u"
RESOLUTION_V = 0.05e-3
FIRST_BRACKET_V = 100e-3
BRACKET_V = 1.0e-3
LSB_GUESS_V = 1.6e-3

DECK = """foyer-trip trim, trip point of every code

.include {header}
.include {netlist}

* dut
xcore INP INN CLKC VREF SIGN MAG4 MAG3 MAG2 MAG1 MAG0 HALF OUTP OUTN VDD VSS core
xout OUTP OUTN FLAG VDD VSS output_latch

* supplies
vdd VDD 0 {vdd}
vss VSS 0 0

* reference
vref vref_src 0 {common}
rref vref_src VREF 1k

* code through kit buffers, as the logic drives it
vsign sign_src 0 0
vmag4 mag4_src 0 0
vmag3 mag3_src 0 0
vmag2 mag2_src 0 0
vmag1 mag1_src 0 0
vmag0 mag0_src 0 0
xbsign sign_src VSS VSS VDD VDD SIGN sky130_fd_sc_hd__buf_2
xbmag4 mag4_src VSS VSS VDD VDD MAG4 sky130_fd_sc_hd__buf_2
xbmag3 mag3_src VSS VSS VDD VDD MAG3 sky130_fd_sc_hd__buf_2
xbmag2 mag2_src VSS VSS VDD VDD MAG2 sky130_fd_sc_hd__buf_2
xbmag1 mag1_src VSS VSS VDD VDD MAG1 sky130_fd_sc_hd__buf_2
xbmag0 mag0_src VSS VSS VDD VDD MAG0 sky130_fd_sc_hd__buf_2
xbhalf VSS VSS VSS VDD VDD HALF sky130_fd_sc_hd__buf_2

* clock through the slice's core clock buffer
vclk clk_src 0 pulse(0 {vdd} {delay}n 100p 100p 1.15n {period}n)
rclk clk_src CLK 50
xckc CLK VSS VSS VDD VDD CLKC sky130_fd_sc_hd__clkbuf_4

* input
* a low source impedance lets the input settle within one reset phase
vinp inp_src 0 {common}
vinn inn_src 0 {common}
rinp inp_src INP 100
rinn inn_src INN 100

* load
cflag FLAG 0 20f

.control
save v(FLAG) v(OUTP) v(OUTN)
.endc
.end
"""


class TrimBench:
    """Bisection of the trip point in one running transient, one decision a cycle.

    Codes and input are changed with alter late in each reset phase, so the
    core keeps the periodic state of normal operation.
    """

    def __init__(self, spice, vdd):
        self.spice = spice
        self.vdd = vdd
        self.cycle = 0
        self.undecided = 0

    def step(self):
        """Run one decision, read the core at the end of evaluation and FLAG in the next reset phase."""
        edge = CLOCK_DELAY_S + self.cycle * PERIOD_S
        self.cycle += 1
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

    def set_code(self, code):
        magnitude = abs(code)
        self.spice.command(f"alter vsign dc = {self.vdd if code < 0 else 0}")
        for bit in range(5):
            self.spice.command(f"alter vmag{bit} dc = {self.vdd if magnitude >> bit & 1 else 0}")

        # let the trim gates and their filtered reference settle
        for _ in range(SETTLING_CYCLES):
            self.step()

    def decide(self, differential):
        """True where the comparator reads INP above INN, so FLAG stays low."""
        self.spice.command(f"alter vinp dc = {COMMON_MODE_V + differential / 2:.9f}")
        self.spice.command(f"alter vinn dc = {COMMON_MODE_V - differential / 2:.9f}")
        return self.step()

    def sweep(self):
        """Trip points of codes -31 to +31, each bisection started from the last trip point."""
        trips = []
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


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print(f"trim: the sign-off environment is incomplete: {error}", file=sys.stderr)
        return 1
    deck = folder / "trim.sp"
    deck.write_text(DECK.format(header=header, netlist=netlist, vdd=vdd, common=COMMON_MODE_V,
                                delay=CLOCK_DELAY_S * 1e9, period=PERIOD_S * 1e9))

    started = time.process_time()
    try:
        spice = Spice()
        spice.load(deck)
        bench = TrimBench(spice, vdd)
        trips = bench.sweep()
        trim_range, step, wrong = measure.trim_figures(trips)
    except (SpiceError, measure.MeasureError) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    np.savetxt(folder / "trim_trips.txt", np.column_stack([np.arange(-31, 32), trips * 1e3]),
               fmt=["%d", "%.4f"], header="code trip_mv")

    print(f"range_mv = {trim_range * 1e3:.3f}")
    print(f"max_step_mv = {step * 1e3:.3f}")
    print(f"nonmonotonic_steps = {wrong}")
    print(f"lsb_mv = {(trips[0] - trips[-1]) / 62 * 1e3:.4f}")
    print("ngspice_runs = 1")
    print(f"restarts = {spice.restarts}")
    print(f"decisions = {bench.cycle}")
    print(f"unresolved_at_readout = {bench.undecided}")
    print(f"trim: one transient, {spice.restarts} restarts, {bench.cycle} decisions in {time.process_time() - started:.1f} s of CPU", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
