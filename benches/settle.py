import os
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from moisa import cosim, dco, fold, logic, loop, measure, spice

N = 24
# the register reset gains, which the part runs with until software writes others
KP = logic.KP_RESET
KI = logic.KI_RESET
START_PS = 40.0
# The lock flag first rose at cycle 94 at tt and 119 at ff_cold (schematic) and stayed high,
# so 160 cycles leave at least 40 held cycles against the 16 the row needs.
CYCLES = 160
HELD = 16
RELEASE = 0.5e-9
DIVIDER_DELAY = 0.02

# oscillator fit
MIDDLE = dco.FINE_MAX // 2
SKETCH = [(0, MIDDLE), (31, MIDDLE), (63, MIDDLE)]
SPAN = 32
# a 2 or 3 ps step beats with the ring period by tens of fs, against 50 fs for the six
# proportional units
FIT_STEP_PS = 1.0
FIT_FIRST = 2
FIT_PERIODS = 8
# written-out twin of the first fine run, compared over its first periods of the fit window;
# it runs only where MOISA_SETTLE_FOLD_CHECK is set (make settle-fold-check)
FOLD_CHECK_PERIODS = 4

# Above a 5 ps maximum step the run stalls (timestep too small) at the supply ramp or at
# detector and logic events. Breakpoints every 5 ps around each reference edge, outside the
# compare windows, keep the steps there short while the rest of the cycle runs at 40 ps. A
# stalled run is repeated with a plain 5 ps and then 2 ps maximum step.
STEPS_PS = ((40, 5), (5, None), (2, None))
RISE_WINDOW = (50e-12, 190e-12)
# At ss_hot the detector still switches 140 ps after a falling reference edge when the divided
# clock falls and mon_clk rises close to it, and a window ending at 90 ps stalled there.
FALL_WINDOW = (20e-12, 190e-12)
RAMP_WINDOW = 200e-12

# compare windows
# An edge read or decided on a time grid locked to the reference reads only part of its true
# shift, so every compare gets forced points at spice.window_step() from 15 ps before the
# earlier of its reference and divided edges, at their sources, to 50 ps after the later, by
# when the detector's sign flop has decided at ss_hot.
EDGE_WINDOW = (-15e-12, 50e-12)
# time errors the windows cover, as (compares, low, high): the start, the first overshoots and
# the settled loop
ERROR_SPANS = ((16, -15e-12, (START_PS + 5) * 1e-12), (16, -10e-12, 15e-12), (None, -8e-12, 8e-12))
# the restart run's divided edge comes 140 to 150 ps after its reference edge
RESTART_ERRORS = (-15e-12, 250e-12)

SAVES = ["ref", "div", "lock", "ref_lost", "start_err", "sum_lsb", "sum_msb", "sum_prp"]


def coarse_curve(bands, periods):
    """Quadratic through the period against the coarse code; it must rise over every band."""
    bands = np.asarray(bands, dtype=float)
    periods = np.asarray(periods, dtype=float)
    if bands.ndim != 1 or bands.size < 3 or periods.shape != bands.shape:
        raise ValueError("need one period for each of at least three bands")
    if not np.all(np.isfinite(periods)) or not np.all(periods > 0):
        raise ValueError("periods must be finite and positive")
    curve = np.polyfit(bands, periods, 2)
    if np.any(np.diff(np.polyval(curve, np.arange(dco.COARSE_UNITS + 1))) <= 0):
        raise ValueError("the period does not rise with the coarse code")
    return curve


def guess_band(curve, period):
    """Band whose period at the middle fine code comes nearest `period`."""
    bands = np.arange(dco.COARSE_UNITS + 1)
    return int(bands[np.argmin(np.abs(np.polyval(curve, bands) - period))])


