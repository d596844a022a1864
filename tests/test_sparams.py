"""S-parameter measurement tests."""

import math

import numpy as np
import pytest
import skrf

from measure import MeasurementError, sparams

FREQ = 2.45e9
TWO_PORT_FREQUENCIES = np.array([1e9, 2e9, 2.45e9, 3e9])
SWITCH_FREQUENCIES = np.array([0.1e9, 1e9, 2e9, 2.45e9, 2.5e9, 3e9])
GOOD_TWO_PORT = (
    "! asymmetric two-port\n"
    "# Hz S RI R 50\n"
    "1e9 0.1 0 0.5 0 0.1 0 0.2 0\n"
    "2e9 0.1 0 0.5 0 0.1 0 0.2 0\n"
    "3e9 0.1 0 0.5 0 0.1 0 0.2 0\n"
)


def write_touchstone(path, frequencies, matrices):
    """Write a Touchstone 1 file in Hz and RI, by hand rather than through scikit-rf."""
    ports = matrices.shape[1]
    lines = ["# Hz S RI R 50"]
    for freq, matrix in zip(frequencies, matrices):
        # Keep 1- and 2-port points on one line in column order (S11 S21 S12 S22)
        if ports <= 2:
            lines.append(f"{freq:.12g} " + pairs(matrix.T.flatten()))
            continue

        # Start each matrix row on a new line, at most four pairs a line
        for row in range(ports):
            for column in range(0, ports, 4):
                prefix = f"{freq:.12g} " if row == 0 and column == 0 else "  "
                lines.append(prefix + pairs(matrix[row, column:column + 4]))
    path.write_text("\n".join(lines) + "\n")
    return path


def pairs(values):
    return " ".join(f"{value.real:.12g} {value.imag:.12g}" for value in values)


def two_port(tmp_path, name, s21, s12, s11=0.0, s22=0.0):
    matrices = np.zeros((TWO_PORT_FREQUENCIES.size, 2, 2), dtype=complex)
    matrices[:, 0, 0] = s11
    matrices[:, 1, 0] = s21
    matrices[:, 0, 1] = s12
    matrices[:, 1, 1] = s22
    return sparams.load(write_touchstone(tmp_path / f"{name}.s2p", TWO_PORT_FREQUENCIES, matrices))


def test_thru_has_no_loss(tmp_path):
    network = two_port(tmp_path, "thru", s21=1.0, s12=1.0)
    forward = sparams.insertion_loss_db(network, FREQ, 1, 2)
    reverse = sparams.insertion_loss_db(network, FREQ, 2, 1)
    match = sparams.worst_return_loss_db(network, 1, 1e9, 3e9)
    print(f"thru: IL {forward:.3e} dB / {reverse:.3e} dB, S11 {match} dB")
    assert abs(forward) < 1e-9
    assert abs(reverse) < 1e-9
    assert match < -100


def test_six_db_pad(tmp_path):
    network = two_port(tmp_path, "pad", s21=0.5012, s12=0.5012)
    loss = sparams.insertion_loss_db(network, FREQ, 1, 2)
    print(f"6 dB pad: IL {loss:.4f} dB")
    assert loss == pytest.approx(6.0, abs=0.01)


def test_asymmetric_ports_are_not_swapped(tmp_path):
    network = two_port(tmp_path, "asymmetric", s21=0.5, s12=0.1)
    forward = sparams.insertion_loss_db(network, FREQ, input_port=1, output_port=2)
    reverse = sparams.insertion_loss_db(network, FREQ, input_port=2, output_port=1)
    print(f"asymmetric: 1->2 {forward:.4f} dB, 2->1 {reverse:.4f} dB")
    assert forward == pytest.approx(-20 * math.log10(0.5), abs=1e-9)
    assert reverse == pytest.approx(20.0, abs=1e-9)
    assert sparams.transmission_db(network, FREQ, to_port=2, from_port=1) == pytest.approx(-forward)

    # Expect the weaker direction for isolation, whichever order
    assert sparams.isolation_db(network, FREQ, 1, 2) == pytest.approx(forward)
    assert sparams.isolation_db(network, FREQ, 2, 1) == pytest.approx(forward)


