import math
from types import SimpleNamespace

from tiskew import cli, kit, report
from tiskew.characterise import ArcResult

PIN = kit.Pin("D", "input", False, None, "VPWR", "VGND")
CLOCK = kit.Pin("CLK", "input", True, None, "VPWR", "VGND")
OUTPUT = kit.Pin("Q", "output", False, "IQ", "VPWR", "VGND")
CELL = kit.Cell("cell", (CLOCK, PIN, OUTPUT), (), (("ff", ("IQ", "IQ_N"), {"clocked_on": "CLK", "next_state": "D"}),), ())
SETUP = SimpleNamespace(cell=CELL, size=(2.0, 3.0), kit_conditions=SimpleNamespace(capacitive_load_unit=1e-12))
BENCH = SimpleNamespace(pin="D", related="CLK")
DELAY_ARC = kit.Arc("Q", "CLK", "rising_edge", "non_unate", ("cell_rise",), None, "del", (0.01,), (0.001,))
TABLE = {"kind": "delay", "index_1": [0.01, 0.5], "index_2": [0.001, 0.01], "values": [[0.1, 0.2], [0.3, 0.4]]}
CAPACITANCE = {"clock_rise": 1.3e-15, "clock_fall": 1.2e-15, "data_rise": 1.1e-15, "data_fall": 1.0e-15}


def arcs(misses=()):
    good = ArcResult("setup_rising", "rise_constraint", [0.01, 0.5], [0.01, 0.5], [[0.03, 0.04], [0.02, 0.05]])
    bad = ArcResult("setup_rising", "fall_constraint", [0.01, 0.5], [0.01, 0.5], [[0.06, 0.07], [0.05, 0.08]],
                    misses=list(misses))
    return {("setup", "rise"): good, ("setup", "fall"): bad}


def test_median_just_past_the_bar_misses():
    assert report.median_met(24.99)
    assert report.median_met(25.0)
    assert not report.median_met(25.01)
    assert not report.median_met(math.nan)


def test_missed_median_leaves_delay_tables_out():
    kept = cli.cell_record(SETUP, BENCH, 10.0, {"cell_rise": TABLE}, [], CAPACITANCE, DELAY_ARC, arcs(), True)
    dropped = cli.cell_record(SETUP, BENCH, 10.0, {"cell_rise": TABLE}, [], CAPACITANCE, DELAY_ARC, arcs(), False)
    assert any(arc["timing_type"] == "rising_edge" for arc in kept["arcs"])
    assert not any(arc["timing_type"] == "rising_edge" for arc in dropped["arcs"])
    assert any(arc["timing_type"] == "setup_rising" for arc in dropped["arcs"])


def test_pushout_criterion_is_the_one_given():
    record = cli.cell_record(SETUP, BENCH, 12.5, {}, [], CAPACITANCE, DELAY_ARC, arcs())
    setup_arc = next(arc for arc in record["arcs"] if arc["timing_type"] == "setup_rising")
    assert setup_arc["violation_delay_degrade_pct"] == 12.5 and setup_arc["pin"] == "D" and setup_arc["related_pin"] == "CLK"


def test_missed_interpolation_leaves_that_table_out_and_names_it():
    record = cli.cell_record(SETUP, BENCH, 10.0, {"cell_rise": TABLE}, [], CAPACITANCE, DELAY_ARC, arcs([(0.2, 0.2, 0.05, 0.058)]))
    setup_arc = next(arc for arc in record["arcs"] if arc["timing_type"] == "setup_rising")
    assert list(setup_arc["tables"]) == ["rise_constraint"]
    found = cli.left_out(SETUP, BENCH, [], True, arcs([(0.2, 0.2, 0.05, 0.058)]))
    assert list(found) == ["spec:left-out:cell/D/setup_rising/fall_constraint"]
    assert "8.00 ps" in found["spec:left-out:cell/D/setup_rising/fall_constraint"]


def test_capacitance_is_charge_over_swing_in_library_units():
    record = cli.cell_record(SETUP, BENCH, 10.0, {}, [], CAPACITANCE, DELAY_ARC, arcs())
    clock = next(pin for pin in record["pins"] if pin["name"] == "CLK")
    assert abs(clock["rise_capacitance"] - 0.0013) < 1e-12 and abs(clock["capacitance"] - 0.00125) < 1e-12
    assert record["area"] == 6.0


def test_listed_reads_keys(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("# comment\nspec:left-out:cell/D/setup_rising/fall_constraint  reason\n\n")
    assert cli.listed(pending) == {"spec:left-out:cell/D/setup_rising/fall_constraint"}


def test_reading_after_the_kit_must_be_clean_or_listed():
    warning = ["Warning 1111: width not found"]
    key = cli.READ_KEYS["opensta"]
    assert cli.read_verdicts({"opensta": warning, "yosys": []}, {key})[1] == 0
    assert cli.read_verdicts({"opensta": warning, "yosys": []}, set())[1] == 1
    messages, status = cli.read_verdicts({"opensta": [], "yosys": []}, {key})
    assert status == 1 and "must leave signoff/pending" in messages[0]
    assert cli.read_verdicts({"opensta": [], "yosys": []}, set()) == (
        ["opensta reads the written library after the kit's with no warning",
         "yosys reads the written library after the kit's with no warning"], 0)
    assert cli.read_verdicts({"opensta": [], "yosys": warning}, {key})[1] == 1
