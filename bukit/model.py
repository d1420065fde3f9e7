"""Fit of the real-number model to runs of the extracted core, and its comparison with them."""

import math
import re
import subprocess
import sys
from pathlib import Path

import numpy

from . import spice, trim, wave

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "model" / "bukit_clock_model.sv"
IVERILOG = "/usr/local/bin/iverilog"
VVP = "/usr/local/bin/vvp"

NOMINAL = 1.80
SUPPLIES = (1.70, 1.90)
FIT_VCTRL = (0.60, 0.65, 1.15, 1.30)

# The vtoi law takes every fit point, the ring law those from 0.65 V up. At ff_hot,
# where the ring still runs at 0.6 V, that point bent the ring law enough to move
# f(0.9 V) by 2.4 %. Its run is as long as the others at low vctrl, because the
# bias current at 0.6 V settles as slowly.
RING_VCTRL = (0.65, 1.15, 1.30)
SUPPLY_VCTRL = 1.15
COMPARED_VCTRL = 0.90
HIGH_VCTRL = 1.30
GAIN_BAND_HZ = (0.8e9, 1.0e9)

# A 10 ps step reads f(0.9 V) 0.13 % below a 2 ps one at tt, for a third of the time.
STEP = "10p"
STOP = 25e-9
SLOW_STOP = 40e-9
# Read the frequency and the current over the last 40 % of each run, because a
# slow bias start at ss_hot leaves the ring short of its frequency for several
# nanoseconds after it starts.
SETTLED_SHARE = 0.6
SLOW_BELOW = 0.8

BOLTZMANN = 1.380649e-23
ELECTRON = 1.602176634e-19
CURRENT_REFERENCE = 100e-6

# Held, not fitted: with I_SPEC free the four points run off to the weak-inversion
# limit, where VT and I_SPEC trade against each other and VT ends above the supply.
# Between 60 and 240 uA the prediction at 0.9 V moved by under 0.5 % at tt, ss_cold
# and ff_hot, and 240 uA keeps VT near 0.6 V and n between 1.0 and 1.4.
I_SPEC = 240e-6

# A fit outside this range of n follows no MOS and gives the model no usable law.
SLOPE_RANGE = (0.5, 3.0)
BISECTIONS = 80


# core runs
def run(name, vctrl, vdd):
    """Ring frequency (0 where it does not oscillate) and mean mirror current of one run."""
    mirrors = [f"{probe}[id]" for probe in spice.core_devices(spice.cells())["mirror"]]
    saved = ["v(xdut.ringp)", "v(xdut.ringn)", *mirrors]
    stop = SLOW_STOP if vctrl < SLOW_BELOW else STOP
    waves = spice.simulate(name, trim.circuit(vctrl, vdd, stop, saved, STEP), saved)
    time = waves["time"]
    settled = SETTLED_SHARE * stop
    frequency = wave.frequency(time, waves["v(xdut.ringp)"] - waves["v(xdut.ringn)"], 0.0, settled)
    late = time >= settled
    current = float(sum(numpy.mean(numpy.abs(waves[probe][late])) for probe in mirrors))
    print(f"core at vctrl {vctrl:.2f} V, vdd {vdd:.2f} V: {frequency / 1e9:.4f} GHz, mirror {current * 1e6:.2f} uA", flush=True)
    return frequency, current


# vtoi law, as in the model
def thermal_voltage(temp_c):
    return BOLTZMANN * (temp_c + 273.15) / ELECTRON


def gate_source(current, vt, slope, i_spec, ut):
    return vt + 2 * slope * ut * numpy.log(numpy.expm1(numpy.sqrt(current / i_spec)))


def vtoi(vctrl, law, ut):
    """Current of the degenerated EKV NMOS at nominal supply, by bisection as the model does it."""
    vt, slope, i_spec, r_degen = law
    vctrl = numpy.asarray(vctrl, dtype=float)
    with numpy.errstate(over="ignore", divide="ignore"):
        return _bisect(vctrl, vt, slope, i_spec, r_degen, ut)


def _bisect(vctrl, vt, slope, i_spec, r_degen, ut):
    high = i_spec * numpy.log1p(numpy.exp((vctrl - vt) / (2 * slope * ut))) ** 2
    low = high * 1e-12
    for _ in range(BISECTIONS):
        middle = numpy.sqrt(low * high)
        above = gate_source(middle, vt, slope, i_spec, ut) + r_degen * middle > vctrl
        high = numpy.where(above, middle, high)
        low = numpy.where(above, low, middle)
    return middle


