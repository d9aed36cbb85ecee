import re
from pathlib import Path

import pytest

from tiskew.spice import jobs

PENDING = Path(__file__).parent.parent / "signoff" / "pending"
# accuracy gates fail CI when missed and are never parked on the list
GATES = re.compile(r"(^|:)(reference|arcs|kit-median|unseen-points|timed-paths|opensta-paths|paths|constraint-interpolation)(:|$)")


def rows():
    found = []
    for line in PENDING.read_text().splitlines():
        if line.strip() and not line.lstrip().startswith("#"):
            key, _, reason = line.strip().partition(" ")
            found.append((key, reason.strip()))
    return found


def test_every_row_has_a_reason():
    for key, reason in rows():
        assert reason, f"{key} has no reason"


def test_no_accuracy_gate_is_listed():
    listed = [key for key, _ in rows() if GATES.search(key)]
    assert listed == []


def test_gate_pattern_catches_a_listed_gate():
    assert GATES.search("tiskew:reference:tt/plain")
    assert GATES.search("spec:unseen-points")
    assert GATES.search("spec:stage:opensta-paths")
    assert GATES.search("spec:paths:loaded/capture/D")
    assert not GATES.search("spec:stage:fit")


def test_workers_from_environment(monkeypatch):
    monkeypatch.setenv("TISKEW_JOBS", "3")
    assert jobs.workers() == 3
    monkeypatch.setenv("TISKEW_JOBS", "0")
    with pytest.raises(ValueError):
        jobs.workers()


def test_one_worker_from_environment(monkeypatch):
    monkeypatch.setenv("TISKEW_JOBS", "1")
    assert jobs.workers() == 1


@pytest.mark.parametrize("text", ["three", "2.5"])
def test_workers_not_a_whole_number_fail(monkeypatch, text):
    monkeypatch.setenv("TISKEW_JOBS", text)
    with pytest.raises(ValueError):
        jobs.workers()


def test_chunks_do_not_depend_on_workers(monkeypatch):
    items = list(range(19))
    monkeypatch.setenv("TISKEW_JOBS", "2")
    two = jobs.chunks(items)
    monkeypatch.setenv("TISKEW_JOBS", "8")
    assert jobs.chunks(items) == two and [len(chunk) for chunk in two] == [8, 8, 3]
