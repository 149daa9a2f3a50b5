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
