from collections import namedtuple
import numpy as np

from moisa import loop, measure, ringclock, spice

N = 24
RELEASE = 1e-9
# the ring swings to the header's output, about 98% of the supply at 6 GHz and tt
RING_SWING = 0.98
WINDOW_STEP = 0.5e-12
# ngspice takes a time point within minbreak of a corner for the corner itself, so the forced
# corners are placed twice that much closer than the step they keep
MINBREAK = 1e-14
PLACEMENT_S = 1e-12
# where the divided edges are taken to lie around their planned place, for the windows
WINDOW_MARGIN = 2e-12
# Every probe follows a compare CONDITION_S beyond it on its own side, because the trip after an
# up moves by tens of fs with how close the up before it came to its own trip. In a schematic
# probe run at tt without these conditions, a compare at 1.83 ps held after an up at 1.98 ps and
# turned after one at 1.90 ps.
CONDITION_S = 1e-12
# The trip after an up is bisected first, starting at TRIP_GUESS and widened by EXPAND_S, doubled
# at every step, until one probe has held and one has turned (the trips have lain from 1.0 to
# 3.4 ps over the corners). The trip after a dn then starts HYSTERESIS_GUESS above it, the
# hysteresis of a schematic probe run at tt, and widens by HYSTERESIS_EXPAND_S. Placement is
# clamped to ERROR_RANGE, which the windows cover.
TRIP_GUESS = 2e-12
EXPAND_S = 0.3e-12
HYSTERESIS_GUESS = 0.47e-12
HYSTERESIS_EXPAND_S = 0.1e-12
ERROR_RANGE = (-2e-12, 7e-12)
RESOLUTION_S = 5e-15
PAIRS = 26
# In schematic runs the outputs change about 2.1 ns after the reference edge, and near the trip
# they turn again up to 3.9 ns after it as the sign flop resolves (3.5 ns at tt, still moving at
# 3.9 ns at ss_hot). The sign is therefore read 3.9 ns after the reference edge, where the next
# compare's source is still idle, as the side on which up and dn stand (SIGN_BALANCE of the
# supply apart or more), and only a settled reading must hold to the next reference edge. The
# probe run pauses there to place the next pair.
SIGN_DELAY = 3.9e-9
SIGN_BALANCE = 0.1
SETTLED = 0.8
STOP_AFTER = 20e-12

Trip = namedtuple("Trip", "offset hysteresis after_up after_dn step scatter window_step resolution")


def ring_levels(steps, stop, n=N):
    """PWL like a ring node behind the header: swinging to RING_SWING of vdd with edges of a
    third of the clock period, which set the tap's and so the divider's edges."""
    edge = loop.REF_PERIOD / n / 3
    points, level = ["0 0"], 0
    for moment, new in sorted(steps):
        if new != level:
            points += ["%.12g %s" % (moment - edge / 2, "{vdd*%g}" % RING_SWING if level else "0"),
                       "%.12g %s" % (moment + edge / 2, "{vdd*%g}" % RING_SWING if new else "0")]
            level = new
    points.append("%.12g %s" % (stop, "{vdd*%g}" % RING_SWING if level else "0"))
    return "pwl(%s)" % " ".join(points)


def forced_lines(windows, step):
    """Deck lines that keep the time step at or below step inside each (start, end) window."""
    return spice.forced_points(windows, step - 2 * MINBREAK)


