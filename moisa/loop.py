import numpy as np

from moisa import measure, model, spice
from moisa.logic import TRACK, Logic

REF_PERIOD = 4e-9
REF_EDGE = 20e-12
# forced-step window over a compare, before its earlier edge and after its later one
WINDOW_LEAD = 15e-12
WINDOW_TAIL = 45e-12

COARSE = ["coarse%d" % k for k in range(63)]
FINE_LSB = ["fine_lsb%d" % k for k in range(31)]
FINE_MSB = ["fine_msb%d" % k for k in range(31)]
PROP = ["prop%d" % k for k in range(6)]
CODE_NETS = COARSE + FINE_LSB + FINE_MSB + PROP


def reference_pwl(rises, t_stop, edge=REF_EDGE):
    """PWL points of a reference with rising edges at `rises`; each high phase is half
    a reference period, or half the gap to the next edge where that is shorter."""
    points = [(0.0, 0.0)]
    rises = [rise for rise in rises if rise < t_stop]
    for index, rise in enumerate(rises):
        gap = rises[index + 1] - rise if index + 1 < len(rises) else REF_PERIOD
        high = min(REF_PERIOD, gap) / 2
        if rise - edge <= points[-1][0]:
            raise ValueError("reference edges overlap")
        points += [(rise - edge / 2, 0.0), (rise + edge / 2, 1.0),
                   (rise + high - edge / 2, 1.0), (rise + high + edge / 2, 0.0)]
    points = [point for point in points if point[0] < t_stop]
    return " ".join("%.3fp {vdd*%g}" % (t * 1e12, level) for t, level in points)


def buffer(source, output, prefix):
    """Two kit-size inverters, so a detector input sees a real edge."""
    middle = prefix + "_mid"
    return "\n".join([
        "N%sn1 %s %s 0 0 nmos_rvt l=20n nfin=3" % (prefix, middle, source),
        "N%sp1 %s %s vdd vdd pmos_rvt l=20n nfin=3" % (prefix, middle, source),
        "N%sn2 %s %s 0 0 nmos_rvt l=20n nfin=3" % (prefix, output, middle),
        "N%sp2 %s %s vdd vdd pmos_rvt l=20n nfin=3" % (prefix, output, middle),
        "c%s %s 0 {cwire*cfac}" % (middle, middle),
        "c%s %s 0 {cwire*cfac}" % (output, output),
    ])


def reference_source(rises, t_stop):
    """Ideal PWL source into two kit-size inverters, so the detector sees real edges."""
    return "vref ref_src 0 pwl(%s)\n%s" % (reference_pwl(rises, t_stop), buffer("ref_src", "ref", "ref"))


def nominal_rises(count, first=1e-9):
    return [first + k * REF_PERIOD for k in range(count)]


def stepped_rises(before, first_compare, step, count):
    """Reference edges: `before` unchanged, then edge k+1 placed `step` ahead of the
    first divided edge (a positive step leaves the divided clock late)."""
    rises = [t for t in before if t < first_compare - REF_PERIOD / 2]
    start = first_compare - step
    rises += [start + k * REF_PERIOD for k in range(count)]
    return rises


def code_sum_lines():
    """Control lines that reduce the code nets to unit counts, in LSB units."""
    lines = []
    for name, nets, weight in (("fine_sum", FINE_LSB, 1), ("msb_sum", FINE_MSB, 32),
                               ("prop_sum", PROP, 1), ("coarse_sum", COARSE, 1)):
        chunks = [nets[k:k + 16] for k in range(0, len(nets), 16)]
        parts = []
        for index, chunk in enumerate(chunks):
            part = "%s_%d" % (name, index)
            lines.append("let %s = %s" % (part, " + ".join("v(%s)" % net for net in chunk)))
            parts.append(part)
        lines.append("let %s = %d * (%s) / %s" % (name, weight, " + ".join(parts), "vdd_value"))
    lines.append("let fine_code = fine_sum + msb_sum")
    return lines


