"""Tests of the waveform measurements."""

import numpy as np
import pytest

import measure


def write_table(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def test_read_table(tmp_path):
    path = tmp_path / "wave.txt"
    write_table(path, {"time": np.arange(4) * 1e-9, "v(a)": [0, 1, 2, 3], "v(b)": [5, 6, 7, 8]})
    table = measure.read_table(path, ["v(b)", "v(a)"])
    assert table["v(b)"][2] == 7
    assert table["v(a)"][3] == 3


@pytest.mark.parametrize("text", [
    "",
    "time v(a)\n0 1\n1e-9\n2e-9 3\n",
    "time v(a)\n0 1\n1e-9 x\n2e-9 3\n",
    "time v(a)\n0 1\n0 2\n1e-9 3\n",
    "v(a) time\n0 1\n1 2\n2 3\n",
])
def test_read_table_refuses_garbled_files(tmp_path, text):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    with pytest.raises(measure.MeasureError):
        measure.read_table(path, ["v(a)"])


def test_read_table_refuses_missing_file_and_column(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_table(tmp_path / "none.txt", ["v(a)"])
    path = tmp_path / "wave.txt"
    write_table(path, {"time": np.arange(3.0), "v(a)": [0, 1, 2]})
    with pytest.raises(measure.MeasureError):
        measure.read_table(path, ["v(c)"])


def test_crossings_find_both_edges():
    time = np.linspace(0, 10e-9, 1001)
    phase = np.mod(time, 4e-9)
    wave = np.clip((phase - 1e-9) / 0.2e-9, 0, 1) - np.clip((phase - 3e-9) / 0.2e-9, 0, 1)
    rising = measure.crossings(time, wave, 0.5, rising=True)
    falling = measure.crossings(time, wave, 0.5, rising=False)
    assert np.allclose(rising, [1.1e-9, 5.1e-9, 9.1e-9], atol=0.01e-9)
    assert np.allclose(falling, [3.1e-9, 7.1e-9], atol=0.01e-9)


def test_crossings_interpolate():
    time = np.array([0.0, 1.0, 2.0])
    assert measure.crossings(time, [0.0, 0.0, 2.0], 0.5)[0] == pytest.approx(1.25)


def test_judge_decisions_counts_only_large_overdrive():
    overdrive = np.array([10e-3, -10e-3, 2e-3, -2e-3, 5e-3, -5e-3])
    flags = np.array([False, True, True, False, True, True])
    errors, counted = measure.judge_decisions(overdrive, flags, 4e-3)
    assert counted == 4
    assert errors == 1


def test_judge_decisions_catches_a_swapped_sense():
    overdrive = np.array([10e-3, -10e-3, 20e-3])
    assert measure.judge_decisions(overdrive, overdrive > 0, 4e-3) == (3, 3)
    assert measure.judge_decisions(overdrive, overdrive < 0, 4e-3) == (0, 3)


def test_judge_decisions_refuses_unequal_lengths():
    with pytest.raises(measure.MeasureError):
        measure.judge_decisions([1e-2, 2e-2], [True], 4e-3)


def test_edges_between():
    edges = np.array([1.0, 2.0, 3.0, 4.0])
    assert measure.edges_between(edges, 1.5, 4.0) == 3
    assert measure.edges_between(edges, 1.0, 1.5) == 0


def test_clock_to_output_keeps_only_the_same_cycle():
    clock = np.array([0.0, 2.5, 5.0])
    output = np.array([0.8, 3.6, 8.0])
    delays = measure.clock_to_output(clock, output, 2.5)
    assert np.allclose(delays, [0.8, 1.1])


def test_trip_point_middle_of_bracket():
    trip, width = measure.trip_point([1.0, 3.0, 2.0, 2.5], [False, True, False, True])
    assert trip == pytest.approx(2.25)
    assert width == pytest.approx(0.5)


def test_trip_point_refuses_unbracketed_or_crossed_trials():
    with pytest.raises(measure.MeasureError):
        measure.trip_point([1.0, 2.0], [True, True])
    with pytest.raises(measure.MeasureError):
        measure.trip_point([1.0, 2.0], [True, False])
    with pytest.raises(measure.MeasureError):
        measure.trip_point([1.0, 1.2], [True, False], overlap=0.1)


def test_trip_point_accepts_a_small_overlap():
    trip, width = measure.trip_point([1.0, 1.05, 3.0], [True, False, True], overlap=0.1)
    assert trip == pytest.approx(1.025)
    assert width == pytest.approx(-0.05)


def test_bisect_finds_a_known_trip_point():
    trip = 1.234e-3
    found, calls = measure.bisect(lambda value: value > trip, -5e-3, 5e-3, 0.05e-3)
    assert abs(found - trip) <= 0.025e-3
    assert calls < 20


def test_bisect_widens_a_wrong_bracket_both_ways():
    for trip in (-12e-3, 14e-3):
        found, _ = measure.bisect(lambda value: value > trip, -1e-3, 1e-3, 0.05e-3)
        assert abs(found - trip) <= 0.025e-3


def test_bisect_fails_when_the_decision_never_turns():
    with pytest.raises(measure.MeasureError):
        measure.bisect(lambda value: False, -1e-3, 1e-3, 0.05e-3, widen=3)


def test_bisect_with_input_noise_misses_its_resolution():
    # Each decision sees its own 0.3 mV of differential noise, as a noisy VREF would give.
    trip = 1.0e-3
    misses = []
    for seed in range(20):
        generator = np.random.default_rng(seed)
        found, _ = measure.bisect(lambda value: value + generator.normal(0, 0.3e-3) > trip, -5e-3, 5e-3, 0.05e-3)
        misses.append(abs(found - trip))
    assert max(misses) > 0.1e-3
    quiet = [measure.bisect(lambda value: value > trip, -5e-3, 5e-3, 0.05e-3)[0] for _ in range(2)]
    assert quiet[0] == quiet[1]


def test_trim_figures_of_an_ideal_array():
    trips = -1.6e-3 * np.arange(-31, 32)
    trim_range, step, wrong = measure.trim_figures(trips)
    assert trim_range == pytest.approx(31 * 1.6e-3)
    assert step == pytest.approx(1.6e-3)
    assert wrong == 0


def test_trim_figures_find_a_wrong_way_step_and_the_smaller_end():
    trips = -1.6e-3 * np.arange(-31, 32)
    trips[47] = trips[45] + 0.5e-3
    trips[:31] += 3e-3
    trim_range, step, wrong = measure.trim_figures(trips)
    assert wrong == 1
    assert step == pytest.approx(trips[47] - trips[48])
    assert trim_range == pytest.approx(31 * 1.6e-3)
    flipped = -trips[::-1]
    assert measure.trim_figures(flipped)[0] == pytest.approx(31 * 1.6e-3)


def test_trim_figures_refuse_a_short_or_broken_list():
    with pytest.raises(measure.MeasureError):
        measure.trim_figures(np.zeros(62))
    trips = np.zeros(63)
    trips[5] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.trim_figures(trips)


def test_post_prints_figures_and_fails_on_a_missing_file(tmp_path, monkeypatch, capsys):
    write_table(tmp_path / "wave.txt", {"time": np.arange(3.0), "v(a)": [0, 1, 2]})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.post("bench", "wave.txt", ["v(a)"], lambda table: {"top_v": table["v(a)"].max()}) == 0
    assert "top_v = 2.0" in capsys.readouterr().out
    assert measure.post("bench", "none.txt", ["v(a)"], lambda table: {}) == 1
    assert "no such file" in capsys.readouterr().err
