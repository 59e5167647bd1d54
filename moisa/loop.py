import numpy as np

from moisa import measure, spice

REF_PERIOD = 4e-9
REF_EDGE = 20e-12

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


def model_error_pct(model, transistor):
    """Largest model error over the run as a share of the largest transistor response (%)."""
    model = _series(model, "model response", 1)
    transistor = _series(transistor, "transistor response", 1)
    if model.size != transistor.size:
        raise ValueError("model gives %d cycles, transistor run %d" % (model.size, transistor.size))
    scale = np.max(np.abs(transistor))
    if not scale > 0:
        raise ValueError("the transistor run shows no response")
    return 100.0 * np.max(np.abs(model - transistor)) / scale


def start_code(fines, props, changes):
    """Effective fine code at which the open-loop error stops changing, with the LSB and the
    proportional unit, from runs at held codes.

    fines and props are the mean fine code and the mean proportional units above rest in
    force over each run's window, and changes the mean error change a cycle measured there.
    The change is taken as slope * (fine + prop_to_lsb * prop) + offset. The slope is the
    error gained a cycle per LSB and must be positive, because a larger code slows the
    oscillator, and the answer may lie at most one span of the fine codes outside them.
    Returns (code, slope, prop_to_lsb).
    """
    fines = _series(fines, "fine codes", 3)
    props = _series(props, "proportional units", 3)
    changes = _series(changes, "error changes", 3)
    if not fines.size == props.size == changes.size:
        raise ValueError("%d fine codes, %d proportional units and %d error changes"
                         % (fines.size, props.size, changes.size))
    span = np.ptp(fines)
    if not span > 0 or not np.ptp(props) > 0:
        raise ValueError("the fine codes and the proportional units must both vary")
    basis = np.column_stack([fines, props, np.ones(fines.size)])
    if np.linalg.matrix_rank(basis) < 3:
        raise ValueError("the held codes cannot separate the fine and proportional steps")
    (slope, prop_slope, offset), *_ = np.linalg.lstsq(basis, changes, rcond=None)
    if not slope > 0:
        raise ValueError("the error change does not rise with the fine code (slope %g)" % slope)
    prop_to_lsb = prop_slope / slope
    if not 0.25 <= prop_to_lsb <= 4:
        raise ValueError("a proportional unit of %.3f LSB is not plausible" % prop_to_lsb)
    code = -offset / slope
    if not fines.min() - span <= code <= fines.max() + span:
        raise ValueError("the start code %.2f lies far outside the codes %s" % (code, fines))
    return float(code), float(slope), float(prop_to_lsb)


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


def first_edge(codes, edges, code, period):
    """First divided edge at `code`, interpolated between the two held codes around it.

    The edge moves nearly linearly with the fine code held before the release, by far less
    than a ring period between neighbouring held codes, until the ring's phase at the
    release wraps over a period and the edge jumps by almost a period. Two neighbours that
    differ by more than a quarter period have a wrap between them, and a code outside the
    held codes has no neighbours on both sides; both raise ValueError.
    """
    codes = _series(codes, "codes", 2)
    edges = _series(edges, "edges", 2)
    if codes.size != edges.size or np.unique(codes).size != codes.size:
        raise ValueError("the runs need distinct codes, one edge each")
    order = np.argsort(codes)
    codes, edges = codes[order], edges[order]
    if not codes[0] <= code <= codes[-1]:
        raise ValueError("code %g lies outside the held codes %s" % (code, codes))
    upper = min(int(np.searchsorted(codes, code, side="right")), codes.size - 1)
    lower = upper - 1
    if abs(edges[upper] - edges[lower]) > period / 4:
        raise ValueError("the ring's phase wraps between codes %g and %g"
                         % (codes[lower], codes[upper]))
    share = (code - codes[lower]) / (codes[upper] - codes[lower])
    return float(edges[lower] + share * (edges[upper] - edges[lower]))
