import os
import random
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from moisa import dco, measure, ringclock, spice  # noqa: E402

DIVIDER = spice.ROOT / "spice" / "divider.sp"
RATIOS = range(16, 29)
LOW_GHZ = 2.5
SWEEP_GHZ = 7.0
TOP_MARGIN = 1.05
# a middle point only where the top lies this far above the sweep frequency
MIDDLE_GAP_GHZ = 2.0
POWER_RATIO = 24
# Each output edge leaves the counter in the state that reset loads, so every counted period
# starts alike, and the second shows that the first repeats.
OUTPUT_PERIODS = 2
# CI counts one output period after the release count. Both start from the state that reset
# loads, so a cell too slow for the input miscounts in the first of them already.
LEAN_OUTPUT_PERIODS = 1
STEPS_A_PERIOD = 50
MAX_STEP_PS = 2.0
# Now and then the step collapses on the clock source's node (tap_ring, 30 Ohm into the tap's
# 6 fF), so a run that stalls is repeated at this step. Only that run is repeated: the whole
# sweep stalled in 1 of 29 runs at tt, none of 25 at ss_hot and 6 of 29 at ff_cold (schematic).
FINE_STEP_PS = 1.0
# The second release lies 4 N + 11.37 periods after the first whatever the count length,
# because the early end of the first-edge spread comes from a release taken by the rising edge
# just after it (9.07 GHz, N 16 at tt), which a shift of 1 ps hands to the next edge.
SECOND_RELEASE = (4, 11.37)
PRESCALE = 32
SEED = 7
RELEASE_BEFORE = 40e-12
RELEASE_AFTER = 20e-12

# without minbreak a pwl corner can stall the step at about 1e-24 s
OPTIONS = ".options method=trap minbreak=1e-15\n"

BENCH_CELLS = """
.subckt bench_inv in out vdd vss nf=3
Npu out in vdd vdd pmos_rvt l=20n nfin={nf}
Npd out in vss vss nmos_rvt l=20n nfin={nf}
.ends bench_inv
"""


def clock_source(shape, period):
    # a pulse with the ring node's swing and edges stands in for the ring, and its first
    # falling edge near one period makes the tap's rising edges fall near whole periods
    lines = ringclock.tap_clock(shape, period, 0.5 * period, "clk", "tap")
    return "\n".join(lines + ["Cck clk 0 {cwire*cfac}"]) + "\n"


def pwl(times, levels):
    points = []
    for time, level in zip(times, levels):
        points.append("%.4gp %s" % (time * 1e12, level))
    return "pwl(" + " ".join(points) + ")"


def step_ps(period):
    return float(np.clip(period * 1e12 / STEPS_A_PERIOD, 1.0, MAX_STEP_PS))


def control(stop, vectors, output, step, uic=False):
    return (".control\n"
            "save %s\n"
            "tran %gp %.5gn 0 %gp%s\n"
            "wrdata %s %s\n"
            "echo moisa-done\n.endc\n.end\n" % (" ".join(vectors), step, stop * 1e9, step,
                                                  " uic" if uic else "", output, " ".join(vectors)))


def divider_case(env, shape, ghz, ratio, phase, second_reset, periods=None):
    """Deck with the divider held, released, run for `periods` output periods (OUTPUT_PERIODS
    by default), and optionally reset again."""
    periods = OUTPUT_PERIODS if periods is None else periods
    period = 1e-9 / ghz
    release = 400e-12 + phase * period
    edges = [release]
    stop = release + (ratio * (periods + 1) + 3) * period
    if second_reset:
        hold = stop
        release_again = release + (SECOND_RELEASE[0] * ratio + SECOND_RELEASE[1] + phase) * period
        stop = release_again + (2 * ratio + 3) * period
        edges += [hold, release_again]

    # rst_n starts low and toggles at each listed time, 20 ps ramps, through two inverters
    times, levels, state = [0.0], ["0"], "0"
    for time in edges:
        times += [time - 20e-12, time]
        levels += [state, "{vdd}" if state == "0" else "0"]
        state = levels[-1]
    bits = [(ratio - 16) >> k & 1 for k in range(4)]
    name = "div_%gg_n%d" % (ghz, ratio)
    deck = spice.deck_head("* divider %s, N %d, %g GHz" % (env["name"], ratio, ghz), env)
    deck += ".include %s\n" % DIVIDER
    deck += BENCH_CELLS
    deck += OPTIONS
    # power-up ramp from zero instead of an operating point, which floating dynamic nodes
    # make fail to converge at some corners
    deck += "Vdd vdd 0 pwl(0 0 50p {vdd})\nVdiv vdiv 0 pwl(0 0 50p {vdd})\n"
    deck += clock_source(shape, period)
    deck += "Vrst r0 0 %s\n" % pwl(times, levels)
    deck += "Xr1 r0 r1 vdd 0 bench_inv nf=3\nXr2 r1 rst_n vdd 0 bench_inv nf=3\n"
    deck += "Xdiv vdiv 0 clk rst_n %s div divider\n" % " ".join("vdd" if b else "0" for b in bits)
    # detector input stand-in
    deck += "Xload div divl vdd 0 bench_inv nf=3\nCdiv div 0 {cwire*cfac}\n"
    output = name + ".dat"
    vectors = ["v(clk)", "v(div)", "v(rst_n)", "i(vdiv)"]
    decks = [deck + control(stop, vectors, output, step, uic=True)
             for step in (step_ps(period), FINE_STEP_PS)]
    return dict(kind="divider", name=name, ghz=ghz, ratio=ratio, period=period, stop=stop,
                decks=decks, output=output, resets=len(edges), periods=periods)


