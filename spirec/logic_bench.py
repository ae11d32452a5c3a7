"""Logic bench: spirec_ctrl's RTL and synthesised netlist against its reference model in Icarus."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT_VERILOG = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
BENCH = [ROOT / "benches" / "ctrl_bench.sv", ROOT / "benches" / "ctrl_model.sv"]
DESIGNS = {
    "rtl": ROOT / "rtl" / "spirec_ctrl.sv",
    "netlist": ROOT / "build" / "ctrl" / "spirec_ctrl.v",
}
SUMMARY = {"checks": "checks", "failures": "failures", "unknown outputs": "unknown_outputs"}
END_LINE = "end of bench"
TIMEOUT = 600


class BenchError(Exception):
    pass


def parse_summary(text):
    """The bench's closing counts; a missing, repeated or garbled one is an error."""
    values = {}
    ended = False
    for line in text.splitlines():
        line = line.strip()
        if line == END_LINE:
            ended = True
            continue
        for label, key in SUMMARY.items():
            if line.startswith(label + " "):
                match = re.fullmatch(re.escape(label) + r" (\d+)", line)
                if match is None:
                    raise BenchError(f"unparsed summary line: {line!r}")
                if key in values:
                    raise BenchError(f"{label} reported twice")
                values[key] = int(match.group(1))
    missing = [label for label, key in SUMMARY.items() if key not in values]
    if missing:
        raise BenchError("summary lacks " + ", ".join(missing))
    if not ended:
        raise BenchError("the bench did not reach its end")
    if values["checks"] == 0:
        raise BenchError("the bench made no checks")
    return values


def simulate(name, design, folder):
    if not design.exists():
        raise BenchError(f"{design} is missing: run make ctrl first")
    binary = folder / f"{name}.vvp"
    models = [KIT_VERILOG / "primitives.v", KIT_VERILOG / "sky130_fd_sc_hd.v"]
    build = subprocess.run(
        ["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", "-s", "ctrl_bench",
         "-o", str(binary), *map(str, BENCH), str(design), *map(str, models)],
        capture_output=True, text=True)
    if build.stderr.strip():
        print(build.stderr.strip())
    if build.returncode != 0:
        raise BenchError(f"Icarus could not compile the {name} bench")

    try:
        run = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True,
                             timeout=TIMEOUT)
    except subprocess.TimeoutExpired as error:
        raise BenchError(f"the {name} bench ran over {TIMEOUT} s") from error
    (folder / f"{name}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        print(run.stderr.strip())
        raise BenchError(f"vvp stopped with status {run.returncode} on the {name} bench")

    for line in run.stdout.splitlines():
        if line.startswith("FAIL"):
            print(f"{name}: {line}")
    return parse_summary(run.stdout)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    folder.mkdir(parents=True, exist_ok=True)
    try:
        for tool in ("iverilog", "vvp"):
            if shutil.which(tool) is None:
                raise BenchError(f"{tool} is not installed")
        results = {name: simulate(name, design, folder) for name, design in DESIGNS.items()}
    except BenchError as error:
        print(f"logic bench: {error}")
        return 1

    for name, result in results.items():
        print(f"{name}: {result['checks']} checks, {result['failures']} failures, "
              f"{result['unknown_outputs']} outputs unknown after reset")
    # both designs together
    print(f"failures = {sum(result['failures'] for result in results.values())}")
    print(f"unknown_outputs = {sum(result['unknown_outputs'] for result in results.values())}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
