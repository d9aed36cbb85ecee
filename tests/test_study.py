import io
import math
import string
from dataclasses import dataclass, field
from pathlib import Path

import pytest

from tiskew import study
from tiskew.arcs import setup_hold
from tiskew.search import Found
from tiskew.spice import jobs

PS = 1e-12
UNIT = 1e-9
BENCH = Path(__file__).parent / "cases" / "search" / "toy.sp"


@dataclass
class Run:
    measured: dict
    history: list = field(default_factory=list)


def found(value_ps, transients, status="ok"):
    search = setup_hold.Search("setup", "rise", 50 * PS, 50 * PS)
    return Found(search, value=value_ps * PS if status == "ok" else math.nan, status=status,
                         transients=transients)


def runs(first_values, second_values, first_counts=(14, 14), second_counts=(5, 9), seconds=(100.0, 40.0)):
    keys = [("setup", "rise", 50 * PS, 50 * PS), ("hold", "fall", 0.5e-9, 1.5e-9)]
    made = {}
    for method, values, counts, elapsed in zip(study.METHODS, (first_values, second_values),
                                               (first_counts, second_counts), seconds):
        measured = {key: found(value, count) for key, value, count in zip(keys, values, counts)}
        made[method] = (Run(measured, list(measured.values())), elapsed)
    return made


def test_summary_counts_both_searches():
    figures = study.summary(runs((38.27, -25.9), (38.28, -25.9)), UNIT)
    bisection, illinois = (figures["methods"][method] for method in study.METHODS)
    assert (bisection["mean"], bisection["worst"], bisection["transients"]) == (14, 14, 28)
    assert (illinois["mean"], illinois["worst"], illinois["transients"]) == (7, 9, 14)
    assert figures["difference_ps"] == pytest.approx(0.01) and figures["beyond"] == []


def test_entries_past_the_convergence_bound_are_listed():
    figures = study.summary(runs((38.27, -25.90), (38.3201, -25.95)), UNIT)
    assert [key[0] for _, key in figures["beyond"]] == ["setup"]
    assert "Entries further apart than the convergence bound of 0.05 ps: 1 of 2." in study.render(
        figures, "cell", "D", "tiskew searches cell", "commit abc")


@pytest.mark.parametrize("order", [0, 1])
def test_largest_difference_is_found_in_either_order(order):
    first, second = [(38.27, -25.90), (38.30, -25.93)], [(38.28, -25.90), (38.27, -26.00)]
    figures = study.summary(runs(first[order], second[order]), UNIT)
    expected = [(0.01, "setup"), (0.07, "hold")][order]
    assert figures["difference_ps"] == pytest.approx(expected[0])
    assert figures["difference_at"][0] == expected[1]


def test_entry_without_a_value_is_listed_and_not_compared():
    made = runs((38.27, -25.9), (38.28, -25.9))
    operating = made["illinois"][0]
    key = next(iter(operating.measured))
    operating.measured[key] = found(0, 9, "not converged")
    figures = study.summary(made, UNIT)
    assert figures["compared"] == 1 and len(figures["methods"]["illinois"]["without_value"]) == 1
    assert "gave no value" in study.render(figures, "cell", "D", "tiskew searches cell", "commit abc")


def test_missing_transient_count_fails():
    made = runs((38.27, -25.9), (38.28, -25.9), second_counts=(5, 0))
    with pytest.raises(ValueError, match="without a transient count"):
        study.summary(made, UNIT)


def test_different_entries_fail():
    made = runs((38.27, -25.9), (38.28, -25.9))
    made["illinois"][0].measured.popitem()
    with pytest.raises(ValueError, match="different entries"):
        study.summary(made, UNIT)


def test_progress_line_counts_searches_without_a_value(tmp_path):
    lines = ['echo "tiskew first begin=1"', 'echo "tiskew first void=1"', 'echo "tiskew second begin=1"',
             'echo "tiskew second pass=1"']
    deck = string.Template(BENCH.read_text()).substitute(measurements="\n".join(lines))
    log = io.StringIO()
    results = jobs.run([jobs.Job("only", deck, ["first", "second"])], tmp_path, log,
                       lambda number, result: sum(1 for value in result.values() if value.void))
    assert results[0]["first"].void and not results[0]["second"].void
    assert "1 of 1 sessions done, 0 from the cache, 1 searches without a value" in log.getvalue()
