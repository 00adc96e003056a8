"""Comparator model against the transistors at one corner."""

import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import measure  # noqa: E402
import trim as trim_bench  # noqa: E402
from model import delay, kit, noise, offset, trim  # noqa: E402
from model.comparator import Corner  # noqa: E402
from spice import Spice, SpiceError, signoff_environment  # noqa: E402

COMMON_MODE_V = trim_bench.COMMON_MODE_V
PERIOD_S = trim_bench.PERIOD_S
CLOCK_DELAY_S = 1.0e-9
INPUT_BEFORE_EDGE_S = 0.6e-9
INPUT_RAMP_S = 50e-12
DECIDED_AFTER_EDGE_S = 1.0e-9
WARM_UP_MV = 10
FIT_MV = (2, 3, 8, 12, 20)
PREDICTED_MV = 5
# the first stage's gain is read when DIP and DIN have fallen by a fifth of VDD, before the
# latch's kickback reaches them
GAIN_LEVEL = 0.8
BIAS_STEP_V = 1e-3
ZERO_BRACKET_V = 5e-3
CODE_BRACKET_V = 8e-3
RESOLUTION_V = trim_bench.RESOLUTION_V
FULL_SCALE = 31
# about one sigma of a single second-stage device, so that the trip moves by millivolts
SHIFT_V = 20e-3
CORE = "core"

DELAY_DECK = Path(__file__).with_name("model.sp")
# the trip points come from the core behind 100 Ohm, apart from the mux, whose shift sources
# stopped the transient at its first step at ff when read through the calibration path
TRIM_DECK = Path(__file__).with_name("model_trim.sp")
BIAS_DECK = Path(__file__).with_name("model_bias.sp")


def run_deck(template, folder, name, **fill):
    """Write a deck from its template and run it in batch; returns its output."""
    deck = folder / f"{name}.sp"
    deck.write_text(template.read_text().format(**fill))
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    errors = [line for line in (result.stdout + result.stderr).splitlines()
              if "error" in line.lower() or "too small" in line.lower()]
    if result.returncode != 0 or errors:
        raise SpiceError(f"{deck.name}: ngspice exited with {result.returncode}: " + "; ".join(errors[:4]))
    return result.stdout


def echoed(output, name):
    """The value that a deck echoed as 'name = value'."""
    for line in output.splitlines():
        words = line.split("=")
        if len(words) == 2 and words[0].strip() == name:
            try:
                return float(words[1])
            except ValueError:
                break
    raise measure.MeasureError(f"the deck gave no value for {name}")


def bias(folder, header, netlist, vdd):
    """Pair current and transconductance and noise density of the core at the start of evaluation."""
    output = run_deck(BIAS_DECK, folder, "model_bias", header=header, netlist=netlist, vdd=vdd,
                      common=COMMON_MODE_V, step=BIAS_STEP_V,
                      high=COMMON_MODE_V + BIAS_STEP_V / 2, low=COMMON_MODE_V - BIAS_STEP_V / 2)
    figures = {name: echoed(output, name) for name in ("side_current_a", "gm_s")}
    path = folder / "model_noise.txt"
    if not path.is_file():
        raise measure.MeasureError("the bias deck wrote no noise density")
    spectrum = np.loadtxt(path, skiprows=1, ndmin=2)
    if spectrum.shape[1] != 2 or spectrum.shape[0] < 10 or not np.all(np.isfinite(spectrum)):
        raise measure.MeasureError("the noise density cannot be read")
    figures["frequency"], figures["density"] = spectrum[:, 0], spectrum[:, 1]
    return figures


def sequence():
    """Overdrive of every cycle, signed: a warm-up pair, then each overdrive with either sign."""
    values = [WARM_UP_MV, -WARM_UP_MV]
    for overdrive in FIT_MV + (PREDICTED_MV,):
        values += [overdrive, -overdrive]
    return np.array(values) * 1e-3


