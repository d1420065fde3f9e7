"""Supply pushing split into the bias current and the ring at fixed VSG, with the ring's load, swing and drive terms."""

import math
import re
import sys

import numpy

from . import bias_noise, pushing, ripple, spice, trim, wave

SUPPLIES = (1.75, 1.80, 1.85)
STEP = 0.10

# The ring's rail is held by a source at the level that the regulator gave at
# each supply, and vbp by a source at the trim's VSG below it, because the ring
# is measured at fixed VSG. The loads start off, as in standby, because with vbp
# held from time zero the operating point of the ring can fail to converge and
# fall back to slow stepping.
RING = """
.param vdd={vdd}
{supply}
Rsupply vdd_source vdd 0.5
{rail}
Rrail rail_source vring 0.5
Vground vss 0 0
Vbias vring vbp PWL(0 0 0.2n 0 0.3n {vsg:.6f})
Venable en_source 0 PWL(0 0 0.2n 0 0.3n {vdd})
Renable en_source en 100
Vreset reset_source 0 PWL(0 {vdd} 0.2n {vdd} 0.3n 0)
Rreset reset_source enb 100
Xring vring vss vbp enb ringp ringn vco_ring
Xconv vdd vring vss en ringp ringn clk cmos_conv
Xdivider vdd vss clk clk_div8 tspc_div8
Cwire_div8 clk_div8 vss 20f
Cclk clk vss 50f
.options method=gear
.options klu
.tran {step} {stop}
.save {saved}
"""

# one load at fixed VSG with its drain at the ring's mid level, beside vtoi
DC = """
Vsupply vdd 0 {vdd}
Vrail vring 0 {rail:.6f}
Vground vss 0 0
Vbias vring vbp {vsg:.6f}
Voutput outp 0 {middle:.6f}
Vother outn 0 0
Xcell vring vss vbp vss vss vss outp outn delay_cell
Xbias vdd vring vss vdd vctrl vbp_free ngate vtoi
Vcontrol vctrl 0 {vctrl:.6f}
"""

# vtoi into the six ring loads on a quiet rail, their drains held at the ring's
# mid level, and an AC drive on vdd alone
VTOI = """
Vsupply vdd 0 DC {vdd:.4f} AC 1
Vrail vring 0 {rail:.6f}
Vground vss 0 0
Vcontrol vctrl 0 {vctrl:.6f}
Xbias vdd vring vss vdd vctrl vbp ngate vtoi
{loads}
Vmiddle middle 0 {middle:.6f}
"""

LOAD = "@m.xcell.xmpp.msky130_fd_pr__pfet_01v8[id]"
DIODE = "@m.xbias.xmpb.msky130_fd_pr__pfet_01v8[id]"
CONVERTER = "@m.xbias.xmd.msky130_fd_pr__nfet_01v8[id]"
RAIL = "v(xdut.vring)"

# the operating point of the AC run must carry the running vtoi current
AGREEMENT = 0.10
LOW_HZ = 1e3


def slope_pct(low, middle, high, step=STEP):
    """Central difference over the supply step, in percent of the middle value per 100 mV."""
    if middle == 0:
        raise ValueError("the middle value is zero, so no relative slope exists")
    return 100.0 * (high - low) / middle * (0.1 / step)


def ring_point(waves, start=trim.SETTLE):
    """Frequency, single-ended swing and mid level of the ring after start."""
    time, positive, negative = waves["time"], waves["v(ringp)"], waves["v(ringn)"]
    frequency = wave.frequency(time, positive - negative, 0.0, start)
    if frequency <= 0:
        raise RuntimeError("the ring does not oscillate at fixed VSG")
    late = positive[time >= start]
    return frequency, float(numpy.ptp(late)), float((late.max() + late.min()) / 2)


def terms(ring, load, diode):
    """The pushing terms from (f, swing) of the ring and the load and diode currents at the three supplies."""
    frequencies = [point[0] for point in ring]
    swings = [point[1] for point in ring]
    ring_pct = slope_pct(*frequencies)
    load_pct = slope_pct(*load)
    # f follows I / (C x swing), so a larger swing slows the ring
    swing_pct = -slope_pct(*swings)
    return {
        "vtoi_pct": slope_pct(*diode),
        "ring_pct": ring_pct,
        "load_pct": load_pct,
        "swing_pct": swing_pct,
        "drive_pct": ring_pct - load_pct - swing_pct,
    }


def rail_at(supply, supplies, rails):
    """The rail at supply, on the straight line through the measured rails."""
    slope, offset = numpy.polyfit(supplies, rails, 1)
    return float(slope * supply + offset)


