"""MUDIF bench measurements"""

import math

import numpy as np

# Ripple edge of a 0.5 dB third-order Chebyshev over its -3 dB frequency
CHEBYSHEV_EDGE_RATIO = 1.16748

HALF_POWER_DB = 20.0 * math.log10(math.sqrt(0.5))


class MeasureError(ValueError):
    """A record that cannot give the figure asked of it."""


def _record(scale, values, name="record"):
    scale = np.asarray(scale, dtype=float)
    values = np.asarray(values)
    if np.iscomplexobj(values):
        values = values.astype(complex)
    else:
        values = values.astype(float)
    if scale.ndim != 1 or values.shape != scale.shape:
        raise MeasureError(f"{name}: scale and values must be 1-D and of one length")
    if scale.size < 2:
        raise MeasureError(f"{name}: fewer than two samples")
    if not (np.all(np.isfinite(scale)) and np.all(np.isfinite(values))):
        raise MeasureError(f"{name}: holds a value that is not finite")
    if np.any(np.diff(scale) < 0):
        raise MeasureError(f"{name}: scale is not in increasing order")
    return scale, values


def _real(values, name):
    if np.iscomplexobj(values):
        raise MeasureError(f"{name}: expected a real signal, got a complex one")
    return values


def _frequencies(f, name):
    if f[0] <= 0:
        raise MeasureError(f"{name}: frequencies must be positive")
    return f


def read_wrdata(path, names):
    """Return a dict that maps each of names to its column in an ngspice wrdata file.

    The file must have been written after `set wr_singlescale` and `set wr_vecnames`, so it
    holds one header line of vector names and then one row of numbers per point. The scale
    (time or frequency) is asked for by its header name like any vector. A name that heads two
    adjacent columns is a complex vector (real and imaginary part) and is returned as a complex
    array, every other name as a float array. A missing or unreadable file, a missing name, a
    row with the wrong number of columns, a field that is not a finite number, or a scale that
    runs backwards raises MeasureError.
    """
    try:
        with open(path, encoding="ascii") as handle:
            lines = handle.read().splitlines()
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: cannot be read ({error})") from None
    if not lines:
        raise MeasureError(f"{path}: empty file")

    # Group the header into vectors
    header = lines[0].split()
    if not header:
        raise MeasureError(f"{path}: first line holds no vector names")
    for token in header:
        try:
            float(token)
        except ValueError:
            continue
        raise MeasureError(f"{path}: no header of vector names (write it after set wr_vecnames)")
    columns = {}
    order = []
    for index, token in enumerate(header):
        if order and order[-1] == token and len(columns[token]) == 1:
            columns[token].append(index)
            continue
        if token in columns:
            raise MeasureError(
                f"{path}: vector {token} heads separate columns (write it after set wr_singlescale)")
        columns[token] = [index]
        order.append(token)
    if len(columns[order[0]]) != 1:
        raise MeasureError(f"{path}: the scale {order[0]} is complex")

    # Parse the rows
    width = len(header)
    data = np.empty((len(lines) - 1, width))
    for row, line in enumerate(lines[1:]):
        number = row + 2
        fields = line.split()
        if len(fields) != width:
            hint = ""
            if row == 0:
                hint = " (a vector name with spaces? name it with let)"
            raise MeasureError(
                f"{path}:{number}: {len(fields)} columns where the header names {width}{hint}")
        try:
            data[row] = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: a field is not a number: {line.strip()}") from None
        if not np.all(np.isfinite(data[row])):
            raise MeasureError(f"{path}:{number}: a field is not finite: {line.strip()}")
    if data.shape[0] < 2:
        raise MeasureError(f"{path}: fewer than two rows of data")
    backwards = np.flatnonzero(np.diff(data[:, 0]) < 0)
    if backwards.size:
        raise MeasureError(f"{path}:{backwards[0] + 3}: the scale {order[0]} runs backwards")

    # Pick the requested vectors
    result = {}
    for name in names:
        if name not in columns:
            raise MeasureError(f"{path}: no vector {name}; the file holds {', '.join(order)}")
        found = columns[name]
        if len(found) == 2:
            result[name] = data[:, found[0]] + 1j * data[:, found[1]]
        else:
            result[name] = data[:, found[0]].copy()
    return result


