"""Switch S-parameter figures."""

import math
import re
from pathlib import Path

import numpy as np
import skrf

from . import MeasurementError

FREQUENCY_UNITS = {"hz": 1.0, "khz": 1e3, "mhz": 1e6, "ghz": 1e9}
DATA_FORMATS = ("ri", "ma", "db")
PARAMETER_TYPES = ("s", "y", "z", "g", "h")
FREQUENCY_TOLERANCE = 1e-9

ANTENNA_PORT = 1
THROWS = (1, 2, 3, 4)
SWITCH_PORTS = 1 + len(THROWS)


def load(path):
    """Read a touchstone file into a skrf.Network, refusing anything doubtful."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: touchstone file not found")

    # Take the port count from the extension
    match = re.fullmatch(r"\.s(\d+)p", path.suffix.lower())
    if match is None or int(match.group(1)) < 1:
        raise MeasurementError(f"{path}: extension is not .sNp, so the port count is unknown")
    ports = int(match.group(1))

    frequencies = _check_layout(path, ports)

    # Load through scikit-rf
    try:
        network = skrf.Network(str(path))
    except Exception as error:
        raise MeasurementError(f"{path}: scikit-rf cannot read the file ({error})") from error

    # Cross-check against our own parse
    if network.nports != ports:
        raise MeasurementError(f"{path}: scikit-rf found {network.nports} ports, extension says {ports}")
    if network.f.shape != frequencies.shape or not np.allclose(network.f, frequencies, rtol=1e-12, atol=0.0):
        raise MeasurementError(f"{path}: scikit-rf read different frequency points than the file holds")
    if not np.all(np.isfinite(network.s)):
        raise MeasurementError(f"{path}: S-parameters contain NaN or infinite values")
    return network


def transmission_db(network, freq_hz, to_port, from_port):
    """20 log10 |S(to_port, from_port)| at freq_hz, ports numbered from 1."""
    return _magnitude_db(_s_at(network, [freq_hz], to_port, from_port)[0])


def insertion_loss_db(network, freq_hz, input_port, output_port):
    """Loss from input_port to output_port as a positive number of dB."""
    return -transmission_db(network, freq_hz, output_port, input_port)


def isolation_db(network, freq_hz, port_a, port_b):
    """Isolation between two ports in dB, taken in the weaker direction."""
    forward = transmission_db(network, freq_hz, port_b, port_a)
    reverse = transmission_db(network, freq_hz, port_a, port_b)
    return -max(forward, reverse)


def worst_return_loss_db(network, port, fmin_hz, fmax_hz):
    """Largest |S(port, port)| in dB over [fmin_hz, fmax_hz]."""
    if not fmin_hz <= fmax_hz:
        raise MeasurementError(f"band {fmin_hz:g} Hz to {fmax_hz:g} Hz is reversed")

    # Sample the data points plus both band edges
    # |S| along a straight segment between two points peaks at one end, so
    # these samples give the exact maximum of the interpolated trace.
    frequencies = network.f
    inside = frequencies[(frequencies > fmin_hz) & (frequencies < fmax_hz)]
    points = np.concatenate(([fmin_hz], inside, [fmax_hz]))
    reflection = _s_at(network, points, port, port)
    return max(_magnitude_db(value) for value in reflection)


def switch_figures(paths_by_selected_throw, freq_hz=2.45e9, s11_band=(0.1e9, 2.5e9)):
    """Worst insertion loss, throw-to-throw isolation and ANT match over files.

    paths_by_selected_throw maps a throw number (1 to 4) to a 5-port
    touchstone taken with that throw selected. Port 1 is ANT and port
    k + 1 is throw k. Each worst value comes with the throw (or throw pair)
    and file that set it.
    """
    if not paths_by_selected_throw:
        raise MeasurementError("no touchstone files given")
    for throw in paths_by_selected_throw:
        if throw not in THROWS:
            raise MeasurementError(f"throw {throw!r} is not one of {THROWS}")

    figures = {}
    for throw in sorted(paths_by_selected_throw):
        path = str(paths_by_selected_throw[throw])
        network = load(path)
        if network.nports != SWITCH_PORTS:
            raise MeasurementError(f"{path}: switch file has {network.nports} ports, expected {SWITCH_PORTS}")
        selected_port = throw + 1

        # Keep the largest insertion loss
        loss = insertion_loss_db(network, freq_hz, ANTENNA_PORT, selected_port)
        if "il_db" not in figures or loss > figures["il_db"]:
            figures.update(il_db=loss, il_throw=throw, il_path=path)

        # Keep the smallest throw-to-throw isolation
        for other in THROWS:
            if other == throw:
                continue
            isolation = isolation_db(network, freq_hz, selected_port, other + 1)
            if "iso_db" not in figures or isolation < figures["iso_db"]:
                figures.update(iso_db=isolation, iso_throws=(throw, other), iso_path=path)

        # Keep the poorest ANT match
        match = worst_return_loss_db(network, ANTENNA_PORT, *s11_band)
        if "s11_db" not in figures or match > figures["s11_db"]:
            figures.update(s11_db=match, s11_throw=throw, s11_path=path)

    return figures


def off_isolation(path, freq_hz=2.45e9):
    """Isolation from ANT to each throw in a file taken with every series arm off.

    Returns the isolation of each throw, in the weaker direction, and the
    weakest throw with its figure.
    """
    network = load(path)
    if network.nports != SWITCH_PORTS:
        raise MeasurementError(f"{path}: switch file has {network.nports} ports, expected {SWITCH_PORTS}")
    by_throw = {throw: isolation_db(network, freq_hz, ANTENNA_PORT, throw + 1) for throw in THROWS}
    weakest = min(by_throw, key=by_throw.get)
    return {"by_throw": by_throw, "off_iso_db": by_throw[weakest], "off_iso_throw": weakest}


def _check_layout(path, ports):
    """Parse a Touchstone 1 file on its own and return its frequencies in Hz.

    scikit-rf quietly drops or reshapes some broken files, so the layout is
    checked here first, line by line.
    """
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasurementError(f"{path}: cannot read the file as text ({error})") from error

    # Mark where lines must and may start within one frequency point
    # Files with more than two ports start each matrix row on a new line and
    # may wrap a row between pairs, so a short row shows up as a line that
    # starts in the wrong place.
    record = 1 + 2 * ports * ports
    must_start = {0}
    may_start = {0}
    if ports > 2:
        must_start.update(1 + 2 * ports * row for row in range(1, ports))
        may_start.update(range(3, record, 2))

    scale = None
    values = []
    for number, line in enumerate(text.splitlines(), start=1):
        content = line.split("!", 1)[0].strip()
        if not content:
            continue

        # Read the option line
        if content.startswith("#"):
            if scale is not None:
                raise MeasurementError(f"{path}:{number}: second option line")
            scale = _frequency_scale(path, number, content)
            continue
        if content.startswith("["):
            raise MeasurementError(f"{path}:{number}: Touchstone 2 keywords are not supported")
        if scale is None:
            raise MeasurementError(f"{path}:{number}: data before the option line (# Hz S RI R 50)")

        # Convert numbers and check the row layout
        for position, word in enumerate(content.split()):
            try:
                value = float(word)
            except ValueError:
                raise MeasurementError(f"{path}:{number}: {word!r} is not a number") from None
            if not math.isfinite(value):
                raise MeasurementError(f"{path}:{number}: {word!r} is not a finite number")
            offset = len(values) % record
            if (position == 0 and offset not in may_start) or (position > 0 and offset in must_start):
                raise MeasurementError(
                    f"{path}:{number}: numbers out of step with the {ports}-port layout "
                    f"(a row at or above this line has missing or extra numbers)")
            values.append(value)

    if scale is None:
        raise MeasurementError(f"{path}: no option line (# Hz S RI R 50)")
    if not values:
        raise MeasurementError(f"{path}: no data")
    if len(values) % record:
        raise MeasurementError(f"{path}: file ends part way through a frequency point")

    # Require strictly increasing frequency
    frequencies = np.array(values[::record]) * scale
    falling = np.nonzero(np.diff(frequencies) <= 0)[0]
    if falling.size:
        raise MeasurementError(
            f"{path}: frequency {frequencies[falling[0] + 1]:g} Hz does not increase "
            f"on {frequencies[falling[0]]:g} Hz")
    return frequencies


def _frequency_scale(path, number, content):
    """Check an option line and return its frequency unit in Hz."""
    words = content[1:].lower().split()
    scale = FREQUENCY_UNITS["ghz"]
    parameter = "s"
    index = 0
    while index < len(words):
        word = words[index]
        if word in FREQUENCY_UNITS:
            scale = FREQUENCY_UNITS[word]
        elif word in PARAMETER_TYPES:
            parameter = word
        elif word == "r" and index + 1 < len(words):
            index += 1
            try:
                resistance = float(words[index])
            except ValueError:
                resistance = math.nan
            if not resistance > 0:
                raise MeasurementError(f"{path}:{number}: bad reference resistance {words[index]!r}")
        elif word not in DATA_FORMATS:
            raise MeasurementError(f"{path}:{number}: bad option line {content!r}")
        index += 1

    if parameter != "s":
        raise MeasurementError(f"{path}:{number}: file holds {parameter.upper()}-parameters, not S")
    return scale


def _s_at(network, frequencies, to_port, from_port):
    """Complex S(to_port, from_port), linear in real and imaginary parts."""
    for port in (to_port, from_port):
        if not (isinstance(port, (int, np.integer)) and 1 <= port <= network.nports):
            raise MeasurementError(f"port {port!r} is not in 1..{network.nports}")

    # Refuse frequencies outside the sweep
    low, high = network.f[0], network.f[-1]
    frequencies = np.asarray(frequencies, dtype=float)
    lowest = low * (1 - FREQUENCY_TOLERANCE)
    highest = high * (1 + FREQUENCY_TOLERANCE)
    outside = (frequencies < lowest) | (frequencies > highest)
    if np.any(outside):
        raise MeasurementError(
            f"{network.name}: {frequencies[outside][0]:g} Hz is outside the sweep {low:g} Hz to {high:g} Hz")
    frequencies = np.clip(frequencies, low, high)

    trace = network.s[:, to_port - 1, from_port - 1]
    real = np.interp(frequencies, network.f, trace.real)
    imaginary = np.interp(frequencies, network.f, trace.imag)
    return real + 1j * imaginary


def _magnitude_db(value):
    """20 log10 |value|, minus infinity for an exact zero."""
    with np.errstate(divide="ignore"):
        return float(20 * np.log10(abs(value)))