def rail_lines(level, tones=(), amplitude=ripple.AMPLITUDE, start=ripple.RIPPLE_START):
    """The rail's source at level, with one sine source in series for each tone."""
    lines = [f"Vrail rail_dc 0 {level:.6f}"]
    previous = "rail_dc"
    for number, (name, hertz) in enumerate(tones, start=1):
        node = f"rail_tone{number}"
        lines.append(f"Vrailtone_{name} {node} {previous} SIN(0 {amplitude:g} {hertz:.6g} {start * 1e9:g}n)")
        previous = node
    lines.append(f"Vrailsense rail_source {previous} 0")
    return "\n".join(lines)


def ring_ripple(vdd, rail, vsg):
    """Time-interval error per 10 mV on the rail of the fixed-VSG ring at each ripple tone, at clk and at its crossings."""
    # The tones go on the rail, and vdd stays quiet, so that this reads the
    # ring's own term; the ripple rows see it through the regulator's rejection.
    body = RING.format(vdd=f"{vdd:.4f}", vsg=vsg, supply=trim.SUPPLY, rail=rail_lines(rail, ripple.TONES),
                       step=trim.STEP, stop=f"{ripple.STOP * 1e9:g}n", saved="v(ringp) v(ringn) v(clk) v(vring)")
    waves = spice.simulate("ring_ripple", body, ["v(ringp)", "v(ringn)", "v(clk)", "v(vring)"], blocks=True)
    time = waves["time"]
    for name, amplitude in ripple.node_ripple(time, waves["v(vring)"]).items():
        if abs(amplitude / ripple.AMPLITUDE - 1) > 0.2:
            raise RuntimeError(f"the rail carries {amplitude * 1e3:.2f} mV at the {name} tone, not about "
                               f"{ripple.AMPLITUDE * 1e3:g} mV")
    window = (ripple.RIPPLE_START + ripple.GUARD, ripple.STOP)
    values = {}
    for place, edges in (("clk", wave.crossings(time, waves["v(clk)"], vdd / 2, "rise")),
                         ("crossing", wave.crossings(time, waves["v(ringp)"] - waves["v(ringn)"], 0.0, "rise"))):
        edges = edges[(edges >= window[0]) & (edges <= window[1])]
        for name, value in ripple.figures(edges).items():
            if name.startswith("tie_") and not name.endswith("inphase_ps"):
                values[f"ring_{place}_{name}"] = value
    return values


def dc_currents(points, vsg, middle, vctrl):
    """The load and vbp diode currents at each (supply, rail) point, from one operating point each."""
    control = []
    for number, (supply, rail) in enumerate(points):
        control += [f"alter vsupply dc = {supply:.6f}", f"alter vrail dc = {rail:.6f}", "op",
                    f"let load{number} = abs({LOAD})", f"let diode{number} = abs({DIODE})",
                    f'echo "load{number} = $&load{number}"', f'echo "diode{number} = $&diode{number}"']
    body = DC.format(vdd=points[0][0], rail=points[0][1], vsg=vsg, middle=middle, vctrl=vctrl)
    values = echoed(spice.run_control("currents", body, control, blocks=True))
    try:
        return ([values[f"load{number}"] for number in range(len(points))],
                [values[f"diode{number}"] for number in range(len(points))])
    except KeyError as missing:
        raise RuntimeError(f"the current runs printed no {missing}") from None


def echoed(log):
    """Every 'name = number' line of the log, each name once."""
    found = re.findall(r"(?m)^(\w+) = ([-+0-9.eE]+)\s*$", log)
    values = {}
    for name, value in found:
        if name in values:
            raise RuntimeError(f"{name} is printed twice in the log")
        values[name] = float(value)
    return values


def vtoi_tones(vdd, rail, vctrl, middle, running):
    """Relative change of the loads' current per 100 mV of vdd at a fixed rail, at LOW_HZ and each ripple tone.

    running is the mean vtoi current of the trim, which the AC run's operating
    point must carry within AGREEMENT.
    """
    frequencies = [("dc", LOW_HZ)] + [(name, hertz) for name, hertz in ripple.TONES]
    control = ["op", f"let converter = abs({CONVERTER})", "let loads = abs(i(vmiddle))",
               'echo "converter = $&converter"', 'echo "loads = $&loads"']
    for name, hertz in frequencies:
        control += [f"ac lin 1 {hertz:.6g} {hertz:.6g}", f"let ac_{name} = mag(i(vmiddle))", f'echo "ac_{name} = $&ac_{name}"']
    netlist = spice.cells(blocks=True)
    body = VTOI.format(vdd=vdd, rail=rail, vctrl=vctrl, middle=middle, loads="\n".join(bias_noise.load_lines(netlist)))
    values = echoed(spice.run_control("vtoi_tones", body, control, blocks=True))
    for name in ["converter", "loads"] + [f"ac_{name}" for name, _ in frequencies]:
        if name not in values:
            raise RuntimeError(f"the vtoi run printed no {name}")
    return tone_figures(values, frequencies, running)


