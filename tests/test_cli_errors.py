import json
import os
import subprocess
import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

from tiskew import arcs, benches, cli, kit
from tiskew.arcs import CharacteriseError, pulse_width, setup_hold
from tiskew.spice.cache import CacheError
from tiskew.spice.deck import DeckError
from tiskew.spice.ngspice import SessionError
from tiskew.verify import mapping, paths

ROOT = Path(__file__).resolve().parents[1]
KIT_LIBRARY = "sky130_fd_sc_hd__tt_025C_1v80.lib"
CELL = "sky130_fd_sc_hd__dfxtp_1"
SETUP = SimpleNamespace(cell=SimpleNamespace(name="cell"))
BENCH = SimpleNamespace(pin="D", related="CLK")
GRID = {"pins": {"D": {"related_pin_transition": [0.01, 0.5, 1.5], "constrained_pin_transition": [0.01, 1.5],
                       "seeds_ns": {"setup/rise": [[0.03, 0.04], [0.02, 0.05], [0.01, 0.06]]}}},
        "pulse_widths": {"CLK": {"related_pin_transition": [0.01, 0.5, 1.5]}}}


@pytest.fixture
def ngspice(tmp_path):
    """A stand-in ngspice first on PATH that leaves a mark when it is started."""
    folder = tmp_path / "bin"
    folder.mkdir()
    script = folder / "ngspice"
    script.write_text(f"#!/bin/sh\necho started >> {tmp_path / 'ngspice.started'}\nexit 1\n")
    script.chmod(0o755)
    return SimpleNamespace(path=f"{folder}{os.pathsep}{os.environ['PATH']}", started=tmp_path / "ngspice.started")


def tiskew(arguments, ngspice, pdk_root=None, unset=False):
    environment = dict(os.environ, PATH=ngspice.path, PYTHONPATH=str(ROOT))
    if unset:
        environment.pop("PDK_ROOT", None)
    elif pdk_root is not None:
        environment["PDK_ROOT"] = str(pdk_root)
    return subprocess.run([sys.executable, "-m", "tiskew", *arguments], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=300)


def one_line(done):
    lines = done.stderr.splitlines()
    assert done.returncode != 0 and done.stdout == "", done.stdout + done.stderr
    assert len(lines) == 1 and lines[0].startswith("tiskew: "), done.stderr
    return lines[0]


def write_grid(folder, record):
    path = folder / "cell.json"
    path.write_text(record if isinstance(record, str) else json.dumps(record))
    return path


# command line

def test_unknown_cell_names_the_cell_and_the_kit_file(tmp_path, ngspice):
    done = tiskew(["characterise", "sky130_fd_sc_hd__nocell_1", "--build", str(tmp_path / "build")], ngspice)
    line = one_line(done)
    assert "sky130_fd_sc_hd__nocell_1" in line and KIT_LIBRARY in line
    assert not ngspice.started.exists()


def test_cell_not_measured_yet_stops_the_run_before_any_session(tmp_path, ngspice):
    done = tiskew(["characterise", CELL, "sky130_fd_sc_hd__dlxtn_1", "--build", str(tmp_path / "build")], ngspice)
    assert one_line(done) == ("tiskew: sky130_fd_sc_hd__dlxtn_1: not measured yet: a latch, D to Q combinational, "
                              "GATE_N to Q falling_edge")
    assert not ngspice.started.exists() and not (tmp_path / "build" / "lib").exists()


def test_cell_without_sequential_function_fails_before_ngspice(tmp_path, ngspice):
    done = tiskew(["characterise", "sky130_fd_sc_hd__inv_1", "--build", str(tmp_path / "build")], ngspice)
    line = one_line(done)
    assert "sky130_fd_sc_hd__inv_1" in line and "no sequential function" in line
    assert not ngspice.started.exists()


def test_unset_pdk_root_is_named(tmp_path, ngspice):
    done = tiskew(["characterise", CELL, "--build", str(tmp_path / "build")], ngspice, unset=True)
    assert "PDK_ROOT" in one_line(done)
    assert not ngspice.started.exists()


def test_pdk_root_without_sky130a_is_named(tmp_path, ngspice):
    pdk_root = tmp_path / "pdk"
    (pdk_root / "nokit").mkdir(parents=True)
    done = tiskew(["characterise", CELL, "--build", str(tmp_path / "build")], ngspice, pdk_root)
    line = one_line(done)
    assert str(pdk_root / "sky130A") in line
    assert not ngspice.started.exists()


def test_grid_without_data_axis_fails_before_ngspice(tmp_path, ngspice, monkeypatch, capsys):
    grids = tmp_path / "grids"
    grids.mkdir()
    (grids / f"{CELL}.json").write_text(json.dumps({"pins": {"D": {"related_pin_transition": [0.01, 0.5, 1.5]}}}))
    monkeypatch.setattr(arcs, "GRIDS", grids)
    monkeypatch.setenv("PATH", ngspice.path)
    status = cli.main(["searches", CELL, "--build", str(tmp_path / "build"), "--report", str(tmp_path / "searches.md")])
    captured = capsys.readouterr()
    assert status == 1 and captured.out == ""
    assert captured.err.splitlines() == [f"tiskew: {grids / CELL}.json: pins.D.constrained_pin_transition is missing"]
    assert not ngspice.started.exists()


