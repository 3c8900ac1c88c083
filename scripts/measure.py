"""Measurements on sampled waveforms of the AGAS benches."""
import math

import numpy as np

FULL_SCALE_V = 1.0
LSB_V = FULL_SCALE_V / 1024
LATENCY_SLOTS = 6
TAPS = 4
# the median absolute deviation of a normal scatter times this is its sigma
NORMAL_MAD = 1.4826


class MeasureError(ValueError):
    """A waveform or input that a measurement cannot use."""


def _vector(values, name, least=2):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size < least:
        raise MeasureError(f"{name}: need a 1-D vector of at least {least} values, got shape {array.shape}")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name}: holds NaN or infinite values")
    return array


# waveform files

def read_wrdata(path, names):
    """Read an ngspice wrdata file into a time vector and one vector per name.

    wrdata writes a (time, value) pair of columns for every vector, all on one time base.
    """
    try:
        raw = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path}: cannot read waveform table ({error})") from error
    if raw.shape[1] != 2 * len(names):
        raise MeasureError(f"{path}: {raw.shape[1]} columns, expected {2 * len(names)} for {names}")
    time = _vector(raw[:, 0], f"{path} time")
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time is not monotonic")
    return time, {name: _vector(raw[:, 2 * i + 1], f"{path} {name}") for i, name in enumerate(names)}


# edges and samples

def crossings(time, wave, level, direction):
    """Times where wave crosses level, rising (+1) or falling (-1), by linear interpolation."""
    if direction not in (1, -1):
        raise MeasureError("direction must be +1 (rise) or -1 (fall)")
    time = _vector(time, "time")
    wave = _vector(wave, "wave")
    if time.size != wave.size:
        raise MeasureError("time and wave differ in length")
    above = wave > level
    if direction > 0:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    w0, w1 = wave[index], wave[index + 1]
    return t0 + (level - w0) * (t1 - t0) / (w1 - w0)


def sample(time, wave, instants):
    """Values of wave at the given instants, which must lie inside the record."""
    time = _vector(time, "time")
    wave = _vector(wave, "wave")
    instants = np.asarray(instants, dtype=float)
    if instants.size and (instants.min() < time[0] or instants.max() > time[-1]):
        raise MeasureError("a sampling instant lies outside the record")
    return np.interp(instants, time, wave)


def frame_instants(sar_falls, clock_rises):
    """The four sampling instants behind each SAR instant.

    The held output read at t_7 + d holds the mean of the samples taken at t_1 .. t_4,
    the rising clock edges six to three periods before the last edge ahead of the SAR instant.
    """
    sar_falls = np.asarray(sar_falls, dtype=float)
    clock_rises = _vector(clock_rises, "clock rises", least=LATENCY_SLOTS + 1)
    rows = []
    for instant in sar_falls:
        last = np.searchsorted(clock_rises, instant, side="right") - 1
        first = last - LATENCY_SLOTS
        if first < 0:
            raise MeasureError(f"SAR instant at {instant:.4g} s has too few clock edges before it")
        rows.append(clock_rises[first:first + TAPS])
    return np.array(rows).reshape(-1, TAPS)


# the ideal four-tap mean against the held outputs

def line_residual(reference, value, names=("ideal", "held")):
    """Largest residual of value after a straight line in reference fitted by least squares,
    in the unit of value, with the fitted gain and offset."""
    reference = _vector(reference, names[0], least=3)
    value = _vector(value, names[1], least=3)
    if reference.size != value.size:
        raise MeasureError(f"{names[0]} and {names[1]} differ in count")
    if np.ptp(reference) <= 0:
        raise MeasureError(f"the {names[0]} values do not move, so no gain can be fitted")
    gain, offset = np.polyfit(reference, value, 1)
    residual = value - (gain * reference + offset)
    return float(np.max(np.abs(residual))), float(gain), float(offset)


def fit_error_pct(ideal, held):
    """Worst error of the held outputs against the ideal ones after a fitted gain and offset,
    in percent of full scale."""
    residual, gain, offset = line_residual(ideal, held, ("ideal", "held"))
    return residual / abs(gain) / FULL_SCALE_V * 100, gain, offset


# spectra and fits

def power_spectrum(samples):
    """Power of each bin of a coherent record with the mean removed and DC zeroed, no window, and
    the tone's bin."""
    samples = _vector(samples, "samples", least=8)
    spectrum = np.abs(np.fft.rfft(samples - samples.mean())) ** 2
    spectrum[0] = 0.0
    tone = int(np.argmax(spectrum))
    if spectrum[tone] <= 0:
        raise MeasureError("the record holds no tone")
    return spectrum, tone


def sfdr_db(samples):
    """Spurious-free dynamic range of a coherent record: the fundamental against the largest
    other bin, DC excluded. No window, so the tone must fall exactly on a bin."""
    spectrum, tone = power_spectrum(samples)
    spurs = np.delete(spectrum[1:], tone - 1)
    worst = spurs.max() if spurs.size else 0.0
    if worst <= 0:
        return math.inf
    return float(10 * np.log10(spectrum[tone] / worst))