def read_raw(path):
    """Return every vector of a real ngspice binary raw file, by name.

    A missing file, a header without its counts, a complex plot, a short data block or a value
    that is not finite raises MeasureError.
    """
    try:
        with open(path, "rb") as handle:
            data = handle.read()
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file") from None
    except OSError as error:
        raise MeasureError(f"{path}: cannot be read ({error})") from None
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise MeasureError(f"{path}: no binary data block")
    header = data[:marker].decode("ascii", errors="replace").splitlines()
    counts = {}
    names = []
    listing = False
    for line in header:
        if listing:
            fields = line.split()
            if len(fields) >= 2 and fields[0].isdigit():
                names.append(fields[1])
                continue
            listing = False
        key, _, value = line.partition(":")
        if key in ("No. Variables", "No. Points"):
            counts[key] = int(value)
        elif key == "Flags" and "complex" in value:
            raise MeasureError(f"{path}: a complex plot, not a real one")
        elif key == "Variables":
            listing = True
    if set(counts) != {"No. Variables", "No. Points"} or len(names) != counts["No. Variables"]:
        raise MeasureError(f"{path}: the header does not list its variables and points")
    if len(set(names)) != len(names):
        raise MeasureError(f"{path}: a vector name appears twice")
    block = data[marker + len(b"Binary:\n"):]
    expected = counts["No. Variables"] * counts["No. Points"] * 8
    if len(block) != expected:
        raise MeasureError(f"{path}: {len(block)} bytes of data where the header needs {expected}")
    values = np.frombuffer(block, dtype="<f8").reshape(counts["No. Points"], counts["No. Variables"])
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"{path}: holds a value that is not finite")
    return {name: values[:, index].copy() for index, name in enumerate(names)}


def worst(values, pick):
    """Return the worst of values: the least for pick "min", the largest for pick "max".

    A mapping is judged by its values. The answer does not depend on the order of the values.
    An empty set, a NaN or an unknown pick raises MeasureError.
    """
    if hasattr(values, "values"):
        values = values.values()
    values = [float(value) for value in values]
    if not values:
        raise MeasureError("no values to choose the worst from")
    if any(math.isnan(value) for value in values):
        raise MeasureError("a NaN among the values would make the worst depend on their order")
    if pick == "min":
        return min(values)
    if pick == "max":
        return max(values)
    raise MeasureError(f"pick must be min or max, not {pick!r}")


def crossing_time(t, y, level, rising=True):
    """Return the time of the first crossing of level, interpolated linearly between samples.

    A rising crossing goes from below level to level or above, a falling one from above to
    level or below. No such crossing raises MeasureError.
    """
    t, y = _record(t, y, "crossing")
    y = _real(y, "crossing")
    if rising:
        hits = np.flatnonzero((y[:-1] < level) & (y[1:] >= level))
    else:
        hits = np.flatnonzero((y[:-1] > level) & (y[1:] <= level))
    if not hits.size:
        direction = "rising" if rising else "falling"
        raise MeasureError(f"no {direction} crossing of {level:g}")
    k = hits[0]
    fraction = (level - y[k]) / (y[k + 1] - y[k])
    return float(t[k] + fraction * (t[k + 1] - t[k]))


def value_at(t, y, when):
    """Return y at time when, interpolated linearly; a time outside the record raises MeasureError."""
    t, y = _record(t, y, "value")
    y = _real(y, "value")
    if not t[0] <= when <= t[-1]:
        raise MeasureError(f"time {when:g} lies outside the record {t[0]:g} to {t[-1]:g}")
    return float(np.interp(when, t, y))


def end_rate(t, y, length):
    """Return how fast y still moves at the end of the record: its change over the last length
    of time, divided by length. A record shorter than length raises MeasureError."""
    t, y = _record(t, y, "rate")
    y = _real(y, "rate")
    if not length > 0:
        raise MeasureError(f"rate over {length:g} s: the length must be positive")
    return (float(y[-1]) - value_at(t, y, t[-1] - length)) / length


def window(t, y, start, stop):
    """Return the samples of y from start to stop, with both ends interpolated.

    A window that is empty or not inside the record raises MeasureError.
    """
    t, y = _record(t, y, "window")
    y = _real(y, "window")
    if not t[0] <= start < stop <= t[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} is not inside the record {t[0]:g} to {t[-1]:g}")
    inside = (t > start) & (t < stop)
    return np.concatenate(([np.interp(start, t, y)], y[inside], [np.interp(stop, t, y)]))