def fit_vtoi(vctrl, current, ut, i_spec=I_SPEC, guesses=((0.5, 1.3, 2e3), (0.7, 1.5, 1e3), (0.4, 1.1, 1e3))):
    """VT, n and R of the vtoi law at a held I_SPEC, by Levenberg-Marquardt on log current."""
    vctrl, current = numpy.asarray(vctrl, dtype=float), numpy.asarray(current, dtype=float)
    if len(vctrl) != len(current) or len(vctrl) < 4 or numpy.any(current <= 0):
        raise ValueError("the vtoi fit needs four or more points with a positive current")

    def law(q):
        return (q[0], q[1], i_spec, math.exp(q[2]))

    def residual(q):
        with numpy.errstate(divide="ignore", invalid="ignore"):
            return numpy.log(vtoi(vctrl, law(q), ut)) - numpy.log(current)

    best = None
    for guess in guesses:
        q = numpy.array([guess[0], guess[1], math.log(guess[2])])
        damping = 1e-2
        for _ in range(150):
            r = residual(q)
            jacobian = numpy.empty((len(r), len(q)))
            for k in range(len(q)):
                step = numpy.zeros(len(q))
                step[k] = 1e-6
                jacobian[:, k] = (residual(q + step) - r) / 1e-6
            normal = jacobian.T @ jacobian
            move = numpy.linalg.solve(normal + damping * numpy.diag(numpy.diag(normal)) + 1e-15 * numpy.eye(len(q)), -jacobian.T @ r)
            if numpy.sum(residual(q + move) ** 2) < numpy.sum(r ** 2):
                q, damping = q + move, damping * 0.3
            else:
                damping *= 10
        cost = float(numpy.sum(residual(q) ** 2))
        if SLOPE_RANGE[0] <= q[1] <= SLOPE_RANGE[1] and math.isfinite(cost) and (best is None or cost < best[0]):
            best = (cost, law(q))
    if best is None:
        raise ValueError("the vtoi fit found no slope factor between "
                         f"{SLOPE_RANGE[0]} and {SLOPE_RANGE[1]}")
    return best[1]


# ring law, as in the model
def swing_growth(current, exponent, curvature):
    """Vsw(I) / Vsw(I_REFERENCE): ln of it is x u + k u^2, with u = ln(I / I_REFERENCE)."""
    u = numpy.log(numpy.asarray(current, dtype=float) / CURRENT_REFERENCE)
    return numpy.exp(u * (exponent + curvature * u))


def fit_ring(current, frequency):
    """CHARGE (C x Vsw at the reference current), the swing's exponent and its curvature.

    Three oscillating points fix all three, two leave the curvature at 0, and one
    leaves the swing constant.
    """
    live = [(i, f) for i, f in zip(current, frequency) if i > 0 and f > 0]
    if not live:
        raise ValueError("no fit point oscillates")
    if len(live) == 1:
        (i, f), = live
        return i / f, 0.0, 0.0
    u = numpy.log([i / CURRENT_REFERENCE for i, _ in live])
    y = numpy.log([i / f for i, f in live])
    if len(live) == 2:
        exponent, intercept = numpy.polyfit(u, y, 1)
        return math.exp(intercept), float(exponent), 0.0
    curvature, exponent, intercept = numpy.polyfit(u, y, 2)
    return math.exp(intercept), float(exponent), float(curvature)


def supply_push(low, high, supplies=SUPPLIES):
    """Coefficient p of (1 + p (vdd - nominal)) that gives high over low at the two supplies."""
    if low <= 0 or high <= 0:
        raise ValueError("a supply point has no value")
    ratio = high / low
    half = (supplies[1] - supplies[0]) / 2
    return (ratio - 1) / (half * (ratio + 1))


def swing_push(ring, bias_push, current, low, high, supplies=SUPPLIES):
    """SWING_PUSH that makes the model give the core's f(high supply) over f(low supply).

    current is the bias current at the nominal supply, and low and high are the
    core's frequencies at the two supplies.
    """
    _, exponent, curvature = ring
    half = (supplies[1] - supplies[0]) / 2
    currents = [current * (1 + bias_push * (supply - NOMINAL)) for supply in supplies]
    unpushed = [i / swing_growth(i, exponent, curvature) for i in currents]
    return -supply_push(1.0, (high / low) / (unpushed[1] / unpushed[0]), supplies)