def trip_deck(env, rises, stop, output, windows=(), step=WINDOW_STEP, n=N, reference=None, control=None):
    """Detector between the loop's reference buffer and the divider, as in the loop deck.

    The divider counts a steady clock of n times the reference through the oscillator's tap,
    released at the first reference edge, so its divided edges repeat every reference period and
    the reference edges set the time errors. reference replaces the reference source and its
    buffer, and control the lines that run the transient.
    """
    release = rises[0]
    clock_period = loop.REF_PERIOD / n
    steps = []
    t = 0.5 * clock_period
    while t < stop:
        steps += [(t, 1), (t + clock_period / 2, 0)]
        t += clock_period
    bits = [(n - 16) >> bit & 1 for bit in range(4)]
    forced = forced_lines(windows, step) if len(windows) else []
    return "\n".join([
        spice.deck_head("* moisa detector trip behind the divider", env).rstrip(),
        ".include %s" % (spice.ROOT / "spice" / "divider.sp"),
        "vdd vdd 0 pwl(0 0 100p {vdd})",
        reference or loop.reference_source(rises, stop),
        "vclk clk_drive 0 %s" % ring_levels(steps, stop, n),
        "rclk clk_drive clk_src {%g*rfac}" % ringclock.SOURCE_OHMS,
        "xtap vdd 0 vdd clk_src clk dco_tap",
        "cclk clk 0 {cwire*cfac}",
        "vrelease div_rst_n 0 pwl(0 0 %.6gp 0 %.6gp {vdd})" % ((release + 30e-12) * 1e12,
                                                             (release + 40e-12) * 1e12),
    ] + ["vp%d p%d 0 %s" % (bit, bit, "{vdd}" if level else "0") for bit, level in enumerate(bits)] + [
        "xdiv vdd 0 clk div_rst_n p0 p1 p2 p3 div divider",
        "xpfd vdd 0 ref div div_rst_n up dn pfd",
        "cup up 0 {0.5f*cfac}",
        "cdn dn 0 {0.5f*cfac}",
        # the multiplexer also hangs on the reference, in its oscillator leg as in TRACK
        "xtap_mux vdd 0 vdd clk_src osc_out dco_tap",
        "cosc_out osc_out 0 {cwire*cfac}",
        "vsel sel_ref 0 0",
        "vforce force_dco 0 0",
        "xmux vdd 0 osc_out ref sel_ref force_dco mux_out clkmux",
        "xbuf vdd 0 mux_out core_clk outbuf",
        "ccore core_clk 0 {30f*cfac}",
    ] + forced + [
        ".tran 2p %.6gn 0 2p" % (stop * 1e9),
        ".options method=trap minbreak=%g rshunt=1e8" % MINBREAK,
        ".control",
        "save v(ref) v(div) v(up) v(dn) v(ref_src)",
    ] + list(control or ["run"]) + [
        "wrdata %s v(ref) v(div) v(up) v(dn) v(ref_src)" % output,
        "echo moisa-done",
        ".endc",
        ".end",
    ]) + "\n"


def read_sweep(path, vdd):
    """Edges of a sweep run, and for each reference edge with a divided edge within half a
    period: the time error at the pins and the sign sampled at the next reference edge (+1 up,
    -1 dn, 0 when up and dn are not clean complements)."""
    t, (ref, div, up, dn, source) = spice.read_wrdata(path, 5)
    ref_edges = measure.crossings(t, ref, vdd / 2)
    div_edges = measure.crossings(t, div, vdd / 2)
    errors, signs, paired = [], [], []
    for k in range(len(ref_edges) - 1):
        nearby = div_edges[np.abs(div_edges - ref_edges[k]) < loop.REF_PERIOD / 2]
        if not nearby.size:
            continue
        sample = ref_edges[k + 1]
        high, low = np.interp(sample, t, up) / vdd, np.interp(sample, t, dn) / vdd
        errors.append(nearby[0] - ref_edges[k])
        paired.append((ref_edges[k], nearby[0]))
        signs.append(1 if high > 0.8 and low < 0.2 else -1 if high < 0.2 and low > 0.8 else 0)
    return {"t": t, "ref_edges": ref_edges, "div_edges": div_edges,
            "source_edges": measure.crossings(t, source, vdd / 2),
            "errors": np.array(errors), "signs": np.array(signs, dtype=int),
            "paired": np.array(paired).reshape(-1, 2)}


