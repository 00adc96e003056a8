"""Tests of the bench measurements on waveforms with known answers."""

import re

import numpy as np
import pytest

import delay_post
import measure
import offset_post
import power_post
import railstep_post
import slice_post
import startup_post
import trim
import trim_slice

PERIOD = 2.5e-9
VDD = 1.8


def clock_wave(time, start=10e-9):
    """A 400 MHz clock with 100 ps edges, rising at start + k * PERIOD."""
    phase = np.mod(time - start + 50e-12, PERIOD)
    high = np.clip(phase / 100e-12, 0, 1) - np.clip((phase - 1.25e-9) / 100e-12, 0, 1)
    return np.where(time < start - 50e-12, 0.0, high * VDD)


def step(time, at, low=0.0, high=VDD):
    return np.where(time < at, low, high)


def slice_table(flag_delay=1.0e-9, flip=None, period=150e-9):
    """A slice run whose FLAG follows the input 1 ns after each edge; flip inverts one decision."""
    time = np.arange(0, 275e-9, 5e-12)
    clock = clock_wave(time)
    edges = 10e-9 + PERIOD * np.arange(106)
    overdrive = 0.02 * np.cos(2 * np.pi * (time - 10e-9) / period)
    flag = np.zeros_like(time)
    for index, edge in enumerate(edges):
        decided = np.interp(edge, time, overdrive) < 0
        if flip is not None and index == flip:
            decided = not decided
        flag[time >= edge + flag_delay] = VDD if decided else 0.0
    return {
        "time": time,
        "v(vdd)": np.full_like(time, VDD),
        "v(rst_n)": step(time, 20.6e-9),
        "v(rail)": 2 * (0.85 + overdrive),
        "v(flag)": flag,
        "v(done)": step(time, 20.6e-9 + 28 * PERIOD),
        "v(xana.clkc)": clock,
        "v(xana.inp)": 0.85 + overdrive,
        "v(xana.inn)": np.full_like(time, 0.85),
    }


def test_slice_counts_no_error_on_a_correct_run():
    figures = slice_post.judge(slice_table())
    assert figures["decision_errors"] == 0
    assert figures["decisions_checked"] > 60
    assert figures["done_cycles"] == 28
    assert figures["rail_decision_errors"] == 0


def test_slice_catches_one_wrong_decision():
    figures = slice_post.judge(slice_table(flip=60))
    assert figures["decision_errors"] == 1
    assert figures["rail_decision_errors"] == 1


def test_slice_catches_a_flag_two_cycles_late():
    figures = slice_post.judge(slice_table(period=4 * PERIOD))
    assert figures["decision_errors"] == 0
    figures = slice_post.judge(slice_table(flag_delay=1.0e-9 + PERIOD, period=4 * PERIOD))
    assert figures["decision_errors"] > 10


def test_slice_refuses_a_run_without_done():
    table = slice_table()
    table["v(done)"] = np.zeros_like(table["time"])
    with pytest.raises(measure.MeasureError):
        slice_post.judge(table)


def delay_table(delay, core_delay):
    """Alternating decisions whose FLAG follows each edge after the given delay."""
    time = np.arange(0, 26e-9, 2e-12)
    clock = clock_wave(time, start=1e-9)
    edges = 1e-9 + PERIOD * np.arange(10)
    sign = np.where(np.mod(np.floor((time - 2.3e-9) / PERIOD) + 1, 2) == 0, 1.0, -1.0)
    sign[time < 2.3e-9] = 1.0
    flag = np.zeros_like(time)
    outp = np.zeros_like(time)
    outn = np.zeros_like(time)
    for index, edge in enumerate(edges):
        positive = np.interp(edge, time, sign) > 0
        flag[time >= edge + delay[index % 2]] = 0.0 if positive else VDD
        window = (time >= edge + core_delay) & (time < edge + 1.25e-9)
        (outp if positive else outn)[window] = VDD
    return {
        "time": time, "v(vdd)": np.full_like(time, VDD), "v(clkc)": clock,
        "v(inp)": 0.85 + 2.5e-3 * sign, "v(inn)": 0.85 - 2.5e-3 * sign,
        "v(outp)": outp, "v(outn)": outn, "v(flag)": flag,
    }


