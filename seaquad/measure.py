"""Waveform measurements"""

import math
import re
from pathlib import Path

import numpy as np

MIN_ROWS = 16
POINTS_PER_PERIOD = 64
MAX_GRID_POINTS = 50_000_000
NUMBER = re.compile(r"[-+]?(?:(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|nan|inf)", re.IGNORECASE)

# Linear resampling loses about 0.3 % of a tone's amplitude when the simulator
# steps at 1/32 of its period, so coarser data is refused rather than measured.
MIN_DATA_POINTS_PER_PERIOD = 32


class MeasureError(ValueError):
    """A figure that can't be measured from the data given."""


def _finite(value, name):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(number):
        raise MeasureError(f"{name} is not finite: {number}")
    return number


def _positive(value, name):
    number = _finite(value, name)
    if number <= 0:
        raise MeasureError(f"{name} must be positive, not {number}")
    return number


def _drop_repeats(x, others, where):
    steps = np.diff(x)
    if np.any(steps < 0):
        first = int(np.argmax(steps < 0)) + 1
        raise MeasureError(f"{where}: the scale falls at point {first} ({x[first - 1]:.9g} to {x[first]:.9g})")

    # Keep the first of two equal points, which ngspice writes at a breakpoint
    keep = np.concatenate(([True], steps > 0))
    return x[keep], [other[keep] for other in others]


