"""Tests of the throw-change measurements."""

import numpy as np
import pytest

from measure import MeasurementError, switching

SUPPLY = 1.8
CLOCK_PERIOD = 10e-9


def square(time, edges, start_level):
    """Logic waveform that toggles at each edge time, with 100 ps ramps."""
    level = np.full(time.shape, float(start_level))
    for index, edge in enumerate(edges):
        target = float(not start_level) if index % 2 == 0 else float(start_level)
        ramp = np.clip((time - edge) / 100e-12, 0, 1)
        level = np.where(time >= edge, level + (target - level) * ramp, level)
    return level * SUPPLY


def clock(time):
    """100 MHz clock with rising edges at 5 ns plus whole periods."""
    phase = np.mod(time - 5e-9, CLOCK_PERIOD)
    return np.where(phase < CLOCK_PERIOD / 2, SUPPLY, 0.0)


def ramp_envelope(time, start, stop, rise_start, rise_time, fall_start=None, fall_time=None):
    """Envelope that rises linearly from start to stop, or falls when fall_start is given."""
    if fall_start is not None:
        return start + (stop - start) * np.clip((time - fall_start) / fall_time, 0, 1)
    return start + (stop - start) * np.clip((time - rise_start) / rise_time, 0, 1)


def test_edges_find_both_directions():
    time = np.linspace(0, 100e-9, 10001)
    wave = square(time, [20e-9, 50e-9], 0)
    rising = switching.edges(time, wave, SUPPLY / 2, "rise")
    falling = switching.edges(time, wave, SUPPLY / 2, "fall")
    print("rising", rising, "falling", falling)
    assert rising == pytest.approx([20.05e-9], abs=2e-12)
    assert falling == pytest.approx([50.05e-9], abs=2e-12)


def test_clocked_changes_follow_select_and_skip_no_change():
    time = np.linspace(0, 200e-9, 40001)

    # Select moves to throw 2 at 60 ns, back to 1 at 100 ns and 110 ns (no change), to 4 at 150 ns
    low = square(time, [60e-9, 100e-9], 0)
    high = square(time, [150e-9], 0)
    low = np.maximum(low, square(time, [150e-9], 0))
    gentle = square(time, [145e-9], 0)
    changes = switching.clocked_changes(time, clock(time), low, high, gentle, SUPPLY)
    for change in changes:
        print(change)
    assert [(change.old, change.new) for change in changes] == [(1, 2), (2, 1), (1, 4)]
    assert [change.edge for change in changes] == pytest.approx([65e-9, 105e-9, 155e-9], abs=0.2e-9)
    assert [change.gentle for change in changes] == [False, False, True]
    assert changes[0].stop == pytest.approx(changes[1].edge)


def test_clocked_changes_refuse_a_stopped_clock():
    time = np.linspace(0, 100e-9, 1001)
    low = square(time, [60e-9], 0)
    with pytest.raises(MeasurementError, match="clock never rises") as caught:
        switching.clocked_changes(time, np.zeros_like(time), low, 0 * low, 0 * low, SUPPLY)
    print(caught.value)


def test_driven_changes_pair_each_break_with_the_next_make():
    time = np.linspace(0, 100e-9, 10001)
    drives = {1: square(time, [20e-9], 1), 2: square(time, [30e-9, 60e-9], 0),
              3: square(time, [70e-9], 0), 4: 0 * time}
    changes = switching.driven_changes(time, drives, SUPPLY)
    for change in changes:
        print(change)
    assert [(change.old, change.new) for change in changes] == [(1, 2), (2, 3)]
    assert [change.edge for change in changes] == pytest.approx([20.05e-9, 60.05e-9], abs=2e-12)