def lock_band(curve, band, empty, full, period):
    """Band next to `band` or `band` itself whose fine code for `period` lies nearest the
    middle, at least SPAN codes from either end, and that code.

    empty and full are the periods of `band` at fine codes 0 and FINE_MAX; its neighbours
    are shifted by the coarse step that the curve gives.
    """
    step = (full - empty) / dco.FINE_MAX
    if not step > 0:
        raise ValueError("the period does not rise with the fine code in band %d" % band)
    best = None
    for neighbour in (band - 1, band, band + 1):
        if not 0 <= neighbour <= dco.COARSE_UNITS:
            continue
        shift = np.polyval(curve, neighbour) - np.polyval(curve, band)
        code = (period - empty - shift) / step
        if SPAN <= code <= dco.FINE_MAX - SPAN and (best is None
                                                     or abs(code - MIDDLE) < abs(best[1] - MIDDLE)):
            best = (neighbour, float(code))
    if best is None:
        raise ValueError("no band next to %d reaches a period of %.4g s" % (band, period))
    return best


def _window(edges, name, first, periods):
    edges = np.asarray(edges)
    if edges.dtype.kind not in "iuf" or edges.ndim != 1:
        raise ValueError("%s must be a one-dimensional run of edge times" % name)
    edges = edges.astype(float)
    if edges.size < first + periods + 1:
        raise ValueError("%s has %d edges, %d needed" % (name, edges.size, first + periods + 1))
    if not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise ValueError("%s is not a rising run of finite edge times" % name)
    return edges[first + periods] - edges[first]


def fine_fit(runs, low, high, target, first=FIT_FIRST, periods=FIT_PERIODS):
    """Lock code and period steps from three oscillator runs started together.

    runs holds the rising edges at fine code `low` with the proportional bank empty, the same
    with it full, and at `high` with the bank at rest. The runs are compared over the same
    edges, so the start-up drift they share cancels in the steps. Returns the exact code for
    the `target` period, the period at `low` with the bank at rest, the period step of one
    fine code and of one proportional unit, and the unit in fine codes.
    """
    if len(runs) != 3:
        raise ValueError("need three runs, got %d" % len(runs))
    if not high > low:
        raise ValueError("the high code %r must lie above the low code %r" % (high, low))
    empty, full, upper = (_window(run, name, first, periods) / periods
                           for run, name in zip(runs, ("empty bank", "full bank", "high code")))
    unit = (full - empty) / dco.PROP_UNITS
    rest = empty + unit * dco.PROP_REST
    step = (upper - rest) / (high - low)
    if not step > 0:
        raise ValueError("the period does not rise with the fine code (%g s a code)" % step)
    ratio = unit / step
    if not 0.25 <= ratio <= 4:
        raise ValueError("a proportional unit of %.3f fine codes is not plausible" % ratio)
    return {"code": low + (target - rest) / step, "rest": rest, "step": step, "unit": unit,
            "unit_codes": ratio}


def model_terms(period, step, unit, coarse_step):
    """Behavioural oscillator terms in GHz around a period (s), from the period steps of one
    fine code, one proportional unit and one coarse unit (s)."""
    f0 = 1e-9 / period
    scale = -f0 * f0 * 1e9
    return {"f0": "%.9g" % f0, "kf": "%.9g" % (scale * step), "kp": "%.9g" % (scale * unit),
            "kc": "%.9g" % (scale * coarse_step)}


def held_rows(env, folder, points, workers, folded):
    """A row (see dco.run_settings) for each held point, one run a point with the bank units
    folded for that point."""
    def run(index):
        path = folder / ("run%03d" % index)
        return folded.run(env, path, "run", [points[index]],
                          lambda deck_env: dco.run_settings(deck_env, path, [points[index]]))[0]

    with ThreadPoolExecutor(max_workers=workers) as pool:
        return dco.gather([pool.submit(run, index) for index in range(len(points))])


def fold_check():
    """True where the fit runs are to be checked against a written-out twin."""
    value = os.environ.get("MOISA_SETTLE_FOLD_CHECK", "")
    if value not in ("", "0", "1"):
        raise spice.SimulationError("MOISA_SETTLE_FOLD_CHECK = %s is not 0 or 1" % value)
    return value == "1"


