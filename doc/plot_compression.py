"""Compression against input level."""

import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ("tt", "ss_hot", "ff_hot")
RANGES = ("fast", "gentle")
LIMIT_DB = 1.0
SOURCE = "extracted core, drivers and bias"
FIGURE = re.compile(r"^comp(\d+)_(fast|gentle)_db = (\S+)$")


def arguments():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", default="build/signoff/compression_sweep",
                        help="folder of make compression-sweep, one signoff sim output for each pair of levels")
    parser.add_argument("--output", default="doc")
    return parser.parse_args()


def corner_of(folder):
    for corner in CORNERS:
        if folder.name == corner or folder.name.startswith(corner + "_"):
            return corner
    return None


def read_runs(runs):
    """Compression in dB keyed by corner, range and available power in dBm."""
    compression = {}
    folders = sorted(path for path in Path(runs).glob("*/spec/compression/*") if path.is_dir())
    if not folders:
        raise SystemExit(f"plot: no compression runs under {runs}; run make compression-sweep first")
    for folder in folders:
        corner = corner_of(folder)
        if corner is None:
            print(f"plot: skipping {folder}, not one of {', '.join(CORNERS)}")
            continue
        log = folder / "post.log"
        if not log.is_file():
            raise SystemExit(f"plot: {folder} has no post.log, so its run failed")
        found = 0
        for line in log.read_text().splitlines():
            match = FIGURE.match(line.strip())
            if not match:
                continue
            key = (corner, match.group(2), int(match.group(1)))
            if key in compression:
                raise SystemExit(f"plot: {key[2]} dBm {key[1]} at {corner} appears twice, again in {log}")
            compression[key] = float(match.group(3))
            found += 1
        if not found:
            raise SystemExit(f"plot: {log} holds no compression figure, so its run failed")
        print(f"plot: read {found} figures from {log}")

    # Check every corner has both ranges at every level
    levels = {dbm for _, _, dbm in compression}
    missing = [f"{dbm:+d} dBm {name} at {corner}" for dbm in sorted(levels) for corner in CORNERS
               for name in RANGES if (corner, name, dbm) not in compression]
    if missing:
        raise SystemExit(f"plot: no figure for {', '.join(missing)}")
    return compression


def plot(compression, output):
    figure, axis = plt.subplots(figsize=(6, 3.6))
    for index, corner in enumerate(CORNERS):
        for name, style in zip(RANGES, ("-", "--")):
            levels = sorted(dbm for where, hold_range, dbm in compression if (where, hold_range) == (corner, name))
            values = [compression[(corner, name, dbm)] for dbm in levels]
            axis.plot(levels, values, style, marker="o", markersize=3, color=f"C{index}",
                      label=f"{corner}, {name}")
    axis.axhline(LIMIT_DB, color="grey", linewidth=0.8)
    axis.text(0.2, LIMIT_DB, "specification limit, 1 dB", fontsize=7, va="bottom", color="grey")
    axis.set_xlabel("available input power (dBm)")
    axis.set_ylabel("compression from -10 dBm (dB)")
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=7, ncol=3, loc="center left")
    axis.set_title(f"Compression at 2.45 GHz, both ranges, make compression-sweep (compression)\n{SOURCE}",
                   fontsize=8)
    figure.tight_layout()
    path = Path(output) / "compression_level.png"
    figure.savefig(path, dpi=80)
    print(f"plot: wrote {path}")


def main():
    options = arguments()
    compression = read_runs(options.runs)

    # List the figures in the order of the plot
    print("level_dbm corner fast_db gentle_db")
    for dbm in sorted({dbm for _, _, dbm in compression}):
        for corner in CORNERS:
            fast, gentle = (compression[(corner, name, dbm)] for name in RANGES)
            print(f"{dbm:+d} {corner} {fast:.4f} {gentle:.4f}")
    plot(compression, options.output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
