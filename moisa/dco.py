from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from moisa import spice
from moisa.measure import crossings

COARSE_UNITS = 63
FINE_UNITS = 31
FINE_MAX = 32 * FINE_UNITS + FINE_UNITS
PROP_UNITS = 6
PROP_REST = 3

PORTS = (["vdd", "vss", "enable", "vstarve"]
         + ["coarse%d" % k for k in range(COARSE_UNITS)]
         + ["fine_lsb%d" % k for k in range(FINE_UNITS)]
         + ["fine_msb%d" % k for k in range(FINE_UNITS)]
         + ["prop%d" % k for k in range(PROP_UNITS)]
         + ["osc_div", "osc_out", "osc_mon"])

CODE_PORTS = PORTS[4:-3]

# divider load ratio, n = 16 + 8 p3 + 4 p2 + 2 p1 + p0
DIVIDER_N = 24

# tt fit of the tuning curve, only used to size transients
TOP_GHZ = 10.6
COARSE_STEP = 0.0445
FINE_SPAN = 0.087

# speed against the tt fit at each process, a little slow so that runs are long enough
SPEED = {"ss": 0.72, "ff": 1.12, "tt": 0.95}

# time step: 50 a period, 1 to 3 ps; larger steps stall the kit models
STEPS_A_PERIOD = 50
MAX_STEP_PS = 3.0

# settled periods agree far better than this; a runt or a lost edge does not
PERIOD_SPREAD = 0.02

EDGE_PS = 20.0
SOURCE_OHMS = "1k"


def setting(point):
    """A (coarse, fine[, prop]) point as a full (coarse, fine, prop) tuple."""
    point = tuple(int(value) for value in point)
    if len(point) == 2:
        point += (PROP_REST,)
    if len(point) != 3:
        raise ValueError("a point is (coarse, fine) or (coarse, fine, prop), got %r" % (point,))
    code_levels(*point)
    return point


def code_levels(coarse, fine, prop=PROP_REST):
    """Thermometer level (0 or 1) of every code port for one setting."""
    if not 0 <= coarse <= COARSE_UNITS:
        raise ValueError("coarse code %r out of 0..%d" % (coarse, COARSE_UNITS))
    if not 0 <= fine <= FINE_MAX:
        raise ValueError("fine code %r out of 0..%d" % (fine, FINE_MAX))
    if not 0 <= prop <= PROP_UNITS:
        raise ValueError("proportional code %r out of 0..%d" % (prop, PROP_UNITS))
    msb, lsb = divmod(fine, 32)
    levels = {}
    for port, count, on in (("coarse", COARSE_UNITS, coarse), ("fine_lsb", FINE_UNITS, lsb),
                            ("fine_msb", FINE_UNITS, msb), ("prop", PROP_UNITS, prop)):
        for k in range(count):
            levels["%s%d" % (port, k)] = int(k < on)
    return levels


def code_drive(coarse, fine, prop=PROP_REST, high="code_high", resistance=SOURCE_OHMS):
    """Static code inputs, each line tied through a resistor to the high node or to ground.

    The caller supplies the high node (a source at vdd). A held code needs no edges.
    """
    levels = code_levels(coarse, fine, prop)
    return "".join("Rcode_%s %s %s %s\n" % (port, port, high if levels[port] else "0", resistance)
                   for port in CODE_PORTS)


def code_sequence(settings, times, high="code_high", resistance=SOURCE_OHMS):
    """Code inputs that step through `settings`, setting k taking over at times[k] (s).

    Lines that never change are tied as in code_drive. Lines that share one pattern of levels
    share one source with 20 ps edges, each line through its own resistor.
    """
    if len(times) != len(settings) or times[0] != 0:
        raise ValueError("one start time a setting, the first at 0")
    columns = [code_levels(*item) for item in settings]
    patterns = {}
    lines = []
    for port in CODE_PORTS:
        pattern = tuple(column[port] for column in columns)
        if len(set(pattern)) == 1:
            lines.append("Rcode_%s %s %s %s" % (port, port, high if pattern[0] else "0", resistance))
            continue
        if pattern not in patterns:
            node = "code_step%d" % len(patterns)
            patterns[pattern] = node
            points = ["0 %s" % ("{vdd}" if pattern[0] else "0")]
            for k in range(1, len(pattern)):
                if pattern[k] != pattern[k - 1]:
                    start = times[k] - EDGE_PS * 0.5e-12
                    points.append("%.6gp %s" % (start * 1e12, "{vdd}" if pattern[k - 1] else "0"))
                    points.append("%.6gp %s" % ((start + EDGE_PS * 1e-12) * 1e12,
                                                "{vdd}" if pattern[k] else "0"))
            lines.append("V%s %s 0 pwl(%s)" % (node, node, " ".join(points)))
        lines.append("Rcode_%s %s %s %s" % (port, port, patterns[pattern], resistance))
    return "\n".join(lines) + "\n"


