import contextlib
import heapq
import itertools
import re
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from moisa import dco, fold, model, noise, spice
from moisa.measure import crossings

REF_PERIOD = 4e-9
TARGET_GHZ = 6.0

# ring nodes held or kicked, as nets of the instance Xdco
RING_NODES = ("ring0", "ring1", "ring2")
SUPPLY_NODE = "vring"
HELD_NODES = RING_NODES + (SUPPLY_NODE,)

# impulse sensitivity
RING_KICKS = 20
SUPPLY_KICKS = 12
KICK_SPACING = 2
KICK_SETTLE = 5
KICK_WIDTH = 4e-12
KICK_SHARE = 0.01
ISF_STEPS_A_PERIOD = 100
# edges this soon after a kick are still moving with the disturbed amplitude
KICK_RECOVERY = 0.6

# bias points over one period
BIAS_POINTS = 12
# a decade apart, from below the offset to above the carrier
NOISE_FREQUENCIES = (1e5, 1e10)
OFFSET_HZ = 1e6


def tap_loads(supply="vdd_load"):
    """One kit inverter on each tap, standing in for the divider, multiplexer and prescaler
    inputs in the ring-only decks."""
    lines = []
    for tap in ("osc_div", "osc_out", "osc_mon"):
        lines.append("N%s_p %s_load %s %s %s pmos_rvt l=20n nfin=4" % (tap, tap, tap, supply, supply))
        lines.append("N%s_n %s_load %s 0 0 nmos_rvt l=20n nfin=4" % (tap, tap, tap))
        lines.append("C%s %s_load 0 {cwire*cfac}" % (tap, tap))
    return "\n".join(lines) + "\n"


def ring_circuit(point):
    """Bias, oscillator and tap loads at one held setting."""
    return ("Vdco vdd_dco 0 {vdd}\n"
            "Vload vdd_load 0 {vdd}\n"
            "Vcode code_high 0 {vdd}\n"
            "Rbias_en bias_en code_high %s\n"
            "Xbias vdd_dco 0 bias_en vstarve bias\n" % dco.SOURCE_OHMS
            + dco.instance(supply="vdd_dco")
            + tap_loads()
            + dco.code_drive(*dco.setting(point)))


# impulse sensitivity function

def kick_plan(period, ring_kicks=RING_KICKS, supply_kicks=SUPPLY_KICKS,
              spacing=KICK_SPACING, settle=KICK_SETTLE):
    """Kick centres (s) and their nodes. Kick k lands a further k/count of a period into its
    slot, so the kicks on one node walk once through the cycle. The next node starts a period
    later, which keeps every kick at least `spacing` periods after the one before."""
    times, nodes = [], []
    slot = settle * period
    for node, count in (("ring0", ring_kicks), (SUPPLY_NODE, supply_kicks)):
        for k in range(count):
            times.append(slot + (k / count) * period)
            nodes.append(node)
            slot += spacing * period
        slot += period
    return np.array(times), nodes, slot + spacing * period


def kick_source(name, node, centres, charge, width=KICK_WIDTH):
    """Triangular current pulses of the given charge into node. A charge of zero keeps the
    same breakpoints, so a reference run takes the same early time steps."""
    peak = 2.0 * charge / width if len(centres) else 0.0
    points = ["0 0"]
    for centre in centres:
        points += ["%.9gp 0" % ((centre - width / 2) * 1e12),
                   "%.9gp %.6g" % (centre * 1e12, peak),
                   "%.9gp 0" % ((centre + width / 2) * 1e12)]
    return "I%s 0 %s pwl(%s)\n" % (name, node, " ".join(points))


def isf_deck(env, point, period, charge, kicked, title=None, stop=None, temp=None):
    """Ring run with charge kicks (or the same breakpoints and none), at the corner's
    temperature or at temp (C). It prints the mean current of the bias and oscillator supply
    from the first kick to the end as supply_current."""
    times, nodes, end = kick_plan(period)
    stop = stop or end
    step = period / ISF_STEPS_A_PERIOD
    sources = ""
    for node in (RING_NODES[0], SUPPLY_NODE):
        centres = times[[k for k, name in enumerate(nodes) if name == node]]
        sources += kick_source("kick_" + node, "xdco." + node, centres, charge if kicked else 0.0)
    title = title or "* ring kicks at coarse %d fine %d prop %d, %s" % (
        dco.setting(point) + ("kicked" if kicked else "reference",))
    return (spice.deck_head(title, env)
            + ring_circuit(point)
            + sources
            + dco.start_conditions(vdd=env["vdd"])
            # the last .temp card is the one ngspice keeps
            + (".temp %g\n" % temp if temp is not None else "")
            + ".options method=trap rshunt=1e8 reltol=1e-4\n"
            + ".tran %.4gp %.6gn 0 %.4gp\n" % (step * 1e12, stop * 1e9, step * 1e12)
            + ".control\n"
            + "save v(xdco.ring0) v(xdco.ring1) v(xdco.ring2) v(xdco.vring) vdco#branch\n"
            + "run\n"
            + "meas tran supply_current avg i(vdco) from=%.6gn to=%.6gn\n" % (times[0] * 1e9, stop * 1e9)
            + "wrdata run.txt v(xdco.ring0) v(xdco.ring1) v(xdco.ring2) v(xdco.vring)\n"
            + "echo moisa-done\n"
            + ".endc\n"
            + ".end\n")


def ring_edges(time, voltage, level):
    """Rising and falling crossings of one node, merged in time order."""
    return np.sort(np.concatenate([crossings(time, voltage, level, "rise"),
                                   crossings(time, voltage, level, "fall")]))


def edge_shift(reference, kicked, period):
    """Kicked minus reference time of every reference edge, each paired with the nearest
    kicked edge. An edge moved by a quarter period or more has lost its pair, which is allowed
    only for the last edge of the reference run, where its partner can fall off the end."""
    reference = np.asarray(reference, dtype=float)
    kicked = np.asarray(kicked, dtype=float)
    if reference.size == 0 or kicked.size == 0:
        raise ValueError("a run has no edges")
    after = np.clip(np.searchsorted(kicked, reference), 0, kicked.size - 1)
    before = np.clip(after - 1, 0, kicked.size - 1)
    nearest = np.where(np.abs(kicked[before] - reference) < np.abs(kicked[after] - reference),
                       kicked[before], kicked[after])
    shift = nearest - reference
    lost = np.flatnonzero(np.abs(shift) >= period / 4)
    if lost.size and (lost.size > 1 or lost[0] != reference.size - 1):
        raise ValueError("%d edges moved by a quarter period or more" % lost.size)
    keep = np.abs(shift) < period / 4
    return reference[keep], shift[keep]


def kick_phases(rises, centres, period):
    """Phase (rad) of each kick centre after the last rising edge of ring0 before it."""
    rises = np.asarray(rises)
    index = np.searchsorted(rises, centres) - 1
    if np.any(index < 0):
        raise ValueError("a kick comes before the first rising edge of ring0")
    return 2 * np.pi * ((np.asarray(centres) - rises[index]) / period % 1.0)


def phase_steps(edge_times, shifts, centres, period, recovery=KICK_RECOVERY):
    """Phase change (rad) caused by each kick, from the edge shifts.

    Between kicks the shift is fitted with a straight line over the edges from `recovery`
    periods after a kick to the next kick, because the kicks leave a slow frequency change
    behind (bias and bank nodes recover over many periods). The step of a kick is the jump
    between the lines on either side, taken at the kick. A later edge means a phase lag, so
    the step is minus 2 pi times the jump over the period.

    Returns the steps and the slowest drift seen (s of shift a period).
    """
    edge_times = np.asarray(edge_times, dtype=float)
    shifts = np.asarray(shifts, dtype=float)
    centres = np.asarray(centres, dtype=float)
    starts = [centres[0] - 3 * period] + list(centres + recovery * period)
    ends = list(centres - KICK_WIDTH) + [np.inf]
    lines = []
    for start, end in zip(starts, ends):
        window = (edge_times > start) & (edge_times < end)
        if window.sum() < 3:
            raise ValueError("fewer than three settled edges between %.4g and %.4g s" % (start, end))
        lines.append(np.polyfit(edge_times[window] - start, shifts[window], 1))
    steps = []
    for k, centre in enumerate(centres):
        before = np.polyval(lines[k], centre - starts[k])
        after = np.polyval(lines[k + 1], centre - starts[k + 1])
        steps.append(-2 * np.pi * (after - before) / period)
    drift = max(abs(line[0]) for line in lines) * period
    return np.array(steps), drift