# model runs in Icarus
HARNESS = """// generated by bukit/model.py for one corner
`timescale 1ns / 1fs
module model_run;
  logic en = 1'b1;
  real vctrl = 0.0;
  real vdd = {nominal};
  wire clk, clk_div8;
  real bias_current, frequency;
  int edges;
  realtime first, last;

  bukit_clock_model #(
{overrides}
  ) model (.en(en), .vctrl(vctrl), .vdd(vdd), .clk(clk), .clk_div8(clk_div8),
           .bias_current(bias_current), .frequency(frequency));

  always @(posedge clk) begin
    if (edges == 0) first = $realtime;
    last = $realtime;
    edges++;
  end

  initial begin
    // Sweep the law
    for (int step = 0; step <= {sweep_steps}; step++) begin
      vctrl = {sweep_start} + step * {sweep_step};
      #1;
      $display("law %.4f %.3f %.6e", vctrl, vdd, frequency);
    end

    // Count clk edges at the compared points
{clocked}
    $finish;
  end
endmodule
"""

CLOCKED = """    vctrl = {vctrl};
    vdd = {vdd};
    #20;
    edges = 0;
    #200;
    $display("clock %.4f %.3f %.6e", vctrl, vdd, edges > 1 ? (edges - 1) / (last - first) * 1e9 : 0.0);
"""

PRINTED = re.compile(r"^(law|clock) (\S+) (\S+) (\S+)$")


def parameters(law, ring, bias_push, swing_push, temp):
    vt, slope, i_spec, r_degen = law
    charge, exponent, curvature = ring
    return {"VT": vt, "SLOPE": slope, "I_SPEC": i_spec, "R_DEGEN": r_degen, "BIAS_PUSH": bias_push,
            "CHARGE": charge, "SWING_EXPONENT": exponent, "SWING_CURVATURE": curvature, "I_REFERENCE": CURRENT_REFERENCE,
            "SWING_PUSH": swing_push, "VDD_NOMINAL": NOMINAL, "TEMP_C": temp}


def harness(values, clocked, sweep=(0.40, 1.40, 0.005)):
    overrides = ",\n".join(f"    .{name}({value:.9g})" for name, value in values.items())
    start, stop, step = sweep
    return HARNESS.format(nominal=NOMINAL, overrides=overrides, sweep_start=start, sweep_step=step,
                          sweep_steps=round((stop - start) / step),
                          clocked="".join(CLOCKED.format(vctrl=v, vdd=s) for v, s in clocked))


def read_model_output(text):
    """The swept law and the counted clocks printed by the harness."""
    law, clocks = [], {}
    for line in text.splitlines():
        found = PRINTED.match(line.strip())
        if found:
            kind, vctrl, vdd, frequency = found[1], float(found[2]), float(found[3]), float(found[4])
            if not math.isfinite(frequency):
                raise ValueError(f"the model printed a frequency that is not finite: {line.strip()}")
            if kind == "law":
                law.append((vctrl, vdd, frequency))
            else:
                clocks[(round(vctrl, 4), round(vdd, 3))] = frequency
        elif line.startswith(("law", "clock")):
            raise ValueError(f"unparsed model line: {line.strip()}")
    if len(law) < 2 or not clocks:
        raise ValueError("the model run printed no law or no clock")
    return law, clocks