def instance(name="Xdco", supply="vdd", vstarve="vstarve", taps=("osc_div", "osc_out", "osc_mon"),
             enable="bias_en"):
    nets = [supply, "0", enable, vstarve] + CODE_PORTS + list(taps)
    words = [name] + nets + ["dco"]
    return "\n+ ".join(" ".join(words[i:i + 16]) for i in range(0, len(words), 16)) + "\n"


def load_chain(divider_n=DIVIDER_N, counters=True):
    """The oscillator with its bias and its standard loads.

    vdd_dco feeds the bias and the oscillator, vdd_load every load block and code_high the
    code lines. osc_div drives the divider (running at divider_n), osc_mon the prescaler, and
    osc_out the multiplexer in oscillator mode and the output buffer into 30 fF at core_clk.
    Without counters, osc_div and osc_mon each drive one kit inverter instead.

    The reference is held low, so the multiplexer's reference synchroniser never clocks and its
    start state would be whatever the operating point found. force_dco is therefore held high,
    which latches the reference leg shut while the reference is low.
    """
    if not 16 <= divider_n <= 31:
        raise ValueError("divider ratio %r out of 16..31" % divider_n)
    bits = [(divider_n - 16) >> bit & 1 for bit in range(4)]
    lines = [
        ".include %s" % (spice.ROOT / "spice" / "divider.sp"),
        "Vdco vdd_dco 0 {vdd}",
        "Vload vdd_load 0 {vdd}",
        "Vcode code_high 0 {vdd}",
        "Rbias_en bias_en code_high %s" % SOURCE_OHMS,
        "Rbias_bypass bias_bypass 0 %s" % SOURCE_OHMS,
        "Xbias vdd_dco 0 bias_en bias_bypass vstarve bias",
        instance(supply="vdd_dco").rstrip(),
        "Rdiv_rst div_rst_n code_high %s" % SOURCE_OHMS,
    ]
    lines += ["Rdiv_p%d div_p%d %s %s" % (bit, bit, "code_high" if bits[bit] else "0", SOURCE_OHMS)
              for bit in range(4)]
    if counters:
        lines += [
            "Xdiv vdd_load 0 osc_div div_rst_n div_p0 div_p1 div_p2 div_p3 div divider",
            "Xpre vdd_load 0 osc_mon mon prescaler",
        ]
    else:
        for tap, out in (("osc_div", "div"), ("osc_mon", "mon")):
            lines += ["N%s_p %s %s vdd_load vdd_load pmos_rvt l=20n nfin=4" % (tap, out, tap),
                      "N%s_n %s %s 0 0 nmos_rvt l=20n nfin=4" % (tap, out, tap)]
    lines += [
        "Rmux_ref mux_ref 0 %s" % SOURCE_OHMS,
        "Rmux_sel mux_sel 0 %s" % SOURCE_OHMS,
        "Rmux_force mux_force code_high %s" % SOURCE_OHMS,
        "Xmux vdd_load 0 osc_out mux_ref mux_sel mux_force mux_out clkmux",
        "Xbuf vdd_load 0 mux_out core_clk outbuf",
        "Ccore core_clk 0 {30f*cfac}",
        "Cdiv div 0 {1f*cfac}",
        "Cmon mon 0 {1f*cfac}",
    ]
    return "\n".join(lines) + "\n"


START_LEVELS = (0, 1, 0)


def start_conditions(name="Xdco", vdd=0.7, tap_starts=None):
    """Initial conditions that start the ring at once: ring0 is held low against its
    driver in the operating point and released at time zero.

    Each tap's input starts at its ring node's level, or at tap_starts[k] (V) where given.
    Left free, a self-biased tap would sit at its trip point with its output at mid-supply,
    and the operating point of the divider, the multiplexer and the prescaler behind it
    would not converge.
    """
    prefix = name.lower()
    levels = [level * vdd for level in START_LEVELS]
    taps = levels if tap_starts is None else [float(value) for value in tap_starts]
    if len(taps) != len(levels):
        raise ValueError("one start voltage a tap, got %d" % len(taps))
    return ".ic %s\n" % " ".join("v(%s.ring%d)=%g v(%s.xtap%d.sense)=%.6g"
                                  % (prefix, k, level, prefix, k, tap)
                                  for k, (level, tap) in enumerate(zip(levels, taps)))


