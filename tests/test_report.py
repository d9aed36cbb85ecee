import json
from pathlib import Path
from types import SimpleNamespace

import pytest

from tiskew import report
from tiskew.arcs import setup_hold
from tiskew.search import Found
from tiskew.spice import deck

CASES = Path(__file__).parent / "cases" / "report"
PS = 1e-12
# ramp is slew / (0.8 - 0.2), 83.33 ps at 50 ps
SETUP = SimpleNamespace(kit_conditions=SimpleNamespace(time_unit=1e-9),
                        conditions=deck.Conditions(voltage=1.8, temperature=25.0, input_threshold=0.5,
                                                      output_threshold=0.5, derate=1.0, slew_lower=0.2, slew_upper=0.8))


def knee(far_setup_ps, far_hold_ps, status="ok", value_ps=0.0, narrow_ps=0.0):
    search = setup_hold.Search("knee", "rise", 50 * PS, 50 * PS, narrow=narrow_ps * PS, corner=(far_setup_ps * PS, far_hold_ps * PS))
    return Found(search, value=value_ps * PS, status=status)


def test_knee_window_is_the_sum_of_its_setup_and_a_negative_hold():
    # 38.27 + 3.5 = 41.77 ps, -25.9 + 3.5 = -22.4 ps, window 19.37 ps
    row = report.knee_row(SETUP, knee(38.27, -25.9, value_ps=3.5))
    assert row["status"] == "ok"
    assert row["setup_ns"] == pytest.approx(0.04177, abs=1e-12)
    assert row["hold_ns"] == pytest.approx(-0.0224, abs=1e-12)
    assert row["window_ns"] == pytest.approx(0.01937, abs=1e-12)
    assert row["excess_ns"] == pytest.approx(0.0035, abs=1e-12)
    assert row["ramp_ns"] == pytest.approx(0.05 / 0.6, abs=1e-12)

    # knee at the corner, 30.1 - 15.2 = 14.9 ps
    row = report.knee_row(SETUP, knee(30.1, -15.2, status="corner passes"))
    assert (row["setup_ns"], row["hold_ns"]) == pytest.approx((0.0301, -0.0152), abs=1e-12)
    assert row["window_ns"] == pytest.approx(0.0149, abs=1e-12)
    assert row["excess_ns"] == 0.0

    # shortest pulse 20 ps out, 38.27 + 20 = 58.27 ps and -25.9 + 20 = -5.9 ps
    row = report.knee_row(SETUP, knee(38.27, -25.9, status="shortest complete pulse passes", narrow_ps=20.0))
    assert (row["shortest_setup_ns"], row["shortest_hold_ns"]) == pytest.approx((0.05827, -0.0059), abs=1e-12)
    assert "window_ns" not in row

    assert report.knee_row(SETUP, None) == {"status": "not searched"}


def cell_record():
    found = json.loads((CASES / "cell.json").read_text())
    found["contours"]["rise"]["knee"] = report.knee_row(SETUP, knee(38.27, -25.9, value_ps=3.5))
    found["contours"]["fall"]["knee"] = report.knee_row(SETUP, knee(30.1, -15.2, status="corner passes"))
    return found


def section(lines, title):
    start = lines.index(title)
    end = next((index for index in range(start + 1, len(lines)) if lines[index].startswith(lines[start].split()[0] + " ")),
               len(lines))
    return lines[start:end]


