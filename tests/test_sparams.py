"""S-parameter measurement tests."""

import math
from pathlib import Path

import pytest

from measure import MeasurementError, sparams

FREQ = 2.45e9
TOUCHSTONE = Path(__file__).resolve().parent / "cases" / "touchstone"


def case(name):
    return sparams.load(TOUCHSTONE / name)


def test_thru_has_no_loss():
    network = case("thru.s2p")
    forward = sparams.insertion_loss_db(network, FREQ, 1, 2)
    reverse = sparams.insertion_loss_db(network, FREQ, 2, 1)
    match = sparams.worst_return_loss_db(network, 1, 1e9, 3e9)
    print(f"thru: IL {forward:.3e} dB / {reverse:.3e} dB, S11 {match} dB")
    assert abs(forward) < 1e-9
    assert abs(reverse) < 1e-9
    assert match < -100


def test_six_db_pad():
    network = case("pad_6db.s2p")
    loss = sparams.insertion_loss_db(network, FREQ, 1, 2)
    print(f"6 dB pad: IL {loss:.4f} dB")
    assert loss == pytest.approx(6.0, abs=0.01)


def test_asymmetric_ports_are_not_swapped():
    network = case("asymmetric.s2p")
    forward = sparams.insertion_loss_db(network, FREQ, input_port=1, output_port=2)
    reverse = sparams.insertion_loss_db(network, FREQ, input_port=2, output_port=1)
    print(f"asymmetric: 1->2 {forward:.4f} dB, 2->1 {reverse:.4f} dB")
    assert forward == pytest.approx(-20 * math.log10(0.5), abs=1e-9)
    assert reverse == pytest.approx(20.0, abs=1e-9)
    assert sparams.transmission_db(network, FREQ, to_port=2, from_port=1) == pytest.approx(-forward)

    # Expect the weaker direction for isolation, whichever order
    assert sparams.isolation_db(network, FREQ, 1, 2) == pytest.approx(forward)
    assert sparams.isolation_db(network, FREQ, 2, 1) == pytest.approx(forward)


def test_interpolation_is_in_real_and_imaginary():
    # S21 turns from 1 to j between 2 and 3 GHz
    network = case("rotating.s2p")

    middle = sparams.transmission_db(network, 2.5e9, 2, 1)
    print(f"S21 half way from 1 to j: {middle:.4f} dB")
    assert middle == pytest.approx(20 * math.log10(math.sqrt(0.5)), abs=1e-9)
    assert sparams.transmission_db(network, 2e9, 2, 1) == pytest.approx(0.0, abs=1e-12)
    with pytest.raises(MeasurementError, match="outside the sweep"):
        sparams.transmission_db(network, 4.5e9, 2, 1)
    with pytest.raises(MeasurementError, match="port"):
        sparams.transmission_db(network, 2e9, 3, 1)


@pytest.mark.parametrize("name, worst_freq", [
    ("match_low.s2p", 1e9),
    ("match_high.s2p", 2.5e9),
])
def test_worst_return_loss_in_band(name, worst_freq):
    # S11 of 0.3 at worst_freq, 0.9 only outside the band
    network = case(name)

    worst = sparams.worst_return_loss_db(network, 1, 1e9, 2.5e9)
    print(f"worst S11 {worst:.4f} dB, placed at {worst_freq:g} Hz")
    assert worst == pytest.approx(20 * math.log10(0.3), abs=1e-9)


def test_worst_return_loss_interpolates_band_edge():
    # S11 of 0.9, 0.3 and 0.1 at 0.5, 1 and 2 GHz
    network = case("match_edge.s2p")

    worst = sparams.worst_return_loss_db(network, 1, 0.75e9, 2e9)
    print(f"worst S11 with the band edge between points: {worst:.4f} dB")
    assert worst == pytest.approx(20 * math.log10(0.6), abs=1e-9)
    with pytest.raises(MeasurementError, match="outside the sweep"):
        sparams.worst_return_loss_db(network, 1, 0.1e9, 2e9)


def switch_files(layout, throws=(1, 2, 3, 4)):
    return {throw: TOUCHSTONE / layout / f"sel{throw}.s5p" for throw in throws}


