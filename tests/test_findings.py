import json
import math
from pathlib import Path

import pytest

from tiskew.report import findings

CASES = Path(__file__).parent / "cases" / "findings"
GRID = [0.01, 0.05, 0.5]
STUDY = [0.05, 0.05]
SETUP = 0.040
HOLD = -0.010


def grid(value, changes=None):
    rows = [[value] * len(GRID) for _ in GRID]
    for (row, column), entry in (changes or {}).items():
        rows[row][column] = entry
    return {"clock_ns": GRID, "data_ns": GRID, "values_ns": rows}


def arc(kind, edge, measured, kit, surface=None, devices=None):
    rising = edge == "rise"
    return {"kind": kind, "edge": edge, "timing_type": f"{kind}_rising",
            "table": "rise_constraint" if (kind == "setup") == rising else "fall_constraint",
            "measured": measured, "kit": kit, "knee_ns": None, "surface": surface, "montecarlo": None, "devices": devices}


def surface(third, flagged=False, slews=STUDY):
    return {"slews_ns": slews, "nominal_ns": SETUP,
            "variance_ps2": {"first": third / 2, "second": third * 0.9, "third": third, "mixed": 0.0, "x_alone": third / 2,
                             "y_alone": third / 2},
            "exact_ps2": third, "flagged": flagged, "worst_unseen_ps": 0.5}


def flop(name, setup_offset=0.0, hold_offset=0.0, in_library=True, **extra):
    """A cell whose kit tables differ from the measured ones by one offset of each kind on both pulses. Each extra
    arc, named as setup_rise, replaces that arc."""
    arcs = {}
    for edge in ("rise", "fall"):
        arcs["setup", edge] = arc("setup", edge, grid(SETUP), grid(SETUP + setup_offset))
        arcs["hold", edge] = arc("hold", edge, grid(HOLD), grid(HOLD + hold_offset))
    for key, replacement in extra.items():
        kind, edge = key.split("_")
        arcs[kind, edge] = replacement
    return {"cell": name, "in_library": in_library, "pin": "D", "related": "CLK", "study_slews_ns": STUDY,
            "range_holes": [], "arcs": list(arcs.values())}


def reversed_arcs(cell):
    return cell | {"arcs": list(reversed(cell["arcs"]))}


def test_sigma_ranking_in_both_orders():
    cell = flop("cell_a", setup_rise=arc("setup", "rise", grid(SETUP), grid(SETUP), surface(4.0, flagged=True)),
                hold_rise=arc("hold", "rise", grid(HOLD), grid(HOLD), surface(9.0)))
    for order in (cell, reversed_arcs(cell)):
        found = findings.ranking([order])["sigmas"]
        assert [(entry["arc"], entry["sigma_ps"], entry["flagged"]) for entry in found] == [
            ("D hold_rising fall_constraint", 3.0, False), ("D setup_rising rise_constraint", 2.0, True)]


def test_shifted_window_is_not_narrowed_and_a_narrowed_one_leads():
    # the shifted cell's hold is optimistic by 3 ps and its setup pessimistic by 3 ps, so its window lies 3 ps earlier
    shifted = flop("cell_shifted", setup_offset=0.003, hold_offset=-0.003)
    narrowed = flop("cell_narrowed", setup_offset=-0.005)
    assert findings.median_shift(shifted) == pytest.approx(-3.0)
    assert findings.median_shift(narrowed) == pytest.approx(2.5)
    for cells in ([shifted, narrowed], [narrowed, shifted]):
        found = findings.ranking(cells)
        assert [(entry["cell"], entry["pulse"]) for entry in found["narrowed"]] == [
            ("cell_narrowed", "D fall first"), ("cell_narrowed", "D rise first")]
        assert found["narrowed"][0]["narrowing_ps"] == pytest.approx(5.0)
        assert [(entry["cell"], entry["arc"]) for entry in found["optimistic"]] == [
            ("cell_narrowed", "D setup_rising fall_constraint"), ("cell_narrowed", "D setup_rising rise_constraint"),
            ("cell_shifted", "D hold_rising fall_constraint"), ("cell_shifted", "D hold_rising rise_constraint")]
        assert found["optimistic"][2]["optimistic_ps"] == pytest.approx(3.0)
        assert found["optimistic"][2]["median_shift_ps"] == pytest.approx(-3.0)


