"""Switching figures of the throw walks."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import MeasurementError, envelope, switching  # noqa: E402

CARRIER_HZ = 2.45e9
THROW_NODES = {throw: f"v(rf{throw})" for throw in switching.THROWS}


def arguments():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--drives", action="store_true",
                        help="changes come from the series drive inputs, not from the clock and select")
    parser.add_argument("--hops", action="store_true",
                        help="judge routing only, and time the change that follows a gentle one on its own")
    parser.add_argument("--file", default="walk.dat")
    return parser.parse_args()


def load(path, drives):
    names = list(THROW_NODES.values()) + ["v(src)", "v(vdd)"]
    if drives:
        names += [f"v(s{throw})" for throw in switching.THROWS]
    else:
        names += ["v(clk)", "v(sel0)", "v(sel1)", "v(gentle)"]
    return envelope.read_waveforms(path, names)


def main():
    options = arguments()
    path = Path(os.environ.get("SIGNOFF_DIR", ".")) / options.file
    try:
        time, columns = load(path, options.drives)
        supply = float(np.median(columns["v(vdd)"]))

        # Find the throw changes
        if options.drives:
            drives = {throw: columns[f"v(s{throw})"] for throw in switching.THROWS}
            changes = switching.driven_changes(time, drives, supply)
        else:
            changes = switching.clocked_changes(
                time, columns["v(clk)"], columns["v(sel0)"], columns["v(sel1)"], columns["v(gentle)"], supply)

        # Demodulate every throw and the open-circuit source
        voltages = {throw: columns[node] for throw, node in THROW_NODES.items()}
        envelopes = switching.throw_envelopes(time, voltages, CARRIER_HZ)
        source_time, source = envelope.envelope(time, columns["v(src)"], CARRIER_HZ)

        if options.hops:
            figures = switching.judge_hops(changes, envelopes, source_time, source)
        else:
            figures = switching.judge_walk(changes, envelopes, source_time, source)
    except MeasurementError as error:
        print(f"walk: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