def run_model(values, clocked, folder):
    folder = Path(folder)
    (folder / "model_run.sv").write_text(harness(values, clocked))
    build = subprocess.run([IVERILOG, "-g2012", "-Wall", "-o", "model_run.vvp", "model_run.sv", str(MODEL)],
                           cwd=folder, capture_output=True, text=True, timeout=300)
    if build.returncode != 0 or "warning" in build.stderr.lower():
        raise RuntimeError(f"iverilog failed on the model: {build.stderr.strip()[:500]}")
    done = subprocess.run([VVP, "-n", "model_run.vvp"], cwd=folder, capture_output=True, text=True, timeout=300)
    (folder / "model_run.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise RuntimeError(f"vvp failed on the model: {done.stderr.strip()[:500]}")
    return read_model_output(done.stdout)


# figures from the model
def gain_variation(law, band=GAIN_BAND_HZ, vdd=NOMINAL):
    """Spread of df/dvctrl over the band, in percent of its least value."""
    points = sorted((v, f) for v, s, f in law if abs(s - vdd) < 1e-6)
    gains = [(f2 - f1) / (v2 - v1) for (v1, f1), (v2, f2) in zip(points, points[1:])
             if band[0] <= (f1 + f2) / 2 <= band[1]]
    if len(gains) < 2:
        raise ValueError("the swept law has fewer than two steps inside the gain band")
    if min(gains) <= 0:
        raise ValueError("the swept law does not rise across the gain band")
    return 100 * (max(gains) - min(gains)) / min(gains)


def error_pct(model, core):
    """Model against core in percent of the core; 100 where the core does not oscillate."""
    if core <= 0:
        return 100.0
    return 100 * abs(model - core) / core


def unfitted(reason):
    """Figures of a ring that the fit cannot follow: no frequency and every comparison missed."""
    print(f"note: {reason}, so the model has no ring law and its figures are printed as 0 GHz and 100 %")
    for name in ("error_nominal_pct", "error_pct", "error_low_supply_pct", "error_high_supply_pct", "kvco_variation_pct"):
        print(f"{name} = 100")
    print("f_high_ghz = 0")
    return 0


def main():
    corner = spice.corner()
    folder = Path(spice.setting("DIR"))
    ut = thermal_voltage(corner["temp"])
    print(f"model at {corner['name']}", flush=True)

    # Run the core at the fit points
    fit = {vctrl: run(f"fit{vctrl * 1000:.0f}", vctrl, NOMINAL) for vctrl in FIT_VCTRL}
    supply = {vdd: run(f"supply{vdd * 1000:.0f}", SUPPLY_VCTRL, vdd) for vdd in SUPPLIES}
    supply[NOMINAL] = fit[SUPPLY_VCTRL]

    # Fit the model
    try:
        law = fit_vtoi(FIT_VCTRL, [fit[v][1] for v in FIT_VCTRL], ut)
    except ValueError as problem:
        return unfitted(str(problem))
    if not any(fit[v][0] > 0 for v in RING_VCTRL):
        return unfitted("no point of the ring law oscillates within its run")
    ring = fit_ring([fit[v][1] for v in RING_VCTRL], [fit[v][0] for v in RING_VCTRL])
    live = sum(1 for v in RING_VCTRL if fit[v][0] > 0)
    if live < len(RING_VCTRL):
        print(f"note: {len(RING_VCTRL) - live} of the ring law's points did not oscillate within the run, so it rests on {live}")
    bias_push = supply_push(supply[SUPPLIES[0]][1], supply[SUPPLIES[1]][1])
    low, high = supply[SUPPLIES[0]], supply[SUPPLIES[1]]
    if low[0] > 0 and high[0] > 0:
        swing = swing_push(ring, bias_push, fit[SUPPLY_VCTRL][1], low[0], high[0])
    else:
        print(f"note: the ring did not oscillate at vctrl {SUPPLY_VCTRL} V at both supplies, so SWING_PUSH is 0")
        swing = 0.0
    values = parameters(law, ring, bias_push, swing, corner["temp"])
    for name, value in values.items():
        print(f"fitted {name} = {value:.6g}")

    # Run the model, then the core at the compared points
    compared = [(COMPARED_VCTRL, vdd) for vdd in (NOMINAL, *SUPPLIES)]
    swept, clocks = run_model(values, compared + [(HIGH_VCTRL, corner["vdd"])], folder)
    core = {vdd: run(f"compare{vdd * 1000:.0f}", COMPARED_VCTRL, vdd)[0] for vdd in (NOMINAL, *SUPPLIES)}

    # Print the figures
    for vdd in (NOMINAL, *SUPPLIES):
        print(f"vctrl {COMPARED_VCTRL} V, vdd {vdd:.2f} V: model {clocks[(COMPARED_VCTRL, vdd)] / 1e9:.4f} GHz, core {core[vdd] / 1e9:.4f} GHz")
    errors = {vdd: error_pct(clocks[(COMPARED_VCTRL, vdd)], core[vdd]) for vdd in core}
    own = min(core, key=lambda vdd: abs(vdd - corner["vdd"]))
    if abs(own - corner["vdd"]) > 1e-6:
        raise ValueError(f"the corner's supply {corner['vdd']} V is not one of the compared supplies")
    print(f"error_nominal_pct = {errors[NOMINAL]:.3f}")
    print(f"error_pct = {errors[own]:.3f}")
    print(f"error_low_supply_pct = {errors[SUPPLIES[0]]:.3f}")
    print(f"error_high_supply_pct = {errors[SUPPLIES[1]]:.3f}")
    try:
        print(f"kvco_variation_pct = {gain_variation(swept):.3f}")
    except ValueError as problem:
        print(f"note: {problem}, so the gain variation is printed as 100 %")
        print("kvco_variation_pct = 100")
    print(f"f_high_ghz = {clocks[(HIGH_VCTRL, round(corner['vdd'], 3))] / 1e9:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
