"""Touchstone views of every state at every corner."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import MeasurementError, sparams  # noqa: E402

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
STATES = ("sel1", "sel2", "sel3", "sel4", "off")
CARRIER = 2.45e9


def arguments():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", required=True, help="signoff sim output folder of the sparam views run")
    parser.add_argument("--output", required=True, help="folder for the touchstone views")
    return parser.parse_args()


def corner_of(folder):
    for corner in sorted(CORNERS, key=len, reverse=True):
        if folder.name == corner or folder.name.startswith(corner + "_"):
            return corner
    return None


def main():
    options = arguments()
    output = Path(options.output)
    output.mkdir(parents=True, exist_ok=True)

    # Find one run folder a corner
    folders = {}
    for folder in sorted(path for path in Path(options.runs).glob("spec/sparam/*") if path.is_dir()):
        corner = corner_of(folder)
        if corner is None:
            raise SystemExit(f"views: {folder} is not a run at one of {', '.join(CORNERS)}")
        if corner in folders:
            raise SystemExit(f"views: two runs at {corner}: {folders[corner]} and {folder}")
        folders[corner] = folder
    missing = [corner for corner in CORNERS if corner not in folders]
    if missing:
        raise SystemExit(f"views: no sparam run at {', '.join(missing)} under {options.runs}")

    # Copy each state's file with its corner in the header, after reading it back
    print("corner off_iso_rf1_db off_iso_rf2_db off_iso_rf3_db off_iso_rf4_db il_db")
    for corner in CORNERS:
        folder = folders[corner]
        condition = (folder / "run.sp").read_text().splitlines()[0].lstrip("* ").strip()
        for state in STATES:
            source = folder / f"{state}.s5p"
            try:
                network = sparams.load(source)
            except MeasurementError as error:
                raise SystemExit(f"views: {error}")
            if network.f[-1] < 7.4e9:
                raise SystemExit(f"views: {source} ends at {network.f[-1]:g} Hz, short of the views' 7.5 GHz")
            target = output / f"polethrow_{corner}_{state}.s5p"
            lines = source.read_text().splitlines(keepends=True)
            header = [f"! corner {corner}: {condition}\n",
                      "! written by make views from the sparam bench, extracted blocks with the macro's RF wires\n"]
            target.write_text(lines[0] + "".join(header) + "".join(lines[1:]))

        # Print the all-off isolation and the selected loss
        try:
            off = sparams.off_isolation(output / f"polethrow_{corner}_off.s5p", CARRIER)
            losses = sparams.switch_figures({throw: output / f"polethrow_{corner}_sel{throw}.s5p"
                                             for throw in sparams.THROWS}, CARRIER)
        except MeasurementError as error:
            raise SystemExit(f"views: {error}")
        row = " ".join(f"{off['by_throw'][throw]:.3f}" for throw in sparams.THROWS)
        print(f"{corner} {row} {losses['il_db']:.4f}")
    print(f"views: wrote {len(CORNERS) * len(STATES)} touchstone files in {output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
