"""ngspice runs"""

import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT_LIB = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/combined/sky130.lib.spice")

# Corners of the specification: process, supply, temperature
CORNERS = {
    "tt": ("tt", 1.8, 27.0),
    "ss": ("ss", 1.62, -20.0),
    "ff": ("ff", 1.98, 85.0),
}

ERROR = re.compile(r"^\s*(Error|Fatal)\b|Timestep too small|simulation\(s\) aborted|Unable to open", re.M | re.I)


class SimulationError(RuntimeError):
    pass


def header(corner):
    """Model library and temperature lines for one corner."""
    process, vdd, temp = CORNERS[corner]
    return f".lib {KIT_LIB} {process}\n.temp {temp}\n.param vdd={vdd}\n"


def run(deck, folder, name="run", minutes=30):
    """Run a deck in batch mode on one thread; return its standard output or raise on any error."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    path = folder / f"{name}.sp"
    path.write_text(deck if deck.rstrip().endswith(".end") else deck + "\n.end\n")
    env = dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1", ROOT=str(ROOT))
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=env, capture_output=True, text=True, timeout=minutes * 60)
    text = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(text)
    if done.returncode != 0 or ERROR.search(text):
        line = next((line for line in text.splitlines() if ERROR.search(line)), f"exit code {done.returncode}")
        raise SimulationError(f"ngspice failed on {path}: {line.strip()}")
    return text

