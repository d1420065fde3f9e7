"""Supply current of the macro at 1.0 GHz, with the ring regulator's feed excess and its own current."""

import sys

import numpy

from . import spice, trim, wave

# the regulator's own branches: amplifier tail and bias, replica with the fixed
# sinks and the follower, reference divider, and the vring sense divider
OWN = {
    "amplifier": ["@m.xdut.xreg.xmt.msky130_fd_pr__nfet_01v8[id]", "@m.xdut.xreg.xmbn.msky130_fd_pr__nfet_01v8[id]"],
    "replica": ["@m.xdut.xreg.xmrd.msky130_fd_pr__pfet_01v8[id]", "@m.xdut.xreg.xmrf.msky130_fd_pr__nfet_01v8[id]"],
    "reference": ["@r.xdut.xreg.xrd1.rbody[i]"],
    "sense": ["@r.xdut.xreg.xrs1.rbody[i]"],
}
SHUNT = "@m.xdut.xreg.xmsh.msky130_fd_pr__nfet_01v8[id]"
FEEDS = [f"@m.xdut.xreg.xmf{n}.msky130_fd_pr__pfet_01v8[id]" for n in (1, 2, 3, 4)]


def mean_current(time, current, clock, level, start):
    """Mean of current over the whole clock periods after start, in amperes."""
    edges = wave.crossings(time, clock, level, "rise")
    edges = edges[edges >= start]
    if len(edges) < 3:
        raise ValueError("the clock does not toggle, so no whole period can be taken")
    window = (time >= edges[0]) & (time <= edges[-1])
    return float(numpy.trapezoid(current[window], time[window]) / (time[window][-1] - time[window][0]))


def feed_excess(feed, shunt):
    """The shunt's current over the ring's, the feed's excess, in %: the ring takes what the feed gives less the shunt's."""
    if shunt <= 0:
        raise ValueError("the shunt carries no current, so the feed has no excess to read")
    if feed <= shunt:
        raise ValueError("the shunt takes all of the feed, so no current reaches the ring")
    return 100 * shunt / (feed - shunt)


def regulator(vctrl, vdd):
    """Feed, shunt and own currents of the ring regulator at vctrl, from one more run of the trim's circuit."""
    saved = ["v(clk)", SHUNT] + FEEDS + [probe for probes in OWN.values() for probe in probes]
    waves = spice.simulate("current_regulator", trim.circuit(vctrl, vdd, trim.STOP, saved), saved)
    mean = {name: mean_current(waves["time"], waves[name], waves["v(clk)"], vdd / 2, trim.SETTLE) for name in saved[1:]}
    feed = sum(abs(mean[name]) for name in FEEDS)
    own = {part: sum(abs(mean[name]) for name in probes) for part, probes in OWN.items()}
    return feed, mean[SHUNT], own


def main():
    corner = spice.corner()
    print(f"current at {corner['name']}", flush=True)
    vctrl, _, waves = trim.search(corner["vdd"])
    # ngspice gives a source's current flowing into its positive node, so the supply's is negative
    idd = -mean_current(waves["time"], waves["i(vsupply)"], waves["v(clk)"], corner["vdd"] / 2, trim.SETTLE)
    print(f"trim_vctrl_v = {vctrl:.4f}")
    print(f"idd_ma = {idd * 1e3:.4f}")

    feed, shunt, own = regulator(vctrl, corner["vdd"])
    print(f"regulator: feed {feed * 1e3:.4f} mA, shunt {shunt * 1e3:.4f} mA, ring and converter {(feed - shunt) * 1e3:.4f} mA; "
          + ", ".join(f"{part} {value * 1e6:.1f} uA" for part, value in own.items()))
    print(f"feed_excess_pct = {feed_excess(feed, shunt):.3f}")
    print(f"reg_own_ua = {sum(own.values()) * 1e6:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
