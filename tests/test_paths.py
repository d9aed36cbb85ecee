import dataclasses
import math
import shutil
from pathlib import Path
from types import SimpleNamespace

import pytest

from tiskew import benches, characterise, kit, tables
from tiskew.arcs import setup_hold
from tiskew.spice import deck
from tiskew.verify import paths

CASES = Path(__file__).parent / "cases"
LIBRARY = Path(__file__).parent.parent / "liberty" / "tiskew__tt_025C_1v80.lib"
CELL = "sky130_fd_sc_hd__dfxtp_1"
PS = 1e-12
BENCH = SimpleNamespace(related="CLK", pin="D", output="Q")


def row(error_ps, delay_ps=200.0):
    sta = {"max": {"arrival": delay_ps * PS, "required": 900 * PS}, "min": {"arrival": delay_ps * PS, "required": -20 * PS}}
    rows = paths.figure_rows("one", "capture/D", "rise", 50 * PS, sta, ((delay_ps + error_ps) * PS, 30 * PS),
                             100 * PS, -20 * PS)
    return rows[0]


def test_bound_is_ten_percent_of_the_path_delay():
    error, bound, met = paths.compare(220.0 * PS, 200.0 * PS, 200.0 * PS)
    assert bound == pytest.approx(20.0 * PS) and error == pytest.approx(20.0 * PS)
    assert paths.compare(219.9 * PS, 200.0 * PS, 200.0 * PS)[2]
    assert not paths.compare(220.1 * PS, 200.0 * PS, 200.0 * PS)[2]
    assert not paths.compare(179.9 * PS, 200.0 * PS, 200.0 * PS)[2]


def test_missing_ngspice_figure_misses():
    assert not paths.compare(100 * PS, None, 200 * PS)[2]
    assert not paths.compare(100 * PS, math.nan, 200 * PS)[2]
    sta = {"max": {"arrival": 200 * PS, "required": 900 * PS}, "min": {"arrival": 200 * PS, "required": -20 * PS}}
    rows = paths.figure_rows("one", "capture/D", "rise", 50 * PS, sta, (200 * PS, 30 * PS), None, -20 * PS)
    assert [entry["met"] for entry in rows] == [True, True, False, True]
    rows = paths.figure_rows("one", "capture/D", "rise", 50 * PS, sta, None, 100 * PS, -20 * PS)
    assert not any(entry["met"] for entry in rows)


def test_required_times_of_setup_and_hold():
    sta = {"max": {"arrival": 200 * PS, "required": 930 * PS}, "min": {"arrival": 200 * PS, "required": -25 * PS}}
    rows = {entry["figure"]: entry for entry in
            paths.figure_rows("one", "capture/D", "fall", 50 * PS, sta, (200 * PS, 30 * PS), 71 * PS, -29 * PS)}
    assert rows["setup required"]["spice"] == pytest.approx(paths.PERIOD - 71 * PS)
    assert rows["hold required"]["spice"] == pytest.approx(-29 * PS)
    assert rows["hold required"]["error"] == pytest.approx(4 * PS)


def test_worst_in_both_orders():
    small, large = row(5.0), row(15.0)
    assert paths.worst([small, large]) is large
    assert paths.worst([large, small]) is large
    # the share of the bound decides, not the error in picoseconds
    short, long = row(9.0, 100.0), row(12.0, 400.0)
    assert paths.worst([short, long]) is short and paths.worst([long, short]) is short


def test_worst_puts_a_missing_figure_first():
    missing = row(5.0)
    missing["error"] = math.nan
    assert paths.worst([row(15.0), missing]) is missing and paths.worst([missing, row(15.0)]) is missing
    with pytest.raises(paths.PathError):
        paths.worst([])


def test_report_of_one_path():
    found = paths.read_check(CASES / "sta" / "good.json", "capture/D", "max")
    assert found["arrival"] == pytest.approx(399.1 * PS, abs=0.1 * PS)
    assert found["margin"] == pytest.approx(53.86 * PS, abs=0.01 * PS)
    with pytest.raises(paths.PathError, match="min path"):
        paths.read_check(CASES / "sta" / "good.json", "capture/D", "min")
    with pytest.raises(paths.PathError, match="max path to capture/D, not a max path to capture0/D"):
        paths.read_check(CASES / "sta" / "good.json", "capture0/D", "max")


