"""Kit standard cells that a command bench instantiates beside its listed cells."""

import os
import re
from pathlib import Path

from spirec import trim

# A kit cell instance in a harness (pin or clock drivers), by its last token
KIT_INSTANCE = re.compile(r"^x\S*\s.*\b(sky130_fd_sc_hd__\w+)\s*$", re.IGNORECASE | re.MULTILINE)


def kit_library():
    return (Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "spice"
            / "sky130_fd_sc_hd.spice")


def missing_kit_cells(harness_text, netlist_text, library_text):
    """The kit cells' subcircuits that the harness instantiates and the netlist lacks.

    signoff supplies kit cells to a deck, but a command bench gets only those that its listed
    cells instantiate, so the harness's drivers are taken from the kit here.
    """
    defined = {name.lower() for name in re.findall(r"^\.subckt\s+(\S+)", netlist_text,
                                                  re.IGNORECASE | re.MULTILINE)}
    wanted = sorted({name.lower() for name in KIT_INSTANCE.findall(harness_text)} - defined)
    blocks = []
    for name in wanted:
        match = re.search(rf"^\.subckt\s+{name}\s.*?^\.ends\b[^\n]*", library_text,
                          re.IGNORECASE | re.MULTILINE | re.DOTALL)
        if not match:
            raise trim.TrimError(f"kit cell {name} is not in the library")
        blocks.append(match.group(0))
    return "\n".join(blocks)
