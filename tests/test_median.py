import hashlib
import json
import math
from pathlib import Path
from types import SimpleNamespace

import pytest

from tiskew import cli, liberty, report

CASES = Path(__file__).parent / "cases" / "median"
COMMITTED = Path(__file__).parent.parent / "liberty" / "tiskew__tt_025C_1v80.lib"
FLOP = "sky130_fd_sc_hd__dfxtp_1"


def test_cell_medians_against_hand_figures():
    medians = report.cell_medians(report.reference_rows(CASES / "two_cells.csv"))
    # errors of 20, 24.98, 25, 30 % and of 10, 25, 25.02, 40 %; constraint rows do not count
    assert set(medians) == {"cell_a", "cell_b"}
    assert math.isclose(medians["cell_a"][0], 24.99, abs_tol=1e-9) and medians["cell_a"][1] == 4
    assert math.isclose(medians["cell_b"][0], 25.01, abs_tol=1e-9) and medians["cell_b"][1] == 4


@pytest.mark.parametrize("name", ["garbled", "short_row", "other_header", "zero_kit", "not_finite", "missing"])
def test_unreadable_comparison_fails(name):
    with pytest.raises(report.MedianError):
        report.cell_medians(report.reference_rows(CASES / f"{name}.csv"))


@pytest.mark.parametrize("name", ["own_ps", "kit_ps"])
def test_row_without_a_finite_value_fails(name):
    row = {"cell": "cell_a", "arc": "CLK-Q", "timing_type": "rising_edge", "table": "cell_rise", "index": "0 0",
           "own_ps": 90.0, "kit_ps": 100.0}
    with pytest.raises(report.MedianError):
        report.cell_medians([row | {name: math.nan}])


def medians():
    return report.cell_medians(report.reference_rows(CASES / "two_cells.csv"))


def test_cell_just_past_the_bar_must_be_listed():
    messages, status, leave = report.median_verdicts(medians(), ["cell_a", "cell_b"], set())
    assert status == 1 and leave == []
    assert any("cell_b" in message and "is not on signoff/pending" in message for message in messages)


def test_listed_cell_past_the_bar_is_left_out():
    messages, status, leave = report.median_verdicts(medians(), ["cell_a", "cell_b"], {"tiskew:liberty:cell_b/tt/present"})
    assert status == 0 and leave == ["cell_b"]


def test_listed_cell_inside_the_bar_fails():
    listed = {"tiskew:liberty:cell_a/tt/present", "tiskew:liberty:cell_b/tt/present"}
    messages, status, leave = report.median_verdicts(medians(), ["cell_a", "cell_b"], listed)
    assert status == 1 and any("must leave signoff/pending" in message for message in messages)


def test_cell_without_rows_fails():
    messages, status, _ = report.median_verdicts(medians(), ["cell_a", "cell_c"], set())
    assert status == 1 and any("cell_c has no delay or slew rows" in message for message in messages)


def test_furthest_cell_in_both_orders():
    for order in (["cell_a", "cell_b"], ["cell_b", "cell_a"]):
        found = {cell: medians()[cell] for cell in order}
        messages, _, _ = report.median_verdicts(found, order, {"tiskew:liberty:cell_b/tt/present"})
        assert messages[-1] == "furthest from the kit: cell_b at 25.01 %"
    assert report.worst_cell({"a": 26.0, "b": 24.0}) == "a"
    assert report.worst_cell({"b": 24.0, "a": 26.0}) == "a"


def test_furthest_cell_with_a_missing_median_fails():
    for found in ({"a": math.nan, "b": 24.0}, {"b": 24.0, "a": math.nan}):
        with pytest.raises(ValueError):
            report.worst_cell(found)


def two_cell_library():
    text = COMMITTED.read_text()
    start = text.index(f'    cell ("{FLOP}")')
    end = text.rindex("}")
    copy = text[start:end].replace(f'cell ("{FLOP}")', 'cell ("sky130_fd_sc_hd__dfxtp_copy")')
    return text[:end] + "\n" + copy + text[end:]


def test_library_without_a_cell_keeps_the_other():
    text = liberty.without_cells(two_cell_library(), ["sky130_fd_sc_hd__dfxtp_copy"])
    assert liberty.cell_names(text) == [FLOP]
    text = liberty.without_cells(two_cell_library(), [FLOP])
    assert liberty.cell_names(text) == ["sky130_fd_sc_hd__dfxtp_copy"]


def test_library_without_an_unknown_or_its_last_cell_fails():
    with pytest.raises(ValueError):
        liberty.without_cells(COMMITTED.read_text(), ["sky130_fd_sc_hd__nokit_1"])
    with pytest.raises(ValueError):
        liberty.without_cells(COMMITTED.read_text(), [FLOP])


def signoff_folder(tmp_path, library, rows, digest=None):
    folder = tmp_path / "signoff"
    (folder / "models").mkdir(parents=True)
    digest = digest or hashlib.sha256(library.read_bytes()).hexdigest()
    (folder / "report.json").write_text(json.dumps({"inputs": {str(library): digest},
                                                    "figures": {"kit_median_error_tt_plain_pct": 24.5}}))
    lines = ["cell,arc,timing_type,table,index,own_ps,kit_ps"]
    for cell, own in rows:
        lines += [f"{cell},CLK-Q,rising_edge,{table},0 0,{own},100" for table in report.DELAY_TABLES]
    (folder / "models" / "reference.tt.csv").write_text("\n".join(lines) + "\n")
    return folder


def run_median(tmp_path, library, folder):
    return cli.run_median(SimpleNamespace(library=str(library), signoff=str(folder), build=str(tmp_path / "build")))


def test_median_run_leaves_a_listed_cell_out(tmp_path, monkeypatch, capsys):
    library = tmp_path / "written.lib"
    library.write_text(two_cell_library())
    folder = signoff_folder(tmp_path, library, [(FLOP, 80), ("sky130_fd_sc_hd__dfxtp_copy", 70)])
    monkeypatch.setattr(cli, "listed", lambda: {"tiskew:liberty:sky130_fd_sc_hd__dfxtp_copy/tt/present"})
    assert run_median(tmp_path, library, folder) == 0
    assert liberty.cell_names(library.read_text()) == [FLOP]
    assert "30.00 %" in capsys.readouterr().out


def test_median_run_of_another_library_fails(tmp_path, monkeypatch, capsys):
    library = tmp_path / "written.lib"
    library.write_text(COMMITTED.read_text())
    folder = signoff_folder(tmp_path, library, [(FLOP, 80)], digest="0" * 64)
    monkeypatch.setattr(cli, "listed", lambda: set())
    assert run_median(tmp_path, library, folder) == 1
    assert "judged another" in capsys.readouterr().out


def test_median_run_without_signoff_report_fails(tmp_path, monkeypatch, capsys):
    library = tmp_path / "written.lib"
    library.write_text(COMMITTED.read_text())
    monkeypatch.setattr(cli, "listed", lambda: set())
    assert run_median(tmp_path, library, tmp_path / "nothing") == 1
    assert "did not run" in capsys.readouterr().out