def probe_trips(errors, signs, lead=CONDITION_S / 2):
    """Trip after an up and trip after a dn of a run of (condition, probe) pairs, each as
    (trip, (low, high)).

    The condition's sign sets the detector's memory for the probe after it, and a pair counts
    only where its condition lies at least `lead` beyond the probe on the side of that sign.
    Each trip lies between the highest measured error on its low side and the lowest on its
    high side, so the pairs may come in any order, and probes that contradict each other fail.
    """
    errors, signs = np.asarray(errors, dtype=float), np.asarray(signs)
    if errors.ndim != 1 or errors.size != signs.size or errors.size < 4 or errors.size % 2:
        raise ValueError("the probes need one sign for each error of two or more whole pairs")
    if not np.all(np.isfinite(errors)):
        raise ValueError("a probe's error is not finite")
    if np.any((signs != 1) & (signs != -1)):
        raise ValueError("the detector gave an unclear sign among the probes")
    conditions, memory, errors, signs = errors[0::2], signs[0::2], errors[1::2], signs[1::2]
    kept = (conditions - errors) * memory >= lead
    trips = []
    for name, own in (("falling", 1), ("rising", -1)):
        probed = kept & (memory == own)
        above, below = errors[probed & (signs > 0)], errors[probed & (signs < 0)]
        if not above.size or not below.size:
            raise ValueError("the %s trip was probed on one side only (%d above, %d below)"
                             % (name, above.size, below.size))
        low, high = below.max(), above.min()
        if low >= high:
            raise ValueError("the %s probes disagree: %.4f ps lies below the trip and %.4f ps above"
                             % (name, low * 1e12, high * 1e12))
        trips.append((0.5 * (low + high), (float(low), float(high))))
    return tuple(trips)


def read_probes(path, vdd):
    """Compares of a probe run: the time error at the pins of every reference edge after the
    release, its sign read SIGN_DELAY and STOP_AFTER after its divided edge, where the probe run
    pauses and its control reads it (+1 up, -1 dn, 0 when up and dn stand within SIGN_BALANCE of
    the supply), the source edge and the paired edges."""
    t, (ref, div, up, dn, source) = spice.read_wrdata(path, 5)
    ref_edges = measure.crossings(t, ref, vdd / 2)
    div_edges = measure.crossings(t, div, vdd / 2)
    source_edges = measure.crossings(t, source, vdd / 2)
    if ref_edges.size != source_edges.size:
        raise spice.SimulationError("%s has %d reference edges for %d source edges"
                                    % (path, ref_edges.size, source_edges.size))

    def balance(moment):
        return (np.interp(moment, t, up) - np.interp(moment, t, dn)) / vdd

    errors, signs, sources, paired = [], [], [], []
    for k in range(1, ref_edges.size):
        nearby = div_edges[np.abs(div_edges - ref_edges[k]) < loop.REF_PERIOD / 2]
        if not nearby.size or ref_edges[k] + SIGN_DELAY > t[-1]:
            raise spice.SimulationError("%s: the compare at %.4f ns has no divided edge or no sign"
                                        % (path, ref_edges[k] * 1e9))
        # a probe a few fs from its trip can still turn 20 ps after SIGN_DELAY (tt, 2.0901 ps),
        # so the sign is read where the control read it
        reading = balance(min(nearby[0] + SIGN_DELAY + STOP_AFTER, t[-1]))
        signs.append(1 if reading >= SIGN_BALANCE else -1 if reading <= -SIGN_BALANCE else 0)
        settled = abs(reading) >= SETTLED and k + 1 < ref_edges.size
        if settled and balance(ref_edges[k + 1]) * np.sign(reading) < SETTLED:
            raise spice.SimulationError("%s: the sign of the compare at %.4f ns changed before the "
                                        "next reference edge" % (path, ref_edges[k] * 1e9))
        errors.append(nearby[0] - ref_edges[k])
        sources.append(source_edges[k])
        paired.append((ref_edges[k], nearby[0]))
    return {"t": t, "errors": np.array(errors), "signs": np.array(signs, dtype=int),
            "sources": np.array(sources), "paired": np.array(paired).reshape(-1, 2)}


