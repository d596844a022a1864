"""S-parameters of every state from the touchstone views."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import MeasurementError, sparams  # noqa: E402

SOURCE = "extracted core, drivers and bias with the macro's RF wires"


def arguments():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--views", default="build/views/touchstone", help="folder that make views writes")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--output", default="doc")
    return parser.parse_args()


def main():
    options = arguments()
    folder = Path(options.views)

    # Read every state's file
    try:
        selected = {throw: sparams.load(folder / f"polethrow_{options.corner}_sel{throw}.s5p")
                    for throw in sparams.THROWS}
        off = sparams.load(folder / f"polethrow_{options.corner}_off.s5p")
    except MeasurementError as error:
        raise SystemExit(f"plot: {error}; run make views first")

    figure, (loss_axis, isolation_axis) = plt.subplots(1, 2, figsize=(8, 3.6))

    # Plot each selected path and the match at ANT
    for throw, network in selected.items():
        frequency = network.f / 1e9
        loss_axis.plot(frequency, network.s_db[:, throw, 0], color=f"C{throw - 1}",
                       label=f"ANT to RF{throw}, RF{throw} selected")
        loss_axis.plot(frequency, network.s_db[:, 0, 0], color=f"C{throw - 1}", linestyle="--",
                       linewidth=0.8, label="S11, that throw selected" if throw == 1 else None)
    loss_axis.plot(off.f / 1e9, off.s_db[:, 0, 0], color="black", linestyle=":", label="S11, all off")
    loss_axis.set_xlabel("frequency (GHz)")
    loss_axis.set_ylabel("dB")
    loss_axis.set_ylim(-30, 0.5)
    loss_axis.legend(fontsize=6, loc="lower left")

    # Plot the weakest isolation between throws in each state, and ANT to each throw with all off
    for throw, network in selected.items():
        others = [other for other in sparams.THROWS if other != throw]
        weakest = np.max([np.maximum(network.s_db[:, other, throw], network.s_db[:, throw, other])
                          for other in others], axis=0)
        isolation_axis.plot(network.f / 1e9, -weakest, color=f"C{throw - 1}",
                            label=f"RF{throw} selected, weakest other pair")
    for throw in sparams.THROWS:
        isolation_axis.plot(off.f / 1e9, -off.s_db[:, throw, 0], color=f"C{throw - 1}", linestyle=":",
                            label=f"ANT to RF{throw}, all off")
    isolation_axis.set_xlabel("frequency (GHz)")
    isolation_axis.set_ylabel("isolation (dB)")
    isolation_axis.legend(fontsize=6, loc="upper right")

    for axis in (loss_axis, isolation_axis):
        axis.axvline(2.45, color="grey", linewidth=0.5)
        axis.grid(True, linewidth=0.3)
    figure.suptitle(f"Every state at {options.corner}, fast range, from make views (sparam)\n{SOURCE}",
                    fontsize=8)
    figure.tight_layout()
    path = Path(options.output) / f"sparameters_states_{options.corner}.png"
    figure.savefig(path, dpi=80)
    print(f"plot: wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