def test_missing_pending_list_ends_in_one_line(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    monkeypatch.setattr(cli.mapping, "sta_after_kit", lambda *arguments: [])
    monkeypatch.setattr(cli.mapping, "yosys_after_kit", lambda *arguments: [])
    assert cli.main(["read", "--library", "written.lib"]) == 1
    assert capsys.readouterr().err == "tiskew: signoff/pending is missing\n"


@pytest.mark.parametrize("error", [kit.KitError, CharacteriseError, DeckError, benches.BenchError, SessionError,
                                   CacheError, FileNotFoundError, paths.PathError, mapping.MappingError])
def test_own_errors_end_in_one_line(error, monkeypatch, capsys):
    def run(arguments):
        raise error(f"{arguments.library}: first\nsecond")

    monkeypatch.setattr(cli, "run_senses", run)
    assert cli.main(["senses", "written.lib"]) == 1
    assert capsys.readouterr().err == "tiskew: written.lib: first second\n"


def test_other_errors_are_not_caught(monkeypatch):
    def run(arguments):
        raise ValueError("a bug")

    monkeypatch.setattr(cli, "run_senses", run)
    with pytest.raises(ValueError):
        cli.main(["senses", "written.lib"])


# grid reader

def test_committed_grid_reads():
    record = arcs.read_grid(CELL)
    assert record["pins"]["D"]["related_pin_transition"][0] == 0.01
    assert record["pulse_widths"]["CLK"]["related_pin_transition"][-1] == 1.5


def test_no_grid_file_reads_as_none(tmp_path):
    assert arcs.read_grid("cell", tmp_path) is None


def test_good_grid_gives_its_axes_and_seeds(tmp_path):
    write_grid(tmp_path, GRID)
    assert setup_hold.grid_axes(SETUP, BENCH, tmp_path) == ([0.01, 0.5, 1.5], [0.01, 1.5])
    assert setup_hold.grid_seeds(SETUP, BENCH, tmp_path)("setup", "rise", 0.5, 1.5) == pytest.approx(0.05)
    assert pulse_width.pulse_axis(SETUP, BENCH, tmp_path) == [0.01, 0.5, 1.5]


def test_unreadable_json_names_the_file(tmp_path):
    path = write_grid(tmp_path, '{"pins": {"D": ')
    for read in (setup_hold.grid_axes, setup_hold.grid_seeds, pulse_width.pulse_axis):
        with pytest.raises(CharacteriseError, match=f"{path}: not readable as JSON"):
            read(SETUP, BENCH, tmp_path)


@pytest.mark.parametrize("read", [setup_hold.grid_axes, setup_hold.grid_seeds])
def test_missing_data_axis_names_the_field(tmp_path, read):
    record = json.loads(json.dumps(GRID))
    del record["pins"]["D"]["constrained_pin_transition"]
    path = write_grid(tmp_path, record)
    with pytest.raises(CharacteriseError, match=f"{path}: pins.D.constrained_pin_transition is missing"):
        read(SETUP, BENCH, tmp_path)


def test_missing_pulse_axis_names_the_field(tmp_path):
    record = json.loads(json.dumps(GRID))
    record["pulse_widths"]["CLK"] = {"widths_ns": {}}
    path = write_grid(tmp_path, record)
    with pytest.raises(CharacteriseError, match=f"{path}: pulse_widths.CLK.related_pin_transition is missing"):
        pulse_width.pulse_axis(SETUP, BENCH, tmp_path)


def test_repeated_slew_fails_and_the_next_one_up_reads(tmp_path):
    record = json.loads(json.dumps(GRID))
    record["pins"]["D"]["constrained_pin_transition"] = [0.01, 0.01]
    path = write_grid(tmp_path, record)
    message = f"{path}: pins.D.constrained_pin_transition does not strictly increase \\(0.01 then 0.01\\)"
    with pytest.raises(CharacteriseError, match=message):
        setup_hold.grid_axes(SETUP, BENCH, tmp_path)

    record["pins"]["D"]["constrained_pin_transition"] = [0.01, 0.010001]
    write_grid(tmp_path, record)
    assert setup_hold.grid_axes(SETUP, BENCH, tmp_path)[1] == [0.01, 0.010001]


def test_text_in_an_axis_fails(tmp_path):
    record = json.loads(json.dumps(GRID))
    record["pulse_widths"]["CLK"]["related_pin_transition"] = [0.01, "0.5", 1.5]
    write_grid(tmp_path, record)
    with pytest.raises(CharacteriseError, match="pulse_widths.CLK.related_pin_transition is"):
        pulse_width.pulse_axis(SETUP, BENCH, tmp_path)


@pytest.mark.parametrize("rows", [[[0.03, 0.04], [0.02, 0.05]], [[0.03, 0.04], [0.02, 0.05], [0.01]]])
def test_seeds_short_of_the_axes_fail(tmp_path, rows):
    record = json.loads(json.dumps(GRID))
    record["pins"]["D"]["seeds_ns"]["setup/rise"] = rows
    path = write_grid(tmp_path, record)
    with pytest.raises(CharacteriseError, match=f"{path}: pins.D.seeds_ns.setup/rise is not 3 rows of 2 numbers"):
        setup_hold.grid_seeds(SETUP, BENCH, tmp_path)


def test_pins_that_are_not_an_object_fail(tmp_path):
    path = write_grid(tmp_path, {"pins": [GRID["pins"]["D"]]})
    with pytest.raises(CharacteriseError, match=f"{path}: pins is not a JSON object"):
        setup_hold.grid_axes(SETUP, BENCH, tmp_path)
