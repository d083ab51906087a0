# ---------------------------------------------------------------------------
# junex/deck.py  decks of the command benches, and their ngspice runs
# ---------------------------------------------------------------------------
"""Compose a deck from signoff's header and cells, and run decks in parallel.

A command bench gets the corner's models in $SIGNOFF_HEADER and the listed
cells (schematic or extracted) in $SIGNOFF_NETLIST. The project's own files
above the cells (junex.sp, the coil, the wire loads) are inlined from the
bench's .include lines, and a file that defines a cell already in the
netlist is left out, as signoff does for a plain deck.
"""

import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from junex.errors import MeasureError
from junex.flatten import subcircuits

INCLUDE = re.compile(r"^\s*\.include\s+(\S+)", re.I)
PARAM = re.compile(r"^\s*\.param\s", re.I)
FAILURE = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted"
                     r"|interrupted due to error|unable to open|undefined parameter"
                     r"|too (few|many) parameters for subcircuit"
                     r"|could not find a valid modelname", re.I | re.M)
JOBS = 3


def inline(path, cells, seen=None):
    """Text of path with its .include lines replaced by the files' text."""
    path = Path(path).resolve()
    seen = set() if seen is None else seen
    if path in seen:
        return ""
    seen.add(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from None

    lines = []
    for line in text.splitlines():
        match = INCLUDE.match(line)
        if not match:
            lines.append(line)
            continue
        target = (path.parent / match.group(1).strip("'\"")).resolve()
        body = inline(target, cells, seen)
        defined = set(subcircuits(body))
        if defined and defined <= cells:
            lines.append(f"* {target.name}: its cells come from the netlist")
        else:
            lines.append(body)
    return "\n".join(lines) + "\n"


def compose(title, body_path, header, netlist, control, circuit=""):
    """A whole deck: title, models, cells, the bench body, a control block.

    circuit holds lines the script writes below the body (sources whose
    waveform it sets).
    """
    header_text = Path(header).read_text()
    netlist_text = Path(netlist).read_text()
    cells = set(subcircuits(netlist_text))
    body = inline(body_path, cells)
    twice = cells & set(subcircuits(body))
    if twice:
        raise MeasureError(f"cells defined twice: {', '.join(sorted(twice))}")
    # the header's parameters (the corner's supplies, a --at value) stated
    # again below the body, as signoff does for a plain deck: ngspice keeps
    # the last .param of a name, so a bench's default (iref=100u) would
    # otherwise win over the value the run asks for
    restated = "\n".join(line for line in header_text.splitlines()
                          if PARAM.match(line))
    return (f"* {title}\n{header_text}\n{netlist_text}\n{body}\n{circuit}\n"
            f"* the header's parameters, stated again\n{restated}\n"
            f".control\n{control}\n.endc\n.end\n")


def output(folder, name, file=None):
    """Path of a file that deck name wrote in its own folder (its raw file
    name.raw unless file is given)."""
    return Path(folder) / name / (file or f"{name}.raw")


def run(decks, folder, jobs=JOBS):
    """Run {name: deck text}, each in its own folder folder/name, jobs at a
    time, one thread each; returns {name: CPU seconds, user and system}.

    Fails on a non-zero exit, an error line in a log or a missing log.
    """
    folder = Path(folder)
    if "SPICE_USERINIT_DIR" not in os.environ:
        raise MeasureError("SPICE_USERINIT_DIR is not set: ngspice would "
                           "run without the kit's device models")
    for name, text in decks.items():
        (folder / name).mkdir(parents=True, exist_ok=True)
        output(folder, name, f"{name}.sp").write_text(text)
    spent = {}

    def one(name):
        where = folder / name
        with open(where / f"{name}.log", "w") as log:
            process = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=where,
                                       stdout=log, stderr=subprocess.STDOUT)
            # wait4 reaps the run and gives its own CPU time
            _, status, usage = os.wait4(process.pid, 0)
            process.returncode = os.waitstatus_to_exitcode(status)
        spent[name] = usage.ru_utime + usage.ru_stime
        text = (where / f"{name}.log").read_text()
        if process.returncode:
            return f"{name}: ngspice exited {process.returncode}"
        found = FAILURE.search(text)
        if found:
            return f"{name}: {found.group(0).strip()}"
        return None

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        problems = [p for p in pool.map(one, sorted(decks)) if p]
    if problems:
        raise MeasureError("; ".join(problems))
    return spent
