"""Copies of the kit's standard cells with junction areas on every transistor.

The kit's cell netlists carry no ad, as, pd or ps, so their drains and sources would have no
junction capacitance. Each terminal gets a diffusion of DIFFUSION_LENGTH_UM beside its gate and
PERIMETER_EXTRA_UM of perimeter besides the width. Both are the averages over the 56 terminals
of sky130_fd_sc_hd__dfrtp_1 as extracted from the kit's layout (`signoff extract` gives
5.81 um2 of diffusion and 59.8 um of perimeter on 26.8 um of terminal width).
"""

import re

DIFFUSION_LENGTH_UM = 0.217
PERIMETER_EXTRA_UM = 0.588

COPY_PREFIX = "spirec_cell__"
KIT_PREFIX = "sky130_fd_sc_hd__"
TRANSISTOR = re.compile(r"sky130_fd_pr__\w*[np]fet\w*")


def kit_cells(kit_text):
    """Each cell's lines from .subckt to .ends, continuation lines joined."""
    text = re.sub(r"\n\+", " ", kit_text)
    cells, current = {}, None
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].lower() == ".subckt":
            current = fields[1]
            cells[current] = [line]
        elif current is not None:
            cells[current].append(line)
            if fields and fields[0].lower() == ".ends":
                current = None
    return cells


def width_um(value):
    """A kit width such as 420000u (scale 1e-6 applies) in um."""
    match = re.fullmatch(r"([0-9.eE+-]+)(u?)", value)
    if not match:
        raise ValueError(f"width {value!r} not understood")
    number = float(match.group(1))
    return number * 1e-6 if match.group(2) else number


def with_areas(line):
    """A transistor line with ad, as, pd and ps added; other lines unchanged."""
    fields = line.split()
    if not fields or not fields[0].upper().startswith("X"):
        return line
    model = [field for field in fields if "=" not in field][-1]
    if not TRANSISTOR.fullmatch(model):
        return line
    parameters = dict(field.split("=", 1) for field in fields if "=" in field)
    if any(key in parameters for key in ("ad", "as", "pd", "ps")):
        raise ValueError(f"transistor already has junction areas: {line}")
    width = width_um(parameters["w"])
    area = DIFFUSION_LENGTH_UM * width
    perimeter = width + PERIMETER_EXTRA_UM
    return (f"{line} ad={area:.5g} as={area:.5g} pd={perimeter:.5g} ps={perimeter:.5g}")


def copy_with_areas(cells, name):
    """The kit cell under its copy's name, every transistor with junction areas."""
    if name not in cells:
        raise KeyError(f"{name} is not a cell of the kit's netlist")
    lines = []
    for line in cells[name]:
        fields = line.split()
        if fields and fields[0].lower() in (".subckt", ".ends"):
            line = line.replace(name, copy_name(name))
        lines.append(with_areas(line))
    return lines


def copy_name(name):
    if not name.startswith(KIT_PREFIX):
        raise ValueError(f"{name} is not a sky130_fd_sc_hd cell")
    return COPY_PREFIX + name[len(KIT_PREFIX):]