def prescaler_case(env, shape, ghz, start):
    """Deck for the free-running prescaler from a supply ramp or from a random state."""
    period = 1e-9 / ghz
    stop = 300e-12 + (PRESCALE * (OUTPUT_PERIODS + 2)) * period
    name = "pre_%gg_%s" % (ghz, start)
    deck = spice.deck_head("* prescaler %s, %g GHz, %s" % (env["name"], ghz, start), env)
    deck += BENCH_CELLS + OPTIONS
    deck += "Vdd vdd 0 {vdd}\n"
    if start == "ramp":
        deck += "Vpre vpre 0 pwl(0 0 100p 0 300p {vdd})\n"
    else:
        deck += "Vpre vpre 0 {vdd}\n"
    deck += clock_source(shape, period)
    deck += "Xpre vpre 0 clk mon prescaler\n"
    deck += "Xload mon monl vdd 0 bench_inv nf=3\nCmon mon 0 {cwire*cfac}\n"
    if start == "random":
        generator = random.Random(SEED)
        nodes = ["%s%d" % (n, k) for k in range(1, 6) for n in ("x", "a", "b", "y", "z", "t")]
        deck += ".ic %s\n" % " ".join(
            "v(xpre.%s)=%g" % (n, env["vdd"] * (generator.random() < 0.5)) for n in nodes)
    output = name + ".dat"
    decks = [deck + control(stop, ["v(clk)", "v(mon)"], output, step, uic=start == "random")
             for step in (step_ps(period), FINE_STEP_PS)]
    return dict(kind="prescaler", name=name, ghz=ghz, period=period, stop=stop,
                decks=decks, output=output)


def run_case(case, folder):
    """Run a case at its own step, and again at FINE_STEP_PS if the step collapses.
    Returns True when the fine step was used."""
    coarse, fine = case["decks"]
    if coarse != fine:
        try:
            spice.run(coarse, folder, case["name"], [case["output"]])
            return False
        except spice.SimulationError as error:
            if "timestep too small" not in str(error).lower():
                raise
            # keep the stalled run's log beside the retry
            log = Path(folder) / (case["name"] + ".log")
            if log.is_file():
                log.replace(log.with_name(case["name"] + "_stalled.log"))
    spice.run(fine, folder, case["name"], [case["output"]])
    return True


