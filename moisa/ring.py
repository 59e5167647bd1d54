import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from moisa import bands, dco, fold, model, noise, spice
from moisa.measure import crossings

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
# The lightly starved ring's folded and written-out decks parted by 10 fs a period at ff_cold
# at a hundred steps a period, so the fold check compares them at twice as many.
FOLD_STEPS_A_PERIOD = 200
# edges this soon after a kick are still moving with the disturbed amplitude
KICK_RECOVERY = 0.6

# bias points over one period
BIAS_POINTS = 12
# from the low end of the jitter band to above the carrier, two points a decade so that the
# bias filter's pole shows in the bias noise
NOISE_FREQUENCIES = (1e4, 1e10)
NOISE_POINTS_A_DECADE = 2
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
            "Rbias_bypass bias_bypass 0 %s\n"
            "Xbias vdd_dco 0 bias_en bias_bypass vstarve bias\n" % (dco.SOURCE_OHMS, dco.SOURCE_OHMS)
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


def isf_deck(env, point, period, charge, kicked, title=None, stop=None, temp=None,
             steps=ISF_STEPS_A_PERIOD):
    """Ring run with charge kicks (or the same breakpoints and none), at the corner's
    temperature or at temp (C). It prints the mean current of the bias and oscillator supply
    from the first kick to the end as supply_current."""
    times, nodes, end = kick_plan(period)
    stop = stop or end
    step = period / steps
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
            lines.append("noise v(sense_%s) Vac dec %d %g %g 1" % (node, NOISE_POINTS_A_DECADE, start, stop))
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


UNIT_GROUPS = {"dco_coarse": "coarse units", "dco_fine": "fine units", "dco_tap": "taps"}


def device_group(device, terminals=None):
    if ".xbias." in device:
        return "bias"
    for prefix, group in (("n.xdco.nrn", "ring nmos"), ("n.xdco.nrp", "ring pmos"),
                          ("n.xdco.nhead", "header"), ("n.xdco.xtap", "taps"), ("n.xdco.nfix", "fixed load")):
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


def bias_rates(isf, bias_phases, bias_noise, terminals):
    """Phase-rate noise power ((rad/s)^2/Hz) of the bias over the noise analysis's frequencies.

    The bias reaches the ring only through the header's gate, slowly against the cycle, so
    each bias device's whole density (white and flicker) at every frequency converts through
    the mean over the cycle of its weighted current into the held nodes. The filter's shape is
    in that density. Returns (frequency, rate).
    """
    if len(bias_noise) != len(bias_phases) or not bias_noise:
        raise ValueError("one noise result a bias point is needed")
    frequency, sums = None, {}
    for index, (phase, nodes) in enumerate(zip(bias_phases, bias_noise)):
        for node in HELD_NODES:
            if node not in nodes:
                raise ValueError("bias point at %.3f rad lacks noise into %s" % (phase, node))
            axis, devices = nodes[node]
            if frequency is None:
                frequency = np.asarray(axis, dtype=float)
            elif not np.allclose(axis, frequency):
                raise ValueError("bias points were analysed at different frequencies")
            weight = float(node_sensitivity(isf, node, phase))
            for device, (total, _) in devices.items():
                if device not in terminals or device_group(device, terminals) != "bias":
                    continue
                entry = sums.setdefault(device, np.zeros((len(bias_phases), frequency.size)))
                entry[index] += injection_sign(terminals, device, node) * weight * np.asarray(total)
    if not sums:
        raise ValueError("no bias device gave noise")
    return frequency, sum(np.mean(entry, axis=0) ** 2 for entry in sums.values())