def _series(t, v, where="waveform"):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.ndim != 1 or t.size != v.size:
        raise MeasureError(f"{where}: time and value must be 1-D arrays of one length")
    if t.size < 2:
        raise MeasureError(f"{where}: fewer than 2 points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError(f"{where}: the data hold a non-finite value")
    t, (v,) = _drop_repeats(t, [v], where)
    if t.size < 2:
        raise MeasureError(f"{where}: fewer than 2 distinct time points")
    return t, v


def _check_span(t, t_start, t_stop, where):
    t_start = _finite(t_start, "t_start")
    t_stop = _finite(t_stop, "t_stop")
    if t_stop <= t_start:
        raise MeasureError(f"{where}: the window [{t_start:.6g}, {t_stop:.6g}] is empty")

    # Allow for the rounding of the simulator's last time point
    slack = 1e-9 * (t[-1] - t[0])
    if t_start < t[0] - slack or t_stop > t[-1] + slack:
        raise MeasureError(f"{where}: the window [{t_start:.6g}, {t_stop:.6g}] s lies outside the data "
                           f"[{t[0]:.6g}, {t[-1]:.6g}] s")
    return t_start, t_stop


def _check_density(t, t_start, t_stop, freq, where):
    first = max(int(np.searchsorted(t, t_start, side="right")) - 1, 0)
    last = min(int(np.searchsorted(t, t_stop, side="left")), t.size - 1)
    widest = float(np.max(np.diff(t[first:last + 1])))
    if widest * freq * MIN_DATA_POINTS_PER_PERIOD > 1 + 1e-9:
        raise MeasureError(f"{where}: a time step of {widest:.3g} s is too coarse for {freq:.6g} Hz "
                           f"(at most 1/{MIN_DATA_POINTS_PER_PERIOD} of a period)")


def _grid_size(span, freq, highest, step):
    if step is not None:
        step = _positive(step, "step")
        count = math.ceil(span / step - 1e-9)
    else:
        highest = freq if highest is None else _positive(highest, "highest")
        if highest < freq:
            raise MeasureError(f"the highest frequency {highest:.6g} Hz is below the tone {freq:.6g} Hz")
        count = math.ceil(POINTS_PER_PERIOD * highest * span - 1e-9)
    if count < POINTS_PER_PERIOD * freq * span - 1e-9:
        raise MeasureError(f"a step of {step:.3g} s gives fewer than {POINTS_PER_PERIOD} points a period")
    if count > MAX_GRID_POINTS:
        raise MeasureError(f"the resampling grid would need {count} points")
    return count


def _periods(t_start, t_stop, freq, least, where):
    count = math.floor((t_stop - t_start) * freq + 1e-9)
    if count < least:
        raise MeasureError(f"{where}: fewer than {least} whole period(s) of {freq:.6g} Hz fit in "
                           f"[{t_start:.6g}, {t_stop:.6g}] s")
    return count


def read_wrdata(path, columns):
    """[x, v1, ..., vN] from an ngspice wrdata file of N vectors, with or without wr_vecnames and wr_singlescale."""
    path = Path(path)
    if not isinstance(columns, int) or columns < 1:
        raise MeasureError(f"the number of vectors must be a positive integer, not {columns!r}")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: can't be read ({error})") from None

    # Split rows and take off the header of names
    rows = [line.split() for line in text.splitlines() if line.strip()]
    if not rows:
        raise MeasureError(f"{path}: empty")
    names = None
    if not _is_number(rows[0][0]):
        names, rows = rows[0], rows[1:]
        if any(_is_number(word) for word in names):
            raise MeasureError(f"{path}: the header line mixes names and numbers")
    if len(rows) < MIN_ROWS:
        raise MeasureError(f"{path}: {len(rows)} rows, fewer than {MIN_ROWS}")

    # Convert every field
    width = len(rows[0])
    table = np.empty((len(rows), width))
    for index, row in enumerate(rows):
        line = index + 1 + (names is not None)
        if len(row) != width:
            raise MeasureError(f"{path}: line {line} has {len(row)} fields, not {width}")
        for column, word in enumerate(row):
            if not _is_number(word):
                raise MeasureError(f"{path}: line {line} holds {word!r}, which is not a number")
            table[index, column] = float(word)
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: the data hold a non-finite value")
    if names is not None and len(names) != width:
        raise MeasureError(f"{path}: the header names {len(names)} columns, the data have {width}")

    # Tell pairs of scale and value from one shared scale
    x = table[:, 0]
    paired = width % 2 == 0 and all(np.allclose(table[:, column], x, rtol=1e-9, atol=0)
                                    for column in range(2, width, 2))
    value_columns = list(range(1, width, 2)) if paired else list(range(1, width))
    if len(value_columns) != columns:
        raise MeasureError(f"{path}: the file holds {len(value_columns)} vector(s), not {columns}")

    x, values = _drop_repeats(x, [table[:, column] for column in value_columns], str(path))
    if x.size < MIN_ROWS:
        raise MeasureError(f"{path}: {x.size} distinct rows, fewer than {MIN_ROWS}")
    return [x] + values


def _is_number(word):
    return NUMBER.fullmatch(word) is not None


def _resample(t, v, begin, end, count):
    grid = begin + (end - begin) * np.arange(count) / count
    return grid, np.interp(grid, t, v)


def _whole_periods(t, v, freq, t_start, t_stop, highest, step, where):
    """Uniform samples over the whole periods of freq that end at t_stop."""
    t, v = _series(t, v)
    freq = _positive(freq, "freq")
    t_start, t_stop = _check_span(t, t_start, t_stop, where)
    periods = _periods(t_start, t_stop, freq, 1, where)
    begin = t_stop - periods / freq
    _check_density(t, begin, t_stop, freq, where)
    count = _grid_size(periods / freq, freq, highest, step)
    grid, samples = _resample(t, v, begin, t_stop, count)
    return freq, grid, samples


def tone(t, v, freq, t_start, t_stop, highest=None, step=None):
    """Phasor A*exp(j*phi) of v = A*cos(2*pi*freq*t + phi), over whole periods ending at t_stop."""
    freq, grid, samples = _whole_periods(t, v, freq, t_start, t_stop, highest, step, "tone")
    return complex(2.0 / grid.size * np.sum(samples * np.exp(-2j * np.pi * freq * grid)))


def tone_on_ramp(t, v, freq, t_start, t_stop, highest=None, step=None, others=()):
    """Phasor of v = A*cos(2*pi*freq*t + phi) + c0 + c1*t, over whole periods ending at t_stop.

    The tone and the straight line are fitted together. Subtracting a fitted line first would
    take part of the tone with it, by an amount that depends on the tone's phase. Tones at the
    frequencies in others (LO feedthrough, say) are fitted too and left out of the result,
    because over a window that holds no whole number of their periods they would leak into
    the tone.
    """
    freq, grid, samples = _whole_periods(t, v, freq, t_start, t_stop, highest, step, "tone on ramp")
    count = grid.size
    others = [_positive(other, "other frequency") for other in others]
    # A tone a whole bin away is orthogonal over the window, so only a nearer one is refused
    window = count * (grid[1] - grid[0])
    if any(abs(other - freq) * window < 1 - 1e-9 for other in others):
        raise MeasureError("tone on ramp: another frequency lies within one bin of the tone")
    if others and max(others) > (freq if highest is None else _positive(highest, "highest")):
        raise MeasureError("tone on ramp: another frequency lies above the resampling grid's highest")

    # Least squares on cos, sin, offset and slope, and on each other tone
    phase = 2 * np.pi * freq * grid
    centred = (grid - grid.mean()) * freq
    columns = [np.cos(phase), np.sin(phase), np.ones(count), centred]
    for other in others:
        columns += [np.cos(2 * np.pi * other * grid), np.sin(2 * np.pi * other * grid)]
    solution, *_ = np.linalg.lstsq(np.column_stack(columns), samples, rcond=None)
    return complex(solution[0], -solution[1])


def windowed_tone(t, v, freq, t_start, t_stop, highest=None, step=None):
    """Phasor of a tone that need not sit on a bin, through a Hann window over [t_start, t_stop]."""
    t, v = _series(t, v)
    freq = _positive(freq, "freq")
    t_start, t_stop = _check_span(t, t_start, t_stop, "windowed tone")

    # Ask for two periods so that the tone's own image at -freq stays off the main lobe
    _periods(t_start, t_stop, freq, 2, "windowed tone")
    _check_density(t, t_start, t_stop, freq, "windowed tone")
    count = _grid_size(t_stop - t_start, freq, highest, step)
    grid, samples = _resample(t, v, t_start, t_stop, count)

    # Weight and divide by the window's sum for the coherent gain
    window = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(count) / count)
    return complex(2.0 * np.sum(window * samples * np.exp(-2j * np.pi * freq * grid)) / np.sum(window))