def analyse_divider(case, folder, vdd):
    time, (clk, div, rst_n, current) = spice.read_wrdata(folder / case["output"], 4)
    level = vdd / 2
    clk_rise = measure.crossings(time, clk, level, "rise")
    clk_fall = measure.crossings(time, clk, level, "fall")
    div_rise = measure.crossings(time, div, level, "rise")
    div_fall = measure.crossings(time, div, level, "fall")
    rst_rise = measure.crossings(time, rst_n, level, "rise")
    rst_fall = measure.crossings(time, rst_n, level, "fall")
    period = case["period"]
    ratio = case["ratio"]
    result = dict(errors=0, first_errors=0, first_offsets=[], first_periods=[], held_errors=0)
    if rst_rise.size != (case["resets"] + 1) // 2:
        raise spice.SimulationError("%s: rst_n has %d rising edges" % (case["name"], rst_rise.size))

    # counts after the first release
    next_reset = rst_fall[0] if rst_fall.size else np.inf
    run = div_rise[(div_rise > rst_rise[0]) & (div_rise < next_reset)]
    if run.size >= 2:
        counts = measure.counts_between(clk_rise, run)
    else:
        counts = np.array([], dtype=int)
    periods = case.get("periods", OUTPUT_PERIODS)
    result["errors"] += int(np.sum(counts != ratio)) + max(0, periods - counts.size)
    result["counts"] = counts.tolist()
    result["delays"] = [rise - clk_fall[clk_fall < rise][-1] for rise in run]

    # first edge after each release, and no rising edge while held
    # the latch takes the release on a rising clk edge and the first counted edge is the
    # falling one after it, so div rises after the N-th falling edge from there. a release
    # close to a rising edge may be taken by either that edge or the next one.
    for index, release in enumerate(rst_rise):
        later = div_rise[div_rise > release]
        if later.size < 2:
            result["first_errors"] += 1
            continue
        before = clk_rise[clk_rise <= release]
        after = clk_rise[clk_rise > release]
        takers = list(after[:1])
        if before.size and release - before[-1] < RELEASE_AFTER:
            takers.append(before[-1])
        if after.size > 1 and after[0] - release < RELEASE_BEFORE:
            takers.append(after[1])
        counted = [int(np.sum((clk_fall > taker) & (clk_fall < later[0]))) for taker in takers]
        if ratio not in counted:
            result["first_errors"] += 1
        if measure.counts_between(clk_rise, later[:2])[0] != ratio:
            result["first_errors"] += 1
        result["first_offsets"].append(later[0] - release - ratio * period)
        result["first_periods"].append((later[0] - release) / period)
        held_from = 250e-12 if index == 0 else rst_fall[index - 1] + 100e-12
        result["held_errors"] += int(np.sum((div_rise > held_from) & (div_rise < release)))

    # levels between edges
    low_peak, high_dip = 0.0, vdd
    for rise in run[1:]:
        falls = div_fall[div_fall < rise]
        if falls.size:
            window = (time > falls[-1] + 20e-12) & (time < rise - 20e-12)
            if window.any():
                low_peak = max(low_peak, float(div[window].max()))
        after = div_fall[div_fall > rise]
        if after.size:
            window = (time > rise + 20e-12) & (time < after[0] - 20e-12)
            if window.any():
                high_dip = min(high_dip, float(div[window].min()))
    result["low_peak"] = low_peak
    result["high_dip"] = high_dip

    # supply power over whole output periods
    if run.size > periods:
        window = (time >= run[0]) & (time <= run[periods])
        charge = np.trapezoid(-current[window], time[window])
        result["power"] = vdd * charge / (run[periods] - run[0])
    return result


def analyse_prescaler(case, folder, vdd):
    time, (clk, mon) = spice.read_wrdata(folder / case["output"], 2)
    level = vdd / 2
    clk_rise = measure.crossings(time, clk, level, "rise")
    mon_rise = measure.crossings(time, mon, level, "rise")
    # the first output period may be short while the state settles
    settled = mon_rise[1:]
    counts = measure.counts_between(clk_rise, settled) if settled.size >= 2 else np.array([], int)
    errors = int(np.sum(counts != PRESCALE)) + max(0, OUTPUT_PERIODS - counts.size)
    worst = int(counts[np.argmax(np.abs(counts - PRESCALE))]) if counts.size else 0
    return dict(errors=errors, worst=worst, counts=counts.tolist())


def device_count(path, subckt):
    count, inside = 0, False
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = words[1] == subckt
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0] in "Nn":
            count += 1
        elif inside and words[0][0] in "Xx":
            count += device_count(spice.ROOT / "spice" / (words[-1] + ".sp"), words[-1])
    return count


def input_top(dco_ghz):
    """Highest input frequency of the sweep, TOP_MARGIN above the oscillator's top, in 10 MHz."""
    if not np.isfinite(dco_ghz) or dco_ghz <= 0:
        raise ValueError("oscillator top of %r GHz" % (dco_ghz,))
    return float(np.ceil(TOP_MARGIN * dco_ghz * 100) / 100)