def test_sigma_ratio_only_at_the_slews_of_the_surface():
    # the setup is 4 ps optimistic at (0.5, 0.5), the hold 3 ps at the study slews with a sigma of 1.5 ps
    cell = flop("cell_a",
                setup_rise=arc("setup", "rise", grid(SETUP), grid(SETUP, {(2, 2): SETUP - 0.004}), surface(4.0)),
                hold_rise=arc("hold", "rise", grid(HOLD), grid(HOLD, {(1, 1): HOLD - 0.003}), surface(2.25)))
    found = {entry["arc"]: entry for entry in findings.ranking([cell])["optimistic"]}
    setup, hold = found["D setup_rising rise_constraint"], found["D hold_rising fall_constraint"]
    assert (setup["clock_ns"], setup["data_ns"], setup["sigma_ratio"]) == (0.5, 0.5, None)
    assert setup["optimistic_ps"] == pytest.approx(4.0)
    assert (hold["clock_ns"], hold["data_ns"]) == (0.05, 0.05)
    assert hold["sigma_ratio"] == pytest.approx(3.0 / 1.5)

    point = findings.study_point(cell, cell["arcs"][1])
    assert not point["nearest"] and point["sigma_ratio"] == pytest.approx(-2.0)


def test_device_ranking_in_both_orders():
    def device(name, sensitivity):
        return {"device": name, "model": "sky130_fd_pr__nfet_01v8", "polarity": "nmos", "width_um": 0.42,
                "sensitivity_ps_per_nm": sensitivity}

    setup_devices = [device("X1", -0.5), device("X2", 0.3), device("X3", 0.2), device("X4", 0.1)]
    hold_devices = [device("X4", 0.6), device("X5", 0.05)]
    cell = flop("cell_a", setup_rise=arc("setup", "rise", grid(SETUP), grid(SETUP), devices=setup_devices),
                hold_rise=arc("hold", "rise", grid(HOLD), grid(HOLD), devices=hold_devices))
    swapped = flop("cell_a", setup_rise=arc("setup", "rise", grid(SETUP), grid(SETUP), devices=setup_devices[::-1]),
                   hold_rise=arc("hold", "rise", grid(HOLD), grid(HOLD), devices=hold_devices[::-1]))
    setup, hold = "D setup_rising rise_constraint", "D hold_rising fall_constraint"
    for order in (cell, reversed_arcs(swapped)):
        found = findings.ranking([order])["devices"]
        assert [(entry["device"], round(entry["figure_ps"], 9), entry["arc"], entry["leads"]) for entry in found] == [
            ("X4", 6.0, hold, [hold]), ("X1", 5.0, setup, [setup]), ("X2", 3.0, setup, [setup]),
            ("X3", 2.0, setup, [setup]), ("X5", 0.5, hold, [hold])]


def test_cell_left_out_of_the_library_keeps_its_place():
    def devices(sensitivity):
        return [{"device": "X1", "model": "sky130_fd_pr__nfet_01v8", "polarity": "nmos", "width_um": 0.42,
                 "sensitivity_ps_per_nm": sensitivity}]

    left = flop("cell_b", setup_offset=-0.005, in_library=False,
                setup_rise=arc("setup", "rise", grid(SETUP), grid(SETUP - 0.005), surface(9.0), devices(0.4)))
    kept = flop("cell_a", setup_offset=-0.002,
                setup_rise=arc("setup", "rise", grid(SETUP), grid(SETUP - 0.002), surface(4.0), devices(0.2)))
    found = findings.ranking([kept, left])
    for name in ("narrowed", "optimistic", "sigmas", "devices"):
        assert found[name][0]["cell"] == "cell_b" and found[name][0]["in_library"] is False
        assert found[name][-1]["cell"] == "cell_a" and found[name][-1]["in_library"] is True
    text = findings.render([kept, left], "tiskew findings", "commit 0123456789ab")
    assert "| cell_b (left out of the timing library) | D fall first | 5.00 | 0.01, 0.01 |" in text
    assert "The cell is left out of the timing library." in text


def test_missing_value_is_counted_and_a_nan_fails():
    cell = flop("cell_a", setup_rise=arc("setup", "rise", grid(SETUP, {(0, 1): None}), grid(SETUP)))
    assert findings.ranking([cell])["skipped"]["unmeasured"] == 1
    assert len(findings.compare(cell, cell["arcs"][0])["entries"]) == len(GRID) ** 2 - 1

    broken = flop("cell_nan", setup_rise=arc("setup", "rise", grid(SETUP, {(1, 2): math.nan}), grid(SETUP)))
    with pytest.raises(findings.FindingsError, match="cell_nan D setup_rising rise_constraint at clock 0.05 ns, data 0.5 ns"):
        findings.ranking([broken])
    garbled = surface(4.0)
    garbled["variance_ps2"]["third"] = math.nan
    broken = flop("cell_nan", setup_rise=arc("setup", "rise", grid(SETUP), grid(SETUP), garbled))
    with pytest.raises(findings.FindingsError, match="cell_nan D setup_rising rise_constraint at clock 0.05 ns"):
        findings.ranking([broken])