def phase_noise(frequency, white, flicker, carrier_hz, target_hz=bands.TARGET_GHZ * 1e9,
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
    check = isf_deck(env, point, period, charge, False, stop=fold.FOLD_CHECK_S, steps=FOLD_STEPS_A_PERIOD,
                     title="* ring at coarse %d fine %d prop %d, written out" % setting)
    runs["written_out"] = pool.submit(gate, check, folder / "written_out", "run", ["run.txt"])
    runs["folded_check"] = pool.submit(
        gate.folded_run, env, folder / "folded_check", "run", ["run.txt"], point,
        lambda deck_env: isf_deck(deck_env, point, period, charge, False, stop=fold.FOLD_CHECK_S,
                                  steps=FOLD_STEPS_A_PERIOD))

    # these wait for the runs that the noise needs
    temp = other_temperature(env["temp"])
    title = "* ring at coarse %d fine %d prop %d, %g C" % (setting + (temp,))
    runs["warm"] = pool.submit(gate.folded_run, env, folder / "warm", "run", ["run.txt"], point,
                               lambda deck_env: isf_deck(deck_env, point, period, charge, False,
                                                         title=title, stop=fold.FOLD_CHECK_S, temp=temp),
                               rank=1)
    check = isf_deck(env, point, period, charge, False, stop=fold.FOLD_CHECK_S, temp=temp,
                     title=title + ", written out", steps=FOLD_STEPS_A_PERIOD)
    runs["warm_written_out"] = pool.submit(gate, check, folder / "warm_written_out", "run", ["run.txt"], rank=1)
    runs["warm_folded_check"] = pool.submit(
        gate.folded_run, env, folder / "warm_folded_check", "run", ["run.txt"], point,
        lambda deck_env: isf_deck(deck_env, point, period, charge, False, title=title,
                                  stop=fold.FOLD_CHECK_S, temp=temp, steps=FOLD_STEPS_A_PERIOD),
        rank=1)
    return runs


def drift_runs(env, folder, points, gate, pool):
    """Short folded runs at the corner's temperature and at the other one, for each (name,
    point, period) setting, at the low priority of the runs the noise does not wait for."""
    folder = Path(folder)
    temp = other_temperature(env["temp"])
    runs = {}
    for name, point, period in points:
        for suffix, at in (("", None), ("_warm", temp)):
            title = "* ring at coarse %d fine %d prop %d, %g C" % (
                dco.setting(point) + (env["temp"] if at is None else at,))
            runs[name + suffix] = pool.submit(
                gate.folded_run, env, folder / (name + suffix), "run", ["run.txt"], point,
                lambda deck_env, point=point, period=period, at=at, title=title: isf_deck(
                    deck_env, point, period, 0.0, False, title=title, stop=fold.FOLD_CHECK_S, temp=at),
                rank=1)
    return runs


def drift_coefficients(env, folder, points, runs):
    """Frequency change (1/C) at each setting of drift_runs, by name."""
    dco.gather(list(runs.values()))
    step = other_temperature(env["temp"]) - env["temp"]
    coefficients = {}
    for name, _, period in points:
        cold = fold.window_period(Path(folder) / name / "run.txt", env["vdd"], period)
        warm = fold.window_period(Path(folder) / (name + "_warm") / "run.txt", env["vdd"], period)
        coefficients[name] = (cold / warm - 1) / step
    return coefficients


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
    terminals.update(device_terminals(fold.without_subckt(text, "dco") + fold.folded_dco(text, [point])[0],
                                      skip=(fold.FOLD_TIE.lower(),)))
    missing = unwalked(bias_noise, terminals, skip=(fold.FOLD_TIE.lower(),))
    if missing:
        raise ValueError("devices %s gave noise but are not in the netlist walk" % ", ".join(missing[:5]))
    frequency, white, flicker = phase_rates(isf, phases, bias_noise, terminals)

    # the bias goes to the model as its own source, through the filter's shape
    _, bias = bias_rates(isf, phases, bias_noise, terminals)
    own = [device for device in white if device_group(device, terminals) != "bias"]
    white = {device: white[device] for device in own}
    flicker = {device: flicker[device] for device in own}
    result = phase_noise(frequency, white, flicker, 1 / isf["period_s"], terminals=terminals)
    result["bias_rate"] = bias
    result["bias_fm_psd"] = bias * (isf["period_s"] / (2 * np.pi)) ** 2
    result["devices"] = len(white)
    result["power_w"] = supply_power(reference_log, env["vdd"])
    result["fom_db"] = figure_of_merit(result["total_dbc"], bands.TARGET_GHZ * 1e9, result["power_w"])
    result["isf"] = isf
    result["bias_phases"] = phases

    dco.gather([runs[name] for name in ("written_out", "folded_check", "warm", "warm_written_out",
                                        "warm_folded_check")])
    vdd = env["vdd"]
    periods = {name: fold.window_period(folder / name / "run.txt", vdd, period)
               for name in ("reference", "written_out", "folded_check", "warm", "warm_written_out",
                            "warm_folded_check")}
    result["fold_error_s"] = periods["folded_check"] - periods["written_out"]
    result["fold_error_warm_s"] = periods["warm_folded_check"] - periods["warm_written_out"]
    for name in ("fold_error_s", "fold_error_warm_s"):
        if abs(result[name]) > fold.TOLERANCE_S:
            raise spice.SimulationError("the folded ring's period differs from the written-out one by %.3g s%s"
                                        % (result[name], " at the other temperature" if "warm" in name else ""))
    step = other_temperature(env["temp"]) - env["temp"]
    result["warm_c"] = step
    result["frequency_per_c"] = (periods["reference"] / periods["warm"] - 1) / step
    result["frequency_per_c_written_out"] = (periods["written_out"] / periods["warm_written_out"] - 1) / step
    return result


def isf_from_kicks(phase_shift_rad, charge_c, q_max_c):
    """ISF samples from the phase shifts that small charge kicks caused (Gamma = dphi q_max / dq)."""
    if not (q_max_c > 0 and charge_c > 0):
        raise ValueError("q_max and the kick charge must be positive")
    return np.asarray(phase_shift_rad, dtype=float) * q_max_c / charge_c


def isf_stats(isf):
    """rms and dc of ISF samples spread evenly over one period."""
    isf = np.asarray(isf, dtype=float)
    return float(np.sqrt(np.mean(isf ** 2))), float(np.mean(isf))
