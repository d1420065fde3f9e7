"""Bias-chain phase noise at 1 MHz offset, an estimate."""

import math
import re

import numpy

from . import spice, trim

OFFSET_HZ = 1e6
STEP_V = 0.025
RAIL = "v(xdut.vring)"

# The ring is replaced by its loads on a quiet rail at the running vring, each
# drain held at the ring's mid level, and Hsense turns the loads' total current
# into a voltage (1 V per A) for .noise. KLU breaks .noise, so the deck asks for
# the sparse solver.
CIRCUIT = """
Vsupply vdd 0 {vdd}
Vrail vring 0 {rail:.6f}
Vground vss 0 0
Vcontrol vctrl 0 DC {vctrl:.6f} AC 1
Venable en 0 {vdd}
Xbias vdd vring vss en vctrl vbp ngate vtoi
{loads}
Vmiddle middle 0 {middle:.6f}
Hsense sense 0 Vmiddle 1
.options sparse
"""

CONTROL = [
    "op",
    "print i(vmiddle)",
    f"noise v(sense) vcontrol lin 1 {OFFSET_HZ:g} {OFFSET_HZ:g} 1",
    "print all",
]


def subcircuit(netlist, name):
    """The instance lines of one subcircuit in a flat netlist text."""
    found = re.search(rf"(?ims)^\.subckt\s+{name}\b[^\n]*\n(.*?)^\.ends\b", netlist)
    if not found:
        raise ValueError(f"no subcircuit {name} in the netlist")
    return [line.split("$")[0].split() for line in found[1].splitlines() if line.strip() and line[0] in "Xx"]


def load_lines(netlist):
    """The ring's load devices, copied from the delay cell with their drains on middle and sources on vring, one per load."""
    loads = [words for words in subcircuit(netlist, "delay_cell") if words[0].lower() in ("xmpp", "xmpn")]
    stages = [words for words in subcircuit(netlist, "vco_ring") if words[-1].lower() == "delay_cell"]
    if len(loads) != 2 or not stages:
        raise ValueError(f"expected two loads in delay_cell and stages in vco_ring, found {len(loads)} and {len(stages)}")
    lines = []
    for stage in range(len(stages)):
        for words in loads:
            lines.append(" ".join([f"Xload{len(lines) + 1}", "middle", "vbp", "vring", "vring", *words[5:]]))
    return lines


def printed(log):
    """Every 'name = number' line of the log."""
    return {name: float(value) for name, value in re.findall(r"(?m)^\s*(\S+) = ([-+0-9.eE]+)\s*$", log)}


def contributions(values):
    """Noise power at the output of each device, in A^2/Hz, keyed by its instance path."""
    devices = {}
    for name, value in values.items():
        mos = re.fullmatch(r"onoise\.m\.(\S+)\.msky130_fd_pr__\w+", name)
        resistor = re.fullmatch(r"onoise_r\.(\S+)\.(rbody|rhead)", name)
        found = mos or resistor
        if found:
            devices[found[1]] = devices.get(found[1], 0.0) + value ** 2
    return devices


def check_devices(devices, expected, prefix="xbias."):
    """Fail unless every expected device of the bias chain makes noise."""
    silent = [name for name in expected if devices.get(prefix + name, 0.0) <= 0.0]
    if silent:
        raise RuntimeError(f"no noise from {', '.join(silent)}: a device model is noiseless here")


def gain(low, high, step=STEP_V):
    """df/dvctrl from two points 2 x step apart, in Hz/V."""
    if low <= 0 or high <= 0:
        raise RuntimeError("the ring stopped at one of the gain points")
    return (high - low) / (2 * step)


def phase_noise_dbc(gain_hz_per_v, vctrl_noise, offset=OFFSET_HZ):
    """L(fm) in dBc/Hz from a vctrl-referred noise density (V/rtHz) through the VCO gain.

    The noise modulates the frequency in a narrow band, so L(fm) = S_f(fm) / (2 fm^2)
    with S_f = (df/dvctrl)^2 x S_vctrl.
    """
    frequency_noise = (gain_hz_per_v * vctrl_noise) ** 2
    return 10 * math.log10(frequency_noise / (2 * offset ** 2))