@pytest.mark.parametrize("delay", [(0.8e-9, 0.6e-9), (0.6e-9, 0.8e-9)])
def test_delay_takes_the_worse_edge_in_both_orders(delay):
    flag_delay, core_delay = delay_post.delays(delay_table(delay, 0.4e-9))
    assert flag_delay == pytest.approx(0.8e-9, abs=5e-12)
    assert core_delay == pytest.approx(0.4e-9, abs=5e-12)


def test_delay_refuses_a_wrong_decision():
    table = delay_table((0.8e-9, 0.8e-9), 0.4e-9)
    table["v(inp)"], table["v(inn)"] = table["v(inn)"], table["v(inp)"]
    with pytest.raises(measure.MeasureError):
        delay_post.delays(table)


def offset_table(pretrim, residual, late_first=False):
    """Two searches of 30 decisions each around known trip points at the comparator input.

    With late_first, each search's first decision answers the input of the edge before,
    as when the first rail code lands at the deciding edge.
    """
    time = np.arange(0, 200e-9, 5e-12)
    clock = clock_wave(time)
    edges = 10e-9 + PERIOD * np.arange(70)
    overdrive = np.zeros_like(time)
    phase0 = np.zeros_like(time)
    phase1 = np.zeros_like(time)
    flag = np.zeros_like(time)
    trial = {1: 0.0, 2: 0.0}
    for index, edge in enumerate(edges[:-1]):
        phase = 1 if index < 30 else 2 if 35 <= index < 65 else 0
        trip = pretrim if phase == 1 else residual
        value = trial.get(phase, 0.0) + 0.37e-3 * ((index * 7) % 11 - 5)
        window = (time >= edge - 1.25e-9) & (time < edge + 1.25e-9)
        overdrive[window] = value
        (phase0 if phase == 1 else phase1)[window] = 1.0 if phase else 0.0
        decided = value
        if late_first and index in (0, 35):
            decided = trip + 5e-3 if value < trip else trip - 5e-3
        flag[time >= edge + 1e-9] = 0.0 if decided > trip else VDD
    return {
        "time": time, "v(vdd)": np.full_like(time, VDD), "v(rail)": 2 * (0.85 + overdrive),
        "v(flag)": flag, "v(ph0)": phase0, "v(ph1)": phase1, "v(xana.clkc)": clock,
        "v(xana.inp)": 0.85 + overdrive, "v(xana.inn)": np.full_like(time, 0.85),
    }


def test_offset_reads_both_trip_points():
    figures = offset_post.trip_points(offset_table(1.2e-3, -0.3e-3))
    assert figures["pretrim"] == pytest.approx(1.2e-3, abs=0.2e-3)
    assert figures["residual"] == pytest.approx(-0.3e-3, abs=0.2e-3)
    assert figures["pretrim_rail"] == pytest.approx(1.2e-3, abs=0.2e-3)


def test_offset_drops_the_first_decision_of_each_search():
    figures = offset_post.trip_points(offset_table(1.2e-3, -0.3e-3, late_first=True))
    assert figures["pretrim"] == pytest.approx(1.2e-3, abs=0.2e-3)
    assert figures["residual"] == pytest.approx(-0.3e-3, abs=0.2e-3)
    assert figures["residual_rail"] == pytest.approx(-0.3e-3, abs=0.2e-3)


def test_offset_refuses_a_missing_search():
    table = offset_table(1.2e-3, -0.3e-3)
    table["v(ph1)"] = np.zeros_like(table["time"])
    with pytest.raises(measure.MeasureError):
        offset_post.trip_points(table)


def power_table(current):
    time = np.arange(0, 200e-9, 5e-12)
    return {
        "time": time, "v(vdd)": np.full_like(time, VDD), "v(done)": step(time, 90e-9),
        "v(xdut.xana.clkc)": clock_wave(time), "v(rail_src)": np.full_like(time, 1.8),
        "v(vref_src)": np.full_like(time, 0.85), "i(vdd)": np.full_like(time, -current),
        "i(vrail)": np.full_like(time, -17e-6), "i(vref)": np.zeros_like(time),
    }