def test_interpolation_is_in_real_and_imaginary(tmp_path):
    # Rotate S21 from 1 to j between 2 and 3 GHz
    matrices = np.zeros((TWO_PORT_FREQUENCIES.size, 2, 2), dtype=complex)
    matrices[:, 1, 0] = [1, 1, 1j, 1j]
    frequencies = np.array([1e9, 2e9, 3e9, 4e9])
    network = sparams.load(write_touchstone(tmp_path / "rotating.s2p", frequencies, matrices))

    middle = sparams.transmission_db(network, 2.5e9, 2, 1)
    print(f"S21 half way from 1 to j: {middle:.4f} dB")
    assert middle == pytest.approx(20 * math.log10(math.sqrt(0.5)), abs=1e-9)
    assert sparams.transmission_db(network, 2e9, 2, 1) == pytest.approx(0.0, abs=1e-12)
    with pytest.raises(MeasurementError, match="outside the sweep"):
        sparams.transmission_db(network, 4.5e9, 2, 1)
    with pytest.raises(MeasurementError, match="port"):
        sparams.transmission_db(network, 2e9, 3, 1)


@pytest.mark.parametrize("reflection, worst_freq", [
    ([0.9, 0.3, 0.1, 0.1, 0.1, 0.9], 1e9),
    ([0.9, 0.1, 0.1, 0.1, 0.3, 0.9], 2.5e9),
])
def test_worst_return_loss_in_band(tmp_path, reflection, worst_freq):
    frequencies = np.array([0.5e9, 1e9, 1.5e9, 2e9, 2.5e9, 3e9])
    matrices = np.zeros((frequencies.size, 2, 2), dtype=complex)
    matrices[:, 0, 0] = reflection
    network = sparams.load(write_touchstone(tmp_path / "match.s2p", frequencies, matrices))

    worst = sparams.worst_return_loss_db(network, 1, 1e9, 2.5e9)
    print(f"worst S11 {worst:.4f} dB, placed at {worst_freq:g} Hz")
    assert worst == pytest.approx(20 * math.log10(0.3), abs=1e-9)


def test_worst_return_loss_interpolates_band_edge(tmp_path):
    frequencies = np.array([0.5e9, 1e9, 2e9])
    matrices = np.zeros((frequencies.size, 2, 2), dtype=complex)
    matrices[:, 0, 0] = [0.9, 0.3, 0.1]
    network = sparams.load(write_touchstone(tmp_path / "edge.s2p", frequencies, matrices))

    worst = sparams.worst_return_loss_db(network, 1, 0.75e9, 2e9)
    print(f"worst S11 with the band edge between points: {worst:.4f} dB")
    assert worst == pytest.approx(20 * math.log10(0.6), abs=1e-9)
    with pytest.raises(MeasurementError, match="outside the sweep"):
        sparams.worst_return_loss_db(network, 1, 0.1e9, 2e9)


def switch_matrices(selected, through, leaks, match):
    """Switch S-parameters with one throw selected, port 1 being ANT."""
    matrix = np.zeros((5, 5), dtype=complex)

    # Fill the off throws and the pairs of off throws
    # Pairs of off throws leak more than any pair with the selected throw,
    # so counting them would show up as a wrong worst isolation.
    for throw in range(1, 5):
        matrix[0, throw] = matrix[throw, 0] = 0.02
        for other in range(1, 5):
            if other != throw:
                matrix[throw, other] = 0.3

    # Set the selected path and its leaks
    for other, leak in leaks.items():
        matrix[selected, other] = matrix[other, selected] = leak
    matrices = np.repeat(matrix[None], SWITCH_FREQUENCIES.size, axis=0)
    matrices[:, 0, selected] = matrices[:, selected, 0] = 0.99
    matrices[SWITCH_FREQUENCIES == FREQ, 0, selected] = through
    matrices[SWITCH_FREQUENCIES == FREQ, selected, 0] = through

    # Place the in-band match at 1 GHz and a poor one out of band
    matrices[:, 0, 0] = 0.05
    matrices[SWITCH_FREQUENCIES == 1e9, 0, 0] = match
    matrices[SWITCH_FREQUENCIES == 3e9, 0, 0] = 0.8
    return matrices


WORST_IN_FIRST = {
    1: dict(through=0.80, leaks={2: 0.050, 3: 0.030, 4: 0.040}, match=0.25),
    2: dict(through=0.85, leaks={1: 0.010, 3: 0.012, 4: 0.014}, match=0.10),
    3: dict(through=0.88, leaks={1: 0.016, 2: 0.018, 4: 0.020}, match=0.12),
    4: dict(through=0.90, leaks={1: 0.022, 2: 0.024, 3: 0.026}, match=0.15),
}
WORST_IN_LAST = {
    5 - throw: dict(values, leaks={5 - other: leak for other, leak in values["leaks"].items()})
    for throw, values in WORST_IN_FIRST.items()
}


