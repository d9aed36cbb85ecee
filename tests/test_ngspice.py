from pathlib import Path

import pytest

from tiskew.arcs import setup_hold
from tiskew.spice import ngspice

CASES = Path(__file__).parent / "cases" / "ngspice"
SETUP = "setup/rise/c50/d50/p2083.33333"
HOLD = "hold/rise/c50/d50/p2083.33333"


def parse(name, keys=(SETUP,)):
    return ngspice.parse((CASES / f"{name}.out").read_text(), list(keys))


def test_result_warning_and_void():
    found = parse("good", (SETUP, HOLD))
    assert found[SETUP].fields["pass_whole"] == "38"
    assert found[SETUP].notes == ["Warning: Eta0 = -0.00131 is negative."]
    assert not found[SETUP].void
    assert found[HOLD].void
    assert any("not positive" in note for note in found[HOLD].notes)


def test_void_gives_no_value():
    found = parse("good", (SETUP, HOLD))
    search = setup_hold.Search("hold", "rise", 50e-12, 50e-12, 2083.33333e-12, -1e-9, 2e-9, 18)
    result = setup_hold.read(search, found[HOLD])
    assert result.status == "void"
    assert result.value != result.value


def test_missing_closing_line_fails():
    with pytest.raises(ngspice.SessionError, match="closing line"):
        parse("missing_end")


def test_unknown_error_fails():
    with pytest.raises(ngspice.SessionError, match="cannot place"):
        parse("unknown_error")


def test_garbled_result_fails():
    with pytest.raises(ngspice.SessionError, match="no number"):
        parse("garbled")


def test_missing_key_fails():
    with pytest.raises(ngspice.SessionError, match="no result"):
        parse("good", (SETUP, HOLD, "setup/fall/c50/d50/p2083.33333"))


def test_result_for_unknown_key_fails():
    with pytest.raises(ngspice.SessionError, match="unknown measurement"):
        parse("good", (SETUP,))


def test_abort_that_the_control_script_does_not_answer_fails_the_session():
    with pytest.raises(ngspice.SessionError, match="line 2: a transient aborted and the control script did not run it"):
        parse("aborted")


def test_answered_abort_keeps_the_retried_result():
    found = parse("aborted_once")[SETUP]
    assert found.aborts == 1 and not found.void
    search = setup_hold.Search("setup", "rise", 50e-12, 50e-12, 2083.33333e-12, 28e-12, 48e-12, 12)
    result = setup_hold.read(search, found)
    assert result.status == "ok" and result.aborts == 1 and result.transients == 6
    assert abs(result.value - 38.2841e-12) < 1e-18


def test_abort_lines_outside_an_abort_fail():
    text = (CASES / "aborted_once.out").read_text().replace("tiskew aborted retry=1\n", "")
    text = text.replace('doAnalyses: TRAN:  Timestep too small; initial timepoint: trouble with node "x"\n', "")
    with pytest.raises(ngspice.SessionError, match="cannot place 'tran simulation"):
        ngspice.parse(text, [SETUP])


def test_fatal_parameter_check_voids_its_point_only():
    # an operating point of pfet_01v8_hvt at -30 nm, as ngspice 45 printed it, and the next point
    found = parse("fatal_op", ("range/pmos/-30", "range/pmos/-20"))
    assert found["range/pmos/-30"].void and not found["range/pmos/-20"].void
    assert any(note.startswith("Fatal: Vsat") for note in found["range/pmos/-30"].notes)
    assert found["range/pmos/-20"].fields["i7"] == "5.68706E-05"


def test_fatal_detail_outside_a_fatal_fails():
    lines = (CASES / "fatal_op.out").read_text().splitlines()
    text = "\n".join(line for line in lines if "Fatal" not in line and "not positive" not in line)
    with pytest.raises(ngspice.SessionError, match="cannot place 'model xdevice7"):
        ngspice.parse(text, ["range/pmos/-30", "range/pmos/-20"])


def test_missing_ngspice_fails(monkeypatch, tmp_path):
    (tmp_path / "empty").mkdir()
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(ngspice.SessionError, match="not on PATH"):
        ngspice.executable()
    with pytest.raises(ngspice.SessionError, match="not on PATH"):
        ngspice.run("* empty\n.end\n", tmp_path / "run", [SETUP])
    assert not (tmp_path / "run" / "session.log").exists()
