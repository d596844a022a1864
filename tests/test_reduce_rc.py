# RC reduction tests

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "layout"))

import reduce_rc  # noqa: E402

NETLISTS = ROOT / "tests" / "cases" / "netlists"
GARBLED = [
    "empty", "no_subckt", "no_ends", "unknown_element", "word_value", "negative_value",
    "resistor_fields", "capacitor_fields", "mos_without_w", "mos_without_l", "mos_word_value",
    "zero_resistance", "cross_net_resistor",
]


def run(script, *arguments):
    return subprocess.run(
        [sys.executable, str(ROOT / "layout" / script), *map(str, arguments)],
        capture_output=True, text=True, timeout=60,
    )


def reduce_file(name, target, *options):
    result = run("reduce_rc.py", *options, NETLISTS / f"{name}.spice", target)
    assert result.returncode == 0, result.stderr
    return result.stdout


def elements(path):
    """Return the devices, resistors and capacitors of a written netlist."""
    devices, resistors, capacitors = {}, {}, {}
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if not fields or fields[0][0] not in "XRC":
            continue
        if fields[0][0] == "X":
            split = next(i for i, field in enumerate(fields) if "=" in field)
            settings = dict(field.split("=") for field in fields[split:])
            values = {key: float(value) for key, value in settings.items()}
            devices[fields[0]] = (fields[1 : split - 1], fields[split - 1], values)
        else:
            pair = frozenset(fields[1:3])
            book = resistors if fields[0][0] == "R" else capacitors
            assert pair not in book, f"{line} repeats a node pair"
            book[pair] = float(fields[3])
    return devices, resistors, capacitors


def resistance_lines(name):
    result = run("reduce_rc.py", "--resistance", NETLISTS / f"{name}.spice")
    assert result.returncode == 0, result.stderr
    return result.stdout.splitlines()


def test_two_fingers_reduce_to_known_values(tmp_path):
    print("reducing two fingers on a hand-solved wire network")
    summary = reduce_file("two_fingers", tmp_path / "reduced.spice")
    devices, resistors, capacitors = elements(tmp_path / "reduced.spice")

    # Check the merged finger pair
    nodes, model, values = devices["XM0"]
    assert nodes == ["ANT__xs1_gate", "xs1_gate", "RF1__xs1_gate", "BS1"]
    assert model == "sky130_fd_pr__nfet_01v8"
    assert values["nf"] == 2 and values["w"] == pytest.approx(12) and values["l"] == pytest.approx(0.15)
    assert values["ad"] == pytest.approx(1.69) and values["as"] == pytest.approx(2.36)
    assert values["pd"] == pytest.approx(10.33) and values["ps"] == pytest.approx(15.62)
    assert devices["X2"][0] == ["xs1_gate", "GS1", "VSS"]
    assert len(devices) == 2

    # Check the wire resistors, 1 + 2 || 4 on ANT and 3 || 6 on RF1
    assert resistors.keys() == {frozenset(("ANT", "ANT__xs1_gate")), frozenset(("RF1", "RF1__xs1_gate"))}
    assert resistors[frozenset(("ANT", "ANT__xs1_gate"))] == pytest.approx(7 / 3, rel=1e-6)
    assert resistors[frozenset(("RF1", "RF1__xs1_gate"))] == pytest.approx(2, rel=1e-6)

    # Check the split capacitors and the totals
    # ANT__m sits 1 ohm from ANT and 4/3 ohm from the star, so it splits 4/7 to ANT and 3/7 to the star
    expected = {
        ("ANT", "VSS"): 1e-15 * 4 / 7,
        ("ANT__xs1_gate", "VSS"): 7e-16 + 1e-15 * 3 / 7,
        ("ANT", "ANT__xs1_gate"): 4e-15 * 3 / 7,
        ("ANT__xs1_gate", "RF1__xs1_gate"): 5e-15,
        ("ANT__xs1_gate", "xs1_gate"): 5e-16,
        ("BS1", "VSS"): 6e-16,
    }
    assert capacitors.keys() == {frozenset(pair) for pair in expected}
    for pair, value in expected.items():
        assert capacitors[frozenset(pair)] == pytest.approx(value, rel=1e-6)
    assert "2 fingers into 1 devices" in summary
    assert "1.18e-14 F in" in summary and "9.51429e-15 F out" in summary
    assert "2.28571e-15 F dropped" in summary


