"""Isolation against ground inductance, and match against ANT pad capacitance."""

import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
SOURCE = "extracted core, drivers and bias with the macro's RF wires"
SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
FIGURE = re.compile(r"^(il_db|iso_db|s11_db) = (\S+)$")

# What each sweep varies, the figure it holds and on which side of the limit
SWEEPS = {
    "ground": {"parameter": "lgnd", "unit": 1e-9, "unit_name": "nH", "figure": "iso_db", "limit": 25.0,
               "holds": lambda value, limit: value >= limit, "plot": "ground_inductance.png",
               "xlabel": "ground-return inductance from VSS to the board (nH)",
               "ylabel": "worst throw-to-throw isolation at 2.45 GHz (dB)",
               "title": "Isolation against the shared ground return, make ground-sweep (sparam)",
               "limit_text": "specification limit, 25 dB"},
    "pad": {"parameter": "cpad", "unit": 1e-15, "unit_name": "fF", "figure": "s11_db", "limit": -12.0,
            "holds": lambda value, limit: value <= limit, "plot": "ant_pad.png",
            "xlabel": "pad capacitance at ANT to VSS (fF)",
            "ylabel": "worst S11 at ANT, 0.1 to 2.5 GHz (dB)",
            "title": "ANT match against an added pad capacitance, make pad-sweep (sparam)",
            "limit_text": "specification stretch limit, -12 dB"},
}


def arguments():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("sweep", choices=sorted(SWEEPS))
    parser.add_argument("--runs", required=True, help="signoff sim output folder of the sweep")
    parser.add_argument("--output", default="doc")
    return parser.parse_args()


def si_value(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text.strip())
    if match is None:
        raise SystemExit(f"plot: {text!r} is not a number with an SI prefix")
    return float(match.group(1)) * SCALES[match.group(2)]


def corner_of(folder):
    for corner in sorted(CORNERS, key=len, reverse=True):
        if folder.name == corner or folder.name.startswith(corner + "_"):
            return corner
    return None


def read_runs(runs, parameter):
    """Figures keyed by corner and parameter value, from each run's deck and post.log."""
    results = {}
    folders = sorted(path for path in Path(runs).glob("spec/sparam/*") if path.is_dir())
    if not folders:
        raise SystemExit(f"plot: no sparam runs under {runs}")
    setting = re.compile(rf"^\.param {parameter}=(\S+)$")
    for folder in folders:
        corner = corner_of(folder)
        if corner is None:
            raise SystemExit(f"plot: {folder} is not a run at one of {', '.join(CORNERS)}")

        # Take the swept value from the first setting in the deck, which signoff writes
        deck = folder / "run.sp"
        values = [setting.match(line) for line in deck.read_text().splitlines()] if deck.is_file() else []
        values = [match.group(1) for match in values if match]
        if not values:
            raise SystemExit(f"plot: {deck} sets no {parameter}")
        value = si_value(values[0])

        # Read the figures of the run
        log = folder / "post.log"
        if not log.is_file():
            raise SystemExit(f"plot: {folder} has no post.log, so its run failed")
        figures = {}
        for line in log.read_text().splitlines():
            match = FIGURE.match(line.strip())
            if match:
                figures[match.group(1)] = float(match.group(2))
        if len(figures) != 3:
            raise SystemExit(f"plot: {log} lacks some of il_db, iso_db and s11_db, so its run failed")
        if (corner, value) in results:
            raise SystemExit(f"plot: {parameter} = {value:g} at {corner} appears twice")
        results[(corner, value)] = figures
        print(f"plot: read {log}")

    # Check every corner has every value
    values = sorted({value for _, value in results})
    missing = [f"{value:g} at {corner}" for corner in CORNERS for value in values
               if (corner, value) not in results]
    if missing:
        raise SystemExit(f"plot: no run for {parameter} = {', '.join(missing)}")
    return results, values


def largest_holding(points, limit, holds):
    """Largest swept value before the figure first misses the limit, interpolated on the grid.

    Returns the value and whether the grid's last point still holds.
    """
    if not holds(points[0][1], limit):
        return None, False
    for (low, low_figure), (high, high_figure) in zip(points, points[1:]):
        if not holds(high_figure, limit):
            return low + (high - low) * (limit - low_figure) / (high_figure - low_figure), False
    return points[-1][0], True


def main():
    options = arguments()
    sweep = SWEEPS[options.sweep]
    results, values = read_runs(options.runs, sweep["parameter"])
    unit = sweep["unit"]
    figure = sweep["figure"]

    # List the figures and find each corner's largest holding value
    print(f"{sweep['parameter']}_{sweep['unit_name']} corner il_db iso_db s11_db")
    for value in values:
        for corner in CORNERS:
            row = results[(corner, value)]
            print(f"{value / unit:.3g} {corner} {row['il_db']:.4f} {row['iso_db']:.3f} {row['s11_db']:.3f}")
    largest = {}
    for corner in CORNERS:
        points = [(value, results[(corner, value)][figure]) for value in values]
        value, open_ended = largest_holding(points, sweep["limit"], sweep["holds"])
        largest[corner] = value
        if value is None:
            print(f"{corner}: {figure} misses {sweep['limit']:g} at {values[0] / unit:g} {sweep['unit_name']}")
        else:
            note = ", the whole sweep holds" if open_ended else ""
            print(f"{corner}: largest {sweep['parameter']} holding {figure} within {sweep['limit']:g}: "
                  f"{value / unit:.3g} {sweep['unit_name']}{note}")
    if any(value is None for value in largest.values()):
        raise SystemExit("plot: a corner misses the limit with no added element")
    worst = min(CORNERS, key=lambda corner: largest[corner])
    print(f"largest_{sweep['parameter']}_{sweep['unit_name']} = {largest[worst] / unit:.4g} (at {worst})")

    # Give the loss at that value at the worst corner
    points = [(value, results[(worst, value)]["il_db"]) for value in values]
    for (low, low_loss), (high, high_loss) in zip(points, points[1:]):
        if low <= largest[worst] <= high:
            loss = low_loss + (high_loss - low_loss) * (largest[worst] - low) / (high - low)
            print(f"loss at {worst} there: {loss:.4f} dB, against {points[0][1]:.4f} dB with none")

    # Plot the held figure against the swept value at every corner
    axis_figure, axis = plt.subplots(figsize=(6, 3.6))
    for index, corner in enumerate(CORNERS):
        axis.plot([value / unit for value in values], [results[(corner, value)][figure] for value in values],
                  marker="o", markersize=3, color=f"C{index}", label=corner)
    axis.axhline(sweep["limit"], color="grey", linewidth=0.8)
    axis.text(values[0] / unit, sweep["limit"], sweep["limit_text"], fontsize=7, va="bottom", color="grey")
    axis.axvline(largest[worst] / unit, color="grey", linewidth=0.8, linestyle="--")
    axis.set_xlabel(sweep["xlabel"])
    axis.set_ylabel(sweep["ylabel"])
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=7, ncol=5)
    axis.set_title(f"{sweep['title']}\n{SOURCE}", fontsize=8)
    axis_figure.tight_layout()
    path = Path(options.output) / sweep["plot"]
    axis_figure.savefig(path, dpi=80)
    print(f"plot: wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