def analyse_isf(reference_path, kicked_path, period, charge):
    """Sensitivity of phase to charge (rad/C) against kick phase for ring0 and the ring
    supply, with the node capacitance, swing and lags of the other ring nodes."""
    time_ref, (ring0, ring1, ring2, _) = spice.read_wrdata(reference_path, 4)
    time_kick, (kring0, kring1, kring2, _) = spice.read_wrdata(kicked_path, 4)
    centres, nodes, stop = kick_plan(period)
    if time_ref[-1] < 0.99 * stop or time_kick[-1] < 0.99 * stop:
        raise spice.SimulationError("kick runs end at %.4g and %.4g s, before %.4g s"
                                    % (time_ref[-1], time_kick[-1], stop))

    # swing and levels of the running ring
    running = time_ref > centres[0] - 2 * period
    high, low = float(ring0[running].max()), float(ring0[running].min())
    level = 0.5 * (high + low)

    # edge shifts on all three nodes
    times, shifts = [], []
    for ref_wave, kick_wave in ((ring0, kring0), (ring1, kring1), (ring2, kring2)):
        edges, shift = edge_shift(ring_edges(time_ref, ref_wave, level),
                                  ring_edges(time_kick, kick_wave, level), period)
        times.append(edges)
        shifts.append(shift)
    order = np.argsort(np.concatenate(times))
    edge_times = np.concatenate(times)[order]
    edge_shifts = np.concatenate(shifts)[order]
    steps, drift = phase_steps(edge_times, edge_shifts, centres, period)

    rises = crossings(time_ref, ring0, level, "rise")
    measured_period = float(np.median(np.diff(rises[rises > centres[0] - 4 * period])))
    phases = kick_phases(rises, centres, measured_period)

    # node capacitance from the voltage step at the end of each ring0 kick
    ends = centres + KICK_WIDTH / 2
    ring_kicks = np.array([node == "ring0" for node in nodes])
    jumps = np.interp(ends[ring_kicks], time_kick, kring0) - np.interp(ends[ring_kicks], time_ref, ring0)
    capacitance = float(np.median(charge / jumps))

    # lag of ring1 and ring2 behind ring0, as a share of the period
    lags = []
    for wave in (ring1, ring2):
        node_rises = crossings(time_ref, wave, level, "rise")
        node_rises = node_rises[node_rises > centres[0]]
        index = np.searchsorted(rises, node_rises) - 1
        valid = index >= 0
        lags.append(float(np.median((node_rises[valid] - rises[index[valid]]) / measured_period % 1.0)))

    return {
        "period_s": measured_period,
        "charge_c": charge,
        "ring_phase": phases[ring_kicks],
        "ring_sensitivity": steps[ring_kicks] / charge,
        "supply_phase": phases[~ring_kicks],
        "supply_sensitivity": steps[~ring_kicks] / charge,
        "capacitance_f": capacitance,
        "swing_v": high - low,
        "level_v": level,
        "lags": lags,
        "drift_s": float(drift),
    }


def periodic(phases, values, at):
    """Periodic linear interpolation over one cycle of 2 pi."""
    order = np.argsort(phases)
    return np.interp(np.asarray(at) % (2 * np.pi), np.asarray(phases)[order],
                     np.asarray(values)[order], period=2 * np.pi)


# device noise at the bias points

def hold_sources(voltages):
    """Sources that hold the ring nodes and the ring supply, each with a unit transresistance
    that carries its current to a sense node for .noise."""
    lines = ["Vac noise_in 0 dc 0 ac 1", "Rac noise_in 0 1k"]
    for node in HELD_NODES:
        lines.append("Vhold_%s xdco.%s 0 dc %.6g" % (node, node, voltages[node]))
        lines.append("Hsense_%s sense_%s 0 Vhold_%s 1" % (node, node, node))
    return "\n".join(lines) + "\n"


def noise_deck(env, point, bias_points, tag, title=None):
    """One deck that, at each bias point in turn, holds the nodes there and writes the noise
    current into each held node, device by device, to noise_<tag>_<k>_<node>.raw.

    Every .noise makes two plots, the spectra and the totals, so the spectra of analysis
    number a are in plot noise(2a + 1).
    """
    start, stop = NOISE_FREQUENCIES[0], NOISE_FREQUENCIES[-1]
    title = title or "* ring device noise at coarse %d fine %d prop %d" % dco.setting(point)
    lines = [".control", "set filetype=ascii"]
    analysis = 0
    for k, voltages in enumerate(bias_points):
        for node in HELD_NODES:
            lines.append("alter Vhold_%s dc=%.6g" % (node, voltages[node]))
        for node in HELD_NODES:
            lines.append("noise v(sense_%s) Vac dec 1 %g %g 1" % (node, start, stop))
            lines.append("setplot noise%d" % (2 * analysis + 1))
            lines.append("write noise_%s_%02d_%s.raw" % (tag, k, node))
            analysis += 1
    lines += ["echo moisa-done", ".endc", ".end"]
    # KLU gives wrong .noise results, so the sparse solver is named. With the ring held, the
    # operating point fails at some bias points unless every node has a 10 Mohm shunt.
    return (spice.deck_head(title, env)
            + ring_circuit(point)
            + hold_sources(bias_points[0])
            + ".options rshunt=1e7 sparse\n"
            + "\n".join(lines) + "\n")


def read_raw(path):
    """Vectors of an ascii ngspice raw file of real data, as a dict of name to array.
    Names that repeat (some device models name two generators alike) are dropped."""
    text = Path(path).read_text()
    match = re.search(r"^No\. Variables:\s*(\d+)\s*$.*?^No\. Points:\s*(\d+)\s*$", text, re.M | re.S)
    if not match or "\nValues:\n" not in text:
        raise ValueError("%s is not an ascii raw file" % path)
    count, points = int(match.group(1)), int(match.group(2))
    head, body = text.split("\nValues:\n", 1)
    names = []
    for line in head.split("Variables:\n", 1)[1].splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].isdigit():
            names.append(words[1].lower())
    if len(names) != count:
        raise ValueError("%s lists %d of %d variables" % (path, len(names), count))
    numbers = body.split()
    if len(numbers) != points * (count + 1):
        raise ValueError("%s holds %d numbers, expected %d" % (path, len(numbers), points * (count + 1)))
    values = np.array(numbers, dtype=float).reshape(points, count + 1)[:, 1:]
    seen, result = set(), {}
    for k, name in enumerate(names):
        if name in seen:
            result.pop(name, None)
            continue
        seen.add(name)
        result[name] = values[:, k]
    return result


def device_noise(vectors):
    """Total and flicker noise density (A/sqrt(Hz)) of every device, keyed by device name,
    with the frequency axis."""
    if "frequency" not in vectors:
        raise ValueError("noise vectors have no frequency axis")
    devices = {}
    for name, values in vectors.items():
        match = re.match(r"onoise_(.+)_1overf$", name)
        if match and "onoise_" + match.group(1) in vectors:
            device = match.group(1)
            devices[device] = (vectors["onoise_" + device], values)
    if not devices:
        raise ValueError("noise vectors name no device")
    return vectors["frequency"], devices


def netlist_cells(text):
    """Subcircuits of a netlist text as name: (ports, elements), each element its words in
    lower case, with continuation lines joined and comments dropped."""
    cells, current = {}, None
    for line in re.sub(r"\n\+", " ", text).splitlines():
        words = line.split("$")[0].lower().split()
        if not words or words[0].startswith("*"):
            continue
        if words[0] == ".subckt":
            current = words[1]
            cells[current] = ([word for word in words[2:] if "=" not in word], [])
        elif words[0].startswith(".ends"):
            current = None
        elif current and not words[0].startswith("."):
            cells[current][1].append(words)
    return cells