def fine_runs(env, folder, band, low, high, period, workers, folded, check=True):
    """Edges of the three fit runs, and the fold error of the first against its written-out
    twin, or None without the check.

    The three runs fold alike, so that their decks differ in the code levels alone and the
    steps between them carry no folding error.
    """
    settings = [(band, low, 0), (band, low, dco.PROP_UNITS), (band, high, dco.PROP_REST)]
    stop = (FIT_FIRST + FIT_PERIODS + 2) * period * 1.02
    check_stop = (FIT_FIRST + FOLD_CHECK_PERIODS + 2) * period * 1.02

    def run(index):
        path = folder / ("run%d" % index)
        return folded.run(env, path, "run", settings, lambda deck_env: dco.step_run(
            deck_env, path, [settings[index]], [0.0], stop, FIT_STEP_PS)[0])

    with ThreadPoolExecutor(max_workers=workers) as pool:
        # the twin is the longest run, so it goes first
        twin = [pool.submit(dco.step_run, env, folder / "written_out", [settings[0]], [0.0],
                            check_stop, FIT_STEP_PS)] if check else []
        runs = [pool.submit(run, index) for index in range(len(settings))]
        runs = dco.gather(runs + twin)
    if not check:
        return runs, None
    twin = runs.pop()[0]
    error = (_window(runs[0], "folded run", FIT_FIRST, FOLD_CHECK_PERIODS)
             - _window(twin, "written-out run", FIT_FIRST, FOLD_CHECK_PERIODS)) / FOLD_CHECK_PERIODS
    if not abs(error) <= fold.TOLERANCE_S:
        raise spice.SimulationError("the folded fit run is %.3f fs a period off its written-out twin"
                                    % (error * 1e15))
    return runs, error


def fit_oscillator(env, folder, workers, check=True):
    """Lock codes and a linear oscillator model around them, from transistor runs at the corner
    with the bank units folded, checked against a written-out twin when `check`."""
    target = loop.REF_PERIOD / N
    folded = fold.Folded()
    rows = held_rows(env, folder / "sketch", SKETCH, workers, folded)
    curve = coarse_curve([point[0] for point in SKETCH], [row["period_ps"] * 1e-12 for row in rows])
    guess = guess_band(curve, target)
    rows = held_rows(env, folder / "near", [(guess, 0), (guess, dco.FINE_MAX)], workers, folded)
    band, code = lock_band(curve, guess, rows[0]["period_ps"] * 1e-12,
                           rows[1]["period_ps"] * 1e-12, target)

    # a second round around the code found when the first missed it by far
    for attempt in range(2):
        centre = int(np.clip(round(code), SPAN, dco.FINE_MAX - SPAN))
        low, high = centre - SPAN, centre + SPAN
        runs, fold_error = fine_runs(env, folder / ("fine%d" % attempt), band, low, high, target,
                                     workers, folded, check)
        result = fine_fit(runs, low, high, target)
        code = result["code"]
        if abs(code - centre) <= 3 * SPAN:
            break
    if not (abs(code - centre) <= 3 * SPAN and 0 <= code <= dco.FINE_MAX):
        raise ValueError("band %d puts the lock code at %.1f, far from the runs at %d"
                         % (band, code, centre))

    fine = int(round(code))
    period = result["rest"] + result["step"] * (fine - low)
    coarse_step = (np.polyval(curve, band + 1) - np.polyval(curve, band - 1)) / 2
    fit = model_terms(period, result["step"], result["unit"], coarse_step)
    fit.update({"fine0": "%d" % fine, "coarse0": "%d" % band})
    checks = {"fold_error_fs": None if fold_error is None else fold_error * 1e15,
              "fold_retries": folded.retries}
    return fit, band, fine, result["unit_codes"], checks


def edge_windows(rises, t_stop, spacing):
    """Breakpoint times every `spacing` over the supply ramp and around each reference edge."""
    spans = [(0.0, RAMP_WINDOW)]
    rises = [rise for rise in rises if rise < t_stop]
    for index, rise in enumerate(rises):
        gap = rises[index + 1] - rise if index + 1 < len(rises) else loop.REF_PERIOD
        fall = rise + min(loop.REF_PERIOD, gap) / 2
        spans += [(rise - RISE_WINDOW[0], rise + RISE_WINDOW[1]),
                  (fall - FALL_WINDOW[0], fall + FALL_WINDOW[1])]
    times = []
    for start, end in sorted(spans):
        moment = max(start, times[-1] + spacing) if times else start
        while moment <= min(end, t_stop):
            if moment > 0:
                times.append(moment)
            moment += spacing
    return times