def mean(t, v, t_start, t_stop, freq=None):
    """Time average of v over [t_start, t_stop], or over whole periods of freq ending at t_stop."""
    t, v = _series(t, v)
    t_start, t_stop = _check_span(t, t_start, t_stop, "mean")
    begin = t_start
    if freq is not None:
        freq = _positive(freq, "freq")
        begin = t_stop - _periods(t_start, t_stop, freq, 1, "mean") / freq

    # Integrate the piecewise-linear waveform exactly
    inside = (t > begin) & (t < t_stop)
    times = np.concatenate(([begin], t[inside], [t_stop]))
    values = np.interp(times, t, v)
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(times)) / (t_stop - begin))


def available_voc(p_dbm, r=50.0):
    """Open-circuit amplitude of a source of available power p_dbm behind r."""
    power = 1e-3 * 10 ** (_finite(p_dbm, "p_dbm") / 10)
    return 2.0 * math.sqrt(2.0 * _positive(r, "r") * power)


def conversion_gain_db(vout_diff_amplitude, p_rf_dbm, r=50.0):
    """Differential baseband amplitude over half the RF source's open-circuit amplitude, in dB."""
    amplitude = _positive(vout_diff_amplitude, "vout_diff_amplitude")
    return 20.0 * math.log10(amplitude / (available_voc(p_rf_dbm, r) / 2.0))


def p1db(p_in_dbm, gain_db, small_signal_points=2):
    """Input power where the gain first falls 1 dB below its small-signal value."""
    powers = np.asarray(p_in_dbm, dtype=float)
    gains = np.asarray(gain_db, dtype=float)
    if powers.ndim != 1 or gains.ndim != 1 or powers.size != gains.size:
        raise MeasureError(f"p1db: {powers.size} powers against {gains.size} gains")
    if not isinstance(small_signal_points, int) or small_signal_points < 1:
        raise MeasureError(f"p1db: small_signal_points must be a positive integer, not {small_signal_points!r}")
    if powers.size <= small_signal_points:
        raise MeasureError(f"p1db: {powers.size} steps leave nothing after the small-signal ones")
    if not (np.all(np.isfinite(powers)) and np.all(np.isfinite(gains))):
        raise MeasureError("p1db: a power or gain is not finite")
    if np.any(np.diff(powers) <= 0):
        raise MeasureError("p1db: the input powers do not rise")

    # Find the first step 1 dB down and interpolate in dB
    target = float(np.mean(gains[:small_signal_points])) - 1.0
    below = np.nonzero(gains <= target)[0]
    if below.size == 0:
        raise MeasureError(f"p1db: the gain never falls 1 dB below {target + 1:.4g} dB up to {powers[-1]:.4g} dBm")
    index = int(below[0])
    if index == 0:
        raise MeasureError("p1db: the first step already lies 1 dB under the small-signal gain")
    fraction = (gains[index - 1] - target) / (gains[index - 1] - gains[index])
    return float(powers[index - 1] + fraction * (powers[index] - powers[index - 1]))


