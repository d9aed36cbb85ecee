import io
from dataclasses import dataclass

import pytest

from tiskew.spice import jobs, ngspice

DECK = """* tiskew job runner bench
v1 a 0 1
r1 a 0 1k
.control
{lines}
echo "tiskew end"
quit
.endc
.end
"""


@dataclass(frozen=True)
class Item:
    key: str
    value: int


def render(session):
    return DECK.format(lines="\n".join(f'echo "tiskew {item.key} value={item.value}"' for item in session.items))


def read(item, measurement):
    value = int(measurement.fields["value"])
    return value if value else None


def test_every_item_is_read_back_by_its_key_across_sessions(tmp_path):
    items = [Item(f"item{number}", number) for number in range(5)]
    batch = jobs.numbered("bench", items, 2)
    assert [session.name for session in batch] == ["bench-000", "bench-001", "bench-002"]
    log = io.StringIO()
    found = jobs.sessions(batch, render, read, tmp_path, log, valued=lambda result: result is not None)
    assert found == {"item0": None, "item1": 1, "item2": 2, "item3": 3, "item4": 4}
    lines = log.getvalue().splitlines()
    assert len(lines) == 3 and lines[-1].startswith("tiskew: 3 of 3 sessions done, 0 from the cache, "
                                                    "1 searches without a value")


def test_second_run_reads_from_the_cache_exactly(tmp_path):
    batch = jobs.numbered("bench", [Item("one", 1), Item("two", 2)])
    first = jobs.sessions(batch, render, read, tmp_path, io.StringIO(), valued=None)
    log = io.StringIO()
    assert jobs.sessions(batch, render, read, tmp_path, log, valued=None) == first
    assert "1 from the cache" in log.getvalue() and "without a value" not in log.getvalue()


@pytest.mark.parametrize("order", [0, 1])
def test_items_that_share_a_key_fail_before_any_deck_is_run(tmp_path, order):
    items = [Item("same", 1), Item("same", 2)][::1 if order == 0 else -1]
    batch = [jobs.Session("first", items[:1]), jobs.Session("second", items[1:])]
    with pytest.raises(jobs.SharedKeyError, match="more than one search has the key same"):
        jobs.sessions(batch, render, read, tmp_path)
    assert not (tmp_path / "runs").exists()


def test_session_without_a_measurement_of_an_item_fails(tmp_path):
    batch = [jobs.Session("short", [Item("there", 1)])]
    with pytest.raises(ngspice.SessionError, match="no result for there"):
        jobs.sessions(batch, lambda session: DECK.format(lines=""), read, tmp_path)
