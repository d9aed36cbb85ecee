from pathlib import Path

import pytest

from tiskew.kit import (KitError, cell_size, closing_brace, kit_paths, read_cell,
                        read_conditions, read_kit_tables, subcircuit)

CASES = Path(__file__).parent / "cases" / "kit"
DFF = "sky130_fd_sc_hd__dfxtp_1"


@pytest.fixture(scope="module")
def paths():
    return kit_paths()


# real kit

def test_tt_header(paths):
    conditions = read_conditions(paths.liberty)
    assert conditions.library == "sky130_fd_sc_hd__tt_025C_1v80"
    assert conditions.operating_conditions == "tt_025C_1v80"
    for edge in ("rise", "fall"):
        assert getattr(conditions, f"input_threshold_{edge}") == 0.5
        assert getattr(conditions, f"output_threshold_{edge}") == 0.5
        assert getattr(conditions, f"slew_lower_{edge}") == 0.2
        assert getattr(conditions, f"slew_upper_{edge}") == 0.8
    assert conditions.slew_derate == 1.0
    assert conditions.default_max_transition == 1.5
    assert conditions.voltage == 1.8
    assert conditions.temperature == 25.0
    assert conditions.time_unit == 1e-9
    assert conditions.capacitive_load_unit == 1e-12
    assert conditions.voltage_unit == "1V"
    assert ("VPWR", 1.8) in conditions.voltage_map
    assert conditions.full_ramp(0.05, "rise") == pytest.approx(0.05 / 0.6, abs=1e-12)


def test_tt_paths(paths):
    assert paths.section == "tt"
    assert paths.liberty.name == "sky130_fd_sc_hd__tt_025C_1v80.lib"


def test_dfxtp_cell(paths):
    cell = read_cell(paths.liberty, DFF)
    assert [pin.name for pin in cell.pins] == ["CLK", "D", "Q"]
    assert cell.pin("CLK").clock
    assert not cell.pin("D").clock
    assert cell.pin("Q").function == "IQ"
    assert cell.pin("Q").related_power_pin == "VPWR"
    assert ("ff", ("IQ", "IQ_N"), {"clocked_on": "CLK", "next_state": "D"}) in cell.storage
    assert dict(cell.pg_pins)["VPWR"]["pg_type"] == "primary_power"

    for timing_type in ("setup_rising", "hold_rising"):
        [arc] = [arc for arc in cell.arcs if arc.pin == "D" and arc.timing_type == timing_type]
        assert arc.related_pin == "CLK"
        assert set(arc.tables) == {"rise_constraint", "fall_constraint"}
        assert arc.violation_delay_degrade_pct == 10.0
        assert arc.template == "vio_3_3_1"
        assert arc.index_1 == (0.01, 0.5, 1.5)
        assert arc.index_2 == (0.01, 0.5, 1.5)

    with pytest.raises(KitError, match="RESET_B"):
        cell.pin("RESET_B")


def test_dlclkp_state_function(paths):
    cell = read_cell(paths.liberty, "sky130_fd_sc_hd__dlclkp_4")
    assert cell.pin("GCLK").function is None
    assert cell.pin("GCLK").state_function == "(CLK*M0)"
    assert cell.pin("M0").direction == "internal"
    assert cell.pin("M0").internal_node == "M0"
    assert cell.pin("GATE").state_function is None and cell.pin("GATE").internal_node is None
    assert ("statetable", ("CLK GATE", "M0"), {"table": "L L : - : L,L H : - : H,H - : - : N"}) in cell.storage


def test_dfxtp_kit_tables(paths):
    tables = read_kit_tables(paths.liberty, DFF)
    index_1, index_2, values = tables[("D", "CLK", "setup_rising", "rise_constraint")]
    assert index_1 == index_2 == (0.01, 0.5, 1.5)
    assert [len(row) for row in values] == [3, 3, 3]


def test_absent_cell(paths):
    with pytest.raises(KitError, match="sky130_fd_sc_hd__nocell_1"):
        read_cell(paths.liberty, "sky130_fd_sc_hd__nocell_1")


def test_dfxtp_layout_and_netlist(paths):
    assert cell_size(paths.lef, DFF) == (7.36, 2.72)
    assert subcircuit(paths.spice, DFF) == ("CLK", "D", "VGND", "VNB", "VPB", "VPWR", "Q")
    with pytest.raises(KitError, match="MACRO"):
        cell_size(paths.lef, "sky130_fd_sc_hd__nocell_1")
    with pytest.raises(KitError, match="subckt"):
        subcircuit(paths.spice, "sky130_fd_sc_hd__nocell_1")


# kit lookup

def test_unknown_kit():
    with pytest.raises(KitError, match="nokit"):
        kit_paths(kit="nokit")


def test_pdk_root_unset(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match="PDK_ROOT"):
        kit_paths()


# small cases

def test_small_header():
    conditions = read_conditions(CASES / "small.lib")
    assert conditions.time_unit == pytest.approx(1e-12)
    assert conditions.capacitive_load_unit == pytest.approx(1e-15)
    assert conditions.voltage_map == (("VDD", 1.2), ("VSS", 0.0))
    assert conditions.default_max_transition == 1500.0
    assert conditions.full_ramp(0.1, "rise") == pytest.approx(0.1 * 0.5 / 0.8)
    assert conditions.full_ramp(0.1, "fall") == pytest.approx(0.1 * 0.5 / 0.4)
    with pytest.raises(KitError):
        conditions.full_ramp(0.1, "both")


def test_small_cell_uses_template_grid():
    cell = read_cell(CASES / "small.lib", "case_dff")
    [arc] = cell.arcs
    assert (arc.template, arc.index_1, arc.index_2) == ("grid_2_2", (10.0, 100.0), (20.0, 200.0))
    tables = read_kit_tables(CASES / "small.lib", "case_dff")
    assert tables[("D", "CK", "setup_rising", "rise_constraint")][2] == [[1.0, 2.0], [3.0, 4.0]]


def test_missing_threshold():
    with pytest.raises(KitError, match="slew_upper_threshold_pct_rise") as error:
        read_conditions(CASES / "no_upper_rise.lib")
    assert "no_upper_rise.lib" in str(error.value)


def test_missing_default_max_transition():
    with pytest.raises(KitError, match="default_max_transition is missing") as error:
        read_conditions(CASES / "no_default_max_transition.lib")
    assert "no_default_max_transition.lib" in str(error.value)


@pytest.mark.parametrize("name", ["garbled.lib", "bad_syntax.lib", "absent.lib"])
def test_unreadable_liberty(name):
    with pytest.raises(KitError, match=name):
        read_conditions(CASES / name)


def test_brace_matcher():
    text = 'g (a) {\n  s : "}{";\n  /* } */\n  h () { b : 1; }\n}\ntail }'
    assert closing_brace(text, text.index("{")) == text.index("}\ntail")
    with pytest.raises(KitError, match="unterminated comment"):
        closing_brace("g () { /* }", 5)
