import re
import shutil
from pathlib import Path

import pytest

from tiskew import kit
from tiskew.verify import mapping

CASES = Path(__file__).parent / "cases"
LIBRARY = Path(__file__).parent.parent / "liberty" / "tiskew__tt_025C_1v80.lib"
NAME = "tiskew__tt_025C_1v80"
WRITTEN = {"sky130_fd_sc_hd__dfxtp_1"}


def test_kit_warnings_are_not_the_written_library():
    log = (CASES / "mapping" / "kit_warnings.out").read_text()
    assert "ABC: Warning" in log
    assert mapping.written_warnings(log, NAME) == []


def test_warning_while_mapping_flops_fails():
    found = mapping.written_warnings((CASES / "mapping" / "dfflibmap_warning.out").read_text(), NAME)
    assert len(found) == 1 and "unsupported expression" in found[0]


def test_warning_that_names_the_written_library_fails():
    log = "4. Executing ABC pass.\nWarning: cell missing in written.lib\nWarning: library tiskew__tt_025C_1v80 is odd\n"
    assert len(mapping.written_warnings(log, NAME)) == 2


def test_every_flop_becomes_a_written_cell():
    before = {"$_DFF_P_": 4, "$_XOR_": 5}
    assert mapping.flop_problems(before, {"sky130_fd_sc_hd__dfxtp_1": 4, "sky130_fd_sc_hd__xor2_1": 5}, WRITTEN)[0] == []
    problems, flops, mapped = mapping.flop_problems(before, {"sky130_fd_sc_hd__dfxtp_1": 3, "$_DFF_P_": 1}, WRITTEN)
    assert (flops, mapped) == (4, 3) and any("unmapped: $_DFF_P_" in problem for problem in problems)
    problems, _, _ = mapping.flop_problems(before, {"sky130_fd_sc_hd__dfxtp_2": 4}, WRITTEN)
    assert problems == ["4 flops, but 0 cells of the written library"]
    assert mapping.flop_problems({"$_XOR_": 5}, {"sky130_fd_sc_hd__xor2_1": 5}, WRITTEN)[0] != []


def test_garbled_stat_report_fails(tmp_path):
    (tmp_path / "stat.json").write_text('{"modules": {"\\\\top": {"num_cells": 3}}}')
    with pytest.raises(mapping.MappingError, match="not a yosys stat report"):
        mapping._cell_counts(tmp_path / "stat.json")
    with pytest.raises(mapping.MappingError, match="wrote no"):
        mapping._cell_counts(tmp_path / "missing.json")


def test_missing_tools_fail(monkeypatch, tmp_path):
    monkeypatch.setattr(shutil, "which", lambda name: None)
    with pytest.raises(mapping.MappingError, match="yosys is not on PATH"):
        mapping.map_design(LIBRARY, kit.kit_paths().liberty, tmp_path)
    with pytest.raises(mapping.MappingError, match="sta"):
        mapping.sta_after_kit(LIBRARY, kit.kit_paths().liberty, tmp_path)


def test_tcl_word_refuses_braces():
    assert mapping.tcl_word("/a b/c.lib") == "{/a b/c.lib}"
    with pytest.raises(mapping.MappingError, match="braces"):
        mapping.tcl_word("a}b")


def test_missing_library_fails(tmp_path):
    with pytest.raises(mapping.MappingError, match="cannot read"):
        mapping.map_design(tmp_path / "none.lib", kit.kit_paths().liberty, tmp_path / "run")


def test_committed_library_maps_the_accumulator(tmp_path):
    found = mapping.map_design(LIBRARY, kit.kit_paths().liberty, tmp_path)
    assert found["problems"] == [] and found["flops"] == found["mapped"] == 4


# max_capacitance check

def with_limit(tmp_path, line="max_capacitance : 0.16;"):
    """The committed library with Q's own max_capacitance replaced by the given line, or by none."""
    written = tmp_path / "written.lib"
    text = re.sub(r"\n *max_capacitance : [0-9.]+;", "", LIBRARY.read_text())
    written.write_text(text.replace('pin ("Q") {\n', f'pin ("Q") {{\n            {line}\n', 1) if line else text)
    return written


def test_violator_report_names_the_pin():
    said = (CASES / "sta" / "max_capacitance_violator.out").read_text().splitlines()
    assert mapping.capacitance_violators(said) == [("flop/Q", 0.16, 0.24, -0.08)]


def test_clean_report_has_no_violator():
    said = (CASES / "sta" / "max_capacitance_clean.out").read_text().splitlines()
    assert mapping.capacitance_violators(said) == []


@pytest.mark.parametrize("edit", [
    lambda lines: [],
    lambda lines: [line for line in lines if "report ends" not in line],
    lambda lines: [line for line in lines if "libraries read" not in line],
    lambda lines: [line.replace("VIOLATED", "violated") for line in lines],
    lambda lines: [line.replace("-0.080000", "0.080000") for line in lines],
    lambda lines: [line for line in lines if not line.startswith("Pin")],
    lambda lines: [line for line in lines if not line.startswith("flop/Q")],
    lambda lines: lines[:-1] + ["Error: 1398 none is not a verilog module.", lines[-1]],
    lambda lines: lines + ["flop/Q 0.16 0.24 -0.08 (VIOLATED)"],
])
def test_garbled_report_raises(edit):
    said = (CASES / "sta" / "max_capacitance_violator.out").read_text().splitlines()
    with pytest.raises(mapping.MappingError):
        mapping.capacitance_violators(edit(said))


def test_link_message_in_clean_report_raises():
    said = (CASES / "sta" / "max_capacitance_clean.out").read_text().splitlines()
    said.insert(said.index("tiskew: report begins"), "Warning: module one_flop not found")
    with pytest.raises(mapping.MappingError, match="outside the report"):
        mapping.capacitance_violators(said)


def test_output_limit_in_farads(tmp_path):
    assert mapping.output_limit(with_limit(tmp_path)) == pytest.approx(0.16e-12, rel=1e-12)
    assert mapping.output_limit(with_limit(tmp_path, None)) is None
    with pytest.raises(mapping.MappingError, match="sky130_fd_sc_hd__dfxtp_2"):
        mapping.output_limit(LIBRARY, cell="sky130_fd_sc_hd__dfxtp_2")


def test_opensta_reports_the_written_limit(tmp_path):
    written, kit_library = with_limit(tmp_path), kit.kit_paths().liberty
    assert mapping.sta_capacitance(written, kit_library, tmp_path / "over", 0.24) == [("flop/Q", 0.16, 0.24, -0.08)]
    assert mapping.sta_capacitance(written, kit_library, tmp_path / "under", 0.08) == []
