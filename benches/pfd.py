import os
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from functools import partial
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from moisa import spice
from moisa.measure import crossings

PERIOD = 4e-9
START = 1e-9
EDGE = 20e-12
RELEASE = 0.15e-9
FULL_SWEEP_PS = [-500, -200, -100, -50, -30, -20, -10, -5, -3, -2, -1.5, -1, -0.7, -0.4, -0.2, 0,
                 0.2, 0.4, 0.7, 1, 1.5, 2, 3, 5, 10, 20, 30, 50, 100, 200, 500]
# The points within 3 ps hold the trip and the nearest judged decisions on both sides at every
# corner, and the far ones would show a swapped sign. CI runs them once falling and once
# rising, because the detector keeps its last sign for about half a ps either way, so each
# point next to the unjudged band is reached once from the far side. make pfd-sweep runs
# FULL_SWEEP_PS in a random order.
SWEEP_PS = [-500, -50, -3, -2, -1.5, -1, -0.7, -0.4, -0.2, 0, 0.2, 0.4, 0.7, 1, 1.5, 2, 3, 50, 500]
FREQUENCY_CYCLES = 32
FREQUENCY_OFFSET = 0.05
# first compared edge after a restart: name, time error, and the error of the edges before it
RESTARTS = (("reset_late", 5e-12, -20e-12), ("reset_early", -5e-12, 20e-12),
            ("reset_late_far", 150e-12, -20e-12), ("reset_early_far", -150e-12, 20e-12))
# decisions closer to the trip offset than this are not judged
WINDOW = 1e-12
# The sign flop resolves time errors of a fraction of a ps, and a step locked to the sources'
# corners biases the edges it reads, so every compared edge gets forced points at
# spice.window_step() from 15 ps before it at its source to 50 ps after, by when the sign flop
# has decided at ss_hot. Outside them nothing is read or decided, and the maximum step is
# STEP_PS. At ff_cold a 4 ps step stalls the drivers on the supply ramp and on every other
# source edge, so these get points every SOURCE_STEP, the old maximum step.
EDGE_WINDOW = (-15e-12, 50e-12)
SUPPLY_RAMP = 150e-12
SOURCE_STEP = 2e-12
# A step above about 4 ps stalls a driver some 60 ps after its source edge (tt, schematic),
# so each source edge gets a breakpoint every GUARD_STEP up to GUARD_TAIL after it, and the
# quiet rest of the cycle runs at STEP_PS.
GUARD_TAIL = 190e-12
GUARD_STEP = 5e-12
STEP_PS = 40.0
# a run that stalls all the same is repeated at the old maximum step
FALLBACK_STEP_PS = 4.0


def levels(steps, stop):
    """PWL with 20 ps edges through (time, level) steps, starting low. Steps whose edge would
    end after `stop` are left out, so that the points keep rising in time."""
    points, level = ["0 0"], 0
    for time, new in sorted(steps):
        if time + EDGE / 2 >= stop:
            break
        if new != level:
            points += ["%.6g %s" % (time - EDGE / 2, "{vdd}" if level else "0"),
                       "%.6g %s" % (time + EDGE / 2, "{vdd}" if new else "0")]
            level = new
    points.append("%.6g %s" % (stop, "{vdd}" if level else "0"))
    return "pwl(%s)" % " ".join(points)


def clock(rises, stop):
    return levels([(t, 1) for t in rises] + [(t + PERIOD / 2, 0) for t in rises], stop)


def end(stop, step_ps=STEP_PS):
    """Stop time of a run, a fraction of a step past `stop`. The steps after a source edge
    fall on a grid of round times, and a run that ends on it can be left a last step of
    almost nothing, which fails to converge."""
    return stop + 0.37e-12 * step_ps