def test_options_merge_and_drop_resistors(tmp_path):
    print("merging and dropping reduced resistors by option")
    reduce_file("two_fingers", tmp_path / "dropped.spice", "--drop-below", "0.45")
    _, resistors, _ = elements(tmp_path / "dropped.spice")
    assert resistors.keys() == {frozenset(("RF1", "RF1__xs1_gate"))}

    reduce_file("two_fingers", tmp_path / "merged.spice", "--merge-below", "2.5")
    devices, resistors, capacitors = elements(tmp_path / "merged.spice")
    assert devices["XM0"][0] == ["ANT", "xs1_gate", "RF1", "BS1"]
    assert resistors == {}
    assert capacitors[frozenset(("ANT", "RF1"))] == pytest.approx(5e-15)
    assert capacitors[frozenset(("ANT", "VSS"))] == pytest.approx(1.7e-15)
    assert sum(capacitors.values()) == pytest.approx(7.8e-15)


def test_resistance_report_of_two_fingers():
    print("reporting the wire resistance of two fingers")
    lines = resistance_lines("two_fingers")
    assert lines == [
        "wire_resistance xs1_gate ANT farthest=3 mean=2.5 wiring=2 ohm",
        "wire_resistance xs1_gate RF1 farthest=3 mean=2.25 wiring=0.75 ohm",
        "through_path xs1_gate ANT-RF1 = 6 ohm, wiring 2.75 ohm",
    ]


def test_resistance_report_of_a_shunt_ladder():
    print("reporting the wire resistance of a shunt arm on a ladder")
    netlist = reduce_rc.read_netlist(NETLISTS / "shunt_ladder.spice")
    figures = {net: (farthest, mean) for _, _, net, farthest, mean, _ in reduce_rc.wire_resistance(netlist)}
    assert figures["RF1"] == (0, 0)
    assert figures["VSS"][0] == pytest.approx(2, rel=1e-9)
    assert figures["VSS"][1] == pytest.approx(14 / 9, rel=1e-9)
    assert resistance_lines("shunt_ladder")[-1].startswith("shunt_ground xh1_gate VSS = 2 ohm")


def test_wiring_leaves_out_each_finger_contact():
    print("splitting the contacts from the wiring of a shunt arm on a ladder")
    netlist = reduce_rc.read_netlist(NETLISTS / "contact_ladder.spice")
    figures = {net: rest for _, _, net, *rest in reduce_rc.wire_resistance(netlist)}

    # Half an ampere a finger: the ladder ends at 1 and 1.5 V, each contact drops 15 V
    farthest, mean, wiring = figures["VSS"]
    assert farthest == pytest.approx(16.5, rel=1e-9)
    assert mean == pytest.approx(16.25, rel=1e-9)
    assert wiring == pytest.approx(1.5, rel=1e-9)
    assert tuple(figures["RF1"]) == (0, 0, 0)
    assert resistance_lines("contact_ladder")[-1] == "shunt_ground xh1_gate VSS = 16.5 ohm, wiring 1.5 ohm"