def input_wave(overdrives, side):
    """PWL points of one input, each step in the middle of the reset phase before its edge."""
    levels = COMMON_MODE_V + side * overdrives / 2
    points = [f"0 {levels[0]:.7f}"]
    for cycle in range(1, len(levels)):
        change = CLOCK_DELAY_S + cycle * PERIOD_S - INPUT_BEFORE_EDGE_S
        points.append(f"{change:.4e} {levels[cycle - 1]:.7f} {change + INPUT_RAMP_S:.4e} {levels[cycle]:.7f}")
    return " ".join(points)


def delay_run(folder, header, netlist, vdd):
    """Clock to OUTP/OUTN delay, first-stage imbalance and integration time of every cycle.

    The integration time runs from the clock edge until DIP and DIN have fallen to half VDD.
    """
    overdrives = sequence()
    stop = CLOCK_DELAY_S + (len(overdrives) - 1) * PERIOD_S + 1.5e-9
    run_deck(DELAY_DECK, folder, "model_delay", header=header, netlist=netlist, vdd=vdd, common=COMMON_MODE_V,
             delay=CLOCK_DELAY_S * 1e9, period=PERIOD_S * 1e9, stop=stop * 1e9,
             inp=input_wave(overdrives, 1), inn=input_wave(overdrives, -1))
    columns = ["v(clkc)", "v(outp)", "v(outn)", "v(xcore.dip)", "v(xcore.din)"]
    table = measure.read_table(folder / "model_delay.txt", columns)
    time_s = table["time"]

    # find each edge and the first output to cross half VDD after it
    edges = measure.crossings(time_s, table["v(clkc)"], vdd / 2)
    if edges.size != len(overdrives):
        raise measure.MeasureError(f"{edges.size} clock edges, not {len(overdrives)}")
    outputs = np.sort(np.concatenate([measure.crossings(time_s, table["v(outp)"], vdd / 2),
                                      measure.crossings(time_s, table["v(outn)"], vdd / 2)]))
    common = (table["v(xcore.dip)"] + table["v(xcore.din)"]) / 2
    falls = measure.crossings(time_s, common, GAIN_LEVEL * vdd, rising=False)
    halves = measure.crossings(time_s, common, vdd / 2, rising=False)
    delays, imbalances, integrations = [], [], []
    for cycle, (edge, overdrive) in enumerate(zip(edges, overdrives)):
        output, fall = measure.first_after(outputs, edge), measure.first_after(falls, edge)
        half = measure.first_after(halves, edge)
        if output is None or output - edge > PERIOD_S / 2 or fall is None or fall > output or half is None:
            raise measure.MeasureError(f"cycle {cycle} at {overdrive * 1e3:+.0f} mV has no decision within the evaluation")

        # check that the decision follows the input's sign
        late = measure.sample(time_s, table["v(outp)"] - table["v(outn)"], [edge + DECIDED_AFTER_EDGE_S])[0]
        if late * overdrive <= 0:
            raise measure.MeasureError(f"cycle {cycle} at {overdrive * 1e3:+.0f} mV went the wrong way")
        delays.append(output - edge)
        imbalances.append(measure.sample(time_s, table["v(xcore.din)"] - table["v(xcore.dip)"], [fall])[0])
        integrations.append(half - edge)
    return overdrives, np.array(delays), np.array(imbalances), float(np.median(integrations))


def delay_figures(overdrives, delays, imbalances, vdd):
    """The slower sign's delay at each overdrive, and the first stage's gain from both signs.

    The model is fitted to the slower sign, which carries the drawn core's own offset, because the
    delay rows judge the slowest edge too. The gain takes the difference of the two signs, which
    cancels that offset.
    """
    slower, gains = {}, {}
    for overdrive_mv in FIT_MV + (PREDICTED_MV,):
        plus = np.isclose(overdrives, overdrive_mv * 1e-3)
        minus = np.isclose(overdrives, -overdrive_mv * 1e-3)
        slower[overdrive_mv] = max(delays[plus][0], delays[minus][0])
        gains[overdrive_mv] = (imbalances[plus][0] - imbalances[minus][0]) / (2 * overdrive_mv * 1e-3)
    gain = float(np.median([gains[overdrive] for overdrive in FIT_MV]))
    fitted = delay.fit(np.array(FIT_MV) * 1e-3, [slower[overdrive] for overdrive in FIT_MV], gain, vdd / 2)
    return fitted, slower


