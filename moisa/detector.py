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
# The trip sits a few ps off behind the divider, so a wide sweep brackets it and finer ones
# resolve it. The first round's 3 ps step is far coarser than the hysteresis, so a falling
# sweep alone brackets the trip there, and the next round is centred half of HYSTERESIS_MAX
# above it, as the rising trip lies above the falling one. A trip reached in 3 ps steps lay up
# to 0.3 ps below the one reached in 1 ps steps at ss_hot, so the second round spans 4 ps each
# side. Each later sweep is centred on its own direction's trip, with its span covering half
# the step before and margin. The model's limit cycle moves by about four compares for 0.1 ps
# of hysteresis, so the last step is 0.032 ps. On the forced step the measured errors scatter
# by under 0.01 ps about where they were placed, so the last span holds half the step before
# with 0.03 ps to spare.
HYSTERESIS_MAX = 1.5e-12
CONDITION_S = 1e-12
ROUNDS = ((6e-12, 5, ("falling",)), (4e-12, 9, ("falling", "rising")),
          (0.8e-12, 9, ("falling", "rising")), (0.13e-12, 9, ("falling", "rising")))
PLACEMENT_S = 1e-12
# where the sweep's divided edges are taken to lie around their planned place, for the windows
WINDOW_MARGIN = 2e-12

Trip = namedtuple("Trip", "offset hysteresis after_up after_dn step scatter window_step")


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