def window_source(times):
    # the level alternates so that every point is a corner of the waveform
    points = ["0 0"] + ["%.3fp %s" % (moment * 1e12, "1m" if index % 2 else "0")
                        for index, moment in enumerate(times)]
    return "vwindow edge_window 0 pwl(%s)" % " ".join(points)


def error_spans(count, widest=False):
    """Time errors that the windows of `count` compares cover, the first span's over every
    compare when `widest`."""
    if widest:
        return [ERROR_SPANS[0][1:]] * count
    spans = []
    for compares, low, high in ERROR_SPANS:
        spans += [(low, high)] * (count if compares is None else compares)
    return spans[:count]


def compare_windows(rises, spans, t_stop):
    """A window of forced points for each rise before t_stop; rises without a span of time
    errors, such as the release edge, get a window over their own edge alone."""
    spans = list(spans)
    first = len(rises) - len(spans)
    if first < 0:
        raise ValueError("%d error spans for %d reference edges" % (len(spans), len(rises)))
    windows = []
    for index, rise in enumerate(rises):
        if rise >= t_stop:
            break
        low, high = spans[index - first] if index >= first else (0.0, 0.0)
        windows.append((rise + min(low, 0.0) + EDGE_WINDOW[0],
                        min(rise + max(high, 0.0) + EDGE_WINDOW[1], t_stop)))
    return windows


def outside_windows(windows, ref_edges, errors, delay):
    """Compares whose edges, taken back to their sources by the buffer delay, do not lie
    inside one window with the margins of EDGE_WINDOW."""
    missed = []
    for index, (ref, error) in enumerate(zip(ref_edges, errors)):
        start = min(ref, ref + error) - delay + EDGE_WINDOW[0]
        end = max(ref, ref + error) - delay + EDGE_WINDOW[1]
        if not any(low <= start and end <= high for low, high in windows):
            missed.append(index)
    return missed


