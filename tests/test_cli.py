import re
from pathlib import Path
from types import SimpleNamespace

import pytest

from tiskew import characterise, cli, kit
from tiskew.arcs import ArcResult

PIN = kit.Pin("D", "input", False, None, "VPWR", "VGND")
CLOCK = kit.Pin("CLK", "input", True, None, "VPWR", "VGND")
OUTPUT = kit.Pin("Q", "output", False, "IQ", "VPWR", "VGND")
CELL = kit.Cell("cell", (CLOCK, PIN, OUTPUT), (), (("ff", ("IQ", "IQ_N"), {"clocked_on": "CLK", "next_state": "D"}),), ())
SETUP = SimpleNamespace(cell=CELL, size=(2.0, 3.0),
                        kit_conditions=SimpleNamespace(capacitive_load_unit=1e-12, default_max_transition=1.5))
BENCH = SimpleNamespace(pin="D", related="CLK")
DELAY_ARC = kit.Arc("Q", "CLK", "rising_edge", "non_unate", ("cell_rise",), None, "del", (0.01,), (0.001,))
TABLE = {"kind": "delay", "index_1": [0.01, 0.5], "index_2": [0.001, 0.01], "values": [[0.1, 0.2], [0.3, 0.4]]}
CAPACITANCE = {"clock_rise": 1.3e-15, "clock_fall": 1.2e-15, "data_rise": 1.1e-15, "data_fall": 1.0e-15}


def arcs(misses=()):
    good = ArcResult("setup_rising", "rise_constraint", [0.01, 0.5], [0.01, 0.5], [[0.03, 0.04], [0.02, 0.05]])
    bad = ArcResult("setup_rising", "fall_constraint", [0.01, 0.5], [0.01, 0.5], [[0.06, 0.07], [0.05, 0.08]],
                    misses=list(misses))
    return {("setup", "rise"): good, ("setup", "fall"): bad}


def test_pushout_criterion_is_the_one_given():
    record = characterise.cell_record(SETUP, BENCH, 12.5, {}, [], CAPACITANCE, DELAY_ARC, arcs())
    setup_arc = next(arc for arc in record["arcs"] if arc["timing_type"] == "setup_rising")
    assert setup_arc["violation_delay_degrade_pct"] == 12.5 and setup_arc["pin"] == "D" and setup_arc["related_pin"] == "CLK"


def test_missed_interpolation_leaves_that_table_out_and_names_it():
    record = characterise.cell_record(SETUP, BENCH, 10.0, {"cell_rise": TABLE}, [], CAPACITANCE, DELAY_ARC, arcs([(0.2, 0.2, 0.05, 0.058)]))
    setup_arc = next(arc for arc in record["arcs"] if arc["timing_type"] == "setup_rising")
    assert list(setup_arc["tables"]) == ["rise_constraint"]
    found = characterise.left_out(SETUP, BENCH, [], arcs([(0.2, 0.2, 0.05, 0.058)]))
    assert list(found) == ["spec:left-out:cell/D/setup_rising/fall_constraint"]
    assert "8.00 ps" in found["spec:left-out:cell/D/setup_rising/fall_constraint"]


def test_capacitance_is_charge_over_swing_in_library_units():
    record = characterise.cell_record(SETUP, BENCH, 10.0, {}, [], CAPACITANCE, DELAY_ARC, arcs())
    clock = next(pin for pin in record["pins"] if pin["name"] == "CLK")
    assert abs(clock["rise_capacitance"] - 0.0013) < 1e-12 and abs(clock["capacitance"] - 0.00125) < 1e-12
    assert record["area"] == 6.0


