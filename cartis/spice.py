"""ngspice runs in folders of their own, with the kit's .spiceinit written at run time."""

import os
import re
import shutil
import subprocess
from pathlib import Path

KIT = "ihp-sg13g2"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
# print gives 'name = value'; meas adds ' at= x' for min, max and find
FIGURE = re.compile(rf"^\s*([A-Za-z_][\w.]*)\s*=\s*({NUMBER})(?:\s+at=\s*{NUMBER})?\s*$")
ONE_THREAD = "set num_threads=1"


class SpiceError(RuntimeError):
    pass


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SpiceError("PDK_ROOT is not set")
    kit = Path(root) / KIT
    if not kit.is_dir():
        raise SpiceError(f"no {KIT} kit under PDK_ROOT={root}")
    return Path(root)


def spiceinit_source():
    path = pdk_root() / KIT / "libs.tech" / "ngspice" / ".spiceinit"
    if not path.is_file():
        raise SpiceError(f"the kit has no .spiceinit at {path}")
    return path


def prepare(folder):
    """Make a run folder and copy the kit's .spiceinit into it, since ngspice reads it from the deck's folder."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    text = spiceinit_source().read_text()
    # the kit's file leaves ngspice at two threads
    if not text.endswith("\n"):
        text += "\n"
    (folder / ".spiceinit").write_text(text + ONE_THREAD + "\n")
    return folder


def environment():
    env = dict(os.environ)
    env["PDK_ROOT"] = str(pdk_root())
    env["PDK"] = KIT
    env["OMP_NUM_THREADS"] = "1"
    return env


def run(deck_text, folder, name="deck"):
    """Write the deck into its folder, run ngspice in batch with one thread and return its printed figures."""
    if shutil.which("ngspice") is None:
        raise SpiceError("ngspice is not on PATH")
    folder = prepare(folder)
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment(),
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise SpiceError(f"ngspice failed on {deck} (exit {result.returncode}); see {folder / name}.log")
    for marker in ("Error:", "error on line", "Could not find", "Timestep too small", "simulation(s) aborted"):
        if marker in log:
            raise SpiceError(f"ngspice reported '{marker}' on {deck}; see {folder / name}.log")
    return figures(log)


def figures(text):
    """Every 'name = number' line; a name printed twice keeps its last value."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def require(found, names, where):
    """The figures named, or an error naming the first one missing."""
    missing = [name for name in names if name not in found]
    if missing:
        raise SpiceError(f"{where}: no figure {missing[0]} in the ngspice output")
    return {name: found[name] for name in names}


def header(corner="tt", res="res_typ", cap="cap_typ", vdd=1.2, includes=(), temperature=None):
    """Model and netlist lines for a deck of the project's own; .temp is written only when a temperature is given."""
    lines = ["* cartis run", f".lib cornerMOSlv.lib mos_{corner}", f".lib cornerRES.lib {res}",
             f".lib cornerCAP.lib {cap}", f".param vdd={vdd}"]
    if temperature is not None:
        lines.append(f".temp {temperature}")
    lines += [f".include {Path(path).resolve()}" for path in includes]
    return "\n".join(lines) + "\n"