def settle_deck(env, folder, vvp, fit, rises, t_stop, title, steps, band, fine, windows,
                window_step):
    max_step, spacing = steps
    outputs = {name: name for name in loop.CODE_NETS}
    outputs.update({name: name for name in ("div_rst_n", "lock", "ref_lost", "start_err")})
    mon_period = 32 * loop.REF_PERIOD / N
    levels = dco.code_levels(band, fine)
    lines = [
        spice.deck_head(title, env).rstrip(),
        "vdd vdd 0 pwl(0 0 100p {vdd})",
        loop.reference_source(rises, t_stop),
        "vrst rst_n 0 {vdd}",
        # the reference monitor only needs a running mon_clk, at its nominal rate
        "vmon mon_clk 0 pulse(0 {vdd} 0 20p 20p %.4gp %.4gp)" % (mon_period * 0.5e12 - 20,
                                                                   mon_period * 1e12),
        loop.behavioural_oscillator(fit, N, DIVIDER_DELAY),
        loop.buffer("div_model", "div", "divbuf"),
        "xpfd vdd 0 ref div div_rst_n up dn pfd",
        "cup up 0 {0.5f*cfac}",
        "cdn dn 0 {0.5f*cfac}",
        # the detector always shows a sign, stale until its first compare one period after
        # the release, so the logic is given no sign on the release edge and the edge after it
        "vsign_on sign_on 0 pwl(0 0 %.3fp 0 %.3fp 1)" % ((RELEASE + 5e-9) * 1e12,
                                                         (RELEASE + 5.1e-9) * 1e12),
        "bup_logic up_logic 0 v = v(up) * v(sign_on)",
        "bdn_logic dn_logic 0 v = v(dn) * v(sign_on)",
    ]
    lines += cosim.spice_lines(vvp, ["ref", "rst_n", "up_logic", "dn_logic", "mon_clk"], outputs,
                               folder, undefined=levels)
    stop_ns = t_stop * 1e9 + 0.0003
    if spacing:
        times = [moment for moment in edge_windows(rises, t_stop, spacing * 1e-12)
                 if not any(start - window_step < moment < end + window_step
                            for start, end in windows)]
        lines += [window_source(times), ".tran 1p %.6gn 0 %gp" % (stop_ns, max_step)]
    else:
        lines.append(".tran {0}p {1:.6g}n 0 {0}p".format(max_step, stop_ns))
    lines += spice.forced_points(windows, window_step, name="vcompare")
    lines += [
        ".options method=trap minbreak=1e-14",
        ".control",
        "save %s" % " ".join("v(%s)" % net for net in SAVES),
        "run",
        "let fine_code = v(sum_lsb) + 32 * v(sum_msb)",
        "let prop_sum = v(sum_prp)",
        "wrdata settle.txt v(ref) v(div) fine_code prop_sum v(lock) v(ref_lost) v(start_err)",
        "echo moisa-done",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def simulate(env, folder, vvp, fit, rises, t_stop, title, band, fine, windows, window_step):
    folder.mkdir(parents=True, exist_ok=True)
    for attempt, steps in enumerate(STEPS_PS):
        try:
            spice.run(settle_deck(env, folder, vvp, fit, rises, t_stop, title, steps, band, fine,
                                  windows, window_step),
                      folder, "settle", ["settle.txt"])
            break
        except spice.SimulationError:
            if attempt + 1 == len(STEPS_PS):
                raise
            # keep the stalled deck and its log beside the retry
            for suffix in (".sp", ".log"):
                (folder / ("settle" + suffix)).replace(folder / ("settle_stalled%d%s" % (attempt, suffix)))
    t, (ref, div, fine_code, prop, lock, lost, failed) = spice.read_wrdata(folder / "settle.txt", 7)
    return t, ref, div, fine_code + prop, lock, (lost, failed), steps


def plot(path, cycles, errors, codes, lock, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(3, 1, figsize=(6.4, 5.6), sharex=True)
    axes[0].set_title(title, fontsize=9)
    axes[0].plot(cycles, errors, ".-", markersize=3)
    axes[0].set_ylabel("time error (ps)")
    axes[0].axhline(0, color="grey", linewidth=0.5)
    axes[1].step(cycles, codes, where="post")
    axes[1].set_ylabel("fine + prop (LSB)")
    axes[2].step(cycles, lock, where="post")
    axes[2].set_ylabel("lock")
    axes[2].set_xlabel("reference cycle")
    for axis in axes:
        axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)


def cpu_seconds():
    """User and system time of this process and every child it has waited for."""
    total = 0.0
    for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN):
        usage = resource.getrusage(who)
        total += usage.ru_utime + usage.ru_stime
    return total