def test_pulse_with_one_arc_fails():
    cell = flop("cell_a")
    cell["arcs"] = [entry for entry in cell["arcs"] if (entry["kind"], entry["edge"]) != ("hold", "fall")]
    with pytest.raises(findings.FindingsError, match="fall-first pulse has a setup arc and no other"):
        findings.ranking([cell])


def test_report_of_two_cells():
    cells = json.loads((CASES / "two_cells.json").read_text())
    lines = findings.render(cells, "tiskew findings", "commit 0123456789ab").splitlines()
    assert lines[0] == "# Findings against the kit"
    assert lines[2] == "Written by `tiskew findings` at commit 0123456789ab."
    assert sum("extracted layouts" in line for line in lines) == 1

    start = lines.index("### Narrowed windows")
    assert lines[start + 4] == "| sky130_fd_sc_hd__dfrtp_1 (left out of the timing library) | D rise first | 10.00 | 0.01, 0.01 |"
    assert lines[start + 5] == "| sky130_fd_sc_hd__dfxtp_1 | D rise first | 2.00 | 0.01, 0.01 |"
    assert "| sky130_fd_sc_hd__dfxtp_1 | D setup_rising rise_constraint | 4.00 | 0.01, 0.01 | n/a | 0.00 |" in lines
    assert "- common grid entries without a measured value: 1" in lines

    # the study slews lie off the kit's grid, so the nearest entry is named and no sigma ratio is given
    assert ("| D setup_rising rise_constraint | 38.27 | 35.00, -15.00 | nearest, 0.01, 0.01 | 36.00 | 40.00 | -4.00 | "
            "n/a | 4.00 | 0.01, 0.01 | 4 | none |") in lines
    assert any(line.startswith("| D setup_rising rise_constraint | 0.05, 0.05 | 1.44 (85.21 %) |") for line in lines)
    assert ("| D setup_rising rise_constraint | 97 | 103 | 1.6 | 1.23 to 2.16 | 0.93 | -23 % to +35 % | 1.69, inside | "
            "1.5, inside | 0.900 |") in lines
    assert "| D hold_rising fall_constraint | n/a | n/a | n/a | n/a | n/a | n/a | n/a | n/a | n/a |" in lines
    assert "| D setup_rising fall_constraint | n/a | n/a | the kit ships no table | n/a | n/a | n/a | n/a | n/a | n/a | n/a | n/a |" in lines


@pytest.mark.parametrize("slews", [[0.05], [0.05, 0.05, 0.05]])
def test_slews_that_are_not_a_pair_fail(slews):
    process = flop("cell_a", setup_rise=arc("setup", "rise", grid(SETUP), grid(SETUP), surface(4.0, slews=slews)))
    with pytest.raises(findings.FindingsError, match="the slews of the surface is .*, not a pair"):
        findings.ranking([process])

    study = flop("cell_a") | {"study_slews_ns": slews}
    with pytest.raises(findings.FindingsError, match="the study slews is .*, not a pair"):
        findings.study_point(study, study["arcs"][0])

    knee = arc("setup", "rise", grid(SETUP), grid(SETUP)) | {"knee_ns": [0.04 + index / 1000 for index in range(len(slews))]}
    with pytest.raises(findings.FindingsError, match="the knee is .*, not a pair"):
        findings.render([flop("cell_a", setup_rise=knee)], "tiskew findings", "commit 0123456789ab")


def split_surface(first, third):
    found = surface(4.0)
    found["variance_ps2"] |= {"first": first, "third": third}
    return found


@pytest.mark.parametrize("name", ["first", "third"])
def test_variance_of_zero_has_a_sigma_and_the_smallest_negative_one_fails(name):
    # 5e-324 is the smallest positive float
    for value in (0.0, 5e-324):
        variances = {"first": 1.0, "third": 1.0} | {name: value}
        cell = flop("cell_a", setup_rise=arc("setup", "rise", grid(SETUP), grid(SETUP), split_surface(**variances)))
        found = findings.surface(cell, cell["arcs"][0])
        assert found[{"first": "sigma_first_ps", "third": "sigma_ps"}[name]] == math.sqrt(value)
        assert findings.ranking([cell])["sigmas"][0]["sigma_ps"] == math.sqrt(variances["third"])

    variances = {"first": 1.0, "third": 1.0} | {name: -5e-324}
    cell = flop("cell_a", setup_rise=arc("setup", "rise", grid(SETUP), grid(SETUP), split_surface(**variances)))
    with pytest.raises(findings.FindingsError, match=f"the {name} variance is -5e-324, so it has no sigma"):
        findings.surface(cell, cell["arcs"][0])
    with pytest.raises(findings.FindingsError, match=f"the {name} variance is -5e-324"):
        findings.ranking([cell])


