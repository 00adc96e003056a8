"""Tests of the comparator model on cases with known answers."""

import math
import os
import sys
from pathlib import Path

import numpy as np
import pytest

# import the model package from the project's root
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import measure  # noqa: E402
import model_bench  # noqa: E402
from model import calibration_yield, delay, kit, noise, offset, search, trim  # noqa: E402
from model.comparator import Corner, Die  # noqa: E402

LSB = 1.6e-3


def corner(**changes):
    values = dict(name="tt", vdd=1.8, temp=27.0, lsb=LSB, lsb_bias=3.2e-3, half=0.5, i_over_gm=0.166,
                  noise=0.0, offset_sigma=1.65e-3, unit_sigma=0.0, half_sigma=0.0)
    values.update(changes)
    return Corner(**values)


def test_core_sizes_come_from_the_sheets():
    core = kit.core()
    assert core.pair_units == 50
    assert core.trim_units == 31
    assert core.unit_area == pytest.approx(0.42 * 0.6)
    assert core.half_area == pytest.approx(0.42 * 0.9)


def test_every_group_is_matched_in_the_sheets():
    devices = kit.devices()
    sizes = {}
    for group in offset.GROUPS:
        dip, din = group.sides(devices)
        sizes[group.key] = (dip[0].model, dip[0].width, dip[0].length, len(dip))
    assert sizes["input_pair"] == ("nfet_01v8_lvt", 0.42, 0.6, 50)
    assert sizes["second_stage"] == ("nfet_01v8", 2, 0.3, 1)
    assert sizes["latch_pmos"] == ("pfet_01v8", 6, 0.15, 1)
    assert sizes["trim_units"][3] == 31


@pytest.mark.skipif(not os.environ.get("PDK_ROOT"), reason="needs the kit")
def test_threshold_draws_from_the_kit():
    constant = kit.threshold_constant()
    assert constant == pytest.approx(5.456e-3)
    short = kit.threshold_draw("sky130_fd_pr__nfet_01v8")
    scale = (0.008 * 8 / 0.15 + 0.992) * (0.035 * 7 / 1 + 0.965) * (0.001 * 56 / 0.15 + 0.999)
    assert short.sigma(1, 0.15) == pytest.approx(3.356e-3 * scale / math.sqrt(0.15))
    assert kit.threshold_draw("sky130_fd_pr__pfet_01v8").sigma(4, 0.15) == pytest.approx(5.856e-3 / math.sqrt(0.6))
    with pytest.raises(kit.KitError):
        kit.threshold_constant("sky130_fd_pr__nfet_01v8")


@pytest.mark.skipif(not os.environ.get("PDK_ROOT"), reason="needs the kit")
def test_pair_sigma_is_the_area_law():
    constant = kit.threshold_constant()
    devices = kit.devices()
    draws = {kit.DEVICE: kit.threshold_draw()}
    assert offset.group_sigma(offset.PAIR, devices, draws) == pytest.approx(constant * math.sqrt(2 / (50 * 0.42 * 0.6)))


def test_offset_adds_groups_as_root_sum_of_squares():
    sigmas = {"pair": 3e-3, "latch": 8e-3, "off": 5e-3}
    assert offset.input_offset_sigma(sigmas, {"pair": 1.0, "latch": -0.5, "off": 0.0}) == pytest.approx(5e-3)
    with pytest.raises(ValueError):
        offset.input_offset_sigma(sigmas, {"pair": 1.0})


SECOND_STAGE = offset.Group("second_stage", "second-stage inputs", "MDP", "MDN")
NETLIST = """* cells
.subckt core INP INN OUTP OUTN VDD VSS
X1 OUTP dip VSS VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.3
X2 VSS din OUTN VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w={width} l=0.3
.ends core
.subckt output_latch OUTP OUTN dip VDD VSS
X3 OUTP dip VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends output_latch
"""


