"""Kit standard cells that a bench uses beside the project's cells."""

import re

from .spice import BenchError, kit_root


def stdcell_text(names, defined_text=""):
    """Subcircuits of the named kit cells that defined_text does not define yet."""
    path = kit_root() / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
    library = path.read_text()
    defined = {match.lower() for match in re.findall(r"^\.subckt\s+(\S+)", defined_text, re.M | re.I)}
    parts = []
    for name in sorted(set(names)):
        if name.lower() in defined:
            continue
        match = re.search(rf"^\.subckt\s+{re.escape(name)}\s.*?^\.ends", library, re.M | re.S | re.I)
        if match is None:
            raise BenchError(f"kit cell {name} not found in {path}")
        parts.append(match.group(0))
    return "\n\n".join(parts) + "\n"


def flop_clear_lines(cells_text, cell, prefix, vddl):
    """.ic lines that put every kit reset flip-flop of a cell in its cleared state.

    In the kit's dfrbp cells, Q follows the slave node net5 through two inverters and net2 is
    its complement, so net5 = 0 and net2 = vddl is Q = 0.
    """
    library = (kit_root() / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice").read_text()
    match = re.search(rf"^\.subckt\s+{re.escape(cell)}\s.*?^\.ends", cells_text, re.M | re.S | re.I)
    if match is None:
        raise BenchError(f"cell {cell} not found")
    lines = []
    for line in match.group(0).splitlines():
        fields = line.split()
        if len(fields) < 2 or not fields[-1].lower().startswith("sg13g2_dfrbp"):
            continue
        flop = fields[-1]
        body = re.search(rf"^\.subckt\s+{re.escape(flop)}\s.*?^\.ends", library, re.M | re.S | re.I)
        if body is None or not re.search(r"^XN15 net1 net5 ", body.group(0), re.M) \
                or not re.search(r"^XN16 Q net1 ", body.group(0), re.M):
            raise BenchError(f"kit cell {flop} does not have the expected slave latch")
        name = f"{prefix}.{fields[0]}".lower()
        lines.append(f".ic v({name}.net5)=0 v({name}.net2)={vddl}")
    if not lines:
        raise BenchError(f"cell {cell} has no kit reset flip-flop")
    return "\n".join(lines) + "\n"