def net(name):
    """A net's name in the sheets' terms: lower case, without the instance prefix that extraction adds."""
    return re.sub(r"^x[a-z0-9]*?_", "", name.lower())


def logical_lines(text):
    """The netlist's lines with their continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def core_subcircuits(lines):
    """Names of the core's subcircuit and of every subcircuit below it, in lower case."""
    children, current = {}, None
    for line in lines:
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            current = words[1].lower()
            children[current] = set()
        elif words[0].lower().startswith(".ends"):
            current = None
        elif current and words[0][0] in "xX":
            children[current].add([word for word in words[1:] if "=" not in word][-1].lower())
    found, waiting = set(), [CORE]
    while waiting:
        name = waiting.pop()
        if name in children and name not in found:
            found.add(name)
            waiting += children[name]
    if CORE not in found:
        raise measure.MeasureError(f"the netlist has no subcircuit {CORE}")
    return found


def number(text):
    try:
        return float(text)
    except ValueError:
        return None


def shifted_netlist(netlist, folder, groups, devices):
    """A copy of the netlist with every DIP-side gate of each group behind a series source.

    Each series source is a VCVS that copies the global node shift_KEY, which a top-level
    source holds at 0 V until the bench alters it. Devices are found by type, gate and
    channel nets within the core, so the extracted and the schematic netlist both serve.
    Returns the copy's path and each group's top-level source.
    """
    lines = logical_lines(Path(netlist).read_text())
    inside = core_subcircuits(lines)

    # list the DIP-side devices of every group by type, gate and channel
    wanted = {}
    for group in groups:
        dip, _ = group.sides(devices)
        for device in dip:
            signature = (device.cell, net(device.gate), frozenset((net(device.drain), net(device.source))))
            key, count, width = wanted.get(signature, (group.key, 0, 0.0))
            if key != group.key:
                raise measure.MeasureError(f"the {group.key} and {key} gates cannot be told apart in the netlist")
            wanted[signature] = (key, count + 1, width + device.width)

    # put a series source in front of every gate that matches
    found = {signature: [0, 0.0] for signature in wanted}
    output, placed, current = [], set(), None
    for line in lines:
        words = line.split()
        if words and words[0].lower() == ".subckt":
            current = words[1].lower()
        elif words and words[0].lower().startswith(".ends"):
            current = None
        if current in inside and len(words) > 5 and words[0][0] in "xX":
            drain, gate, source, cell = words[1], words[2], words[3], words[5].lower()
            signature = (cell, net(gate), frozenset((net(drain), net(source))))
            if signature in wanted:
                key = wanted[signature][0]
                shifted = f"{gate}_shift_{key}"
                if (current, shifted) not in placed:
                    output.append(f"eshift_{key}_{net(gate)} {shifted} {gate} shift_{key} 0 1")
                    placed.add((current, shifted))
                parameters = dict(word.lower().split("=", 1) for word in words[6:] if "=" in word)
                found[signature][0] += 1
                found[signature][1] += number(parameters.get("w", "")) or float("nan")
                name, drain, _, rest = line.split(None, 3)
                line = f"{name} {drain} {shifted} {rest}"
        output.append(line)

    # check that each group was found whole, by width where the netlist gives numbers
    for signature, (key, count, width) in wanted.items():
        seen, seen_width = found[signature]
        whole = seen == count if math.isnan(seen_width) else abs(seen_width - width) < 1e-6
        if not seen or not whole:
            raise measure.MeasureError(f"the {key} gates on {signature[1]} appear {seen} times in the netlist, "
                                       f"for {count} in the sheets")

    keys = sorted({key for key, _, _ in wanted.values()})
    sources = {key: f"vshift_{key}" for key in keys}
    output.insert(0, ".global " + " ".join(f"shift_{key}" for key in keys))
    output += [f"{sources[key]} shift_{key} 0 0" for key in keys]
    path = folder / "model_shifted.spice"
    path.write_text("\n".join(output) + "\n")
    return path, sources