def device_terminals(text, tops=(("xdco", "dco"), ("xbias", "bias")), skip=()):
    """Channel ends of every transistor and both ends of every resistor under the instances
    `tops`, through every level of subcircuit, keyed by the name that ngspice gives the
    device's noise (n.xdco.xlsb3.ncap) and valued (first end, second end, its cell). Nets are
    named as in the top cell, a lower cell's own net with its instance path in front
    (xlsb3.plate). Devices whose names start with one of `skip` are left out."""
    cells = netlist_cells(text)
    terminals = {}

    def walk(cell, path, nets, local):
        if cell not in cells:
            raise ValueError("subcircuit %s is not in the netlist" % cell)

        def net(name):
            return nets.get(name, name if name in ("0", "gnd") else local + name)

        for words in cells[cell][1]:
            name, kind = words[0], words[0][0]
            nodes = [word for word in words[1:] if "=" not in word]
            if kind == "x":
                child = nodes[-1]
                ports = cells.get(child, ([], []))[0]
                if child in cells and len(ports) != len(nodes) - 1:
                    raise ValueError("%s.%s has %d nodes, %s has %d ports"
                                     % (path, name, len(nodes) - 1, child, len(ports)))
                walk(child, path + "." + name, dict(zip(ports, map(net, nodes[:-1]))), local + name + ".")
            elif kind in "mnr" and not name.startswith(tuple(skip)):
                ends = (nodes[0], nodes[1]) if kind == "r" else (nodes[0], nodes[2])
                terminals["%s.%s.%s" % (kind, path, name)] = tuple(map(net, ends)) + (cell,)

    for instance, cell in tops:
        if cell not in cells:
            raise ValueError("subcircuit %s is not in the netlist" % cell)
        walk(cell, instance, {port: port for port in cells[cell][0]}, "")
    return terminals


def unwalked(bias_noise, terminals, tops=("xdco", "xbias"), skip=()):
    """Devices of the oscillator or the bias that gave noise but are not in the walk."""
    names = set()
    for nodes in bias_noise:
        for _, devices in nodes.values():
            names.update(devices)
    inside = [name for name in names if name.split(".")[1:2] and name.split(".")[1] in tops]
    return sorted(name for name in inside if name not in terminals
                  and not name.split(".")[-1].startswith(tuple(skip)))


def injection_sign(terminals, device, node):
    """Sign of the charge into a held node per unit of the device's channel noise current:
    -1 at its drain, +1 at its source. A device that reaches the node another way keeps
    one sign over the cycle, taken as +1."""
    drain = terminals.get(device, (None, None))[0]
    return -1.0 if drain == node else 1.0


def node_sensitivity(isf, node, phase):
    """Phase change per charge (rad/C) into a held node at the given ring0 phase (rad).
    ring1 and ring2 repeat ring0's function, delayed by their measured lag."""
    phase = np.asarray(phase, dtype=float)
    if node == SUPPLY_NODE:
        return periodic(isf["supply_phase"], isf["supply_sensitivity"], phase)
    shift = {"ring0": 0.0, "ring1": isf["lags"][0], "ring2": isf["lags"][1]}[node]
    return periodic(isf["ring_phase"], isf["ring_sensitivity"], phase - 2 * np.pi * shift)


UNIT_GROUPS = {"dco_coarse": "coarse units", "dco_fine": "fine units"}


def device_group(device, terminals=None):
    if ".xbias." in device:
        return "bias"
    for prefix, group in (("n.xdco.nrn", "ring nmos"), ("n.xdco.nrp", "ring pmos"),
                          ("n.xdco.nhead", "header"), ("n.xdco.nt", "taps"), ("n.xdco.nfix", "fixed load")):
        if device.startswith(prefix):
            return group
    entry = (terminals or {}).get(device, ())
    return UNIT_GROUPS.get(entry[2] if len(entry) > 2 else None, "other")


def _log_interp(frequency, values, at):
    return float(np.exp(np.interp(np.log(at), np.log(frequency), np.log(np.maximum(values, 1e-300)))))


def phase_rates(isf, bias_phases, bias_noise, terminals, offset_hz=OFFSET_HZ, carrier_hz=None):
    """Phase-rate noise power ((rad/s)^2/Hz) of every device in terminals, white and flicker.

    bias_noise[m][node] is (frequency, devices) from device_noise at bias point m. At each bias
    point a device's current into every held node is weighted by that node's sensitivity and
    summed, once from its white part at offset_hz, g_low(m), and once from its density at the
    carrier, g_high(m). White noise near the offset converts through the mean of g_low over the
    cycle, and white noise near the carrier and its harmonics through the variance of g_high.
    A transistor whose channel ends on a held node gives the same current at both frequencies,
    so this is the rms of its g. The bias reaches the ring through the header gate behind its
    filter and shows at the offset alone, and a device that couples in through a capacitance
    (bank unit ties, switches and buffers, taps) shows at the carrier alone. Flicker is slow
    against the cycle and converts through the mean. Devices not in terminals are left out.

    Returns (frequency, white, flicker): white[device] a number, flicker[device] an array
    over frequency.
    """
    if len(bias_noise) != len(bias_phases) or not bias_noise:
        raise ValueError("one noise result a bias point is needed")
    carrier_hz = carrier_hz or 1 / isf["period_s"]
    frequency = None
    points = len(bias_phases)
    low, high, slow = {}, {}, {}
    for index, (phase, nodes) in enumerate(zip(bias_phases, bias_noise)):
        missing = [node for node in HELD_NODES if node not in nodes]
        if missing:
            raise ValueError("bias point at %.3f rad lacks noise into %s" % (phase, ", ".join(missing)))
        for node in HELD_NODES:
            axis, devices = nodes[node]
            if frequency is None:
                frequency = np.asarray(axis, dtype=float)
                if not frequency[0] <= offset_hz < carrier_hz <= frequency[-1]:
                    raise ValueError("noise frequencies %g..%g Hz miss the offset or the carrier"
                                     % (frequency[0], frequency[-1]))
            elif not np.allclose(axis, frequency):
                raise ValueError("bias points were analysed at different frequencies")
            weight = float(node_sensitivity(isf, node, phase))
            for device, (total, flicker) in devices.items():
                if device not in terminals:
                    continue
                total, flicker = np.asarray(total), np.asarray(flicker)
                white = np.sqrt(np.maximum(total ** 2 - flicker ** 2, 0.0))
                factor = injection_sign(terminals, device, node) * weight
                if device not in low:
                    low[device], high[device] = np.zeros(points), np.zeros(points)
                    slow[device] = np.zeros((points, frequency.size))
                low[device][index] += factor * _log_interp(frequency, white, offset_hz)
                high[device][index] += factor * _log_interp(frequency, total, carrier_hz)
                slow[device][index] += factor * flicker
    white = {device: float(np.mean(low[device]) ** 2 + np.var(high[device])) for device in low}
    flicker = {device: np.mean(slow[device], axis=0) ** 2 for device in slow}
    return frequency, white, flicker


def phase_noise(frequency, white, flicker, carrier_hz, target_hz=TARGET_GHZ * 1e9,
                offset_hz=OFFSET_HZ, terminals=None):
    """White phase noise at offset_hz (dBc/Hz), the same with flicker, and the flicker corner
    (Hz) of the ring, scaled from its own carrier to target_hz at equal timing noise, with the
    split by device group."""
    white_rate = sum(white.values())
    if not white_rate > 0:
        raise ValueError("the ring has no white noise")
    flicker_rate = sum(flicker.values())
    scale = (target_hz / carrier_hz) ** 2
    white_dbc = noise.dbc(scale * white_rate / (2 * np.pi * offset_hz) ** 2)
    at_offset = white_rate + _log_interp(frequency, flicker_rate, offset_hz)
    total_dbc = noise.dbc(scale * at_offset / (2 * np.pi * offset_hz) ** 2)

    # 1/f^gamma over the lowest decade, then its crossing with the white part
    first, second = flicker_rate[0], flicker_rate[1]
    if not (first > 0 and second > 0):
        raise ValueError("the ring has no flicker noise")
    gamma = np.log(first / second) / np.log(frequency[1] / frequency[0])
    if not gamma > 0:
        raise ValueError("the ring's flicker noise does not fall with frequency")
    corner = frequency[0] * (first / white_rate) ** (1.0 / gamma)

    groups = {}
    for device, value in white.items():
        entry = groups.setdefault(device_group(device, terminals), [0.0, 0.0])
        entry[0] += value
        entry[1] += flicker[device][0]
    split = {group: {"white_share": entry[0] / white_rate, "flicker_share": entry[1] / first}
             for group, entry in groups.items()}
    return {
        "white_dbc": float(white_dbc),
        "total_dbc": float(total_dbc),
        "flicker_corner_hz": float(corner),
        "flicker_slope": float(gamma),
        "white_rate": float(white_rate),
        "flicker_rate": flicker_rate,
        "frequency": frequency,
        "split": split,
    }


