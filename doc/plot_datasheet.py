"""Datasheet plots from sign-off runs."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import envelope, sparams  # noqa: E402

CARRIER_HZ = 2.45e9


def arguments():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--sparam", required=True, help="run folder of the sparam bench at tt")
    parser.add_argument("--walk", required=True, help="run folder of the fast bench at tt")
    parser.add_argument("--output", default="doc")
    return parser.parse_args()


def plot_sparameters(folder, output):
    network = sparams.load(Path(folder) / "sel1.s5p")
    frequency = network.f / 1e9
    figure, axis = plt.subplots(figsize=(6, 3.6))
    axis.plot(frequency, -network.s_db[:, 1, 0], label="insertion loss, ANT to RF1")
    axis.plot(frequency, -network.s_db[:, 2, 1], label="isolation, RF1 to RF2")
    axis.plot(frequency, -network.s_db[:, 0, 0], label="return loss at ANT")
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("dB")
    axis.set_yscale("log")
    axis.axvline(2.45, color="grey", linewidth=0.5)
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=8)
    axis.set_title("Small signal, RF1 selected, tt, schematic (sparam bench)", fontsize=9)
    figure.tight_layout()
    path = Path(output) / "sparameters_tt.png"
    figure.savefig(path, dpi=80)
    print(f"plot: wrote {path}")


def plot_walk(folder, output):
    names = [f"v(rf{throw})" for throw in (1, 2, 3, 4)] + ["v(clk)"]
    time, columns = envelope.read_waveforms(Path(folder) / "walk.dat", names)
    figure, axes = plt.subplots(2, 1, figsize=(6, 4.2), sharex=True, gridspec_kw={"height_ratios": [3, 1]})
    for throw in (1, 2, 3, 4):
        centres, amplitude = envelope.envelope(time, columns[f"v(rf{throw})"], CARRIER_HZ)
        axes[0].plot(centres * 1e9, amplitude * 1e3, label=f"RF{throw}")
    axes[0].set_ylabel("envelope (mV)")
    axes[0].legend(fontsize=8, ncol=4)
    axes[0].grid(True, linewidth=0.3)
    axes[0].set_title("Fast range walk from CLK edges, tt, schematic (fast bench)", fontsize=9)
    axes[1].plot(time * 1e9, columns["v(clk)"])
    axes[1].set_ylabel("CLK (V)")
    axes[1].set_xlabel("time (ns)")
    axes[1].grid(True, linewidth=0.3)
    figure.tight_layout()
    path = Path(output) / "fast_walk_tt.png"
    figure.savefig(path, dpi=80)
    print(f"plot: wrote {path}")


def main():
    options = arguments()
    plot_sparameters(options.sparam, options.output)
    plot_walk(options.walk, options.output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
