import os
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from moisa import cosim, dco, detector, fold, lockcodes, logic, loop, measure, model, spice

N = 24
# the largest legal tracking gains give the largest correction a cycle, so the step
# response stands well above the shaper's one-LSB granularity
KP = 15
KI = 2
# the smallest accumulator step leaves the kick and the latency to set the limit cycle
REVERSING_KI = 7
STEP_PS = 20.0
STEP_COMPARES = 11
REVERSING_START_PS = 1.0
REVERSALS = 4
REVERSING_LIMIT = 40
# The near-trip run ends on its own reversals: the logic's bench output rises one reference
# edge after the one that reads the fourth turn of the kick's sign, and a stop condition ends
# the run there. The run is cut at REVERSING_CAP compares if the transistors reverse fewer times.
REVERSING_ROOM = 1
REVERSING_CAP = 30
STOP_LEVEL = 0.3
# The near-trip run is the bench's longest chain. The step runs run beside it at a lower
# priority, so that it keeps a whole core while the three corners' runs share the machine;
# they finish on the cores it leaves.
SIDE_NICE = 5
OFFSET_COMPARES = 3
START_DRIFT_COMPARES = 4
# The ring's period settles to within 0.2 fs about 3 ns after power-up at tt. Every deck but
# the first starts the bias filter at its running point, so nothing slower is left to wait for.
SETTLE_NS = 3.0
# The ring's start lifts vstarve, which then decays with the filter's 242 ns. The lift is read
# over the last ns before the release in the first deck, and each later deck starts vstarve
# that much below its own operating point.
KICK_SPAN_S = 1e-9
OPERATING_STOP_S = 2e-12
# open runs of make loop-drift, from the release, and the share of the unsettled run's
# drift a ns that the settled run may keep
DRIFT_RECORD_S = 100e-9
DRIFT_SETTLED_SHARE = 0.1
SAMPLE_DELAY = 1e-9
# The folded and the written-out deck are compared over their first 4 ns, to the limit set in
# moisa.fold; the offset run in the folded deck takes out the gap that remains.
FOLD_CHECK_S = 4e-9
FOLD_MARGIN = 3
# Every whole-deck run takes a 2 ps step. At ff_cold the folded and the written-out deck then
# part by 17 fs a period, each off the converged period by 30 to 48 fs, and at 1 ps they agree
# within 0.4 fs, so the fold check runs both decks at 1 ps.
RUN_STEP_S = 2e-12
FOLD_STEP_S = 1e-12
# the deck's offset at the oscillator's own code has been 3.6 LSB at tt
MAX_SHIFT = 24
TRIP_UNJUDGED_S = 1e-12
# Every run forces the same span around each divided edge, one that holds a reference edge
# a phase step either side, because the ring runs about 0.035 ps a cycle faster for each
# 100 ps of a cycle spent on the forced step, and the offset run must set the start code for
# the closed runs at their own frequency. The margin holds the step runs' correction of
# about 2.5 ps and the near-trip run's swing of about 2 ps around the trip.
WINDOW_MARGIN = 6e-12
WORD_FIELDS = (("acc", 20), ("decided", 13), ("state", 3))
COLUMNS = ("ref", "div", "osc_div", "core_clk", "fine", "prop", "coarse", "lock", "ref_lost",
           "start_err", "acc", "decided", "state", "vstarve")


def start_levels(band, fine):
    """Wrapper outputs before the first reference edge, for the operating point."""
    levels = dco.code_levels(band, fine)
    levels.update({"p%d" % bit: (N - 16) >> bit & 1 for bit in range(4)})
    return levels