def figure_of_merit(l_dbc, carrier_hz, power_w, offset_hz=OFFSET_HZ):
    """Oscillator figure of merit (dB) for L(offset) at a carrier and the power it takes."""
    return float(-l_dbc + 20 * np.log10(carrier_hz / offset_hz) - 10 * np.log10(power_w / 1e-3))


# detector trip offset

DETECTOR_EDGE = 20e-12
DETECTOR_START = 1e-9
DETECTOR_RELEASE = 0.15e-9
TRIP_SPAN = 2.5e-12
TRIP_POINTS = 5
TRIP_RESOLUTION = 50e-15
TRIP_ROUNDS = 4

DETECTOR_CELLS = """
.subckt trip_driver vdd vss in out
Nmp1 mid in vdd vdd pmos_rvt l=20n nfin=3
Nmn1 mid in vss vss nmos_rvt l=20n nfin=3
Nmp2 out mid vdd vdd pmos_rvt l=20n nfin=3
Nmn2 out mid vss vss nmos_rvt l=20n nfin=3
Cw mid vss {cwire*cfac}
.ends trip_driver

.subckt trip_load vdd vss in
Nmp out in vdd vdd pmos_rvt l=20n nfin=2
Nmn out in vss vss nmos_rvt l=20n nfin=2
Cw out vss {cwire*cfac}
.ends trip_load
"""


def pwl_levels(steps, stop, edge=DETECTOR_EDGE):
    """PWL through (time, 0 or 1) steps with edges of the given width, starting low."""
    points, level = ["0 0"], 0
    for time, new in sorted(steps):
        if new != level:
            points += ["%.12g %s" % (time - edge / 2, "{vdd}" if level else "0"),
                       "%.12g %s" % (time + edge / 2, "{vdd}" if new else "0")]
            level = new
    points.append("%.12g %s" % (stop, "{vdd}" if level else "0"))
    return "pwl(%s)" % " ".join(points)


def trip_deck(env, errors, output):
    """Detector with one divided edge a reference cycle, errors[k] (s) after reference edge
    k + 1. The divided clock comes up one period after the detector's reset release."""
    rises = DETECTOR_START + REF_PERIOD * np.arange(len(errors) + 2)
    divided = rises[1:len(errors) + 1] + np.asarray(errors)
    stop = rises[-1] + 0.3e-9

    def clock(edges):
        return pwl_levels([(t, 1) for t in edges] + [(t + REF_PERIOD / 2, 0) for t in edges], stop)

    return (spice.deck_head("* detector trip, %d time errors" % len(errors), env)
            + DETECTOR_CELLS
            + "Vdd vdd 0 pwl(0 0 100p {vdd})\n"
            + "Vref ref_src 0 %s\n" % clock(rises)
            + "Vdiv div_src 0 %s\n" % clock(divided)
            + "Vrst rst_src 0 %s\n" % pwl_levels([(DETECTOR_START + DETECTOR_RELEASE, 1)], stop)
            + "Xref vdd 0 ref_src ref trip_driver\n"
            + "Xdiv vdd 0 div_src div trip_driver\n"
            + "Xrst vdd 0 rst_src rst_n trip_driver\n"
            + "Cref ref 0 {cwire*cfac}\nCdiv div 0 {cwire*cfac}\n"
            + "Xdut vdd 0 ref div rst_n up dn pfd\n"
            + "Xlup vdd 0 up trip_load\nXldn vdd 0 dn trip_load\n"
            # without minbreak a pwl corner can stall the step near 1e-24 s
            + ".options method=trap minbreak=1e-15\n"
            + ".tran 0.5p %.6g 0 1p\n" % stop
            + ".control\nrun\nwrdata %s v(ref) v(div) v(up) v(dn)\necho moisa-done\n.endc\n.end\n" % output)


def detector_signs(path, vdd):
    """Time error at the pins (s) and the sign the detector gave for it (+1 up, -1 dn, 0 when
    up and dn are not clean complements at the next reference edge)."""
    time, (ref, div, up, dn) = spice.read_wrdata(path, 4)
    ref_edges = crossings(time, ref, vdd / 2, "rise")
    div_edges = crossings(time, div, vdd / 2, "rise")
    errors, signs = [], []
    for k in range(len(ref_edges) - 1):
        nearby = div_edges[np.abs(div_edges - ref_edges[k]) < REF_PERIOD / 2]
        if not nearby.size:
            continue
        sample = ref_edges[k + 1]
        high, low = np.interp(sample, time, up) / vdd, np.interp(sample, time, dn) / vdd
        errors.append(nearby[0] - ref_edges[k])
        signs.append(1 if high > 0.8 and low < 0.2 else -1 if high < 0.2 and low > 0.8 else 0)
    return np.array(errors), np.array(signs)


def trip_point(errors, signs):
    """Time error at which the sign turns from dn to up: the middle between the largest
    error read as dn and the smallest read as up. The two must not overlap and no sign may
    be unclear, or the detector has no single trip point."""
    errors, signs = np.asarray(errors, dtype=float), np.asarray(signs)
    if errors.size != signs.size or errors.size < 2:
        raise ValueError("trip point needs one sign for each of two or more time errors")
    if np.any(signs == 0):
        raise ValueError("the detector gave an unclear sign at %.3g s" % errors[signs == 0][0])
    if not (signs > 0).any() or not (signs < 0).any():
        raise ValueError("the sweep from %.3g to %.3g s never changes sign" % (errors.min(), errors.max()))
    highest_dn, lowest_up = errors[signs < 0].max(), errors[signs > 0].min()
    if highest_dn > lowest_up:
        raise ValueError("dn at %.3g s lies above up at %.3g s" % (highest_dn, lowest_up))
    return 0.5 * (highest_dn + lowest_up), (highest_dn, lowest_up)


def trip_ramps(brackets, points, span, shifts=None):
    """Programmed errors of one search round: for each ramp a first compare at the end of the
    span, which gives the ramp's own sign (up for the falling ramp, dn for the rising one)
    whatever came before it, and then `points` errors strictly inside the bracket, moving away
    from that end. shifts[name] is the measured less the programmed error of the round before,
    taken off so that the points land inside the measured bracket."""
    ramps = {}
    for name, (low, high) in brackets.items():
        inner = np.linspace(low, high, points + 2)[1:-1]
        if name == "falling":
            ramp = np.concatenate([[span], inner[::-1]])
        else:
            ramp = np.concatenate([[-span], inner])
        ramps[name] = ramp - (shifts or {}).get(name, 0.0)
    return ramps


def search_trips(compare, span=TRIP_SPAN, points=TRIP_POINTS, resolution=TRIP_RESOLUTION,
                 rounds=TRIP_ROUNDS):
    """Trip after an up and after a dn (s), each held between a dn and an up at most
    `resolution` apart, and the two brackets.

    compare(ramps) runs a falling and a rising ramp of programmed errors and returns, for each,
    the errors measured at the pins and the signs. The first round sweeps the span. Each later
    round sweeps the bracket left by the one before with `points` errors, a k-ary bisection that
    narrows the bracket points + 1 times in one run, because the runs are serial and their
    start-up costs as much as a few compares. Along a falling ramp every compare up to the
    first dn follows an up, so the first dn and the up before it hold the trip after an up;
    the rising ramp holds the trip after a dn likewise.
    """
    brackets = {"falling": (-span, span), "rising": (-span, span)}
    ramps = {"falling": np.linspace(span, -span, points), "rising": np.linspace(-span, span, points)}
    for index in range(rounds):
        results = compare(ramps)
        shifts, trips = {}, {}
        for name, programmed in ramps.items():
            measured, signs = (np.asarray(values, dtype=float) for values in results[name])
            if measured.size != programmed.size:
                raise spice.SimulationError("%s trip ramp compared %d of %d edges"
                                            % (name, measured.size, programmed.size))
            if index:
                # the bracket's own ends stand as measured in the round before
                low, high = brackets[name]
                measured = np.concatenate([measured, [low, high]])
                signs = np.concatenate([signs, [-1, 1]])
            trips[name], brackets[name] = trip_point(measured, signs)
            shifts[name] = float(np.median(measured[:programmed.size] - programmed))
        if max(high - low for low, high in brackets.values()) <= resolution:
            return trips["falling"], trips["rising"], brackets
        ramps = trip_ramps(brackets, points, span, shifts)
    raise ValueError("the trip brackets are still %s after %d rounds"
                     % (", ".join("%.3g s" % (high - low) for low, high in brackets.values()), rounds))


