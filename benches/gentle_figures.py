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
NAMES = ("v(s1)", "v(s2)", "v(rf2)", "v(xdut.gs1)")


def edge(time, voltage, direction):
    """Time of the single stimulus edge through half its swing."""
    half = 0.5 * (np.max(voltage) + np.min(voltage))
    return envelope.crossing(time, voltage, half, direction)


def figures(path):
    print(f"reading {path}")
    time, columns = envelope.read_waveforms(path, NAMES)

    # Find the break and the make
    break_time = edge(time, columns["v(s1)"], "fall")
    make_time = edge(time, columns["v(s2)"], "rise")
    print(f"break at {break_time * 1e9:.2f} ns, make at {make_time * 1e9:.2f} ns")

    # Time the old series gate going off
    off_time = envelope.crossing(time, columns["v(xdut.gs1)"], OFF_LEVEL, "fall", after=break_time)
    if off_time > make_time:
        raise MeasurementError(f"old series gate is still above {OFF_LEVEL} V at the make")

    # Time the rise of the new throw envelope
    print("demodulating RF2")
    centres, amplitude = envelope.envelope(time, columns["v(rf2)"], CARRIER_HZ)
    rise = envelope.rise_time(centres, amplitude, make_time - LEAD, make_time + SETTLE)
    return off_time - break_time, rise


def main():
    run_folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        fall, rise = figures(run_folder / "gentle.txt")
    except MeasurementError as error:
        print(f"gentle: {error}", file=sys.stderr)
        return 1

    print(f"fall_ns = {fall * 1e9:.2f}")
    print(f"rise_ns = {rise * 1e9:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