def word_lines(name, prefix, width):
    """Control lines that read the bits prefix0 .. prefix{width-1} as an unsigned integer."""
    nets = ["%s%d" % (prefix, bit) for bit in range(width)]
    parts = []
    lines = []
    for index in range(0, width, 16):
        part = "%s_%d" % (name, index // 16)
        lines.append("let %s = %s" % (part, " + ".join(
            "%d * v(%s)" % (1 << bit, nets[bit]) for bit in range(index, min(index + 16, width)))))
        parts.append(part)
    lines.append("let %s = (%s) / vdd_value" % (name, " + ".join(parts)))
    return lines


def behavioural_oscillator(fit, n, latency):
    """Behavioural oscillator and divider, fitted at the corner, with its output at div_model.

    Two integrators start when div_rst_n rises: the time since the restart, and the
    time the oscillator has gained on n times the reference. Both stay small against
    their own scale, so a long run keeps its timing precision.
    """
    f_nominal = n / REF_PERIOD * 1e-9
    running = "u(v(div_rst_n) - 0.6 * vdd)"
    lines = []
    for name, nets in (("lsb", FINE_LSB), ("msb", FINE_MSB), ("prp", PROP), ("crs", COARSE)):
        terms = " + ".join("v(%s)" % net for net in nets)
        lines.append("Bsum_%s sum_%s 0 V = (%s) / vdd" % (name, name, terms))
    frequency = ("{f0} + {kf} * (v(sum_lsb) + 32 * v(sum_msb) - {fine0})"
                 " + {kp} * (v(sum_prp) - 3) + {kc} * (v(sum_crs) - {coarse0})").format(**fit)
    x = "((v(since) + v(deviation)) / %.9g)" % (REF_PERIOD * 1e9)
    gate = "0.5 * (1 + tanh(40 * (%s - 0.5 - %.6g)))" % (x, latency)
    square = "0.5 * (1 + tanh(40 * sin(6.283185307 * (%s - %.6g))))" % (x, latency)
    lines += [
        "Bfreq freq 0 V = %s" % frequency,
        "Bsince 0 since I = %s" % running,
        "Csince since 0 1n",
        "Rsince since 0 1e15",
        "Bdeviation 0 deviation I = (v(freq) / %.9g - 1) * %s" % (f_nominal, running),
        "Cdeviation deviation 0 1n",
        "Rdeviation deviation 0 1e15",
        "Bdiv div_model 0 V = vdd * %s * %s" % (gate, square),
    ]
    return "\n".join(lines)


def cycles(t, ref, div, clock, vdd, codes=None, lock=None):
    """Per reference cycle: time error at the detector, divided count, code and lock."""
    level = vdd / 2
    ref_edges = measure.crossings(t, ref, level)
    div_edges = measure.crossings(t, div, level)
    paired, errors = measure.time_error(ref_edges, div_edges)
    result = {"ref": paired, "error": errors, "ref_edges": ref_edges, "div_edges": div_edges}
    if clock is not None:
        clock_edges = measure.crossings(t, clock, level)
        result["clock_edges"] = clock_edges
        result["counts"] = measure.counts_between(clock_edges, div_edges)
    for name, trace in (("code", codes), ("lock", lock)):
        if trace is not None:
            # value in force just before each reference edge
            result[name] = np.interp(paired - 0.1e-9, t, trace)
    return result


def check_run(log):
    if "moisa-done" not in log:
        raise spice.SimulationError("run ended before its analysis finished")


def _series(values, name, minimum=2):
    array = np.asarray(values)
    if array.dtype.kind not in "iuf":
        raise ValueError("%s is not numeric (dtype %s)" % (name, array.dtype))
    if array.ndim != 1 or array.size < minimum:
        raise ValueError("%s needs at least %d values in one dimension, got shape %s"
                         % (name, minimum, array.shape))
    array = array.astype(float)
    if not np.all(np.isfinite(array)):
        raise ValueError("%s contains NaN or infinite values" % name)
    return array


def _pair(plus, minus):
    plus = _series(plus, "errors of the positive step")
    minus = _series(minus, "errors of the negative step")
    if plus.size != minus.size:
        raise ValueError("the two runs have %d and %d compares" % (plus.size, minus.size))
    return plus, minus


def mean_change(errors):
    """Mean change of the time error a cycle over a run."""
    errors = _series(errors, "errors")
    return (errors[-1] - errors[0]) / (errors.size - 1)


def drift(plus, minus):
    """Time error gained a cycle at the start codes, from a positive and a negative phase step.

    The two runs correct in opposite directions by the same kicks and accumulator steps, so
    half the sum of their mean error changes leaves the oscillator's own offset.
    """
    plus, minus = _pair(plus, minus)
    return 0.5 * (mean_change(plus) + mean_change(minus))


def step_response(plus, minus):
    """Correction of a phase step, cycle by cycle, from the two runs.

    Half the difference of the error changes; the start offset and the drift cancel.
    """
    plus, minus = _pair(plus, minus)
    return 0.5 * ((plus - plus[0]) - (minus - minus[0]))


def start_acc(code, prop_to_lsb):
    """Accumulator (1/1024 LSB) whose integer part and shaped fraction come nearest the
    effective code. The fraction acts through the proportional bank, so it is scaled by
    the unit; a unit below one LSB leaves part of each LSB out of reach.
    """
    whole = int(np.floor(code))
    fraction = min(int(round((code - whole) / prop_to_lsb * 1024)), 1023)
    below = whole * 1024 + fraction
    reached = whole + prop_to_lsb * fraction / 1024
    if abs(whole + 1 - code) < abs(reached - code):
        return (whole + 1) * 1024
    return below


def wrong_signs(errors, kicks):
    """Cycles whose correction does not oppose the error of the compare before it.

    kicks[j] is the decided value minus the fraction alone in force after reference edge j,
    which carries the sign taken from compare j - 1. The first cycle has no compare before
    it and is never flagged. A missing correction counts as wrong.
    """
    errors = _series(errors, "errors", 1)
    kicks = _series(kicks, "kicks", 1)
    if errors.size != kicks.size:
        raise ValueError("%d errors but %d kicks" % (errors.size, kicks.size))
    flags = np.zeros(errors.size, dtype=bool)
    flags[1:] = (np.sign(kicks[1:]) != -np.sign(errors[:-1])) | (errors[:-1] == 0)
    return flags


def sums_apart(applied, decided):
    """Distance between the running sums of the applied and the decided code (LSB cycles)."""
    applied = _series(applied, "applied codes", 1)
    decided = _series(decided, "decided codes", 1)
    if applied.size != decided.size:
        raise ValueError("%d applied but %d decided codes" % (applied.size, decided.size))
    return np.abs(np.cumsum(applied) - np.cumsum(decided))


def whole_numbers(values, name, tolerance=0.05):
    """Codes read from bridged bits as integers; a level between two codes is an error."""
    values = _series(values, name, 1)
    rounded = np.round(values)
    worst = np.max(np.abs(values - rounded))
    if worst > tolerance:
        raise ValueError("%s holds a value %.3f from a whole number" % (name, worst))
    return rounded.astype(int)


def held_cycles(flags):
    """Cycles at the end of a run with the flag high."""
    flags = np.asarray(flags)
    if flags.dtype != bool or flags.ndim != 1 or flags.size == 0:
        raise ValueError("the flag must be a non-empty run of booleans")
    if flags.all():
        return int(flags.size)
    return int(flags.size - (np.flatnonzero(~flags)[-1] + 1))


def model_errors(params, n, kp, ki, start_acc, band, first_error, drift, cycles, latency=0):
    """Time error and detector sign at each compare from the phase-domain model, noise off.

    The logic is deposited in TRACK at start_acc, and its release edge comes a period before
    the first compare, at which the error is first_error. The oscillator is trimmed so that
    the start codes, fraction included, gain drift a cycle. The shaper runs once with no
    sign on the release edge, so its carried error enters the first compare as in the loop
    deck. latency adds cycles between a compare and the code it sets.
    """
    plant = model.Plant(params, n, noise_on=False)
    fraction = (start_acc & 1023) / 1024
    mean = plant.period(band, start_acc >> 10) + fraction * plant.prop_to_lsb * plant.slope[band]
    plant.period_scale = (plant.ref_period + drift) / (n * mean)
    plant.running = True
    plant.x = float(first_error)
    logic = Logic.preset(TRACK, band, start_acc, n, kp, ki)
    logic.step(0, 0)
    errors, signs = np.empty(cycles), np.empty(cycles, dtype=int)
    pending = [(0, 0)] * (1 + latency)
    for k in range(cycles):
        out = logic.step(*pending.pop(0))
        up, dn = plant.edge(band, out.fine, out.prop)
        pending.append((up, dn))
        errors[k], signs[k] = plant.error, up - dn
    return errors, signs


def reversals(signs):
    """Compares at which the detector's sign differs from the one before."""
    signs = _series(signs, "signs", 1)
    if np.any((signs != 1) & (signs != -1)):
        raise ValueError("a sign is neither +1 nor -1")
    return np.flatnonzero(np.diff(signs) != 0) + 1


def first_correction(errors, drift, kick):
    """First compare at which the error has moved back towards the first one's trip by more
    than half a kick beyond the drift, or -1 when none has."""
    errors = _series(errors, "errors")
    direction = -np.sign(errors[0])
    if direction == 0:
        raise ValueError("a run that starts at zero error has no direction of correction")
    moved = direction * (np.diff(errors) - drift)
    hits = np.flatnonzero(moved > kick / 2)
    return int(hits[0]) + 1 if hits.size else -1


def agreement(model_runs, transistor_runs, starts, slope, drift, kick):
    """The model against the transistor runs, cycle by cycle.

    The worst gap over every run and compare is given in LSB-cycles (slope is the error
    gained a cycle by one LSB) and as a share of the largest transistor response of any run.
    A run near the detector's trip follows a limit cycle whose reversals a small gap can move
    by a cycle, so it is weighed against the step runs' response rather than its own. Each
    run's first correction is found against its start (starts[k], the detector's trip for a
    run that starts near it, else zero), and one on another compare than the model's means
    a latency that the model does not have, and counts as 100%.
    """
    if len(model_runs) != len(transistor_runs) or len(starts) != len(model_runs) or not model_runs:
        raise ValueError("one model run, transistor run and start for each run")
    if not slope > 0 or not kick > 0:
        raise ValueError("the LSB's error a cycle and the kick must be positive")
    scale, worst, firsts = 0.0, 0.0, []
    for predicted, measured, start in zip(model_runs, transistor_runs, starts):
        predicted = _series(predicted, "model errors")
        measured = _series(measured, "transistor errors")
        if predicted.size != measured.size:
            raise ValueError("model gives %d compares, transistor run %d" % (predicted.size, measured.size))
        scale = max(scale, np.max(np.abs(measured - measured[0])))
        worst = max(worst, np.max(np.abs(predicted - measured)))
        firsts.append((first_correction(measured - start, drift, kick),
                       first_correction(predicted - start, drift, kick)))
    if not scale > 0:
        raise ValueError("the transistor runs show no response")
    pct, gap = 100.0 * worst / scale, worst / slope
    if any(measured != predicted for measured, predicted in firsts):
        pct = max(pct, 100.0)
    return {"pct": pct, "lsb_cycles": gap, "first_corrections": firsts}


def compare_windows(references, divided, margin=0.0):
    """(start, end) over each compare: from WINDOW_LEAD before the earlier of its reference
    and divided edge to WINDOW_TAIL after the later, each edge taken margin either way of
    where it is expected."""
    references = _series(references, "reference edges", 1)
    divided = _series(divided, "divided edges", 1)
    if references.size != divided.size:
        raise ValueError("%d reference but %d divided edges" % (references.size, divided.size))
    if margin < 0:
        raise ValueError("a window margin cannot be negative")
    early = np.minimum(references, divided) - margin - WINDOW_LEAD
    late = np.maximum(references, divided) + margin + WINDOW_TAIL
    return list(zip(early.tolist(), late.tolist()))


def outside_windows(edges, windows):
    """Edges that do not lie at least WINDOW_LEAD after the start of a window and WINDOW_TAIL
    before its end."""
    edges = np.asarray(edges, dtype=float).reshape(-1)
    if not len(windows):
        return edges
    inside = np.zeros(edges.size, dtype=bool)
    for start, end in windows:
        inside |= (edges >= start + WINDOW_LEAD * 0.999) & (edges <= end - WINDOW_TAIL * 0.999)
    return edges[~inside]


def largest_step(t, windows):
    """Largest time step of a run between two of its points that both lie in one window."""
    t = _series(t, "time")
    largest = 0.0
    for start, end in windows:
        inside = t[(t >= start) & (t <= end)]
        if inside.size < 2:
            raise ValueError("the run has %d time points in the window from %.4f to %.4f ns"
                             % (inside.size, start * 1e9, end * 1e9))
        largest = max(largest, float(np.max(np.diff(inside))))
    return largest


def held_changes(errors, applied, reached, slope):
    """Error change of each cycle of an open run, taken back to the effective code `reached`.

    applied[k] is the code in force from compare k to compare k + 1, fraction included, and
    slope the error that one LSB gains a cycle, so a shaped fraction that dithers the code
    leaves no trace in the changes.
    """
    errors = _series(errors, "errors")
    applied = _series(applied, "applied codes", 1)
    if applied.size < errors.size - 1:
        raise ValueError("%d errors need %d applied codes, got %d"
                         % (errors.size, errors.size - 1, applied.size))
    if not slope > 0:
        raise ValueError("the LSB's error a cycle must be positive")
    return np.diff(errors) - slope * (applied[:errors.size - 1] - reached)


def trend(times, values):
    """Least-squares line through values against times: (slope, value at the mean time)."""
    times = _series(times, "times")
    values = _series(values, "values")
    if times.size != values.size:
        raise ValueError("%d times but %d values" % (times.size, values.size))
    if np.ptp(times) <= 0:
        raise ValueError("the times do not spread")
    slope, intercept = np.polyfit(times - times.mean(), values, 1)
    return float(slope), float(intercept)


def start_kick(t, values, release, span):
    """Rise of a node over its value at time zero, averaged over `span` before the release."""
    t = _series(t, "time")
    values = _series(values, "values")
    if t.size != values.size:
        raise ValueError("%d times but %d values" % (t.size, values.size))
    if np.any(np.diff(t) < 0) or t[0] != 0:
        raise ValueError("the time must start at zero and never fall")
    inside = (t >= release - span) & (t <= release)
    if np.count_nonzero(inside) < 2:
        raise ValueError("fewer than two points between %.4g and %.4g s" % (release - span, release))
    return float(np.trapezoid(values[inside], t[inside]) / np.ptp(t[inside]) - values[0])


def closest_approach(errors, trips):
    """Smallest distance of any error to any of the detector's trips (after an up and after a
    dn), the finest placement that a run near the trip asks of the trips it is modelled with."""
    errors = _series(errors, "errors", 1)
    trips = _series(trips, "trips", 1)
    return float(np.min(np.abs(errors[:, None] - trips[None, :])))