def source_windows(ref_rises, div_rises, reset_steps, stop):
    """Windows over the compared edges, and over the supply ramp and the other source edges."""
    compared = [edge for edge in list(ref_rises) + list(div_rises) if edge < stop]
    others = [edge + PERIOD / 2 for edge in compared] + [time for time, _ in reset_steps]
    spans = [[(edge + EDGE_WINDOW[0], min(edge + EDGE_WINDOW[1], stop)) for edge in edges
              if edge + EDGE_WINDOW[0] < stop] for edges in (compared, others)]
    return spans[0], [(0.0, SUPPLY_RAMP)] + spans[1]


def guard_points(edges, windows, stop):
    """Times every GUARD_STEP from the end of each edge's window to GUARD_TAIL after it,
    leaving out those within a step of a finer window."""
    times = []
    for edge in sorted(edges):
        moment = max(edge + EDGE_WINDOW[1], times[-1] + GUARD_STEP if times else 0.0)
        while moment <= min(edge + GUARD_TAIL, stop):
            times.append(moment)
            moment += GUARD_STEP
    return [moment for moment in times
            if not any(start - step < moment < end + step for start, end, step in windows)]


def corner_source(times, name):
    """Source lines with a PWL corner, and so a breakpoint, at each time."""
    if not times:
        return []
    corners = " ".join("%.4fp %s" % (moment * 1e12, "1m" if index % 2 else "0")
                       for index, moment in enumerate(sorted(times)))
    return ["%s %s_node 0 pwl(0 0 %s)" % (name, name, corners), "r%s %s_node 0 1g" % (name[1:], name)]


def deck(env, title, ref_rises, div_rises, reset_steps, stop, data, step_ps=STEP_PS):
    compared, others = source_windows(ref_rises, div_rises, reset_steps, stop)
    window_step = spice.window_step()
    edges = [edge for edge in list(ref_rises) + list(div_rises) if edge < stop]
    edges += [edge + PERIOD / 2 for edge in edges] + [time for time, _ in reset_steps]
    edges.append(SUPPLY_RAMP - EDGE_WINDOW[1])
    fine = ([(start, end, window_step) for start, end in compared]
            + [(start, end, SOURCE_STEP) for start, end in others])
    guard = guard_points(edges, fine, stop)
    forced = "\n".join(spice.forced_points(compared, window_step, name="vcompare")
                       + spice.forced_points(others, SOURCE_STEP, name="vsource")
                       + corner_source(guard, "vguard"))
    return spice.deck_head("* pfd bench, " + title, env) + """
.subckt driver vdd vss in out
Nmp1 mid in vdd vdd pmos_rvt l=20n nfin=3
Nmn1 mid in vss vss nmos_rvt l=20n nfin=3
Nmp2 out mid vdd vdd pmos_rvt l=20n nfin=3
Nmn2 out mid vss vss nmos_rvt l=20n nfin=3
Cw mid vss {cwire*cfac}
.ends driver

.subckt load vdd vss in
Nmp out in vdd vdd pmos_rvt l=20n nfin=2
Nmn out in vss vss nmos_rvt l=20n nfin=2
Cw out vss {cwire*cfac}
.ends load

Vdd vdd 0 pwl(0 0 100p {vdd})
Vref ref_src 0 %s
Vdiv div_src 0 %s
Vrst rst_src 0 %s
Xref vdd 0 ref_src ref driver
Xdiv vdd 0 div_src div driver
Xrst vdd 0 rst_src rst_n driver
Cref ref 0 {cwire*cfac}
Cdiv div 0 {cwire*cfac}
Xdut vdd 0 ref div rst_n up dn pfd
Xlup vdd 0 up load
Xldn vdd 0 dn load
%s

* without minbreak a pwl corner can stall the step at about 1e-24 s
.options method=trap minbreak=1e-15
.tran 0.5p %.9g 0 %gp
.control
save v(ref) v(div) v(up) v(dn)
run
wrdata %s v(ref) v(div) v(up) v(dn)
echo moisa-done
.endc
.end
""" % (clock(ref_rises, stop), clock(div_rises, stop), levels(reset_steps, stop), forced,
       end(stop, step_ps), step_ps, data)