def test_power_adds_every_supply():
    assert power_post.average_power(power_table(100e-6)) == pytest.approx(1.8 * 100e-6 + 1.8 * 17e-6, rel=1e-6)


def test_power_refuses_a_short_run():
    table = power_table(100e-6)
    table["v(done)"] = step(table["time"], 180e-9)
    with pytest.raises(measure.MeasureError):
        power_post.average_power(table)


class FakeSpice:
    """Answers trim decisions from a known transfer: trip = offset - code * lsb.

    HALF takes half a code off the magnitude, or adds it with half_way -1.
    """

    def __init__(self, offset, lsb, bad_code=None, slow_within=0.0, half_way=1):
        self.offset, self.lsb, self.bad_code, self.slow_within = offset, lsb, bad_code, slow_within
        self.half_way = half_way
        self.sources = {}
        self.values = {}
        self.moments = []

    def command(self, text):
        match = re.fullmatch(r"alter (\w+) dc = (\S+)", text)
        assert match, text
        self.sources[match[1]] = float(match[2])

    def run_until(self, moment, step, horizon):
        assert not self.moments or moment > self.moments[-1]
        self.moments.append(moment)
        magnitude = sum(1 << bit for bit in range(5) if self.sources.get(f"vmag{bit}", 0) > 0.9)
        if self.sources.get("vhalf", 0) > 0.9:
            magnitude -= 0.5 * self.half_way
        code = -magnitude if self.sources.get("vsign", 0) > 0.9 else magnitude
        trip = self.offset - code * self.lsb
        if code == self.bad_code:
            trip += 3 * self.lsb
        overdrive = self.sources.get("vinp", 0.85) - self.sources.get("vinn", 0.85) - trip
        positive = overdrive > 0
        high = 0.4 if abs(overdrive) < self.slow_within else VDD
        self.values = {"v(outp)": high if positive else 0.1, "v(outn)": 0.1 if positive else high,
                       "v(flag)": 0.0 if positive else VDD}

    def last(self, name):
        return self.values[name]


def test_trim_sweep_finds_a_known_transfer():
    trips = trim.TrimBench(FakeSpice(2e-3, 1.6e-3), VDD).sweep()
    expected = 2e-3 - np.arange(-31, 32) * 1.6e-3
    assert np.max(np.abs(trips - expected)) <= 0.03e-3
    trim_range, step, wrong = measure.trim_figures(trips)
    assert trim_range == pytest.approx(49.6e-3, abs=0.1e-3)
    assert wrong == 0


def test_trim_sweep_finds_a_wrong_way_code():
    trips = trim.TrimBench(FakeSpice(0.0, 1.6e-3, bad_code=16), VDD).sweep()
    assert measure.trim_figures(trips)[2] == 1


def test_trim_sweep_reads_a_latch_still_resolving_by_its_larger_output():
    bench = trim.TrimBench(FakeSpice(1e-3, 1.6e-3, slow_within=0.2e-3), VDD)
    trips = bench.sweep()
    expected = 1e-3 - np.arange(-31, 32) * 1.6e-3
    assert np.max(np.abs(trips - expected)) <= 0.03e-3
    assert bench.undecided > 0


@pytest.mark.parametrize("half_way", [1, -1])
def test_trim_half_branch_keeps_its_sign(half_way):
    bench = trim.TrimBench(FakeSpice(1e-3, 1.6e-3, half_way=half_way), VDD)
    shifts = bench.half_shifts(1e-3, 1.6e-3)
    assert shifts == pytest.approx([0.5 * half_way] * 2, abs=0.03)