def s11_db(v_phasor, i_phasor, z0=50.0, *, direction):
    """S11 in dB from the port's voltage and current phasors. direction is 'into' or 'out of' the port."""
    if direction not in ("into", "out of"):
        raise MeasureError(f"s11: direction must be 'into' or 'out of', not {direction!r}")
    voltage = complex(v_phasor)
    current = complex(i_phasor) * (1 if direction == "into" else -1)
    z0 = _positive(z0, "z0")
    if not (math.isfinite(abs(voltage)) and math.isfinite(abs(current))):
        raise MeasureError("s11: a phasor is not finite")
    if current == 0:
        raise MeasureError("s11: no current flows into the port")
    impedance = voltage / current
    if impedance + z0 == 0:
        raise MeasureError("s11: the port impedance is -z0")

    # Report a perfect match as -inf rather than letting log10 warn
    reflection = abs((impedance - z0) / (impedance + z0))
    return 20.0 * math.log10(reflection) if reflection > 0 else -math.inf


def iq_balance(i_phasor, q_phasor):
    """Gain of Q over I in dB, and the phase of Q relative to I in degrees, in (-180, 180]."""
    phasors = []
    for name, value in (("I", i_phasor), ("Q", q_phasor)):
        try:
            phasor = complex(value)
        except (TypeError, ValueError):
            raise MeasureError(f"iq balance: the {name} phasor is not a number: {value!r}") from None
        if not (math.isfinite(phasor.real) and math.isfinite(phasor.imag)):
            raise MeasureError(f"iq balance: the {name} phasor is not finite")
        if phasor == 0:
            raise MeasureError(f"iq balance: the {name} phasor is zero")
        phasors.append(phasor)
    ratio = phasors[1] / phasors[0]
    phase = math.degrees(math.atan2(ratio.imag, ratio.real))
    return 20.0 * math.log10(abs(ratio)), (180.0 if phase == -180.0 else phase)


def worst(values, sense):
    """Lowest of values for a row with a min (sense 'min'), highest for a row with a max ('max')."""
    if sense not in ("min", "max"):
        raise MeasureError(f"worst: sense must be 'min' or 'max', not {sense!r}")
    try:
        numbers = [float(value) for value in values]
    except (TypeError, ValueError):
        raise MeasureError(f"worst: {values!r} holds a value that is not a number") from None
    if not numbers:
        raise MeasureError("worst: no values")
    if any(math.isnan(number) for number in numbers):
        raise MeasureError(f"worst: {numbers} holds a NaN")
    return min(numbers) if sense == "min" else max(numbers)


def largest_difference(first, second):
    """Largest |second - first| over pairs of values taken in order, such as two tones' gains."""
    pairs = []
    for name, values in (("first", first), ("second", second)):
        try:
            numbers = [float(value) for value in values]
        except (TypeError, ValueError):
            raise MeasureError(f"largest difference: the {name} values {values!r} are not all numbers") from None
        if not all(math.isfinite(number) for number in numbers):
            raise MeasureError(f"largest difference: the {name} values {numbers} are not all finite")
        pairs.append(numbers)
    if not pairs[0] or len(pairs[0]) != len(pairs[1]):
        raise MeasureError(f"largest difference: {len(pairs[0])} values against {len(pairs[1])}")
    return max(abs(b - a) for a, b in zip(*pairs))


