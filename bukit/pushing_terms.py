"""Supply pushing split into the bias current and the ring at fixed vbp, with the ring's load, swing and drive terms."""

import sys

import numpy

from . import pushing, ripple, spice, trim, wave

SUPPLIES = (1.75, 1.80, 1.85)
STEP = 0.10

# vbp is held by a source, not by vtoi, because the ring is measured at fixed vbp.
# The loads start off, as in standby, because with vbp held from time zero the
# operating point of the ring can fail to converge and fall back to slow stepping.
RING = """
.param vdd={vdd}
{supply}
Rsupply vdd_source vdd 0.5
Vground vss 0 0
Vbias vdd vbp PWL(0 0 0.2n 0 0.3n {vsg:.6f})
Venable en_source 0 PWL(0 0 0.2n 0 0.3n {vdd})
Renable en_source en 100
Vreset reset_source 0 PWL(0 {vdd} 0.2n {vdd} 0.3n 0)
Rreset reset_source enb 100
Xring vdd vss vbp enb ringp ringn vco_ring
Xconv vdd vss en ringp ringn clk cmos_conv
Xdivider vdd vss clk clk_div8 tspc_div8
Cwire_div8 clk_div8 vss 20f
Cclk clk vss 50f
.options method=gear
.options klu
.tran {step} {stop}
.save {saved}
"""

DC = """
Vsupply vdd 0 {vdd}
Vground vss 0 0
Vbias vdd vbp {vsg:.6f}
Voutput outp 0 {middle:.6f}
Vother outn 0 0
Xcell vdd vss vbp vss vss vss outp outn delay_cell
Xbias vdd vss vdd vctrl vbp_free vtoi
Vcontrol vctrl 0 {vctrl:.6f}
.dc Vsupply {low} {high} {step}
.save {saved}
"""

LOAD = "@m.xcell.xmpp.msky130_fd_pr__pfet_01v8[id]"
DIODE = "@m.xbias.xmpb.msky130_fd_pr__pfet_01v8[id]"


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
        raise RuntimeError("the ring does not oscillate at fixed vbp")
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


def ring_ripple(vdd, vsg):
    """Time-interval error per 10 mV of the fixed-VSG ring at each ripple tone, at clk and at the ring's crossings."""
    # run the same ring under the ripple bench's tones, so that its own supply
    # term is read at each tone apart from the bias chain
    body = RING.format(vdd=f"{vdd:.4f}", vsg=vsg, supply=ripple.supply(vdd), step=trim.STEP,
                       stop=f"{ripple.STOP * 1e9:g}n", saved="v(ringp) v(ringn) v(clk)")
    waves = spice.simulate("ring_ripple", body, ["v(ringp)", "v(ringn)", "v(clk)"], blocks=True)
    time = waves["time"]
    window = (ripple.RIPPLE_START + ripple.GUARD, ripple.STOP)
    values = {}
    for place, edges in (("clk", wave.crossings(time, waves["v(clk)"], vdd / 2, "rise")),
                         ("crossing", wave.crossings(time, waves["v(ringp)"] - waves["v(ringn)"], 0.0, "rise"))):
        edges = edges[(edges >= window[0]) & (edges <= window[1])]
        for name, value in ripple.figures(edges).items():
            if name.startswith("tie_") and not name.endswith("inphase_ps"):
                values[f"ring_{place}_{name}"] = value
    return values


def main():
    corner = spice.corner()
    print(f"pushing terms at {corner['name']}", flush=True)
    # trim at 1.8 V, the same vctrl as the pushing row
    vctrl, _, waves = trim.search(pushing.NOMINAL)
    late = waves["time"] >= trim.SETTLE
    vsg = float(numpy.mean(waves["v(vdd)"][late] - waves["v(xdut.xcore.vbp)"][late]))
    print(f"vbp held {vsg:.4f} V below the supply", flush=True)
    if spice.extracted(spice.cells()):
        print("the fixed-vbp runs take vco_ring, delay_cell and vtoi from the schematic, because the drawn core is extracted flat")

    ring = []
    for supply in SUPPLIES:
        body = RING.format(vdd=f"{supply:.4f}", vsg=vsg, supply=trim.SUPPLY, step="2p", stop=f"{trim.STOP * 1e9:g}n",
                           saved="v(ringp) v(ringn)")
        point = ring_point(spice.simulate(f"ring{round(supply * 1000)}", body, ["v(ringp)", "v(ringn)"], blocks=True))
        print(f"vdd {supply:.2f} V at fixed vbp: {point[0] / 1e9:.5f} GHz, swing {point[1]:.4f} V", flush=True)
        ring.append(point)

    # ring at fixed VSG under the ripple tones, at the corner's supply like the ripple row
    supply = corner["vdd"]
    tones = ring_ripple(supply, vsg)
    print(f"ring at fixed vbp under ripple at {supply:.2f} V: " + ", ".join(f"{name} {value:.2f}" for name, value in tones.items()), flush=True)

    middle = ring[1][2]
    body = DC.format(vdd=SUPPLIES[1], vsg=vsg, middle=middle, vctrl=vctrl, low=SUPPLIES[0], high=SUPPLIES[-1],
                     step=(SUPPLIES[-1] - SUPPLIES[0]) / 2, saved=f"{LOAD} {DIODE}")
    currents = spice.simulate("currents", body, [LOAD, DIODE], blocks=True)
    sweep = next(iter(currents))
    if not numpy.allclose(currents[sweep], SUPPLIES, atol=1e-6):
        raise RuntimeError(f"the supply sweep ran over {currents[sweep]}, not {SUPPLIES}")
    load = [abs(float(value)) for value in currents[LOAD]]
    diode = [abs(float(value)) for value in currents[DIODE]]

    figures = terms(ring, load, diode)
    print(f"trim_vctrl_v = {vctrl:.4f}")
    print(f"vbp_vsg_v = {vsg:.4f}")
    for name, value in {**figures, **tones}.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
