import re
import zlib

import numpy as np

SIGMA_V = 0.010


def cells(text):
    """Subcircuits of a netlist text as name: (header words, body lines), continuation lines
    joined and comments dropped, with the lines outside every subcircuit."""
    found, outside, current = {}, [], None
    for line in re.sub(r"\n\+", " ", text).splitlines():
        line = line.split("$")[0].rstrip()
        words = line.split()
        if words and words[0].lower() == ".subckt":
            current = words[1].lower()
            found[current] = (words, [])
        elif words and words[0].lower().startswith(".ends"):
            current = None
        elif current:
            if words and not words[0].startswith("*"):
                found[current][1].append(line)
        else:
            outside.append(line)
    return found, outside


def offset(seed, path, sigma=SIGMA_V, alike=1):
    """Threshold offset (V) of one device, drawn from its seed and its instance path alone, so
    that a device keeps its offset in every deck of that seed. A device that stands for
    `alike` folded units gets the offset of their mean."""
    generator = np.random.default_rng([int(seed), zlib.crc32(path.lower().encode())])
    return float(generator.normal(0.0, sigma / np.sqrt(alike)))


def mismatched(text, tops, seed, sigma=SIGMA_V):
    """Netlist text in which every transistor under the instances `tops` (instance: cell)
    carries its own delvtrand. A cell called from there is copied once an instance, so each
    instance draws its own offsets. An instance with nets=k stands for k folded units."""
    found, outside = cells(text)
    copies = {}

    def walk(cell, path, alike):
        if cell not in found:
            raise ValueError("subcircuit %s is not in the netlist" % cell)
        header, body = found[cell]
        lines = []
        for line in body:
            words = line.split()
            kind = words[0][0].lower()
            if kind == "n":
                if any(word.lower().startswith("delvtrand=") for word in words):
                    raise ValueError("%s.%s already has a delvtrand" % (path, words[0]))
                value = offset(seed, "%s.%s" % (path, words[0]), sigma, alike)
                lines.append("%s delvtrand=%.6g" % (line, value))
            elif kind == "x":
                nodes = [word for word in words[1:] if "=" not in word]
                params = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
                child = nodes[-1].lower()
                if child not in found:
                    raise ValueError("%s.%s calls %s, which is not in the netlist" % (path, words[0], child))
                inner = "%s.%s" % (path, words[0].lower())
                name = "%s_%s" % (child, inner.replace(".", "_"))
                copies[name] = walk(child, inner, alike * int(params.get("nets", 1)))
                lines.append(" ".join([words[0]] + nodes[:-1] + [name]
                                      + [word for word in words[1:] if "=" in word]))
            else:
                lines.append(line)
        return header, lines

    tops = {instance.lower(): cell.lower() for instance, cell in tops.items()}
    for instance, cell in tops.items():
        copies[cell] = walk(cell, instance, 1)
    if len(set(tops.values())) != len(tops):
        raise ValueError("each cell may have one mismatched instance")

    out = [line for line in outside if line.strip()]
    for name, (header, body) in found.items():
        if name in copies:
            continue
        out += [" ".join(header)] + body + [".ends %s" % name]
    for name, (header, body) in copies.items():
        out += [" ".join(header[:1] + [name] + header[2:])] + body + [".ends %s" % name]
    return "\n".join(out) + "\n"