@pytest.mark.parametrize("name, message", [("missing", "wrote no report"), ("garbled", "not JSON"),
                                           ("empty", "0 checks")])
def test_bad_report_fails(name, message):
    with pytest.raises(paths.PathError, match=message):
        paths.read_check(CASES / "sta" / f"{name}.json", "capture/D", "max")


def test_missing_sta_fails(monkeypatch, tmp_path):
    design = paths.read_design(paths.CASES, "one", BENCH, 1e-12)
    monkeypatch.setattr(shutil, "which", lambda name: None)
    with pytest.raises(paths.PathError, match="sta"):
        paths.run_sta(design, BENCH, LIBRARY, 50 * PS, 0.5e-15, tmp_path, 1e-9, 1e-12)


def test_designs_read():
    found = {name: paths.read_design(paths.CASES, name, BENCH, 1e-12) for name in paths.DESIGNS}
    assert [capture.name for capture in found["four"].captures] == ["capture0", "capture1", "capture2", "capture3"]
    assert found["one"].launch.name == "launch" and found["one"].loads == ()
    assert found["loaded"].loads == (("launch_q", pytest.approx(20e-15)),)


@pytest.mark.parametrize("name, message", [("undeclared", "not declared"), ("continuous", "cannot read"),
                                           ("two_launches", "2 flops take D from an input")])
def test_bad_netlist_fails(name, message):
    with pytest.raises(paths.PathError, match=message):
        paths.read_design(CASES / "netlists", name, BENCH, 1e-12)


@pytest.mark.parametrize("name, message", [("clock", "only set_load"), ("negative", "must be positive")])
def test_bad_wire_load_fails(name, message):
    with pytest.raises(paths.PathError, match=message):
        paths.read_loads(CASES / "netlists" / f"{name}.sdc", 1e-12)


def test_launch_levels_and_output_edges():
    assert paths.levels("setup", "rise", 1.8) == (0.0, 0.0, 1.8)
    assert paths.levels("hold", "rise", 1.8) == (1.8, 0.0, 1.8)
    assert paths.levels("setup", "fall", 1.8) == (1.8, 1.8, 0.0)
    assert paths.levels("hold", "fall", 1.8) == (0.0, 1.8, 0.0)


@pytest.fixture(scope="module")
def setup():
    return benches.prepare(CELL)


@pytest.mark.parametrize("slew", paths.CLOCK_SLEWS)
@pytest.mark.parametrize("kind", ["setup", "hold"])
def test_deck_of_a_group_with_both_brackets(setup, slew, kind):
    bench = benches.measured(setup)
    design = paths.read_design(paths.CASES, "four", bench, 1e-12)
    conditions = setup.conditions

    def search(capture, seed=None):
        return paths.path_search(conditions, "four", capture.name, kind, "fall", slew, 300 * PS, 200 * PS, 10.0, seed)

    group = [search(capture, None if capture.name == "capture2" else 30 * PS) for capture in design.captures]
    cold, warm = group[2], group[0]
    assert not cold.warm and warm.warm and warm.wide - warm.narrow == pytest.approx(2 * paths.WARM_HALF)
    assert cold.narrow == pytest.approx(-(setup_hold.NARROW_BASE + conditions.ramp(slew) / 2))
    cards = paths.circuit(design, bench, {CELL: setup.ports}, 0.5e-15)
    lines = paths.group_control(design, bench, conditions, group, deck.MAX_STEP)
    text = paths.session_deck(design, bench, conditions, lines, setup.paths, cards, paths.times(conditions, slew, cold.far))
    assert text.count("\nxcapture") == 4 and "alterparam sign = " + ("1" if kind == "setup" else "-1") in text
    # each capture flop has its own clock, and its own Q moves to the level captured
    assert "xcapture2 clock_capture2 net_launch_q" in text
    edge = "fall" if kind == "setup" else "rise"
    assert "meas tran capture_edge when v(clock_capture2)=0.9 rise=2" in text
    assert f"meas tran crossing when v(net_q2)=0.9 {edge}=1" in text
    assert f"repeat {cold.trials}" in text and cold.trials > warm.trials
    assert f"set trials_3 = {group[3].trials}" in text
    with pytest.raises(paths.PathError, match="one search of each capture flop"):
        paths.group_control(design, bench, conditions, group[1:], deck.MAX_STEP)
    with pytest.raises(paths.PathError, match="one search of each capture flop"):
        paths.group_control(design, bench, conditions, list(reversed(group)), deck.MAX_STEP)
    other = dataclasses.replace(group[3], kind="hold" if kind == "setup" else "setup")
    with pytest.raises(paths.PathError, match="one search of each capture flop"):
        paths.group_control(design, bench, conditions, group[:3] + [other], deck.MAX_STEP)