def loop_deck(env, folder, vvp, rises, t_stop, title, band, fine, closed=True, folded=None,
              stop=False, windows=(), step=detector.WINDOW_STEP, run_step=RUN_STEP_S,
              vstarve_start=None):
    """Every analog block as transistors around the co-simulated logic.

    An open deck feeds the logic no detector sign, so it holds its start codes. folded is
    the text of a dco_folded subcircuit that stands in for the dco. With stop, the run ends
    where the logic's stop output rises (see cosim.PARAMETERS), or else at t_stop. The time
    step stays at or below step inside each (start, end) of windows. vstarve_start, when
    given, is the initial condition of the bias filter node.
    """
    vdd = env["vdd"]
    outputs = {name: name for name in loop.CODE_NETS}
    if stop:
        outputs["stop"] = "run_stop"
    outputs.update({"p%d" % bit: "p%d" % bit for bit in range(4)})
    for name in ("div_rst_n", "sel_ref", "force_dco", "ref_lost", "lock", "start_err"):
        outputs[name] = name
    for field, width in WORD_FIELDS:
        outputs.update({"%s%d" % (field, bit): "%s%d" % (field, bit) for bit in range(width)})
    saves = ["ref", "div", "osc_div", "core_clk", "lock", "ref_lost", "start_err", "vstarve"]
    saves += loop.CODE_NETS
    saves += ["%s%d" % (field, bit) for field, width in WORD_FIELDS for bit in range(width)]
    release = rises[0]
    oscillator = dco.instance(name="xdco", supply="vdd_osc").rstrip()
    if folded is not None:
        oscillator = oscillator[:oscillator.rindex(" dco")] + " " + fold.FOLDED
    lines = [
        spice.deck_head(title, env).rstrip(),
        ".include %s" % (spice.ROOT / "spice" / "divider.sp"),
        folded or "",
        "vdd vdd 0 pwl(0 0 100p {vdd})",
        "vdd_osc vdd_osc 0 {vdd}",
        "vno_sign no_sign 0 0",
        loop.reference_source(rises, t_stop),
        "vrst rst_n 0 {vdd}",
        # A preset start holds bias_en high and bias_bypass low. A bridge on the enable gate
        # stalled the time step at the first reference edge, so both are tied as in the dco bench.
        "rbias_en bias_en vdd_osc 1k",
        "rbias_bypass bias_bypass 0 1k",
        "xbias vdd_osc 0 bias_en bias_bypass vstarve bias",
        oscillator,
        "xdiv vdd 0 osc_div div_rst_n p0 p1 p2 p3 div divider",
        "xpre vdd 0 osc_mon mon prescaler",
        "cmon mon 0 {0.5f*cfac}",
        # the monitor would read the quiet settling time as a lost reference, so mon_clk
        # reaches the logic together with the first reference edge
        "vmon_on mon_on 0 pwl(0 0 %.3fp 0 %.3fp 1)" % ((release - 0.6e-9) * 1e12,
                                                       (release - 0.5e-9) * 1e12),
        "bmon mon_clk 0 v = v(mon) * v(mon_on)",
        "xpfd vdd 0 ref div div_rst_n up dn pfd",
        "cup up 0 {0.5f*cfac}",
        "cdn dn 0 {0.5f*cfac}",
        "xmux vdd 0 osc_out ref sel_ref force_dco mux_out clkmux",
        "xbuf vdd 0 mux_out core_clk outbuf",
        "ccore core_clk 0 {30f*cfac}",
    ]
    # the detector always shows a sign, stale until its first compare one period after the
    # release, so the logic is given no sign on the release edge and the edge after it
    if closed:
        lines += [
            "vsign_on sign_on 0 pwl(0 0 %.3fp 0 %.3fp 1)" % ((release + 5e-9) * 1e12,
                                                             (release + 5.1e-9) * 1e12),
            "bup_logic up_logic 0 v = v(up) * v(sign_on)",
            "bdn_logic dn_logic 0 v = v(dn) * v(sign_on)",
        ]
    signs = ["up_logic", "dn_logic"] if closed else ["no_sign", "no_sign"]
    lines += cosim.spice_lines(vvp, ["ref", "rst_n"] + signs + ["mon_clk"], outputs, folder,
                               undefined=start_levels(band, fine))
    if len(windows):
        lines += detector.forced_lines(windows, step)
    start = dco.start_conditions(name="xdco", vdd=vdd).rstrip()
    if vstarve_start is not None:
        start += " v(vstarve)=%.7f" % vstarve_start
    lines += [
        start,
        ".tran %gp %.6gn 0 %gp" % (run_step * 1e12, t_stop * 1e9 + 0.0003, run_step * 1e12),
        # at ff_cold the closed deck's operating point failed (timestep too small) on floating
        # gate nodes of the coarse bank; the shunt the dco bench measures with finds it
        ".options method=trap minbreak=%g rshunt=1e8" % detector.MINBREAK,
        ".control",
        "save %s" % " ".join("v(%s)" % net for net in saves + (["run_stop"] if stop else [])),
        "stop when v(run_stop) > %g" % STOP_LEVEL if stop else "",
        "run",
        "rusage all",
        "let vdd_value = %g" % vdd,
    ]
    lines += loop.code_sum_lines()
    for field, width in WORD_FIELDS:
        lines += loop.word_lines(field + "_word", field, width)
    lines += [
        "wrdata loop.txt v(ref) v(div) v(osc_div) v(core_clk) fine_code prop_sum coarse_sum "
        "v(lock) v(ref_lost) v(start_err) acc_word decided_word state_word v(vstarve)",
        "echo moisa-done",
        ".endc",
        ".end",
    ]
    return "\n".join(line for line in lines if line) + "\n"


def record(path, verdict):
    """Verdict of a method check that a make target runs outside the bench's rows."""
    path.write_text("verdict = %s\n" % verdict)


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def simulate(env, folder, vvp, rises, t_stop, title, band, fine, closed=True, folded=None,
             stop=False, nice=0, windows=(), step=detector.WINDOW_STEP, run_step=RUN_STEP_S,
             vstarve_start=None):
    folder.mkdir(parents=True, exist_ok=True)
    spice.run(loop_deck(env, folder, vvp, rises, t_stop, title, band, fine, closed, folded, stop,
                        windows, step, run_step, vstarve_start),
              folder, "loop", ["loop.txt"], nice=nice)
    t, columns = spice.read_wrdata(folder / "loop.txt", len(COLUMNS))
    run = dict(zip(COLUMNS, columns))
    run["t"] = t
    return run


