"""Reading the project's cell netlists."""

import re

from .spice import BenchError


def subckt(text, name):
    """Ports and body lines of one subcircuit."""
    match = re.search(rf"^\.subckt\s+{re.escape(name)}\s+(.*?)$(.*?)^\.ends", text, re.M | re.S | re.I)
    if match is None:
        raise BenchError(f"subcircuit {name} not found")
    lines = []
    for line in match.group(2).splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            lines.append(line)
    return [port.lower() for port in match.group(1).split()], lines


def weight_pair(text):
    """Lower-pair transistors of the combiner: bases on cx and cy, collectors elsewhere.

    C is the share of the combiner's tail that the cx transistor carries.
    """
    ports, lines = subckt(text, "combiner")
    found = {}
    for line in lines:
        fields = line.lower().split()
        if len(fields) < 6 or not fields[0].startswith("x") or "npn13g2" not in fields:
            continue
        collector, base = fields[1], fields[2]
        for port in ("cx", "cy"):
            if base == port and collector != port:
                found.setdefault(port, []).append(fields[0])
    if len(found.get("cx", [])) != 1 or len(found.get("cy", [])) != 1:
        raise BenchError(f"combiner weight pair not found ({found})")
    return found["cx"][0], found["cy"][0]