def plan(top_ghz):
    """Divider cases (GHz, N, second reset) and prescaler cases (GHz, start) up to top_ghz.

    The full cross product of N and frequency takes too long, so every N runs at the top,
    where a slow cell fails first. The lower points, where a dynamic node leaks longest, run
    the end ratios, with a mixed one added above the sweep frequency.
    """
    if not top_ghz > LOW_GHZ:
        raise ValueError("top of %r GHz is not above %g GHz" % (top_ghz, LOW_GHZ))
    lower = [ghz for ghz in (LOW_GHZ, 4.0, SWEEP_GHZ) if ghz < top_ghz]
    if top_ghz - SWEEP_GHZ >= MIDDLE_GAP_GHZ:
        lower.append(round((SWEEP_GHZ + top_ghz) / 2, 2))

    cases = [(top_ghz, ratio, False) for ratio in RATIOS]
    for ghz in lower:
        if ghz == SWEEP_GHZ:
            cases += [(ghz, 16, True), (ghz, POWER_RATIO, False), (ghz, 28, True)]
        elif ghz > SWEEP_GHZ:
            cases += [(ghz, 16, True), (ghz, 23, False), (ghz, 28, False)]
        else:
            cases += [(ghz, 16, True), (ghz, 28, False)]
    prescaler = [(top_ghz, "ramp"), (top_ghz, "random")]
    prescaler += [(ghz, "random" if index % 2 else "ramp") for index, ghz in enumerate(lower)]
    return cases, prescaler


def phased(cases):
    """(GHz, N, release phase, second reset) of each case, the release phases spread evenly
    over the cases at each frequency, fastest frequency first."""
    result = []
    for ghz in sorted({ghz for ghz, _, _ in cases}, reverse=True):
        chosen = [(ratio, second) for g, ratio, second in cases if g == ghz]
        for index, (ratio, second) in enumerate(chosen):
            result.append((ghz, ratio, (0.13 + index / len(chosen)) % 1, second))
    return result


def lean(cases, prescaler, top_ghz):
    """The cases of a phased plan where a slip shows first: the top at every N, where a slow
    cell fails first, and the lowest frequency, where a dynamic node leaks longest. Each keeps
    its release phase from the whole sweep."""
    kept = (top_ghz, LOW_GHZ)
    return ([case for case in cases if case[0] in kept],
            [case for case in prescaler if case[0] in kept])


def sweep_mode():
    """lean for the cases of `lean`, full where MOISA_DIVIDER_SWEEP is full."""
    mode = os.environ.get("MOISA_DIVIDER_SWEEP", "") or "lean"
    if mode not in ("lean", "full"):
        raise spice.SimulationError("MOISA_DIVIDER_SWEEP = %s is not full" % mode)
    return mode


def passing_range(errors_by_ghz, failing):
    """Highest and lowest input frequency (GHz) that count and restart correctly, grown
    outward from the sweep frequency, or from the run frequency nearest it; 0 for none."""
    run = sorted(errors_by_ghz)
    anchor = min(run, key=lambda ghz: abs(ghz - SWEEP_GHZ))
    top = bottom = 0.0
    if anchor not in failing:
        for ghz in (g for g in run if g >= anchor):
            if ghz in failing:
                break
            top = ghz
        for ghz in (g for g in reversed(run) if g <= anchor):
            if ghz in failing:
                break
            bottom = ghz
    return top, bottom


