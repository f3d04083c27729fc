"""Runs a bench deck of benches/ on its own, with the header that signoff puts in front of it."""

import os
import re
import shutil
import subprocess
from pathlib import Path

REPOSITORY = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
SPICEINIT = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
CDL = REPOSITORY / "cells" / "jetsam_pufdff_1" / "jetsam_pufdff_1.cdl"
EXTRACTED = REPOSITORY / "build" / "extracted" / "jetsam_pufdff_1.spice"

FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")
FATAL = re.compile(r"^\s*(Error|ERROR)|Fatal|timestep too small|singular matrix|unknown subckt"
                   r"|no such vector|could not find", re.IGNORECASE)


class BenchError(RuntimeError):
    pass


def header(netlist, vdd, temp=25, process="tt", seed=None, params=None):
    section = f"mos_{process}" if seed is None else f"mos_{process}_mismatch"
    lines = [f".lib cornerMOSlv.lib {section}"]
    if seed is not None:
        lines.append(f".option seed={seed}")
    lines += [f".temp {temp}", f".param vdd={vdd}", f".include {Path(netlist).resolve()}"]
    return "\n".join(lines) + "\n"


def trailer(vdd, params=None):
    # the last definition of a parameter wins, so these override the deck's and the netlist's
    lines = [f".param vdd={vdd}"]
    for name, value in (params or {}).items():
        lines.append(f".param {name}={value}")
    return "\n".join(lines) + "\n.end\n"


def run(deck, netlist, folder, vdd=1.2, temp=25, process="tt", seed=None, params=None,
        timeout=600):
    """Figures that the deck printed, as a dict of lists (a name may be printed more than once)."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if not SPICEINIT.exists():
        raise BenchError(f"{SPICEINIT} is missing")
    shutil.copy(SPICEINIT, folder / ".spiceinit")
    title, body = Path(deck).read_text().split("\n", 1)
    body = body.rstrip()
    if not body.lower().endswith(".end"):
        raise BenchError(f"{deck} does not end with .end")
    text = (title + "\n" + header(netlist, vdd, temp, process, seed) + body[:-4]
            + trailer(vdd, params))
    (folder / "run.sp").write_text(text)
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=env,
                            capture_output=True, text=True, timeout=timeout)
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    if result.returncode != 0:
        raise BenchError(f"ngspice exit {result.returncode}: {folder / 'run.log'}")
    for line in log.splitlines():
        if FATAL.search(line):
            raise BenchError(f"{line.strip()} ({folder / 'run.log'})")
    figures = {}
    for line in log.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures.setdefault(match.group(1).lower(), []).append(float(match.group(2)))
    return figures


def cdl_subcircuit(cdl=CDL, plant=False):
    """The CDL as an ngspice subcircuit: the kit's devices are subcircuits, so M cards become X
    cards. With plant, a source of value {plant} sits in series with the input of I3."""
    lines = []
    for line in Path(cdl).read_text().splitlines():
        if line.startswith("M"):
            name, drain, gate, source, bulk, rest = line.split(None, 5)
            if plant and name in ("MNI3", "MPI3"):
                gate = "S_PLANT"
            line = " ".join(["X" + name, drain, gate, source, bulk, rest])
        if plant and line.upper().startswith(".ENDS"):
            lines.append("VPLANT S_PLANT S {plant}")
        lines.append(line)
    if plant and not any(line.startswith("VPLANT") for line in lines):
        raise BenchError(f"{cdl}: no .ENDS to plant the offset source in")
    return "\n".join(lines) + "\n"


def one(figures, name):
    """The one value printed under `name`."""
    values = figures.get(name, [])
    assert len(values) == 1, f"{name}: {values}"
    return values[0]


def with_control(deck, control, folder):
    """The circuit part of a bench with another control block."""
    circuit = Path(deck).read_text().split("\n.control\n")[0] + "\n"
    path = (Path(folder) / Path(control).stem).with_suffix(".sp")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(circuit + Path(control).read_text())
    return path