def sweep_deck(env, errors, name, step_ps=STEP_PS):
    # the divider restarts one period after the release, then one error per cycle
    ref_rises = START + PERIOD * np.arange(len(errors) + 2)
    div_rises = ref_rises[1:len(errors) + 1] + np.asarray(errors)
    stop = ref_rises[-1] + 0.3e-9
    return deck(env, "phase sweep", ref_rises, div_rises, [(START + RELEASE, 1)], stop, name, step_ps)


def frequency_deck(env, ratio, name, step_ps=STEP_PS):
    ref_rises = START + PERIOD * np.arange(FREQUENCY_CYCLES + 2)
    div_rises = START + PERIOD + PERIOD / ratio * np.arange(int(FREQUENCY_CYCLES * ratio) + 1)
    stop = ref_rises[-1] + 0.3e-9
    return deck(env, "frequency offset", ref_rises, div_rises, [(START + RELEASE, 1)], stop, name, step_ps)


def reset_deck(env, before, after, name, step_ps=STEP_PS):
    # three cycles of the opposite sign, a divider restart, then one compared edge
    ref_rises = START + PERIOD * np.arange(8)
    div_rises = list(ref_rises[1:4] + before) + [ref_rises[6] + after]
    resets = [(START + RELEASE, 1), (ref_rises[4] + RELEASE, 0), (ref_rises[5] + RELEASE, 1)]
    stop = ref_rises[-1] + 0.3e-9
    return deck(env, "reset release", ref_rises, div_rises, resets, stop, name, step_ps)


def decisions(path, vdd):
    """Time error at the pins and the sampled outputs for every reference edge but the last."""
    time, (ref, div, up, dn) = spice.read_wrdata(path, 4)
    ref_edges = crossings(time, ref, vdd / 2, "rise")
    div_edges = crossings(time, div, vdd / 2, "rise")
    rows = []
    for k in range(len(ref_edges) - 1):
        nearby = div_edges[np.abs(div_edges - ref_edges[k]) < PERIOD / 2]
        error = nearby[0] - ref_edges[k] if nearby.size else np.nan
        sample = ref_edges[k + 1]
        rows.append((error, np.interp(sample, time, up) / vdd, np.interp(sample, time, dn) / vdd))
    return np.array(rows)


def decided(rows):
    """+1 for up, -1 for dn, 0 where the outputs are not clean complements."""
    up, dn = rows[:, 1], rows[:, 2]
    sign = np.zeros(len(rows))
    sign[(up > 0.8) & (dn < 0.2)] = 1
    sign[(up < 0.2) & (dn > 0.8)] = -1
    return sign


def judge(error, balance, sign, window=WINDOW):
    """Trip offset and wrong signs of a sweep, as (trip, wrong, worst).

    The trip is the zero crossing of balance (up minus dn) that leaves the fewest wrong
    signs, the one nearest zero on a tie. A decision at least window from the trip is wrong
    when its sign is not that of error minus trip; an unclean one (sign 0) is wrong too.
    worst is the largest distance from the trip of a wrong decision.
    """
    columns = [np.asarray(values, dtype=float) for values in (error, balance, sign)]
    if any(column.ndim != 1 or column.size != columns[0].size for column in columns):
        raise ValueError("error, balance and sign must be one-dimensional and of equal length")
    if not all(np.all(np.isfinite(column)) for column in columns):
        raise ValueError("the sweep contains NaN or infinite values")
    order = np.argsort(columns[0])
    error, balance, sign = (column[order] for column in columns)
    if np.any(np.diff(error) == 0):
        raise ValueError("the sweep repeats a time error")

    trips = []
    for k in np.flatnonzero(np.diff(np.sign(balance)) != 0):
        if balance[k] == 0:
            trips.append(error[k])
        elif balance[k + 1] != 0:
            trips.append(error[k] - balance[k] * (error[k + 1] - error[k]) / (balance[k + 1] - balance[k]))
    if not trips:
        raise ValueError("the detector output never changes sign over the sweep")

    best = None
    for trip in trips:
        judged = np.abs(error - trip) >= window
        wrong = judged & (sign != np.sign(error - trip))
        worst = float(np.max(np.abs(error[wrong] - trip))) if wrong.any() else 0.0
        key = (int(wrong.sum()), abs(trip))
        if best is None or key < best[0]:
            best = (key, float(trip), int(wrong.sum()), worst)
    return best[1:]