def span(t, y, start, stop):
    """Return max minus min of y over the window from start to stop."""
    return float(np.ptp(window(t, y, start, stop)))


def deviation(t, y, start, stop, reference):
    """Return the largest |y - reference| over the window from start to stop."""
    return float(np.max(np.abs(window(t, y, start, stop) - reference)))


def integral(t, y, start, stop):
    """Return the integral of y over time from start to stop, by trapezoids with both ends
    interpolated."""
    values = window(t, y, start, stop)
    t = np.asarray(t, dtype=float)
    times = np.concatenate(([start], t[(t > start) & (t < stop)], [stop]))
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(times)))


def _edge(t, y, rising):
    """Return the time of the first crossing of a logic signal through the middle of its swing."""
    t, y = _record(t, y, "edge")
    y = _real(y, "edge")
    swing = float(np.ptp(y))
    if swing <= 0:
        raise MeasureError("edge: the signal never moves")
    return crossing_time(t, y, float(np.min(y)) + 0.5 * swing, rising=rising)


def falling_edge(t, y):
    """Return the time of the first fall of a logic signal through the middle of its swing."""
    return _edge(t, y, rising=False)


def rising_edge(t, y):
    """Return the time of the first rise of a logic signal through the middle of its swing."""
    return _edge(t, y, rising=True)


def settling_time(t, y, t_start, tolerance=0.01):
    """Return the time from t_start to the last instant the signal is outside its settling band.

    The band is tolerance x |final| either side of the final value, the last sample. Only samples
    at or after t_start count, and the exit from the band is interpolated linearly, so a signal
    that stays inside the band from t_start on gives 0. MeasureError is raised when the final
    value is zero, when t_start lies outside the record, and when the record has not settled at
    its end (its last 10% in time spans more than a quarter of the band).
    """
    t, y = _record(t, y, "settling")
    y = _real(y, "settling")
    if tolerance <= 0:
        raise MeasureError("tolerance must be positive")
    if not t[0] <= t_start <= t[-1]:
        raise MeasureError(f"start {t_start:g} lies outside the record {t[0]:g} to {t[-1]:g}")
    final = y[-1]
    band = tolerance * abs(final)
    if band == 0:
        raise MeasureError("final value is zero, so the relative band is empty")

    # Check the end of the record
    tail_start = t[-1] - 0.1 * (t[-1] - t[0])
    tail = np.concatenate(([np.interp(tail_start, t, y)], y[t > tail_start]))
    motion = np.ptp(tail)
    if motion > band / 4:
        raise MeasureError(
            f"not settled at the end: the last 10% of the record spans {motion:.3g}, "
            f"more than a quarter of the band {band:.3g}")

    # Find the last exit from the band
    after = np.flatnonzero(t >= t_start)
    outside = after[np.abs(y[after] - final) > band]
    if not outside.size:
        return 0.0
    k = outside[-1]
    edge = final + math.copysign(band, y[k] - final)
    fraction = (edge - y[k]) / (y[k + 1] - y[k])
    return float(t[k] + fraction * (t[k + 1] - t[k]) - t_start)


def cutoff_3db(f, gain):
    """Return the -3 dB frequency relative to the gain at the lowest frequency of the sweep.

    It is the first frequency at which the gain magnitude falls to 1/sqrt(2) of its value at the
    first point, found in dB against log f on a cubic through the two points either side of the
    crossing. A complex response is taken by its magnitude. A gain that never falls that far
    raises MeasureError.
    """
    f, gain = _record(f, gain, "cutoff")
    f = _frequencies(f, "cutoff")
    magnitude = np.abs(gain)
    if magnitude[0] == 0:
        raise MeasureError("cutoff: zero gain at the lowest frequency")
    db = 20.0 * np.log10(np.maximum(magnitude / magnitude[0], 1e-300)) - HALF_POWER_DB
    hits = np.flatnonzero((db[:-1] > 0) & (db[1:] <= 0))
    if not hits.size:
        raise MeasureError(f"cutoff: the gain never falls 3 dB below its value at {f[0]:g} Hz")
    k = hits[0]
    log_f = np.log10(f)
    width = log_f[k + 1] - log_f[k]
    if width == 0:
        return float(f[k])

    # Fit a cubic through four points around the crossing, because a chord across the curved
    # skirt reads about 0.14% low at 40 points a decade
    first = min(max(k - 1, 0), max(f.size - 4, 0))
    near = np.arange(first, min(first + 4, f.size))
    if np.unique(log_f[near]).size < near.size:
        near = np.array([k, k + 1])
    shape = np.polyfit(log_f[near] - log_f[k], db[near], near.size - 1)

    # Bisect the cubic between the two points, where it changes sign
    low, high = 0.0, width
    for _ in range(60):
        middle = 0.5 * (low + high)
        if np.polyval(shape, middle) > 0:
            low = middle
        else:
            high = middle
    return float(10.0 ** (log_f[k] + 0.5 * (low + high)))