def settled_simulate(env, folder, vvp, rises, t_stop, title, band, fine, kick, **options):
    """simulate with vstarve started `kick` below the deck's own operating point, which a run
    of the same deck over its first time steps gives."""
    folder.mkdir(parents=True, exist_ok=True)
    closed, folded = options.get("closed", True), options.get("folded")
    deck = loop_deck(env, folder, vvp, rises, OPERATING_STOP_S, title + ", operating point", band,
                     fine, closed, folded)
    spice.run(deck, folder, "operating", ["loop.txt"], nice=options.get("nice", 0))
    t, columns = spice.read_wrdata(folder / "loop.txt", len(COLUMNS))
    if t[0] != 0:
        raise spice.SimulationError("%s: the operating run starts at %g s" % (folder, t[0]))
    operating = float(columns[COLUMNS.index("vstarve")][0])
    run = simulate(env, folder, vvp, rises, t_stop, title, band, fine,
                   vstarve_start=operating - kick, **options)
    run["vstarve_operating"] = operating
    return run


def compares(run, vdd, first_div, count):
    """Reference edges and time errors of `count` compares from the first divided edge."""
    level = vdd / 2
    ref_edges = measure.crossings(run["t"], run["ref"], level)
    div_edges = measure.crossings(run["t"], run["div"], level)
    ref_edges = ref_edges[ref_edges > first_div - loop.REF_PERIOD / 2]
    div_edges = div_edges[div_edges > first_div - loop.REF_PERIOD / 2]
    paired, errors = measure.time_error(ref_edges, div_edges)
    if paired.size < count:
        raise spice.SimulationError("%d compares in the run, %d expected" % (paired.size, count))
    return paired[:count], errors[:count], div_edges


def run_windows(divided, margin=WINDOW_MARGIN):
    """Windows of a loop run, one over each divided edge expected and a reference edge up to a
    phase step either side of it."""
    divided = np.asarray(divided, dtype=float)
    span = STEP_PS * 1e-12
    return loop.compare_windows(divided - span, divided + span, margin)


def covered(run, vdd, first_div, count, windows, step):
    """Largest time step over the compares that a run judges; an edge of those compares
    outside the windows, or a wider step there, fails the run."""
    paired, errors, _ = compares(run, vdd, first_div, count)
    edges = np.concatenate([paired, paired + errors])
    ended = [window for window in windows if window[1] <= run["t"][-1]]
    return detector.check_windows(run["t"], edges, ended, step)


def available_compares(run, vdd, first_div):
    """Compares of a run whose logic words were sampled, SAMPLE_DELAY after their reference
    edge, before the run ended."""
    ref_edges = measure.crossings(run["t"], run["ref"], vdd / 2)
    ref_edges = ref_edges[ref_edges > first_div - loop.REF_PERIOD / 2]
    return int(np.sum(ref_edges + SAMPLE_DELAY < run["t"][-1]))


def sampled(run, times, name):
    return np.interp(times + SAMPLE_DELAY, run["t"], run[name])


def first_divided(run, vdd, release, expected):
    edges = measure.crossings(run["t"], run["div"], vdd / 2)
    edges = edges[edges > release + loop.REF_PERIOD / 2]
    if edges.size == 0 or abs(edges[0] - expected) > loop.REF_PERIOD / 4:
        raise spice.SimulationError("no divided edge one period after the release")
    return edges[0]


def tracking(run, times, vdd, fine_range=None):
    """Logic words at each time, after checking that the logic stayed in TRACK and, for a
    folded deck, that the fine code stayed where the units were written out."""
    words = {}
    for field in ("acc", "decided", "state", "fine", "prop"):
        words[field] = loop.whole_numbers(sampled(run, times, field), field)
    for flag in ("ref_lost", "start_err"):
        if np.any(sampled(run, times, flag) > vdd / 2):
            raise spice.SimulationError("%s was raised during the run" % flag)
    if np.any(words["state"] != logic.TRACK):
        raise spice.SimulationError("the logic left TRACK (states %s)" % sorted(set(words["state"])))
    if fine_range is not None:
        low, high = fine_range
        if words["fine"].min() < low or words["fine"].max() > high:
            raise spice.SimulationError("the fine code left %d to %d, the codes written out in the "
                                        "folded oscillator" % (low, high))
    return words


def judge(run, vdd, first_div, count, fine_range=None, trip=None):
    """Per cycle: time error, applied and decided codes, and the cycles in error.

    The sign is judged on the decided value against the fraction alone, and the applied
    code on its running sum against the decided one, which the shaper keeps within one
    LSB-cycle. With trip = (offset, band), a sign is judged only where the error lies more
    than band from the detector's trip offset, as in a run that starts near it.
    """
    paired, errors, div_edges = compares(run, vdd, first_div, count)
    words = tracking(run, paired, vdd, fine_range)

    decided = np.where(words["decided"] >= 4096, words["decided"] - 8192, words["decided"])
    fraction = words["acc"] & 1023
    kicks = (decided - fraction) / 1024.0
    applied = words["fine"] + words["prop"] - dco.PROP_REST
    decided_code = (words["acc"] + decided - fraction) / 1024.0

    oscillator = measure.crossings(run["t"], run["osc_div"], vdd / 2)
    counts = measure.counts_between(oscillator, div_edges[:count + 1])
    wrong_count = np.zeros(count, dtype=bool)
    wrong_count[:counts.size] = counts != N
    if trip is None:
        wrong_sign = loop.wrong_signs(errors, kicks)
    else:
        offset, band = trip
        wrong_sign = loop.wrong_signs(errors - offset, kicks)
        wrong_sign[1:] &= np.abs(errors[:-1] - offset) > band
    apart = loop.sums_apart(applied, decided_code)
    wrong_sum = apart > 1.0
    signs = -np.sign(kicks[1:]).astype(int)
    return {
        "ref": paired, "error": errors, "applied": applied, "decided": decided_code,
        "kick": kicks, "apart": apart, "counts": counts, "signs": signs,
        "wrong_count": wrong_count, "wrong_sign": wrong_sign, "wrong_sum": wrong_sum,
        "errors": int(np.sum(wrong_count | wrong_sign | wrong_sum)),
    }


