"""Reading the project's cell netlists."""

import argparse
import pathlib
import re
import sys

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


def devices(text):
    """The .subckt line and every device line of every subcircuit, continuations joined and
    spacing made single, as a sorted list of (subcircuit, line). Two netlists of the same circuit
    give the same list whatever the order of their device lines."""
    found = []
    current = None
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    for line in lines:
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            if len(fields) < 2:
                raise BenchError(f"garbled subcircuit line: {line}")
            current = fields[1]
            found.append((current, " ".join(fields)))
        elif keyword == ".ends":
            current = None
        elif not keyword.startswith("."):
            if current is None:
                raise BenchError(f"device outside a subcircuit: {line}")
            found.append((current, " ".join(fields)))
    if all(line.lower().startswith(".subckt") for _, line in found):
        raise BenchError("netlist has no device")
    return sorted(found)


def unnamed_nets(text):
    """Nets that xschem named itself (net1, net2, ...), which a wire that misses a pin leaves."""
    return sorted({node for _, line in devices(text) if not line.lower().startswith(".subckt")
                   for node in line.split()[1:] if re.fullmatch(r"net\d+", node, re.I)})


def compare(before, after):
    """Cells whose netlists differ between two folders of cell netlists, with the device lines
    found in one only. A cell missing from either folder is an error."""
    before, after = pathlib.Path(before), pathlib.Path(after)
    names = sorted({path.name for folder in (before, after) for path in folder.glob("*.spice")})
    if not names:
        raise BenchError(f"no netlists in {before} or {after}")
    differences = {}
    for name in names:
        missing = [str(folder / name) for folder in (before, after) if not (folder / name).is_file()]
        if missing:
            raise BenchError(f"netlist missing: {', '.join(missing)}")
        old = devices((before / name).read_text())
        new = devices((after / name).read_text())
        if old != new:
            differences[name] = ([line for line in old if line not in new], [line for line in new if line not in old])
    return differences


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Compare two folders of cell netlists, device by device.")
    parser.add_argument("before", type=pathlib.Path)
    parser.add_argument("after", type=pathlib.Path)
    options = parser.parse_args(arguments)
    try:
        differences = compare(options.before, options.after)
        for path in sorted(options.after.glob("*.spice")):
            nets = unnamed_nets(path.read_text())
            if nets:
                differences.setdefault(path.name, ([], []))
                print(f"{path.name}: unnamed nets {', '.join(nets)}")
    except BenchError as error:
        print(f"netlist compare failed: {error}", file=sys.stderr)
        return 1
    for name, (old, new) in differences.items():
        for cell, line in old:
            print(f"{name}: only before: {cell}: {line}")
        for cell, line in new:
            print(f"{name}: only after: {cell}: {line}")
    print(f"cells_differing = {len(differences)}")
    return 1 if differences else 0


if __name__ == "__main__":
    sys.exit(main())