def cost(start):
    """CPU seconds of the bench and its simulations, and its wall minutes since `start`."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime
    return cpu, (time.monotonic() - start) / 60.0


def main():
    start = time.monotonic()
    env = spice.corner()
    folder = env["dir"] / "divider_runs"
    vdd = env["vdd"]

    dco_ghz, shape = ringclock.ring_run(env, env["dir"] / "dco_top")
    print("# ring node %.3f to %.3f V, rise %.3f and fall %.3f of the period, %.1f%% above mid swing at %.2f GHz"
          % (shape.low, shape.high, shape.rise, shape.fall, 100 * shape.duty, shape.ghz))
    top_ghz = input_top(dco_ghz)
    mode = sweep_mode()
    divider_plan, prescaler_plan = plan(top_ghz)
    if SWEEP_GHZ not in {ghz for ghz, _, _ in divider_plan}:
        raise spice.SimulationError("oscillator top of %.2f GHz lies below %g GHz" % (dco_ghz, SWEEP_GHZ))
    divider_plan = phased(divider_plan)
    if mode == "lean":
        divider_plan, prescaler_plan = lean(divider_plan, prescaler_plan, top_ghz)

    periods = LEAN_OUTPUT_PERIODS if mode == "lean" else OUTPUT_PERIODS
    cases = [divider_case(env, shape, ghz, ratio, phase, second, periods)
             for ghz, ratio, phase, second in divider_plan]
    cases += [prescaler_case(env, shape, ghz, start) for ghz, start in prescaler_plan]

    # longest runs first, so that the two workers end together
    devices = {"divider": device_count(DIVIDER, "divider"),
               "prescaler": device_count(spice.ROOT / "spice" / "prescaler.sp", "prescaler")}
    queue = sorted(cases, reverse=True, key=lambda case:
                   case["stop"] * 1e12 / step_ps(case["period"]) * devices[case["kind"]])
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with ThreadPoolExecutor(max_workers=spice.workers(2)) as pool:
        fine = dco.gather([pool.submit(run_case, case, folder) for case in queue])
    fine_runs = sum(fine)
    if fine_runs:
        print("# repeated at %g ps after a stall: %s"
              % (FINE_STEP_PS, " ".join(case["name"] for case, used in zip(queue, fine) if used)))
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    simulated_ns = sum(case["stop"] for case in cases) * 1e9

    errors_by_ghz, first_by_ghz = {}, {}
    offsets, delays, held, low_peak, high_dip = [], [], 0, 0.0, vdd
    power = first_periods = first_ps = None
    prescaler_errors, prescaler_worst = 0, PRESCALE
    for case in cases:
        if case["kind"] == "prescaler":
            result = analyse_prescaler(case, folder, vdd)
            print("# %s counts %s" % (case["name"], result["counts"]))
            prescaler_errors += result["errors"]
            if result["worst"] != PRESCALE:
                prescaler_worst = result["worst"]
            continue
        result = analyse_divider(case, folder, vdd)
        print("# %s counts %s first %s" % (case["name"], result["counts"],
              " ".join("%.2f" % p for p in result["first_periods"])))
        ghz = case["ghz"]
        errors_by_ghz[ghz] = errors_by_ghz.get(ghz, 0) + result["errors"]
        first_by_ghz[ghz] = first_by_ghz.get(ghz, 0) + result["first_errors"]
        offsets += [offset / case["period"] for offset in result["first_offsets"]]
        if ghz == SWEEP_GHZ:
            delays += result["delays"]
        held += result["held_errors"]
        low_peak = max(low_peak, result["low_peak"])
        high_dip = min(high_dip, result["high_dip"])
        if case["ghz"] == SWEEP_GHZ and case["ratio"] == POWER_RATIO:
            if "power" not in result:
                raise spice.SimulationError("%s: too few output periods for power" % case["name"])
            power = result["power"]
            first_periods = result["first_periods"][0]
            first_ps = (result["first_periods"][0] * case["period"]) * 1e12
    for ghz in sorted(errors_by_ghz):
        print("# %g GHz: %d count errors, %d first-edge errors" % (ghz, errors_by_ghz[ghz], first_by_ghz[ghz]))

    failing = {ghz for ghz in errors_by_ghz if errors_by_ghz[ghz] or first_by_ghz[ghz]}
    top, bottom = passing_range(errors_by_ghz, failing)

    # a wrong first count after a release is a divided count other than N too
    print("count_errors = %d" % (sum(errors_by_ghz.values()) + sum(first_by_ghz.values())))
    print("prescaler_errors = %d" % prescaler_errors)
    print("dco_top_ghz = %.3f" % dco_ghz)
    print("input_top_ghz = %.2f" % top_ghz)
    print("top_count_errors = %d" % (errors_by_ghz[top_ghz] + first_by_ghz[top_ghz]))
    print("max_input_ghz_ok = %g" % top)
    print("min_input_ghz_ok = %g" % bottom)
    print("first_edge_errors = %d" % sum(first_by_ghz.values()))
    print("held_errors = %d" % held)
    # the sweep frequency's figures come from the whole sweep alone
    if mode == "full":
        print("first_edge_periods = %.3f" % first_periods)
        print("first_edge_ps = %.1f" % first_ps)
    print("first_edge_early_periods = %.3f" % min(offsets))
    print("first_edge_late_periods = %.3f" % max(offsets))
    if mode == "full":
        print("div_delay_ps = %.1f" % (np.mean(delays) * 1e12))
    print("div_low_peak_mv = %.1f" % (low_peak * 1e3))
    print("div_high_dip_mv = %.1f" % (high_dip * 1e3))
    if mode == "full":
        print("power_uw = %.1f" % (power * 1e6))
    print("prescaler_ratio = %d" % prescaler_worst)
    print("divider_devices = %d" % devices["divider"])
    print("prescaler_devices = %d" % devices["prescaler"])
    print("divider_cases = %d" % sum(case["kind"] == "divider" for case in cases))
    print("prescaler_cases = %d" % sum(case["kind"] == "prescaler" for case in cases))
    print("fine_step_runs = %d" % fine_runs)
    print("cpu_s_per_ns = %.2f" % (cpu / simulated_ns))
    cpu_s, wall_min = cost(start)
    print("cpu_s = %.0f" % cpu_s)
    print("wall_min = %.2f" % wall_min)


if __name__ == "__main__":
    main()
