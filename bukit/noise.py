"""Phase noise at 1 MHz offset, an estimate."""

import math
import os
import sys
from pathlib import Path

import numpy

from . import bias_noise, core, spice, trim, wave

OFFSET_HZ = bias_noise.OFFSET_HZ
SWEEP = (1e5, 1e10, 2)
SPECTRUM = "cell_spectrum.dat"
RING_PAIRS = (("xring_ring1p", "xring_ring1n"), ("xring_ring2p", "xring_ring2n"), ("outp", "outn"))

# One delay cell with both inputs at the ring's crossing level, loaded by the next
# cell and the converter's input devices. Its outputs are held at the crossing level,
# because the open cell would run to a rail. Hsensep and Hsensen turn the difference
# of the holding currents into a voltage (1 V per A) for .noise, and the AC drive of
# opposite sign on the two outputs gives the differential node capacitance.
# The deck's vdd is the ring's rail, at the mean vring of the running macro.
# Note that at this bias the input and cross pairs are nearly off. In the ring the
# inputs have switched a stage delay before the outputs cross, and the input device
# that is on adds noise that this deck does not see.
# KLU breaks .noise, so the deck asks for the sparse solver.
CIRCUIT = """
Vsupply vdd 0 {vdd:.4f}
Vground vss 0 0
Vbias vbp 0 {vbp:.6f}
Vinp inp 0 {level:.6f}
Vinn inn 0 {level:.6f}
Xcell vdd vss vbp vss inp inn outp outn delay_cell
Xload vdd vss vbp vss outp outn loadp loadn delay_cell
Vloadp loadp 0 {level:.6f}
Vloadn loadn 0 {level:.6f}
{inputs}
Cpair outp outn {pair:.4f}f
Cwirep outp vss {ground:.4f}f
Cwiren outn vss {ground:.4f}f
Vholdp outp 0 DC {level:.6f} AC 0.5
Vholdn outn 0 DC {level:.6f} AC -0.5
Hsensep sense middle Vholdp 1
Hsensen middle 0 Vholdn -1
.options sparse
"""


def control(frequency):
    # The sweep is the deck's first noise analysis, so its spectra are the plot noise1.
    low, high, points = SWEEP
    return [
        "set wr_singlescale",
        "set wr_vecnames",
        "op",
        "print i(vholdp) i(vholdn)",
        f"noise v(sense) vholdp dec {points} {low:g} {high:g}",
        "setplot noise1",
        "print onoise_spectrum",
        f"wrdata {SPECTRUM} onoise_spectrum",
        f"noise v(sense) vholdp lin 1 {OFFSET_HZ:g} {OFFSET_HZ:g} 1",
        "print all",
        f"ac lin 1 {frequency:.6g} {frequency:.6g}",
        "let admittance = i(vholdp) - i(vholdn)",
        "print real(admittance) imag(admittance)",
    ]


def ring_edges(waves, start=trim.SETTLE):
    """Crossing level, differential swing and slew of the ring's output, and the mean vbp, after start."""
    for name in ("time", "v(xdut.ringp)", "v(xdut.ringn)", "v(xdut.xcore.vbp)"):
        if name not in waves:
            raise ValueError(f"the trimmed run has no vector {name}")
    late = waves["time"] >= start
    time = waves["time"][late]
    positive = waves["v(xdut.ringp)"][late]
    difference = positive - waves["v(xdut.ringn)"][late]

    # find each crossing of the two outputs
    above = difference > 0
    index = numpy.nonzero(above[:-1] != above[1:])[0]
    if len(index) < 4:
        raise RuntimeError(f"the ring's outputs cross {len(index)} times after {start * 1e9:g} ns")
    step = time[index + 1] - time[index]
    rise = difference[index + 1] - difference[index]
    fraction = -difference[index] / rise

    return {
        "level": float(numpy.mean(positive[index] + fraction * (positive[index + 1] - positive[index]))),
        "swing": float(difference.max() - difference.min()),
        "slew": float(numpy.mean(numpy.abs(rise / step))),
        "vbp": float(numpy.mean(waves["v(xdut.xcore.vbp)"][late])),
    }


def wiring(core_text):
    """Mean extracted wiring of a ring node and mean coupling within a stage's output pair, in fF."""
    totals = core.wiring_ff(core_text)
    pairs = [0.0] * len(RING_PAIRS)
    for line in core_text.splitlines():
        words = line.split()
        if len(words) != 4 or words[0][0] not in "Cc":
            continue
        for number, pair in enumerate(RING_PAIRS):
            if set(words[1:3]) == set(pair):
                pairs[number] += float(words[3]) * 1e15
    nodes = [node for pair in RING_PAIRS for node in pair]
    return sum(totals[node] for node in nodes) / len(nodes), sum(pairs) / len(pairs)


