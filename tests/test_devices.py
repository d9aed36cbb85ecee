import math
import re
import subprocess
from pathlib import Path

import pytest

from tiskew import kit
from tiskew.arcs import setup_hold
from tiskew.search import Found
from tiskew.variation import devices

PS = 1e-12
PAIR = Path(__file__).parent / "cases" / "devices" / "inverter_pair.spice"
FIT = {"A": 0.28, "B": 0.11, "C": 0.0046, "D": -0.0008}


def found(value_ps, status="ok"):
    search = setup_hold.Search("setup", "rise", 50 * PS, 50 * PS)
    return Found(search, value=value_ps * PS, status=status)


# X0 and X2 are NMOS, X1 and X3 PMOS
POLARITIES = ("nmos", "pmos", "nmos", "pmos")


def measured(shifts, baseline=38.0, centres=None, interactions=(0.0, 0.0, 0.0, 0.0)):
    """Every search of the pair for the given single shifts, with all of a polarity at once the sum of its shifts
    and each all-but-one search leaving the given interaction."""
    centres = [baseline] * len(devices.CENTRES) if centres is None else centres
    results = {("baseline", move): found(value) for move, value in zip(devices.CENTRES, centres)}
    mean = sum(centres) / len(centres)
    together = {polarity: mean + sum(shift for shift, kind in zip(shifts, POLARITIES) if kind == polarity)
                for polarity in ("nmos", "pmos")}
    results |= {("together", polarity): found(value) for polarity, value in together.items()}
    for index, (shift, polarity) in enumerate(zip(shifts, POLARITIES)):
        results[("single", index)] = found(mean + shift)
        results[("except", index)] = found(together[polarity] - shift - interactions[index])
    return results


def test_copy_raises_one_transistor_chosen_by_its_number(tmp_path):
    listed = kit.devices(PAIR, "pair")
    path = devices.netlist(PAIR, "pair", listed, tmp_path)
    text = path.read_text()
    assert ".param tiskew_device=-1 tiskew_except=-1" in text
    lengths = re.findall(r"^(X\d) .* l=\{(.*)\}$", text, re.M)
    assert lengths == [("X0", "0.15+0.005*((tiskew_device==0)+(tiskew_device==-2)*(tiskew_except!=0))"),
                       ("X1", "0.15+0.005*((tiskew_device==1)+(tiskew_device==-3)*(tiskew_except!=1))"),
                       ("X2", "0.18+0.005*((tiskew_device==2)+(tiskew_device==-2)*(tiskew_except!=2))"),
                       ("X3", "0.15+0.005*((tiskew_device==3)+(tiskew_device==-3)*(tiskew_except!=3))")]
    assert "other" not in text


def test_a_device_list_without_one_transistor_fails(tmp_path):
    listed = kit.devices(PAIR, "pair")
    with pytest.raises(devices.DevicesError, match="X3 of pair is not transistor 3"):
        devices.netlist(PAIR, "pair", listed[:3], tmp_path)
    with pytest.raises(devices.DevicesError, match="has 4 transistors and the device list 5"):
        devices.netlist(PAIR, "pair", [*listed, listed[0]], tmp_path)
    with pytest.raises(devices.DevicesError, match="X1 of pair is not transistor 1"):
        devices.netlist(PAIR, "pair", [listed[0], *listed[2:]], tmp_path)


def test_a_missing_or_void_transistor_fails():
    listed = kit.devices(PAIR, "pair")
    results = measured([0.1, -0.2, 0.3, 0.05])
    del results[("single", 2)]
    with pytest.raises(devices.DevicesError, match="X2 was not measured"):
        devices.sensitivities(listed, results)
    results = measured([0.1, -0.2, 0.3, 0.05]) | {("single", 1): found(math.nan)}
    with pytest.raises(devices.DevicesError, match="X1 has no value"):
        devices.sensitivities(listed, results)
    results = measured([0.1, -0.2, 0.3, 0.05]) | {("baseline", -0.3): found(38.0, "bad bracket")}
    with pytest.raises(devices.DevicesError, match="centre -0.3 ps has no value"):
        devices.sensitivities(listed, results)
    results = measured([0.1, -0.2, 0.3, 0.05])
    del results[("except", 3)]
    with pytest.raises(devices.DevicesError, match="every PMOS but X3 was not measured"):
        devices.sensitivities(listed, results)
    results = measured([0.1, -0.2, 0.3, 0.05]) | {("single", 4): found(38.1)}
    with pytest.raises(devices.DevicesError, match="the device list does not hold"):
        devices.sensitivities(listed, results)


