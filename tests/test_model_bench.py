"""Model bench reader tests."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import model_bench  # noqa: E402

WIRES = ROOT / "tests" / "cases" / "model" / "switch_wires.sp"


def test_wires_are_read_from_pt_switch_sim():
    wires = model_bench.read_rf_wires(WIRES)
    print(wires)
    assert sorted(wires) == sorted(model_bench.RF_PINS)
    assert wires["ANT"] == pytest.approx([0.163899, 18.5484e-15, 18.5484e-15])
    assert wires["RF3"] == pytest.approx([0.0799304, 6.12196e-15, 6.12196e-15])


@pytest.mark.parametrize("change, message", [
    (("CWIRE_RF2 RF2 VSS 5.08245f\n", ""), "no CWIRE_RF2"),
    (("CWIRE_RF4 RF4 VSS", "CWIRE_RF4 RF3 VSS"), "no CWIRE_RF4"),
    (("RWIRE_RF1 CORE_RF1 RF1 0.0799309", "RWIRE_RF1 CORE_RF1 RF1 -0.08"), "RF1"),
    (("RWIRE_ANT CORE_ANT ANT 0.163899", "RWIRE_ANT CORE_ANT ANT 0.16ohm"), "RWIRE_ANT"),
    ((".subckt pt_switch_sim", ".subckt pt_switch"), "no pt_switch_sim"),
])
def test_wires_refuse_a_garbled_assembly(tmp_path, change, message):
    text = WIRES.read_text()
    assert change[0] in text
    path = tmp_path / "assembly.sp"
    path.write_text(text.replace(*change))
    with pytest.raises(SystemExit, match=message):
        model_bench.read_rf_wires(path)


def test_losses_need_the_carrier_and_every_throw(tmp_path):
    rows = [f"{throw} {hertz} 0.9 36.0" for hertz in (2.40e9, 2.45e9, 2.50e9) for throw in (1, 2, 3, 4)]
    path = tmp_path / "losses.dat"
    path.write_text("* throw hz il_db iso_db\n" + "\n".join(rows) + "\n")
    tables = model_bench.read_losses(path)
    assert sorted(tables) == [2400, 2450, 2500]

    # Drop a throw at 2.50 GHz, then the carrier
    path.write_text("* throw hz il_db iso_db\n" + "\n".join(rows[:-1]) + "\n")
    with pytest.raises(SystemExit, match="four throws at 2500 MHz"):
        model_bench.read_losses(path)
    path.write_text("* throw hz il_db iso_db\n" + "\n".join(rows[:4] + rows[8:]) + "\n")
    with pytest.raises(SystemExit, match="no row at 2450 MHz"):
        model_bench.read_losses(path)
