import numpy as np
from scipy import signal

JITTER_LOW_HZ = 1e4
JITTER_HIGH_HZ = 1e8


def _array(values, name):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size < 2:
        raise ValueError("%s must be a one-dimensional array of at least two values" % name)
    if not np.all(np.isfinite(array)):
        raise ValueError("%s contains NaN or infinite values" % name)
    return array


def dbc(s_phi):
    """L(f) in dBc/Hz from a one-sided S_phi(f)."""
    return 10 * np.log10(np.asarray(s_phi, dtype=float) / 2)


# white FM of the ring

def white_fm_constant(l_dbc, offset_hz, carrier_hz):
    """Diffusion constant D (s) of the time error, var(x(t + tau) - x(t)) = D tau,
    for L(offset) = l_dbc on a 1/f^2 slope."""
    return 10 ** (l_dbc / 10) * offset_hz ** 2 / carrier_hz ** 2


def cycle_walk_s(l_dbc, offset_hz, carrier_hz, interval_s):
    """rms time error gained by a free-running ring over one interval."""
    return float(np.sqrt(white_fm_constant(l_dbc, offset_hz, carrier_hz) * interval_s))


def time_psd_white_fm(f, constant_s):
    """One-sided PSD (s^2/Hz) of the time error of a white-FM oscillator."""
    return constant_s / (2 * np.pi ** 2 * np.asarray(f, dtype=float) ** 2)


