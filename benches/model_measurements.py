import numpy as np

from moisa import noise
from moisa.logic import KI_RESET, KP_RESET, N_RESET, min_ki
from moisa.model import check_parameters

LONGEST_RUN_TARGET = 105
BANDWIDTH_MARGIN_MHZ = (2.0, 5.0)

# modulation tones for the bandwidth, each analysed over a whole number of periods; the gain
# screen takes a quarter of the record
TONES_HZ = (0.5e6, 1e6, 1.5e6, 2e6, 3e6, 4e6, 5e6, 6e6, 8e6, 11e6, 15e6)
TONE_CYCLES = 2 ** 17
SCREEN_TONE_CYCLES = 2 ** 15
TONE_SHARE = 0.5


def worst_us(times, limit_us):
    """Largest time in us, or the limit when any case missed (None)."""
    if not times or any(time is None for time in times):
        return limit_us
    return max(times) * 1e6


def worst_case(cases):
    """The case with the longest time, a miss (None) first."""
    return max(cases, key=lambda case: np.inf if case[-1] is None else case[-1])


def longest_run(signs):
    """Longest run of one sign; a compare with no sign (0) ends a run, as in the logic."""
    signs = np.asarray(signs)
    if signs.size == 0:
        return 0
    change = np.flatnonzero(np.diff(signs) != 0)
    edges = np.concatenate([[-1], change, [signs.size - 1]])
    lengths = np.diff(edges)
    return int(np.max(lengths[signs[edges[1:]] != 0], initial=0))


def lock_drops(lock):
    """Falls of the lock flag; a trace that starts low counts one, because it should start locked."""
    lock = np.concatenate([[1], np.asarray(lock, dtype=int)])
    return int(np.sum((lock[:-1] == 1) & (lock[1:] == 0)))


def largest_rate(ramps):
    """Largest ramp rate (C/ms) up to which no ramp dropped the lock flag or raised start_err,
    from {rate: ramp_run result}; 0 when the slowest one already did."""
    tracked = 0.0
    for rate in sorted(ramps):
        if ramps[rate]["ramp_lock_drops"] or ramps[rate]["ramp_start_err"]:
            break
        tracked = rate
    return tracked


def jitter_figures(trace, params, n=N_RESET):
    params = check_parameters(params)
    period = params["ref_period_s"]
    carrier = n / period
    f, s_x = noise.time_error_psd(trace["x"], period)
    total = noise.rms_jitter(f, s_x)
    sources = trace["sources"]
    split_sources = {
        "ring white": np.asarray(sources["ring_white"]),
        "ring flicker": np.asarray(sources["ring_flicker"]),
        "bias": np.asarray(sources.get("bias", np.zeros(len(trace["x"])))),
        "reference": np.asarray(sources["reference"]),
        "detector": np.asarray(sources["detector"]),
    }
    f_split, s_total, parts, residual = noise.split_by_source(trace["x"], split_sources, period)
    parts["sign loop and shaper"] = residual
    low = max(noise.JITTER_LOW_HZ, f_split[0])
    split = {name: noise.rms_jitter(f_split, np.maximum(part, 1e-60), low) for name, part in parts.items()}
    return {
        "jitter_rms_s": total,
        "carrier_hz": carrier,
        "f": f, "s_x": s_x,
        "split_f": f_split, "split_total": s_total, "split": parts, "split_rms_s": split,
        "lock_drops": lock_drops(trace["lock"]),
        "longest_run": longest_run(trace["sign"]),
        # about the mean, so that the detector's trip offset, a static phase, sets no tone
        "error_rms_s": float(np.nanstd(trace["error"])),
    }


def lock_in(x, reference, frequency, period):
    """Complex ratio of x to reference at one tone, over a whole number of its periods."""
    x = np.asarray(x, dtype=float)
    reference = np.asarray(reference, dtype=float)
    k = np.arange(x.size)
    cycles = frequency * period * x.size
    if abs(cycles - round(cycles)) > 1e-6 or round(cycles) < 1:
        raise ValueError("the record is not a whole number of periods of %g Hz" % frequency)
    basis = np.exp(-2j * np.pi * frequency * period * k)
    trend = np.polyval(np.polyfit(k, x, 1), k)
    return np.sum((x - trend) * basis) / np.sum((reference - reference.mean()) * basis)


