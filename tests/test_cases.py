"""Test case files."""

import sys
from pathlib import Path

CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(CASES))

import make_cases  # noqa: E402


def test_case_files_match_their_writer(tmp_path):
    # Compare every committed case with a fresh copy from make_cases.py
    make_cases.write(tmp_path)
    written = sorted(path.relative_to(tmp_path) for path in tmp_path.rglob("*") if path.is_file())
    print(f"comparing {len(written)} case files")
    for name in written:
        assert (CASES / name).read_text() == (tmp_path / name).read_text(), f"tests/cases/{name} is stale"
