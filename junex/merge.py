# ---------------------------------------------------------------------------
# junex/merge.py  merge the fingers and segments of an extracted netlist
# ---------------------------------------------------------------------------
"""One device a multi-finger MOS and one a segmented resistor.

Magic extracts a multi-finger MOS as one device a finger, and the layout
draws each long rppd as straight segments in series. ngspice then solves
every finger and segment apart, several times slower on this core.

Fingers in parallel (same model and length, the same gate and bulk, the
same pair of drain and source in either order) become one device: w, as,
ad, ps and pd add up and ng counts the fingers. A finger drawn source-first
has its as and ad (ps and pd) exchanged before it is added.

Segments in series (rppd of one width and bulk meeting at a node that no
other device, port or named net touches) become one resistor of the summed
length. The capacitors of the joint go half to each end, so the netlist
keeps all of Magic's capacitance, but for a half that would join a node to
itself.

    python3 -m junex.merge EXTRACTED MERGED
"""

import re
import sys
from pathlib import Path

from junex.errors import MeasureError

MOS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos")
RESISTOR = "rppd"
SUMMED = ("w", "as", "ad", "ps", "pd")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
NUMBER = re.compile(r"^([-+]?[0-9.]+(?:e[-+]?\d+)?)([fpnum]?)$", re.I)


def value(text):
    """A SPICE number with an optional scale letter (1.96u), in SI."""
    found = NUMBER.match(text.strip())
    if not found:
        raise MeasureError(f"{text!r} is not a number")
    return float(found.group(1)) * SCALE.get(found.group(2).lower(), 1.0)


def merge(text):
    """(text, fingers, MOS devices, segments, resistors) of a merged netlist."""
    text, fingers, devices = merge_fingers(text)
    text, pieces, resistors = merge_segments(text)
    return text, fingers, devices, pieces, resistors


def merge_segments(text):
    """Text with each chain of rppd segments as one resistor."""
    lines = _joined(text)
    ports = set()
    for line in lines:
        if line.lower().startswith(".subckt"):
            ports |= {word.lower() for word in line.split()[2:] if "=" not in word}
    before = sum(1 for line in lines if _resistor(line))
    while True:
        joint = _joint(lines, ports)
        if joint is None:
            break
        lines = _join(lines, *joint)
    after = sum(1 for line in lines if _resistor(line))
    return "\n".join(_summed(lines)) + "\n", before, after


def _summed(lines):
    """Lines with the capacitors between the same two nodes as one."""
    total, first, result = {}, {}, []
    for line in lines:
        words = line.split()
        if words and words[0][:1].upper() == "C" and len(words) == 4:
            key = tuple(sorted((words[1], words[2])))
            if key not in total:
                first[key] = len(result)
                result.append(None)
                total[key] = 0.0
            total[key] += value(words[3])
        else:
            result.append(line)
    for number, (key, farads) in enumerate(total.items()):
        result[first[key]] = f"Cm{number} {key[0]} {key[1]} {farads:.6g}"
    return result


def _resistor(line):
    words = line.split()
    return (len(words) >= 5 and words[0][:1].lower() == "x"
            and words[4].lower() == RESISTOR)


def _joint(lines, ports):
    """(node, first, second) of a joint between two segments, or None."""
    uses, ends = {}, {}
    for index, line in enumerate(lines):
        words = line.split()
        if not words or words[0][:1].lower() != "x":
            continue
        nodes = [w.lower() for w in words[1:] if "=" not in w][:-1]
        for node in nodes:
            uses[node] = uses.get(node, 0) + 1
        if _resistor(line):
            for node in nodes[:2]:
                ends.setdefault(node, []).append(index)
    for node, found in ends.items():
        if (len(found) == 2 and uses[node] == 2 and node not in ports
                and node not in ("0", "gnd")):
            first, second = (lines[i].split() for i in found)
            same = (first[3].lower() == second[3].lower()
                    and _params(first[5:]).get("w") == _params(second[5:]).get("w")
                    and found[0] != found[1])
            if same:
                return node, found[0], found[1]
    return None


