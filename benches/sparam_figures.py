"""Switch figures from the sparam touchstone files."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import MeasurementError, sparams  # noqa: E402


def main():
    run_folder = Path(os.environ.get("SIGNOFF_DIR", "."))

    # Collect one file per selected throw
    paths = {}
    for throw in sparams.THROWS:
        path = run_folder / f"sel{throw}.s5p"
        if path.exists():
            paths[throw] = path
    if not paths:
        print(f"no sel*.s5p touchstone file in {run_folder}", file=sys.stderr)
        return 1

    try:
        figures = sparams.switch_figures(paths)
    except MeasurementError as error:
        print(f"sparam: {error}", file=sys.stderr)
        return 1

    print(f"worst loss on throw {figures['il_throw']}, worst isolation between throws {figures['iso_throws']}")
    print(f"il_db = {figures['il_db']:.4f}")
    print(f"iso_db = {figures['iso_db']:.3f}")
    print(f"s11_db = {figures['s11_db']:.3f}")

    # Print the all-off state's isolation when the bench took it
    off_path = run_folder / "off.s5p"
    if off_path.exists():
        try:
            off = sparams.off_isolation(off_path)
        except MeasurementError as error:
            print(f"sparam: {error}", file=sys.stderr)
            return 1
        print(f"every series arm off, weakest isolation from ANT on throw {off['off_iso_throw']}")
        for throw, isolation in off["by_throw"].items():
            print(f"off_iso_rf{throw}_db = {isolation:.3f}")
        print(f"off_iso_db = {off['off_iso_db']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