def trim_run(folder, header, netlist, vdd, sources):
    """Trip points at codes 0 and +-31, the half branch's shifts and each group's sensitivity.

    One transient with alter. A sensitivity is the trip point's shift at code zero per volt of
    series gate source on the group's DIP side, which is the same as a lower threshold there.
    """
    deck = folder / "model_trim.sp"
    deck.write_text(TRIM_DECK.read_text().format(header=header, netlist=netlist, vdd=vdd,
                                                       common=COMMON_MODE_V, rail=trim_bench.RAIL_V,
                                                       delay=trim_bench.CLOCK_DELAY_S * 1e9,
                                                       period=trim_bench.PERIOD_S * 1e9))
    spice = Spice()
    spice.load(deck)
    bench = trim_bench.TrimBench(spice, vdd)

    # bring VREF and both inputs to their kick level, as the trim bench does
    for _ in range(trim_bench.WARM_UP_CYCLES):
        bench.step(check=False)

    def trip(code, centre, width):
        bench.set_code(code)
        value, _ = measure.bisect(bench.decide, centre - width, centre + width, RESOLUTION_V)
        print(f"model: code {code:+d} trips at {value * 1e3:+.3f} mV", file=sys.stderr)
        return value

    # bisect code 0, then either full scale, the second mirrored from the first
    trips = {0: trip(0, 0.0, ZERO_BRACKET_V)}
    trips[FULL_SCALE] = trip(FULL_SCALE, trips[0] - FULL_SCALE * trim_bench.LSB_GUESS_V, CODE_BRACKET_V)
    trips[-FULL_SCALE] = trip(-FULL_SCALE, 2 * trips[0] - trips[FULL_SCALE], CODE_BRACKET_V)

    lsb = (trips[-FULL_SCALE] - trips[FULL_SCALE]) / (2 * FULL_SCALE)
    trim_range = min(abs(trips[-FULL_SCALE] - trips[0]), abs(trips[FULL_SCALE] - trips[0]))
    halves = bench.half_shifts(trips[0], lsb)

    # shift each group's DIP side in turn at code 0
    # The core resets DIP, DIN and the latch in every cycle and alter acts in the reset phase,
    # so a shift needs no settling cycles, unlike a code.
    bench.set_code(0)
    sensitivities = {}
    for key, source in sources.items():
        spice.command(f"alter {source} dc = {SHIFT_V}")
        shifted, _ = measure.bisect(bench.decide, trips[0] - SHIFT_V, trips[0] + SHIFT_V, RESOLUTION_V)
        spice.command(f"alter {source} dc = 0")
        sensitivities[key] = (shifted - trips[0]) / SHIFT_V
        print(f"model: {key} moves the trip to {shifted * 1e3:+.3f} mV, {sensitivities[key]:+.4f} V/V", file=sys.stderr)
    return lsb, trim_range, halves, sensitivities, bench.cycle


