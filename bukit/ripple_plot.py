"""Clock time-interval error against ripple frequency, from ripple runs."""

import argparse
import re
import sys
from pathlib import Path

TONES = (("10mhz", 10.7), ("37mhz", 37.3), ("130mhz", 131.9))
LIMITS = (6.0, 4.0, 4.0)
FIGURE = re.compile(r"^(\S+) = (\S+)$")


def figures(path):
    """Every 'name = number' line of a command log, as a dictionary; fails on a missing file or a bad number."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such log")
    values = {}
    for line in path.read_text().splitlines():
        found = FIGURE.match(line.strip())
        if not found:
            continue
        try:
            values[found[1]] = float(found[2])
        except ValueError:
            raise ValueError(f"{path}: {line.strip()!r} does not end in a number") from None
    return values


def curve(logs, prefix):
    """Error per 10 mV at each tone for each corner, from logs named .../CORNER/command.log."""
    if not logs:
        raise ValueError(f"no log for the figures {prefix}*")
    corners = {}
    for log in logs:
        values = figures(log)
        names = [f"{prefix}{tone}_ps" for tone, _ in TONES]
        missing = [name for name in names if name not in values]
        if missing:
            raise ValueError(f"{log}: no figure {', '.join(missing)}")
        corners[Path(log).parent.name] = [values[name] for name in names]
    return corners


def worst(corners):
    """The largest error over the corners at each tone."""
    if not corners:
        raise ValueError("no corner to take the worst of")
    return [max(values[index] for values in corners.values()) for index in range(len(TONES))]


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("out", type=Path, help="the PNG file")
    parser.add_argument("--curve", nargs=3, action="append", required=True, metavar=("LABEL", "PREFIX", "GLOB"),
                        help="a curve: its label, the figures' prefix (tie_ or ring_clk_tie_) and a glob of command logs")
    parser.add_argument("--label", required=True, help="the runs that made the figures, printed on the plot")
    options = parser.parse_args(arguments)

    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    # Read every curve before drawing
    curves = []
    for label, prefix, pattern in options.curve:
        logs = sorted(Path().glob(pattern))
        corners = curve(logs, prefix)
        print(f"{label}: {len(corners)} corners from {pattern}", flush=True)
        curves.append((label, corners))

    # Draw tt and the worst corner of each curve
    frequencies = [mhz for _, mhz in TONES]
    figure, axes = pyplot.subplots(figsize=(6, 4.8))
    for label, corners in curves:
        if "tt" in corners:
            line, = axes.plot(frequencies, corners["tt"], "o-", label=f"{label}, tt")
            color = line.get_color()
        else:
            color = None
        axes.plot(frequencies, worst(corners), "s--", color=color, markersize=4,
                  label=f"{label}, worst of {len(corners)} corners")
    axes.plot(frequencies, LIMITS, "k_", markersize=18, markeredgewidth=2, label="limit")
    axes.set(xscale="log", xlabel="ripple frequency (MHz)", ylabel="clk time-interval error per 10 mV (ps)",
             title=f"Supply ripple at the 1.0 GHz trim\n{options.label}")
    axes.set_ylim(bottom=0)
    axes.legend(fontsize=7, loc="upper center", bbox_to_anchor=(0.5, -0.16), ncol=2)
    axes.grid(alpha=0.3, which="both")
    figure.tight_layout()
    options.out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(options.out, dpi=90)
    print(f"wrote {options.out}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