def guess_ghz(coarse, fine, prop=PROP_REST):
    """Rough tt frequency of a setting."""
    fine_total = fine + prop - PROP_REST
    return TOP_GHZ / (1.0 + COARSE_STEP * coarse + FINE_SPAN * fine_total / FINE_MAX)


def _plan(env, settings, periods, settle, stretch, settle_s=0.0, lead_s=0.0, speed=None):
    if speed is None:
        speed = SPEED.get(env.get("process", ""), 0.9)
    scale = speed if callable(speed) else (lambda item: speed)
    guesses = [1e-9 / (guess_ghz(*item) * scale(item)) for item in settings]
    spans = [(max(settle, settle_s / period) + periods + 1.0) * period * stretch for period in guesses]
    spans[0] += guesses[0] * stretch + lead_s
    times = [0.0]
    for span in spans[:-1]:
        times.append(times[-1] + span)
    return guesses, times, times[-1] + spans[-1]


RUN_VECTORS = ("v(core_clk)", "i(vdco)", "i(vload)", "v(xdco.vring)")


def run_deck(env, settings, times, stop, step_ps, title=None, vectors=RUN_VECTORS, counters=True):
    """Deck for one transient through `settings`, writing run.txt with `vectors` (by default
    core_clk, the dco and load supply currents, and the ring's virtual supply). Without
    counters, osc_div and osc_mon drive one kit inverter each (see load_chain)."""
    first = settings[0]
    title = title or "* dco at coarse %d fine %d prop %d" % first
    probes = " ".join(vectors)
    return (spice.deck_head(title, env)
            + load_chain(counters=counters)
            + code_sequence(settings, times)
            + start_conditions(vdd=env["vdd"])
            # Dynamic tspc nodes and the inner nodes of the mos capacitors have almost no dc path, so
            # the operating point needs a shunt (1 Gohm failed at ss_hot). 100 Mohm is invisible at GHz.
            + ".options method=trap rshunt=1e8\n"
            + ".tran %gp %.6gn 0 %gp\n" % (step_ps, stop * 1e9, step_ps)
            + ".control\n"
            + "save %s\n" % probes
            + "run\n"
            + "wrdata run.txt %s\n" % probes
            + "echo moisa-done\n"
            + ".endc\n"
            + ".end\n")


def _window_mean(time, values, start, end):
    inside = (time >= start) & (time <= end)
    if inside.sum() < 2:
        raise spice.SimulationError("no samples between %g and %g s" % (start, end))
    return np.trapezoid(values[inside], time[inside]) / (time[inside][-1] - time[inside][0])


def analyse_run(path, vdd, settings, times, stop, periods, settle, settle_s=0.0, lead_s=0.0):
    """Rows (see run_settings) from a run.txt of one transient through `settings`, setting k
    starting at times[k] (s). None when a setting has fewer than settle + periods + 1 rising
    edges at core_clk, or when its last periods + 1 edges start sooner than settle_s (s) after
    its code change (settle_s + lead_s for the first setting)."""
    time, (clock, i_dco, i_load, vring) = spice.read_wrdata(path, 4)
    level = vdd / 2
    rises = crossings(time, clock, level, "rise")
    falls = crossings(time, clock, level, "fall")
    bounds = list(times) + [stop]
    rows = []
    for k, item in enumerate(settings):
        inside = rises[(rises > bounds[k]) & (rises < bounds[k + 1])]
        if inside.size < settle + periods + 1:
            return None
        edges = inside[-(periods + 1):]
        if edges[0] - bounds[k] < settle_s + (lead_s if k == 0 else 0.0):
            return None
        period = (edges[-1] - edges[0]) / periods
        highs = [falls[(falls > a) & (falls < b)] for a, b in zip(edges[:-1], edges[1:])]
        spread = np.max(np.abs(np.diff(edges) - period)) / period
        if any(high.size != 1 for high in highs) or spread > PERIOD_SPREAD:
            raise spice.SimulationError("%s: core_clk has a runt pulse or a lost edge at setting %r"
                                        % (path, item))
        duty = np.mean([(high[0] - a) / (b - a) for high, a, b in zip(highs, edges[:-1], edges[1:])])
        rows.append({
            "coarse": item[0], "fine": item[1], "prop": item[2],
            "f_ghz": 1e-9 / period,
            "period_ps": period * 1e12,
            "duty_pct": 100.0 * duty,
            "dco_mw": -_window_mean(time, i_dco, edges[0], edges[-1]) * vdd * 1e3,
            "load_mw": -_window_mean(time, i_load, edges[0], edges[-1]) * vdd * 1e3,
            "vring": _window_mean(time, vring, edges[0], edges[-1]),
        })
    return rows