def main():
    try:
        folder, header, netlist, vdd = signoff_environment()
    except SpiceError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    corner = os.environ.get("SIGNOFF_CORNER", "")
    started = time.process_time()

    try:
        # simulate the pair's bias and noise, the delay sequence and the trim array
        print(f"model: bias and noise of the core at {corner}", file=sys.stderr)
        bias_figures = bias(folder, header, netlist, vdd)
        print(f"model: delay at {', '.join(str(value) for value in FIT_MV + (PREDICTED_MV,))} mV", file=sys.stderr)
        overdrives, delays, imbalances, integration = delay_run(folder, header, netlist, vdd)
        fitted, slower = delay_figures(overdrives, delays, imbalances, vdd)
        print("model: trip points of codes 0 and +-31, of the half branch and of each group's shift", file=sys.stderr)
        devices = kit.devices()
        shifted, sources = shifted_netlist(netlist, folder, offset.GROUPS[1:], devices)
        lsb, trim_range, halves, sensitivities, decisions = trim_run(folder, header, shifted, vdd, sources)

        # fit the model
        core = kit.core()
        constant = kit.threshold_constant()
        cells = {group.sides(devices)[0][0].cell for group in offset.GROUPS}
        draws = {cell: kit.threshold_draw(cell) for cell in cells}
        sigmas = {group.key: offset.group_sigma(group, devices, draws) for group in offset.GROUPS}
        # The trip point is read at the pair's gates, so the pair's own mismatch counts one for one.
        sensitivities[offset.PAIR.key] = 1.0
        offset_sigma = offset.input_offset_sigma(sigmas, sensitivities)
        i_over_gm = abs(bias_figures["side_current_a"] / bias_figures["gm_s"])
        lsb_bias = trim.lsb_from_bias(i_over_gm, core.pair_units)
        bandwidth = noise.integration_bandwidth(integration)
        decision_noise = noise.decision_noise(bias_figures["frequency"], bias_figures["density"], bandwidth)
        half = float(np.mean(halves))
        parameters = Corner(
            name=corner, vdd=vdd, temp=float(os.environ.get("SIGNOFF_TEMP", "nan")),
            lsb=lsb, lsb_bias=lsb_bias, half=half, i_over_gm=i_over_gm, noise=decision_noise,
            offset_sigma=offset_sigma,
            unit_sigma=trim.current_sigma(i_over_gm, constant, core.unit_area),
            half_sigma=trim.current_sigma(i_over_gm, constant, core.half_area))
    except (SpiceError, measure.MeasureError, kit.KitError, ValueError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    # compare the predicted delay with the transistors'
    predicted = float(fitted(PREDICTED_MV * 1e-3))
    measured = slower[PREDICTED_MV]
    error_pct = abs(predicted - measured) / measured * 100
    if not np.isfinite(error_pct) or not fitted.tau > 0:
        print(f"model: the delay fit failed, tau {fitted.tau:.4g} s", file=sys.stderr)
        return 1
    parameters.save(folder / "model_fit.json")

    for overdrive in FIT_MV:
        print(f"delay_{overdrive}mv_ns = {slower[overdrive] * 1e9:.4f}")
    print(f"delay_5mv_ns = {measured * 1e9:.4f}")
    print(f"delay_model_5mv_ns = {predicted * 1e9:.4f}")
    print(f"delay_error_pct = {error_pct:.2f}")
    print(f"t0_ps = {fitted.t0 * 1e12:.1f}")
    print(f"tau_ps = {fitted.tau * 1e12:.2f}")
    print(f"first_stage_gain = {fitted.gain:.3f}")
    print(f"i_over_gm_mv = {i_over_gm * 1e3:.2f}")
    print(f"lsb_model_mv = {lsb_bias * 1e3:.4f}")
    print(f"lsb_mv = {lsb * 1e3:.4f}")
    print(f"range_model_mv = {FULL_SCALE * lsb_bias * 1e3:.3f}")
    print(f"range_mv = {trim_range * 1e3:.3f}")
    print(f"half_lsb = {half:.3f}")
    print(f"integration_ps = {integration * 1e12:.1f}")
    print(f"noise_uv = {decision_noise * 1e6:.1f}")
    print(f"offset_sigma_mv = {parameters.offset_sigma * 1e3:.4f}")
    print(f"offset_pair_sigma_mv = {sigmas[offset.PAIR.key] * 1e3:.4f}")
    for group in offset.GROUPS[1:]:
        print(f"sensitivity_{group.key} = {sensitivities[group.key]:+.4f}")
        print(f"offset_{group.key}_mv = {abs(sensitivities[group.key]) * sigmas[group.key] * 1e3:.4f}")
    print(f"unit_sigma_pct = {parameters.unit_sigma * 100:.2f}")
    print(f"trim_decisions = {decisions}")
    cpu = time.process_time() - started + os.times().children_user + os.times().children_system
    print(f"model: {decisions} trim decisions, {cpu:.1f} s of CPU", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