def run_deck(build, folder, name):
    """Run the deck that build(step_ps) writes at STEP_PS, and again at FALLBACK_STEP_PS if
    its step collapses. Returns True when the fallback was used."""
    try:
        spice.run(build(STEP_PS), folder, name, [name])
        return False
    except spice.SimulationError as error:
        if "timestep too small" not in str(error).lower():
            raise
    log = Path(folder) / (name + ".log")
    if log.is_file():
        log.replace(log.with_name(name + "_stalled.log"))
    spice.run(build(FALLBACK_STEP_PS), folder, name, [name])
    return True


def sweep_points():
    """Placed time errors (ps) of the sweep, the whole sweep where MOISA_PFD_SWEEP is full."""
    mode = os.environ.get("MOISA_PFD_SWEEP", "")
    if mode not in ("", "full"):
        raise spice.SimulationError("MOISA_PFD_SWEEP = %s is not full" % mode)
    return FULL_SWEEP_PS if mode == "full" else SWEEP_PS


def sweep_passes(points, shuffled):
    """Placed time errors (s) of the two sweep decks: the points shuffled and halved, or all
    of them falling and then all of them rising."""
    if shuffled:
        rng = np.random.default_rng(11)
        errors = np.array(points)[rng.permutation(len(points))] * 1e-12
        half = len(errors) // 2
        return errors[:half], errors[half:]
    return np.sort(points)[::-1] * 1e-12, np.sort(points) * 1e-12


def pass_trip(errors, signs):
    """Middle of the first two compares of a pass, in its own order, whose signs differ."""
    errors = np.asarray(errors, dtype=float)
    signs = np.asarray(signs, dtype=float)
    if errors.ndim != 1 or signs.shape != errors.shape or not np.all(np.isfinite(errors)):
        raise ValueError("a pass needs one finite error for each sign")
    if signs.size < 2 or signs[0] == 0:
        raise ValueError("a pass must start with a clean sign")
    turns = np.flatnonzero(signs != signs[0])
    if not turns.size:
        raise ValueError("the pass never changes sign")
    k = turns[0]
    return 0.5 * (errors[k - 1] + errors[k])