def _join(lines, node, first, second):
    """Lines with two segments at node as one, and node's capacitors split."""
    one, two = lines[first].split(), lines[second].split()
    outer = [n for n in one[1:3] + two[1:3] if n.lower() != node]
    if len(outer) != 2:
        raise MeasureError(f"segments {one[0]} and {two[0]} do not form a chain")
    params = _params(one[5:])
    length = value(params["l"]) + value(_params(two[5:])["l"])
    params["l"] = f"{length:.6g}"
    fields = " ".join(f"{key}={val}" for key, val in params.items())
    joined = f"{one[0]} {outer[0]} {outer[1]} {one[3]} {one[4]} {fields}"

    result = []
    for index, line in enumerate(lines):
        words = line.split()
        if index == first:
            result.append(joined)
        elif index == second:
            continue
        elif words and words[0][:1].upper() == "C" and node in (w.lower() for w in words[1:3]):
            other = words[2] if words[1].lower() == node else words[1]
            half = value(words[3]) / 2
            for tag, end in zip("ab", outer):
                if end.lower() != other.lower():
                    result.append(f"{words[0]}{tag} {end} {other} {half:.6g}")
        elif words and words[0][:1].upper() == "R" and node in (w.lower() for w in words[1:3]):
            continue
        else:
            result.append(line)
    return result


def merge_fingers(text):
    """Text of a netlist with each group of parallel fingers as one device."""
    lines = _joined(text)
    groups, order, out = {}, [], []
    for line in lines:
        words = line.split()
        model = _model(words)
        if model not in MOS:
            out.append(line)
            continue
        name, (drain, gate, source, bulk) = words[0], words[1:5]
        params = _params(words[6:])
        if "l" not in params or "w" not in params:
            raise MeasureError(f"{name}: no w or l")
        if params.get("ng", "1") not in ("1", "1.0") or "m" in params:
            raise MeasureError(f"{name}: already several fingers; merge once only")
        key = (model, value(params["l"]), gate, bulk, frozenset((drain, source)))
        if key not in groups:
            groups[key] = {"name": name, "drain": drain, "source": source,
                           "params": params, "sums": dict.fromkeys(SUMMED, 0.0),
                           "count": 0}
            order.append(key)
            out.append(key)
        group = groups[key]
        flipped = drain != group["drain"]
        for field in SUMMED:
            own = field
            if flipped and field[0] in "ap":
                own = field[0] + {"s": "d", "d": "s"}[field[1]]
            group["sums"][field] += value(params.get(own, "0"))
        group["count"] += 1

    merged = []
    for item in out:
        if isinstance(item, str):
            merged.append(item)
            continue
        group = groups[item]
        params = dict(group["params"])
        params["w"] = f"{group['sums']['w']:.6g}"
        for field in ("as", "ad", "ps", "pd"):
            params[field] = f"{group['sums'][field]:.6g}"
        params["ng"] = str(group["count"])
        fields = " ".join(f"{key}={val}" for key, val in params.items())
        model, _, gate, bulk, _ = item
        merged.append(f"{group['name']} {group['drain']} {gate} "
                      f"{group['source']} {bulk} {model} {fields}")
    return "\n".join(merged) + "\n", sum(g["count"] for g in groups.values()), len(groups)


def _joined(text):
    """Lines with their + continuations joined."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw)
    return lines


def _model(words):
    """Model of an X line with four terminals, lower case, or None."""
    if len(words) < 6 or words[0][:1].lower() != "x":
        return None
    return words[5].lower() if "=" not in words[5] else None


def _params(words):
    params = {}
    for word in words:
        if "=" not in word:
            raise MeasureError(f"unexpected word {word!r} among parameters")
        key, val = word.split("=", 1)
        params[key.lower()] = val
    return params


def main(argv):
    if len(argv) != 3:
        raise SystemExit("usage: python3 -m junex.merge EXTRACTED MERGED")
    source, target = Path(argv[1]), Path(argv[2])
    try:
        text, fingers, devices, pieces, resistors = merge(source.read_text())
    except (MeasureError, OSError) as error:
        raise SystemExit(f"error: {error}")
    if devices == 0:
        raise SystemExit(f"error: no MOS device in {source}")
    summary = (f"{fingers} MOS fingers as {devices} devices, "
               f"{pieces} rppd segments as {resistors} resistors")
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(f"* {target.name}: generated by junex/merge.py from "
                      f"{source.name}: {summary}\n" + text)
    print(summary)


if __name__ == "__main__":
    main(sys.argv)
