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
NAMES = ("v(s1)", "v(s2)", "v(gate)", "v(rf2)", "v(xdut.xc.xs1.gate)")


def edge(time, voltage, direction):
    """Time of the single stimulus edge through half its swing."""
    half = 0.5 * (np.max(voltage) + np.min(voltage))
    return envelope.crossing(time, voltage, half, direction)


def require_carrier(time, gate, start, stop, what):
    """Refuse a judged window in which the carrier is not at full amplitude."""
    inside = (time >= start) & (time <= stop)
    if not np.any(inside) or np.min(gate[inside]) < 0.999:
        raise MeasurementError(f"carrier is not steady over the {what} ({start:g} s to {stop:g} s)")


def figures(path):
    print(f"reading {path}")
    time, columns = envelope.read_waveforms(path, NAMES)
    gate = columns["v(gate)"]

    # Find the break and the make
    break_time = edge(time, columns["v(s1)"], "fall")
    make_time = edge(time, columns["v(s2)"], "rise")
    print(f"break at {break_time * 1e9:.2f} ns, make at {make_time * 1e9:.2f} ns")

    # Time the old series gate going off
    off_time = envelope.crossing(time, columns["v(xdut.xc.xs1.gate)"], OFF_LEVEL, "fall", after=break_time)
    require_carrier(time, gate, break_time, off_time, "fall")
    fall = off_time - break_time

    # Time the rise of the new throw envelope
    start, stop = make_time - LEAD, make_time + SETTLE
    require_carrier(time, gate, start - 1 / CARRIER_HZ, stop + 1 / CARRIER_HZ, "rise")
    print("demodulating RF2")
    centres, amplitude = envelope.envelope(time, columns["v(rf2)"], CARRIER_HZ)
    rise = envelope.rise_time(centres, amplitude, start, stop)
    return fall, rise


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