def band_edge(freqs, gains_db, drop_db):
    """Frequency at which the gain first falls drop_db under its value at the first frequency.

    The frequencies rise, and the crossing is interpolated linearly between the two points
    that bracket it.
    """
    freqs = np.asarray(freqs, dtype=float)
    gains = np.asarray(gains_db, dtype=float)
    drop = _positive(drop_db, "drop_db")
    if freqs.ndim != 1 or gains.ndim != 1 or freqs.size != gains.size:
        raise MeasureError(f"band edge: {freqs.size} frequencies against {gains.size} gains")
    if freqs.size < 2:
        raise MeasureError("band edge: fewer than 2 points")
    if not (np.all(np.isfinite(freqs)) and np.all(np.isfinite(gains))):
        raise MeasureError("band edge: a frequency or gain is not finite")
    if np.any(np.diff(freqs) <= 0):
        raise MeasureError("band edge: the frequencies do not rise")

    # Find the first point under the reference less the drop
    target = float(gains[0]) - drop
    below = np.nonzero(gains <= target)[0]
    if below.size == 0:
        raise MeasureError(f"band edge: the gain never falls {drop:g} dB under {gains[0]:.4g} dB "
                           f"up to {freqs[-1]:.6g} Hz")
    index = int(below[0])
    fraction = (gains[index - 1] - target) / (gains[index - 1] - gains[index])
    return float(freqs[index - 1] + fraction * (freqs[index] - freqs[index - 1]))


def wake_time(t, vdiff, t_en, freq, gain_target_amplitude, settled_offset,
              steps_per_period=8, gain_window_db=1.0, offset_window=0.02, hold_periods=1.0,
              highest=None):
    """Time from EN rising at t_en until the tone's amplitude and the offset have settled.

    A one-period DFT slides along vdiff in steps of 1/steps_per_period of a period. The result
    is the end of the last window whose amplitude lies outside gain_window_db of
    gain_target_amplitude or whose mean lies over offset_window from settled_offset, less t_en.
    """
    t, vdiff = _series(t, vdiff, "wake")
    t_en = _finite(t_en, "t_en")
    freq = _positive(freq, "freq")
    target = _positive(gain_target_amplitude, "gain_target_amplitude")
    offset = _finite(settled_offset, "settled_offset")
    gain_window_db = _positive(gain_window_db, "gain_window_db")
    offset_window = _positive(offset_window, "offset_window")
    hold_periods = _finite(hold_periods, "hold_periods")
    if not isinstance(steps_per_period, int) or steps_per_period < 1:
        raise MeasureError(f"wake: steps_per_period must be a positive integer, not {steps_per_period!r}")
    period = 1.0 / freq

    # Place the first window's end at the first sample past EN
    later = np.nonzero(t > t_en)[0]
    if later.size == 0:
        raise MeasureError(f"wake: the data end at {t[-1]:.6g} s, before EN rises at {t_en:.6g} s")
    first_end = float(t[later[0]])
    windows = 1 + math.floor((t[-1] - first_end) * freq * steps_per_period + 1e-9)
    if windows < 2:
        raise MeasureError("wake: the data end within a step of EN rising")
    _check_density(t, max(first_end - period, t[0]), t[-1], freq, "wake")

    # Resample once on a grid that holds every window's edges
    per_period = _grid_size(period, freq, highest, None)
    per_period = steps_per_period * math.ceil(per_period / steps_per_period)
    stride = per_period // steps_per_period
    count = per_period + (windows - 1) * stride
    if count > MAX_GRID_POINTS:
        raise MeasureError(f"wake: the resampling grid would need {count} points")
    grid = first_end - period + np.arange(count) * (period / per_period)
    samples = np.interp(grid, t, vdiff)

    # Slide one period along it
    frames = np.lib.stride_tricks.sliding_window_view(samples, per_period)[::stride][:windows]
    starts = grid[::stride][:windows]
    kernel = np.exp(-2j * np.pi * np.arange(per_period) / per_period)
    phasors = 2.0 / per_period * (frames @ kernel)
    amplitudes = np.abs(phasors)
    offsets = frames.mean(axis=1)
    ends = starts + period

    # Judge every window against the settled figures
    with np.errstate(divide="ignore"):
        error_db = 20.0 * np.log10(amplitudes / target)
    failing = (np.abs(error_db) > gain_window_db) | (np.abs(offsets - offset) > offset_window)

    # Count a window that starts before the data as unsettled, and refuse a result that rests on one
    partial = starts < t[0] - 1e-9 * period
    failing |= partial
    if not failing.any():
        raise MeasureError("wake: the output is settled in every window, even the one that ends at EN rising")
    last = int(np.nonzero(failing)[0][-1])
    if partial[last]:
        raise MeasureError(f"wake: the output settles within a period of the data's start at {t[0]:.6g} s")
    if last == windows - 1:
        raise MeasureError(f"wake: still unsettled in the last window, which ends at {ends[-1]:.6g} s "
                           f"(amplitude {amplitudes[-1]:.4g} V against {target:.4g} V, "
                           f"offset {offsets[-1]:.4g} V against {offset:.4g} V)")
    if ends[-1] - ends[last] < hold_periods * period - 1e-9 * period:
        raise MeasureError(f"wake: settled only {ends[-1] - ends[last]:.3g} s before the data end, "
                           f"less than {hold_periods:g} period(s)")
    return float(ends[last] - t_en)


