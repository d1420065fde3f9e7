import pytest

from bukit import ripple_plot


def write_log(folder, corner, values, prefix="tie_"):
    path = folder / corner / "command.log"
    path.parent.mkdir(parents=True)
    lines = [f"ripple at {corner}", "running ripple"]
    lines += [f"{prefix}{tone}_ps = {value}" for (tone, _), value in zip(ripple_plot.TONES, values)]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_curve_reads_each_corner(tmp_path):
    print("reading two corners")
    logs = [write_log(tmp_path, "tt", (18.4, 17.8, 13.2)), write_log(tmp_path, "ss_cold", (29.8, 28.9, 22.4))]
    corners = ripple_plot.curve(logs, "tie_")
    assert corners == {"tt": [18.4, 17.8, 13.2], "ss_cold": [29.8, 28.9, 22.4]}


def test_prefix_picks_the_ring_figures(tmp_path):
    path = write_log(tmp_path, "tt", (14.2, 5.3, 3.7), prefix="ring_clk_tie_")
    with path.open("a") as log:
        log.write("tie_10mhz_ps = 99\n")
    assert ripple_plot.curve([path], "ring_clk_tie_") == {"tt": [14.2, 5.3, 3.7]}


def test_worst_in_both_orders():
    first = {"tt": [1.0, 5.0, 2.0], "ff_hot": [3.0, 4.0, 2.5]}
    second = dict(reversed(list(first.items())))
    assert ripple_plot.worst(first) == [3.0, 5.0, 2.5]
    assert ripple_plot.worst(second) == [3.0, 5.0, 2.5]


def test_missing_or_garbled_logs_fail(tmp_path):
    with pytest.raises(ValueError):
        ripple_plot.curve([], "tie_")
    with pytest.raises(ValueError):
        ripple_plot.curve([tmp_path / "tt" / "command.log"], "tie_")
    path = write_log(tmp_path, "tt", (18.4, 17.8, 13.2))
    with pytest.raises(ValueError):
        ripple_plot.curve([path], "ring_clk_tie_")
    path.write_text("tie_10mhz_ps = 18.4\ntie_37mhz_ps = lots\ntie_130mhz_ps = 13\n")
    with pytest.raises(ValueError):
        ripple_plot.curve([path], "tie_")
    with pytest.raises(ValueError):
        ripple_plot.worst({})