def test_sigma_ratio_at_a_third_order_variance_of_zero_fails_and_just_above_it_is_given():
    # kit setup 3 ps optimistic at the surface slews
    def cell(third):
        return flop("cell_a", setup_rise=arc("setup", "rise", grid(SETUP), grid(SETUP, {(1, 1): SETUP - 0.003}),
                                             split_surface(1.0, third)))

    zero = cell(0.0)
    with pytest.raises(findings.FindingsError, match="the third-order sigma is 0"):
        findings.sigma_ratio(zero, zero["arcs"][0], 0.05, 0.05, 3.0)
    with pytest.raises(findings.FindingsError, match="the third-order sigma is 0"):
        findings.ranking([zero])
    # no ratio away from the surface slews
    assert findings.sigma_ratio(zero, zero["arcs"][0], 0.5, 0.5, 3.0) is None

    small = cell(5e-324)
    ratio = 3.0 / math.sqrt(5e-324)
    assert findings.sigma_ratio(small, small["arcs"][0], 0.05, 0.05, 3.0) == ratio
    assert findings.ranking([small])["optimistic"][0]["sigma_ratio"] == pytest.approx(ratio, rel=1e-12)

    unit = cell(1.0)
    assert findings.sigma_ratio(unit, unit["arcs"][0], 0.05, 0.05, -3.0) == -3.0


def test_share_of_a_complete_variance_of_zero_is_not_given():
    # every part of the split is set to the complete variance, and the kit table is left out to avoid a sigma ratio
    # at a sigma of 0
    def variance_line(third):
        process = surface(4.0)
        process["variance_ps2"] = dict.fromkeys(findings.TABLE_II, third)
        cell = flop("cell_a", setup_rise=arc("setup", "rise", grid(SETUP), None, process))
        lines = findings.render([cell], "tiskew findings", "commit 0123456789ab").splitlines()
        return next(line for line in lines if line.startswith("| D setup_rising rise_constraint | 0.05, 0.05 |"))

    assert variance_line(0.0) == ("| D setup_rising rise_constraint | 0.05, 0.05 | " + "0 (n/a) | " * 6
                                  + "0.000, 0.000 | no | 0.500 |")
    assert variance_line(5e-324) == ("| D setup_rising rise_constraint | 0.05, 0.05 | " + "4.941e-324 (100.00 %) | " * 6
                                     + "0.000, 0.000 | no | 0.500 |")


@pytest.mark.parametrize("missing", [0, 1, 2])
def test_devices_without_a_sensitivity_are_counted(missing):
    def device(name, sensitivity):
        return {"device": name, "model": "sky130_fd_pr__pfet_01v8", "polarity": "pmos", "width_um": 0.64,
                "sensitivity_ps_per_nm": sensitivity}

    listed = [device("X1", 0.2)] + [device(f"X{number}", None) for number in range(2, 2 + missing)] + [device("X9", -0.4)]
    cell = flop("cell_a", hold_fall=arc("hold", "fall", grid(HOLD), grid(HOLD), devices=listed))
    found, count = findings.devices(cell, cell["arcs"][-1])
    assert count == missing
    assert [(entry["device"], entry["figure_ps"]) for entry in found] == [("X9", 4.0), ("X1", 2.0)]

    ranked = findings.ranking([cell])
    assert ranked["skipped"]["devices"] == missing
    assert [entry["device"] for entry in ranked["devices"]] == ["X9", "X1"]
    text = findings.render([cell], "tiskew findings", "commit 0123456789ab")
    if missing:
        assert f"- devices without a sensitivity: {missing}" in text.splitlines()
        assert f"Devices of D hold_rising rise_constraint without a sensitivity: {missing}." in text.splitlines()
    else:
        assert "without a sensitivity" not in text

    # second arc and second cell
    both = flop("cell_a", hold_fall=arc("hold", "fall", grid(HOLD), grid(HOLD), devices=listed),
                setup_rise=arc("setup", "rise", grid(SETUP), grid(SETUP), devices=listed))
    assert findings.ranking([both])["skipped"]["devices"] == 2 * missing
    assert findings.ranking([both, both | {"cell": "cell_b"}])["skipped"]["devices"] == 4 * missing