def detector_offset(env, folder, run=spice.run, span=TRIP_SPAN, points=TRIP_POINTS,
                    resolution=TRIP_RESOLUTION):
    """Trip offset (s) of the transistor detector, its hysteresis, the width of the wider
    trip bracket, and the trips after an up and after a dn.

    The detector keeps some memory of its last decision, so the trip is found twice: on
    falling ramps of time errors, where each compare up to the first dn follows an up, and on
    rising ones, where each compare follows a dn. The offset is the middle of the two trips
    and the hysteresis their distance.
    """
    folder = Path(folder)
    rounds = []

    def compare(ramps):
        tag = len(rounds)
        names = {name: "%s%d" % (name, tag) for name in ramps}
        with ThreadPoolExecutor(max_workers=2) as pool:
            jobs = [pool.submit(run, trip_deck(env, ramps[name], label), folder, label, [label])
                    for name, label in names.items()]
            for job in jobs:
                job.result()
        rounds.append(tag)
        return {name: detector_signs(folder / label, env["vdd"]) for name, label in names.items()}

    after_up, after_dn, brackets = search_trips(compare, span, points, resolution)
    width = max(high - low for low, high in brackets.values())
    return 0.5 * (after_up + after_dn), after_dn - after_up, width, (after_up, after_dn)


# divider restart

RESTART_RATIO = 24
RESTART_PHASES = 4
RESTART_HOLD = 6
RESTART_FIRST = 400e-12

RESTART_CELLS = """
.subckt restart_inv in out vdd vss nf=3
Npu out in vdd vdd pmos_rvt l=20n nfin={nf}
Npd out in vss vss nmos_rvt l=20n nfin={nf}
.ends restart_inv
"""


def restart_plan(period, ratio=RESTART_RATIO, phases=RESTART_PHASES, hold=RESTART_HOLD):
    """Release times (s), each a further 1/phases of a period into its slot, and the stop time.
    After each release the divider runs to its first output edge and two periods more, then
    is held for `hold` periods."""
    releases, time = [], RESTART_FIRST
    for k in range(phases):
        releases.append(time + (k / phases) * period)
        time += (ratio + 2 + hold) * period
    return np.array(releases), releases[-1] + (ratio + 2) * period


def restart_deck(env, period, output, ratio=RESTART_RATIO):
    releases, stop = restart_plan(period, ratio)
    steps = []
    for release in releases:
        steps += [(release, 1), (release + (ratio + 2) * period, 0)]
    high = period / 2 - 20e-12
    bits = [(ratio - 16) >> k & 1 for k in range(4)]
    return (spice.deck_head("* divider restart, N %d, %.3g GHz" % (ratio, 1e-9 / period), env)
            + ".include %s\n" % (spice.ROOT / "spice" / "divider.sp")
            + RESTART_CELLS
            # a power-up ramp instead of an operating point, which floating dynamic nodes
            # can keep from converging
            + "Vdd vdd 0 pwl(0 0 50p {vdd})\n"
            + "Vck ck0 0 pulse(0 {vdd} 0 20p 20p %.4gp %.4gp)\n" % (high * 1e12, period * 1e12)
            + "Xck1 ck0 ck1 vdd 0 restart_inv nf=3\nXck2 ck1 clk vdd 0 restart_inv nf=6\n"
            + "Cck clk 0 {cwire*cfac}\n"
            + "Vrst r0 0 %s\n" % pwl_levels(steps, stop)
            + "Xr1 r0 r1 vdd 0 restart_inv nf=3\nXr2 r1 rst_n vdd 0 restart_inv nf=3\n"
            + "Xdiv vdd 0 clk rst_n %s div divider\n" % " ".join("vdd" if b else "0" for b in bits)
            + "Xload div divl vdd 0 restart_inv nf=3\nCdiv div 0 {cwire*cfac}\n"
            # without minbreak a source corner can stall the step near 1e-24 s
            + ".options method=trap minbreak=1e-15\n"
            + ".control\ntran 1p %.5gn 0 1p uic\nwrdata %s v(clk) v(div) v(rst_n)\n"
              "echo moisa-done\n.endc\n.end\n" % (stop * 1e9, output))


def restart_offsets(clock_rises, divided_rises, releases, ratio, period):
    """For each release: the first divided rising edge after it, less the release time and
    ratio periods (the offset), and the fixed part that remains when the wait for the next
    rising clock edge is taken off too."""
    clock_rises = np.asarray(clock_rises)
    divided_rises = np.asarray(divided_rises)
    offsets, fixed = [], []
    for release in releases:
        later = divided_rises[divided_rises > release]
        ticks = clock_rises[clock_rises > release]
        if later.size == 0 or ticks.size == 0:
            raise ValueError("no divided edge after the release at %.4g s" % release)
        if later[0] - release > (ratio + 2) * period:
            raise ValueError("first divided edge %.4g s after the release at %.4g s"
                             % (later[0] - release, release))
        offset = later[0] - release - ratio * period
        offsets.append(offset)
        fixed.append(offset - (ticks[0] - release))
    return np.array(offsets), np.array(fixed)


def restart_range(fixed, period):
    """(min, max) first-edge delay over the restart phase: the fixed part of the releases
    taken by the next clock edge, plus up to one period of waiting. A release inside the
    latch's setup window is taken one period later and shows a fixed part one period longer,
    so those are folded back first."""
    fixed = np.asarray(fixed, dtype=float)
    if fixed.size == 0:
        raise ValueError("no restart was measured")
    base = fixed.min()
    folded = np.where(fixed - base > period / 2, fixed - period, fixed)
    if folded.max() - folded.min() > period / 4:
        raise ValueError("the divider's delay after release spreads over %.3g s" % (folded.max() - folded.min()))
    low = float(np.median(folded))
    return low, low + period


def restart_delay(env, folder, ghz=TARGET_GHZ, ratio=RESTART_RATIO, run=spice.run):
    """Divider restart delay range (s) at ghz and ratio, from RESTART_PHASES releases."""
    folder = Path(folder)
    period = 1e-9 / ghz
    run(restart_deck(env, period, "restart", ratio), folder, "restart", ["restart"])
    time, (clock, divided, reset) = spice.read_wrdata(folder / "restart", 3)
    level = env["vdd"] / 2
    releases = crossings(time, reset, level, "rise")
    if releases.size != RESTART_PHASES:
        raise spice.SimulationError("rst_n rose %d times, expected %d" % (releases.size, RESTART_PHASES))
    clock_rises = crossings(time, clock, level, "rise")
    measured = float(np.median(np.diff(clock_rises[clock_rises > releases[0]])))
    offsets, fixed = restart_offsets(clock_rises, crossings(time, divided, level, "rise"),
                                     releases, ratio, measured)
    return restart_range(fixed, measured), offsets


# oscillator tuning

BAND_GROUP = 4
BAND_PERIODS = 1
BAND_SETTLE = 1
# every eighth band first, then every band that reaches the span where N = 16 to 28 can lock
SPARSE_STEP = 8
COVER_GHZ = (3.85, 7.2)
STEP_PERIODS = 3
STEP_SETTLE = 1
STEP_PS = 1.0


def sparse_bands(step=SPARSE_STEP):
    last = dco.COARSE_UNITS
    return sorted(set(range(0, last + 1, step)) | {last})


def band_groups(bands, group=BAND_GROUP):
    """Runs of the band table, each a few bands at fine 0 and the top fine code, the coarse
    code only rising along a run. The slowest runs come first so that a pool stays full."""
    bands = sorted(bands)
    runs = [[(band, fine) for band in bands[start:start + group] for fine in (0, dco.FINE_MAX)]
            for start in range(0, len(bands), group)]
    return list(reversed(runs))


