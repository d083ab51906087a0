# ---------------------------------------------------------------------------
# junex/flatten.py  kit devices of a deck with their net names
# ---------------------------------------------------------------------------
"""Expand a deck's subcircuits down to the kit's devices.

Each device comes back with its hierarchical name and the full names of its
terminal nets (xdut.xcore.xpair.b1), as ngspice names them in a raw file.
"""

from junex.errors import MeasureError
from junex.netlist import _netlist_lines

GLOBAL = {"0", "gnd"}
DEPTH = 20


def subcircuits(text):
    """{name: (ports, body lines)} of every .subckt in text."""
    found, current = {}, None
    for line in _netlist_lines(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            ports = [w.lower() for w in words[2:] if "=" not in w]
            current = (words[1].lower(), ports, [])
        elif head == ".ends":
            if current is None:
                raise MeasureError(".ends without .subckt")
            found[current[0]] = (current[1], current[2])
            current = None
        elif current is not None:
            current[2].append(line)
    if current is not None:
        raise MeasureError(f"subcircuit {current[0]} has no .ends")
    return found


def devices(text, top, kinds):
    """[(path, kind, nets)] for every instance of a kind under top lines."""
    table = subcircuits(text)
    kinds = {k.lower() for k in kinds}
    found = []
    for line in _top_lines(text):
        _expand(line, "", {}, table, kinds, found)
    found = [d for d in found if d[0].split(".")[0] == top.lower()]
    if not found:
        raise MeasureError(f"no {sorted(kinds)} device under {top}")
    return found


def _expand(line, prefix, mapping, table, kinds, found):
    words = [w for w in line.split() if "=" not in w]
    name = words[0].lower()
    if name[0] != "x":
        return
    model = words[-1].lower()
    nets = [_net(w.lower(), prefix, mapping) for w in words[1:-1]]
    path = prefix + name
    if model in kinds:
        found.append((path, model, nets))
        return
    if model not in table:
        return
    if path.count(".") > DEPTH:
        raise MeasureError(f"{path}: hierarchy deeper than {DEPTH}, "
                           f"or a subcircuit that holds itself")
    ports, body = table[model]
    if len(ports) != len(nets):
        raise MeasureError(f"{path}: {len(nets)} nets for {model}'s "
                           f"{len(ports)} ports")
    inner = dict(zip(ports, nets))
    for child in body:
        _expand(child, path + ".", inner, table, kinds, found)


def _net(word, prefix, mapping):
    if word in GLOBAL:
        return "0"
    if word in mapping:
        return mapping[word]
    return prefix + word


def _top_lines(text):
    depth = 0
    for line in _netlist_lines(text):
        head = line.split()[0].lower()
        if head == ".subckt":
            depth += 1
        elif head == ".ends":
            depth -= 1
        elif not depth:
            yield line
