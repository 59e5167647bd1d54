import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from moisa import dco, spice
from moisa.logic import BIAS_BYPASS_CYCLES, RESET_EDGES
from moisa.measure import crossings
from moisa.ring import netlist_cells, tap_loads

REF_PERIOD = 4e-9
TARGET_GHZ = 6.0
# the window is the vstarve change that moves the period by this share
PERIOD_SHARE = 2e-4

# fin pitch by gate pitch
FIN_AREA_UM2 = 0.027 * 0.054

# ring runs for the sensitivity
STEP_V = 5e-3
RING_STOP_S = 2.5e-9
RING_FROM_S = 1.0e-9
RING_STEP_PS = 0.5
FREQUENCY_TOLERANCE = 0.05
# A held ring's operating point fails now and then at one vstarve level and not at the next;
# each run tries these shunts in turn, all far above the ring nodes' reactance at GHz.
SHUNTS = (1e7, 1e8, 1e6)

# start-up transient
ENABLE_S = 20e-9
STOP_S = 3e-6
MAX_STEP_S = 0.5e-9
# With enable low the reference branch floats, and the first steps fail at one shunt and not
# at the next, so each run tries these in turn; all are far above the filter's 6 kOhm.
START_SHUNTS = (1e9, 1e8, 1e10)
FINAL_S = 300e-9
# shut-down: the header counts as off below this share of its output
OFF_STOP_S = 2e-6
OFF_SHARE = 0.01


def bypass_release_s(edge_number=RESET_EDGES + BIAS_BYPASS_CYCLES):
    """Earliest and latest fall of bias_bypass after rst_n rises: reference edge number
    `edge_number` after the release lands one to `edge_number` whole periods later."""
    return (edge_number - 1) * REF_PERIOD, edge_number * REF_PERIOD


def subckt_device(text, cell, name):
    """Words of one element of a subcircuit in a netlist text, lower case."""
    cells = netlist_cells(text)
    if cell not in cells:
        raise ValueError("subcircuit %s is not in the netlist" % cell)
    for words in cells[cell][1]:
        if words[0] == name.lower():
            return words
    raise ValueError("%s has no element %s" % (cell, name))


def device_fins(words):
    """nfin times m of a transistor's words."""
    values = dict(word.split("=", 1) for word in words if "=" in word)
    try:
        return int(values["nfin"]) * int(values["m"])
    except (KeyError, ValueError):
        raise ValueError("%s gives no plain nfin and m" % words[0]) from None


def transistor_line(words, name, nodes):
    """The transistor of `words` renamed and placed on four new nodes, same model and size."""
    if len(words) < 6 or words[0][0] != "n":
        raise ValueError("%s is not a four-terminal transistor" % words[0])
    return " ".join([name] + list(nodes) + words[5:]) + "\n"


# leakage and capacitance of the filter capacitor

def capacitor_deck(env, level, words):
    """The filter capacitor alone, gate at `level` and the rest on vdd: its gate current
    and, from a 1 MHz ac run, its capacitance."""
    return (spice.deck_head("* bias filter capacitor at %.4f V" % level, env)
            + "Vdd vdd 0 {vdd}\n"
            + "Vgate gate 0 dc %.6f ac 1\n" % level
            + transistor_line(words, "Ncap", ("vdd", "gate", "vdd", "vdd"))
            + ".control\n"
            + "op\n"
            + "print -i(vgate)\n"
            + "let leakage = -i(vgate)\n"
            + "echo leakage_a = $&leakage\n"
            + "ac lin 1 1meg 1meg\n"
            + "let capacitance = -imag(i(vgate)) / (2 * pi * 1e6)\n"
            + "echo capacitance_f = $&capacitance\n"
            + "echo moisa-done\n"
            + ".endc\n"
            + ".end\n")