def railstep_table(late_cycles=0):
    """A railstep run whose FLAG follows RAIL/2 against VREF, late_cycles clocks late after each step."""
    time = np.arange(0, 204e-9, 5e-12)
    clock = clock_wave(time, start=1e-9)
    rail = np.full_like(time, 1.98)
    for end, level in railstep_post.STEPS:
        rail[time > end] = level
    edges = 1e-9 + PERIOD * np.arange(82)
    flag = np.zeros_like(time)
    for edge in edges:
        seen = np.interp(edge - late_cycles * PERIOD, time, rail)
        flag[time >= edge + 1.0e-9] = VDD if seen / 2 < 0.85 else 0.0
    return {
        "time": time,
        "v(vdd)": np.full_like(time, VDD),
        "v(rail)": rail,
        "v(flag)": flag,
        "v(xana.clkc)": clock,
        "v(xana.inp)": rail / 2,
        "v(xana.inn)": np.full_like(time, 0.85),
        "v(xana.tap)": rail / 2,
    }


def test_railstep_passes_a_flag_that_follows_within_one_clock():
    figures = railstep_post.figures(railstep_table())
    assert figures["wrong_flags"] == 0
    assert figures["decisions_judged"] >= 60


def test_railstep_catches_a_flag_two_clocks_late():
    assert railstep_post.figures(railstep_table(late_cycles=2))["wrong_flags"] == 3


def test_startup_average_removes_a_whole_period_of_ripple():
    time = np.linspace(0, 2.5e-9, 501)
    ripple = 0.85 + 0.02 * np.sin(2 * np.pi * time / 2.5e-9) + 0.0003
    assert startup_post.period_average(time, ripple, 0, 2.5e-9) == pytest.approx(0.8503, abs=1e-6)


def test_startup_average_weighs_uneven_steps_by_time():
    time = np.array([0.0, 0.5e-9, 2.5e-9])
    values = np.array([1.0, 1.0, 3.0])
    assert startup_post.period_average(time, values, 0, 2.5e-9) == pytest.approx((0.5 * 1 + 2 * 2) / 2.5)


def test_startup_average_fails_without_steps():
    time = np.array([0.0, 5e-9])
    with pytest.raises(measure.MeasureError):
        startup_post.period_average(time, np.array([1.0, 1.0]), 1e-9, 2e-9)


class RailFakeSpice:
    """Answers trim decisions on the rail from a known transfer: trip = offset - position * lsb.

    A position is the code, half a code less in magnitude with HALF. Each clock edge decides on the
    sources set before it, FLAG follows the decision, and lag adds a shift that decays with the
    cycles since the last code change.
    """

    def __init__(self, offset, lsb, bad_code=None, slow_within=0.0, lag=0.0, lag_cycles=20.0):
        self.offset, self.lsb, self.bad_code, self.slow_within = offset, lsb, bad_code, slow_within
        self.lag, self.lag_cycles = lag, lag_cycles
        self.sources = {"vrail": 1.7}
        self.moments = []
        self.edges = 0
        self.changed = 0
        self.values = {}

    def command(self, text):
        match = re.fullmatch(r"alter (\w+) dc = (\S+)", text)
        assert match, text
        if match[1] != "vrail" and self.sources.get(match[1]) != float(match[2]):
            self.changed = self.edges
        self.sources[match[1]] = float(match[2])

    def position(self):
        magnitude = sum(1 << bit for bit in range(5) if self.sources.get(f"vmag{bit}", 0) > 0.9)
        if self.sources.get("vhalf", 0) > 0.9:
            magnitude -= 0.5
        return -magnitude if self.sources.get("vsign", 0) > 0.9 else magnitude

    def decide(self):
        position = self.position()
        trip = self.offset - position * self.lsb + self.lag * np.exp(-(self.edges - self.changed) / self.lag_cycles)
        if position == self.bad_code:
            trip += 3 * self.lsb
        overdrive = self.sources["vrail"] / 2 - 0.85 - trip
        positive = overdrive > 0
        high = 0.4 if abs(overdrive) < self.slow_within else VDD
        self.values = {"v(xana.outp)": high if positive else 0.1, "v(xana.outn)": 0.1 if positive else high,
                       "v(flag)": 0.0 if positive else VDD}

    def run_until(self, moment, step, horizon):
        assert not self.moments or moment > self.moments[-1]
        self.moments.append(moment)
        while trim_slice.CLOCK_DELAY_S + self.edges * PERIOD + 1.0e-9 <= moment:
            self.decide()
            self.edges += 1

    def last(self, name):
        return self.values[name]


