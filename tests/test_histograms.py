import json
import math
import struct
import subprocess
import sys
from pathlib import Path

import pytest

from tiskew.report import findings, histograms

CASES = Path(__file__).parent / "cases" / "findings"
VALUES = [0.0, 0.5, 1.0, 1.5, 2.9]


def test_bins_of_known_values():
    assert histograms.bins(VALUES, 1.0) == [(0.0, 1.0, 2), (1.0, 2.0, 2), (2.0, 3.0, 1)]
    assert histograms.bins([-1.0, -0.5, 0.0], 1.0) == [(-1.0, 0.0, 2), (0.0, 1.0, 1)]
    low, high, count = histograms.bins([0.3], 0.1)[0]
    assert (low, high, count) == (pytest.approx(0.3), pytest.approx(0.4), 1)


@pytest.mark.parametrize("values", [[], [1.0, math.nan], [math.inf], [1.0, None]])
def test_bins_without_finite_values_fail(values):
    with pytest.raises(histograms.HistogramError):
        histograms.bins(values, 1.0)


def test_bins_of_a_bad_width_fail():
    for width in (0, -1.0, math.nan):
        with pytest.raises(histograms.HistogramError):
            histograms.bins(VALUES, width)


def test_text_counts_and_percentiles():
    lines = histograms.text("constraints", VALUES, 1.0, "ps").splitlines()
    assert lines[0] == "constraints"
    assert [line.split()[4:6] for line in lines[1:4]] == [["2", "#" * 40], ["2", "#" * 40], ["1", "#" * 20]]
    assert lines[1].split()[:3] == ["0", "to", "1"]
    assert lines[4] == "count 5, median 1.00 ps, 10th percentile 0.20 ps, 90th percentile 2.34 ps"


def test_png_is_written(tmp_path):
    path = histograms.png(tmp_path / "constraints.png", "constraints", VALUES, 1.0, "ps")
    data = path.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    assert struct.unpack(">II", data[16:24]) == (800, 500)


def test_report_imports_without_matplotlib():
    found = subprocess.run([sys.executable, "-c", "import sys, tiskew.report.findings, tiskew.report.histograms; "
                            "print('matplotlib' in sys.modules)"], capture_output=True, text=True, check=True)
    assert found.stdout.strip() == "False"


def reference(tmp_path, rows):
    path = tmp_path / "reference.tt.csv"
    path.write_text("cell,arc,timing_type,table,index,own_ps,kit_ps\n" + "".join(f"{row}\n" for row in rows))
    return path


def test_relative_differences_by_table(tmp_path):
    path = reference(tmp_path, ["cell_a,CLK-Q,rising_edge,cell_rise,0 0,110,100",
                                "cell_a,CLK-Q,rising_edge,cell_fall,0 0,45,50",
                                "cell_a,CLK-Q,rising_edge,rise_transition,0 1,30,40",
                                "cell_a,D-CLK,setup_rising,rise_constraint,0 0,80,40"])
    found = histograms.relative_differences(path)
    assert found == {"cell_rise": [pytest.approx(10.0)], "cell_fall": [pytest.approx(-10.0)],
                     "rise_transition": [pytest.approx(-25.0)], "fall_transition": []}


def test_relative_difference_against_a_zero_fails(tmp_path):
    path = reference(tmp_path, ["cell_a,CLK-Q,rising_edge,cell_rise,0 0,110,0"])
    with pytest.raises(histograms.HistogramError, match="the kit's value is 0"):
        histograms.relative_differences(path)


def test_section_of_two_cells(tmp_path):
    cells = json.loads((CASES / "two_cells.json").read_text())
    differences = histograms.constraint_differences(cells)
    assert len(differences) == 27 and min(differences) == pytest.approx(-10.0)

    path = reference(tmp_path, ["cell_a,CLK-Q,rising_edge,cell_rise,0 0,110,100",
                                "cell_a,CLK-Q,rising_edge,cell_fall,0 0,95,100"])
    text = histograms.section(cells, path, tmp_path / "figures")
    assert (tmp_path / "figures" / "constraint_differences.png").exists()
    assert (tmp_path / "figures" / "delay_differences.png").exists()
    assert "| cell_rise | 1 | 10.00 | 10.00 | 10.00 |" in text
    assert "| fall_transition | 0 | n/a | n/a | n/a |" in text
    assert "count 27, median 1.00 ps" in text