def test_cell_report_of_a_fixed_record():
    lines = report.render(cell_record(), "tiskew characterise sky130_fd_sc_hd__dfxtp_1").splitlines()
    assert lines[0] == "# sky130_fd_sc_hd__dfxtp_1"
    assert lines[2].startswith("Made by `tiskew characterise sky130_fd_sc_hd__dfxtp_1` and `tiskew median` at ")

    # constraint tables
    setup = section(lines, "### setup_rising rise_constraint (pulse setup/rise)")
    assert setup[2:6] == ["| clock slew | 0.01 | 0.5 |", "|---|---|---|", "| 0.01 | 38.27 | 12.30 |", "| 0.5 | 41.20 | n/a |"]
    assert "The kit's value at 0.01 ns on both pins is 36.00 ps." in setup
    assert "Searches without a value: (0.5, 0.5) not converged." in setup
    assert ("Interpolation misses the direct search at 1 of 3 off-grid points: (0.25, 0.25) direct 30.10 ps, "
            "table 35.20 ps.") in setup
    hold = section(lines, "### hold_rising fall_constraint (pulse hold/rise)")
    assert hold[4:6] == ["| 0.01 | -25.90 | -31.00 |", "| 0.5 | -18.40 | -22.50 |"]
    assert "The kit's value at 0.01 ns on both pins is -28.40 ps." in hold
    assert "Interpolation lies within 5 % or 2 ps of the direct search at all 2 off-grid points." in hold

    # contours and knees, 41.77 - 22.40 = 19.37 and 30.10 - 15.20 = 14.90
    assert "| rise first | 38.27 | -25.90 | 2 | count limit | False | 2 | not converged | True |" in lines
    assert "| fall first | 30.10 | -15.20 | 0 | n/a | False | 0 | n/a | False |" in lines
    assert "| rise first | 41.77 | -22.40 | 19.37 | 3.50 | 83.33 |  |" in lines
    assert "| fall first | 30.10 | -15.20 | 14.90 | 0.00 | 83.33 | the corner itself passes |" in lines

    # contour branches
    setup_branch = section(lines, "Rise-first pulse, setup branch (ps):")
    assert setup_branch[2:] == ["| hold skew | setup skew | window |", "|---|---|---|",
                                "| 400.00 | 38.270 | 438.27 |",     # 400 + 38.27
                                "| -20.00 | 45.200 | 25.20 |", ""]  # -20 + 45.2
    hold_branch = section(lines, "Rise-first pulse, hold branch (ps):")
    assert hold_branch[2:6] == ["| setup skew | hold skew | window |", "|---|---|---|",
                                "| 400.00 | -25.900 | 374.10 |",     # 400 - 25.9
                                "| 41.00 | -18.100 | 22.90 |"]       # 41 - 18.1
    assert not any(line.startswith("Fall-first pulse") for line in lines)

    # clock pulse widths
    high = section(lines, "### high pulse, rise_constraint")
    assert high[4:6] == ["| 0.01 | 152.30 | 160.00 | 16.67 |", "| 0.5 | n/a | n/a | 833.30 |"]
    assert "Searches without a value: 0.5 ns (not converged)." in high
    low = section(lines, "### low pulse, fall_constraint")
    assert low[4:6] == ["| 0.01 | 131.10 | 125.00 | 16.67 |", "| 0.5 | 247.80 | 250.00 | 833.30 |"]
    assert "Interpolation misses the direct search at 1 of 1 midpoints: 0.25 ns direct 200.10 ps, table 191.10 ps." in low

    # kit median and pin capacitances
    clock = section(lines, "## Clock to output")
    assert clock[2] == ("The median error of the 48 delay and slew entries of this cell against the kit's tt tables is "
                        "31.25 %, against a bar of 25 %, taken from the rows of signoff's reference comparison of the "
                        "written library. signoff's median over the whole library is 7.50 %.")
    assert clock[3] == "The cell misses the bar and is left out of the written library."
    assert lines[-3:] == ["|---|---|", "| D | 0.001735 |", "| CLK | 0.001784 |"]


