"""Datasheet plots from sign-off runs."""

import argparse
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import envelope, sparams  # noqa: E402
from measure.hops import conduction  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

import fit_arm  # noqa: E402

CARRIER_HZ = 2.45e9


CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
SOURCE = "extracted core, drivers and bias"


def arguments():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", required=True,
                        help="spec folder of a signoff run, holding sparam/tt, fast/tt, gentle/CORNER and model/tt")
    parser.add_argument("--output", default="doc")
    return parser.parse_args()


def plot_sparameters(folder, output):
    network = sparams.load(Path(folder) / "sel1.s5p")
    frequency = network.f / 1e9
    figure, axis = plt.subplots(figsize=(6, 3.6))
    axis.plot(frequency, network.s_db[:, 1, 0], label="S21, ANT to RF1")
    axis.plot(frequency, network.s_db[:, 2, 1], label="S32, RF1 to RF2")
    axis.plot(frequency, network.s_db[:, 0, 0], label="S11 at ANT")
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("dB")
    axis.axvline(2.45, color="grey", linewidth=0.5)
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=8)
    axis.set_title(f"Small signal, RF1 selected, tt, {SOURCE} (sparam)", fontsize=8)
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
    axes[0].set_title(f"Fast range walk from CLK edges, tt, {SOURCE} (fast)", fontsize=8)
    axes[1].plot(time * 1e9, columns["v(clk)"])
    axes[1].set_ylabel("CLK (V)")
    axes[1].set_xlabel("time (ns)")
    axes[1].grid(True, linewidth=0.3)
    figure.tight_layout()
    path = Path(output) / "fast_walk_tt.png"
    figure.savefig(path, dpi=80)
    print(f"plot: wrote {path}")


def plot_gentle(folder, output):
    figure, axis = plt.subplots(figsize=(6, 3.6))
    for corner in CORNERS:
        time, columns = envelope.read_waveforms(Path(folder) / corner / "gentle.txt", ["v(s2)", "v(rf2)"])

        # Align each corner on its make
        half = 0.5 * (columns["v(s2)"].max() + columns["v(s2)"].min())
        make = envelope.crossing(time, columns["v(s2)"], half, "rise")
        centres, amplitude = envelope.envelope(time, columns["v(rf2)"], CARRIER_HZ)
        window = (centres > make - 100e-9) & (centres < make + 900e-9)
        axis.plot((centres[window] - make) * 1e9, amplitude[window] * 1e3, label=corner)
    axis.set_xlabel("time from the make (ns)")
    axis.set_ylabel("RF2 envelope (mV)")
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=8)
    axis.set_title(f"Gentle make at every corner, {SOURCE} (gentle)", fontsize=8)
    figure.tight_layout()
    path = Path(output) / "gentle_make.png"
    figure.savefig(path, dpi=80)
    print(f"plot: wrote {path}")


def plot_model(folder, output):
    folder = Path(folder)
    parameters = json.loads((folder / "arm_params.json").read_text())
    supply = parameters["supply"]
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.4))

    # Series arm conduction against its gate
    sweep = sorted((step, gate, matrix) for step, gate, matrix in
                   fit_arm.read_core_admittance(folder / "core_admittance.dat") if step >= 0)
    gate = np.array([voltage for _, voltage, _ in sweep])
    measured = np.array([(-matrix[0, 1]).real for _, _, matrix in sweep])
    series = parameters["series"]
    fine = np.linspace(0, supply, 200)
    modelled = series["g_off"] + (series["g_on"] - series["g_off"]) * conduction(
        fine / supply, series["threshold"], series["slope"], series["degradation"])
    axes[0].semilogy(gate, np.maximum(measured, 1e-7) * 1e3, "o", markersize=3, label="transistors")
    axes[0].semilogy(fine, np.maximum(modelled, 1e-7) * 1e3, label="model")
    axes[0].set_xlabel("series gate (V)")
    axes[0].set_ylabel("conductance at 2.45 GHz (mS)")
    axes[0].set_ylim(1e-3, 1e3)
    axes[0].grid(True, linewidth=0.3)
    axes[0].legend(fontsize=8)

    # Fast change from RF1 to RF2
    transistor_time, transistor = fit_arm.read_states(folder / "drive_steps.dat", supply=True)
    model_time, model = fit_arm.read_states(folder / "model_steps.dat")
    for number, name in enumerate(("xs1", "xh1", "xs2", "xh2")):
        colour = f"C{number}"
        axes[1].plot(transistor_time * 1e9, transistor[name], color=colour, label=name)
        axes[1].plot(model_time * 1e9, model[name], color=colour, linestyle="--")
    axes[1].set_xlim(45, 80)
    axes[1].set_xlabel("time (ns), breaks at 50 ns, makes at 60 ns")
    axes[1].set_ylabel("gate state (share of VDD)")
    axes[1].grid(True, linewidth=0.3)
    axes[1].legend(fontsize=7, loc="center right", title="solid transistors, dashed model", title_fontsize=6)
    figure.suptitle(f"Arm model against the transistors, tt, {SOURCE} (model)", fontsize=8)
    figure.tight_layout()
    path = Path(output) / "model_fit_tt.png"
    figure.savefig(path, dpi=80)
    print(f"plot: wrote {path}")


def main():
    options = arguments()
    runs = Path(options.runs)
    plot_sparameters(runs / "sparam" / "tt", options.output)
    plot_walk(runs / "fast" / "tt", options.output)
    plot_gentle(runs / "gentle", options.output)
    plot_model(runs / "model" / "tt", options.output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
