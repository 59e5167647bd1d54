import sys

import numpy as np

from moisa import cosim, dco, lockcodes, logic, loop, measure, spice

N = 24
# the register reset gains, which the part runs with until software writes others
KP = logic.KP_RESET
KI = logic.KI_RESET
START_PS = 40.0
CYCLES = 300
HELD = 16
RELEASE = 0.5e-9
DIVIDER_DELAY = 0.02
MAX_STEPS_PS = (10, 5, 2)


def fit_oscillator(env, folder, codes, workers):
    """Linear oscillator model around the lock codes, from transistor runs at this corner."""
    band, fine = codes["band"], codes["fine"]
    low, high, empty, full = codes["rows"]
    fine_slope = (high["f_ghz"] - low["f_ghz"]) / (high["fine"] - low["fine"])
    points = [(max(band - 1, 0), fine), (min(band + 1, dco.COARSE_UNITS), fine)]
    band_low, band_high = dco.measure(env, folder, points, workers)
    return {
        "f0": "%.9g" % (low["f_ghz"] + fine_slope * (fine - low["fine"])),
        "kf": "%.9g" % fine_slope,
        "fine0": "%d" % fine,
        "kp": "%.9g" % ((full["f_ghz"] - empty["f_ghz"]) / (full["prop"] - empty["prop"])),
        "kc": "%.9g" % ((band_high - band_low) / (points[1][0] - points[0][0])),
        "coarse0": "%d" % band,
    }


def settle_deck(env, vvp, fit, rises, t_stop, title, step_ps, band, fine):
    outputs = {name: name for name in loop.CODE_NETS}
    outputs.update({name: name for name in ("div_rst_n", "lock", "ref_lost", "start_err")})
    saves = ["ref", "div", "lock", "up", "div_rst_n"] + loop.CODE_NETS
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
                               undefined=levels)
    lines += [
        ".tran {0}p {1:.6g}n 0 {0}p".format(step_ps, t_stop * 1e9 + 0.0003),
        ".options method=trap minbreak=1e-14",
        ".control",
        "save %s" % " ".join("v(%s)" % net for net in saves + ["ref_lost", "start_err"]),
        "run",
        "let vdd_value = %g" % env["vdd"],
    ]
    lines += loop.code_sum_lines()
    lines += [
        "wrdata settle.txt v(ref) v(div) fine_code prop_sum v(lock) v(ref_lost) v(start_err)",
        "echo moisa-done",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def simulate(env, folder, vvp, fit, rises, t_stop, title, band, fine):
    folder.mkdir(parents=True, exist_ok=True)
    # the behavioural edge can stall the step control at a detector event; a smaller
    # maximum step has always cleared it, so the run is retried twice with one
    for attempt, step_ps in enumerate(MAX_STEPS_PS):
        try:
            spice.run(settle_deck(env, vvp, fit, rises, t_stop, title, step_ps, band, fine),
                      folder, "settle", ["settle.txt"])
            break
        except spice.SimulationError:
            if attempt + 1 == len(MAX_STEPS_PS):
                raise
    t, (ref, div, fine_code, prop, lock, lost, failed) = spice.read_wrdata(folder / "settle.txt", 7)
    return t, ref, div, fine_code + prop, lock, (lost, failed), step_ps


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


def main():
    env = spice.corner()
    folder = env["dir"] / "settle_run"
    workers = spice.workers(3)
    vdd = env["vdd"]

    codes = lockcodes.find(env, folder / "lock_codes", N, workers)
    band, fine = codes["band"], codes["fine"]
    fit = fit_oscillator(env, folder / "fit", codes, workers)
    for key in ("f0", "kf", "kp", "kc"):
        print("fit_%s = %s" % (key, fit[key]))

    # ACQUIRE from the lock codes, with the reference moved against the divided clock
    vvp = cosim.build(folder / "rtl", N=N, KP=KP, KI=KI, START_STATE=logic.ACQUIRE,
                      START_BAND=band, START_ACC=fine * 1024)

    # the first reference edge releases the divider, whose first edge follows a period later
    pre_rises = [RELEASE, RELEASE + loop.REF_PERIOD]
    pre_stop = pre_rises[-1] + 1.5e-9
    t, ref, div, code, lock, flags, _ = simulate(env, folder / "pre", vvp, fit, pre_rises, pre_stop,
                                                 "* moisa settle, restart", band, fine)
    div_edges = measure.crossings(t, div, vdd / 2)
    div_edges = div_edges[div_edges > RELEASE + loop.REF_PERIOD / 2]
    if len(div_edges) != 1:
        raise spice.SimulationError("restart gave %d divided edges, expected 1" % len(div_edges))

    # the source edge reaches the detector through the reference buffer
    buffer_delay = measure.crossings(t, ref, vdd / 2)[-1] - pre_rises[-1]
    rises = loop.stepped_rises([RELEASE], div_edges[0] - buffer_delay, START_PS * 1e-12, CYCLES)
    t_stop = rises[-1] + 0.5e-9
    t, ref, div, code, lock, flags, step_ps = simulate(
        env, folder / "run", vvp, fit, rises, t_stop, "* moisa settle, %g ps start" % START_PS,
        band, fine)
    lost, failed = flags
    if np.any(lost > vdd / 2):
        raise spice.SimulationError("ref_lost was raised during the settling run")
    result = loop.cycles(t, ref, div, None, vdd, codes=code, lock=lock)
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
    print("max_step_ps = %g" % step_ps)
    return 0


if __name__ == "__main__":
    sys.exit(main())