def uncovered(measured, cover=COVER_GHZ):
    """Bands not yet measured whose fine range, interpolated from their measured neighbours,
    reaches the cover span (GHz). measured[band] = (period at fine 0, at the top fine code)."""
    bands = sorted(measured)
    missing = []
    for band in range(dco.COARSE_UNITS + 1):
        if band in measured:
            continue
        fast = np.interp(band, bands, [measured[b][0] for b in bands])
        slow = np.interp(band, bands, [measured[b][1] for b in bands])
        if 1e-9 / slow <= cover[1] and 1e-9 / fast >= cover[0]:
            missing.append(band)
    return missing


def band_table(rows):
    """64 (period at fine 0, period at the top fine code) pairs in s from run_settings rows,
    and the measured bands. A band left out is interpolated in band from its measured
    neighbours, and the first and the last band must be measured."""
    table = {}
    for row in rows:
        if row["prop"] != dco.PROP_REST or row["fine"] not in (0, dco.FINE_MAX):
            raise ValueError("band table row at coarse %d fine %d prop %d" % (row["coarse"], row["fine"], row["prop"]))
        table.setdefault(row["coarse"], {})[row["fine"]] = row["period_ps"] * 1e-12
    half = [band for band, ends in table.items() if len(ends) != 2]
    if half:
        raise ValueError("band table has only one end of coarse %s" % ", ".join(str(band) for band in half[:8]))
    if 0 not in table or dco.COARSE_UNITS not in table:
        raise ValueError("band table lacks the first or the last band")
    measured = sorted(table)
    pairs = []
    for band in range(dco.COARSE_UNITS + 1):
        pair = [float(np.interp(band, measured, [table[b][fine] for b in measured]))
                for fine in (0, dco.FINE_MAX)]
        pairs.append(tuple(pair))
    for band, (fast, slow) in enumerate(pairs):
        if not slow > fast > 0:
            raise ValueError("band %d: the top fine code does not slow the oscillator" % band)
    return pairs, measured