def write_switch_files(tmp_path, layout):
    paths = {}
    for throw, values in layout.items():
        matrices = switch_matrices(throw, **values)
        paths[throw] = write_touchstone(tmp_path / f"switch_throw{throw}.s5p", SWITCH_FREQUENCIES, matrices)
    return paths


@pytest.mark.parametrize("layout, worst_throw, worst_pair", [
    (WORST_IN_FIRST, 1, (1, 2)),
    (WORST_IN_LAST, 4, (4, 3)),
], ids=["worst_in_first", "worst_in_last"])
def test_switch_figures_find_worst(tmp_path, layout, worst_throw, worst_pair):
    paths = write_switch_files(tmp_path, layout)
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


def test_switch_figures_with_one_throw(tmp_path):
    paths = write_switch_files(tmp_path, {3: WORST_IN_FIRST[3]})
    figures = sparams.switch_figures(paths)
    print(f"throw 3 only: IL {figures['il_db']:.4f} dB, isolation {figures['iso_db']:.4f} dB, "
          f"S11 {figures['s11_db']:.4f} dB")
    assert figures["il_db"] == pytest.approx(-20 * math.log10(0.88), abs=1e-9)
    assert figures["iso_db"] == pytest.approx(-20 * math.log10(0.020), abs=1e-9)
    assert figures["iso_throws"] == (3, 4)
    assert figures["s11_db"] == pytest.approx(20 * math.log10(0.12), abs=1e-9)


def test_switch_figures_refuse_wrong_inputs(tmp_path):
    two_port_path = tmp_path / "pad.s2p"
    two_port_path.write_text(GOOD_TWO_PORT)
    with pytest.raises(MeasurementError, match="expected 5"):
        sparams.switch_figures({1: two_port_path})
    with pytest.raises(MeasurementError, match="not one of"):
        sparams.switch_figures({5: two_port_path})
    with pytest.raises(MeasurementError, match="no touchstone"):
        sparams.switch_figures({})


def test_scikit_rf_layout_loads(tmp_path):
    # Write with scikit-rf, which wraps rows differently from our writer
    matrices = switch_matrices(2, **WORST_IN_FIRST[2])
    frequency = skrf.Frequency.from_f(SWITCH_FREQUENCIES, unit="Hz")
    written = skrf.Network(frequency=frequency, s=matrices, z0=50)
    written.write_touchstone(str(tmp_path / "written"), form="ri")

    network = sparams.load(tmp_path / "written.s5p")
    loss = sparams.insertion_loss_db(network, FREQ, 1, 3)
    print(f"scikit-rf written file: IL {loss:.4f} dB")
    assert loss == pytest.approx(-20 * math.log10(0.85), abs=1e-9)


@pytest.mark.parametrize("name, text, message", [
    ("bad_option.s2p", GOOD_TWO_PORT.replace("# Hz S RI R 50", "# Hz S XY R 50"), "bad option line"),
    ("bad_resistance.s2p", GOOD_TWO_PORT.replace("R 50", "R fifty"), "reference resistance"),
    ("no_option.s2p", GOOD_TWO_PORT.replace("# Hz S RI R 50\n", ""), "option line"),
    ("short_row.s2p", GOOD_TWO_PORT.replace("2e9 0.1 0 0.5 0 0.1 0", "2e9 0.1 0 0.5 0"), "out of step"),
    ("short_last_row.s2p", GOOD_TWO_PORT.replace("3e9 0.1 0 0.5 0 0.1 0", "3e9 0.1 0 0.5 0"), "part way"),
    ("text.s2p", GOOD_TWO_PORT.replace("2e9 0.1 0 0.5", "2e9 0.1 0 abc"), "'abc' is not a number"),
    ("nan.s2p", GOOD_TWO_PORT.replace("2e9 0.1 0 0.5", "2e9 0.1 0 nan"), "not a finite number"),
    ("reversed.s2p", GOOD_TWO_PORT.replace("3e9", "1.5e9"), "does not increase"),
    ("two_port_data.s3p", GOOD_TWO_PORT, "3-port"),
    ("two_port_data.s5p", GOOD_TWO_PORT, "5-port"),
    ("empty.s2p", "", "no option line"),
    ("wrong_extension.txt", GOOD_TWO_PORT, "extension"),
])
def test_garbled_touchstone_is_refused(tmp_path, name, text, message):
    path = tmp_path / name
    path.write_text(text)
    with pytest.raises(MeasurementError, match=message) as caught:
        sparams.load(path)
    print(f"{name}: {caught.value}")


def test_missing_touchstone_is_refused(tmp_path):
    with pytest.raises(MeasurementError, match="not found") as caught:
        sparams.load(tmp_path / "absent.s5p")
    print(caught.value)