def operating_deck(env):
    """The bias enabled with the bypass open and the header on its gate: vstarve settled."""
    return (spice.deck_head("* bias operating point", env)
            + "Vdd vdd 0 {vdd}\n"
            + "Rbias_en bias_en vdd %s\n" % dco.SOURCE_OHMS
            + "Rbias_bypass bias_bypass 0 %s\n" % dco.SOURCE_OHMS
            + "Xbias vdd 0 bias_en bias_bypass vstarve bias\n"
            + header_line(env)
            + "Rring vring 0 100\n"
            + ".control\n"
            + "op\n"
            + "echo vstarve_v = $&v(vstarve)\n"
            + "echo moisa-done\n"
            + ".endc\n"
            + ".end\n")


def header_line(env):
    words = subckt_device(Path(env["netlist"]).read_text(), "dco", "Nhead")
    return transistor_line(words, "Nhead", ("vring", "vstarve", "vdd", "vdd"))


def echoed(log, name):
    """A value that a deck echoed as `name = value`; a missing or garbled one fails."""
    match = re.search(r"^%s\s*=\s*([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)\s*$" % name, log, re.M | re.I)
    if not match:
        raise spice.SimulationError("the run gave no %s" % name)
    return float(match.group(1))


# oscillator sensitivity to vstarve

def ring_deck(env, point, level, shunt):
    return (spice.deck_head("* ring at coarse %d fine %d prop %d, vstarve %.4f V"
                            % (dco.setting(point) + (level,)), env)
            + "Vdco vdd_dco 0 {vdd}\n"
            + "Vload vdd_load 0 {vdd}\n"
            + "Vcode code_high 0 {vdd}\n"
            + "Rbias_en bias_en code_high %s\n" % dco.SOURCE_OHMS
            + "Vstarve vstarve 0 dc %.6f\n" % level
            + dco.instance(supply="vdd_dco")
            + tap_loads()
            + dco.code_drive(*dco.setting(point))
            + dco.start_conditions(vdd=env["vdd"])
            + ".options method=trap rshunt=%g\n" % shunt
            + ".tran %gp %gn 0 %gp\n" % (RING_STEP_PS, RING_STOP_S * 1e9, RING_STEP_PS)
            + ".control\n"
            + "save v(xdco.ring0) v(xdco.vring) i(vdco)\n"
            + "run\n"
            + "wrdata run.txt v(xdco.ring0) v(xdco.vring) i(vdco)\n"
            + "echo moisa-done\n"
            + ".endc\n"
            + ".end\n")


def ring_period(time, ring0, vdd, start=RING_FROM_S):
    """Period of ring0 fitted over its rising edges after `start`."""
    rises = crossings(time, ring0, vdd / 2, "rise")
    rises = rises[rises > start]
    if rises.size < 4:
        raise ValueError("%d rising edges after %g s, at least 4 needed" % (rises.size, start))
    return float(np.polyfit(np.arange(rises.size), rises, 1)[0])


def ring_run(env, folder, point, level, folded=None):
    """Period, mean supply current and vring of the ring with vstarve held at `level`. With
    `folded` (a fold.Folded), the held bank units are folded for the setting."""
    def simulate(deck_env):
        error = None
        for shunt in SHUNTS:
            try:
                return spice.run(ring_deck(deck_env, point, level, shunt), folder, "run", ["run.txt"])
            except spice.SimulationError as failure:
                error = failure
        raise error

    if folded is None:
        simulate(env)
    else:
        folded.run(env, folder, "run", [point], simulate)
    time, (ring0, vring, current) = spice.read_wrdata(Path(folder) / "run.txt", 3)
    if time[-1] < 0.999 * RING_STOP_S:
        raise spice.SimulationError("%s: run ends at %g s" % (folder, time[-1]))
    late = time > RING_FROM_S
    return {"period_s": ring_period(time, ring0, env["vdd"]),
            "current_a": -float(np.mean(current[late])),
            "vring_v": float(np.mean(vring[late]))}