def main():
    started = time.monotonic()
    env = spice.corner()
    folder = env["dir"] / "settle_run"
    workers = spice.workers(3)
    vdd = env["vdd"]

    fit, band, fine, unit_codes, checks = fit_oscillator(env, folder / "fit", workers, fold_check())
    fit_cpu = cpu_seconds()
    for key in ("f0", "kf", "kp", "kc"):
        print("fit_%s = %s" % (key, fit[key]))
    print("fit_band = %d" % band)
    print("fit_fine = %d" % fine)
    print("fit_prop_lsb = %.3f" % unit_codes)
    if checks["fold_error_fs"] is not None:
        print("fit_fold_error_fs = %.3f" % checks["fold_error_fs"])
    print("fit_fold_retries = %d" % checks["fold_retries"])

    # ACQUIRE from the lock codes, with the reference moved against the divided clock
    vvp = cosim.build(folder / "rtl", N=N, KP=KP, KI=KI, START_STATE=logic.ACQUIRE,
                      START_BAND=band, START_ACC=fine * 1024)

    # the first reference edge releases the divider, whose first edge follows a period later
    window_step = spice.window_step()
    pre_rises = [RELEASE, RELEASE + loop.REF_PERIOD]
    pre_stop = pre_rises[-1] + 1.5e-9
    windows = compare_windows(pre_rises, [RESTART_ERRORS], pre_stop)
    t, ref, div, code, lock, flags, _ = simulate(env, folder / "pre", vvp, fit, pre_rises, pre_stop,
                                                 "* moisa settle, restart", band, fine, windows,
                                                 window_step)
    div_edges = measure.crossings(t, div, vdd / 2)
    div_edges = div_edges[div_edges > RELEASE + loop.REF_PERIOD / 2]
    if len(div_edges) != 1:
        raise spice.SimulationError("restart gave %d divided edges, expected 1" % len(div_edges))

    # the source edge reaches the detector through the reference buffer
    ref_edge = measure.crossings(t, ref, vdd / 2)[-1]
    buffer_delay = ref_edge - pre_rises[-1]
    if outside_windows(windows, [ref_edge], [div_edges[0] - ref_edge], buffer_delay):
        raise spice.SimulationError("the restart's divided edge at %.1f ps from its reference "
                                    "edge lies outside the forced window"
                                    % ((div_edges[0] - ref_edge) * 1e12))
    rises = loop.stepped_rises([RELEASE], div_edges[0] - buffer_delay, START_PS * 1e-12, CYCLES)
    t_stop = rises[-1] + 0.5e-9

    # a compare outside its window reruns the deck with the first span's windows over every compare
    for window_reruns, widest in enumerate((False, True)):
        windows = compare_windows(rises, error_spans(CYCLES, widest), t_stop)
        t, ref, div, code, lock, flags, steps = simulate(
            env, folder / ("run_widest" if widest else "run"), vvp, fit, rises, t_stop,
            "* moisa settle, %g ps start" % START_PS, band, fine, windows, window_step)
        result = loop.cycles(t, ref, div, None, vdd, codes=code, lock=lock)
        missed = outside_windows(windows, result["ref"], result["error"], buffer_delay)
        if not missed:
            break
        print("compares %s lie outside their windows" % ", ".join(map(str, missed[:8])))
    if missed:
        raise spice.SimulationError("%d compares lie outside the widest windows" % len(missed))
    lost, failed = flags
    if np.any(lost > vdd / 2):
        raise spice.SimulationError("ref_lost was raised during the settling run")
    errors = result["error"] * 1e12
    start = int(np.searchsorted(result["ref"], div_edges[0] - 0.5e-9))
    errors, codes_run, flags = errors[start:], result["code"][start:], result["lock"][start:]
    high = flags > vdd / 2
    held = loop.held_cycles(high)
    cycles = np.arange(len(errors))
    first_lock = int(np.flatnonzero(high)[0]) if high.any() else -1

    np.savetxt(folder / "settle_cycles.csv", np.column_stack([cycles, errors, codes_run, high]),
               delimiter=",", header="cycle,error_ps,code_lsb,lock", comments="")
    plot(env["dir"] / "settle_lock.png", cycles, errors, codes_run, high.astype(int),
         "settle bench at %s, lock flag first high at cycle %d\n"
         "transistor detector, behavioural oscillator and divider" % (env["name"], first_lock))

    print("blocks: transistors pfd, reference and divider buffers; behavioural oscillator, "
          "divider and prescaler; logic co-simulated from ACQUIRE at the lock codes")
    print("transistor_blocks = 1")
    print("behavioural_blocks = 3")
    print("start_error_ps = %.3f" % abs(errors[0]))
    print("residual_ps = %.3f" % np.ptp(errors[-HELD:]))
    print("lock_cycles = %d" % held)
    print("first_lock_cycle = %d" % first_lock)
    print("cycles_run = %d" % len(errors))
    print("start_err = %d" % int(failed[-1] > vdd / 2))
    print("max_step_ps = %g" % steps[0])
    print("edge_breakpoint_ps = %g" % (steps[1] or 0))
    print("window_step_ps = %g" % (window_step * 1e12))
    print("window_reruns = %d" % window_reruns)
    print("fit_cpu_s = %.0f" % fit_cpu)
    print("cpu_s = %.0f" % cpu_seconds())
    print("wall_min = %.1f" % ((time.monotonic() - started) / 60))
    return 0


if __name__ == "__main__":
    sys.exit(main())