def trip_deck(env, rises, stop, output, windows=(), step=WINDOW_STEP, n=N):
    """Detector between the loop's reference buffer and the divider, as in the loop deck.

    The divider counts a steady clock of n times the reference through the oscillator's tap,
    released at the first reference edge, so its divided edges repeat every reference period and
    the reference edges set the time errors.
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
        loop.reference_source(rises, stop),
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
        "run",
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


def sweep_trip(errors, signs, falling):
    """Trip of a monotone sweep of time errors, and its bracket: the middle of the compare
    where the sign first differs from the sweep's own (up on a falling sweep, dn on a rising
    one) and the compare before it. Later compares follow the other decision, and near the
    trip the measured errors scatter a little about where they were placed, so only that pair
    counts and it may come out in either order."""
    errors, signs = np.asarray(errors, dtype=float), np.asarray(signs)
    if errors.ndim != 1 or errors.size != signs.size or errors.size < 2:
        raise ValueError("a sweep needs one sign for each of two or more time errors")
    if not np.all(np.isfinite(errors)):
        raise ValueError("a sweep's errors must be finite")
    own = 1 if falling else -1
    if np.any((signs != 1) & (signs != -1)):
        raise ValueError("the detector gave an unclear sign in the sweep")
    if signs[0] != own:
        raise ValueError("the sweep starts on the far side of its trip, at %.3g s" % errors[0])
    turned = np.flatnonzero(signs != own)
    if not turned.size:
        raise ValueError("the sweep from %.3g to %.3g s never changes sign" % (errors[0], errors[-1]))
    pair = errors[turned[0] - 1:turned[0] + 1]
    return float(np.mean(pair)), (float(pair.min()), float(pair.max()))


def sweep_windows(rises, first, delay, margin=WINDOW_MARGIN):
    """Windows over each compare of a sweep whose reference source rises at rises[1:] and
    whose divided edges repeat every reference period from first."""
    references = np.asarray(rises[1:], dtype=float) + delay
    divided = first + loop.REF_PERIOD * np.arange(references.size)
    return loop.compare_windows(references, divided, margin)


def characterise(env, folder, rounds=None, step=WINDOW_STEP, late_from=None, nice=5):
    """Trip offset and hysteresis (s) of the detector in the loop's own context.

    Each round runs a falling and a rising sweep of time errors, the trip after an up coming
    from the falling one and the trip after a dn from the rising one; the offset is their
    middle and the hysteresis their distance. A short run at the nominal reference gives the
    first divided edge after the release and the reference buffer's delay, and each sweep
    places its reference edges against it, with a time step of at most `step` over each
    compare. With a queue as rounds, each round's (index, offset, hysteresis, bracket) is put
    there as soon as it is known; rounds from late_from on run at the given niceness. The
    result also holds the trips after an up and after a dn, the last round's widest bracket,
    the largest scatter of its measured errors about their placement, and the largest time
    step taken inside a window.
    """
    folder.mkdir(parents=True, exist_ok=True)
    vdd = env["vdd"]
    nominal = [RELEASE + k * loop.REF_PERIOD for k in range(2)]
    # the base run only places the sweeps, which read their own errors on forced points
    spice.run(trip_deck(env, nominal, nominal[-1] + 0.3e-9, "base"), folder, "base", ["base"])
    base = read_sweep(folder / "base", vdd)
    divided = base["div_edges"][base["div_edges"] > RELEASE + loop.REF_PERIOD / 2]
    if divided.size < 1 or base["ref_edges"].size != base["source_edges"].size or base["ref_edges"].size < 2:
        raise spice.SimulationError("the detector's base run gave %d divided edges" % divided.size)
    delay = float(np.median(base["ref_edges"] - base["source_edges"]))
    first = divided[0]

    centres, shifts, trips = {"falling": 0.0, "rising": 0.0}, {}, {}
    bracket, scatter, largest = None, 0.0, 0.0
    for index, (span, points, directions) in enumerate(ROUNDS):
        # the measured less the programmed error of the round before is taken off, so that
        # the points land where they are meant to
        ramps = {name: np.linspace(span, -span, points) * (1 if name == "falling" else -1)
                 + centres[name] - shifts.get(name, 0.0) for name in directions}
        jobs, windows = [], {}
        for name, errors in ramps.items():
            # A narrow sweep starts with a compare CONDITION_S beyond its own end, which leaves
            # the detector's memory on the sweep's side whatever came before; one more edge
            # after the last point samples that point's sign.
            lead = []
            if span < CONDITION_S:
                lead = [errors[0] + (CONDITION_S if name == "falling" else -CONDITION_S)]
            rises = [RELEASE] + [first + k * loop.REF_PERIOD - error - delay
                                 for k, error in enumerate(lead + list(errors) + [0.0])]
            label = "%s%d" % (name, index)
            windows[name] = sweep_windows(rises, first, delay)
            jobs.append((trip_deck(env, rises, rises[-1] + 0.3e-9, label, windows[name], step),
                         folder, label, [label]))
        late = late_from is not None and index >= late_from
        spice.run_many(jobs, 2, nice=nice if late else 0)
        widths = []
        for name, errors in ramps.items():
            label = "%s%d" % (name, index)
            sweep = read_sweep(folder / label, vdd)
            measured, signs = sweep["errors"], sweep["signs"]
            if measured.size < points:
                raise spice.SimulationError("the %s sweep compared %d of %d edges"
                                            % (name, measured.size, points))
            measured, signs = measured[-points:], signs[-points:]
            largest = max(largest, check_windows(sweep["t"], sweep["paired"][-points:], windows[name], step))
            placement = measured - errors
            if np.max(np.abs(placement)) > PLACEMENT_S:
                raise spice.SimulationError("the %s sweep placed its errors %.2f ps off"
                                            % (name, np.max(np.abs(placement)) * 1e12))
            trips[name], (low, high) = sweep_trip(measured, signs, name == "falling")
            shifts[name] = float(np.median(placement))
            scatter = float(np.max(np.abs(placement - shifts[name])))
            widths.append(high - low)
        bracket = max(widths)
        if "rising" not in ramps:
            centres = {name: trips["falling"] + HYSTERESIS_MAX / 2 for name in centres}
            shifts["rising"] = shifts["falling"]
            continue
        centres = dict(trips)
        offset = 0.5 * (trips["falling"] + trips["rising"])
        if rounds is not None:
            rounds.put((index, offset, trips["rising"] - trips["falling"], bracket))
    return Trip(offset, trips["rising"] - trips["falling"], trips["falling"], trips["rising"],
                bracket, scatter, largest)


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

