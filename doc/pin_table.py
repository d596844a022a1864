"""Datasheet pin map from the LEF's pins."""

import argparse
import csv
import sys
from pathlib import Path

BEGIN = "<!-- pin map: written by doc/pin_table.py from build/views/polethrow_pins.csv (make pins) -->"
END = "<!-- end of pin map -->"
EDGE_TOLERANCE_UM = 0.01


def arguments():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--pins", default="build/views/polethrow_pins.csv")
    parser.add_argument("--lef", default="build/layout/polethrow.lef")
    parser.add_argument("--datasheet", default="doc/datasheet.md")
    parser.add_argument("--check", action="store_true", help="fail if the datasheet's map differs, write nothing")
    return parser.parse_args()


def macro_size(lef):
    for line in Path(lef).read_text().splitlines():
        words = line.split()
        if len(words) >= 4 and words[0] == "SIZE" and words[2] == "BY":
            return float(words[1]), float(words[3].rstrip(";"))
    raise SystemExit(f"pins: {lef} has no SIZE line")


def edge_of(x, y, shape_width, shape_height, width, height):
    """The macro edge a shape touches, or 'none' for a shape reached from above."""
    touches = []
    if y - shape_height / 2 <= EDGE_TOLERANCE_UM:
        touches.append("lower")
    if y + shape_height / 2 >= height - EDGE_TOLERANCE_UM:
        touches.append("upper")
    if x - shape_width / 2 <= EDGE_TOLERANCE_UM:
        touches.append("left")
    if x + shape_width / 2 >= width - EDGE_TOLERANCE_UM:
        touches.append("right")
    return " and ".join(touches) if touches else "none"


def table(pins, lef):
    width, height = macro_size(lef)
    with open(pins, newline="") as file:
        rows = list(csv.DictReader(file))
    if not rows:
        raise SystemExit(f"pins: {pins} holds no pin")
    lines = [BEGIN, "",
             f"The macro measures {width:.2f} by {height:.2f} um. Each shape is given by its centre from the "
             "macro's lower-left corner, its layer and its size, as the LEF gives it.", "",
             "| Pin | Direction | Use | Layer | Centre x, y (um) | Size (um) | Edge it touches |",
             "|---|---|---|---|---|---|---|"]
    for row in rows:
        x, y = float(row["x_um"]), float(row["y_um"])
        shape_width, shape_height = float(row["width_um"]), float(row["height_um"])
        size = f"{shape_width:.2f} by {shape_height:.2f}"
        edge = edge_of(x, y, shape_width, shape_height, width, height)
        lines.append(f"| {row['pin']} | {row['direction'].lower()} | {row['use'].lower()} | {row['layer']} "
                     f"| {x:.2f}, {y:.2f} | {size} | {edge} |")
    lines += ["", END]
    return "\n".join(lines)


def main():
    options = arguments()
    text = Path(options.datasheet).read_text()
    if BEGIN not in text or END not in text:
        raise SystemExit(f"pins: {options.datasheet} has no pin map markers")
    before, rest = text.split(BEGIN, 1)
    _, after = rest.split(END, 1)
    new = before + table(options.pins, options.lef) + after
    if options.check:
        if new != text:
            raise SystemExit(f"pins: the pin map in {options.datasheet} differs from {options.pins}; "
                             "run python3 doc/pin_table.py")
        print(f"pins: the pin map in {options.datasheet} matches {options.pins}")
        return 0
    Path(options.datasheet).write_text(new)
    print(f"pins: wrote the pin map in {options.datasheet}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