def test_listed_reads_keys(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("# comment\nspec:left-out:cell/D/setup_rising/fall_constraint  reason\n\n")
    assert cli.listed(pending) == {"spec:left-out:cell/D/setup_rising/fall_constraint"}


def test_missing_pending_list_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        cli.listed(tmp_path / "pending")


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


def test_load_past_max_capacitance_must_violate_at_q_alone():
    violator = [("flop/Q", 0.16, 0.24, -0.08)]
    messages, status = cli.capacitance_verdicts(0.16, {1.5: violator, 0.5: []})
    assert status == 0 and "flop/Q" in messages[0]

    messages, status = cli.capacitance_verdicts(0.16, {1.5: [], 0.5: []})
    assert status == 1 and "no violator" in messages[0]
    messages, status = cli.capacitance_verdicts(0.16, {1.5: violator, 0.5: [("flop/Q", 0.16, 0.08, -0.01)]})
    assert status == 1 and "half" in messages[0]
    assert cli.capacitance_verdicts(0.16, {1.5: violator + [("other/Q", 0.1, 0.24, -0.14)], 0.5: []})[1] == 1
    assert cli.capacitance_verdicts(0.16, {1.5: violator})[1] == 1


def test_load_check_against_another_limit_fails():
    messages, status = cli.capacitance_verdicts(0.162058, {1.5: [("flop/Q", 0.16, 0.243087, -0.083087)], 0.5: []})
    assert status == 1 and "0.162058" in messages[0]


@pytest.mark.parametrize("offset", [5.0e-7, -5.0e-7])
def test_load_check_within_the_report_rounding_passes(offset):
    found = {1.5: [("flop/Q", 0.162058, 0.243087, -0.081029)], 0.5: []}
    assert cli.capacitance_verdicts(0.162058 + offset, found)[1] == 0


@pytest.mark.parametrize("offset", [5.2e-7, -5.2e-7])
def test_load_check_just_past_the_report_rounding_fails(offset):
    found = {1.5: [("flop/Q", 0.162058, 0.243087, -0.081029)], 0.5: []}
    messages, status = cli.capacitance_verdicts(0.162058 + offset, found)
    assert status == 1 and "not the written max_capacitance" in messages[0]


def test_missing_max_capacitance_fails():
    messages, status = cli.capacitance_verdicts(None, {})
    assert status == 1 and "no max_capacitance" in messages[0]


def read_quietly(monkeypatch):
    monkeypatch.setattr(cli.mapping, "sta_after_kit", lambda *arguments: [])
    monkeypatch.setattr(cli.mapping, "yosys_after_kit", lambda *arguments: [])
    monkeypatch.setattr(cli, "listed", lambda: set())


COMMITTED = Path(__file__).parent.parent / "liberty" / "tiskew__tt_025C_1v80.lib"


def test_read_fails_without_max_capacitance(monkeypatch, tmp_path, capsys):
    read_quietly(monkeypatch)
    library = tmp_path / "written.lib"
    text = COMMITTED.read_text()
    library.write_text(re.sub(r"\n *max_capacitance : [0-9.]+;", "", text))
    assert "max_capacitance" in text and "max_capacitance" not in library.read_text()
    status = cli.run_read(SimpleNamespace(library=str(library), build=str(tmp_path)))
    printed = capsys.readouterr().out
    assert status == 1
    assert "opensta reads the written library after the kit's with no warning" in printed
    assert "no max_capacitance" in printed


def test_read_checks_the_load_with_opensta(monkeypatch, tmp_path, capsys):
    read_quietly(monkeypatch)
    status = cli.run_read(SimpleNamespace(library=str(COMMITTED), build=str(tmp_path)))
    printed = capsys.readouterr().out
    assert status == 0, printed
    limit = cli.mapping.output_limit(COMMITTED) / 1e-12
    assert f"flop/Q past its max_capacitance {limit:g} at 1.5 times" in printed


def widths(misses=()):
    high = ArcResult("min_pulse_width", "rise_constraint", [0.01, 0.5], [], [0.096, 0.186])
    low = ArcResult("min_pulse_width", "fall_constraint", [0.01, 0.5], [], [0.128, 0.348], misses=list(misses))
    return {"high": high, "low": low}


def test_pulse_width_that_misses_is_left_out_and_named():
    record = characterise.cell_record(SETUP, BENCH, 10.0, {}, [], CAPACITANCE, DELAY_ARC, arcs(), widths([(0.255, None, 0.24, 0.25)]), 10.0)
    pulse_arc = next(arc for arc in record["arcs"] if arc["timing_type"] == "min_pulse_width")
    assert list(pulse_arc["tables"]) == ["rise_constraint"] and pulse_arc["pin"] == pulse_arc["related_pin"] == "CLK"
    found = characterise.left_out(SETUP, BENCH, [], arcs(), widths([(0.255, None, 0.24, 0.25)]))
    assert found == {"spec:left-out:cell/CLK/min_pulse_width/fall_constraint":
                     "interpolation misses at 1 off-grid points, worst by 10.00 ps at 0.255 ns"}


@pytest.mark.parametrize("reverse", [False, True])
def test_two_arcs_that_miss_are_named_alike_in_either_order(reverse):
    def ordered(items):
        return list(reversed(items)) if reverse else list(items)

    setup = ArcResult("setup_rising", "fall_constraint", [0.01, 0.5], [0.01, 0.5], [[0.06, 0.07], [0.05, 0.08]],
                      misses=ordered([(0.2, 0.2, 0.05, 0.058), (0.3, 0.2, 0.05, 0.053)]))
    hold = ArcResult("hold_rising", "fall_constraint", [0.01, 0.5], [0.01, 0.5], [[0.02, 0.03], [0.01, 0.04]],
                     misses=ordered([(0.2, 0.3, 0.02, 0.0235), (0.3, 0.3, 0.02, 0.031)]))
    found = characterise.left_out(SETUP, BENCH, [], dict(ordered([(("setup", "fall"), setup), (("hold", "rise"), hold)])))
    assert found == {
        "spec:left-out:cell/D/setup_rising/fall_constraint": "interpolation misses at 2 off-grid points, worst by "
                                                             "8.00 ps at (0.2, 0.2) ns",
        "spec:left-out:cell/D/hold_rising/fall_constraint": "interpolation misses at 2 off-grid points, worst by "
                                                            "11.00 ps at (0.3, 0.3) ns"}


def test_limits_go_on_the_output_and_inputs_only():
    transition = {"kind": "delay", "index_1": [0.01, 1.5], "index_2": [0.001, 0.1], "values": [[0.05, 1.2], [0.1, 1.6]]}
    delays = {"cell_rise": TABLE | {"index_2": [0.001, 0.1]}, "rise_transition": transition, "fall_transition": transition}
    record = characterise.cell_record(SETUP, BENCH, 10.0, delays, [], CAPACITANCE, DELAY_ARC, arcs())
    pins = {pin["name"]: pin for pin in record["pins"]}
    assert pins["CLK"]["max_transition"] == pins["D"]["max_transition"] == 1.5
    # the 1.5 ns row reaches 1.5 ns at 0.001 + (1.5 - 0.1) / (1.6 - 0.1) * 0.099 = 0.0934 pF
    assert abs(pins["Q"]["max_capacitance"] - 0.0934) < 1e-12 and pins["Q"]["max_transition"] == 1.5
    dropped = characterise.cell_record(SETUP, BENCH, 10.0, delays, [("cell_rise", 0.01, 0.001)], CAPACITANCE, DELAY_ARC, arcs())
    assert "max_capacitance" not in next(pin for pin in dropped["pins"] if pin["name"] == "Q")
    assert not any(arc["timing_type"] == "rising_edge" for arc in dropped["arcs"])
    assert characterise.left_out(SETUP, BENCH, [("cell_rise", 0.01, 0.001)], arcs()) == {
        "spec:left-out:cell/delay-tables": "1 delay entries without a value"}