def test_opensta_figures_of_one_loaded_path_against_the_written_tables(tmp_path):
    """OpenSTA's arrival, D slew and setup and hold at the capture D of the loaded design against
    bilinear interpolation of the written tables at the path's own slew and load."""
    bench = SimpleNamespace(related="CLK", pin="D", output="Q")
    design = paths.read_design(paths.CASES, "loaded", bench, 1e-12)
    figures = paths.run_sta(design, bench, LIBRARY, 400 * PS, 0.5e-15, tmp_path, 1e-9, 1e-12)
    written = kit.read_kit_tables(LIBRARY, CELL)
    capacitance = kit.pin_capacitance(LIBRARY, CELL, "D")
    for edge in ("rise", "fall"):
        load = 0.02 + capacitance[f"{edge}_capacitance"]
        delay = tables.lookup(*written[("Q", "CLK", "rising_edge", f"cell_{edge}")], 0.4, load)
        slew = tables.lookup(*written[("Q", "CLK", "rising_edge", f"{edge}_transition")], 0.4, load)
        setup = tables.lookup(*written[("D", "CLK", "setup_rising", f"{edge}_constraint")], 0.4, slew)
        hold = tables.lookup(*written[("D", "CLK", "hold_rising", f"{edge}_constraint")], 0.4, slew)
        found = figures[("capture/D", edge)]
        # OpenSTA prints four significant digits
        assert found["max"]["arrival"] == pytest.approx(delay * 1e-9, abs=0.1 * PS)
        assert found["max"]["slew"] == pytest.approx(slew * 1e-9, abs=0.1 * PS)
        assert found["max"]["margin"] == pytest.approx(setup * 1e-9, abs=0.05 * PS)
        assert found["min"]["margin"] == pytest.approx(hold * 1e-9, abs=0.05 * PS)
        assert found["max"]["required"] == pytest.approx(paths.PERIOD - setup * 1e-9, abs=0.1 * PS)
        assert found["min"]["required"] == pytest.approx(hold * 1e-9, abs=0.1 * PS)


@pytest.fixture(scope="module")
def one_at_50(tmp_path_factory):
    return paths.run(LIBRARY, tmp_path_factory.mktemp("build"), designs=("one",), slews=(50 * PS,))


def test_ngspice_figures_of_one_path_against_the_written_tables(one_at_50):
    """A second simulation at one point: the path's own ngspice arrival, setup and hold against the delay and
    constraint runs of the written library, looked up at the path's load and ngspice D slew. The tables of the
    other edge lie further off than the bound, so a swapped edge or sense misses."""
    written = kit.read_kit_tables(LIBRARY, CELL)
    capacitance = kit.pin_capacitance(LIBRARY, CELL, "D")
    rows = {(row["edge"], row["figure"]): row for row in one_at_50["rows"]}
    bound = 5 * PS
    for edge, other in (("rise", "fall"), ("fall", "rise")):
        arrival = rows[(edge, "arrival max")]["spice"]
        # the launch flop drives the capture flop's D alone
        tables_of = {name: tables.lookup(*written[("Q", "CLK", "rising_edge", f"cell_{name}")], 0.05,
                                         capacitance[f"{name}_capacitance"]) * 1e-9 for name in (edge, other)}
        assert abs(arrival - tables_of[edge]) <= bound < abs(arrival - tables_of[other])
        slew = rows[(edge, "arrival max")]["data_slew"] / 1e-9
        for figure, timing_type, sign, offset in (("setup required", "setup_rising", -1, paths.PERIOD),
                                                  ("hold required", "hold_rising", 1, 0.0)):
            searched = rows[(edge, figure)]["spice"]
            own, swapped = (offset + sign * tables.lookup(*written[("D", "CLK", timing_type, f"{name}_constraint")],
                                                         0.05, slew) * 1e-9 for name in (edge, other))
            assert abs(searched - own) <= bound < abs(searched - swapped), figure
