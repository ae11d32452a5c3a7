"""Block benches run from a command bench, on the cells that signoff supplies."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

from spirec.kit_cells import kit_library, missing_kit_cells
from spirec.trim import TrimError

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"

# The settings that signoff gives its own deck runs
SPICE_INIT = ("set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10",
              "set ngbehavior=hsa")

INCLUDE = re.compile(r"^\.include\s+(\S+)\s*$", re.IGNORECASE | re.MULTILINE)
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")
ERROR = re.compile(r"^\s*error\b|fatal|singular matrix|timestep too small", re.IGNORECASE)


class BlockError(RuntimeError):
    pass


def inline(path):
    """A deck file with its project includes read in and $ROOT filled in."""
    text = Path(path).read_text().replace("$ROOT", str(ROOT))

    def expand(match):
        target = Path(match.group(1).strip("'\""))
        if not target.is_file():
            raise BlockError(f"{path}: included file {target} is missing")
        return inline(target)

    return INCLUDE.sub(expand, text)


def deck_body(path):
    """The deck without its title line and its .end."""
    lines = inline(path).splitlines()[1:]
    return "\n".join(line for line in lines if line.strip().lower() != ".end")


def deck_text(title, header, netlist, body, params=None, extra=""):
    """A runnable deck: title, corner header, cells, bench, then parameter overrides.

    A later .param wins in ngspice, so the overrides go after the bench's own defaults.
    """
    overrides = "\n".join(f".param {name}={value}" for name, value in (params or {}).items())
    return "\n".join((f"* {title}", header, netlist, extra, body, overrides, ".end", ""))


def corner_files():
    try:
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    except (KeyError, OSError) as error:
        raise BlockError(f"no corner header or cells from signoff: {error}") from error
    return header, netlist


def run_deck(folder, name, text, echo=sys.stdout):
    """Run one deck with ngspice in its own folder; returns its output lines."""
    folder = Path(folder) / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("\n".join(SPICE_INIT) + "\n")
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                              text=True, errors="replace")
    except OSError as error:
        raise BlockError(f"{name}: ngspice did not start: {error}") from error
    lines = (done.stdout + done.stderr).splitlines()
    (folder / f"{name}.log").write_text("\n".join(lines) + "\n")
    if echo:
        for line in lines:
            print(f"ngspice {name}: {line}", file=echo)
    errors = [line for line in lines if ERROR.search(line)]
    if done.returncode != 0 or errors:
        raise BlockError(f"{name}: ngspice failed (status {done.returncode}): "
                         + "; ".join(errors[:3]))
    return lines


def read_figures(lines, names, source="deck"):
    """The named figures, each printed exactly once as a finite number."""
    found = {}
    for line in lines:
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            name = match.group(1)
            if name in found:
                raise BlockError(f"{source}: {name} is printed twice")
            try:
                value = float(match.group(2))
            except ValueError:
                raise BlockError(f"{source}: {name} is not a number: {match.group(2)}") from None
            if not math.isfinite(value):
                raise BlockError(f"{source}: {name} is {value}")
            found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise BlockError(f"{source}: no {', '.join(missing)} in the output")
    return found


def run_bench(folder, bench, names, header, netlist, params=None, label=None, echo=sys.stdout):
    """One block bench of benches/ at the corner; returns its named figures."""
    label = label or bench
    body = deck_body(BENCHES / f"{bench}.sp")
    try:
        drivers = missing_kit_cells(body, netlist, kit_library().read_text())
    except (TrimError, OSError) as error:
        raise BlockError(f"{label}: {error}") from error
    text = deck_text(f"{label}, run by the rectifier model", header, netlist, body, params,
                     drivers)
    return read_figures(run_deck(folder, label, text, echo), names, label)
