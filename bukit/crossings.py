"""Crossing runs: job list and summary table."""

import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "benches" / "crossings.toml"
FOLDER = ROOT / "build" / "crossings"
ANALYSIS = re.compile(r"Total analysis time \(seconds\) = ([0-9.eE+-]+)")
ROW = re.compile(r"^row (\S+), ([^:]+?)(?: on the schematic)?: ")


def load(path):
    """A configuration and the files it includes, as a list of tables."""
    tables = [tomllib.loads(path.read_text())]
    included = tables[0].get("include", [])
    for name in [included] if isinstance(included, str) else included:
        tables += load(ROOT / name)
    return tables


def crossing_corners():
    """Corners that benches/crossings.toml adds to the sign-off configuration."""
    return [corner["name"] for corner in load(CONFIG)[0].get("corner", [])]


def stretch_rows():
    return {spec["name"] for table in load(CONFIG) for spec in table.get("spec", []) if spec.get("stretch")}


def read_run(corner, bench):
    """(figure lines, {status: [rows]}, exit code or None, CPU seconds or None, ngspice analysis seconds)."""
    log = FOLDER / f"{corner}.{bench}.log"
    text = log.read_text(errors="replace") if log.is_file() else ""
    figures, statuses = [], {}
    for line in text.splitlines():
        if line.startswith(f"{bench} {corner}"):
            figures.append(line[len(f"{bench} {corner}"):].strip(" :"))
        match = ROW.match(line)
        if match:
            statuses.setdefault(match[2], []).append(match[1])

    code_file, time_file = FOLDER / f"{corner}.{bench}.rc", FOLDER / f"{corner}.{bench}.time"
    code = int(code_file.read_text()) if code_file.is_file() else None
    cpu = None
    if time_file.is_file():
        # Read the last line, because time(1) puts a line of its own above it when the command fails
        lines = time_file.read_text().strip().splitlines()
        try:
            user, system = (float(word) for word in lines[-1].split()[:2])
            cpu = user + system
        except (IndexError, ValueError):
            cpu = None
    analysis = 0.0
    for path in (FOLDER / f"{corner}.{bench}").rglob("*.log"):
        analysis += sum(float(value) for value in ANALYSIS.findall(path.read_text(errors="replace")))
    return figures, statuses, code, cpu, analysis


def table(benches):
    stretch = stretch_rows()
    corners = crossing_corners()
    failures, total_cpu, total_analysis = [], 0.0, 0.0
    print("| Corner | Bench | Figures | Rows |")
    print("|---|---|---|---|")
    for corner in corners:
        for bench in benches:
            figures, statuses, code, cpu, analysis = read_run(corner, bench)
            total_cpu += cpu or 0.0
            total_analysis += analysis
            rows = []
            for status, names in statuses.items():
                marked = [f"{name} (stretch)" if name in stretch else name for name in names]
                rows.append(f"{status} {', '.join(marked)}")
            if code is None:
                rows.append("did not run")
            elif code != 0:
                rows.append(f"signoff sim exited with {code}")
            if code != 0 or not statuses:
                failures.append(f"{corner}.{bench}")
            print(f"| {corner} | {bench} | {' / '.join(figures) or 'none printed'} | {'; '.join(rows) or 'none printed'} |")

    print()
    print(f"CPU time of the {len(corners) * len(benches)} runs: {total_cpu:.0f} s, "
          f"of which ngspice analysis {total_analysis:.0f} s")
    if failures:
        print(f"runs that failed or printed no row: {', '.join(failures)}; logs in {FOLDER.relative_to(ROOT)}")
        return 1
    return 0


def main(arguments):
    if len(arguments) < 2 or arguments[0] not in ("jobs", "table"):
        print("usage: python3 -m bukit.crossings jobs|table BENCH...", file=sys.stderr)
        return 2
    benches = arguments[1:]

    # List one corner and bench a line, for xargs
    if arguments[0] == "jobs":
        for corner in crossing_corners():
            for bench in benches:
                print(corner, bench)
        return 0
    return table(benches)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