def settle_time(t, v, t_from, target, tolerance):
    """Time from t_from until v enters the band target +- tolerance * |target| for good.

    Zero when v already lies in the band at t_from. Refuses a waveform that ends outside the band.
    """
    t, v = _series(t, v, "settle")
    t_from = _finite(t_from, "t_from")
    target = _finite(target, "target")
    tolerance = _positive(tolerance, "tolerance")
    band = tolerance * abs(target)
    if band == 0:
        raise MeasureError("settle: the target is zero, so the band is empty")
    if not t[0] <= t_from < t[-1]:
        raise MeasureError(f"settle: t_from {t_from:.6g} s lies outside the data [{t[0]:.6g}, {t[-1]:.6g}] s")
    after = t >= t_from
    times, values = t[after], v[after]
    outside = np.abs(values - target) > band
    if outside[-1]:
        raise MeasureError(f"settle: {values[-1]:.6g} at the end of the data lies outside "
                           f"{target:.6g} +- {band:.3g}")
    if not outside.any():
        return 0.0

    # Interpolate the last entry into the band
    last = int(np.nonzero(outside)[0][-1])
    t0, t1, v0, v1 = times[last], times[last + 1], values[last], values[last + 1]
    edge = target + band if v0 > target else target - band
    crossing = t0 + (t1 - t0) * (edge - v0) / (v1 - v0) if v1 != v0 else t1
    return float(crossing - t_from)


def falling_edge(t, v, t_from, threshold):
    """Time from t_from until v first falls through threshold."""
    t, v = _series(t, v, "falling edge")
    t_from = _finite(t_from, "t_from")
    threshold = _finite(threshold, "threshold")
    if not t[0] <= t_from < t[-1]:
        raise MeasureError(f"falling edge: t_from {t_from:.6g} s lies outside the data")
    after = np.nonzero(t >= t_from)[0]
    if v[after[0]] <= threshold:
        raise MeasureError(f"falling edge: already below {threshold:.6g} at t_from {t_from:.6g} s")
    below = np.nonzero(v[after] <= threshold)[0]
    if below.size == 0:
        raise MeasureError(f"falling edge: never falls below {threshold:.6g} after {t_from:.6g} s")
    index = after[below[0]]
    t0, t1, v0, v1 = t[index - 1], t[index], v[index - 1], v[index]
    return float(t0 + (t1 - t0) * (v0 - threshold) / (v0 - v1) - t_from)


def cycle_swing(t, v, freq, t_start, t_stop):
    """Peak-to-peak swing in each whole period of freq from t_start, and each period's middle time."""
    t, v = _series(t, v, "cycle swing")
    freq = _positive(freq, "frequency")
    _check_span(t, t_start, t_stop, "cycle swing")
    period = 1.0 / freq
    count = int(math.floor((t_stop - t_start) / period + 1e-9))
    if count < 2:
        raise MeasureError(f"cycle swing: {t_stop - t_start:.6g} s holds fewer than 2 periods")
    middles, swings = [], []
    for index in range(count):
        begin = t_start + index * period
        inside = (t >= begin) & (t <= begin + period)
        if np.count_nonzero(inside) < 8:
            raise MeasureError(f"cycle swing: fewer than 8 points in the period at {begin:.6g} s")
        middles.append(begin + period / 2)
        swings.append(float(v[inside].max() - v[inside].min()))
    return np.array(middles), np.array(swings)


def print_figure(name, value, unit_note=None):
    """Print one figure as 'name = value', with an optional note after it."""
    if not isinstance(name, str) or not name.isidentifier():
        raise MeasureError(f"a figure's name must be a plain word, not {name!r}")
    number = _finite(value, name)
    line = f"{name} = {number:.6g}"
    if unit_note:
        line += f" {unit_note}"
    print(line, flush=True)