def test_series_sources_sit_on_the_dip_side_of_the_core(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(NETLIST.format(width=2))
    shifted, sources = model_bench.shifted_netlist(path, tmp_path, [SECOND_STAGE], kit.devices())
    lines = shifted.read_text().splitlines()
    print(f"shifted netlist: {len(lines)} lines, sources {sources}")
    assert sources == {"second_stage": "vshift_second_stage"}
    assert lines[0] == ".global shift_second_stage"
    assert "eshift_second_stage_dip dip_shift_second_stage dip shift_second_stage 0 1" in lines
    assert any(line.startswith("X1 OUTP dip_shift_second_stage VSS VSS") for line in lines)
    assert any(line.startswith("X2 VSS din OUTN VSS") for line in lines)
    assert "X3 OUTP dip VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15" in lines
    assert lines[-1] == "vshift_second_stage shift_second_stage 0 0"


def test_a_group_missing_from_the_netlist_stops_the_bench(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(NETLIST.format(width=2).replace("w=2 l=0.3\nX2", "w=0.5 l=0.3\nX2"))
    with pytest.raises(measure.MeasureError):
        model_bench.shifted_netlist(path, tmp_path, [SECOND_STAGE], kit.devices())
    path.write_text(NETLIST.format(width=2).replace("X1 OUTP dip", "X1 OUTP dim"))
    with pytest.raises(measure.MeasureError):
        model_bench.shifted_netlist(path, tmp_path, [SECOND_STAGE], kit.devices())


def test_nominal_transfer_follows_the_search():
    array = trim.TrimArray(LSB, 0.5, 0.0, 0.0).nominal()
    for sign in (0, 1):
        for mag in range(32):
            for half in (0, 1):
                expected = search.trip_shift(sign, mag, half) * LSB
                assert array.shift(sign, mag, half) == pytest.approx(expected)


def test_transfer_falls_by_one_step_a_code():
    steps = np.diff(trim.TrimArray(LSB, 0.5, 0.0, 0.0).nominal().transfer())
    assert np.allclose(steps, -LSB)


def test_drawn_bits_hold_their_units():
    generator = np.random.default_rng(1)
    draws = [trim.TrimArray(LSB, 0.5, 0.1, 0.1).draw(generator).bits for _ in range(4000)]
    bits = np.array(draws)
    assert np.allclose(bits.mean(axis=0), [[1, 2, 4, 8, 16]] * 2, rtol=0.02)
    assert np.allclose(bits.std(axis=0), [[0.1 * math.sqrt(2 ** bit) for bit in range(5)]] * 2, rtol=0.1)


def test_delay_fit_recovers_its_parameters():
    model = delay.LatchDelay(t0=200e-12, tau=40e-12, gain=2.7, swing=0.9)
    overdrives = np.array([2, 3, 8, 12, 20]) * 1e-3
    fitted = delay.fit(overdrives, model(overdrives), 2.7, 0.9)
    assert fitted.t0 == pytest.approx(200e-12)
    assert fitted.tau == pytest.approx(40e-12)
    assert fitted(5e-3) == pytest.approx(model(5e-3))


def test_delay_grows_by_tau_each_factor_of_e():
    model = delay.LatchDelay(t0=200e-12, tau=40e-12, gain=2.7, swing=0.9)
    assert model(1e-3) - model(math.e * 1e-3) == pytest.approx(40e-12)


def test_white_noise_integrates_to_its_bandwidth():
    frequency = np.logspace(6, 12, 241)
    density = np.full_like(frequency, 10e-9)
    bandwidth = noise.integration_bandwidth(400e-12)
    assert bandwidth == pytest.approx(1.25e9)
    assert noise.decision_noise(frequency, density, bandwidth) == pytest.approx(10e-9 * math.sqrt(bandwidth - 1e6))


def test_search_rounds_to_the_nearest_code_without_noise():
    for offset_lsb in np.linspace(-30.4, 30.4, 609):
        die = Die(corner(), np.random.default_rng(0))
        die.offset = offset_lsb * LSB
        result = search.calibrate(die.decide)
        residual = die.trip(result.sign, result.mag, result.half)
        assert abs(residual) <= 0.5 * LSB + 1e-12, offset_lsb


def test_offsets_beyond_full_scale_are_counted():
    die = Die(corner(), np.random.default_rng(0))
    for offset_lsb, inside in ((30.9, True), (-30.9, True), (31.1, False), (-31.1, False)):
        die.offset = offset_lsb * LSB
        assert die.within_range() == inside, offset_lsb
    setting = corner(offset_sigma=40 * LSB)
    residuals, codes, beyond, _ = calibration_yield.calibrate_dies(setting, dies=400)
    print(f"{np.count_nonzero(beyond)} of 400 dies beyond the trim range")
    assert 0 < np.count_nonzero(beyond) < 400
    assert np.all(np.abs(codes[beyond]) == 31)
    assert np.all(np.abs(residuals[~beyond]) <= 0.5 * LSB + 1e-12)


def test_record_repeats_with_its_seed():
    setting = corner(noise=0.25e-3, unit_sigma=0.05, half_sigma=0.05)
    first, codes, _, decisions = calibration_yield.calibrate_dies(setting, dies=200)
    second, _, _, _ = calibration_yield.calibrate_dies(setting, dies=200)
    assert np.array_equal(first, second)
    assert decisions == 200 * 18
    assert np.all(np.abs(codes) <= 31)


def test_fit_file_round_trip(tmp_path):
    setting = corner()
    setting.save(tmp_path / "fit.json")
    assert Corner.load(tmp_path / "fit.json") == setting