def model_parameters(env, code, lsb_s, prop_to_lsb, offset=0.0, hysteresis=0.0):
    """Phase-domain model parameters for a step response at the start codes.

    Only the lock band enters a step response, and the model trims its period to the
    offset measured at the start codes, so every band row carries the oscillator's LSB.
    Noise is off, so the noise entries keep the plan's values.
    """
    t0 = loop.REF_PERIOD / N - code * lsb_s
    return {
        "corner": env["name"],
        "vdd": env["vdd"],
        "temp": env["temp"],
        "ref_period_s": loop.REF_PERIOD,
        "band_period_s": [(t0, t0 + dco.FINE_MAX * lsb_s)] * model.BANDS,
        "msb_to_32lsb": 1.0,
        "prop_to_lsb": prop_to_lsb,
        "detector_offset_s": offset,
        "detector_hysteresis_s": hysteresis,
        "detector_noise_s": 0.0,
        "restart_delay_s": (0.0, 0.0),
        "ring_white_dbc": -91.0,
        "ring_flicker_corner_hz": 0.0,
        "reference_floor_dbc": -155.0,
    }


def reached(acc, prop_to_lsb):
    """Effective code of an accumulator whose fraction acts through the proportional bank."""
    return (acc >> 10) + prop_to_lsb * (acc & 1023) / 1024


def fold_gap(runs, vdd):
    """Largest mean-period gap between a folded and a written-out check run, over osc_div and
    core_clk after their first periods."""
    gaps = []
    for net in ("osc_div", "core_clk"):
        edges = [measure.crossings(run["t"], run[net], vdd / 2) for run in runs]
        edges = [times[(times > FOLD_CHECK_S / 4) & (times < FOLD_CHECK_S - 0.1e-9)] for times in edges]
        if edges[0].size != edges[1].size or edges[0].size < 10:
            raise spice.SimulationError("the folded deck gave %d %s edges, the written-out one %d"
                                        % (edges[0].size, net, edges[1].size))
        gaps.append(abs(np.polyfit(np.arange(edges[0].size), edges[0] - edges[1], 1)[0]))
    return max(gaps)


