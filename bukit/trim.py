"""Trim search of vctrl to a target frequency, and the macro's bench circuit."""

from . import spice, wave

TARGET_HZ = 1.0e9
TOLERANCE = 0.005
STEPS = 4
# Start each corner's search between its trimmed vctrl at its own supply and at
# 1.8 V in the CI run of 206cb62, so that most searches end after one run. A
# corner without a guess starts from FIRST_GUESS.
FIRST_GUESS = 1.0
GUESSES = {"tt": 0.9996, "ss_cold": 1.0978, "ss_hot": 1.0576, "ff_cold": 0.9242, "ff_hot": 0.8825}
# the gain at 1.0 GHz, 2.0 GHz/V at tt and 1.7 to 2.4 GHz/V over the corners
GUESSED_GAIN = 2.0e9
SETTLE = 10e-9
STOP = 20e-9

# A 5 ps step reads f(0.9 V) at tt 0.04 % below a 2 ps one, and the clk duty at
# the 1.0 GHz trim 0.03 points lower, in half the time.
STEP = "5p"

# The supply's source, in front of its series resistor. Benches that disturb the
# supply put their sources in series here, between 0 and vdd_source.
SUPPLY = "Vsupply vdd_source 0 {vdd}"

CIRCUIT = """
.param vctrl={vctrl} vdd={vdd}
{supply}
Rsupply vdd_source vdd 0.5
Vground vss 0 0
Vcontrol vctrl_source 0 {{vctrl}}
Rcontrol vctrl_source vctrl 1k
Venable en_source 0 PWL(0 0 0.2n 0 0.3n {{vdd}})
Renable en_source en 100
Xdut vdd vss en vctrl clk clk_div8 bukit_clock
Cclk clk vss 50f
.options method=gear
.options klu
.tran {step} {stop}
.save {saved}
"""

NODES = ["v(xdut.ringp)", "v(xdut.ringn)", "v(clk)", "v(vdd)", "v(xdut.xcore.vbp)", "i(vsupply)", "v(xdut.vring)",
         "v(xdut.xconv.rail1)", "v(xdut.xconv.rail2)"]

# converter stages on vdd
# The PMOS devices whose sources sit on vdd carry all that these stages draw,
# and the predrivers' gates swing only to vring.
VDD_STAGES = ("xmpen", "xmpb1", "xmpb2", "xmpy1", "xmpy2", "xmpd", "xmpd2")
PREDRIVERS = (("xmpb1", "v(xdut.xconv.rail1)"), ("xmpb2", "v(xdut.xconv.rail2)"))


def stage_probe(device):
    """Drain-current probe of one PMOS of the converter, a schematic block in every view."""
    return f"@m.xdut.xconv.{device}.msky130_fd_pr__pfet_01v8[id]"


def currents():
    """Drain-current probes of the ring loads and of the degenerated NMOS, for this run's netlist."""
    devices = spice.core_devices(spice.cells())
    return [f"{probe}[id]" for probe in devices["loads"]], [f"{probe}[id]" for probe in devices["converter"]]


def vectors():
    loads, converter = currents()
    return NODES + converter + loads + [stage_probe(device) for device in VDD_STAGES]


def ring_frequency(waves, start=SETTLE):
    """Frequency of the differential ring output, 0 where it does not oscillate."""
    difference = waves["v(xdut.ringp)"] - waves["v(xdut.ringn)"]
    return wave.frequency(waves["time"], difference, 0.0, start)


def circuit(vctrl, vdd, stop, saved, step=STEP, supply=SUPPLY):
    return CIRCUIT.format(vctrl=f"{vctrl:.6f}", vdd=f"{vdd:.4f}", step=step, stop=f"{stop * 1e9:g}n", saved=" ".join(saved),
                          supply=supply)


def run(name, vctrl, vdd, stop=STOP):
    saved = vectors()
    return spice.simulate(name, circuit(vctrl, vdd, stop, saved), saved)


def next_guess(points, target=TARGET_HZ):
    """Secant step on the two last oscillating points, or the guessed gain from one.

    A run reads a ring below about 0.45 GHz as 0, because fewer than four periods
    fit in the 10 ns after settling. A step that lands at or below such a vctrl is
    pulled back to halfway between it and the lowest vctrl that read a frequency.
    """
    live = [(vctrl, frequency) for vctrl, frequency in points if frequency > 0]
    if not live:
        return points[-1][0] + 0.2
    if len(live) == 1:
        vctrl, frequency = live[-1]
        guess = vctrl + (target - frequency) / GUESSED_GAIN
    else:
        (v1, f1), (v2, f2) = live[-2], live[-1]
        if f2 == f1:
            guess = v2 + (target - f2) / GUESSED_GAIN
        else:
            guess = v2 + (target - f2) * (v2 - v1) / (f2 - f1)

    lowest_live = min(vctrl for vctrl, _ in live)
    too_slow = [vctrl for vctrl, frequency in points if frequency <= 0 and vctrl < lowest_live]
    if too_slow and guess <= max(too_slow):
        guess = (max(too_slow) + lowest_live) / 2
    return guess


def first_guess(corner=None):
    """The fixed first vctrl of a search at this corner."""
    name = corner if corner is not None else spice.corner()["name"]
    return GUESSES.get(name, FIRST_GUESS)


def search(vdd, name="trim", target=TARGET_HZ):
    """The vctrl of target at vdd, with the waveforms of its last run. Fails after STEPS runs."""
    vctrl, points = first_guess(), []
    for step in range(STEPS):
        waves = run(f"{name}{step}", vctrl, vdd)
        frequency = ring_frequency(waves)
        points.append((vctrl, frequency))
        print(f"{name} step {step}: vctrl {vctrl:.4f} V gives {frequency / 1e9:.4f} GHz", flush=True)
        if frequency > 0 and abs(frequency / target - 1) <= TOLERANCE:
            return vctrl, frequency, waves
        vctrl = min(max(next_guess(points, target), 0.0), vdd)
    raise RuntimeError(f"{name}: no vctrl within {TOLERANCE:.1%} of {target / 1e9:g} GHz after {STEPS} runs: {points}")