def test_shift_sensitivity_and_rank_by_hand():
    listed = kit.devices(PAIR, "pair")
    entry = devices.sensitivities(listed, measured([0.1, -0.25, 0.3, 0.05]))[1]
    assert entry.polarity == "pmos"
    assert math.isclose(entry.shift, -0.25, abs_tol=1e-9)
    assert math.isclose(entry.per_nm, -0.05, abs_tol=1e-9)
    assert math.isclose(entry.ranked, 0.5, abs_tol=1e-9)


@pytest.mark.parametrize("shifts", [[0.1, -0.25, 0.3, 0.05], [0.3, 0.05, 0.1, -0.25]])
def test_ranking_does_not_depend_on_the_order(shifts):
    listed = kit.devices(PAIR, "pair")
    ranked = devices.ranking(devices.sensitivities(listed, measured(shifts)))
    assert [round(entry.shift, 6) for entry in ranked] == [0.3, -0.25, 0.1, 0.05]
    ranked_again = devices.ranking(list(reversed(devices.sensitivities(listed, measured(shifts)))))
    assert [entry.device.instance for entry in ranked_again] == [entry.device.instance for entry in ranked]


def sums_for(nmos_total, pmos_total):
    listed = kit.devices(PAIR, "pair")
    # X0 and X2 are NMOS, X1 and X3 PMOS
    results = measured([nmos_total / 2, pmos_total / 2, nmos_total / 2, pmos_total / 2])
    return devices.sums(devices.sensitivities(listed, results), FIT, results)


def test_sums_within_the_curvature_and_resolution_bound():
    nmos_bound = 0.0046 * 25 / 2 + 3 * 0.001
    pmos_bound = 0.0008 * 25 / 2 + 3 * 0.001
    inside = sums_for(0.28 * 5 + nmos_bound - 1e-6, 0.11 * 5 - pmos_bound + 1e-6)
    assert inside["nmos"].met and inside["pmos"].met
    assert math.isclose(inside["nmos"].tolerance, nmos_bound, rel_tol=1e-12)
    outside = sums_for(0.28 * 5 + nmos_bound + 1e-4, 0.11 * 5 - pmos_bound - 1e-4)
    assert not outside["nmos"].met and not outside["pmos"].met


def test_sums_need_both_coefficients():
    listed = kit.devices(PAIR, "pair")
    results = measured([0.1, 0.2, 0.3, 0.4])
    found_ = devices.sensitivities(listed, results)
    with pytest.raises(devices.DevicesError, match="coefficient D"):
        devices.sums(found_, {"A": 0.28, "B": 0.11, "C": 0.0046}, results)
    with pytest.raises(devices.DevicesError, match="coefficient A"):
        devices.sums(found_, FIT | {"A": math.nan}, results)