def run_settings(env, folder, settings, periods=3, settle=1, step_ps=None, retries=2,
                 settle_s=0.0, lead_s=0.0, counters=True, speed=None):
    """Run the oscillator through `settings` in one transient and measure each setting at
    core_clk over its last `periods` periods, after at least `settle` periods and `settle_s`
    seconds. The first setting gets `lead_s` more for the start-up.

    Each row holds f_ghz and period_ps after the buffer, duty_pct, dco_mw (bias and
    oscillator), load_mw and vring, the header's output. A run whose window holds too few
    edges is repeated longer, at most `retries` times; then, or on any failed simulation,
    SimulationError is raised. Without counters the taps drive kit inverters (see load_chain),
    and speed, where given, takes the place of the process's speed against the tt fit in
    planning the run, either one number or a function of the setting.
    """
    settings = [setting(item) for item in settings]
    stretch = 1.0
    for attempt in range(retries + 1):
        guesses, times, stop = _plan(env, settings, periods, settle, stretch, settle_s, lead_s, speed)
        step = step_ps or float(np.clip(min(guesses) * 1e12 / STEPS_A_PERIOD, 1.0, MAX_STEP_PS))
        spice.run(run_deck(env, settings, times, stop, step, counters=counters), folder, "run", ["run.txt"])
        rows = analyse_run(Path(folder) / "run.txt", env["vdd"], settings, times, stop, periods, settle,
                           settle_s, lead_s)
        if rows is not None:
            return rows
        stretch *= _slowness(Path(folder) / "run.txt", env["vdd"], times[1] if len(times) > 1 else stop,
                             guesses[0])
    raise spice.SimulationError("%s: core_clk gave too few edges after %d runs" % (folder, retries + 1))


def _slowness(path, vdd, end, guess):
    """How much longer than guessed the first setting's period was, with some margin."""
    time, (clock, *_) = spice.read_wrdata(path, 4)
    rises = crossings(time, clock, vdd / 2, "rise")
    rises = rises[rises < end]
    if rises.size < 3:
        return 1.6
    return max(1.2, 1.1 * np.median(np.diff(rises[1:])) / guess)


def simulate_runs(env, folder, runs, count=None, periods=3, settle=1, step_ps=None):
    """run_settings for each list of settings in `runs`, at most `count` ngspice runs at once,
    each in its own subfolder of `folder`."""
    with ThreadPoolExecutor(max_workers=count or spice.workers()) as pool:
        futures = [pool.submit(run_settings, env, Path(folder) / ("run%03d" % k), settings,
                               periods, settle, step_ps)
                   for k, settings in enumerate(runs)]
        return gather(futures)


def gather(futures):
    """Results of the futures in order; on the first failure the runs not yet started are
    cancelled and the failure is raised."""
    try:
        return [future.result() for future in futures]
    except BaseException:
        for future in futures:
            future.cancel()
        raise


def simulate(env, folder, points, count=None, periods=3, settle=1, step_ps=None):
    """One held setting a run: a row (see run_settings) for each (coarse, fine[, prop]) point."""
    runs = simulate_runs(env, folder, [[point] for point in points], count, periods, settle, step_ps)
    return [rows[0] for rows in runs]


def measure(env, folder, points, count=None):
    """Frequency after the output buffer in GHz at each (coarse, fine[, prop]) point."""
    return [row["f_ghz"] for row in simulate(env, folder, points, count)]


def band_overlaps(table):
    """Overlap of each adjacent band pair as a share of the narrower band's fine range (%).

    table[band] = (f at fine 0, f at fine max), bands from the fastest. Band b + 1 is the
    slower one, so the pair overlaps by how far its top reaches above band b's bottom; a gap
    gives a negative overlap.
    """
    overlaps = []
    for band in range(len(table) - 1):
        top_fast, bottom_fast = table[band]
        top_slow, bottom_slow = table[band + 1]
        narrower = min(top_fast - bottom_fast, top_slow - bottom_slow)
        if narrower <= 0:
            raise ValueError("band %d or %d has no fine range" % (band, band + 1))
        overlaps.append(100.0 * (top_slow - bottom_fast) / narrower)
    if not overlaps:
        raise ValueError("overlap needs two bands or more")
    return overlaps


