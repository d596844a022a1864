"""RF envelope of transient waveforms."""

from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline

from . import MeasurementError

MINIMUM_ROWS = 4
EDGE_FRACTION = 0.05
DIRECTIONS = ("rise", "fall")


def read_waveforms(path, names):
    """Read an ngspice wrdata file (wr_singlescale, wr_vecnames).

    Returns the time column and a dict from each requested name to its
    column. Names are matched without regard to case, as in SPICE.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: waveform file not found")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasurementError(f"{path}: cannot read the file as text ({error})") from error
    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), start=1) if line.strip()]
    if not lines:
        raise MeasurementError(f"{path}: file is empty")

    # Check the header
    header = [name.lower() for name in lines[0][1]]
    if header[0] != "time":
        raise MeasurementError(
            f"{path}: first column is {header[0]!r}, not 'time' (set wr_singlescale and wr_vecnames)")
    if len(set(header)) != len(header):
        raise MeasurementError(f"{path}: header repeats a name, so the file holds more than one scale")
    missing = [name for name in names if name.lower() not in header]
    if missing:
        raise MeasurementError(
            f"{path}: no column for {', '.join(missing)} (columns are {', '.join(header)})")

    rows = lines[1:]
    if len(rows) < MINIMUM_ROWS:
        raise MeasurementError(f"{path}: only {len(rows)} rows of data")

    # Convert rows to numbers
    table = np.empty((len(rows), len(header)))
    for index, (number, words) in enumerate(rows):
        if len(words) != len(header):
            raise MeasurementError(
                f"{path}:{number}: row has {len(words)} numbers, header has {len(header)} names")
        try:
            table[index] = [float(word) for word in words]
        except ValueError:
            raise MeasurementError(
                f"{path}:{number}: text where numbers belong in {' '.join(words)!r}") from None
    unusable = np.nonzero(~np.all(np.isfinite(table), axis=1))[0]
    if unusable.size:
        raise MeasurementError(f"{path}:{rows[unusable[0]][0]}: row holds NaN or infinite values")

    time = table[:, 0]
    falling = np.nonzero(np.diff(time) < 0)[0]
    if falling.size:
        raise MeasurementError(f"{path}:{rows[falling[0] + 1][0]}: time goes backwards")

    # Keep the last of repeated time points
    # ngspice writes a breakpoint twice when the integration method restarts there.
    keep = np.append(np.diff(time) > 0, True)
    table = table[keep]
    time = table[:, 0]
    if time.size < MINIMUM_ROWS:
        raise MeasurementError(f"{path}: only {time.size} distinct time points")

    columns = {name: table[:, header.index(name.lower())] for name in names}
    return time, columns


def envelope(time, voltage, carrier_hz, samples_per_period=32):
    """Envelope amplitude of a carrier by I/Q demodulation.

    The waveform is resampled onto a uniform grid, mixed with cos and sin
    of the carrier and averaged over exactly one carrier period. Returns the
    window centre times and 2 sqrt(I^2 + Q^2), only where the whole window
    lies inside the data.
    """
    time, voltage = _check_trace(time, voltage)
    period = _carrier_period(carrier_hz)
    samples_per_period = _check_samples_per_period(samples_per_period)

    # Resample onto a uniform grid
    step = period / samples_per_period
    count = int(np.floor((time[-1] - time[0]) / step)) + 1
    if count < samples_per_period:
        raise MeasurementError(f"waveform spans {time[-1] - time[0]:g} s, less than one carrier period")
    grid = np.minimum(time[0] + step * np.arange(count), time[-1])
    samples = _resample(time, voltage, grid)

    # Mix down and average over one period
    phase = 2 * np.pi * carrier_hz * grid
    window = np.full(samples_per_period, 1.0 / samples_per_period)
    in_phase = np.convolve(samples * np.cos(phase), window, mode="valid")
    quadrature = np.convolve(samples * np.sin(phase), window, mode="valid")

    # Place each value at its window centre
    # With the default even window length the centre falls between two
    # samples, half a step after the middle one.
    centres = grid[: in_phase.size] + 0.5 * (samples_per_period - 1) * step
    return centres, 2 * np.hypot(in_phase, quadrature)


def amplitude(time, voltage, carrier_hz, start, stop, samples_per_period=32):
    """Tone amplitude at the carrier over whole periods from start within [start, stop]."""
    time, voltage = _check_trace(time, voltage)
    period = _carrier_period(carrier_hz)
    samples_per_period = _check_samples_per_period(samples_per_period)
    _check_window(time, start, stop)

    # Fit whole carrier periods into the window
    periods = int(np.floor((stop - start) / period + 1e-9))
    if periods < 1:
        raise MeasurementError(f"window {start:g} s to {stop:g} s is shorter than one carrier period")
    grid = start + np.arange(periods * samples_per_period) * (period / samples_per_period)
    samples = _resample(time, voltage, grid)

    # Take the single DFT bin at the carrier
    phase = 2 * np.pi * carrier_hz * grid
    in_phase = np.mean(samples * np.cos(phase))
    quadrature = np.mean(samples * np.sin(phase))
    return float(2 * np.hypot(in_phase, quadrature))


def crossing(time, envelope, level, direction, after=None):
    """First time at or after `after` where the envelope rises or falls through level."""
    time, envelope = _check_trace(time, envelope)
    if direction not in DIRECTIONS:
        raise MeasurementError(f"direction must be 'rise' or 'fall', not {direction!r}")

    # Find every segment that crosses the level
    before, later = envelope[:-1], envelope[1:]
    if direction == "rise":
        hits = np.nonzero((before < level) & (later >= level))[0]
    else:
        hits = np.nonzero((before > level) & (later <= level))[0]

    # Interpolate the crossing times
    fraction = (level - before[hits]) / (later[hits] - before[hits])
    times = time[hits] + fraction * (time[hits + 1] - time[hits])
    if after is not None:
        times = times[times >= after]
    if not times.size:
        since = "" if after is None else f" after {after:g} s"
        raise MeasurementError(f"envelope never {direction}s through {level:g}{since}")
    return float(times[0])


def rise_time(time, envelope, start, stop, low=0.1, high=0.9):
    """Time from the low to the high fraction of a rising envelope in [start, stop]."""
    return _transition_time(time, envelope, start, stop, low, high, "rise")


def fall_time(time, envelope, start, stop, low=0.1, high=0.9):
    """Time from the low to the high fraction of a falling envelope in [start, stop].

    Fractions count the part of the transition completed, so the defaults
    measure from 90% down to 10% of the initial level above the final one.
    """
    return _transition_time(time, envelope, start, stop, low, high, "fall")


def climb(time, envelope, release, stop, settle=10e-9, low=0.1, high=0.9):
    """Climb of an envelope from its leak plateau to its final level.

    The plateau is the envelope from settle after release (the moment the
    throw's shunt lets go) until the envelope first passes low of the way
    from there to the final level. Its level is the median over that
    stretch, and the final level is the mean over the last 5% of
    [release, stop]. Returns the time from low to high of the way from the
    plateau level to the final level, the plateau level and the final level.
    """
    if not 0 < low < high < 1:
        raise MeasurementError(f"fractions must satisfy 0 < low < high < 1, not {low!r} and {high!r}")
    if not settle >= 0:
        raise MeasurementError(f"settle must not be negative, not {settle!r}")
    _, final = _end_levels(time, envelope, release, stop)
    time, envelope = _check_trace(time, envelope)
    begin = release + settle
    if not begin < stop:
        raise MeasurementError(f"plateau start {begin:g} s is not before the window end {stop:g} s")

    # Take a first plateau level where the shunt has let go
    first_level = float(np.interp(begin, time, envelope))
    if not final > first_level:
        raise MeasurementError(f"envelope does not climb from {first_level:g} after {begin:g} s")
    leave = crossing(time, envelope, first_level + low * (final - first_level), "rise", after=begin)

    # Settle the plateau level as the median up to where the envelope leaves it
    stretch = envelope[(time >= begin) & (time <= leave)]
    plateau = float(np.median(stretch)) if stretch.size else first_level
    if not final > plateau:
        raise MeasurementError(f"final level {final:g} is not above the plateau {plateau:g}")

    # Time the climb between the two fractions
    first = crossing(time, envelope, plateau + low * (final - plateau), "rise", after=begin)
    second = crossing(time, envelope, plateau + high * (final - plateau), "rise", after=first)
    if second > stop:
        raise MeasurementError(f"envelope does not finish its climb before {stop:g} s")
    return second - first, plateau, final


def gap(time, old_envelope, new_envelope, start, stop, level=0.1):
    """Break-before-make gap between the old throw falling and the new throw rising.

    The old throw breaks when it falls through level times its initial value
    and the new throw makes when it rises through level times its final
    value. Positive means break before make.
    """
    old_initial, old_final = _end_levels(time, old_envelope, start, stop)
    new_initial, new_final = _end_levels(time, new_envelope, start, stop)
    if not old_initial > old_final:
        raise MeasurementError("old throw envelope does not fall over the window")
    if not new_final > new_initial:
        raise MeasurementError("new throw envelope does not rise over the window")

    break_time = crossing(time, old_envelope, level * old_initial, "fall", after=start)
    make_time = crossing(time, new_envelope, level * new_final, "rise", after=start)
    if max(break_time, make_time) > stop:
        raise MeasurementError(f"switching does not finish before {stop:g} s")
    return make_time - break_time


def routed(envelopes_by_throw, selected, at_time, reference_amplitude, within_db=1.5, isolation_db=25.0):
    """Whether the selected throw carries the signal and every other throw is isolated.

    envelopes_by_throw maps each throw to its (time, envelope) pair. The
    selected throw must reach reference_amplitude less within_db, and every
    other throw must be at least isolation_db below the selected one.
    """
    if selected not in envelopes_by_throw:
        raise MeasurementError(f"no envelope for selected throw {selected!r}")
    if not reference_amplitude > 0:
        raise MeasurementError(f"reference amplitude must be positive, not {reference_amplitude!r}")

    # Sample every envelope at the check time
    levels = {}
    for throw, (time, values) in envelopes_by_throw.items():
        time, values = _check_trace(time, values)
        if not time[0] <= at_time <= time[-1]:
            raise MeasurementError(f"throw {throw} envelope does not cover {at_time:g} s")
        levels[throw] = float(np.interp(at_time, time, values))

    # Compare level and isolation
    if levels[selected] < reference_amplitude * 10 ** (-within_db / 20):
        return False
    ceiling = levels[selected] * 10 ** (-isolation_db / 20)
    return all(level <= ceiling for throw, level in levels.items() if throw != selected)


def _transition_time(time, envelope, start, stop, low, high, direction):
    """Time between two fractions of a transition between its end levels."""
    if not 0 <= low < high <= 1:
        raise MeasurementError(f"fractions must satisfy 0 <= low < high <= 1, not {low!r} and {high!r}")
    initial, final = _end_levels(time, envelope, start, stop)
    if (final > initial) != (direction == "rise") or final == initial:
        raise MeasurementError(f"envelope does not {direction} between {start:g} s and {stop:g} s")

    first = crossing(time, envelope, initial + low * (final - initial), direction, after=start)
    second = crossing(time, envelope, initial + high * (final - initial), direction, after=first)
    if second > stop:
        raise MeasurementError(f"envelope does not finish its {direction} before {stop:g} s")
    return second - first


def _end_levels(time, envelope, start, stop):
    """Mean envelope over the first and the last 5% of [start, stop]."""
    time, envelope = _check_trace(time, envelope)
    _check_window(time, start, stop)
    edge = EDGE_FRACTION * (stop - start)
    first = envelope[(time >= start) & (time <= start + edge)]
    last = envelope[(time >= stop - edge) & (time <= stop)]
    if not first.size or not last.size:
        raise MeasurementError(f"window {start:g} s to {stop:g} s is too short for the envelope sampling")
    return float(np.mean(first)), float(np.mean(last))


def _check_trace(time, values):
    """Return time and values as float arrays after checking them."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape:
        raise MeasurementError(f"time {time.shape} and values {values.shape} are not matching 1-D arrays")
    if time.size < MINIMUM_ROWS:
        raise MeasurementError(f"only {time.size} samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise MeasurementError("samples hold NaN or infinite values")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time does not increase")
    return time, values


def _check_window(time, start, stop):
    """Refuse a window that is reversed or reaches outside the data."""
    if not start < stop:
        raise MeasurementError(f"window {start:g} s to {stop:g} s is reversed")
    if start < time[0] or stop > time[-1]:
        raise MeasurementError(
            f"window {start:g} s to {stop:g} s is outside the data ({time[0]:g} s to {time[-1]:g} s)")


def _carrier_period(carrier_hz):
    """One carrier period in seconds."""
    if not carrier_hz > 0:
        raise MeasurementError(f"carrier frequency must be positive, not {carrier_hz!r}")
    return 1.0 / carrier_hz


def _check_samples_per_period(samples_per_period):
    """Return samples_per_period as an int after checking it."""
    if samples_per_period != int(samples_per_period) or samples_per_period < 4:
        raise MeasurementError(
            f"samples_per_period must be a whole number of at least 4, not {samples_per_period!r}")
    return int(samples_per_period)


def _resample(time, values, grid):
    """Values at the grid times."""
    # Use a cubic spline because linear interpolation of a tone at 20 points
    # per period already loses about 1% of its amplitude.
    return CubicSpline(time, values)(grid)