def test_unequal_finger_groups_in_either_order(tmp_path):
    print("merging arms of three and two fingers in both line orders")
    results = []
    for name in ("unequal_fingers", "unequal_fingers_reversed"):
        reduce_file(name, tmp_path / f"{name}.spice")
        devices, resistors, capacitors = elements(tmp_path / f"{name}.spice")
        merged = {tuple(nodes): values for nodes, model, values in devices.values() if "fet" in model}
        results.append((merged, resistors, capacitors))
    forward, backward = results

    assert forward[0].keys() == backward[0].keys()
    for nodes, values in forward[0].items():
        assert backward[0][nodes] == pytest.approx(values)
    series = {nodes[1]: values for nodes, values in forward[0].items()}
    assert series["xs1_gate"]["nf"] == 3 and series["xs1_gate"]["w"] == pytest.approx(18)
    assert series["xs2_gate"]["nf"] == 2 and series["xs2_gate"]["w"] == pytest.approx(12)
    assert series["xs1_gate"]["ad"] == pytest.approx(2.97) and series["xs1_gate"]["as"] == pytest.approx(3.84)
    assert series["xs2_gate"]["ad"] == pytest.approx(2.85) and series["xs2_gate"]["as"] == pytest.approx(1.98)
    for book in (1, 2):
        assert forward[book].keys() == backward[book].keys()
        for pair, value in forward[book].items():
            assert backward[book][pair] == pytest.approx(value, rel=1e-6)
    assert forward[1][frozenset(("ANT__xs1_gate", "ANT__xs2_gate"))] == pytest.approx(8, rel=1e-6)


def test_capacitance_only_merges_fingers_and_keeps_capacitors(tmp_path):
    print("merging the fingers of a capacitance-only netlist")
    reduce_file("capacitance_only", tmp_path / "reduced.spice")
    devices, resistors, capacitors = elements(tmp_path / "reduced.spice")

    # Book each finger's diffusion to the merged drain, the first net of its sorted pair
    expected = {
        "XM0": (["ANT", "xs1_gate", "RF1", "BS1"], 3, 18, 3.84, 2.97, 25.28, 18.99),
        "XM1": (["ANT", "xs2_gate", "RF2", "BS2"], 2, 12, 2.85, 1.98, 18.95, 12.66),
        "XM2": (["RF1", "xh1_gate", "VSS", "BH1"], 2, 12, 2.85, 1.98, 18.95, 12.66),
    }
    for name, (nodes, count, width, ad, source, pd, ps) in expected.items():
        found, model, values = devices[name]
        assert found == nodes and model == "sky130_fd_pr__nfet_01v8"
        assert values["nf"] == count and values["w"] == pytest.approx(width)
        assert (values["ad"], values["as"], values["pd"], values["ps"]) == pytest.approx((ad, source, pd, ps))
    assert devices["X10"][0] == ["VSS", "RF1", "VSS"]
    assert len(devices) == 7
    assert resistors == {}
    assert len(capacitors) == 6
    assert capacitors[frozenset(("ANT", "RF1"))] == pytest.approx(2.08329e-14, rel=1e-6)
    assert capacitors[frozenset(("VDD", "VSS"))] == pytest.approx(2.48e-13, rel=1e-6)


def test_capacitance_only_has_no_wire_resistance():
    print("reporting the wire resistance of a capacitance-only netlist")
    lines = resistance_lines("capacitance_only")
    assert len(lines) == 9
    assert all(line.split("=")[-1].split()[0] == "0" for line in lines)


@pytest.mark.parametrize("name", GARBLED)
def test_garbled_netlist_is_refused(name, tmp_path):
    print(f"refusing the garbled netlist {name}")
    target = tmp_path / "reduced.spice"
    result = run("reduce_rc.py", NETLISTS / f"{name}.spice", target)
    assert result.returncode != 0
    assert result.stderr.startswith("reduce_rc: ") and "Traceback" not in result.stderr
    assert not target.exists()


def test_missing_netlist_is_refused(tmp_path):
    print("refusing a missing netlist")
    absent = tmp_path / "absent.spice"
    for options in ((absent, tmp_path / "reduced.spice"), ("--resistance", absent)):
        result = run("reduce_rc.py", *options)
        assert result.returncode != 0
        assert "cannot read" in result.stderr and "Traceback" not in result.stderr
    assert not (tmp_path / "reduced.spice").exists()
