import numpy as np


def _vector(values, name):
    array = np.asarray(values)
    if array.dtype.kind not in "iuf":
        raise ValueError("%s is not a numeric array (dtype %s)" % (name, array.dtype))
    if array.ndim != 1:
        raise ValueError("%s must be one-dimensional, got shape %s" % (name, array.shape))
    array = array.astype(float)
    if not np.all(np.isfinite(array)):
        raise ValueError("%s contains NaN or infinite values" % name)
    return array


def _increasing(values, name, minimum):
    array = _vector(values, name)
    if array.size < minimum:
        raise ValueError("%s has %d entries, at least %d needed" % (name, array.size, minimum))
    if np.any(np.diff(array) <= 0):
        raise ValueError("%s is not strictly increasing" % name)
    return array


def _transitions(t, v, level):
    t = _increasing(t, "time", 2)
    v = _vector(v, "signal")
    if v.size != t.size:
        raise ValueError("time has %d samples but signal has %d" % (t.size, v.size))
    level = float(level)
    if not np.isfinite(level):
        raise ValueError("level must be finite")

    below = v < level
    index = np.flatnonzero(below[:-1] != below[1:])
    fraction = (level - v[index]) / (v[index + 1] - v[index])
    times = t[index] + fraction * (t[index + 1] - t[index])
    return times, below[index]


def crossings(t, v, level, edge="rise"):
    """Times at which v crosses level on the given edge, linearly interpolated."""
    if edge not in ("rise", "fall"):
        raise ValueError("edge must be 'rise' or 'fall', got %r" % (edge,))
    times, rising = _transitions(t, v, level)
    return times[rising] if edge == "rise" else times[~rising]


def periods(edges):
    return np.diff(_increasing(edges, "edges", 2))


def frequency(edges):
    """Mean frequency over the whole periods between the first and last edge."""
    edges = _increasing(edges, "edges", 2)
    return (edges.size - 1) / (edges[-1] - edges[0])


def duty(t, v, level):
    """High time over period for every whole rise-to-rise period, as a fraction."""
    times, rising = _transitions(t, v, level)
    first = np.argmax(rising) if rising.any() else times.size
    rises = times[first::2]
    falls = times[first + 1::2]
    if rises.size < 2:
        raise ValueError("signal has no whole period at level %g" % level)

    count = rises.size - 1
    return (falls[:count] - rises[:count]) / np.diff(rises)


def time_error(ref_edges, div_edges):
    """Signed error t_div - t_ref of the divided edge nearest each reference edge.

    Reference edges with no divided edge within half a reference period are
    dropped. Returns the paired reference times and their errors.
    """
    ref = _increasing(ref_edges, "reference edges", 2)
    div = _increasing(div_edges, "divided edges", 1)
    half = 0.5 * np.median(np.diff(ref))

    after = np.clip(np.searchsorted(div, ref), 0, div.size - 1)
    before = np.clip(after - 1, 0, div.size - 1)
    late = div[after] - ref
    early = div[before] - ref
    error = np.where(np.abs(early) < np.abs(late), early, late)

    paired = np.abs(error) < half
    if not paired.any():
        raise ValueError("no divided edge lies within half a reference period of a reference edge")
    return ref[paired], error[paired]


def counts_between(fast_edges, slow_edges):
    """Number of fast edges in each interval [slow_k, slow_k+1)."""
    fast = _increasing(fast_edges, "fast edges", 1)
    slow = _increasing(slow_edges, "slow edges", 2)
    return np.diff(np.searchsorted(fast, slow, side="left"))


def spur_dbc(edges, ref_period, harmonics=3, detrend=1):
    """Largest reference spur of a clock in dBc, and the spur at each harmonic.

    The edge times are fitted jointly with a polynomial in edge index and a
    sine and cosine at every harmonic of the reference. The fitted amplitude
    is the peak phase deviation, read as narrowband FM.
    """
    edges = _increasing(edges, "edges", 2)
    ref_period = float(ref_period)
    if not np.isfinite(ref_period) or ref_period <= 0:
        raise ValueError("reference period must be positive, got %g" % ref_period)
    if int(harmonics) != harmonics or harmonics < 1:
        raise ValueError("harmonics must be a positive integer, got %r" % (harmonics,))
    if int(detrend) != detrend or detrend < 1:
        raise ValueError("detrend must be an integer of 1 or more, got %r" % (detrend,))
    span = edges[-1] - edges[0]
    if span < 2 * ref_period:
        raise ValueError("edges span %.3g s, less than two reference periods" % span)
    period = span / (edges.size - 1)
    if harmonics * period >= 0.5 * ref_period:
        raise ValueError("harmonic %d lies above half the clock frequency" % harmonics)

    # work in clock periods and a centred index to keep the fit well conditioned
    cycles = (edges - edges[0]) / period
    index = np.linspace(-1.0, 1.0, edges.size)
    columns = [index ** power for power in range(int(detrend) + 1)]
    angle = 2 * np.pi * (edges - edges[0]) / ref_period
    for k in range(1, int(harmonics) + 1):
        columns += [np.cos(k * angle), np.sin(k * angle)]
    basis = np.column_stack(columns)
    if edges.size <= basis.shape[1]:
        raise ValueError("%d edges are too few for the fit" % edges.size)
    solution = np.linalg.lstsq(basis, cycles, rcond=None)[0]

    tones = solution[int(detrend) + 1:].reshape(-1, 2)
    beta = 2 * np.pi * np.hypot(tones[:, 0], tones[:, 1])
    # floor at -300 dBc so that an ideal clock still reads as a finite number
    per_harmonic = 20 * np.log10(np.maximum(beta / 2, 1e-15))
    return float(per_harmonic.max()), per_harmonic


def shortest_phase_pct(t, v, level):
    """Shortest high or low phase, in percent of the shorter period around it.

    The periods around a phase are the whole period that ends where it starts
    and the one that starts with it, each measured between like edges.
    """
    times, _ = _transitions(t, v, level)
    if times.size < 5:
        raise ValueError("signal has fewer than two periods at level %g" % level)

    phase = np.diff(times)
    span = times[2:] - times[:-2]
    before = np.concatenate(([np.inf, np.inf], span[:-1]))
    after = np.concatenate((span, [np.inf]))
    return float(100 * np.min(phase / np.minimum(before, after)))


def mean_duty(t, v, level, periods):
    """Mean high time over period of the last `periods` whole rise-to-rise periods, as a
    fraction."""
    if int(periods) != periods or periods < 1:
        raise ValueError("periods must be a positive integer, got %r" % (periods,))
    each = duty(t, v, level)
    if each.size < periods:
        raise ValueError("signal has %d whole periods at level %g, %d needed" % (each.size, level, periods))
    return float(np.mean(each[-int(periods):]))


def extremes(values):
    """Indices of the lowest and the highest of `values`, the first of equal ones."""
    array = _vector(values, "values")
    if array.size == 0:
        raise ValueError("no values")
    return int(np.argmin(array)), int(np.argmax(array))