def msb_steps(periods):
    """Period steps over fine codes 30 to 34 in units of the mean LSB step, and the MSB unit
    against 32 LSB units. The step from 31 to 32 swaps 31 LSB units for one MSB unit.

    Returns (steps, msb_to_32lsb, lsb) with lsb in the unit of `periods`.
    """
    periods = np.asarray(periods, dtype=float)
    if periods.shape != (5,):
        raise ValueError("need the periods at fine codes 30, 31, 32, 33 and 34")
    steps = np.diff(periods)
    lsb = np.mean(steps[[0, 2, 3]])
    if not lsb > 0:
        raise ValueError("fine codes 30 to 34 give no LSB step")
    return steps / lsb, (steps[1] + 31 * lsb) / (32 * lsb), lsb


SETTLE_TOLERANCE_S = 20e-15
SETTLE_FINAL_S = 10e-9
SETTLE_EDGES = 16

# At 3 ps the time step leaves an error of up to 0.1 ps on single edges, which beats slowly with
# the period and survives the fits. A 2 ps step keeps it well inside the tolerance.
SETTLE_STEP_PS = 2.0
STEP_VECTORS = ("v(core_clk)", "v(vstarve)", "v(xdco.vring)")


def step_run(env, folder, settings, times, stop, step_ps=None):
    """One transient through `settings`, setting k from times[k] (s) until the next or `stop`.

    Returns the rising edges of core_clk and the run's time axis with vstarve and vring.
    """
    settings = [setting(item) for item in settings]
    deck = run_deck(env, settings, times, stop, step_ps or SETTLE_STEP_PS, vectors=STEP_VECTORS)
    spice.run(deck, folder, "run", ["run.txt"])
    time, (clock, vstarve, vring) = spice.read_wrdata(Path(folder) / "run.txt", 3)
    if time[-1] < 0.999 * stop:
        raise spice.SimulationError("%s: run ends at %g s, before %g s" % (folder, time[-1], stop))
    return crossings(time, clock, env["vdd"] / 2, "rise"), time, vstarve, vring


def _edges_between(edges, start, end, minimum):
    edges = np.asarray(edges, dtype=float)
    inside = edges[(edges > start) & (edges <= end)]
    if inside.size < minimum:
        raise ValueError("%d rising edges between %g and %g s, at least %d needed"
                         % (inside.size, start, end, minimum))
    return inside


def _slope_weights(count):
    index = np.arange(count) - 0.5 * (count - 1)
    return index / np.sum(index * index)


def mean_period(edges, start, end):
    """Period between the rising edges inside (start, end], fitted by least squares."""
    inside = _edges_between(edges, start, end, 2)
    return float(np.dot(_slope_weights(inside.size), inside))


def fitted_periods(edges, count=SETTLE_EDGES):
    """Period fitted over every `count` rising edges in a row, and the middle of each fit (s)."""
    edges = np.asarray(edges, dtype=float)
    if edges.size < count:
        raise ValueError("%d rising edges, at least %d needed" % (edges.size, count))
    fits = np.convolve(edges, _slope_weights(count)[::-1], "valid")
    return 0.5 * (edges[:fits.size] + edges[count - 1:]), fits


def settling(edges, start, end, tolerance=SETTLE_TOLERANCE_S, final=SETTLE_FINAL_S,
             count=SETTLE_EDGES):
    """Settling of the period after a change at `start`, with the record ending at `end`.

    The period is fitted over every `count` edges in a row, which averages out the error that
    the time step leaves on single edges. The settled period is the fit over the last `final`
    seconds. The settling time runs from `start` to the middle of the first fit after which
    every fit stays within `tolerance` of it. Returns (settling time, settled period) in s.
    """
    if not 0 < final < end - start:
        raise ValueError("final window of %g s does not fit between %g and %g s" % (final, start, end))
    inside = _edges_between(edges, start, end, count + 1)
    settled = mean_period(inside, end - final, end)
    middle, fits = fitted_periods(inside, count)
    outside = np.flatnonzero(np.abs(fits - settled) > tolerance)
    if outside.size == 0:
        return middle[0] - start, settled
    if outside[-1] == fits.size - 1:
        return end - start, settled
    return middle[outside[-1] + 1] - start, settled


def drift(edges, start, early=5e-9, late=30e-9, width=2e-9):
    """Period fitted around `late` after `start` less the period around `early` after it,
    each over a window of `width` (s)."""
    half = 0.5 * width
    return (mean_period(edges, start + late - half, start + late + half)
            - mean_period(edges, start + early - half, start + early + half))
