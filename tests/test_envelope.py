"""Envelope measurement tests."""

import sys
from pathlib import Path

import numpy as np
import pytest

from measure import MeasurementError, envelope

sys.path.insert(0, str(Path(__file__).resolve().parent / "cases"))

from make_cases import jittered_time, tone  # noqa: E402

CARRIER = 2.45e9
PERIOD = 1 / CARRIER
NS = 1e-9
WAVEFORMS = Path(__file__).resolve().parent / "cases" / "waveforms"


def ramp(time, begin, end):
    return np.clip((time - begin) / (end - begin), 0.0, 1.0)


def test_steady_tone_envelope():
    time = jittered_time(100 * NS)

    # Add DC and a second harmonic, which the demodulation must reject
    voltage = tone(time, 0.3) + 0.1 + 0.05 * np.sin(4 * np.pi * CARRIER * time)
    grid, level = envelope.envelope(time, voltage, CARRIER)
    error = np.max(np.abs(level / 0.3 - 1))
    print(f"steady tone: envelope {level.min():.5f} to {level.max():.5f} V, worst error {error:.2%}")
    assert error < 0.01
    assert grid[0] == pytest.approx(time[0] + PERIOD / 2, rel=0.05)
    assert grid[-1] <= time[-1] - PERIOD / 2 * 0.95


def test_steady_tone_amplitude():
    time = jittered_time(100 * NS)
    voltage = tone(time, 0.3) + 0.1 + 0.05 * np.sin(4 * np.pi * CARRIER * time)
    measured = envelope.amplitude(time, voltage, CARRIER, 10 * NS, 90 * NS)
    print(f"steady tone: amplitude {measured:.5f} V")
    assert measured == pytest.approx(0.3, rel=0.005)


def test_step_crossings():
    # Send two bursts of 0.5 V
    time = jittered_time(50 * NS)
    edges = [10.3 * NS, 20.1 * NS, 30.6 * NS, 40.2 * NS]
    on = ((time >= edges[0]) & (time < edges[1])) | ((time >= edges[2]) & (time < edges[3]))
    grid, level = envelope.envelope(time, tone(time, 0.5 * on), CARRIER)

    # Find each edge at half amplitude
    found = [
        envelope.crossing(grid, level, 0.25, "rise"),
        envelope.crossing(grid, level, 0.25, "fall"),
        envelope.crossing(grid, level, 0.25, "rise", after=15 * NS),
        envelope.crossing(grid, level, 0.25, "fall", after=25 * NS),
    ]
    print("edges (ns):", " ".join(f"{value / NS:.4f}" for value in found))
    for value, edge in zip(found, edges):
        assert value == pytest.approx(edge, abs=0.1 * PERIOD)

    with pytest.raises(MeasurementError, match="never rises"):
        envelope.crossing(grid, level, 0.25, "rise", after=45 * NS)
    with pytest.raises(MeasurementError, match="direction"):
        envelope.crossing(grid, level, 0.25, "up")


@pytest.mark.parametrize("initial", [0.0, 0.1])
def test_rise_time_of_ramp(initial):
    # Ramp the envelope to 0.5 V over 400 ns
    time = jittered_time(650 * NS)
    level = initial + (0.5 - initial) * ramp(time, 100 * NS, 500 * NS)
    grid, measured = envelope.envelope(time, tone(time, level), CARRIER)

    rise = envelope.rise_time(grid, measured, 50 * NS, 600 * NS)
    print(f"ramp from {initial} V: rise time {rise / NS:.2f} ns")
    assert rise == pytest.approx(320 * NS, rel=0.02)
    with pytest.raises(MeasurementError, match="does not fall"):
        envelope.fall_time(grid, measured, 50 * NS, 600 * NS)


def test_fall_time_of_ramp():
    # Ramp the envelope down over 200 ns
    time = jittered_time(400 * NS)
    level = 0.4 * (1 - ramp(time, 100 * NS, 300 * NS))
    grid, measured = envelope.envelope(time, tone(time, level), CARRIER)

    fall = envelope.fall_time(grid, measured, 50 * NS, 350 * NS)
    print(f"falling ramp: fall time {fall / NS:.2f} ns")
    assert fall == pytest.approx(160 * NS, rel=0.02)
    with pytest.raises(MeasurementError, match="does not rise"):
        envelope.rise_time(grid, measured, 50 * NS, 350 * NS)


def switching_pair(break_at, make_at, edge=10 * NS):
    """Envelopes of the old throw falling and the new throw rising.

    The old throw passes 10% of its initial 0.4 V at break_at and the new
    throw passes 10% of its final 0.2 V at make_at.
    """
    time = jittered_time(60 * NS)
    old_end = break_at + 0.1 * edge
    new_begin = make_at - 0.1 * edge
    old = tone(time, 0.4 * (1 - ramp(time, old_end - edge, old_end)))
    new = tone(time, 0.2 * ramp(time, new_begin, new_begin + edge))
    grid, old_level = envelope.envelope(time, old, CARRIER)
    _, new_level = envelope.envelope(time, new, CARRIER)
    return grid, old_level, new_level


