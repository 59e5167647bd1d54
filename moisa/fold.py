import re
import threading
from pathlib import Path

from moisa import dco, spice
from moisa.measure import crossings

UNIT_CELLS = ("dco_coarse", "dco_fine")
FOLDED = "dco_folded"

# Largest mean-period gap between a folded deck and its written-out twin. Two decks that differ
# in their matrices part by a few fs a period at the same time step (1.47 fs in the model bench
# and 3.38 fs in the loop bench at ff_cold), while a unit lost or doubled in folding moves the
# period by at least one fine unit (8.2 fs at ff_cold), so the limit lies between the two.
TOLERANCE_S = 5e-15


def subckt_lines(text, name):
    """Lines of one subcircuit, continuation lines joined, without its .subckt and .ends."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.rstrip())
    inside, body, header = False, [], None
    for line in lines:
        words = line.split()
        if words and words[0].lower() == ".subckt" and words[1].lower() == name:
            inside, header = True, words
        elif inside and words and words[0].lower().startswith(".ends"):
            return header, body
        elif inside:
            body.append(line)
    raise ValueError("no subcircuit %s in the netlist" % name)


def unit_call(line):
    """(instance, code net, ring net, cell, units, nets) of a bank unit line, or None."""
    words = line.split("$")[0].split()
    if not words or words[0][0] not in "Xx":
        return None
    nodes = [word for word in words[1:] if "=" not in word]
    params = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
    if nodes[-1].lower() not in UNIT_CELLS:
        return None
    if len(nodes) != 5:
        raise ValueError("bank unit %s has %d nodes, expected 4 and its cell" % (words[0], len(nodes) - 1))
    for key in params:
        if key not in ("units", "nets"):
            raise ValueError("bank unit %s has an unknown parameter %s" % (words[0], key))
    units = int(params.get("units", 1))
    nets = int(params.get("nets", 1))
    return words[0], nodes[2].lower(), nodes[3].lower(), nodes[4].lower(), units, nets


def bank_units(netlist_text):
    """The dco's header words and ports, and its body lines each with its bank-unit call (None
    for any other line). A unit not on a code port of its own, or a port that drives no unit,
    raises ValueError."""
    header, body = subckt_lines(netlist_text, "dco")
    ports = [word.lower() for word in header[2:] if "=" not in word]
    if ports != [port.lower() for port in dco.PORTS]:
        raise ValueError("the dco's ports differ from the ones the benches drive")
    lines, seen = [], set()
    for line in body:
        call = unit_call(line)
        if call is not None:
            name, code = call[0], call[1]
            if code not in dco.CODE_PORTS or code in seen:
                raise ValueError("bank unit %s is driven from %s, not its own code port" % (name, code))
            seen.add(code)
        lines.append((line, call))
    missing = set(dco.CODE_PORTS) - seen
    if missing:
        raise ValueError("code ports %s drive no unit" % ", ".join(sorted(missing)))
    return header, ports, lines


def folded(netlist_text, levels, moving):
    """The dco with every bank unit whose code is held folded into one instance a group.

    levels gives the held level (0 or 1) of each code port, and moving the ports that may
    change during the run, which keep their own units. Held units that are alike (one cell,
    ring node, level and size) become one instance whose m is the sum of theirs and whose
    local nets carry the sum of their wire loads, which is exact because alike units in
    parallel see the same voltages. Its code input is the first held port of the group,
    which the logic holds at the same level as the rest. Returns the subcircuit text and
    the count of folded and written-out unit instances.
    """
    _, ports, body = bank_units(netlist_text)
    moving = {port.lower() for port in moving}
    unknown = moving - set(dco.CODE_PORTS)
    if unknown:
        raise ValueError("moving ports %s are not code ports" % ", ".join(sorted(unknown)))

    kept, groups = [], {}
    for line, call in body:
        if call is None or call[1] in moving:
            kept.append(line)
            continue
        name, code, ring, cell, units, nets = call
        if code not in levels:
            raise ValueError("no held level for %s" % code)
        key = (cell, ring, int(levels[code]), units, nets)
        group = groups.setdefault(key, {"code": code, "units": 0, "nets": 0, "count": 0})
        group["units"] += units
        group["nets"] += nets
        group["count"] += 1

    lines = [".subckt %s %s" % (FOLDED, " ".join(ports))]
    lines += kept
    for index, ((cell, ring, level, units, nets), group) in enumerate(sorted(groups.items())):
        lines.append("Xfold%d vdd vss %s %s %s units=%d nets=%d"
                     % (index, group["code"], ring, cell, group["units"], group["nets"]))
    lines.append(".ends %s" % FOLDED)
    written = sum(1 for line in kept if unit_call(line))
    folded_count = sum(group["count"] for group in groups.values())
    return "\n".join(lines) + "\n", folded_count, written


def moving_ports(fine_low, fine_high, prop_low=0, prop_high=dco.PROP_UNITS):
    """Code ports whose level differs somewhere over a fine and a proportional range."""
    if not 0 <= fine_low <= fine_high <= dco.FINE_MAX:
        raise ValueError("fine range %r to %r out of 0..%d" % (fine_low, fine_high, dco.FINE_MAX))
    settings = [(0, fine, prop) for fine in range(fine_low, fine_high + 1)
                for prop in range(prop_low, prop_high + 1)]
    columns = [dco.code_levels(*setting) for setting in settings]
    return sorted(port for port in dco.CODE_PORTS if len({column[port] for column in columns}) > 1)


def device_count(text, top):
    """Devices under one subcircuit of a netlist text, m counted once an instance."""
    cells, name = {}, None
    for line in re.sub(r"\n\+", " ", text).splitlines():
        words = line.split("$")[0].split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            name = words[1].lower()
            cells[name] = [0, []]
        elif words[0].lower().startswith(".ends"):
            name = None
        elif name and words[0][0] in "Nn":
            cells[name][0] += 1
        elif name and words[0][0] in "Xx":
            cells[name][1].append([word for word in words if "=" not in word][-1].lower())

    def total(cell):
        if cell not in cells:
            raise ValueError("subcircuit %s is not in the netlist" % cell)
        own, calls = cells[cell]
        return own + sum(total(child) for child in calls)

    return total(top.lower())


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
    header, ports, body = bank_units(netlist_text)
    columns = [dco.code_levels(*dco.setting(item)) for item in settings]
    if not columns:
        raise ValueError("a run needs at least one setting")
    kept, groups, seen = [], {}, set()
    for line, call in body:
        if call is None:
            kept.append(line)
            continue
        name, code, ring, cell, units, nets = call
        seen.add(code)
        pattern = tuple(column[code] for column in columns)
        group = groups.setdefault((cell, ring, units, nets, pattern), [])
        group.append(code)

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


# folding check over the first periods of the ring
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
