"""ngspice runs of the command benches, on the sign-off tool's header and netlist."""

import os
import re
import subprocess
from pathlib import Path

from . import wave

ROOT = Path(__file__).resolve().parent.parent
FAILED = re.compile(r"(?im)^\s*(error\b|fatal\b).*|simulation\(s\) aborted|timestep too small|no such vector")


def setting(name):
    """A SIGNOFF_* variable that the command bench must have."""
    value = os.environ.get(f"SIGNOFF_{name}")
    if not value:
        raise RuntimeError(f"SIGNOFF_{name} is not set; run this through signoff")
    return value


def corner():
    return {"name": setting("CORNER"), "vdd": float(setting("VDD")), "temp": float(setting("TEMP")),
            "seed": os.environ.get("SIGNOFF_SEED", "")}


def simulate(name, body, vectors, folder=None):
    """Run body after the header and the cells, write the vectors, and return them as arrays."""
    folder = Path(folder or setting("DIR"))
    data = folder / f"{name}.dat"
    data.unlink(missing_ok=True)
    control = ["set wr_singlescale", "set wr_vecnames", "run", f"wrdata {data.name} {' '.join(vectors)}"]
    run_control(name, body, control, folder)
    return wave.read_wrdata(data)


def run_control(name, body, control, folder=None):
    """Run body after the header and the cells with its own control lines, and return the log."""
    folder = Path(folder or setting("DIR"))
    header = Path(setting("HEADER")).read_text()
    cells = Path(setting("NETLIST")).read_text()
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join([
        f"* {name}", header, cells, f'.include "{ROOT}/spice/bukit_clock.spice"', body,
        ".control", "set num_threads=1", *control, "rusage time", ".endc", ".end", ""]))
    print(f"running {name}", flush=True)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=1800)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    problem = FAILED.search(log)
    if done.returncode != 0 or problem:
        raise RuntimeError(f"ngspice failed in {name}: {problem[0] if problem else 'exit code ' + str(done.returncode)}")
    return log