def target_setting(table, bands=None, ghz=TARGET_GHZ):
    """Band and fine code nearest ghz, in the band (of `bands`, by default all) whose fine
    range holds it nearest its middle, and the step setting around it (the first code of its
    MSB segment)."""
    period = 1e-9 / ghz
    best = None
    for band, (fast, slow) in enumerate(table):
        if bands is not None and band not in bands:
            continue
        if fast <= period <= slow:
            share = (period - fast) / (slow - fast)
            if best is None or abs(share - 0.5) < abs(best[1] - 0.5):
                best = (band, share)
    if best is None:
        raise ValueError("no band reaches %.3g GHz" % ghz)
    band, share = best
    fine = int(round(share * dco.FINE_MAX))
    msb = min(fine // 32, dco.FINE_UNITS - 1)
    return band, fine, 32 * msb


def step_settings(band, base):
    """Held settings for the unit steps: the MSB segment start, 31 LSB units up, one MSB unit
    up, and the proportional bank full."""
    return [(band, base, dco.PROP_REST), (band, base + 31, dco.PROP_REST),
            (band, base + 32, dco.PROP_REST), (band, base, dco.PROP_UNITS)]


def unit_steps(periods):
    """LSB period step (s), MSB unit against 32 LSB units, and proportional unit against the
    LSB, from the periods of the step_settings in order."""
    base, lsb_up, msb_up, prop_up = (float(p) for p in periods)
    lsb = (lsb_up - base) / 31
    if not lsb > 0:
        raise ValueError("31 LSB units do not slow the oscillator")
    msb_to_32lsb = (msb_up - base) / (32 * lsb)
    prop_to_lsb = (prop_up - base) / ((dco.PROP_UNITS - dco.PROP_REST) * lsb)
    if not (msb_to_32lsb > 0 and prop_to_lsb > 0):
        raise ValueError("an MSB or proportional unit does not slow the oscillator")
    return lsb, msb_to_32lsb, prop_to_lsb


def bias_points(path, period, count=BIAS_POINTS):
    """Node voltages at `count` phases evenly over the last whole period of a reference run,
    which has no kicks and has settled longest there, with the phases (rad) after the rising
    edge of ring0."""
    time, (ring0, ring1, ring2, supply) = spice.read_wrdata(path, 4)
    running = time > time[-1] - 3 * period
    level = 0.5 * (ring0[running].max() + ring0[running].min())
    rises = crossings(time, ring0, level, "rise")
    if rises.size < 2:
        raise ValueError("no whole period in the reference run")
    start, measured = rises[-2], rises[-1] - rises[-2]
    phases = 2 * np.pi * np.arange(count) / count
    times = start + measured * np.arange(count) / count
    points = [{name: float(np.interp(t, time, wave))
               for name, wave in zip(HELD_NODES, (ring0, ring1, ring2, supply))} for t in times]
    return phases, points


def read_bias_noise(folder, tag, count):
    """noise_deck results as a list over bias points of {node: (frequency, devices)}."""
    results = []
    for k in range(count):
        nodes = {}
        for node in HELD_NODES:
            nodes[node] = device_noise(read_raw(Path(folder) / ("noise_%s_%02d_%s.raw" % (tag, k, node))))
        results.append(nodes)
    return results


# bank units folded for a run

FOLD_TIE = "Rtie_"


def folded_dco(netlist_text, settings):
    """The dco subcircuit, still named dco, for a run through `settings`, with every group of
    alike bank units (one cell, size and ring node) whose code follows the same levels through
    the run folded into one instance of their summed units and wire loads. The group's code
    ports are tied together inside through 1 Ohm, far below their 1 kOhm drive, so the drive
    resistors act in parallel as before and the folded unit sees the same code line as each
    of the units it replaces. Returns the subcircuit text and the unit instances before and
    after."""
    header, body = fold.subckt_lines(netlist_text, "dco")
    ports = [word.lower() for word in header[2:] if "=" not in word]
    if ports != [port.lower() for port in dco.PORTS]:
        raise ValueError("the dco's ports differ from the ones the benches drive")
    columns = [dco.code_levels(*dco.setting(item)) for item in settings]
    if not columns:
        raise ValueError("a run needs at least one setting")
    kept, groups, seen = [], {}, set()
    for line in body:
        call = fold.unit_call(line)
        if call is None:
            kept.append(line)
            continue
        name, code, ring, cell, units, nets = call
        if code not in dco.CODE_PORTS or code in seen:
            raise ValueError("bank unit %s is driven from %s, not its own code port" % (name, code))
        seen.add(code)
        pattern = tuple(column[code] for column in columns)
        group = groups.setdefault((cell, ring, units, nets, pattern), [])
        group.append(code)
    missing = set(dco.CODE_PORTS) - seen
    if missing:
        raise ValueError("code ports %s drive no unit" % ", ".join(sorted(missing)))

    lines = [" ".join(header[:2] + ports)] + kept
    for index, ((cell, ring, units, nets, _), codes) in enumerate(sorted(groups.items())):
        lines.append("Xfold%d vdd vss %s %s %s units=%d nets=%d"
                     % (index, codes[0], ring, cell, units * len(codes), nets * len(codes)))
        # ties are resistors, because 0 V sources kept some folded operating points from converging
        lines += ["%s%s %s %s 1" % (FOLD_TIE, code, code, codes[0]) for code in codes[1:]]
    lines.append(".ends dco")
    return "\n".join(lines) + "\n", len(seen), len(groups)


def without_subckt(text, name):
    """Netlist text with one subcircuit, its continuation lines included, taken out."""
    out, inside = [], False
    for line in text.splitlines():
        words = line.lower().split()
        if len(words) > 1 and words[0] == ".subckt" and words[1] == name:
            inside = True
        if not inside:
            out.append(line)
        elif words and words[0].startswith(".ends"):
            inside = False
    return "\n".join(out) + "\n"


def folded_env(env, path, settings, pivrel=None):
    """A copy of env whose netlist, written to path, holds the dco folded for a run through
    `settings`, with the solver's pivot threshold set when pivrel is given."""
    path = Path(path).resolve()
    path.parent.mkdir(parents=True, exist_ok=True)
    text = Path(env["netlist"]).read_text()
    subckt, _, _ = folded_dco(text, settings)
    options = ".options pivrel=%g\n" % pivrel if pivrel else ""
    path.write_text(without_subckt(text, "dco") + subckt + options)
    return dict(env, netlist=str(path))


# A folded unit's devices carry m in the thousands, and ngspice then finds no operating point
# for some decks that converge written out, with no setting that suits every deck. Such a deck
# is run again at smaller pivot thresholds, and at last written out.
FOLD_PIVRELS = (None, 1e-5, 1e-7)


def no_operating_point(log_path):
    log = Path(log_path)
    text = log.read_text().lower() if log.is_file() else ""
    return "source stepping failed" in text or "operating point could not be simulated" in text


class Folded:
    """Runs with the bank units folded, and a count of the decks that needed a fallback."""

    def __init__(self):
        self.retries = 0
        self.lock = threading.Lock()

    def run(self, env, folder, name, settings, run):
        """run(env of the deck) for each fallback in turn, while ngspice finds no operating
        point for the deck `name` in folder."""
        attempts = [(pivrel, True) for pivrel in FOLD_PIVRELS] + [(None, False)]
        netlist = Path(folder) / ("%s_cells.spice" % name)
        for index, (pivrel, folded) in enumerate(attempts):
            try:
                return run(folded_env(env, netlist, settings, pivrel) if folded else env)
            except spice.SimulationError:
                if index == len(attempts) - 1 or not no_operating_point(Path(folder) / (name + ".log")):
                    raise
                with self.lock:
                    self.retries += 1


# all blocks at one corner

class Gate:
    """spice.run with at most `count` ngspice runs at once, shared by every thread. Of the
    runs that wait, those of the lowest rank go first, in the order they came."""

    def __init__(self, count):
        self.folded = Folded()
        self.free = count
        self.waiting = []
        self.order = itertools.count()
        self.condition = threading.Condition()

    @contextlib.contextmanager
    def slot(self, rank=0):
        ticket = (rank, next(self.order))
        with self.condition:
            heapq.heappush(self.waiting, ticket)
            self.condition.wait_for(lambda: self.free > 0 and self.waiting[0] == ticket)
            heapq.heappop(self.waiting)
            self.free -= 1
            self.condition.notify_all()
        try:
            yield
        finally:
            with self.condition:
                self.free += 1
                self.condition.notify_all()

    def __call__(self, deck, folder, name, outputs=(), rank=0):
        with self.slot(rank):
            return spice.run(deck, folder, name, outputs)

    def ranked(self, rank):
        return lambda deck, folder, name, outputs=(): self(deck, folder, name, outputs, rank)

    def settings(self, env, folder, settings, periods, settle, step_ps=None, rank=0):
        """dco.run_settings with the bank units folded."""
        with self.slot(rank):
            return self.folded.run(env, folder, "run", settings, lambda deck_env: dco.run_settings(
                deck_env, folder, settings, periods, settle, step_ps))

    def folded_run(self, env, folder, name, outputs, point, deck, rank=0):
        """One run of deck(env) for a held point, with the bank units folded."""
        return self.folded.run(env, folder, name, [point],
                               lambda deck_env: self(deck(deck_env), folder, name, outputs, rank))


# folding check over the first periods of the ring, to the limit set in moisa.fold
FOLD_CHECK_S = 1.5e-9
FOLD_SKIP_PERIODS = 2


def window_period(path, vdd, period, span=FOLD_CHECK_S):
    """Mean period of ring0 (s) from its rising edges over the first `span` seconds of a ring
    run, after the first few periods."""
    time, (ring0, *_) = spice.read_wrdata(path, 4)
    if time[-1] < 0.99 * span:
        raise spice.SimulationError("%s ends at %.4g s, before %.4g s" % (path, time[-1], span))
    rises = crossings(time, ring0, vdd / 2, "rise")
    rises = rises[(rises > FOLD_SKIP_PERIODS * period) & (rises < span - 0.25 * period)]
    if rises.size < 4:
        raise spice.SimulationError("%s has %d ring edges to compare" % (path, rises.size))
    return float((rises[-1] - rises[0]) / (rises.size - 1))


def fold_error(plain_path, folded_path, vdd, period, span=FOLD_CHECK_S):
    """Mean period of the folded run less that of the written-out run (s), from the ring0
    rising edges over the first `span` seconds after the first few periods."""
    return window_period(folded_path, vdd, period, span) - window_period(plain_path, vdd, period, span)


# temperature coefficient: the ring again a few degrees towards the middle of the range
TEMPERATURE_STEP_C = 5.0


def other_temperature(temp, step=TEMPERATURE_STEP_C):
    low, high = model.TEMPERATURE_RANGE_C
    return temp + step if temp <= 0.5 * (low + high) else temp - step


def ring_runs(env, folder, point, period, charge, gate, pool):
    """Start the reference and kicked ring runs, with the held bank units folded, a short
    written-out reference run to check the folding against, and the same short pair at
    another temperature. Returns the runs by name."""
    folder = Path(folder)
    setting = dco.setting(point)
    runs = {name: pool.submit(gate.folded_run, env, folder / name, "run", ["run.txt"], point,
                              lambda deck_env, kicked=kicked: isf_deck(deck_env, point, period, charge, kicked))
            for name, kicked in (("reference", False), ("kicked", True))}
    check = isf_deck(env, point, period, charge, False, stop=FOLD_CHECK_S,
                     title="* ring at coarse %d fine %d prop %d, written out" % setting)
    runs["written_out"] = pool.submit(gate, check, folder / "written_out", "run", ["run.txt"])

    # these wait for the runs that the noise needs
    temp = other_temperature(env["temp"])
    title = "* ring at coarse %d fine %d prop %d, %g C" % (setting + (temp,))
    runs["warm"] = pool.submit(gate.folded_run, env, folder / "warm", "run", ["run.txt"], point,
                               lambda deck_env: isf_deck(deck_env, point, period, charge, False,
                                                         title=title, stop=FOLD_CHECK_S, temp=temp),
                               rank=1)
    check = isf_deck(env, point, period, charge, False, stop=FOLD_CHECK_S, temp=temp,
                     title=title + ", written out")
    runs["warm_written_out"] = pool.submit(gate, check, folder / "warm_written_out", "run", ["run.txt"], rank=1)
    return runs


def supply_power(log, vdd):
    """Bias and oscillator supply power (W) from the supply_current that an ISF run prints."""
    current = spice.measures(log).get("supply_current")
    if current is None:
        raise spice.SimulationError("the ring run printed no supply current")
    return abs(current) * vdd


def ring_noise(env, folder, point, period, charge, runs, gate):
    """ISF and bias-point noise of the ring at one setting near the target frequency, from the
    runs that ring_runs started, its supply power and temperature coefficient, and the folded
    ring's period against the written-out one at both temperatures."""
    folder = Path(folder)
    reference_log, _ = dco.gather([runs["reference"], runs["kicked"]])
    isf = analyse_isf(folder / "reference" / "run.txt", folder / "kicked" / "run.txt", period, charge)

    phases, points = bias_points(folder / "reference" / "run.txt", isf["period_s"])
    halves = [list(range(0, len(points), 2)), list(range(1, len(points), 2))]
    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = [pool.submit(gate.folded_run, env, folder / "noise", "part%d" % part,
                            ["noise_part%d_%02d_%s.raw" % (part, k, node)
                             for k in range(len(half)) for node in HELD_NODES], point,
                            lambda deck_env, part=part, half=half: noise_deck(
                                deck_env, point, [points[k] for k in half], "part%d" % part))
                for part, half in enumerate(halves)]
        dco.gather(jobs)
    bias_noise = [None] * len(points)
    for part, half in enumerate(halves):
        for k, result in zip(half, read_bias_noise(folder / "noise", "part%d" % part, len(half))):
            bias_noise[k] = result

    # every device under the bias and the oscillator, in the netlist as written and as folded
    text = Path(env["netlist"]).read_text()
    terminals = device_terminals(text)
    terminals.update(device_terminals(without_subckt(text, "dco") + folded_dco(text, [point])[0],
                                      skip=(FOLD_TIE.lower(),)))
    missing = unwalked(bias_noise, terminals, skip=(FOLD_TIE.lower(),))
    if missing:
        raise ValueError("devices %s gave noise but are not in the netlist walk" % ", ".join(missing[:5]))
    frequency, white, flicker = phase_rates(isf, phases, bias_noise, terminals)
    result = phase_noise(frequency, white, flicker, 1 / isf["period_s"], terminals=terminals)
    result["devices"] = len(white)
    result["power_w"] = supply_power(reference_log, env["vdd"])
    result["fom_db"] = figure_of_merit(result["total_dbc"], TARGET_GHZ * 1e9, result["power_w"])
    result["isf"] = isf
    result["bias_phases"] = phases

    dco.gather([runs["written_out"], runs["warm"], runs["warm_written_out"]])
    vdd = env["vdd"]
    periods = {name: window_period(folder / name / "run.txt", vdd, period)
               for name in ("reference", "written_out", "warm", "warm_written_out")}
    result["fold_error_s"] = periods["reference"] - periods["written_out"]
    result["fold_error_warm_s"] = periods["warm"] - periods["warm_written_out"]
    for name in ("fold_error_s", "fold_error_warm_s"):
        if abs(result[name]) > fold.TOLERANCE_S:
            raise spice.SimulationError("the folded ring's period differs from the written-out one by %.3g s%s"
                                        % (result[name], " at the other temperature" if "warm" in name else ""))
    step = other_temperature(env["temp"]) - env["temp"]
    result["warm_c"] = step
    result["frequency_per_c"] = (periods["reference"] / periods["warm"] - 1) / step
    result["frequency_per_c_written_out"] = (periods["written_out"] / periods["warm_written_out"] - 1) / step
    return result


def measure(env, folder, count=3):
    """Measure every block at the corner of env and return (parameters, extras): the
    parameters dict of the phase-domain model and the raw results behind it."""
    folder = Path(folder)
    gate = Gate(count)
    # the band table and then the ring make the longest path, so the restart, the detector and
    # the unit steps take the slots that those runs leave free
    late = gate.ranked(1)
    with ThreadPoolExecutor(max_workers=16) as pool:
        restart = detector = None
        # sparse bands, then the bands they show in the span, and any the denser table adds
        rows, extra, passes = [], sparse_bands(), 0
        while extra:
            runs = [pool.submit(gate.settings, env, folder / ("bands%02d" % run[0][0]), run,
                                BAND_PERIODS, BAND_SETTLE) for run in band_groups(extra)]
            if restart is None:
                restart = pool.submit(restart_delay, env, folder / "restart", run=late)
            elif detector is None:
                detector = pool.submit(detector_offset, env, folder / "detector", late)
            rows += [row for result in dco.gather(runs) for row in result]
            table, measured = band_table(rows)
            extra = uncovered({band: table[band] for band in measured})
            passes += 1
            if passes > 3:
                raise ValueError("bands %s still uncovered after three passes" % extra)
        if detector is None:
            detector = pool.submit(detector_offset, env, folder / "detector", late)
        band, fine, base = target_setting(table, measured)

        near = min(rows, key=lambda row: abs(row["f_ghz"] - TARGET_GHZ))
        period = table[band][0] + fine / dco.FINE_MAX * (table[band][1] - table[band][0])
        current = near["dco_mw"] * 1e-3 / env["vdd"]
        charge = KICK_SHARE * current / (3 / period)
        runs = ring_runs(env, folder / "ring", (band, fine), period, charge, gate, pool)
        # unit steps, one held setting a run, so that every run drifts alike from its start
        steps = [pool.submit(gate.settings, env, folder / ("step%d" % k), [item],
                             STEP_PERIODS, STEP_SETTLE, STEP_PS, rank=1)
                 for k, item in enumerate(step_settings(band, base))]
        ring = ring_noise(env, folder / "ring", (band, fine), period, charge, runs, gate)
        lsb, msb_to_32lsb, prop_to_lsb = unit_steps([result[0]["period_ps"] * 1e-12
                                                     for result in dco.gather(steps)])
        offset, hysteresis, resolution, (after_up, after_dn) = detector.result()
        (low, high), offsets = restart.result()

    isf = ring["isf"]
    q_max = isf["capacitance_f"] * isf["swing_v"]
    gamma = noise.isf_from_kicks(isf["ring_sensitivity"] * isf["charge_c"], isf["charge_c"], q_max)
    isf_rms, isf_dc = noise.isf_stats(periodic(isf["ring_phase"], gamma, 2 * np.pi * np.arange(360) / 360))
    params = {
        "corner": env["name"],
        "ref_period_s": REF_PERIOD,
        "vdd": env["vdd"],
        "temp": env["temp"],
        "band_period_s": [list(pair) for pair in table],
        "lsb_s": lsb,
        "msb_to_32lsb": msb_to_32lsb,
        "prop_to_lsb": prop_to_lsb,
        "detector_offset_s": offset,
        "detector_hysteresis_s": hysteresis,
        "detector_noise_s": model.TYPED["detector_noise_s"].value,
        "restart_delay_s": (low, high),
        "ring_white_dbc": ring["white_dbc"],
        "ring_flicker_corner_hz": ring["flicker_corner_hz"],
        "isf_rms": isf_rms,
        "isf_dc": isf_dc,
        "q_max_c": q_max,
        "reference_floor_dbc": model.TYPED["reference_floor_dbc"].value,
        "frequency_per_c": ring["frequency_per_c"],
    }
    extras = {
        "target": (band, fine, base),
        "measured_bands": measured,
        "ring": ring,
        "detector_resolution_s": resolution,
        "detector_trips_s": (after_up, after_dn),
        "restart_offsets_s": offsets,
        "fold_error_s": ring["fold_error_s"],
        "fold_retries": gate.folded.retries,
    }
    return params, extras


def figures(params, extras):
    """Block figures for the bench log, as name to number."""
    table = params["band_period_s"]
    band, fine, _ = extras["target"]
    ring = extras["ring"]
    isf = ring["isf"]
    values = {
        "f_top_ghz": 1e-9 / table[0][0],
        "f_bottom_ghz": 1e-9 / table[-1][1],
        "bands_measured": len(extras["measured_bands"]),
        "target_band": band,
        "target_fine": fine,
        "lsb_fs": params["lsb_s"] * 1e15,
        "lsb_ps_per_ref": params["lsb_s"] * 1e12 * REF_PERIOD * TARGET_GHZ * 1e9,
        "msb_to_32lsb": params["msb_to_32lsb"],
        "prop_to_lsb": params["prop_to_lsb"],
        "detector_offset_ps": params["detector_offset_s"] * 1e12,
        "detector_resolution_ps": extras["detector_resolution_s"] * 1e12,
        "detector_hysteresis_ps": params["detector_hysteresis_s"] * 1e12,
        "detector_trip_after_up_ps": extras["detector_trips_s"][0] * 1e12,
        "detector_trip_after_dn_ps": extras["detector_trips_s"][1] * 1e12,
        "restart_delay_min_ps": params["restart_delay_s"][0] * 1e12,
        "restart_delay_max_ps": params["restart_delay_s"][1] * 1e12,
        "ring_ghz": 1e-9 / isf["period_s"],
        "ring_white_dbc": params["ring_white_dbc"],
        "ring_l1mhz_dbc": ring["total_dbc"],
        "ring_power_mw": ring["power_w"] * 1e3,
        "ring_fom_db": ring["fom_db"],
        "ring_noise_devices": ring["devices"],
        "ring_ppm_per_c": ring["frequency_per_c"] * 1e6,
        "ring_ppm_per_c_written_out": ring["frequency_per_c_written_out"] * 1e6,
        "ring_other_temp_c": params["temp"] + ring["warm_c"],
        "ring_flicker_corner_khz": params["ring_flicker_corner_hz"] * 1e-3,
        "ring_flicker_slope": ring["flicker_slope"],
        "isf_rms": params["isf_rms"],
        "isf_dc": params["isf_dc"],
        "q_max_fc": params["q_max_c"] * 1e15,
        "node_ff": isf["capacitance_f"] * 1e15,
        "isf_drift_fs": isf["drift_s"] * 1e15,
        "fold_error_fs": extras["fold_error_s"] * 1e15,
        "fold_error_other_temp_fs": ring["fold_error_warm_s"] * 1e15,
        "fold_retries": extras["fold_retries"],
    }
    others = 1.0 - ring["split"].get("bias", {"white_share": 0.0})["white_share"]
    values["ring_white_without_bias_dbc"] = params["ring_white_dbc"] + 10 * np.log10(max(others, 1e-30))
    for group, share in sorted(ring["split"].items()):
        name = group.replace(" and ", "_").replace(" ", "_")
        values["ring_white_%s_pct" % name] = 100 * share["white_share"]
        values["ring_flicker_%s_pct" % name] = 100 * share["flicker_share"]
    return values