@pytest.mark.parametrize("break_at, make_at", [
    (25 * NS, 30 * NS),
    (30 * NS, 25 * NS),
    (27 * NS, 25 * NS),
], ids=["break_before_make", "edges_swapped", "make_before_break"])
def test_gap(break_at, make_at):
    grid, old_level, new_level = switching_pair(break_at, make_at)
    measured = envelope.gap(grid, old_level, new_level, 2 * NS, 58 * NS)
    print(f"gap {measured / NS:+.3f} ns, expected {(make_at - break_at) / NS:+.3f} ns")
    assert measured == pytest.approx(make_at - break_at, abs=0.3 * NS)


def test_gap_refuses_swapped_throws():
    grid, old_level, new_level = switching_pair(25 * NS, 30 * NS)
    with pytest.raises(MeasurementError, match="does not fall") as caught:
        envelope.gap(grid, new_level, old_level, 2 * NS, 58 * NS)
    print(caught.value)


def routing_envelopes(selected_level, other_levels):
    """Envelopes on throws 1 to 4 with throw 2 selected and ramping up to selected_level at 10 ns."""
    time = np.linspace(0, 12 * NS, 13)
    envelopes = {2: (time, selected_level * np.minimum(time / (10 * NS), 1.0))}
    for throw, level in other_levels.items():
        envelopes[throw] = (time, np.full(time.size, level))
    return envelopes


def decibels_below(level, db):
    return level * 10 ** (-db / 20)


@pytest.mark.parametrize("selected_db, leak_db, at_time, expected", [
    (1.4, {1: 26, 3: 30, 4: 26}, 11 * NS, True),
    (-3.0, {1: 26, 3: 30, 4: 26}, 11 * NS, True),
    (1.6, {1: 26, 3: 30, 4: 26}, 11 * NS, False),
    (1.4, {1: 26, 3: 30, 4: 26}, 9 * NS, False),
    (1.4, {1: 24, 3: 30, 4: 26}, 11 * NS, False),
    (1.4, {1: 26, 3: 30, 4: 24}, 11 * NS, False),
], ids=["routed", "above_reference", "low_level", "too_early", "first_other_leaks", "last_other_leaks"])
def test_routed(selected_db, leak_db, at_time, expected):
    reference = 0.5
    selected = decibels_below(reference, selected_db)
    others = {throw: decibels_below(selected, db) for throw, db in leak_db.items()}
    result = envelope.routed(routing_envelopes(selected, others), 2, at_time, reference)
    print(f"selected {-selected_db:+.1f} dB, others {leak_db} dB below, at {at_time / NS:.0f} ns: {result}")
    assert result is expected


def test_routed_refuses_bad_requests():
    envelopes = routing_envelopes(0.5, {1: 0.001})
    with pytest.raises(MeasurementError, match="does not cover"):
        envelope.routed(envelopes, 2, 20 * NS, 0.5)
    with pytest.raises(MeasurementError, match="selected throw"):
        envelope.routed(envelopes, 3, 5 * NS, 0.5)


def test_read_waveforms_round_trip():
    # Read a 0.3 V tone on v(rf1) and a 10 mV one on v(rf2), 20 ns long
    read_time, columns = envelope.read_waveforms(WAVEFORMS / "tone.data", ["V(RF2)", "v(rf1)"])
    measured = envelope.amplitude(read_time, columns["v(rf1)"], CARRIER, 5 * NS, 15 * NS)
    small = envelope.amplitude(read_time, columns["V(RF2)"], CARRIER, 5 * NS, 15 * NS)
    print(f"read {read_time.size} rows, amplitudes {measured:.5f} V and {small:.5f} V")
    assert read_time.size > 1000
    assert read_time[-1] == pytest.approx(20 * NS, rel=0.01)
    assert np.allclose(columns["v(rf1)"], tone(read_time, 0.3), rtol=0, atol=1e-12)
    assert measured == pytest.approx(0.3, rel=0.005)
    assert small == pytest.approx(0.01, rel=0.005)


@pytest.mark.parametrize("name, names, message", [
    ("text.data", ["v(rf1)"], "text where numbers belong"),
    ("missing_column.data", ["v(rf1)"], "row has 2 numbers"),
    ("nan.data", ["v(rf1)"], "NaN"),
    ("time_backwards.data", ["v(rf1)"], "time goes backwards"),
    ("no_time.data", ["v(rf1)"], "not 'time'"),
    ("good.data", ["v(rf3)"], r"no column for v\(rf3\)"),
    ("few_rows.data", ["v(rf1)"], "only 2 rows"),
    ("empty.data", ["v(rf1)"], "empty"),
])
def test_garbled_waveforms_are_refused(name, names, message):
    with pytest.raises(MeasurementError, match=message) as caught:
        envelope.read_waveforms(WAVEFORMS / "garbled" / name, names)
    print(f"{name}: {caught.value}")


def test_repeated_time_point_keeps_the_last_row():
    # Row 4 repeats the time of row 3 with 0.25 V, as ngspice writes at a breakpoint
    time, columns = envelope.read_waveforms(WAVEFORMS / "breakpoint.data", ["v(rf1)"])
    print(time, columns["v(rf1)"])
    assert time.tolist() == [0.0, 1e-12, 3e-12, 4e-12, 6e-12]
    assert columns["v(rf1)"][2] == pytest.approx(0.25)


def test_missing_waveform_file_is_refused():
    absent = WAVEFORMS / "absent.data"
    assert not absent.exists()
    with pytest.raises(MeasurementError, match="not found") as caught:
        envelope.read_waveforms(absent, ["v(rf1)"])
    print(caught.value)
