# ---------------------------------------------------------------------------
# junex/netlist.py  top-level instances reached from a bench port
# ---------------------------------------------------------------------------
"""Which top-level elements of a deck carry a port's signal.

Starting from the port's nodes, every element on a reached node is taken,
and its other nodes are followed unless they are quiet (supplies, bias and
static pins), where no signal of the port can pass. Sources and subcircuit
definitions are not elements of a half.
"""

from junex.errors import MeasureError

ELEMENTS = "xrclmqdbe"


def elements(deck_text):
    """Top-level elements as {name: [nodes]}, subcircuit bodies skipped."""
    found = {}
    depth = 0
    for line in _netlist_lines(deck_text):
        word = line.split()[0].lower()
        if word == ".subckt":
            depth += 1
            continue
        if word == ".ends":
            depth -= 1
            continue
        if depth or word[0] not in ELEMENTS:
            continue
        found[word] = _nodes(line)
    if depth:
        raise MeasureError("unbalanced .subckt in the deck")
    return found


def reached(deck_text, ports, quiet):
    """Names of the elements that a port's nodes reach."""
    table = elements(deck_text)
    quiet = {net.lower() for net in quiet}
    todo = [net.lower() for net in ports]
    missing = [net for net in todo if not any(net in n for n in table.values())]
    if missing:
        raise MeasureError(f"port nodes {missing} are on no element")
    seen, taken = set(todo), set()
    while todo:
        net = todo.pop()
        for name, nodes in table.items():
            if net in nodes and name not in taken:
                taken.add(name)
                for other in nodes:
                    if other not in seen and other not in quiet:
                        seen.add(other)
                        todo.append(other)
    return taken


def _nodes(line):
    words = [w for w in line.split()[1:] if "=" not in w]
    name = line.split()[0].lower()
    if name[0] == "x":
        return [w.lower() for w in words[:-1]]
    if name[0] in "rcl":
        return [w.lower() for w in words[:2]]
    if name[0] in "qd":
        return [w.lower() for w in words[:-1]]
    return [w.lower() for w in words[:4]]


def _netlist_lines(text):
    """Logical lines with every .control ... .endc block left out."""
    control = False
    for line in _logical_lines(text):
        word = line.split()[0].lower()
        if word == ".control":
            control = True
        elif word == ".endc":
            control = False
        elif not control:
            yield line


def _logical_lines(text):
    lines = []
    for raw in text.splitlines():
        raw = raw.split("$")[0].rstrip()
        if not raw.strip() or raw.lstrip().startswith("*"):
            continue
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw.strip())
    return lines