def tone_figures(values, frequencies, running, agreement=AGREEMENT):
    """%/100 mV of the loads' current at each frequency, and its clk error per 10 mV where f follows the current."""
    if not running > 0 or not values["loads"] > 0:
        raise RuntimeError("no vtoi or load current to refer the tones to")
    if abs(values["converter"] / running - 1) > agreement:
        raise RuntimeError(f"the AC run's operating point carries {values['converter'] * 1e6:.1f} uA of vtoi current "
                           f"against {running * 1e6:.1f} uA in the running ring")
    figures = {}
    for name, hertz in frequencies:
        relative = values[f"ac_{name}"] / values["loads"]
        figures[f"vtoi_rail_{name}_pct"] = relative * 0.1 * 100
        if name != "dc":
            # a tone at fm that moves f by df/f gives (df/f) / (2 pi fm) of error
            figures[f"vtoi_tie_{name}_ps"] = relative * ripple.REFERENCE / (2 * math.pi * hertz) * 1e12
    return figures


def running_vtoi(waves, start=trim.SETTLE):
    """Mean current of the degenerated NMOS after start, summed over its fingers."""
    _, converter = trim.currents()
    late = waves["time"] >= start
    return sum(abs(float(numpy.mean(waves[probe][late]))) for probe in converter)


def main():
    corner = spice.corner()
    print(f"pushing terms at {corner['name']}", flush=True)

    # trim at 1.8 V, the same vctrl as the pushing row, and read the rail around it
    vctrl, _, waves = trim.search(pushing.NOMINAL)
    running = running_vtoi(waves)
    saved = trim.vectors() + ([] if RAIL in trim.vectors() else [RAIL])
    rails, macro = [], []
    for supply in SUPPLIES:
        if supply == pushing.NOMINAL and RAIL in waves:
            run = waves
        else:
            run = spice.simulate(f"rail{round(supply * 1000)}", trim.circuit(vctrl, supply, trim.STOP, saved), saved)
        window = run["time"] >= trim.SETTLE
        rails.append(float(numpy.mean(run[RAIL][window])))
        macro.append(trim.ring_frequency(run))
        print(f"vdd {supply:.2f} V: vring {rails[-1]:.4f} V, {macro[-1] / 1e9:.5f} GHz", flush=True)
        if supply == pushing.NOMINAL:
            vsg = float(numpy.mean(run[RAIL][window] - run["v(xdut.xcore.vbp)"][window]))
    print(f"vbp held {vsg:.4f} V below the rail", flush=True)
    if spice.extracted(spice.cells()):
        print("the fixed-VSG runs take vco_ring, delay_cell and vtoi from the schematic, because the drawn core is extracted flat")

    # ring at fixed VSG, the rail at the regulator's level for each supply
    ring = []
    for supply, rail in zip(SUPPLIES, rails):
        body = RING.format(vdd=f"{supply:.4f}", vsg=vsg, supply=trim.SUPPLY, rail=rail_lines(rail), step="2p",
                           stop=f"{trim.STOP * 1e9:g}n", saved="v(ringp) v(ringn)")
        point = ring_point(spice.simulate(f"ring{round(supply * 1000)}", body, ["v(ringp)", "v(ringn)"], blocks=True))
        print(f"vdd {supply:.2f} V, rail {rail:.4f} V at fixed VSG: {point[0] / 1e9:.5f} GHz, swing {point[1]:.4f} V", flush=True)
        ring.append(point)

    # ring at fixed VSG under the ripple tones on its rail, at the corner's supply like the ripple row
    supply = corner["vdd"]
    tones = ring_ripple(supply, rail_at(supply, SUPPLIES, rails), vsg)
    print(f"ring at fixed VSG under ripple on its rail at {supply:.2f} V: "
          + ", ".join(f"{name} {value:.2f}" for name, value in tones.items()), flush=True)

    # load and diode currents with the rail following, then vtoi at a fixed rail
    middle = ring[1][2]
    load, diode = dc_currents(list(zip(SUPPLIES, rails)), vsg, middle, vctrl)
    fixed = vtoi_tones(pushing.NOMINAL, rails[1], vctrl, middle, running)

    figures = terms(ring, load, diode)
    print(f"trim_vctrl_v = {vctrl:.4f}")
    print(f"vbp_vsg_v = {vsg:.4f}")
    print(f"rail_tracking = {(rails[-1] - rails[0]) / (SUPPLIES[-1] - SUPPLIES[0]):.4f}")
    print(f"macro_pct = {slope_pct(*macro):.4f}")
    # per 100 mV of the rail, whatever the regulator's tracking
    print(f"macro_rail_pct = {slope_pct(*macro) * (SUPPLIES[-1] - SUPPLIES[0]) / (rails[-1] - rails[0]):.4f}")
    for name, value in {**figures, **fixed, **tones}.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