def test_cell_report_without_a_median_or_with_delay_failures():
    found = cell_record()
    found["kit_median"]["median_pct"] = 25.0
    text = report.render(found, "tiskew characterise cell")
    assert "is 25.00 %, against a bar of 25 %" in text and "misses the bar" not in text

    del found["kit_median"]
    lines = report.render(found, "tiskew characterise cell").splitlines()
    assert lines[2].startswith("Made by `tiskew characterise cell` at ")
    assert section(lines, "## Clock to output")[2].startswith("The kit median is taken by `tiskew median`")

    found["delay_failures"] = [[0.01, 0.5, "not converged"], [0.5, 0.5, "void"]]
    lines = report.render(found, "tiskew characterise cell").splitlines()
    assert section(lines, "## Clock to output")[2] == "2 delay entries have no value, so the delay tables are not written."


def surface_record():
    return json.loads((CASES / "surfaces.json").read_text())


def test_surface_report_of_a_fixed_record():
    lines = report.render_surfaces(surface_record(), "tiskew surface sky130_fd_sc_hd__dfxtp_1", "commit 0123456789ab")
    lines = lines.splitlines()
    assert lines[0] == "# sky130_fd_sc_hd__dfxtp_1 process surfaces"
    assert lines[2].startswith("Written by `tiskew surface sky130_fd_sc_hd__dfxtp_1` at commit 0123456789ab, at the tt "
                               "corner.")
    assert "checked against direct searches at 12 off-grid points" in lines[2]

    assert "| NMOS | -30 nm to +30 nm | none |" in lines
    assert ("| PMOS | -20 nm to 0 nm | -30 nm: ngspice stops; +10 nm: the saturation current does not fall; +20 nm: the "
            "saturation current does not fall; +30 nm: the saturation current does not fall |") in lines
    assert "Geometries checked (drawn length 0.15 µm): nfet_01v8 W 0.42 µm, pfet_01v8_hvt W 0.64 µm." in lines

    # the nominal far end is the grid point at (0, 0), and the worst unseen error of -1.2346 ps is shown as a magnitude
    surfaces = section(lines, "## Surfaces")
    assert surfaces[4:] == [
        "| setup_rising rise_constraint | 50, 50 | 38.27 | 4 | 0.998735 | 0.421 ps at (-30, 20) | 1.235 ps at (-15, +5) | "
        "within 2 ps |",
        "| hold_rising fall_constraint | 50, 75 | n/a | 3 | n/a | n/a | n/a | left out |",
        "| | | | 3 of 21 grid searches gave no value | | | | |", ""]

    coefficients = section(lines, "## Coefficients")
    assert coefficients[6:] == ["| setup_rising rise_constraint | 0.2784 | 0.1132 | 0.004525 | -0.0006263 | -6.446e-06 | "
                                "1.231e-05 | 0.001258 | 2.799e-05 | -1.535e-05 |", ""]

    # shares of 1.69 ps², 1.44 / 1.69 = 85.21 %, 1.62 / 1.69 = 95.86 %, 0.0845 / 1.69 = 5 %,
    # 1 / 1.69 = 59.17 %, 0.6055 / 1.69 = 35.83 %, sigmas √1.44 = 1.2 ps and √1.69 = 1.3 ps
    variance = section(lines, "## Variance")
    assert variance[6] == ("| setup_rising rise_constraint | 1.44 (85.21 %) | 1.62 (95.86 %) | 1.69 (100.00 %) | "
                           "0.0845 (5.00 %) | 1 (59.17 %) | 0.6055 (35.83 %) | 1.7 | 1.200, 1.300 | flagged |")
    assert variance[7] == ""


@pytest.mark.parametrize("error, verdict", [(2.0, "within 2 ps"), (-2.0, "within 2 ps"), (2.0001, "missed"),
                                            (-2.0001, "missed")])
def test_surface_verdict_at_the_unseen_limit(error, verdict):
    record = surface_record()
    record["arcs"] = record["arcs"][:1]
    record["arcs"][0]["worst_unseen"]["error_ps"] = error
    text = report.render_surfaces(record, "tiskew surface cell", "commit 0123456789ab")
    assert f"| {abs(error):.3f} ps at (-15, +5) | {verdict} |" in text
