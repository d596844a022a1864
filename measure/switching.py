"""Throw changes seen in switching waveforms."""

from dataclasses import dataclass

import numpy as np

from . import MeasurementError
from . import envelope as rf

THROWS = (1, 2, 3, 4)


@dataclass
class Change:
    """One throw change: the edge that starts it, the throws, the range and its window."""

    edge: float
    old: int
    new: int
    gentle: bool
    stop: float


def edges(time, signal, threshold, direction):
    """Every time the signal crosses threshold in the given direction, interpolated."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.shape != signal.shape or time.size < 2:
        raise MeasurementError("edge search needs a time and a signal of equal length, two points or more")
    before, later = signal[:-1], signal[1:]
    if direction == "rise":
        hits = np.nonzero((before < threshold) & (later >= threshold))[0]
    elif direction == "fall":
        hits = np.nonzero((before > threshold) & (later <= threshold))[0]
    else:
        raise MeasurementError(f"direction must be 'rise' or 'fall', not {direction!r}")
    fraction = (threshold - before[hits]) / (later[hits] - before[hits])
    return time[hits] + fraction * (time[hits + 1] - time[hits])


def level_at(time, signal, at_time, threshold):
    """Logic level of a signal at a time."""
    return bool(np.interp(at_time, time, signal) > threshold)


def clocked_changes(time, clock, select_low, select_high, gentle, supply, first_throw=1, setup=0.5e-9):
    """Throw changes registered by the clock, from the select and range inputs.

    A change starts at the first rising clock edge that comes at least
    `setup` after the select inputs move to a throw other than the current
    one. Each change's window ends at the next change's edge or at the end
    of the data.
    """
    threshold = supply / 2
    clock_edges = edges(time, clock, threshold, "rise")
    if not clock_edges.size:
        raise MeasurementError("clock never rises")

    # Find where the select inputs move
    moves = np.sort(np.concatenate([
        edges(time, select_low, threshold, "rise"), edges(time, select_low, threshold, "fall"),
        edges(time, select_high, threshold, "rise"), edges(time, select_high, threshold, "fall")]))

    changes = []
    current = first_throw
    for move in moves:
        later_edges = clock_edges[clock_edges >= move + setup]
        if not later_edges.size:
            raise MeasurementError(f"no clock edge registers the select change at {move:g} s")
        edge = float(later_edges[0])
        sample = edge - setup / 2
        throw = 1 + level_at(time, select_low, sample, threshold) + 2 * level_at(time, select_high, sample, threshold)
        if throw == current:
            continue
        changes.append(Change(edge, current, throw, level_at(time, gentle, sample, threshold), float(time[-1])))
        current = throw

    if not changes:
        raise MeasurementError("the select inputs never change the throw")
    return _close_windows(changes)


def driven_changes(time, drives, supply):
    """Throw changes set directly by the series drive inputs (1 to 4).

    A change starts where one drive falls, and its new throw is the drive
    that rises next.
    """
    threshold = supply / 2
    falls = sorted((float(t), throw) for throw in THROWS for t in edges(time, drives[throw], threshold, "fall"))
    rises = sorted((float(t), throw) for throw in THROWS for t in edges(time, drives[throw], threshold, "rise"))
    changes = []
    for edge, old in falls:
        following = [(t, throw) for t, throw in rises if t > edge]
        if not following:
            raise MeasurementError(f"no drive rises after throw {old} breaks at {edge:g} s")
        changes.append(Change(edge, old, following[0][1], False, float(time[-1])))
    if not changes:
        raise MeasurementError("no series drive ever falls")
    return _close_windows(changes)


def _close_windows(changes):
    """End each change's window at the next change's edge."""
    for change, following in zip(changes, changes[1:]):
        change.stop = following.edge
    return changes


def throw_envelopes(time, voltages, carrier_hz):
    """Envelope (time, amplitude) of every throw voltage."""
    return {throw: rf.envelope(time, voltages[throw], carrier_hz) for throw in voltages}


def _trace(envelopes, throw):
    """The (time, envelope) pair of one throw."""
    if throw not in envelopes:
        raise MeasurementError(f"no envelope for throw {throw}")
    return envelopes[throw]


def make_time(envelopes, change, level=0.9):
    """Time from the change's edge until the new throw reaches level of its final value."""
    time, values = _trace(envelopes, change.new)
    final = _final_level(time, values, change)
    return rf.crossing(time, values, level * final, "rise", after=change.edge) - change.edge


def gap(envelopes, change, lead=2e-9):
    """Break-before-make gap of one change, old throw at 10% to new throw at 10%."""
    time, old = _trace(envelopes, change.old)
    new_time, new = _trace(envelopes, change.new)
    if not np.array_equal(time, new_time):
        raise MeasurementError("old and new throw envelopes lie on different time grids")
    return rf.gap(time, old, new, change.edge - lead, min(change.stop, time[-1]))


def routed(envelopes, change, source_time, source, settle=1e-9):
    """Whether the change left its new throw routed, judged just before its window ends.

    The reference is the level a lossless switch gives, half the
    open-circuit source envelope at that time.
    """
    time, _ = _trace(envelopes, change.new)
    at_time = min(change.stop, time[-1], source_time[-1]) - settle
    reference = float(np.interp(at_time, source_time, source)) / 2
    return rf.routed(envelopes, change.new, at_time, reference)


def _final_level(time, values, change):
    """Mean envelope over the last 5% of the change's window."""
    stop = min(change.stop, time[-1])
    span = stop - change.edge
    inside = (time >= stop - 0.05 * span) & (time <= stop)
    if not np.any(inside):
        raise MeasurementError(f"no envelope samples at the end of the change at {change.edge:g} s")
    return float(np.mean(values[inside]))


def judge_walk(changes, envelopes, source_time, source, report=print):
    """Worst gap, worst make time and routed count over a walk of changes."""
    gaps, makes, routed_count = [], [], 0
    for change in changes:
        change_gap = gap(envelopes, change)
        make = make_time(envelopes, change)
        ok = routed(envelopes, change, source_time, source)
        gaps.append(change_gap)
        makes.append(make)
        routed_count += ok
        report(f"change {change.old} to {change.new} at {change.edge * 1e9:.2f} ns: "
               f"gap {change_gap * 1e9:.3f} ns, make {make * 1e9:.3f} ns, routed {ok}")
    return {"gap_ns": min(gaps) * 1e9, "make_ns": max(makes) * 1e9, "routed": routed_count}


def judge_hops(changes, envelopes, source_time, source, report=print):
    """Routed count of a hop sequence, and the make time of each change after a gentle one.

    A change that follows a gentle change is timed on its own and left out
    of the routed count.
    """
    routed_count = 0
    after_gentle = []
    for previous, change in zip([None] + changes[:-1], changes):
        range_name = "gentle" if change.gentle else "fast"
        if previous is not None and previous.gentle:
            make = make_time(envelopes, change)
            after_gentle.append(make)
            report(f"change {change.old} to {change.new} at {change.edge * 1e9:.2f} ns, {range_name}, "
                   f"after a gentle change: make {make * 1e9:.3f} ns")
            continue
        ok = routed(envelopes, change, source_time, source)
        routed_count += ok
        report(f"change {change.old} to {change.new} at {change.edge * 1e9:.2f} ns, {range_name}: routed {ok}")
    if not after_gentle:
        raise MeasurementError("no change follows a gentle one")
    return {"routed": routed_count, "make_after_gentle_ns": max(after_gentle) * 1e9}