def input_lines(netlist):
    """The converter's input devices as vco_ring copies them onto ring1p, placed on outp and outn."""
    dummies = [words for words in bias_noise.subcircuit(netlist, "vco_ring")
               if len(words) > 5 and words[2].lower() == "ring1p" and words[5].lower().startswith("sky130_fd_pr__")]
    if not dummies:
        raise ValueError("no converter input devices on ring1p in vco_ring")
    return [" ".join([f"Xinput{node[-1]}{number}", words[1], node, *words[3:]])
            for node in ("outp", "outn") for number, words in enumerate(dummies, start=1)]


def stages(netlist):
    count = sum(1 for words in bias_noise.subcircuit(netlist, "vco_ring") if words[-1].lower() == "delay_cell")
    if not count:
        raise ValueError("no delay_cell in vco_ring")
    return count


def cell_noise(log, frequency):
    """Differential noise current at 1 MHz (A/rtHz), node capacitance (F) and each device's noise power."""
    values = bias_noise.printed(log)
    for name in ("i(vholdp)", "i(vholdn)", "onoise_spectrum", "real(admittance)", "imag(admittance)"):
        if name not in values:
            raise RuntimeError(f"the cell's noise run printed no {name}")
    density = values["onoise_spectrum"]
    if not density > 0:
        raise RuntimeError("the cell's noise run gave no output noise")
    capacitance = -values["imag(admittance)"] / (2 * math.pi * frequency)
    if not capacitance > 0:
        raise RuntimeError(f"the held outputs read no capacitance: {values['imag(admittance)']:g} A/V")

    devices = bias_noise.contributions(values)
    if not math.isclose(sum(devices.values()), density ** 2, rel_tol=0.01):
        raise RuntimeError(f"the devices' noise adds to {math.sqrt(sum(devices.values())):.4g}, not the total {density:.4g} A/rtHz")
    return density, capacitance, devices


# Hajimiri and Lee's phase noise in the 1/f^2 region ("A general theory of phase noise
# in electrical oscillators", IEEE JSSC, 1998), summed over the N stages of the ring:
#
#   L(df) = N * Gamma_rms^2 * S_i / (2 * q_max^2 * (2 pi df)^2)
#   q_max = C * V_swing
#   Gamma_rms^2 = 2 / (3 pi s^3), s = slew / (2 pi f0 V_swing)
#
# S_i is the one-sided density of the differential noise current into a stage's
# outputs (A^2/Hz), C the differential node capacitance, V_swing the differential
# peak-to-peak swing and slew its slope at the crossing. Gamma_rms is the estimate of
# Hajimiri, Limotyrakis and Lee ("Jitter and phase noise in ring oscillators", IEEE
# JSSC, 1999): a triangle of peak 1/s and half-width 1/s on each of the two edges of a
# period, with the normalised slope s measured in place of their eta N / pi.
def gamma_rms(slew, swing, frequency):
    slope = slew / (2 * math.pi * frequency * swing)
    return math.sqrt(2 / (3 * math.pi * slope ** 3))


def cell_phase_noise_dbc(density, capacitance, slew, swing, frequency, count, offset=OFFSET_HZ):
    """L(offset) in dBc/Hz of count stages from a differential noise current density in A/rtHz."""
    if min(density, capacitance, slew, swing, frequency, count) <= 0:
        raise ValueError("every quantity of the phase-noise formula must be positive")
    charge = capacitance * swing
    power = count * gamma_rms(slew, swing, frequency) ** 2 * density ** 2 / (2 * charge ** 2 * (2 * math.pi * offset) ** 2)
    return 10 * math.log10(power)


def power_sum_dbc(*parts):
    """Uncorrelated parts in dBc/Hz added in power."""
    if not parts:
        raise ValueError("no part to add")
    return 10 * math.log10(sum(10 ** (part / 10) for part in parts))


def white_density(spectrum, frequency):
    """The swept noise density at frequency, interpolated on logarithmic scales."""
    frequencies, densities = spectrum["frequency"], spectrum["onoise_spectrum"]
    if not frequencies[0] <= frequency <= frequencies[-1] or densities.min() <= 0:
        raise ValueError(f"the noise sweep does not cover {frequency:g} Hz with positive densities")
    return float(numpy.exp(numpy.interp(math.log(frequency), numpy.log(frequencies), numpy.log(densities))))


