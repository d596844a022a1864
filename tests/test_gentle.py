"""Gentle climb and old throw fall tests."""

from pathlib import Path

import numpy as np
import pytest

from measure import MeasurementError, envelope

CASES = Path(__file__).parent / "cases"
CARRIER = 2.45e9
NS = 1e-9
RELEASE = 100 * NS
STOP = 1150 * NS


def read_case(name):
    time, columns = envelope.read_waveforms(CASES / name, ["env"])
    return time, columns["env"]


@pytest.mark.parametrize("name", ["gentle_climb.data", "gentle_climb_low_plateau.data"])
def test_climb_from_the_plateau(name):
    # Climb from 180 to 580 ns, so 10 to 90% of the way takes 320 ns
    time, level = read_case(name)
    climb, plateau, final = envelope.climb(time, level, RELEASE, STOP)
    print(f"{name}: climb {climb / NS:.2f} ns, plateau {plateau:.4f} V, final {final:.4f} V")
    assert climb == pytest.approx(320 * NS, rel=0.01)
    assert plateau == pytest.approx(level[150], rel=0.01)
    assert final == pytest.approx(0.093, rel=0.001)


def test_climb_is_not_the_rise():
    # The rise is timed from the shunted level, so it starts at the release here
    time, level = read_case("gentle_climb.data")
    rise = envelope.rise_time(time, level, 50 * NS, STOP)
    climb, _, _ = envelope.climb(time, level, RELEASE, STOP)
    print(f"rise {rise / NS:.1f} ns, climb {climb / NS:.1f} ns")
    assert rise > climb + 50 * NS


def test_climb_through_the_demodulator():
    # Put the case envelope on a carrier with uneven time steps
    time, level = read_case("gentle_climb.data")
    rng = np.random.default_rng(3)
    steps = rng.uniform(0.4, 1.6, 200000) / (CARRIER * 25)
    fine = np.concatenate(([0.0], np.cumsum(steps)))
    fine = fine[fine <= time[-1]]
    tone = np.interp(fine, time, level) * np.sin(2 * np.pi * CARRIER * fine + 0.3)

    centres, measured = envelope.envelope(fine, tone, CARRIER)
    climb, plateau, _ = envelope.climb(centres, measured, RELEASE, STOP)
    print(f"demodulated climb {climb / NS:.2f} ns, plateau {plateau:.4f} V")
    assert climb == pytest.approx(320 * NS, rel=0.01)


def test_old_fall_onto_the_leak_level():
    # Fall from 300 to 400 ns onto the leak level, so 90 to 10% of the way takes 80 ns
    time, level = read_case("gentle_old_fall.data")
    fall = envelope.fall_time(time, level, 100 * NS, 1000 * NS)
    print(f"old fall {fall / NS:.2f} ns")
    assert fall == pytest.approx(80 * NS, rel=0.01)


def test_swapped_edges_are_refused():
    time, climbing = read_case("gentle_climb.data")
    _, falling = read_case("gentle_old_fall.data")
    with pytest.raises(MeasurementError, match="does not climb") as caught:
        envelope.climb(time, falling, RELEASE, STOP)
    print(caught.value)
    with pytest.raises(MeasurementError, match="does not fall") as caught:
        envelope.fall_time(time, climbing, 100 * NS, 1000 * NS)
    print(caught.value)


def test_garbled_case_is_refused():
    with pytest.raises(MeasurementError, match="text where numbers belong") as caught:
        read_case("gentle_climb_garbled.data")
    print(caught.value)


def test_missing_case_is_refused():
    with pytest.raises(MeasurementError, match="not found") as caught:
        read_case("gentle_climb_absent.data")
    print(caught.value)