def main():
    wall_start = time.monotonic()
    env = spice.corner()
    folder = env["dir"] / "loop_run"
    # three ngspice runs at once unless MOISA_WORKERS asks for another count
    workers = spice.workers(3) if os.environ.get("MOISA_WORKERS") else 3
    spice.limit_processes(workers)
    method = os.environ.get("MOISA_LOOP_METHOD", "")
    if method not in ("", "checks", "drift"):
        raise spice.SimulationError("MOISA_LOOP_METHOD = %s is neither checks nor drift" % method)
    forced_step = spice.window_step(detector.WINDOW_STEP)
    vdd = env["vdd"]
    netlist = open(env["netlist"]).read()

    # The detector's trip runs alongside everything up to the closed runs. No more than
    # `workers` ngspice runs go at once, whichever part of the bench starts them.
    trip_pool = trip_job = None
    if not method:
        trip_pool = ThreadPoolExecutor(max_workers=1)
        trip_job = trip_pool.submit(detector.characterise, env, folder / "detector", forced_step)
    codes = lockcodes.find_band(env, folder / "lock_codes", N, workers)
    band = codes["band"]
    first_fine = int(np.clip(round(codes["fine_exact"]), 16 + MAX_SHIFT, 1007 - MAX_SHIFT))
    print("lock_band = %d" % band)
    print("lock_fine_first = %.3f" % codes["fine_exact"])

    # the ring settles from power-up with the divider held, then the first reference edge
    # releases the divider and the first compare follows one period later
    release = SETTLE_NS * 1e-9
    first_guess = release + loop.REF_PERIOD
    nominal = [release + k * loop.REF_PERIOD for k in range(OFFSET_COMPARES + 2)]
    # the placement run goes on to the first divided edge, which places the offset run's windows
    predict_stop = first_guess + loop.REF_PERIOD / 4 + 0.1e-9

    def open_run(name, acc, stop, folded_text, windows=(), rises=nominal, run_step=RUN_STEP_S,
                 kick=None, settle_fine=None, nice=0):
        params = dict(N=N, KP=KP, KI=KI, START_STATE=logic.TRACK, START_BAND=band, START_ACC=acc)
        held = acc >> 10
        if settle_fine is not None:
            params["SETTLE_FINE"] = held = settle_fine
        vvp = cosim.build(folder / ("rtl_" + name), **params)
        title = "* moisa loop, open at accumulator %d" % acc
        options = dict(closed=False, folded=folded_text, windows=windows, step=forced_step,
                       run_step=run_step, nice=nice)
        if kick is None:
            return simulate(env, folder / name, vvp, rises, stop, title, band, held, **options)
        return settled_simulate(env, folder / name, vvp, rises, stop, title, band, held, kick, **options)

    def folded_at(fine, low, high):
        return fold.folded(netlist, dco.code_levels(band, fine), fold.moving_ports(low, high))[0]

    # The oscillator alone gives its LSB and proportional unit around the first code, while the
    # first whole deck runs there, unsettled, up to the release to read the bias kick.
    check_folded = folded_at(first_fine, first_fine - FOLD_MARGIN, first_fine + FOLD_MARGIN)
    with ThreadPoolExecutor(max_workers=1) as pool:
        first_job = pool.submit(open_run, "bias_start", first_fine * 1024, release, check_folded)
        units = lockcodes.units(env, folder / "lock_codes", N, band, first_fine, workers,
                                settle=20, periods=16)
        first_run = first_job.result()
    bias_kick = loop.start_kick(first_run["t"], first_run["vstarve"], release, KICK_SPAN_S)
    print("bias_operating_v = %.6f" % first_run["vstarve"][0])
    print("bias_start_kick_mv = %.4f" % (bias_kick * 1e3))

    if method == "checks":
        # Folding must not move the ring: the mean period over the check run, after its first
        # periods, agrees with the written-out deck's. The first edges part by a fixed few tens
        # of fs from the start-up's time steps, which no later run measures against.
        with ThreadPoolExecutor(max_workers=2) as pool:
            jobs = [pool.submit(open_run, name, first_fine * 1024, FOLD_CHECK_S, text,
                                run_step=FOLD_STEP_S, kick=bias_kick)
                    for name, text in (("folded_fine_step", check_folded), ("written_out", None))]
            check_runs = [job.result() for job in jobs]
        gap = fold_gap(check_runs, vdd)
        print("fold_period_gap_fs = %.3f" % (gap * 1e15))
        print("fold_tolerance_fs = %.3f" % (fold.TOLERANCE_S * 1e15))
        print("cpu_s = %.0f" % cpu_seconds())
        print("wall_min = %.1f" % ((time.monotonic() - wall_start) / 60))
        if gap > fold.TOLERANCE_S:
            raise spice.SimulationError("the folded deck's period parts from the written-out deck's "
                                        "by %.2f fs" % (gap * 1e15))
        record(folder / "loop_checks.txt", "fold check passed")
        return 0

    slope = units["lsb_ps_per_ref"] * 1e-12
    prop_to_lsb = units["prop_to_lsb"]
    settle_fine = int(np.clip(round(units["fine_exact"]), 16 + MAX_SHIFT, 1007 - MAX_SHIFT))
    print("lock_fine_oscillator = %.3f" % units["fine_exact"])
    print("lsb_ps_per_ref = %.5f" % (slope * 1e12))
    print("prop_to_lsb = %.4f" % prop_to_lsb)

    # whole deck held at the oscillator's integer code, so that no fraction dithers the offset
    offset_folded = folded_at(settle_fine, settle_fine - FOLD_MARGIN, settle_fine + FOLD_MARGIN)

    # The offset run's reference edges are placed on its divided edges, as in the closed runs:
    # the first divided edge of its own deck without windows, then a period and the
    # oscillator's own offset a compare. The divider's count starts on the ring edge after the
    # release, so a run at another code or bias can start a whole ring period off.
    placement = open_run("placement", settle_fine * 1024, predict_stop, offset_folded, kick=bias_kick)
    check_first = first_divided(placement, vdd, release, first_guess)
    check_refs = measure.crossings(placement["t"], placement["ref"], vdd / 2)
    delay_guess = check_refs[np.argmin(np.abs(check_refs - release))] - release
    gained = loop.REF_PERIOD + slope * (settle_fine - units["fine_exact"])
    expected = check_first + gained * np.arange(OFFSET_COMPARES)

    def offset_attempt(name, divided, delay):
        rises = loop.stepped_rises([release], divided[0] - delay, 0.0, OFFSET_COMPARES + 1)
        windows = run_windows(divided)
        # the offset run reads no logic word, so it ends soon after its last compare
        run = open_run(name, settle_fine * 1024, divided[-1] + 0.3e-9, offset_folded, windows, rises,
                       kick=bias_kick)
        first = first_divided(run, vdd, release, first_guess)
        refs, errors, _ = compares(run, vdd, first, OFFSET_COMPARES)
        outside = loop.outside_windows(np.concatenate([refs, refs + errors]), windows)
        ref_edges = measure.crossings(run["t"], run["ref"], vdd / 2)
        delay = ref_edges[np.argmin(np.abs(ref_edges - rises[1]))] - rises[1]
        return run, windows, first, refs + errors, delay, outside.size

    offset_run, offset_windows, first_open, open_divided, buffer_delay, missed = offset_attempt(
        "offset", expected, delay_guess)
    offset_runs = 1
    if missed:
        # The first count can start on the next ring edge when the ring's phase at the release
        # moves with the code, a whole ring period off the prediction, so the run is repeated
        # on the edges it measured.
        offset_run, offset_windows, first_open, open_divided, buffer_delay, missed = offset_attempt(
            "offset_again", open_divided, buffer_delay)
        offset_runs = 2
    largest_step = covered(offset_run, vdd, first_open, OFFSET_COMPARES, offset_windows, forced_step)
    print("offset_runs = %d" % offset_runs)
    print("bias_operating_offset_v = %.6f" % offset_run["vstarve_operating"])

    # residual offset and first divided edge at the integer code, in the whole deck
    _, open_errors, _ = compares(offset_run, vdd, first_open, OFFSET_COMPARES)
    residual = loop.mean_change(open_errors)
    print("residual_offset_ps = %.4f" % (residual * 1e12))

    # The start code takes the residual off with the oscillator's own LSB. The ring settles on
    # the integer code as in the open run, so its phase at the release is the same, and the
    # first divided edge moves only by what the first period's code adds.
    start = settle_fine - residual / slope
    start_acc = loop.start_acc(start, prop_to_lsb)
    if abs((start_acc >> 10) - settle_fine) > MAX_SHIFT - FOLD_MARGIN:
        raise spice.SimulationError("the start code %.2f lies far from the oscillator's %d"
                                    % (start, settle_fine))
    start_reached = reached(start_acc, prop_to_lsb)
    inferred = residual + slope * (start_reached - settle_fine)
    first_div = first_open + slope * ((start_acc >> 10) - settle_fine)
    print("start_code = %.4f" % start)
    print("start_acc = %d" % start_acc)
    print("start_drift_inferred_ps = %.4f" % (inferred * 1e12))
    print("first_divided_ns = %.4f" % (first_div * 1e9))

    # the closed runs hold the settling code and the start code, with room around both
    fine_range = (min(settle_fine, start_acc >> 10) - FOLD_MARGIN,
                  max(settle_fine, start_acc >> 10) + FOLD_MARGIN)
    folded, folded_units, written_units = fold.folded(netlist, dco.code_levels(band, settle_fine),
                                                      fold.moving_ports(*fine_range))
    divider_text = open(spice.ROOT / "spice" / "divider.sp").read()
    top = ["bias", "divider", "prescaler", "pfd", "clkmux", "outbuf"]
    others = sum(fold.device_count(netlist + divider_text, cell) for cell in top) + 4
    print("devices = %d" % (others + fold.device_count(netlist, "dco")))
    print("devices_folded = %d" % (others + fold.device_count(netlist + folded, fold.FOLDED)))
    print("units_folded = %d" % folded_units)
    print("units_written_out = %d" % written_units)

    def held_run(name, compares_run, settled=True):
        """Open run of the closed runs' own deck, settled on the settling code and released
        at the start code, with each cycle's error change taken back to the start code."""
        rises = loop.stepped_rises([release], first_div - buffer_delay, 0.0, compares_run + 1)
        expected = first_div + (loop.REF_PERIOD + inferred) * np.arange(compares_run + 1)
        windows = run_windows(expected)
        stop = first_div + (compares_run - 1) * loop.REF_PERIOD + SAMPLE_DELAY + 0.3e-9
        run = open_run(name, start_acc, stop, folded, windows, rises, kick=bias_kick if settled else None,
                       settle_fine=settle_fine, nice=SIDE_NICE)
        step_max = covered(run, vdd, first_div, compares_run, windows, forced_step)
        paired, errors, _ = compares(run, vdd, first_div, compares_run)
        words = tracking(run, paired, vdd, fine_range)
        applied = words["fine"] + prop_to_lsb * (words["prop"] - dco.PROP_REST)
        changes = loop.held_changes(errors, applied, start_reached, slope)
        return {"run": run, "ref": paired, "error": errors, "changes": changes, "step": step_max}

    if method == "drift":
        # the same open run over 100 ns with the bias started unsettled and settled
        count = int(round(DRIFT_RECORD_S / loop.REF_PERIOD))
        with ThreadPoolExecutor(max_workers=2) as pool:
            jobs = {label: pool.submit(held_run, "drift_" + label, count, label == "settled")
                    for label in ("unsettled", "settled")}
            records = {label: job.result() for label, job in jobs.items()}
        table, trends = [], {}
        for label, held_record in records.items():
            middles = held_record["ref"][:-1] + loop.REF_PERIOD / 2
            per_ns, mean = loop.trend(middles, held_record["changes"])
            trends[label] = per_ns
            early = np.mean(held_record["changes"][:START_DRIFT_COMPARES - 1])
            print("drift_%s_ps_per_ns = %.6f" % (label, per_ns * 1e3))
            print("drift_%s_mean_ps = %.4f" % (label, mean * 1e12))
            print("drift_%s_first_cycles_ps = %.4f" % (label, early * 1e12))
            print("drift_%s_vstarve_change_mv = %.4f"
                  % (label, 1e3 * (np.interp(middles[-1], held_record["run"]["t"], held_record["run"]["vstarve"])
                                   - np.interp(middles[0], held_record["run"]["t"], held_record["run"]["vstarve"]))))
            largest_step = max(largest_step, held_record["step"])
            table.append(held_record["changes"] * 1e12)
        np.savetxt(folder / "loop_drift.csv",
                   np.column_stack([middles * 1e9] + table), delimiter=",",
                   header="time_ns,unsettled_ps,settled_ps", comments="")
        print("window_step_max_ps = %.3f" % (largest_step * 1e12))
        print("cpu_s = %.0f" % cpu_seconds())
        print("wall_min = %.1f" % ((time.monotonic() - wall_start) / 60))
        if abs(trends["settled"]) > DRIFT_SETTLED_SHARE * abs(trends["unsettled"]):
            raise spice.SimulationError("the settled bias leaves a drift of %.6f ps a cycle a ns "
                                        "against %.6f unsettled"
                                        % (trends["settled"] * 1e3, trends["unsettled"] * 1e3))
        record(folder / "loop_drift.txt", "settled drift under %g of the unsettled one" % DRIFT_SETTLED_SHARE)
        return 0

    plans = {"step_p20": (STEP_PS * 1e-12, STEP_COMPARES, KI),
             "step_m20": (-STEP_PS * 1e-12, STEP_COMPARES, KI)}

    def build(ki, **stop):
        return cosim.build(folder / ("rtl_ki%d" % ki), N=N, KP=KP, KI=ki, START_STATE=logic.TRACK,
                           START_BAND=band, START_ACC=start_acc, SETTLE_FINE=settle_fine, **stop)

    vvps = {KI: build(KI)}

    run_windows_of = {}

    def closed(name, stop_on_reversals=False):
        step, compares_run, ki = plans[name]
        rises = loop.stepped_rises([release], first_div - buffer_delay, step, compares_run + 1)
        stop = first_div + (compares_run - 1) * loop.REF_PERIOD + SAMPLE_DELAY + 0.3e-9
        expected = first_div + (loop.REF_PERIOD + inferred) * np.arange(compares_run + 1)
        run_windows_of[name] = run_windows(expected)
        return name, settled_simulate(env, folder / name, vvps[ki], rises, stop, "* moisa loop, %s" % name,
                                      band, settle_fine, bias_kick, folded=folded, stop=stop_on_reversals,
                                      nice=0 if stop_on_reversals else SIDE_NICE,
                                      windows=run_windows_of[name], step=forced_step)

    # the step runs and the start drift need no trip, so they start while the detector runs
    pool = ThreadPoolExecutor(max_workers=4)
    step_jobs = [pool.submit(closed, name) for name in list(plans)]
    drift_job = pool.submit(held_run, "start_drift", START_DRIFT_COMPARES)

    # The near-trip run starts 1 ps above the detector's trip and ends on its own fourth
    # reversal (REVERSING_ROOM). The trip and hysteresis then enter the model and the judgement.
    trip = trip_job.result()
    trip_pool.shutdown()
    reversing_start = trip.offset + REVERSING_START_PS * 1e-12
    plans["reversing"] = (reversing_start, REVERSING_CAP, REVERSING_KI)
    vvps[REVERSING_KI] = build(REVERSING_KI, STOP_REVERSALS=REVERSALS, STOP_ROOM=REVERSING_ROOM)
    reversing_job = pool.submit(closed, "reversing", True)

    try:
        trip_offset, hysteresis = trip.offset, trip.hysteresis
        resolution = trip.resolution
        largest_step = max(largest_step, trip.window_step)
        print("detector_offset_ps = %.3f" % (trip_offset * 1e12))
        print("detector_hysteresis_ps = %.3f" % (hysteresis * 1e12))
        print("detector_resolution_ps = %.4f" % (resolution * 1e12))
        print("detector_sweep_step_ps = %.4f" % (trip.step * 1e12))
        print("detector_scatter_ps = %.4f" % (trip.scatter * 1e12))
        held = drift_job.result()
        runs = dict(job.result() for job in step_jobs + [reversing_job])
    finally:
        pool.shutdown(cancel_futures=True)

    # the start drift of the closed runs' own deck at their own start code
    drift = float(np.mean(held["changes"]))
    largest_step = max(largest_step, held["step"])
    print("start_drift_ps = %.4f" % (drift * 1e12))
    print("start_drift_first_divided_ps = %.3f" % ((held["ref"][0] + held["error"][0] - first_div) * 1e12))

    # the near-trip run is judged on every compare sampled before it ended
    reversing_compares = available_compares(runs["reversing"], vdd, first_div)
    plans["reversing"] = (reversing_start, reversing_compares, REVERSING_KI)
    params = model_parameters(env, start, slope / N, prop_to_lsb, trip_offset, hysteresis)

    lock_errors = 0
    results, spurs = {}, []
    # the trip behind the bench's drivers lands within a few tenths of a ps of the loop's own,
    # so the run near it judges a sign only more than 1 ps from the trip, as the detector
    # bench leaves its own ps around the trip unjudged
    for name, run in runs.items():
        step, compares_run, ki = plans[name]
        largest_step = max(largest_step, covered(run, vdd, first_div, compares_run, run_windows_of[name],
                                                 forced_step))
        unjudged = (trip_offset, TRIP_UNJUDGED_S) if name == "reversing" else None
        result = judge(run, vdd, first_div, compares_run, fine_range, unjudged)
        results[name] = result
        lock_errors += result["errors"]
        errors_ps = result["error"] * 1e12
        print("%s_start_ps = %.3f" % (name, errors_ps[0]))
        print("%s_end_ps = %.3f" % (name, errors_ps[-1]))
        print("%s_count_errors = %d" % (name, np.sum(result["wrong_count"])))
        print("%s_sign_errors = %d" % (name, np.sum(result["wrong_sign"])))
        print("%s_sum_errors = %d" % (name, np.sum(result["wrong_sum"])))
        clock_edges = measure.crossings(run["t"], run["core_clk"], vdd / 2)
        settled = clock_edges[clock_edges > result["ref"][2]]
        worst, _ = measure.spur_dbc(settled, loop.REF_PERIOD, harmonics=3, detrend=2)
        spurs.append(worst)

    plus, minus = results["step_p20"]["error"], results["step_m20"]["error"]
    reversing = results["reversing"]

    # the model runs the same three starts from the same codes on the oscillator's LSB and unit,
    # the detector's trip and the offset measured at the start code, never on a closed-loop fit
    predicted = []
    for name, result in results.items():
        step, compares_run, ki = plans[name]
        errors, _ = loop.model_errors(params, N, KP, ki, start_acc, band, result["error"][0], drift,
                                      compares_run)
        predicted.append(errors)
        np.savetxt(folder / (name + "_cycles.csv"),
                   np.column_stack([result["ref"] * 1e9, result["error"] * 1e12, errors * 1e12,
                                    result["applied"], result["decided"], result["kick"],
                                    np.interp(result["ref"], runs[name]["t"], runs[name]["vstarve"]) * 1e3]),
                   delimiter=",",
                   header="ref_ns,error_ps,model_ps,applied_lsb,decided_lsb,kick_lsb,vstarve_mv",
                   comments="")
    kick = logic.kick_sixteenths(KP, N) / 16 * slope
    starts = [0.0, 0.0, trip_offset]
    compared = loop.agreement(predicted, [result["error"] for result in results.values()], starts,
                              slope, drift, kick)
    # A near-trip run cut at its cap before the fourth reversal has not shown its limit cycle,
    # and one that passes a trip closer than the trip is resolved is decided below the model's
    # input, so either counts as a miss.
    measured_turns = loop.reversals(reversing["signs"])
    closest = loop.closest_approach(reversing["error"], [trip.after_up, trip.after_dn])
    if measured_turns.size < REVERSALS or not resolution < closest:
        compared["pct"] = max(compared["pct"], 100.0)
    _, model_signs = loop.model_errors(params, N, KP, REVERSING_KI, start_acc, band, reversing["error"][0],
                                       drift, REVERSING_LIMIT)
    turns = loop.reversals(model_signs)

    print("reversing_start_from_trip_ps = %.3f" % ((reversing["error"][0] - trip_offset) * 1e12))
    print("reversing_closest_to_trip_ps = %.4f" % (closest * 1e12))
    print("trip_resolved = %d" % (resolution < closest))
    print("reversing_compares = %d" % reversing_compares)
    print("reversals = %d" % measured_turns.size)
    print("model_reversal_compares = %s" % " ".join(str(turn) for turn in turns[:REVERSALS]))
    print("reversal_compares = %s" % " ".join(str(turn) for turn in measured_turns))
    for name, (measured, expected) in zip(results, compared["first_corrections"]):
        print("%s_first_correction = %d" % (name, measured))
        print("%s_model_first_correction = %d" % (name, expected))
    print("lock_errors = %d" % lock_errors)
    print("drift_ps = %.4f" % abs(loop.drift(plus, minus) * 1e12))
    print("drift_signed_ps = %.4f" % (loop.drift(plus, minus) * 1e12))
    print("start_error_ps = %.3f" % (min(abs(plus[0]), abs(minus[0])) * 1e12))
    print("spur_dbc = %.2f" % max(spurs))
    print("model_gap_lsb_cycles = %.3f" % compared["lsb_cycles"])
    print("model_error_pct = %.2f" % compared["pct"])
    simulated = sum(run["t"][-1] for run in runs.values()) + offset_run["t"][-1] + held["run"]["t"][-1]
    print("cycles_simulated = %.1f" % (simulated / loop.REF_PERIOD))
    print("window_step_ps = %.3f" % (forced_step * 1e12))
    print("window_step_max_ps = %.3f" % (largest_step * 1e12))
    print("cpu_s = %.0f" % cpu_seconds())
    print("wall_min = %.1f" % ((time.monotonic() - wall_start) / 60))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, cosim.CosimError, OSError, ValueError) as error:
        print("loop bench failed: %s" % error, file=sys.stderr)
        sys.exit(1)