def main():
    corner = spice.corner()
    vdd = corner["vdd"]
    print(f"phase noise at {corner['name']}", flush=True)

    # trim, measure the gain and the bias chain's part
    vctrl, waves, slope, rail = bias_noise.trim_and_gain(vdd)
    frequency = trim.ring_frequency(waves)
    print(f"trim_vctrl_v = {vctrl:.4f}")
    bias = bias_noise.bias_part(vdd, vctrl, waves, slope, rail)
    print("estimate of the bias chain's part: .noise of vtoi into the ring loads, through the measured gain")
    print(f"bias_pn_dbc = {bias:.2f}")

    # set one delay cell at the trimmed operating point
    flat = spice.cells()
    if not spice.extracted(flat):
        raise RuntimeError("the cell's load takes its wiring from the extracted core, and the netlist holds the schematic core")
    node, pair = wiring(spice.subcircuit_text(flat, "vco_core"))
    ground = node - pair
    edges = ring_edges(waves)
    netlist = spice.cells(blocks=True)
    count = stages(netlist)
    print(f"the cell is the schematic delay_cell on a {rail:.4f} V rail at vbp {edges['vbp']:.4f} V, inputs and held outputs at {edges['level']:.4f} V, "
          f"loaded by a delay_cell, the converter's inputs, {ground:.2f} fF to ground and {pair:.2f} fF across its outputs", flush=True)

    # run .noise of the cell
    body = CIRCUIT.format(vdd=rail, vbp=edges["vbp"], level=edges["level"], inputs="\n".join(input_lines(netlist)),
                          pair=pair, ground=ground)
    spectrum_file = Path(spice.setting("DIR")) / SPECTRUM
    spectrum_file.unlink(missing_ok=True)
    log = spice.run_control("cell_noise", body, control(frequency), blocks=True)
    density, capacitance, devices = cell_noise(log, frequency)
    expected = [words[0].lower() for words in bias_noise.subcircuit(netlist, "delay_cell")]
    bias_noise.check_devices(devices, expected, prefix="xcell.")
    spectrum = wave.read_wrdata(spectrum_file)
    for point, value in zip(spectrum["frequency"], spectrum["onoise_spectrum"]):
        print(f"cell noise at {point / 1e6:g} MHz: {value * 1e12:.3f} pA/rtHz")
    total = density ** 2
    own = {name: power for name, power in devices.items() if name.startswith("xcell.")}
    for name, power in sorted(own.items(), key=lambda item: -item[1]):
        print(f"{name}: {100 * power / total:.3g} % of the cell's noise power at 1 MHz")
    load = sum(power for name, power in devices.items() if name not in own)
    print(f"the load's devices: {100 * load / total:.3g} % together")

    # convert the cells' noise to phase noise
    # The density at 1 MHz holds the loads' flicker noise, which symmetric edges
    # hardly turn into phase noise, so the estimate errs high. The white density
    # at the oscillation frequency is printed beside it.
    white = white_density(spectrum, frequency)
    cell = cell_phase_noise_dbc(density, capacitance, edges["slew"], edges["swing"], frequency, count)
    print(f"ring_ghz = {frequency / 1e9:.4f}")
    print(f"vbp_v = {edges['vbp']:.4f}")
    print(f"crossing_v = {edges['level']:.4f}")
    print(f"swing_v = {edges['swing']:.4f}")
    print(f"slew_v_per_ns = {edges['slew'] * 1e-9:.3f}")
    print(f"wiring_ff = {node:.2f}")
    print(f"node_cap_ff = {capacitance * 1e15:.2f}")
    print(f"gamma_rms = {gamma_rms(edges['slew'], edges['swing'], frequency):.4f}")
    print(f"cell_noise_pa = {density * 1e12:.3f}")
    print(f"cell_white_pa = {white * 1e12:.3f}")
    print(f"with the white density the cells' part would be "
          f"{cell_phase_noise_dbc(white, capacitance, edges['slew'], edges['swing'], frequency, count):.2f} dBc/Hz")
    print(f"estimate of the cells' part: .noise of one delay cell through Hajimiri and Lee's formula, {count} stages")
    print(f"cell_pn_dbc = {cell:.2f}")

    # add both parts in power
    print("estimate of the phase noise at 1 MHz: the cells' and the bias chain's parts from .noise, added in power")
    print(f"pn_1mhz_dbc = {power_sum_dbc(cell, bias):.2f}")
    times = os.times()
    print(f"cpu_s = {times.user + times.system + times.children_user + times.children_system:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
