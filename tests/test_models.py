import math
from pathlib import Path

import pytest

from tiskew import kit
from tiskew.variation import models

CASES = Path(__file__).parent / "cases" / "models"
NMOS = models.Geometry("sky130_fd_pr__nfet_01v8", 0.42, 0.15)
SPECIAL = models.Geometry("sky130_fd_pr__special_nfet_01v8", 0.36, 0.15)
PMOS = models.Geometry("sky130_fd_pr__pfet_01v8_hvt", 1.0, 0.15)
GRID = (-20, -10, 0, 10, 20)


def test_copy_takes_xl_from_the_offsets(tmp_path):
    library = models.offset_library(CASES / "kit.lib.spice", "tt", tmp_path)
    text = library.read_text()
    assert ".lib tt" in text and ".param tiskew_dl_nmos=0 tiskew_dl_pmos=0" in text and "ss" not in text.split("\n", 1)[1]
    copies = {path.name.split(".")[0]: path.read_text() for path in tmp_path.glob("*.spice") if path != library}
    assert set(copies) == {"devices", "special"}
    assert copies["devices"].count("xl = {tiskew_dl_nmos}") == 2 and copies["devices"].count("xl = {tiskew_dl_pmos}") == 1
    assert "xl = {tiskew_dl_nmos}" in copies["special"]
    # a file with no offset model is included from the kit as it is
    assert f'"{(CASES / "other.spice").resolve()}"' in text


@pytest.mark.parametrize("name, words", [("no_xl", "2 model bins and 1 xl"), ("set_xl", "sets xl = 2e-9"),
                                         ("no_special", "defines no sky130_fd_pr__special_nfet_01v8")])
def test_copy_fails_where_an_offset_cannot_be_placed(tmp_path, name, words):
    with pytest.raises(models.ModelError, match=words):
        models.offset_library(CASES / f"{name}.lib.spice", "tt", tmp_path)


def test_copy_of_a_missing_section_fails(tmp_path):
    with pytest.raises(models.ModelError, match="0 sections named ff"):
        models.offset_library(CASES / "kit.lib.spice", "ff", tmp_path)


def test_geometries_are_distinct_and_checked():
    devices = [kit.Device("X1", "sky130_fd_pr__nfet_01v8", 0.42, 0.15), kit.Device("X2", "sky130_fd_pr__nfet_01v8", 0.42, 0.15),
               kit.Device("X3", "sky130_fd_pr__pfet_01v8_hvt", 1.0, 0.15)]
    assert models.geometries(devices) == [NMOS, PMOS]


@pytest.mark.parametrize("width", [None, math.nan, 0.0])
def test_geometry_without_a_width_fails(width):
    with pytest.raises(models.ModelError, match="width"):
        models.geometries([kit.Device("X1", "sky130_fd_pr__nfet_01v8", width, 0.15)])


def test_unknown_device_fails():
    with pytest.raises(models.ModelError, match="none of the offset models"):
        models.geometries([kit.Device("X1", "sky130_fd_pr__nfet_g5v0d10v5", 0.42, 0.5)])


def test_netlist_card_without_a_width_fails(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(".subckt cell A Y VGND VNB VPB VPWR\nX0 Y A VGND VNB sky130_fd_pr__nfet_01v8 l=150000u\n.ends\n")
    with pytest.raises(kit.KitError, match="no model, width or length"):
        kit.devices(netlist, "cell")


def rising(values):
    """Currents of the three geometries at each offset of GRID."""
    return {offset: list(row) for offset, row in zip(GRID, values)}


NOMINAL = [300e-6, 190e-6, 130e-6]
GOOD = rising([[330e-6, 200e-6, 139e-6], [315e-6, 195e-6, 134e-6], NOMINAL, [290e-6, 185e-6, 128e-6],
               [281e-6, 180e-6, 126e-6]])


def test_interval_of_monotonic_currents():
    geometries = [NMOS, SPECIAL, PMOS]
    assert (models.valid_interval("nmos", geometries, GOOD, GRID).low, models.valid_interval("nmos", geometries, GOOD, GRID).high) == (-20, 20)


@pytest.mark.parametrize("order", [(NMOS, SPECIAL), (SPECIAL, NMOS)])
def test_flat_step_just_past_the_limit_ends_the_interval(order):
    geometries = [*order, PMOS]
    results = {offset: list(row) for offset, row in GOOD.items()}
    # the special nfet's current stops rising at -10 nm in whichever place it stands
    place = geometries.index(SPECIAL)
    results[-10][place] = results[0][place]
    interval = models.valid_interval("nmos", geometries, results, GRID)
    assert (interval.low, interval.high) == (0, 20)
    assert "special_nfet_01v8 W 0.36 µm does not rise" in interval.outside[-10]
    # just inside: a rise of one part in a million keeps the step
    results[-10][place] = results[0][place] * (1 + 1e-6)
    assert models.valid_interval("nmos", geometries, results, GRID).low == -20


def test_lengthening_that_raises_the_current_ends_the_interval():
    results = {offset: list(row) for offset, row in GOOD.items()}
    results[20][2] = results[10][2] * 1.01
    interval = models.valid_interval("pmos", [NMOS, SPECIAL, PMOS], results, GRID)
    assert (interval.low, interval.high) == (-20, 10)
    assert "does not fall as the channel lengthens" in interval.outside[20]


def test_fatal_point_and_beyond_are_outside():
    results = {offset: list(row) for offset, row in GOOD.items()}
    results[-10] = "Fatal: Vsat at current temperature = -3e4 is not positive."
    interval = models.valid_interval("pmos", [NMOS, SPECIAL, PMOS], results, GRID)
    assert interval.low == 0 and interval.outside[-10].startswith("ngspice stops")
    assert interval.outside[-20] == "beyond -10 nm"


def test_nominal_without_currents_fails():
    results = dict(GOOD) | {0: "no operating point"}
    with pytest.raises(models.ModelError, match="nominal"):
        models.valid_interval("nmos", [NMOS, SPECIAL, PMOS], results, GRID)


def test_missing_offset_or_current_fails():
    results = {offset: row for offset, row in GOOD.items() if offset != 10}
    with pytest.raises(models.ModelError, match=r"\+10 nm"):
        models.valid_interval("nmos", [NMOS, SPECIAL, PMOS], results, GRID)
    results = {offset: list(row) for offset, row in GOOD.items()}
    results[10][0] = math.nan
    with pytest.raises(models.ModelError, match="no current"):
        models.valid_interval("nmos", [NMOS, SPECIAL, PMOS], results, GRID)