@pytest.mark.parametrize("layout, worst_throw, worst_pair", [
    ("worst_in_first", 1, (1, 2)),
    ("worst_in_last", 4, (4, 3)),
])
def test_switch_figures_find_worst(layout, worst_throw, worst_pair):
    # Through 0.80 and leak 0.050 on the worst throw, match 0.25 at 1 GHz
    paths = switch_files(layout)
    figures = sparams.switch_figures(paths)
    print(f"IL {figures['il_db']:.4f} dB (throw {figures['il_throw']}), "
          f"isolation {figures['iso_db']:.4f} dB (throws {figures['iso_throws']}), "
          f"S11 {figures['s11_db']:.4f} dB (throw {figures['s11_throw']})")

    assert figures["il_db"] == pytest.approx(-20 * math.log10(0.80), abs=1e-9)
    assert figures["iso_db"] == pytest.approx(-20 * math.log10(0.050), abs=1e-9)
    assert figures["s11_db"] == pytest.approx(20 * math.log10(0.25), abs=1e-9)
    assert figures["il_throw"] == figures["s11_throw"] == worst_throw
    assert figures["iso_throws"] == worst_pair
    assert figures["il_path"] == figures["iso_path"] == figures["s11_path"] == str(paths[worst_throw])


def test_switch_figures_with_one_throw():
    paths = switch_files("worst_in_first", throws=(3,))
    figures = sparams.switch_figures(paths)
    print(f"throw 3 only: IL {figures['il_db']:.4f} dB, isolation {figures['iso_db']:.4f} dB, "
          f"S11 {figures['s11_db']:.4f} dB")
    assert figures["il_db"] == pytest.approx(-20 * math.log10(0.88), abs=1e-9)
    assert figures["iso_db"] == pytest.approx(-20 * math.log10(0.020), abs=1e-9)
    assert figures["iso_throws"] == (3, 4)
    assert figures["s11_db"] == pytest.approx(20 * math.log10(0.12), abs=1e-9)


def test_switch_figures_refuse_wrong_inputs():
    two_port_path = TOUCHSTONE / "pad_6db.s2p"
    with pytest.raises(MeasurementError, match="expected 5"):
        sparams.switch_figures({1: two_port_path})
    with pytest.raises(MeasurementError, match="not one of"):
        sparams.switch_figures({5: two_port_path})
    with pytest.raises(MeasurementError, match="no touchstone"):
        sparams.switch_figures({})


def test_scikit_rf_layout_loads():
    # Read a file that scikit-rf wrote, with its own row wrapping
    network = case("scikit_rf_sel2.s5p")
    loss = sparams.insertion_loss_db(network, FREQ, 1, 3)
    print(f"scikit-rf written file: IL {loss:.4f} dB")
    assert loss == pytest.approx(-20 * math.log10(0.85), abs=1e-9)


@pytest.mark.parametrize("name, message", [
    ("bad_option.s2p", "bad option line"),
    ("bad_resistance.s2p", "reference resistance"),
    ("no_option.s2p", "option line"),
    ("short_row.s2p", "out of step"),
    ("short_last_row.s2p", "part way"),
    ("text.s2p", "'abc' is not a number"),
    ("nan.s2p", "not a finite number"),
    ("reversed.s2p", "does not increase"),
    ("two_port_data.s3p", "3-port"),
    ("two_port_data.s5p", "5-port"),
    ("empty.s2p", "no option line"),
    ("wrong_extension.txt", "extension"),
])
def test_garbled_touchstone_is_refused(name, message):
    with pytest.raises(MeasurementError, match=message) as caught:
        sparams.load(TOUCHSTONE / "garbled" / name)
    print(f"{name}: {caught.value}")


def test_missing_touchstone_is_refused():
    absent = TOUCHSTONE / "absent.s5p"
    assert not absent.exists()
    with pytest.raises(MeasurementError, match="not found") as caught:
        sparams.load(absent)
    print(caught.value)


def test_off_isolation_finds_the_weakest_throw():
    # With throw 2 selected, ANT to RF2 is the weakest path, and its figure is the loss
    path = TOUCHSTONE / "scikit_rf_sel2.s5p"
    figures = sparams.off_isolation(path, FREQ)
    network = sparams.load(path)
    print(f"off isolation by throw: {figures['by_throw']}")
    assert figures["off_iso_throw"] == 2
    assert figures["off_iso_db"] == pytest.approx(sparams.isolation_db(network, FREQ, 1, 3))
    assert figures["off_iso_db"] == min(figures["by_throw"].values())


def test_off_isolation_refuses_a_two_port():
    with pytest.raises(MeasurementError, match="5"):
        sparams.off_isolation(TOUCHSTONE / "thru.s2p", FREQ)
