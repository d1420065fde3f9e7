"""Bias headroom at vctrl 1.3 V in the running ring."""

import re
import sys
from pathlib import Path

import numpy

from . import spice, wave

# vring can take up to 20 ns to settle after enable, so the margins are read
# over the last 10 ns of a 30 ns run.
SETTLE = 20e-9
STOP = 30e-9
DATA = "headroom.dat"
FEED = "@m.xdut.xreg.xmf1.msky130_fd_pr__pfet_01v8"
RAIL = "v(xdut.vring)"

CIRCUIT = """
Vsupply vdd_source 0 {vdd}
Rsupply vdd_source vdd 0.5
Vground vss 0 0
Vcontrol vctrl_source 0 1.3
Rcontrol vctrl_source vctrl 1k
Venable en_source 0 DC {vdd} PWL(0 0 0.2n 0 0.3n {vdd})
Renable en_source en 100
Xdut vdd vss en vctrl clk clk_div8 bukit_clock
Cclk clk vss 50f
.options method=gear
.options klu
.tran 5p {stop}
"""

# device probes of each margin, in the order that the bench prints them
MARGINS = ("feed", "mirror", "degenerated")


def printed(log, name):
    """The one value that the deck echoed as 'name = value'."""
    found = re.findall(rf"(?m)^{re.escape(name)} = (\S+)\s*$", log)
    if len(found) != 1:
        raise ValueError(f"{name} is printed {len(found)} times in the log, not once")
    return float(found[0])


def late(time, start):
    window = time >= start
    if numpy.count_nonzero(window) < 2:
        raise ValueError(f"the run holds no time points after {start * 1e9:g} ns")
    return window


def running_margin(time, vds, vdsat, start=SETTLE):
    """Mean of |VDS| - |VDSAT| after start, in volts.

    Magnitudes are taken because a PMOS gives both negative and an extracted
    finger's drain and source can come either way.
    """
    window = late(time, start)
    return float(numpy.mean(numpy.abs(vds[window]) - numpy.abs(vdsat[window])))


def load_margin(time, output, rail, vdsat, start=SETTLE):
    """Mean of the load's VSD - |VDSAT| at the output's mid-swing crossings after start, in volts."""
    window = late(time, start)
    time, output, rail, vdsat = time[window], output[window], rail[window], numpy.abs(vdsat[window])
    if numpy.ptp(output) < 0.1 * float(numpy.mean(rail)):
        raise ValueError("the ring output does not swing after settling")

    # sample the rail and VDSAT where the output crosses its middle
    middle = (float(numpy.max(output)) + float(numpy.min(output))) / 2
    times = numpy.sort(numpy.concatenate([wave.crossings(time, output, middle, edge) for edge in ("rise", "fall")]))
    if len(times) < 4:
        raise ValueError(f"the ring output crosses its middle {len(times)} times after settling, fewer than 4")
    return float(numpy.mean(numpy.interp(times, time, rail) - middle - numpy.interp(times, time, vdsat)))


def probes(devices):
    """Probe of each margin's device: the first finger stands for a drawn device."""
    return {"feed": FEED, "mirror": devices["mirror"][0], "degenerated": devices["converter"][0],
            "load": devices["load_ring1p"][0]}


def vectors(devices):
    names = [RAIL, "v(xdut.xcore.vbp)", devices["ring1p"]]
    for role, probe in probes(devices).items():
        names += [f"{probe}[vdsat]"] if role == "load" else [f"{probe}[vds]", f"{probe}[vdsat]"]
    return names


def control(devices):
    """Control lines: the margins at the DC point, then the running transient."""
    lines = ["op"]
    for role in MARGINS:
        probe = probes(devices)[role]
        lines.append(f"let {role}_dc = 1000 * (abs({probe}[vds]) - abs({probe}[vdsat]))")
        lines.append(f'echo "{role}_dc_mv = $&{role}_dc"')
    return lines + ["set wr_singlescale", "set wr_vecnames", f"tran 5p {STOP * 1e9:g}n",
                    f"wrdata {DATA} {' '.join(vectors(devices))}"]


def report(folder, devices):
    """Margins in mV from the running transient in folder."""
    waves = wave.read_wrdata(Path(folder) / DATA)
    missing = [name for name in vectors(devices) if name not in waves]
    if missing:
        raise ValueError(f"{DATA} has no vector {', '.join(missing)}")
    time = waves["time"]
    margins = {}
    for role in MARGINS:
        probe = probes(devices)[role]
        margins[role] = 1000 * running_margin(time, waves[f"{probe}[vds]"], waves[f"{probe}[vdsat]"])
    load = probes(devices)["load"]
    margins["load"] = 1000 * load_margin(time, waves[devices["ring1p"]], waves[RAIL], waves[f"{load}[vdsat]"])

    # levels beside the margins
    window = late(time, SETTLE)
    rail = waves[RAIL][window]
    halves = numpy.array_split(rail, 2)
    levels = {"vring_v": float(numpy.mean(rail)), "vbp_v": float(numpy.mean(waves["v(xdut.xcore.vbp)"][window])),
              "vring_drift_mv": 1000 * float(numpy.mean(halves[1]) - numpy.mean(halves[0]))}
    return margins, levels


def main():
    corner = spice.corner()
    print(f"headroom at {corner['name']}, vctrl 1.3 V", flush=True)
    devices = spice.core_devices(spice.cells())
    body = CIRCUIT.format(vdd=f"{corner['vdd']:.4f}", stop=f"{STOP * 1e9:g}n")
    folder = Path(spice.setting("DIR"))
    (folder / DATA).unlink(missing_ok=True)
    log = spice.run_control("headroom", body, control(devices))
    for role in MARGINS:
        print(f"{role} at the DC point: {printed(log, f'{role}_dc_mv'):.1f} mV above VDSAT")

    margins, levels = report(folder, devices)
    print(f"running ring, means over {SETTLE * 1e9:g} to {STOP * 1e9:g} ns:")
    for name, value in levels.items():
        print(f"{name} = {value:.4f}")
    print(f"vsg_load_v = {levels['vring_v'] - levels['vbp_v']:.4f}")
    print(f"headroom_feed_mv = {margins['feed']:.1f}")
    print(f"headroom_mirror_mv = {margins['mirror']:.1f}")
    print(f"headroom_load_mv = {margins['load']:.1f}")
    print(f"headroom_deg_mv = {margins['degenerated']:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