def passband_ripple_db(f, gain, edge):
    """Return max minus min of 20 log10 |gain| in dB over the sweep up to f = edge.

    The gain at edge itself is included, interpolated in dB against log f by a parabola through
    the three nearest points. An edge outside the sweep raises MeasureError.
    """
    f, gain = _record(f, gain, "ripple")
    f = _frequencies(f, "ripple")
    if not f[0] < edge <= f[-1]:
        raise MeasureError(f"ripple: edge {edge:g} Hz lies outside the sweep {f[0]:g} to {f[-1]:g}")
    db = 20.0 * np.log10(np.maximum(np.abs(gain), 1e-300))
    inside = db[f <= edge]

    # Fit a parabola through the three points nearest the edge, because a chord across the
    # steep, curved skirt reads about 0.02 dB low at 50 points a decade
    log_f = np.log10(f)
    nearest = np.sort(np.argsort(np.abs(log_f - math.log10(edge)))[:3])
    if np.unique(log_f[nearest]).size < 3:
        at_edge = np.interp(math.log10(edge), log_f, db)
    else:
        shape = np.polyfit(log_f[nearest] - log_f[nearest[1]], db[nearest], 2)
        at_edge = np.polyval(shape, math.log10(edge) - log_f[nearest[1]])
    return float(max(inside.max(), at_edge) - min(inside.min(), at_edge))


def _power_in_segment(f0, f1, s0, s1):
    # Integrate a power-law density between two points, which is exact for white and 1/f noise
    if s0 <= 0 or s1 <= 0:
        return 0.5 * (s0 + s1) * (f1 - f0)
    log_ratio = math.log(f1 / f0)
    exponent = math.log(s1 / s0) / log_ratio + 1.0
    x = exponent * log_ratio
    if abs(x) < 1e-12:
        return s0 * f0 * log_ratio
    return s0 * f0 * log_ratio * math.expm1(x) / x


def rms_noise(f, density, f_low, f_high):
    """Return the rms over [f_low, f_high] of a spectral density given in units/sqrt(Hz).

    The density squared is integrated as a power law between neighbouring points (log-log
    interpolation), with the band ends interpolated the same way. A band that is empty or not
    inside the data, or a negative density, raises MeasureError.
    """
    f, density = _record(f, density, "noise")
    f = _frequencies(f, "noise")
    density = _real(density, "noise")
    if np.any(density < 0):
        raise MeasureError("noise: negative spectral density")
    if not f_low < f_high:
        raise MeasureError(f"noise: empty band {f_low:g} to {f_high:g} Hz")

    # Snap band ends that match the sweep ends to within print precision
    slack = 1e-7
    if f_low < f[0] * (1 - slack) or f_high > f[-1] * (1 + slack):
        raise MeasureError(
            f"noise: band {f_low:g} to {f_high:g} Hz is not inside the data {f[0]:g} to {f[-1]:g} Hz")
    f_low = max(f_low, f[0])
    f_high = min(f_high, f[-1])

    # Build the band's points
    power = density ** 2
    log_f = np.log10(f)
    with np.errstate(divide="ignore"):
        log_power = np.log10(power)

    def power_at(frequency):
        k = min(max(np.searchsorted(f, frequency) - 1, 0), f.size - 2)
        if power[k] <= 0 or power[k + 1] <= 0:
            return float(np.interp(frequency, f[k:k + 2], power[k:k + 2]))
        fraction = (math.log10(frequency) - log_f[k]) / (log_f[k + 1] - log_f[k])
        return float(10.0 ** (log_power[k] + fraction * (log_power[k + 1] - log_power[k])))

    inner = (f > f_low) & (f < f_high)
    points = np.concatenate(([f_low], f[inner], [f_high]))
    values = np.concatenate(([power_at(f_low)], power[inner], [power_at(f_high)]))

    # Sum the segments
    total = 0.0
    for k in range(points.size - 1):
        if points[k + 1] > points[k]:
            total += _power_in_segment(points[k], points[k + 1], values[k], values[k + 1])
    return math.sqrt(total)