def bank_offset(samples):
    """Mean of the even samples minus the mean of the odd ones. The two banks hold alternate
    outputs, so this is the offset between them, and a coherent tone with an even number of
    samples adds nothing to it."""
    samples = _vector(samples, "samples", least=4)
    if samples.size % 2:
        raise MeasureError(f"need an even number of samples, got {samples.size}")
    return float(samples[0::2].mean() - samples[1::2].mean())


def sine_fit(time, wave, frequency):
    """Three-parameter least-squares sine fit at a known frequency: amplitude, phase, offset."""
    time = _vector(time, "time", least=4)
    wave = _vector(wave, "wave", least=4)
    if time.size != wave.size:
        raise MeasureError("time and wave differ in length")
    if not frequency > 0:
        raise MeasureError("frequency must be positive")
    omega = 2 * math.pi * frequency
    basis = np.column_stack([np.sin(omega * time), np.cos(omega * time), np.ones_like(time)])
    if np.linalg.matrix_rank(basis) < 3:
        raise MeasureError("the sampling instants cannot resolve this frequency")
    (a, b, offset), *_ = np.linalg.lstsq(basis, wave, rcond=None)
    return float(math.hypot(a, b)), float(math.atan2(b, a)), float(offset)


def _sine_basis(time, frequencies):
    """Columns sin and cos of every frequency, then a constant, for a least-squares sine fit."""
    columns = []
    for frequency in frequencies:
        omega = 2 * math.pi * frequency
        columns += [np.sin(omega * time), np.cos(omega * time)]
    return np.column_stack(columns + [np.ones_like(time)])


def settled_start(instants, values, frequencies, count, band, spread):
    """Index of the first settled value of a record of sines and the band it was held to.

    This is the wake-up measure on a moving signal. The sines at the given frequencies and an offset
    are fitted over the last count values, and a value is settled when it and every later one stay
    within the band of that fit. The band is widened to spread times the fit's scatter where that is
    larger, taken as the median absolute residual scaled to a normal sigma, so that an unsettled
    output inside the fit does not widen the band."""
    instants = _vector(instants, "instants", least=4)
    values = _vector(values, "values", least=4)
    if instants.size != values.size:
        raise MeasureError("instants and values differ in count")
    if values.size < count:
        raise MeasureError(f"only {values.size} outputs, need {count}")
    if not frequencies or not all(frequency > 0 for frequency in frequencies):
        raise MeasureError("need positive frequencies")
    basis = _sine_basis(instants, frequencies)
    if np.linalg.matrix_rank(basis[-count:]) < basis.shape[1]:
        raise MeasureError("the last outputs cannot resolve these frequencies")
    coefficients, *_ = np.linalg.lstsq(basis[-count:], values[-count:], rcond=None)
    residual = values - basis @ coefficients
    limit = max(band, spread * NORMAL_MAD * float(np.median(np.abs(residual[-count:]))))
    outside = np.nonzero(np.abs(residual) > limit)[0]
    start = int(outside[-1]) + 1 if outside.size else 0
    if values.size - start < count:
        raise MeasureError(f"only {values.size - start} settled outputs, need {count}")
    return start, limit


def two_tone_fit(time, wave, frequencies):
    """Least-squares fit of two sines at known frequencies and an offset: both amplitudes and the offset."""
    time = _vector(time, "time", least=5)
    wave = _vector(wave, "wave", least=5)
    if time.size != wave.size:
        raise MeasureError("time and wave differ in length")
    if len(frequencies) != 2 or not all(frequency > 0 for frequency in frequencies):
        raise MeasureError("need two positive frequencies")
    basis = _sine_basis(time, frequencies)
    if np.linalg.matrix_rank(basis) < 5:
        raise MeasureError("the sampling instants cannot separate these two frequencies")
    (a1, b1, a2, b2, offset), *_ = np.linalg.lstsq(basis, wave, rcond=None)
    return float(math.hypot(a1, b1)), float(math.hypot(a2, b2)), float(offset)


def db(ratio):
    if not ratio > 0:
        raise MeasureError(f"cannot take dB of {ratio}")
    return 20 * math.log10(ratio)


# settling and currents

def settle_time(instants, values, final, tolerance):
    """First instant from which every later value stays within tolerance of final."""
    instants = _vector(instants, "instants", least=1)
    values = _vector(values, "values", least=1)
    if instants.size != values.size:
        raise MeasureError("instants and values differ in count")
    outside = np.nonzero(np.abs(values - final) > tolerance)[0]
    if outside.size == 0:
        return float(instants[0])
    if outside[-1] == values.size - 1:
        raise MeasureError("the last value is still outside the tolerance")
    return float(instants[outside[-1] + 1])


def mean_current(time, current, start, stop):
    """Time-averaged current over [start, stop] on a non-uniform time base."""
    time = _vector(time, "time")
    current = _vector(current, "current")
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s is outside the record")
    grid = np.concatenate([[start], time[(time > start) & (time < stop)], [stop]])
    values = np.interp(grid, time, current)
    return float(np.trapezoid(values, grid) / (stop - start))
