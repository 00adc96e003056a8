"""Tests of the threshold-settling measurement after a step of VREF."""

import numpy as np
import pytest

import measure
import vref_step_post

PERIOD = 2.5e-9
VDD = 1.8


def table(tau=150e-9, step=0.0425, ripple=3e-3, length=1520e-9):
    """An INN that follows a VREF step with time constant tau, with clock-rate kickback on both copies."""
    time = np.arange(0, length, 10e-12)
    phase = np.mod(time - 0.2e-9, PERIOD)
    clock = np.where(phase < 1.25e-9, VDD, 0.0)
    kick = ripple * np.where(phase < 1.25e-9, -1.0, 0.2)
    after = np.clip(time - 20e-9, 0, None)
    vref_step = np.where(time < 20e-9, 0.85, 0.85 + step)
    inn_step = 0.85 + step * (1 - np.exp(-after / tau)) * (time >= 20e-9) + kick
    return {
        "time": time,
        "v(clkc)": clock,
        "v(vref_step)": vref_step,
        "v(vref_final)": np.full_like(time, 0.85 + step),
        "v(inn_step)": inn_step,
        "v(inn_final)": np.full_like(time, 0.85 + step) + kick,
    }


def test_settling_time_of_a_known_time_constant():
    figures = vref_step_post.figures(table(tau=150e-9))
    # 42.5 mV decays to 1 mV after tau ln(42.5), within a clock period
    assert float(figures["settle_ns"]) == pytest.approx(150 * np.log(42.5), abs=2.5)
    assert float(figures["first_lag_mv"]) < -38


def test_settling_time_follows_the_time_constant():
    fast = float(vref_step_post.figures(table(tau=75e-9))["settle_ns"])
    slow = float(vref_step_post.figures(table(tau=150e-9))["settle_ns"])
    assert slow == pytest.approx(2 * fast, rel=0.03)


def test_a_threshold_still_moving_at_the_end_fails():
    with pytest.raises(measure.MeasureError, match="still"):
        vref_step_post.figures(table(tau=600e-9))


def test_a_missing_step_fails():
    with pytest.raises(measure.MeasureError, match="step of VREF"):
        vref_step_post.figures(table(step=0.0))


def test_a_missing_column_fails(tmp_path):
    (tmp_path / "vref_step.txt").write_text("time v(clkc)\n0 0\n1e-9 1.8\n")
    with pytest.raises(measure.MeasureError):
        measure.read_table(tmp_path / "vref_step.txt", vref_step_post.COLUMNS)
