"""Supply pushing at the vctrl of 1.0 GHz at 1.8 V."""

import sys

from . import spice, trim

SUPPLIES = (1.70, 1.75, 1.80, 1.85, 1.90)
NOMINAL = 1.80


def steepest(supplies, frequencies, nominal=NOMINAL):
    """Steepest step between neighbouring supplies, in percent of f(nominal) per 100 mV."""
    if len(supplies) != len(frequencies) or len(supplies) < 2:
        raise ValueError("pushing needs two or more supplies, each with a frequency")
    if list(supplies) != sorted(supplies):
        raise ValueError("supplies must rise")
    reference = dict(zip(supplies, frequencies)).get(nominal)
    if not reference or min(frequencies) <= 0:
        raise ValueError("the ring does not oscillate at every supply")
    slopes = [(f2 - f1) / (v2 - v1) for (v1, f1), (v2, f2) in zip(zip(supplies, frequencies), zip(supplies[1:], frequencies[1:]))]
    return max(abs(slope) for slope in slopes) * 0.1 / reference * 100


def main():
    print(f"pushing at {spice.corner()['name']}", flush=True)
    vctrl, _, _ = trim.search(NOMINAL)
    frequencies = []
    for supply in SUPPLIES:
        frequency = trim.ring_frequency(trim.run(f"supply{supply * 1000:.0f}", vctrl, supply))
        print(f"vdd {supply:.2f} V: {frequency / 1e9:.5f} GHz", flush=True)
        frequencies.append(frequency)
    if min(frequencies) <= 0:
        print("pushing_pct = 100")
        print("note: the ring stopped at one supply, so pushing is printed as 100 %/100mV")
        return 0
    print(f"trim_vctrl_v = {vctrl:.4f}")
    print(f"pushing_pct = {steepest(SUPPLIES, frequencies):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