def slice_sweep(spice, settling=4, warm_up=4):
    bench = trim_slice.TrimBench(spice, VDD, settling=settling, warm_up=warm_up)
    trips = bench.sweep()
    return bench, trips, np.array([trips[code] for code in range(-31, 32)])


def test_trim_slice_sweep_finds_a_known_transfer():
    _, trips, codes = slice_sweep(RailFakeSpice(2e-3, 2.2e-3))
    expected = 2e-3 - np.arange(-31, 32) * 2.2e-3
    assert np.max(np.abs(codes - expected)) <= 0.03e-3
    trim_range, step, wrong = measure.trim_figures(codes)
    assert trim_range == pytest.approx(68.2e-3, abs=0.1e-3)
    assert wrong == 0
    _, printed = trim_slice.figures(trips)
    assert float(printed["half_lsb"]) == pytest.approx(0.5, abs=0.03)
    assert float(printed["lsb_mv"]) == pytest.approx(2.2, abs=0.01)


def test_trim_slice_sweep_finds_a_wrong_way_code():
    _, _, codes = slice_sweep(RailFakeSpice(0.0, 1.6e-3, bad_code=16))
    assert measure.trim_figures(codes)[2] == 1


def test_trim_slice_sweep_reads_a_latch_still_resolving_by_its_larger_output():
    bench, _, codes = slice_sweep(RailFakeSpice(1e-3, 1.6e-3, slow_within=0.2e-3))
    expected = 1e-3 - np.arange(-31, 32) * 1.6e-3
    assert np.max(np.abs(codes - expected)) <= 0.03e-3
    assert bench.undecided > 0


def test_trim_slice_sweep_waits_for_the_networks_after_each_code():
    _, _, early = slice_sweep(RailFakeSpice(0.0, 2.2e-3, lag=0.4e-3))
    assert np.max(np.abs(early + np.arange(-31, 32) * 2.2e-3)) > 0.1e-3
    _, _, settled = slice_sweep(RailFakeSpice(0.0, 2.2e-3, lag=0.4e-3), settling=60)
    assert np.max(np.abs(settled + np.arange(-31, 32) * 2.2e-3)) <= 0.04e-3


def test_trim_slice_sweep_refuses_a_flag_that_disagrees():
    class WrongFlag(RailFakeSpice):
        def decide(self):
            super().decide()
            self.values["v(flag)"] = VDD - self.values["v(flag)"]

    with pytest.raises(measure.MeasureError):
        slice_sweep(WrongFlag(0.0, 2.2e-3))


def test_trim_slice_half_branch_takes_the_farther_sign():
    trips = {code: -code * 2e-3 for code in range(-31, 32)}
    trips[trim_slice.POSITIVE_HALF] = -0.6e-3
    trips[trim_slice.NEGATIVE_HALF] = 1.1e-3
    _, printed = trim_slice.figures(trips)
    assert printed["half_lsb"] == "0.300"
    assert printed["half_lsb_sign0"] == "0.550"
    assert printed["half_lsb_sign1"] == "0.300"


def test_trim_slice_half_branch_the_wrong_way_counts_negative():
    trips = {code: -code * 2e-3 for code in range(-31, 32)}
    trips[trim_slice.POSITIVE_HALF] = 1.0e-3
    trips[trim_slice.NEGATIVE_HALF] = 1.0e-3
    _, printed = trim_slice.figures(trips)
    assert printed["half_lsb"] == "-0.500"
    assert printed["half_lsb_sign0"] == "0.500"


@pytest.mark.parametrize("environment", [{}, {"SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": "n", "SIGNOFF_VDD": "1.8 V"}])
def test_trim_slice_refuses_an_incomplete_environment(monkeypatch, tmp_path, environment):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    for name, value in environment.items():
        monkeypatch.setenv(name, value)
    assert trim_slice.main() == 1


def test_trim_slice_refuses_a_missing_netlist(monkeypatch, tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert trim_slice.main() == 1