def test_the_chosen_transistor_alone_is_drawn_longer_in_ngspice(tmp_path):
    paths = kit.kit_paths()
    cell = "sky130_fd_sc_hd__dfxtp_1"
    listed = kit.devices(paths.spice, cell)
    copy = devices.netlist(paths.spice, cell, listed, tmp_path)
    shown = [f"show m.xcell.{device.instance.lower()}.m{device.model.lower()} : l" for device in listed[11:14]]
    deck = "\n".join([
        "* drawn lengths of the device copy", f'.lib "{paths.models}" {paths.section}', f'.include "{copy}"',
        "vpwr vpwr 0 1.8", "vgnd vgnd 0 0", "vclk clk 0 0", "vd d 0 0",
        f"xcell clk d vgnd vgnd vpwr vpwr q {cell}",
        ".control", f"alterparam {devices.PARAMETER}=12", "reset", "op", *shown,
        f"alterparam {devices.PARAMETER}={devices.TOGETHER['nmos']}", "reset", "op", *shown,
        f"alterparam {devices.EXCEPT}=12", "reset", "op", *shown, ".endc", ".end", ""])
    (tmp_path / "show.sp").write_text(deck)
    run = subprocess.run(["ngspice", "-b", "-n", "show.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    lengths = [float(value) for value in re.findall(r"^\s+l\s+(\S+)\s*$", run.stdout + run.stderr, re.M)]
    # X11 is a PMOS, X12 and X13 are NMOS
    assert lengths == pytest.approx([0.15e-6, 0.155e-6, 0.15e-6, 0.15e-6, 0.155e-6, 0.155e-6,
                                     0.15e-6, 0.15e-6, 0.155e-6], rel=1e-9)


def test_the_shift_of_a_polarity_together_is_read_beside_the_sum():
    listed = kit.devices(PAIR, "pair")
    results = measured([0.1, 0.2, 0.3, 0.4]) | {("together", "nmos"): found(38.35), ("together", "pmos"): found(38.7)}
    found_ = devices.sums(devices.sensitivities(listed, results), FIT, results)
    assert math.isclose(found_["nmos"].together, 0.35, abs_tol=1e-9) and math.isclose(found_["nmos"].total, 0.4, abs_tol=1e-9)
    assert math.isclose(found_["nmos"].gap, -0.05, abs_tol=1e-9)
    assert math.isclose(found_["pmos"].together, 0.7, abs_tol=1e-9)
    del results[("together", "pmos")]
    with pytest.raises(devices.DevicesError, match="every PMOS drawn longer at once was not measured"):
        devices.sensitivities(listed, results)


def test_interaction_of_each_transistor_by_hand():
    listed = kit.devices(PAIR, "pair")
    results = measured([0.1, 0.2, 0.3, 0.4], interactions=(0.02, -0.01, 0.0, 0.05))
    entries = {entry.device.instance: entry for entry in devices.sensitivities(listed, results)}
    # X3: all PMOS at once 38.6, all but X3 38.6 - 0.4 - 0.05, X3 alone 38.4, so 0.6 - 0.15 - 0.4
    assert math.isclose(entries["X3"].interaction, 0.05, abs_tol=1e-9)
    assert math.isclose(entries["X0"].interaction, 0.02, abs_tol=1e-9)
    assert math.isclose(entries["X1"].interaction, -0.01, abs_tol=1e-9)
    assert [entry.device.instance for entry in devices.interacting(list(entries.values()), "pmos")] == ["X3", "X1"]
    assert [entry.device.instance for entry in devices.interacting(list(entries.values())[::-1], "pmos")] == ["X3", "X1"]


def test_noise_of_the_sum_from_the_scatter_of_the_baseline():
    listed = kit.devices(PAIR, "pair")
    centres = [38.0, 38.002, 37.998, 38.001, 37.999, 38.0, 38.0]
    results = measured([0.1, 0.2, 0.3, 0.4], centres=centres)
    base = devices.baseline(results)
    sigma = math.sqrt(sum((value - 38.0) ** 2 for value in centres) / 6)
    assert math.isclose(base.mean, 38.0, abs_tol=1e-12) and math.isclose(base.spread, 0.004, abs_tol=1e-12)
    assert math.isclose(base.sigma, sigma, rel_tol=1e-9)
    found_ = devices.sums(devices.sensitivities(listed, results), FIT, results)
    # two NMOS: the total holds two single searches and the mean baseline twice
    assert math.isclose(found_["nmos"].noise, sigma * math.sqrt(2 + 4 / 7), rel_tol=1e-9)
    assert math.isclose(found_["nmos"].gap_noise, sigma * math.sqrt(1 + 2 + 1 / 7), rel_tol=1e-9)


def test_the_noise_of_one_search_is_at_least_that_of_its_last_bracket():
    results = measured([0.1, 0.2, 0.3, 0.4])
    assert devices.baseline(results).sigma == pytest.approx(0.001 / math.sqrt(12))


@pytest.mark.parametrize("gap, interacts", [(0.99, False), (1.01, True), (-0.99, False), (-1.01, True)])
def test_a_gap_interacts_only_beyond_three_sigma_of_its_noise(gap, interacts):
    entry = devices.Sum("nmos", 12, total=0.5, expected=0.5, tolerance=0.05, together=0.5 + gap * 0.03, noise=0.01,
                        gap_noise=0.01)
    assert entry.interacts is interacts