def walk_envelopes(time, gaps, makes):
    """Envelopes of a walk 1 to 2 to 3 with a chosen gap and make time for each change.

    Each old throw falls linearly over 2 ns from its edge. The new throw rises
    over 2 ns and starts so that its 10% point comes `gap` after the old one's
    10% point. The make time sets how long it then takes to reach 90%.
    """
    full = 0.09
    edges = [20e-9, 60e-9]
    throws = {throw: np.zeros_like(time) for throw in (1, 2, 3, 4)}
    throws[1] = np.full(time.shape, full)
    for (old, new), edge, gap, make in zip([(1, 2), (2, 3)], edges, gaps, makes):
        old_ten = edge + 0.9 * 2e-9
        throws[old] = np.where(time >= edge, full * np.clip(1 - (time - edge) / 2e-9, 0, 1), throws[old])
        new_ten = old_ten + gap
        slope = 0.8 * full / (edge + make - new_ten)
        start = new_ten - 0.1 * full / slope
        rising = np.clip((time - start) * slope, 0, full)
        throws[new] = np.where(time >= edge, rising, throws[new])
    return {throw: (time, values) for throw, values in throws.items()}


def walk_changes():
    return [switching.Change(20e-9, 1, 2, False, 60e-9), switching.Change(60e-9, 2, 3, False, 100e-9)]


@pytest.mark.parametrize("gaps, makes", [((3e-9, 5e-9), (12e-9, 15e-9)), ((5e-9, 3e-9), (15e-9, 12e-9))],
                         ids=["worst_first", "worst_last"])
def test_walk_takes_smallest_gap_and_largest_make(gaps, makes):
    time = np.linspace(0, 100e-9, 20001)
    envelopes = walk_envelopes(time, gaps, makes)
    source = np.full(time.shape, 0.2)
    figures = switching.judge_walk(walk_changes(), envelopes, time, source)
    print(figures)
    assert figures["gap_ns"] == pytest.approx(3.0, abs=0.02)
    assert figures["make_ns"] == pytest.approx(15.0, abs=0.02)
    assert figures["routed"] == 2


def test_walk_gap_sign_shows_make_before_break():
    time = np.linspace(0, 100e-9, 20001)
    envelopes = walk_envelopes(time, (-1e-9, 4e-9), (12e-9, 12e-9))
    figures = switching.judge_walk(walk_changes(), envelopes, time, np.full(time.shape, 0.2))
    print(figures)
    assert figures["gap_ns"] == pytest.approx(-1.0, abs=0.02)


def test_walk_counts_a_throw_left_low_as_not_routed():
    time = np.linspace(0, 100e-9, 20001)
    envelopes = walk_envelopes(time, (3e-9, 3e-9), (12e-9, 12e-9))

    # Halve the last throw, 6 dB below a lossless switch
    envelopes[3] = (time, envelopes[3][1] / 2)
    figures = switching.judge_walk(walk_changes(), envelopes, time, np.full(time.shape, 0.2))
    print(figures)
    assert figures["routed"] == 1


def test_hops_leave_the_change_after_a_gentle_one_out_of_the_count():
    time = np.linspace(0, 100e-9, 20001)
    envelopes = walk_envelopes(time, (3e-9, 3e-9), (12e-9, 14e-9))
    changes = walk_changes()
    changes[0].gentle = True
    figures = switching.judge_hops(changes, envelopes, time, np.full(time.shape, 0.2))
    print(figures)
    assert figures["routed"] == 1
    assert figures["make_after_gentle_ns"] == pytest.approx(14.0, abs=0.02)


def test_hops_without_a_gentle_change_are_refused():
    time = np.linspace(0, 100e-9, 20001)
    envelopes = walk_envelopes(time, (3e-9, 3e-9), (12e-9, 14e-9))
    with pytest.raises(MeasurementError, match="no change follows a gentle one") as caught:
        switching.judge_hops(walk_changes(), envelopes, time, np.full(time.shape, 0.2))
    print(caught.value)


def test_walk_without_an_envelope_for_the_new_throw_is_refused():
    time = np.linspace(0, 100e-9, 20001)
    envelopes = walk_envelopes(time, (3e-9, 3e-9), (12e-9, 12e-9))
    del envelopes[3]
    with pytest.raises(MeasurementError, match="no envelope for throw 3") as caught:
        switching.judge_walk(walk_changes(), envelopes, time, np.full(time.shape, 0.2))
    print(caught.value)
