"""Gentle switching figures."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import MeasurementError, envelope  # noqa: E402

CARRIER_HZ = 2.45e9
OFF_LEVEL = 0.2
LEAD = 200e-9
SETTLE = 1.5e-6
FALL_LEAD = 40e-9
FALL_WINDOW = 1.0e-6
SHUNT_RELEASE = 10e-9
SLOPE_SPAN = 4e-9
NAMES = ("v(s1)", "v(s2)", "v(rf1)", "v(rf2)", "v(xdut.gs1)", "v(xdut.gs2)")


def edge(time, voltage, direction):
    """Time of the single stimulus edge through half its swing."""
    half = 0.5 * (np.max(voltage) + np.min(voltage))
    return envelope.crossing(time, voltage, half, direction)


def precharge_level(time, drive, make_time, climb_start, climb_end):
    """Driver output where the pre-charge hands over to the make leg.

    The follower and the make leg charge the same node, so the handover is
    taken where the output's slope, over SLOPE_SPAN, first falls to twice
    its mean slope through the climb, which the make leg sets alone.
    """
    # Average the carrier ripple out over whole periods
    period = 1 / CARRIER_HZ
    grid = np.arange(make_time, climb_end, period / 32)
    smooth = np.convolve(np.interp(grid, time, drive), np.full(32, 1 / 32), mode="valid")
    grid = grid[: smooth.size] + period / 2

    climb_slope = (np.interp(climb_end - period, grid, smooth) - np.interp(climb_start, grid, smooth)) / (
        climb_end - period - climb_start)
    if not climb_slope > 0:
        raise MeasurementError("new series drive does not rise through the climb")
    points = np.arange(make_time + SLOPE_SPAN, climb_start, SLOPE_SPAN / 4)
    slope = (np.interp(points, grid, smooth) - np.interp(points - SLOPE_SPAN, grid, smooth)) / SLOPE_SPAN
    slow = np.nonzero(slope <= 2 * climb_slope)[0]
    if not slow.size:
        raise MeasurementError("new series drive is still pre-charging at the start of the climb")
    return float(np.interp(points[slow[0]] - SLOPE_SPAN / 2, grid, smooth))


def figures(path):
    print(f"reading {path}")
    time, columns = envelope.read_waveforms(path, NAMES)

    # Find the break and the make
    break_time = edge(time, columns["v(s1)"], "fall")
    make_time = edge(time, columns["v(s2)"], "rise")
    print(f"break at {break_time * 1e9:.2f} ns, make at {make_time * 1e9:.2f} ns")
    if not break_time + FALL_WINDOW < make_time - LEAD:
        raise MeasurementError("the break and the make are too close for the fall window")

    # Time the old series gate going off
    off_time = envelope.crossing(time, columns["v(xdut.gs1)"], OFF_LEVEL, "fall", after=break_time)
    if off_time > make_time:
        raise MeasurementError(f"old series gate is still above {OFF_LEVEL} V at the make")

    # Time the fall of the old throw envelope onto its leak level
    print("demodulating RF1")
    centres, old = envelope.envelope(time, columns["v(rf1)"], CARRIER_HZ)
    old_fall = envelope.fall_time(centres, old, break_time - FALL_LEAD, break_time + FALL_WINDOW)

    # Time the rise and the climb of the new throw envelope
    # The new shunt lets go at the make, so the plateau starts there.
    print("demodulating RF2")
    centres, new = envelope.envelope(time, columns["v(rf2)"], CARRIER_HZ)
    rise = envelope.rise_time(centres, new, make_time - LEAD, make_time + SETTLE)
    climb, plateau, final = envelope.climb(centres, new, make_time, make_time + SETTLE, settle=SHUNT_RELEASE)
    climb_start = envelope.crossing(centres, new, plateau + 0.1 * (final - plateau), "rise",
                                    after=make_time + SHUNT_RELEASE)
    print(f"plateau {plateau / final:.1%} of the final envelope, climb leaves it "
          f"{(climb_start - make_time) * 1e9:.1f} ns after the make")

    # Compare the pre-charge with the drive at the climb's 10% point
    drive = columns["v(xdut.gs2)"]
    level = precharge_level(time, drive, make_time, climb_start, climb_start + climb)
    margin = float(np.interp(climb_start, time, drive)) - level
    print(f"pre-charge to {level:.3f} V, drive at the 10% point {level + margin:.3f} V")

    return {
        "fall_ns": (off_time - break_time) * 1e9,
        "rise_ns": rise * 1e9,
        "climb_ns": climb * 1e9,
        "old_fall_ns": old_fall * 1e9,
        "dead_ns": (climb_start - make_time) * 1e9,
        "plateau_pct": 100 * plateau / final,
        "precharge_mv": margin * 1e3,
    }


def main():
    run_folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        values = figures(run_folder / "gentle.txt")
    except MeasurementError as error:
        print(f"gentle: {error}", file=sys.stderr)
        return 1

    for name, value in values.items():
        print(f"{name} = {value:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
