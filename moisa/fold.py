import re

from moisa import dco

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
    header, body = subckt_lines(netlist_text, "dco")
    ports = [word.lower() for word in header[2:] if "=" not in word]
    if ports != [port.lower() for port in dco.PORTS]:
        raise ValueError("the dco's ports differ from the ones the benches drive")
    moving = {port.lower() for port in moving}
    unknown = moving - set(dco.CODE_PORTS)
    if unknown:
        raise ValueError("moving ports %s are not code ports" % ", ".join(sorted(unknown)))

    kept, groups, seen = [], {}, set()
    for line in body:
        call = unit_call(line)
        if call is None:
            kept.append(line)
            continue
        name, code, ring, cell, units, nets = call
        if code not in dco.CODE_PORTS:
            raise ValueError("bank unit %s is driven from %s, not a code port" % (name, code))
        if code in seen:
            raise ValueError("code port %s drives two units" % code)
        seen.add(code)
        if code in moving:
            kept.append(line)
            continue
        if code not in levels:
            raise ValueError("no held level for %s" % code)
        key = (cell, ring, int(levels[code]), units, nets)
        group = groups.setdefault(key, {"code": code, "units": 0, "nets": 0, "count": 0})
        group["units"] += units
        group["nets"] += nets
        group["count"] += 1
    missing = set(dco.CODE_PORTS) - seen
    if missing:
        raise ValueError("code ports %s drive no unit" % ", ".join(sorted(missing)))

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
