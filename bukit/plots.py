"""Datasheet curves from the run folders of one signoff run."""

import argparse
import re
import sys
from pathlib import Path

from . import wave

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
LAW = re.compile(r"^law (\S+) (\S+) (\S+)$")
CORE = re.compile(r"^core at vctrl (\S+) V, vdd (\S+) V: (\S+) GHz")
SUPPLY = re.compile(r"^vdd (\S+) V: (\S+) GHz$")


def matches(path, pattern):
    """Every match of pattern in the lines of path; fails where there is none."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    found = [pattern.match(line.strip()) for line in path.read_text().splitlines()]
    found = [match for match in found if match]
    if not found:
        raise ValueError(f"{path}: no line of the expected form")
    return found


def model_curve(folder):
    """The model's swept law and the core's oscillating points at 1.8 V, in V and GHz."""
    law = [(float(m[1]), float(m[3]) / 1e9) for m in matches(folder / "model_run.log", LAW) if abs(float(m[2]) - 1.8) < 1e-6]
    core = [(float(m[1]), float(m[3])) for m in matches(folder / "command.log", CORE)
            if abs(float(m[2]) - 1.8) < 1e-6 and float(m[3]) > 0]
    return law, core


def supply_curve(folder):
    """Frequency against vdd at the 1.0 GHz trim, in V and GHz."""
    return [(float(m[1]), float(m[2])) for m in matches(folder / "command.log", SUPPLY)]


def last_trim(folder):
    """The waveform of the last trim step, the one at 1.0 GHz."""
    runs = sorted(Path(folder).glob("trim*.dat"), key=lambda path: int(path.stem[4:]))
    if not runs:
        raise ValueError(f"{folder}: no trim run")
    return wave.read_wrdata(runs[-1])


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", type=Path, help="the spec folder of a signoff run of signoff/bukit_clock.toml")
    parser.add_argument("out", type=Path, help="folder for the PNG files")
    parser.add_argument("--label", required=True, help="the run that made the figures, printed on each")
    options = parser.parse_args(arguments)

    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    options.out.mkdir(parents=True, exist_ok=True)

    def save(figure, name):
        figure.tight_layout()
        figure.savefig(options.out / name, dpi=90)
        pyplot.close(figure)
        print(f"wrote {options.out / name}", flush=True)

    # Plot f against vctrl
    figure, axes = pyplot.subplots(figsize=(6, 3.8))
    for corner in CORNERS:
        law, core = model_curve(options.runs / "model" / corner)
        line, = axes.plot(*zip(*law), label=f"{corner} (M)")
        axes.plot(*zip(*core), "o", color=line.get_color(), markersize=4)
    axes.axhspan(0.7, 1.1, color="0.9", zorder=0)
    axes.set(xlabel="vctrl (V)", ylabel="f (GHz)", xlim=(0.4, 1.4),
             title=f"f against vctrl at 1.8 V, model lines, extracted core dots\n{options.label}")
    axes.legend(fontsize=8)
    axes.grid(alpha=0.3)
    save(figure, "f_vctrl.png")

    # Plot f against vdd at the 1.0 GHz trim
    figure, axes = pyplot.subplots(figsize=(6, 3.8))
    for corner in CORNERS:
        axes.plot(*zip(*supply_curve(options.runs / "pushing" / corner)), "o-", label=corner, markersize=4)
    axes.set(xlabel="vdd (V)", ylabel="f (GHz)",
             title=f"f against vdd at the vctrl of 1.0 GHz at 1.8 V, extracted core\n{options.label}")
    axes.legend(fontsize=8)
    axes.grid(alpha=0.3)
    save(figure, "f_vdd.png")

    # Plot start-up from enable at tt
    waves = wave.read_wrdata(options.runs / "startup" / "tt_vctrl_0.9" / "startup.dat")
    figure, axes = pyplot.subplots(figsize=(6, 3.8))
    time = waves["time"] * 1e9
    for name, label in (("v(en)", "en"), ("v(xdut.ringp)", "ringp"), ("v(xdut.ringn)", "ringn"), ("v(clk)", "clk")):
        axes.plot(time, waves[name], label=label, linewidth=1)
    axes.set(xlabel="time (ns)", ylabel="V", xlim=(0, 14),
             title=f"Start-up from enable, tt, vctrl 0.9 V, extracted core\n{options.label}")
    axes.legend(fontsize=8, loc="right")
    axes.grid(alpha=0.3)
    save(figure, "startup.png")

    # Plot clk at 1.0 GHz at tt
    waves = last_trim(options.runs / "duty" / "tt")
    figure, axes = pyplot.subplots(figsize=(6, 3.8))
    time = waves["time"] * 1e9
    window = (time >= 14) & (time <= 20)
    for name, label in (("v(xdut.ringp)", "ringp"), ("v(xdut.ringn)", "ringn"), ("v(clk)", "clk")):
        axes.plot(time[window], waves[name][window], label=label, linewidth=1)
    axes.set(xlabel="time (ns)", ylabel="V",
             title=f"clk at 1.0 GHz, tt, extracted core with a 50 fF load\n{options.label}")
    axes.legend(fontsize=8, loc="right")
    axes.grid(alpha=0.3)
    save(figure, "clk_1ghz.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