def trim_and_gain(vdd):
    """The vctrl of 1.0 GHz with the waveforms of its run, the gain there in Hz/V, and the mean vring of the gain runs."""
    vctrl, _, waves = trim.search(vdd)
    saved = trim.vectors() + ([] if RAIL in trim.vectors() else [RAIL])
    points, rails = [], []
    for sign, label in ((-1, "low"), (1, "high")):
        run = spice.simulate(f"gain_{label}", trim.circuit(vctrl + sign * STEP_V, vdd, trim.STOP, saved), saved)
        points.append(trim.ring_frequency(run))
        rails.append(float(numpy.mean(run[RAIL][run["time"] >= trim.SETTLE])))
        print(f"vctrl {vctrl + sign * STEP_V:.4f} V gives {points[-1] / 1e9:.4f} GHz, vring {rails[-1]:.4f} V", flush=True)
    return vctrl, waves, gain(*points), sum(rails) / len(rails)


def bias_part(vdd, vctrl, waves, slope, rail):
    """Run .noise of vtoi into the ring loads on a rail at rail, print its figures, and return L(1 MHz) in dBc/Hz."""
    late = waves["time"] >= trim.SETTLE
    ring = waves["v(xdut.ringp)"][late]
    middle = float((ring.max() + ring.min()) / 2)

    # run .noise of the loads' current
    netlist = spice.cells(blocks=True)
    if spice.extracted(spice.cells()):
        print("the noise run takes vtoi and the loads from the schematic, because the drawn core is extracted flat")
    body = CIRCUIT.format(vdd=f"{vdd:.4f}", rail=rail, vctrl=vctrl, middle=middle, loads="\n".join(load_lines(netlist)))
    values = printed(spice.run_control("noise", body, CONTROL, blocks=True))
    for name in ("i(vmiddle)", "onoise_spectrum", "inoise_spectrum"):
        if name not in values:
            raise RuntimeError(f"the noise run printed no {name}")
    output, referred = values["onoise_spectrum"], values["inoise_spectrum"]
    if output <= 0 or referred <= 0:
        raise RuntimeError("the noise run gave no output noise")
    transfer = output / referred

    # split by device
    devices = contributions(values)
    if not math.isclose(sum(devices.values()), output ** 2, rel_tol=0.01):
        raise RuntimeError(f"the devices' noise adds to {math.sqrt(sum(devices.values())):.4g}, not the total {output:.4g} A/rtHz")
    check_devices(devices, [words[0].lower() for words in subcircuit(netlist, "vtoi")])
    bias = {name: power for name, power in devices.items() if name.startswith("xbias.")}
    bias_power = sum(bias.values())
    vctrl_noise = math.sqrt(bias_power) / transfer
    current = values["i(vmiddle)"]

    # print the figures
    print(f"gain_ghz_per_v = {slope / 1e9:.4f}")
    print(f"load_current_ma = {current * 1e3:.4f}")
    print(f"current_noise_ppb = {math.sqrt(bias_power) / current * 1e9:.2f}")
    print(f"vctrl_noise_nv = {vctrl_noise * 1e9:.2f}")
    print(f"ring_loads_nv = {math.sqrt(output ** 2 - bias_power) / transfer * 1e9:.2f}")
    # The kit names isnoisy=no only in a commented-out form of res_high_po. Its active
    # r models make thermal noise in ngspice, so the resistor's share is shown.
    resistor = sum(power for name, power in bias.items() if name.startswith("xbias.xr"))
    print(f"resistor_share_pct = {100 * resistor / bias_power:.3f}")
    print(f"the res_high_po segments make {math.sqrt(resistor) / transfer * 1e9:.2f} nV/rtHz at vctrl, "
          f"{100 * resistor / bias_power:.3g} % of the bias chain's noise power")
    ranked = sorted(bias.items(), key=lambda item: -item[1])
    for place, (name, power) in enumerate(ranked, start=1):
        label = "largest" if place <= 3 else "then"
        print(f"{label} {place}: {name} {100 * power / bias_power:.3g} % of the bias chain's noise power")
    return phase_noise_dbc(slope, vctrl_noise)