def probe_plan(first, delay, count=2 * PAIRS):
    """Divided edges of a probe run, the earliest start of each reference edge at its source,
    and a window over each compare that holds every error in ERROR_RANGE."""
    divided = first + loop.REF_PERIOD * np.arange(count)
    low, high = ERROR_RANGE
    early = loop.compare_windows(divided - high, divided, WINDOW_MARGIN)
    late = loop.compare_windows(divided - low, divided, WINDOW_MARGIN)
    windows = [(a[0], b[1]) for a, b in zip(early, late)]
    return divided, divided - high - delay - loop.REF_EDGE, windows


def _number(value):
    return "%.9e" % value


def probe_control(env, first, delay, count):
    """Reference source and control lines of a probe run: after each probe the run pauses,
    reads the signs of the pair, narrows the bracket of the trip that the condition selected
    and moves the next pair's reference edges."""
    vdd, edge, half = env["vdd"], loop.REF_EDGE, loop.REF_PERIOD / 2
    divided, earliest, _ = probe_plan(first, delay, count)
    planned = [TRIP_GUESS + CONDITION_S, TRIP_GUESS]
    corners = [(0.0, 0.0), (RELEASE - edge / 2, 0.0), (RELEASE + edge / 2, vdd),
               (RELEASE + half - edge / 2, vdd), (RELEASE + half + edge / 2, 0.0)]
    rise_index = []
    for k in range(count):
        rise = divided[k] - planned[k % 2] - delay
        # the fixed corner ahead of each edge makes ngspice take the moved corners as breakpoints
        corners.append((earliest[k] - 1e-12, 0.0))
        rise_index.append(2 * len(corners))
        corners += [(rise - edge / 2, 0.0), (rise + edge / 2, vdd),
                    (rise + half - edge / 2, vdd), (rise + half + edge / 2, 0.0)]
    reference = "vref ref_src 0 pwl(%s)\n%s" % (
        " ".join("%.4fp %.6g" % (moment * 1e12, level) for moment, level in corners),
        loop.buffer("ref_src", "ref", "ref"))

    flat = [value for corner in corners for value in corner]
    lines = ["set numdgt=10", "let corners = vector(%d)" % len(flat)]
    lines += ["let corners[%d] = %s" % (index, _number(value)) for index, value in enumerate(flat)]
    lines += ["let going = 1", "let phase = 1", "let prog = %s" % _number(TRIP_GUESS),
              "let flo = -1", "let fhi = 1", "let rlo = -1", "let rhi = 1",
              "let fstep = %s" % _number(EXPAND_S), "let rstep = %s" % _number(HYSTERESIS_EXPAND_S),
              "let fshift = 0", "let rshift = 0"]

    def sign_of(name, up, dn):
        margin = "%.6g" % (SIGN_BALANCE * vdd)
        return ["let %s = 0" % name,
                "if %s - %s > %s" % (up, dn, margin), "let %s = 1" % name, "end",
                "if %s - %s < -%s" % (up, dn, margin), "let %s = -1" % name, "end"]

    def bracket(side):
        low, high = side + "lo", side + "hi"
        return ["if sign > 0.5", "if err < %s" % high, "let %s = err" % high, "end", "end",
                "if sign < -0.5", "if err > %s" % low, "let %s = err" % low, "end", "end"]

    def widen(side, start):
        low, high, step = side + "lo", side + "hi", side + "step"
        return ["if %s < 0.5" % high,
                "if %s > -0.5" % low,
                "let target = (%s + %s) / 2" % (low, high),
                "else",
                "let target = %s - %s" % (high, step),
                "let %s = 2 * %s" % (step, step),
                "end",
                "else",
                "if %s > -0.5" % low,
                "let target = %s + %s" % (low, step),
                "let %s = 2 * %s" % (step, step),
                "else",
                "let target = %s" % start,
                "end",
                "end"]

    def clamp(name):
        return ["if %s > %s" % (name, _number(ERROR_RANGE[1])), "let %s = %s" % (name, _number(ERROR_RANGE[1])), "end",
                "if %s < %s" % (name, _number(ERROR_RANGE[0])), "let %s = %s" % (name, _number(ERROR_RANGE[0])), "end"]

    def place(k, name):
        rise = rise_index[k]
        return ["let rise = %s - %s" % (_number(divided[k] - delay), name),
                "let corners[%d] = rise - %s" % (rise, _number(edge / 2)),
                "let corners[%d] = rise + %s" % (rise + 2, _number(edge / 2)),
                "let corners[%d] = rise + %s" % (rise + 4, _number(half - edge / 2)),
                "let corners[%d] = rise + %s" % (rise + 6, _number(half + edge / 2))]

    def beyond(held, towards):
        # A condition 1 ps beyond a probe that lies below the trip after a dn comes out dn after
        # a turned probe (ff_cold), so it is kept 1 ps beyond the nearest probe that held.
        sentinel = "fhi < 0.5" if towards == ">" else "rlo > -0.5"
        shift = "+" if towards == ">" else "-"
        return ["if %s" % sentinel,
                "if %s %s %s %s lead" % (held, shift, _number(CONDITION_S), towards),
                "let lead = %s %s %s" % (held, shift, _number(CONDITION_S)),
                "end", "end"]

    resolution = _number(RESOLUTION_S)
    for pair in range(count // 2):
        condition, probe = 2 * pair, 2 * pair + 1
        start = _number(divided[probe] - 60e-12)
        lines += ["if going > 0.5",
                  "stop when time > %s" % _number(divided[probe] + SIGN_DELAY + STOP_AFTER),
                  "run" if pair == 0 else "resume",
                  "delete all",
                  # a measure keeps seven digits, which rounds edge times past 10 ns to 10 fs, so
                  # the error is measured as one interval
                  "meas tran err%d trig v(ref) val=%.6g td=%s rise=1 targ v(div) val=%.6g td=%s rise=1"
                  % (probe, vdd / 2, start, vdd / 2, start),
                  "meas tran up%d find v(up) at=%s" % (condition, _number(divided[condition] + SIGN_DELAY)),
                  "meas tran dn%d find v(dn) at=%s" % (condition, _number(divided[condition] + SIGN_DELAY)),
                  "let err = err%d" % probe,
                  "let upv = v(up)[length(time) - 1]",
                  "let dnv = v(dn)[length(time) - 1]"]
        lines += sign_of("memory", "up%d" % condition, "dn%d" % condition) + sign_of("sign", "upv", "dnv")
        lines += ["if phase > 0.5", "let fshift = err - prog", "else", "let rshift = err - prog", "end",
                  "if memory * phase > 0.5",
                  "if phase > 0.5"] + bracket("f") + ["else"] + bracket("r") + ["end",
                  "end",
                  "if abs(sign * memory) < 0.5", "let going = 0", "end",
                  "if phase > 0.5", "if fhi - flo < %s" % resolution, "let phase = -1", "end", "end",
                  "if phase < -0.5", "if rhi - rlo < %s" % resolution, "let going = 0", "end", "end",
                  "print memory sign err prog flo fhi rlo rhi"]
        if probe + 1 < count:
            lines += ["if going > 0.5",
                      "if phase > 0.5"] + widen("f", _number(TRIP_GUESS)) + [
                      "let prog = target - fshift",
                      "let lead = target + %s" % _number(CONDITION_S)] + beyond("fhi", ">") + [
                      "else"] + widen("r", "(flo + fhi) / 2 + %s" % _number(HYSTERESIS_GUESS)) + [
                      "let prog = target - rshift",
                      "let lead = target - %s" % _number(CONDITION_S)] + beyond("rlo", "<") + [
                      "end"] + clamp("prog") + clamp("lead") + place(probe + 1, "lead") + place(probe + 2, "prog") + [
                      "alter @vref[pwl] = corners",
                      "end"]
        lines.append("end")
    return reference, lines


def characterise(env, folder, step=WINDOW_STEP, nice=0):
    """Trip offset and hysteresis (s) of the detector in the loop's own context.

    A short run at the nominal reference gives the first divided edge after the release and the
    reference buffer's delay. One probe run then bisects the trip after an up and then the trip
    after a dn, on a time step of at most `step` over each compare. Every probe follows a
    condition CONDITION_S beyond it on its own side, and the run pauses after each probe to
    place the next pair. The offset is the trips' middle and the hysteresis their distance. The
    result also holds the widest final bracket in programmed (step) and in measured errors
    (resolution), the largest change of a probe's placement against the probe before it in its
    direction within 0.1 ps, and the largest time step taken inside a window.
    """
    folder.mkdir(parents=True, exist_ok=True)
    vdd = env["vdd"]
    nominal = [RELEASE + k * loop.REF_PERIOD for k in range(2)]
    spice.run(trip_deck(env, nominal, nominal[-1] + 0.3e-9, "base"), folder, "base", ["base"], nice=nice)
    base = read_sweep(folder / "base", vdd)
    divided = base["div_edges"][base["div_edges"] > RELEASE + loop.REF_PERIOD / 2]
    if divided.size < 1 or base["ref_edges"].size != base["source_edges"].size or base["ref_edges"].size < 2:
        raise spice.SimulationError("the detector's base run gave %d divided edges" % divided.size)
    delay = float(np.median(base["ref_edges"] - base["source_edges"]))
    first = divided[0]

    count = 2 * PAIRS
    planned, _, windows = probe_plan(first, delay, count)
    reference, control = probe_control(env, first, delay, count)
    stop = planned[-1] + SIGN_DELAY + 0.1e-9
    deck = trip_deck(env, [RELEASE], stop, "probes", windows, step, reference=reference, control=control)
    spice.run(deck, folder, "probes", ["probes"], nice=nice, resumed=True)
    run = read_probes(folder / "probes", vdd)
    measured, signs = run["errors"], run["signs"]
    if measured.size % 2:
        measured, signs = measured[:-1], signs[:-1]
    largest = check_windows(run["t"], run["paired"], windows[:run["errors"].size], step)
    programmed = planned[:measured.size] - delay - run["sources"][:measured.size]
    placement = measured - programmed
    if np.max(np.abs(placement)) > PLACEMENT_S:
        raise spice.SimulationError("the probe run placed its errors %.2f ps off"
                                    % (np.max(np.abs(placement)) * 1e12))
    (after_up, (up_low, up_high)), (after_dn, (dn_low, dn_high)) = probe_trips(measured, signs)
    widths = [up_high - up_low, dn_high - dn_low]
    if max(widths) > 2 * RESOLUTION_S:
        raise spice.SimulationError("the probes bracketed the trips to %.1f and %.1f fs in %d compares"
                                    % (widths[0] * 1e15, widths[1] * 1e15, measured.size))
    steps = [abs(programmed[np.flatnonzero(measured == high)[0]] - programmed[np.flatnonzero(measured == low)[0]])
             for low, high in ((up_low, up_high), (dn_low, dn_high))]
    return Trip(0.5 * (after_up + after_dn), after_dn - after_up, after_up, after_dn, max(steps),
                placement_scatter(measured, placement, signs), largest, max(widths))


def placement_scatter(measured, placement, signs, near=0.1e-12):
    """Largest change of placement (measured less programmed error) between a probe and the
    probe before it that its condition's sign sent the same way, where the two lie within `near`
    of each other."""
    memory, probes = np.asarray(signs)[0::2], np.arange(1, len(measured), 2)
    largest = 0.0
    for own in (1, -1):
        chosen = probes[memory[:probes.size] == own]
        for before, after in zip(chosen[:-1], chosen[1:]):
            if abs(measured[after] - measured[before]) < near:
                largest = max(largest, abs(placement[after] - placement[before]))
    return float(largest)


def check_windows(t, edges, windows, step):
    """Largest time step inside the windows; a compare's edge outside them, or a step there
    above `step`, fails the run."""
    outside = loop.outside_windows(np.ravel(edges), windows)
    if outside.size:
        raise spice.SimulationError("a compare edge at %.4f ns lies outside the forced windows"
                                    % (outside[0] * 1e9))
    largest = loop.largest_step(t, windows)
    if largest > step * (1 + 1e-3):
        raise spice.SimulationError("the time step reached %.3f ps inside a forced window"
                                    % (largest * 1e12))
    return largest