def flicker_increments(count, interval_s, constant_s, corner_hz, rng):
    """Seeded time-error increments, one an interval, of flicker FM whose L(f) meets
    the white-FM part at corner_hz (1/f^3 in phase).

    The run is shaped as one block in the frequency domain, so its lowest tone is
    the inverse of the run length.
    """
    if count < 2:
        raise ValueError("a flicker run needs at least two intervals")
    if corner_hz <= 0:
        return np.zeros(count)
    size = int(count)
    frequencies = np.fft.rfftfreq(size, interval_s)[1:]

    # increments u = x[k+1] - x[k] carry S_u(f) = (2 pi f T)^2 S_x(f) = 2 D fc T^2 / f
    target = 2 * constant_s * corner_hz * interval_s ** 2 / frequencies
    scale = np.sqrt(target * size / (2 * interval_s))
    spectrum = np.zeros(size // 2 + 1, dtype=complex)
    spectrum[1:] = scale * (rng.standard_normal(frequencies.size)
                            + 1j * rng.standard_normal(frequencies.size)) / np.sqrt(2)
    if size % 2 == 0:
        spectrum[-1] = spectrum[-1].real * np.sqrt(2)
    return np.fft.irfft(spectrum, size)


def shaped_increments(count, interval_s, frequency, s_u, rng):
    """Seeded time-error increments, one an interval, whose one-sided PSD (s^2/Hz) follows
    s_u over frequency, interpolated in log-log and held at its end values outside the table.
    The run is shaped as one block, like flicker_increments."""
    if count < 2:
        raise ValueError("a shaped run needs at least two intervals")
    frequency = _array(frequency, "frequency")
    s_u = _array(s_u, "increment PSD")
    if s_u.size != frequency.size or np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise ValueError("the table needs one PSD value at each of increasing positive frequencies")
    if np.any(s_u < 0):
        raise ValueError("increment PSD has negative values")
    size = int(count)
    tones = np.fft.rfftfreq(size, interval_s)[1:]
    with np.errstate(divide="ignore"):
        target = np.exp(np.interp(np.log(tones), np.log(frequency), np.log(s_u)))
    scale = np.sqrt(target * size / (2 * interval_s))
    spectrum = np.zeros(size // 2 + 1, dtype=complex)
    spectrum[1:] = scale * (rng.standard_normal(tones.size) + 1j * rng.standard_normal(tones.size)) / np.sqrt(2)
    if size % 2 == 0:
        spectrum[-1] = spectrum[-1].real * np.sqrt(2)
    return np.fft.irfft(spectrum, size)


# reference

def reference_jitter_s(floor_dbc, reference_hz):
    """rms time error of each reference edge for a white phase-noise floor (dBc/Hz)
    over the reference's own Nyquist band."""
    s_phi = 2 * 10 ** (floor_dbc / 10)
    return float(np.sqrt(s_phi * reference_hz / 2) / (2 * np.pi * reference_hz))


# spectra and jitter

def time_psd_dbc(s_x, carrier_hz):
    """L(f) in dBc/Hz of a carrier whose edges carry a time-error PSD s_x (s^2/Hz)."""
    s_phi = (2 * np.pi * carrier_hz) ** 2 * np.asarray(s_x, dtype=float)
    with np.errstate(divide="ignore"):
        return dbc(s_phi)


def dbc_time_psd(l_dbc, carrier_hz):
    return 2 * 10 ** (np.asarray(l_dbc, dtype=float) / 10) / (2 * np.pi * carrier_hz) ** 2


def integrate(f, psd, low=JITTER_LOW_HZ, high=JITTER_HIGH_HZ):
    """Area of a one-sided PSD between low and high, each segment taken as a power law.

    Segments with a zero end are taken as straight lines. The band must lie inside f.
    """
    f = _array(f, "frequency")
    psd = _array(psd, "PSD")
    if psd.size != f.size:
        raise ValueError("frequency has %d points but the PSD has %d" % (f.size, psd.size))
    if np.any(np.diff(f) <= 0):
        raise ValueError("frequency is not strictly increasing")
    if np.any(psd < 0):
        raise ValueError("PSD has negative values")
    if not 0 < low < high or low < f[0] or high > f[-1]:
        raise ValueError("band %g..%g Hz is not inside the spectrum's %g..%g Hz" % (low, high, f[0], f[-1]))

    inside = (f > low) & (f < high)
    grid = np.concatenate([[low], f[inside], [high]])
    with np.errstate(divide="ignore"):
        values = np.exp(np.interp(np.log(grid), np.log(f), np.log(psd)))
    values[~np.isfinite(values)] = 0
    start, stop, s_start, s_stop = grid[:-1], grid[1:], values[:-1], values[1:]
    area = 0.5 * (s_start + s_stop) * (stop - start)
    power = (s_start > 0) & (s_stop > 0)
    ratio = stop[power] / start[power]
    slope = np.log(s_stop[power] / s_start[power]) / np.log(ratio)
    flat = np.abs(slope + 1) < 1e-9
    exponent = np.where(flat, 1.0, slope + 1)
    area[power] = np.where(flat, s_start[power] * start[power] * np.log(ratio),
                           s_start[power] * start[power] / exponent * (ratio ** exponent - 1))
    return float(np.sum(area))


def rms_jitter(f, s_x, low=JITTER_LOW_HZ, high=JITTER_HIGH_HZ):
    """rms time jitter (s) of a time-error PSD over low..high."""
    return float(np.sqrt(integrate(f, s_x, low, high)))


def jitter_from_dbc(f, l_dbc, carrier_hz, low=JITTER_LOW_HZ, high=JITTER_HIGH_HZ):
    return rms_jitter(f, dbc_time_psd(l_dbc, carrier_hz), low, high)


def time_error_psd(x, interval_s, segment=2 ** 15):
    """One-sided Welch PSD (s^2/Hz) of a time-error sequence sampled once an interval."""
    x = _array(x, "time error")
    if x.size < segment:
        raise ValueError("time error has %d samples, at least %d needed" % (x.size, segment))
    f, psd = signal.welch(x, fs=1 / interval_s, window="hann", nperseg=segment, detrend="linear")
    return f[1:], psd[1:]


def split_by_source(x, sources, interval_s, segment=2 ** 13):
    """PSD of x and the part of it that each independent source explains.

    Each source's share is |S_xs|^2 / S_ss, the linear response to it estimated from
    the cross-spectrum. What no source explains is returned as the residual, which in
    a sign loop is the quantisation and limit-cycle part.
    """
    x = _array(x, "time error")
    if x.size < 2 * segment:
        raise ValueError("time error has %d samples, at least %d needed" % (x.size, 2 * segment))
    rate = 1 / interval_s
    f, s_xx = signal.welch(x, fs=rate, nperseg=segment, detrend="linear")

    # |S_xs|^2 from K averages is biased up by S_xx S_ss / K (Hann, half overlap)
    averages = (x.size - segment // 2) // (segment // 2) / (1 + 2 * 0.1667 ** 2)
    parts = {}
    for name, source in sources.items():
        source = _array(source, name)
        if source.size != x.size:
            raise ValueError("source %s has %d samples, the output %d" % (name, source.size, x.size))
        _, s_ss = signal.welch(source, fs=rate, nperseg=segment, detrend="linear")
        _, s_xs = signal.csd(x, source, fs=rate, nperseg=segment, detrend="linear")
        unbiased = np.clip(np.abs(s_xs) ** 2 - s_xx * s_ss / averages, 0, None)
        with np.errstate(invalid="ignore", divide="ignore"):
            share = np.where(s_ss > 0, unbiased / s_ss, 0.0)
        parts[name] = np.minimum(share, s_xx)[1:]
    residual = s_xx[1:] - sum(parts.values())
    return f[1:], s_xx[1:], parts, np.clip(residual, 0, None)