def cost(start):
    """CPU seconds of the bench and its simulations, and its wall minutes since `start`."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime
    return cpu, (time.monotonic() - start) / 60.0


def main():
    start = time.monotonic()
    env = spice.corner()
    vdd = env["vdd"]
    folder = env["dir"] / "pfd"
    try:
        points = sweep_points()
    except spice.SimulationError as error:
        print("pfd: %s" % error, file=sys.stderr)
        return 1
    full = points == FULL_SWEEP_PS
    passes = sweep_passes(points, full)
    # longest runs first, so that the pool stays full; the frequency offsets judge no row and
    # run with the whole sweep alone
    decks = {}
    if full:
        decks["fast"] = partial(frequency_deck, env, 1 + FREQUENCY_OFFSET, "fast")
        decks["slow"] = partial(frequency_deck, env, 1 - FREQUENCY_OFFSET, "slow")
    decks["sweep_b"] = partial(sweep_deck, env, passes[1], "sweep_b")
    decks["sweep_a"] = partial(sweep_deck, env, passes[0], "sweep_a")
    for name, after, before in RESTARTS:
        decks[name] = partial(reset_deck, env, before, after, name)
    try:
        with ThreadPoolExecutor(max_workers=spice.workers()) as pool:
            futures = {name: pool.submit(run_deck, build, folder, name) for name, build in decks.items()}
            fallback = [name for name, future in futures.items() if future.result()]
    except spice.SimulationError as error:
        print("pfd: %s" % error, file=sys.stderr)
        return 1
    if fallback:
        print("# repeated at %g ps outside the windows after a stall: %s"
              % (FALLBACK_STEP_PS, " ".join(fallback)))

    # phase sweep, and in CI the trips of the falling and the rising pass
    rows = [decisions(folder / name, vdd) for name in ("sweep_a", "sweep_b")]
    rows = [part[~np.isnan(part[:, 0])] for part in rows]
    pass_trips = None
    if not full:
        try:
            pass_trips = [pass_trip(part[:, 0], decided(part)) for part in rows]
        except ValueError as error:
            print("pfd: %s" % error, file=sys.stderr)
            return 1
    sweep = np.vstack(rows)
    placed = sum(len(errors) for errors in passes)
    if len(sweep) != placed:
        print("pfd: %d of %d sweep edges compared" % (len(sweep), placed), file=sys.stderr)
        return 1
    sweep = sweep[np.argsort(sweep[:, 0])]
    sign = decided(sweep)
    for row, decision in zip(sweep, sign):
        print("# error %8.2f ps  up %.3f  dn %.3f  sign %+d" % (row[0] * 1e12, row[1], row[2], decision))
    try:
        trip, sweep_errors, worst_wrong = judge(sweep[:, 0], sweep[:, 1] - sweep[:, 2], sign)
    except ValueError as error:
        print("pfd: %s" % error, file=sys.stderr)
        return 1

    # frequency offset, a fast divider must read dn and a slow one up
    right = {}
    for name, expected in (("fast", -1), ("slow", 1)) if full else ():
        signs = decided(decisions(folder / name, vdd))[1:]
        right[name] = 100.0 * np.mean(signs == expected)
        print("# %s: %s" % (name, "".join({1: "u", -1: "d", 0: "?"}[int(s)] for s in signs)))

    # first compared edge after a restart, which follows three edges of the other sign
    reset_errors = 0
    for name, after, _ in RESTARTS:
        expected = 1 if after > 0 else -1
        rows = decisions(folder / name, vdd)
        compared = np.flatnonzero(~np.isnan(rows[:, 0]))
        before, after = compared[compared < 6], compared[compared >= 6]
        if before.size != 3 or after.size != 1:
            print("pfd: %s compared %d and %d edges" % (name, before.size, after.size), file=sys.stderr)
            return 1
        reset_errors += int(decided(rows[before])[-1] != -expected)
        reset_errors += int(decided(rows[after])[0] != expected)

    print("sign_errors = %d" % (sweep_errors + reset_errors))
    print("sweep_errors = %d" % sweep_errors)
    print("sweep_points = %d" % len(sweep))
    print("worst_wrong_ps = %.3f" % (worst_wrong * 1e12))
    print("trip_offset_ps = %.3f" % (trip * 1e12))
    if pass_trips:
        print("trip_after_up_ps = %.3f" % (pass_trips[0] * 1e12))
        print("trip_after_dn_ps = %.3f" % (pass_trips[1] * 1e12))
    for name, figure in (("fast", "fast_dn_pct"), ("slow", "slow_up_pct")):
        if name in right:
            print("%s = %.1f" % (figure, right[name]))
    print("reset_errors = %d" % reset_errors)
    print("window_step_ps = %g" % (spice.window_step() * 1e12))
    print("fallback_runs = %d" % len(fallback))
    cpu_s, wall_min = cost(start)
    print("cpu_s = %.0f" % cpu_s)
    print("wall_min = %.2f" % wall_min)
    return 0


if __name__ == "__main__":
    sys.exit(main())
