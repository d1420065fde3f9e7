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


def simulate(name, body, vectors, folder=None, blocks=False):
    """Run body after the header and the cells, write the vectors, and return them as arrays."""
    folder = Path(folder or setting("DIR"))
    data = folder / f"{name}.dat"
    data.unlink(missing_ok=True)
    control = ["set wr_singlescale", "set wr_vecnames", "run", f"wrdata {data.name} {' '.join(vectors)}"]
    run_control(name, body, control, folder, blocks)
    return wave.read_wrdata(data)


def subcircuit_text(text, name):
    """One .subckt ... .ends block of a netlist text, or None."""
    found = re.search(rf"(?ims)^\.subckt\s+{name}\b.*?^\.ends\b[^\n]*\n?", text)
    return found[0] if found else None


def macro():
    """The bukit_clock subcircuit without its .include lines, because the cells come from the netlist.

    Including spice/bukit_clock.spice would bring the schematic core in beside
    the extracted one under the same name.
    """
    text = (ROOT / "spice" / "bukit_clock.spice").read_text()
    found = subcircuit_text(text, "bukit_clock")
    if not found:
        raise ValueError("spice/bukit_clock.spice has no subcircuit bukit_clock")
    return found


def cells(blocks=False):
    """The netlist of the cells, with the schematic blocks added where the core is drawn.

    A drawn core comes extracted and flat, so vtoi, delay_cell and vco_ring no
    longer exist as subcircuits. Benches of those blocks alone take them from
    the schematic, and their figures are schematic figures.
    """
    text = Path(setting("NETLIST")).read_text()
    if not blocks or subcircuit_text(text, "vtoi"):
        return text
    parts = [text]
    for file, name in (("vtoi.spice", "vtoi"), ("delay_cell.spice", "delay_cell"), ("vco_core.spice", "vco_ring")):
        found = subcircuit_text((ROOT / "spice" / file).read_text(), name)
        if not found:
            raise ValueError(f"spice/{file} has no subcircuit {name}")
        parts.append(found)
    return "\n".join(parts)


def extracted(text):
    """True where the netlist holds the core flat, as extracted from its layout."""
    return subcircuit_text(text, "vco_core") is not None and subcircuit_text(text, "vtoi") is None


def core_devices(text):
    """Probe names of the core's devices by role, from a schematic or an extracted netlist.

    The roles are the ring loads on vring, the degenerated NMOS, the NMOS mirror
    and the load on stage one's outp, with the name of that node. An extracted netlist
    numbers every finger as its own device, so the roles are found by what the
    device connects to, and a finger's drain and source can come either way.
    """
    if not extracted(text):
        return {
            "loads": [f"@m.xdut.xcore.xring.xstage{stage}.{device}.msky130_fd_pr__pfet_01v8" for stage in (1, 2, 3) for device in ("xmpp", "xmpn")],
            "converter": ["@m.xdut.xcore.xbias.xmd.msky130_fd_pr__nfet_01v8"],
            "mirror": ["@m.xdut.xcore.xbias.xmnm.msky130_fd_pr__nfet_01v8"],
            "load_ring1p": ["@m.xdut.xcore.xring.xstage1.xmpp.msky130_fd_pr__pfet_01v8"],
            "ring1p": "v(xdut.xcore.xring.ring1p)",
        }
    roles = {"loads": [], "converter": [], "mirror": [], "load_ring1p": []}
    for line in subcircuit_text(text, "vco_core").splitlines():
        words = line.split()
        if len(words) < 6 or words[0][0] not in "Xx":
            continue
        name, drain, gate, source, _, model = words[:6]
        probe = f"@m.xdut.xcore.{name.lower()}.m{model.lower()}"
        ends = {drain, source}
        if model.endswith("pfet_01v8") and gate == "vbp" and "vring" in ends and not ends & {"vbp"} and len(ends) == 2:
            roles["loads"].append(probe)
            if "xring_ring1p" in ends:
                roles["load_ring1p"].append(probe)
        elif model.endswith("nfet_01v8") and gate == "vctrl":
            roles["converter"].append(probe)
        elif model.endswith("nfet_01v8") and gate == "ngate" and "vbp" in ends:
            roles["mirror"].append(probe)
    for role, probes in roles.items():
        if not probes:
            raise ValueError(f"no device of role {role} in the extracted vco_core")
    roles["ring1p"] = "v(xdut.xcore.xring_ring1p)"
    return roles


def run_control(name, body, control, folder=None, blocks=False):
    """Run body after the header and the cells with its own control lines, and return the log."""
    folder = Path(folder or setting("DIR"))
    header = Path(setting("HEADER")).read_text()
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join([
        f"* {name}", header, cells(blocks), macro(), body,
        ".control", "set num_threads=1", *control, "rusage time", ".endc", ".end", ""]))
    print(f"running {name}", flush=True)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=1800)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    problem = FAILED.search(log)
    if done.returncode != 0 or problem:
        raise RuntimeError(f"ngspice failed in {name}: {problem[0] if problem else 'exit code ' + str(done.returncode)}")
    return log