def sensitivity(levels, periods):
    """Relative period change per volt of vstarve, from periods at three or more levels,
    taken about the period at the middle level."""
    levels = np.asarray(levels, dtype=float)
    periods = np.asarray(periods, dtype=float)
    if levels.ndim != 1 or levels.size < 3 or periods.shape != levels.shape:
        raise ValueError("need one period at each of three or more levels")
    if not (np.all(np.isfinite(levels)) and np.all(np.isfinite(periods)) and np.all(periods > 0)):
        raise ValueError("levels and periods must be finite and the periods positive")
    if np.any(np.diff(levels) <= 0):
        raise ValueError("levels must increase")
    middle = periods[levels.size // 2]
    return float(np.polyfit(levels, periods, 1)[0] / middle)


def window_v(per_volt, share=PERIOD_SHARE):
    """vstarve change that moves the period by `share`."""
    if not np.isfinite(per_volt) or per_volt == 0:
        raise ValueError("the period does not move with vstarve")
    return share / abs(per_volt)


def pick_point(env, ghz=TARGET_GHZ):
    """Setting near `ghz` from the tt fit and the process's speed."""
    return corrected_point((0, dco.FINE_MAX // 2), dco.guess_ghz(0, dco.FINE_MAX // 2)
                           * dco.SPEED.get(env.get("process", ""), 0.9), ghz)


def corrected_point(point, measured_ghz, ghz=TARGET_GHZ):
    """The coarse code that moves a setting measured at `measured_ghz` nearest `ghz`, with
    the period taken as linear in the coarse code."""
    coarse, fine = point[:2]
    load = 1.0 + dco.COARSE_STEP * coarse + dco.FINE_SPAN * fine / dco.FINE_MAX
    wanted = load * measured_ghz / ghz
    coarse = round((wanted - 1.0 - dco.FINE_SPAN * fine / dco.FINE_MAX) / dco.COARSE_STEP)
    return (int(np.clip(coarse, 0, dco.COARSE_UNITS)), fine)


def ring_sensitivity(env, folder, level, count=2, folded=None):
    """Sensitivity of the period to vstarve at a setting near 6 GHz, from runs at `level`
    and STEP_V either side. The setting is corrected once if its frequency is off by more
    than FREQUENCY_TOLERANCE. With `folded`, every run folds its held bank units alike."""
    folder = Path(folder)
    point = pick_point(env)
    nominal = ring_run(env, folder / "guess", point, level, folded)
    ghz = 1e-9 / nominal["period_s"]
    if abs(ghz / TARGET_GHZ - 1) > FREQUENCY_TOLERANCE:
        point = corrected_point(point, ghz)
        nominal = ring_run(env, folder / "nominal", point, level, folded)
    levels = (level - STEP_V, level, level + STEP_V)
    with ThreadPoolExecutor(max_workers=count) as pool:
        jobs = [pool.submit(ring_run, env, folder / name, point, at, folded)
                for name, at in (("low", levels[0]), ("high", levels[2]))]
        low, high = dco.gather(jobs)
    periods = [low["period_s"], nominal["period_s"], high["period_s"]]
    return {"point": point, "ghz": 1e-9 / nominal["period_s"], "per_volt": sensitivity(levels, periods),
            "current_a": nominal["current_a"], "vring_v": nominal["vring_v"]}


# start-up from reset release

def startup_deck(env, bypass_fall_s, load_ohms, shunt=START_SHUNTS[0]):
    """Bias, header and a resistor for the ring from reset release: enable rises at
    ENABLE_S through the source impedance, bypass rises with it and falls `bypass_fall_s`
    later."""
    edge = dco.EDGE_PS * 1e-12
    enable = spice.pwl_levels([(ENABLE_S, 1)], STOP_S, edge)
    bypass = spice.pwl_levels([(ENABLE_S, 1), (ENABLE_S + bypass_fall_s, 0)], STOP_S, edge)
    return (spice.deck_head("* bias start-up, bypass open %.1f ns after enable" % (bypass_fall_s * 1e9), env)
            + "Vbias vdd_bias 0 {vdd}\n"
            + "Vhead vdd 0 {vdd}\n"
            + "Venable enable_source 0 %s\n" % enable
            + "Vbypass bypass_source 0 %s\n" % bypass
            + "Rbias_en bias_en enable_source %s\n" % dco.SOURCE_OHMS
            + "Rbias_bypass bias_bypass bypass_source %s\n" % dco.SOURCE_OHMS
            + "Xbias vdd_bias 0 bias_en bias_bypass vstarve bias\n"
            + header_line(env)
            + "Rring vring 0 %.6g\n" % load_ohms
            + "Cw vring 0 {cwire*cfac}\n"
            + ".options method=trap rshunt=%g\n" % shunt
            + ".tran 10p %gn 0 %gn\n" % (STOP_S * 1e9, MAX_STEP_S * 1e9)
            + ".control\n"
            + "save v(vstarve) v(vring) i(vbias)\n"
            + "run\n"
            + "meas tran bias_current avg i(vbias) from=%gn to=%gn\n"
            % ((STOP_S - FINAL_S) * 1e9, STOP_S * 1e9)
            + "wrdata run.txt v(vstarve) v(vring)\n"
            + "echo moisa-done\n"
            + ".endc\n"
            + ".end\n")


def shutdown_deck(env, load_ohms, shunt=START_SHUNTS[0], max_step=MAX_STEP_S):
    """Bias, header and the ring's resistor from the settled bias: enable falls at ENABLE_S
    and bypass rises with it, as rst_n falling does in the logic."""
    edge = dco.EDGE_PS * 1e-12
    enable = "pwl(0 {vdd} %.12g {vdd} %.12g 0 %.12g 0)" % (ENABLE_S - edge / 2, ENABLE_S + edge / 2,
                                                          OFF_STOP_S)
    bypass = spice.pwl_levels([(ENABLE_S, 1)], OFF_STOP_S, edge)
    return (spice.deck_head("* bias shut-down from the settled bias", env)
            + "Vbias vdd_bias 0 {vdd}\n"
            + "Vhead vdd 0 {vdd}\n"
            + "Venable enable_source 0 %s\n" % enable
            + "Vbypass bypass_source 0 %s\n" % bypass
            + "Rbias_en bias_en enable_source %s\n" % dco.SOURCE_OHMS
            + "Rbias_bypass bias_bypass bypass_source %s\n" % dco.SOURCE_OHMS
            + "Xbias vdd_bias 0 bias_en bias_bypass vstarve bias\n"
            + header_line(env)
            + "Rring vring 0 %.6g\n" % load_ohms
            + "Cw vring 0 {cwire*cfac}\n"
            + ".options method=trap rshunt=%g\n" % shunt
            + ".tran 10p %gn 0 %gn\n" % (OFF_STOP_S * 1e9, max_step * 1e9)
            + ".control\n"
            + "save v(vring)\n"
            + "run\n"
            + "wrdata run.txt v(vring)\n"
            + "echo moisa-done\n"
            + ".endc\n"
            + ".end\n")


def off_time(time, voltage, start, share=OFF_SHARE):
    """Time from `start` until `voltage` falls below `share` of its level at `start` and stays
    there. A record that never gets there fails."""
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    if time.ndim != 1 or time.shape != voltage.shape or time.size < 3:
        raise ValueError("time and voltage must be one-dimensional and of one length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(voltage))):
        raise ValueError("the record has NaN or infinite values")
    if not time[0] <= start < time[-1]:
        raise ValueError("start lies outside the record")
    level = float(np.interp(start, time, voltage))
    if not level > 0:
        raise ValueError("the header gives no output at the start")
    above = np.flatnonzero((voltage > share * level) & (time >= start))
    if above.size == 0:
        return 0.0
    last = above[-1]
    if last == time.size - 1:
        raise ValueError("the header is still on at the end of the record")
    edge = share * level
    fraction = (voltage[last] - edge) / (voltage[last] - voltage[last + 1])
    return float(time[last] + fraction * (time[last + 1] - time[last]) - start)


# At ss_hot the shut-down deck stalled about 130 ns after enable fell on a ring load of 120 to
# 127 Ohm at every shunt and on a 0.1 ns step, and ran on a 1 or 2 ns step with the same turn-off
# within 0.07 ns, so a deck that stalls at every shunt is run once more on a 1 ns step.
SHUTDOWN_LAST_STEP_S = 1e-9


def shutdown(env, folder, load_ohms):
    """off_time of the header's output after enable falls, and the maximum step of the run
    that gave it."""
    error = None
    attempts = [(shunt, MAX_STEP_S) for shunt in START_SHUNTS] + [(START_SHUNTS[0], SHUTDOWN_LAST_STEP_S)]
    for shunt, step in attempts:
        try:
            spice.run(shutdown_deck(env, load_ohms, shunt, step), folder, "run", ["run.txt"])
            break
        except spice.SimulationError as failure:
            error = failure
    else:
        raise error
    time, (vring,) = spice.read_wrdata(Path(folder) / "run.txt", 1)
    return off_time(time, vring, ENABLE_S), step


def settle_time(time, voltage, start, window, final=FINAL_S):
    """Time from `start` until `voltage` stays within `window` of its final value, the mean
    over the last `final` seconds. A record that still moves by more than half the window
    over that span has not settled and fails."""
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    if time.ndim != 1 or time.shape != voltage.shape or time.size < 3:
        raise ValueError("time and voltage must be one-dimensional and of one length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(voltage))):
        raise ValueError("the record has NaN or infinite values")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time is not strictly increasing")
    if not window > 0:
        raise ValueError("the window must be positive")
    if not time[0] <= start < time[-1] - final:
        raise ValueError("the start and the final span do not fit in the record")
    tail = time >= time[-1] - final
    settled = np.trapezoid(voltage[tail], time[tail]) / (time[tail][-1] - time[tail][0])
    if np.ptp(voltage[tail]) > 0.5 * window:
        raise ValueError("the record still moves by %.3g V over its last %.3g s" % (np.ptp(voltage[tail]), final))
    outside = np.flatnonzero((np.abs(voltage - settled) > window) & (time >= start))
    if outside.size == 0:
        return 0.0, float(settled)
    last = outside[-1]
    # crossing into the window between the last sample outside and the next
    edge = settled + np.sign(voltage[last] - settled) * window
    fraction = (voltage[last] - edge) / (voltage[last] - voltage[last + 1])
    return float(time[last] + fraction * (time[last + 1] - time[last]) - start), float(settled)


def startup_run(env, folder, bypass_fall_s, load_ohms):
    error = None
    for shunt in START_SHUNTS:
        try:
            return spice.run(startup_deck(env, bypass_fall_s, load_ohms, shunt), folder, "run", ["run.txt"])
        except spice.SimulationError as failure:
            error = failure
    raise error


def startup(env, folder, window, load_ohms, count=2):
    """settle_time of vstarve from enable rising, for the earliest and latest bypass fall,
    with the step that the bypass leaves and the bias's supply current."""
    folder = Path(folder)
    results = []
    with ThreadPoolExecutor(max_workers=count) as pool:
        jobs = [pool.submit(startup_run, env, folder / name, fall, load_ohms)
                for name, fall in zip(("early", "late"), bypass_release_s())]
        logs = dco.gather(jobs)
    for name, fall, log in zip(("early", "late"), bypass_release_s(), logs):
        time, (vstarve, vring) = spice.read_wrdata(folder / name / "run.txt", 2)
        settle, final = settle_time(time, vstarve, ENABLE_S, window)
        before = float(np.interp(ENABLE_S + fall - dco.EDGE_PS * 1e-12, time, vstarve))
        current = spice.measures(log).get("bias_current")
        if current is None:
            raise spice.SimulationError("%s gave no bias current" % (folder / name))
        results.append({"bypass_fall_s": fall, "settle_s": settle, "vstarve_v": final,
                        "step_v": final - before, "bias_current_a": -current,
                        "vring_v": float(np.mean(vring[time > time[-1] - FINAL_S]))})
    return results