def tone(frequency, period, cycles=SCREEN_TONE_CYCLES):
    """Nearest tone with a whole number of periods in the record."""
    return max(1, round(frequency * period * cycles)) / (period * cycles)


def tones(period, frequencies=TONES_HZ):
    return sorted({tone(f, period) for f in frequencies})


def corner_frequency(frequencies, gains, level=1 / np.sqrt(2)):
    """First frequency where a low-pass gain falls through level, interpolated in log f.

    Below the first tone or above the last the result is clamped to that tone.
    """
    frequencies = np.asarray(frequencies, dtype=float)
    gains = np.asarray(gains, dtype=float)
    if frequencies.size < 2 or frequencies.size != gains.size:
        raise ValueError("need at least two tones with one gain each")
    if np.any(np.diff(frequencies) <= 0) or not np.all(np.isfinite(gains)):
        raise ValueError("tones must increase and gains must be finite")
    if gains[0] < level:
        return float(frequencies[0])
    below = np.flatnonzero(gains < level)
    if below.size == 0:
        return float(frequencies[-1])
    i = below[0]
    fraction = (gains[i - 1] - level) / (gains[i - 1] - gains[i])
    return float(np.exp(np.log(frequencies[i - 1]) + fraction * np.log(frequencies[i] / frequencies[i - 1])))


def gain_candidates():
    """Every KP from 3 to 15 with its smallest KI and the two above it."""
    candidates = []
    for kp in range(3, 16):
        floor = min_ki(kp)
        candidates += [(kp, ki) for ki in range(floor, min(floor + 2, 7) + 1)]
    return candidates


def choose_gains(screen):
    """Reset gains when they serve with margin, otherwise the serving pair with the smallest error."""
    low, high = BANDWIDTH_MARGIN_MHZ

    def serves(result):
        return low <= result["bandwidth_hz"] / 1e6 <= high and result["longest_run"] <= LONGEST_RUN_TARGET

    reset_serves = (KP_RESET, KI_RESET) in screen and serves(screen[(KP_RESET, KI_RESET)])
    if reset_serves:
        return (KP_RESET, KI_RESET), True
    serving = [pair for pair, result in screen.items() if serves(result)]
    if not serving:
        return None, False
    return min(serving, key=lambda pair: screen[pair]["error_rms_s"]), False


def log_bins(f, psd, per_decade=20):
    """Mean PSD in log-spaced bins, for plotting; empty or zero bins are dropped."""
    edges = np.logspace(np.log10(f[0]), np.log10(f[-1]), int(per_decade * np.log10(f[-1] / f[0])) + 2)
    index = np.digitize(f, edges)
    centres, means = [], []
    for k in np.unique(index):
        chosen = index == k
        mean = np.mean(psd[chosen])
        if mean > 0:
            centres.append(np.exp(np.mean(np.log(f[chosen]))))
            means.append(mean)
    return np.array(centres), np.array(means)


def plot_phase_noise(jitter, path):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    carrier = jitter["carrier_hz"]
    figure, axis = pyplot.subplots(figsize=(8, 5))
    f, psd = log_bins(jitter["f"], jitter["s_x"])
    axis.semilogx(f, noise.time_psd_dbc(psd, carrier), color="black",
                  label="total, %.2f ps rms" % (jitter["jitter_rms_s"] * 1e12))
    for name, part in jitter["split"].items():
        f, psd = log_bins(jitter["split_f"], part)
        axis.semilogx(f, noise.time_psd_dbc(psd, carrier),
                      label="%s, %.2f ps" % (name, jitter["split_rms_s"][name] * 1e12))
    axis.set_xlim(noise.JITTER_LOW_HZ, noise.JITTER_HIGH_HZ)
    axis.set_xlabel("offset (Hz)")
    axis.set_ylabel("L(f) (dBc/Hz)")
    axis.set_title("model phase noise by source at %.2f GHz: ring and bias from simulated device noise,\n"
                   "reference floor and detector jitter typed" % (carrier / 1e9))
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(loc="lower left", fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    pyplot.close(figure)
