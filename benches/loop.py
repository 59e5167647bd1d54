import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from moisa import cosim, dco, lockcodes, logic, loop, measure, model, spice

N = 24
# the largest legal tracking gains give the largest correction a cycle, so the step
# response stands well above the shaper's one-LSB granularity
KP = 15
KI = 2
STEP_PS = 20.0
CYCLES = 12
# the ring's period settles to within 1 fs about 10 ns after power-up at tt
SETTLE_NS = 10.0
SPAN = 24
SAMPLE_DELAY = 1e-9
WORD_FIELDS = (("acc", 20), ("decided", 13), ("state", 3))
COLUMNS = ("ref", "div", "osc_div", "core_clk", "fine", "prop", "coarse", "lock", "ref_lost",
           "start_err", "acc", "decided", "state")


def start_levels(band, fine):
    """Wrapper outputs before the first reference edge, for the operating point."""
    levels = dco.code_levels(band, fine)
    levels.update({"p%d" % bit: (N - 16) >> bit & 1 for bit in range(4)})
    return levels


def loop_deck(env, vvp, rises, t_stop, title, band, fine, closed=True):
    """Every analog block as transistors around the co-simulated logic.

    An open deck feeds the logic no detector sign, so it holds its start codes.
    """
    vdd = env["vdd"]
    outputs = {name: name for name in loop.CODE_NETS}
    outputs.update({"p%d" % bit: "p%d" % bit for bit in range(4)})
    for name in ("div_rst_n", "sel_ref", "force_dco", "ref_lost", "lock", "start_err"):
        outputs[name] = name
    for field, width in WORD_FIELDS:
        outputs.update({"%s%d" % (field, bit): "%s%d" % (field, bit) for bit in range(width)})
    saves = ["ref", "div", "osc_div", "core_clk", "lock", "ref_lost", "start_err"] + loop.CODE_NETS
    saves += ["%s%d" % (field, bit) for field, width in WORD_FIELDS for bit in range(width)]
    release = rises[0]
    lines = [
        spice.deck_head(title, env).rstrip(),
        ".include %s" % (spice.ROOT / "spice" / "divider.sp"),
        "vdd vdd 0 pwl(0 0 100p {vdd})",
        "vdd_osc vdd_osc 0 {vdd}",
        "vno_sign no_sign 0 0",
        loop.reference_source(rises, t_stop),
        "vrst rst_n 0 {vdd}",
        # the logic holds bias_en high, and a bridge on the enable gate stalled the time step
        # at the first reference edge, so the gate is tied high as in the dco bench
        "rbias_en bias_en vdd_osc 1k",
        "xbias vdd_osc 0 bias_en vstarve bias",
        dco.instance(name="xdco", supply="vdd_osc").rstrip(),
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
    lines += cosim.spice_lines(vvp, ["ref", "rst_n"] + signs + ["mon_clk"], outputs,
                               undefined=start_levels(band, fine))
    lines += [
        dco.start_conditions(name="xdco", vdd=vdd).rstrip(),
        ".tran 2p %.6gn 0 2p" % (t_stop * 1e9 + 0.0003),
        # at ff_cold the closed deck's operating point failed (timestep too small) on floating
        # gate nodes of the coarse bank; the shunt the dco bench measures with finds it
        ".options method=trap minbreak=1e-14 rshunt=1e8",
        ".control",
        "save %s" % " ".join("v(%s)" % net for net in saves),
        "run",
        "let vdd_value = %g" % vdd,
    ]
    lines += loop.code_sum_lines()
    for field, width in WORD_FIELDS:
        lines += loop.word_lines(field + "_word", field, width)
    lines += [
        "wrdata loop.txt v(ref) v(div) v(osc_div) v(core_clk) fine_code prop_sum coarse_sum "
        "v(lock) v(ref_lost) v(start_err) acc_word decided_word state_word",
        "echo moisa-done",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def cpu_seconds():
    return resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime


def simulate(env, folder, vvp, rises, t_stop, title, band, fine, closed=True):
    folder.mkdir(parents=True, exist_ok=True)
    spice.run(loop_deck(env, vvp, rises, t_stop, title, band, fine, closed), folder, "loop",
              ["loop.txt"])
    t, columns = spice.read_wrdata(folder / "loop.txt", len(COLUMNS))
    run = dict(zip(COLUMNS, columns))
    run["t"] = t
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


def sampled(run, times, name):
    return np.interp(times + SAMPLE_DELAY, run["t"], run[name])


def first_divided(run, vdd, release, expected):
    edges = measure.crossings(run["t"], run["div"], vdd / 2)
    edges = edges[edges > release + loop.REF_PERIOD / 2]
    if edges.size == 0 or abs(edges[0] - expected) > loop.REF_PERIOD / 4:
        raise spice.SimulationError("no divided edge one period after the release")
    return edges[0]


def tracking(run, times, vdd):
    """Logic words at each time, after checking that the logic stayed in TRACK."""
    words = {}
    for field in ("acc", "decided", "state", "fine", "prop"):
        words[field] = loop.whole_numbers(sampled(run, times, field), field)
    for flag in ("ref_lost", "start_err"):
        if np.any(sampled(run, times, flag) > vdd / 2):
            raise spice.SimulationError("%s was raised during the run" % flag)
    if np.any(words["state"] != logic.TRACK):
        raise spice.SimulationError("the logic left TRACK (states %s)" % sorted(set(words["state"])))
    return words


def judge(run, vdd, first_div, count):
    """Per cycle: time error, applied and decided codes, and the cycles in error.

    The sign is judged on the decided value against the fraction alone, and the applied
    code on its running sum against the decided one, which the shaper keeps within one
    LSB-cycle.
    """
    paired, errors, div_edges = compares(run, vdd, first_div, count)
    words = tracking(run, paired, vdd)

    decided = np.where(words["decided"] >= 4096, words["decided"] - 8192, words["decided"])
    fraction = words["acc"] & 1023
    kicks = (decided - fraction) / 1024.0
    applied = words["fine"] + words["prop"] - dco.PROP_REST
    decided_code = (words["acc"] + decided - fraction) / 1024.0

    oscillator = measure.crossings(run["t"], run["osc_div"], vdd / 2)
    counts = measure.counts_between(oscillator, div_edges[:count + 1])
    wrong_count = np.zeros(count, dtype=bool)
    wrong_count[:counts.size] = counts != N
    wrong_sign = loop.wrong_signs(errors, kicks)
    apart = loop.sums_apart(applied, decided_code)
    wrong_sum = apart > 1.0
    return {
        "ref": paired, "error": errors, "applied": applied, "decided": decided_code,
        "kick": kicks, "apart": apart, "counts": counts,
        "wrong_count": wrong_count, "wrong_sign": wrong_sign, "wrong_sum": wrong_sum,
        "errors": int(np.sum(wrong_count | wrong_sign | wrong_sum)),
    }


def device_count(env):
    text = open(env["netlist"]).read() + open(spice.ROOT / "spice" / "divider.sp").read()
    devices, calls, name = {}, {}, None
    for line in text.replace("\n+", " ").splitlines():
        words = line.split("$")[0].split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            name = words[1].lower()
            devices[name], calls[name] = 0, []
        elif words[0].lower().startswith(".ends"):
            name = None
        elif name and words[0][0] in "Nn":
            devices[name] += 1
        elif name and words[0][0] in "Xx":
            calls[name].append([w for w in words if "=" not in w][-1].lower())

    def total(cell):
        return devices[cell] + sum(total(child) for child in calls[cell])

    top = ["bias", "dco", "divider", "prescaler", "pfd", "clkmux", "outbuf"]
    return sum(total(cell) for cell in top) + 4


def model_parameters(env, code, lsb_s, prop_to_lsb):
    """Phase-domain model parameters for a step response at the start codes.

    Only the lock band enters a step response, and the model trims its period to the
    measured offset, so every band row carries the LSB measured in the whole-loop deck.
    Noise is off, so the noise entries keep the plan's values. The runs stay far from
    the detector's trip point, so its offset does not enter.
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
        "detector_offset_s": 0.0,
        "restart_delay_s": (0.0, 0.0),
        "ring_white_dbc": -91.0,
        "ring_flicker_corner_hz": 0.0,
        "reference_floor_dbc": -155.0,
    }


def predicted(params, start_acc, band, step_s, drift_s, cycles):
    """Time error at each compare from the phase-domain model, as model.step_response, with
    the logic's release edge a period before the first compare.

    The shaper runs once with no sign on that edge, so its carried error enters the first
    compare as it does in the loop deck.
    """
    plant = model.Plant(params, N, noise_on=False)
    fraction = (start_acc & 1023) / 1024
    mean = (plant.period(band, start_acc >> 10)
            + fraction * plant.prop_to_lsb * plant.slope[band])
    plant.period_scale = (plant.ref_period + drift_s) / (N * mean)
    plant.running = True
    plant.x = float(step_s)
    tracker = model.Tracker(N, KP, KI, start_acc)
    tracker.step(0, 0)
    errors = np.empty(cycles)
    sign = (0, 0)
    for k in range(cycles):
        fine, prop = tracker.step(*sign)
        sign = plant.edge(band, fine, prop)
        errors[k] = plant.error
    return errors


def main():
    wall_start = time.monotonic()
    env = spice.corner()
    folder = env["dir"] / "loop_run"
    # the three open runs are the longest step of the longest bench, so they go in one round
    workers = max(3, spice.workers(3))
    vdd = env["vdd"]

    # the whole-range sketch misses by up to 64 codes at ss_hot, and a plane fit stretched that
    # far left 0.45 ps a cycle of drift, so the guess is refined on the oscillator alone
    codes = lockcodes.find(env, folder / "lock_codes", N, workers)
    band = codes["band"]
    print("lock_band = %d" % band)
    print("lock_fine_guess = %.2f" % codes["fine_exact"])

    # the ring settles from power-up with the divider held, then the first reference edge
    # releases the divider and the first compare follows one period later
    release = SETTLE_NS * 1e-9
    nominal = [release + k * loop.REF_PERIOD for k in range(CYCLES + 3)]
    first_guess = release + loop.REF_PERIOD
    t_stop = first_guess + CYCLES * loop.REF_PERIOD + SAMPLE_DELAY + 0.3e-9

    def open_run(acc, stop=t_stop):
        name = "open_%d" % acc
        vvp = cosim.build(folder / name / "rtl", N=N, KP=KP, KI=KI,
                          START_STATE=logic.TRACK, START_BAND=band, START_ACC=acc)
        return simulate(env, folder / name, vvp, nominal, stop,
                        "* moisa loop, open at acc %d" % acc, band, acc >> 10, closed=False)

    # open-loop runs measured over the same window as the loop runs: the guess, the guess
    # with a fraction that keeps a proportional unit on, and a code SPAN above. The unit is
    # the difference of two runs at one fine code and the start code is reached from the
    # guess with the slope, so the fine bank's MSB step errors between far codes enter only
    # the slope (a plane through the guess and codes SPAN either side put them into the
    # unit, 0.31 LSB at tt). A short run a SPAN below gives only its first divided edge, so
    # that a start code on either side of the guess lies between two held codes. A start
    # code farther than SPAN from the guess gets a second round around it.
    open_cpu = 0.0
    guess = codes["fine_exact"]
    for round_index in range(2):
        guess = int(np.clip(round(guess), 16 + SPAN, 1007 - SPAN))
        held = {"centre": guess * 1024, "unit": guess * 1024 + 1023,
                "high": (guess + SPAN) * 1024}
        below = (guess - SPAN) * 1024
        cpu_start = cpu_seconds()
        with ThreadPoolExecutor(max_workers=workers + 1) as pool:
            edge_run = pool.submit(open_run, below, first_guess + 0.5e-9)
            opened = dict(zip(held, pool.map(open_run, held.values())))
            edge_run = edge_run.result()
        open_cpu += cpu_seconds() - cpu_start

        fines, props, changes, trends, firsts = [], [], [], [], []
        for run in opened.values():
            firsts.append(first_divided(run, vdd, release, first_guess))
            paired, errors, _ = compares(run, vdd, firsts[-1], CYCLES + 1)
            # the codes set at each compare act until the next one
            words = tracking(run, paired[:-1], vdd)
            fines.append(np.mean(words["fine"]))
            props.append(np.mean(words["prop"]) - dco.PROP_REST)
            changes.append(loop.mean_change(errors))
            half = CYCLES // 2
            trends.append(loop.mean_change(errors[half:]) - loop.mean_change(errors[:half + 1]))
        start, slope, prop_to_lsb = loop.start_code(fines, props, changes)
        if guess - SPAN <= start <= guess + SPAN:
            break
        guess = start
    open_rounds = round_index + 1
    print("open_rounds = %d" % open_rounds)
    for label, change, trend in zip(held, changes, trends):
        print("open_change_%s_ps = %.4f" % (label, change * 1e12))
        print("open_trend_%s_ps = %.4f" % (label, trend * 1e12))

    # the source edge reaches the detector through the reference buffer
    unit = opened["unit"]
    ref_edges = measure.crossings(unit["t"], unit["ref"], vdd / 2)
    buffer_delay = ref_edges[np.argmin(np.abs(ref_edges - first_guess))] - first_guess

    start_acc = loop.start_acc(start, prop_to_lsb)
    lsb_s = slope / N
    print("start_code = %.4f" % start)
    print("start_acc = %d" % start_acc)
    print("lsb_ps_per_ref = %.4f" % (slope * 1e12))
    print("prop_to_lsb = %.4f" % prop_to_lsb)

    start_fine = start_acc >> 10
    vvp = cosim.build(folder / "rtl", N=N, KP=KP, KI=KI, START_STATE=logic.TRACK,
                      START_BAND=band, START_ACC=start_acc)

    # The first divided edge moves with the ring's phase at the release, nearly linearly in
    # the fine code held before it, so it is interpolated between the held codes around the
    # start code. When the phase wraps over a ring period between them, a short run at the
    # start codes finds the edge.
    held_fines = [below >> 10, held["centre"] >> 10, held["high"] >> 10]
    held_firsts = [first_divided(edge_run, vdd, release, first_guess), firsts[0], firsts[2]]
    for fine, first in zip(held_fines, held_firsts):
        print("first_divided_%d_ns = %.4f" % (fine, first * 1e9))
    try:
        first_div = loop.first_edge(held_fines, held_firsts, start_fine, loop.REF_PERIOD / N)
        print("first_divided_run = 0")
    except ValueError as reason:
        print("first divided edge from a short run: %s" % reason, file=sys.stderr)
        pre = simulate(env, folder / "pre", vvp, nominal[:3], first_guess + 0.5e-9,
                       "* moisa loop, first divided edge", band, start_fine, closed=False)
        first_div = first_divided(pre, vdd, release, first_guess)
        print("first_divided_run = 1")
    print("first_divided_ns = %.4f" % (first_div * 1e9))

    def stepped(step_ps):
        rises = loop.stepped_rises([release], first_div - buffer_delay, step_ps * 1e-12, CYCLES + 2)
        name = "step_%+d" % int(step_ps)
        return name, simulate(env, folder / name, vvp, rises, t_stop,
                              "* moisa loop, phase step %+g ps" % step_ps, band, start_fine)

    cpu_start = cpu_seconds()
    with ThreadPoolExecutor(max_workers=min(2, workers)) as pool:
        runs = dict(pool.map(stepped, (STEP_PS, -STEP_PS)))
    loop_cpu = cpu_seconds() - cpu_start

    lock_errors = 0
    results = {}
    spurs = []
    for name, run in runs.items():
        label = name.replace("+", "p").replace("-", "m")
        result = judge(run, vdd, first_div, CYCLES + 1)
        results[name] = result
        lock_errors += result["errors"]
        errors_ps = result["error"] * 1e12
        print("%s_start_ps = %.3f" % (label, errors_ps[0]))
        print("%s_end_ps = %.3f" % (label, errors_ps[-1]))
        print("%s_count_errors = %d" % (label, np.sum(result["wrong_count"])))
        print("%s_sign_errors = %d" % (label, np.sum(result["wrong_sign"])))
        print("%s_sum_errors = %d" % (label, np.sum(result["wrong_sum"])))
        print("%s_sums_apart_max = %.4f" % (label, result["apart"].max()))
        clock_edges = measure.crossings(run["t"], run["core_clk"], vdd / 2)
        settled = clock_edges[clock_edges > result["ref"][2]]
        worst, _ = measure.spur_dbc(settled, loop.REF_PERIOD, harmonics=3, detrend=2)
        spurs.append(worst)
        np.savetxt(folder / (name + "_cycles.csv"),
                   np.column_stack([result["ref"] * 1e9, errors_ps, result["applied"],
                                    result["decided"], result["kick"], result["apart"]]),
                   delimiter=",", header="ref_ns,error_ps,applied_lsb,decided_lsb,kick_lsb,apart",
                   comments="")

    plus, minus = results["step_+20"]["error"], results["step_-20"]["error"]
    drift = loop.drift(plus, minus)
    response = loop.step_response(plus, minus)

    # the model runs the same two steps from the same start codes, with the offset measured
    params = model_parameters(env, start, lsb_s, prop_to_lsb)
    prediction = [predicted(params, start_acc, band, errors[0], drift, CYCLES + 1)
                  for errors in (plus, minus)]
    predicted_response = loop.step_response(*prediction)
    np.savetxt(folder / "response.csv",
               np.column_stack([np.arange(CYCLES + 1), response * 1e12, predicted_response * 1e12]),
               delimiter=",", header="cycle,transistor_ps,model_ps", comments="")

    simulated = (open_rounds * len(held) + len(runs)) * t_stop / loop.REF_PERIOD
    simulated += open_rounds * (first_guess + 0.5e-9) / loop.REF_PERIOD
    print("response_end_ps = %.3f" % (response[-1] * 1e12))
    print("model_response_end_ps = %.3f" % (predicted_response[-1] * 1e12))
    print("lock_errors = %d" % lock_errors)
    print("drift_ps = %.4f" % abs(drift * 1e12))
    print("drift_signed_ps = %.4f" % (drift * 1e12))
    print("start_error_ps = %.3f" % (min(abs(plus[0]), abs(minus[0])) * 1e12))
    print("spur_dbc = %.2f" % max(spurs))
    print("model_error_pct = %.2f" % loop.model_error_pct(predicted_response, response))
    print("cycles_run = %d" % (plus.size + minus.size))
    print("cpu_s_per_cycle = %.1f" % ((open_cpu + loop_cpu) / simulated))
    print("devices = %d" % device_count(env))
    print("wall_min = %.1f" % ((time.monotonic() - wall_start) / 60))
    return 0


if __name__ == "__main__":
    sys.exit(main())