def tone_amplitude(t, y, frequency, t_from, t_to, other=None):
    """Return the amplitude of the sinusoid at frequency in y over the window [t_from, t_to].

    y is resampled linearly on a uniform grid, because ngspice steps are uneven, and fitted by
    least squares with a sine, a cosine and a constant, plus a sine and a cosine at the other
    frequency when one is given. The window must lie inside the record and hold a whole number
    of periods of every fitted tone, to within 1% of a period, or MeasureError is raised.
    """
    t, y = _record(t, y, "tone")
    y = _real(y, "tone")
    if not t[0] <= t_from < t_to <= t[-1]:
        raise MeasureError(
            f"tone: window {t_from:g} to {t_to:g} s is not inside the record {t[0]:g} to {t[-1]:g} s")
    tones = [frequency] if other is None else [frequency, other]
    span = t_to - t_from
    for tone in tones:
        if tone <= 0:
            raise MeasureError(f"tone: frequency {tone:g} Hz must be positive")
        cycles = tone * span
        if round(cycles) < 1 or abs(cycles - round(cycles)) > 0.01:
            raise MeasureError(
                f"tone: the window holds {cycles:.4g} periods of {tone:g} Hz, not a whole number")

    # Resample on a uniform grid. Linear interpolation lowers a tone by about
    # (2 pi f dt)^2 / 12 at native step dt, which cancels in a gain taken between two
    # vectors of one run, because they share their time points.
    native = np.count_nonzero((t >= t_from) & (t <= t_to))
    count = int(min(max(2 * native, 32 * max(tones) * span, 256), 200000))
    grid = t_from + span * np.arange(count) / count
    samples = np.interp(grid, t, y)

    # Fit the tones and a constant
    basis = [np.ones(count)]
    for tone in tones:
        phase = 2.0 * math.pi * tone * grid
        basis += [np.sin(phase), np.cos(phase)]
    solution = np.linalg.lstsq(np.column_stack(basis), samples, rcond=None)[0]
    return float(math.hypot(solution[1], solution[2]))


def phase_margin(f, loop_gain):
    """Return the phase margin in degrees of a complex loop gain T.

    The margin is 180 + the phase of T, unwrapped from the lowest frequency, where |T| crosses 1,
    so a stable negative-feedback loop has a positive margin. The phase at the lowest frequency
    is taken in (-270, 90] degrees, so a loop that starts near 180 degrees (positive feedback)
    gives a negative margin. Each crossing is interpolated
    against log |T|, and where |T| crosses 1 several times the least margin is returned. A
    |T| that never crosses 1 raises MeasureError.
    """
    f, loop_gain = _record(f, loop_gain, "phase margin")
    f = _frequencies(f, "phase margin")
    magnitude = np.abs(loop_gain)
    if np.any(magnitude == 0):
        raise MeasureError("phase margin: the loop gain is zero at some frequency")
    log_magnitude = np.log10(magnitude)

    # Start the phase in (-270, 90] degrees so that a loop whose sign is wrong, and which starts
    # near 180, reads as a negative margin instead of passing with about 180 + 40
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    if phase[0] > 90.0:
        phase -= 360.0
    above = log_magnitude >= 0
    crossings = np.flatnonzero(above[:-1] != above[1:])
    if not crossings.size:
        raise MeasureError(
            f"phase margin: |T| never crosses 1 between {f[0]:g} and {f[-1]:g} Hz")
    margins = []
    for k in crossings:
        fraction = -log_magnitude[k] / (log_magnitude[k + 1] - log_magnitude[k])
        margins.append(180.0 + phase[k] + fraction * (phase[k + 1] - phase[k]))
    return worst(margins, "min")
