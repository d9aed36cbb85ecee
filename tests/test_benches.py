import csv
import dataclasses
from pathlib import Path

import pytest

from tiskew import benches, kit
from tiskew.benches import Bench, BenchError, Delay, Pulse, next_state, read

CASES = Path(__file__).parent / "cases" / "benches"
CELLS = ("sky130_fd_sc_hd__dfxtp_1", "sky130_fd_sc_hd__dfrtp_4", "sky130_fd_sc_hd__sdfxtp_1",
         "sky130_fd_sc_hd__edfxtp_1", "sky130_fd_sc_hd__dlxtn_1", "sky130_fd_sc_hd__dlclkp_4")
DFF = "sky130_fd_sc_hd__dfxtp_1"
CLEAR = "sky130_fd_sc_hd__dfrtp_4"
GATE = "sky130_fd_sc_hd__dlclkp_4"


def _rows(name):
    with open(CASES / name, newline="") as handle:
        return list(csv.DictReader(line for line in handle if not line.startswith("#")))


def _levels(text):
    return tuple((pin, int(level)) for pin, level in (item.split("=") for item in text.split()))


def _storage(cell, group=None, arguments=None, **changes):
    """The cell with its last storage group changed, and an attribute given as None left out."""
    old_group, old_arguments, attributes = cell.storage[-1]
    attributes = {key: value for key, value in (attributes | changes).items() if value is not None}
    entry = (group or old_group, arguments or old_arguments, attributes)
    return dataclasses.replace(cell, storage=cell.storage[:-1] + (entry,))


@pytest.fixture(scope="module")
def kit_cells():
    paths = kit.kit_paths()
    return {name: (kit.read_cell(paths.liberty, name), kit.subcircuit(paths.spice, name))
            for name in CELLS + ("sky130_fd_sc_hd__inv_1",)}


@pytest.fixture(scope="module")
def cell_benches(kit_cells):
    return {name: read(*kit_cells[name]) for name in CELLS}


# the six cells

def test_dfxtp_d_bench_unchanged(kit_cells, cell_benches):
    [constraint] = cell_benches[DFF].constraints
    assert constraint.states == (Bench(DFF, kit_cells[DFF][1], "CLK", "D", "Q"),)


def test_states_against_table(cell_benches):
    found = [(bench.cell, state.pin, state.related, state.edge, constraint.timing_types, constraint.tables,
              state.side, state.store, state.inverted, state.kept)
             for bench in cell_benches.values() for constraint in bench.constraints for state in constraint.states]
    expected = [(row["cell"], row["pin"], row["related"], row["edge"], tuple(row["timing_types"].split()),
                 tuple(row["tables"].split()), _levels(row["side"]), _levels(row["store"]), row["inverted"] == "1",
                 tuple(row["kept"].split())) for row in _rows("states.csv")]
    assert found == expected


def test_cells_against_table(cell_benches):
    for row in _rows("cells.csv"):
        bench = cell_benches[row["cell"]]
        assert (bench.kind, bench.output, bench.store_edge) == (row["kind"], row["output"], row["store_edge"] == "1")
        assert set(bench.delays) == {Delay(*item.split()) for item in row["delays"].split(";")}
        assert set(bench.pulses) == {Pulse(item.split()[0], tuple(item.split()[1:])) for item in row["pulses"].split(";")}


def test_next_state_at_store_and_active_edges(cell_benches):
    checked = 0
    for bench in cell_benches.values():
        for state in (state for constraint in bench.constraints for state in constraint.states):
            for first in ("rise", "fall"):
                pulse = int(first == "rise")
                after = pulse ^ state.inverted
                start = after if first in state.kept else 1 - after
                before = dict(state.side) | {state.pin: 1 - pulse}
                during = dict(state.side) | {state.pin: pulse}
                where = f"{bench.cell} {state.pin} {state.side} {first}"

                # store edge, from either level
                for prior in (0, 1):
                    if bench.store_edge:
                        assert next_state(bench, before | dict(state.store), prior) == start, where
                    else:
                        assert next_state(bench, before, prior, edge=False) == start, where
                assert next_state(bench, before, start, edge=False) == start, where

                # active edge, with the pulse and with the pulse missed
                assert next_state(bench, during, start) == after, where
                assert next_state(bench, before, start) == 1 - after, where
                checked += 1
    assert checked == 2 * 14


def test_stored_level_must_last_until_the_pulse(kit_cells):
    model, _ = benches._model(kit_cells[CLEAR][0])
    assert benches._outcome(model, "RESET_B", {"D": 1}, {}) is None
    assert benches._outcome(model, "RESET_B", {"D": 1}, {"D": 0}) == (False, ("fall",))

    # the open latch takes D = 1 again before RESET_B falls, so nothing is left to keep
    paths = kit.kit_paths()
    latch, _ = benches._model(kit.read_cell(paths.liberty, "sky130_fd_sc_hd__dlrtp_1"))
    assert benches._outcome(latch, "RESET_B", {"D": 1}, {"D": 0}) is None


def test_next_state_needs_every_side_level(cell_benches):
    with pytest.raises(BenchError, match=f"{CLEAR}: no level given for RESET_B"):
        next_state(cell_benches[CLEAR], {"D": 1}, 0)


# function reader

@pytest.mark.parametrize("text, levels, expected", [
    ("A | B & C", (1, 0, 0), 1),
    ("A | B & C", (0, 1, 0), 0),
    ("(A | B) & C", (1, 0, 0), 0),
    ("A ^ B & C", (1, 1, 0), 0),
    ("A & B ^ C", (1, 1, 0), 1),
    ("A B + C", (1, 1, 0), 1),
    ("A B + C", (1, 0, 0), 0),
    ("A !B", (1, 0, 0), 1),
    ("A' * B", (0, 1, 0), 1),
    ("!(A + B)'", (0, 1, 0), 1),
    ("A ^ 1", (1, 0, 0), 0),
    ("0 | C", (0, 0, 1), 1),
])
def test_function_reader(text, levels, expected):
    function = benches._function("cell", "function", text, ("A", "B", "C"))
    assert function(dict(zip("ABC", levels))) == expected


# missing and garbled input

def test_cell_without_storage(kit_cells):
    with pytest.raises(BenchError, match="sky130_fd_sc_hd__inv_1: no ff, latch or statetable"):
        read(*kit_cells["sky130_fd_sc_hd__inv_1"])


@pytest.mark.parametrize("name, changes, message", [
    (DFF, dict(next_state="(D & CLK"), r"cannot read next_state '\(D & CLK', a parenthesis"),
    (DFF, dict(next_state="D &"), r"cannot read next_state 'D &', it ends"),
    (DFF, dict(next_state="D $ CLK"), r"cannot read next_state 'D \$ CLK', '\$' is not"),
    (DFF, dict(next_state="D EN"), r"cannot read next_state 'D EN', EN is neither"),
    (DFF, dict(next_state=""), r"cannot read next_state '', it is empty"),
    (DFF, dict(next_state=None), r"the ff group has no next_state"),
    (DFF, dict(clocked_on="CLK & D"), r"clocked_on 'CLK & D' is not a single pin"),
    (DFF, dict(clocked_on="CLK & !CLK"), r"clocked_on 'CLK & !CLK' does not depend on CLK"),
    (DFF, dict(arguments=("IQ",)), r"the ff group names 1 states"),
    (DFF, dict(group="ff_bank"), r"storage ff_bank is not one ff, latch or clock-gate statetable"),
    (CLEAR, dict(clear_preset_var1="X", preset="!RESET_B"), r"clear_preset_var1 is 'X', not L or H"),
    (CLEAR, dict(clear=None), r"the function gives nothing where the kit's Liberty states recovery_rising of RESET_B"),
    (GATE, dict(arguments=("CLK GATE", "M0 M1")), r"cannot read the statetable .* 2 internal nodes"),
    (GATE, dict(arguments=("CLK EN", "M0")), r"statetable input EN is not an input pin"),
    (GATE, dict(table="L L : - : L,L H : - ,H - : - : N"), r"cannot read the statetable 'L L : - : L,L H : - ,H - : - : N'"),
    (GATE, dict(table="L L : - : L,L H : - : H,R - : - : N"), r"cannot read the statetable .*value other than"),
    (GATE, dict(table="L L : - : L,L H : - : H"), r"no statetable row covers CLK=1 GATE=0"),
    (GATE, dict(table="L L : - : L,L H : - : H,H - : - : N,H H : - : L"), r"statetable rows disagree at CLK=1 GATE=1"),
    (GATE, dict(table="L L : - : L,L H : - : H,H - : L : H,H - : H : L"), r"the statetable has 0 inputs that hold"),
])
def test_garbled_storage(kit_cells, name, changes, message):
    cell, ports = kit_cells[name]
    with pytest.raises(BenchError, match=f"{name}: {message}"):
        read(_storage(cell, **changes), ports)


def test_statetable_that_never_settles(kit_cells):
    cell, ports = kit_cells[GATE]
    model, _ = benches._model(cell)
    # a table this garbled has no clock either, so read would stop before it ever settles
    flipping = (((1,), (0, 1)), (0,), 1), (((1,), (0, 1)), (1,), 0)
    oscillating = dataclasses.replace(model.table, rows=model.table.rows[:2] + flipping)
    with pytest.raises(BenchError, match=f"{GATE}: the statetable never settles at CLK=1 GATE=0"):
        dataclasses.replace(model, table=oscillating).settle({"CLK": 1, "GATE": 0}, 0)


def test_clear_and_preset_together(kit_cells, cell_benches):
    cell, ports = kit_cells[CLEAR]
    with pytest.raises(BenchError, match=f"{CLEAR}: clear and preset are asserted together"):
        read(_storage(cell, preset="!RESET_B"), ports)
    low = read(_storage(cell, preset="!RESET_B", clear_preset_var1="L"), ports)
    assert low.constraints == cell_benches[CLEAR].constraints


def test_kit_arcs_that_the_function_does_not_give(kit_cells):
    cell, ports = kit_cells[CLEAR]
    arcs = tuple(arc for arc in cell.arcs if arc.timing_type != "removal_rising")
    with pytest.raises(BenchError, match=f"{CLEAR}: the function gives removal_rising of RESET_B against CLK "
                                         r"\(rise_constraint\) where the kit's Liberty states nothing"):
        read(dataclasses.replace(cell, arcs=arcs), ports)


def test_missing_port(kit_cells):
    cell, ports = kit_cells[CLEAR]
    with pytest.raises(BenchError, match=f"{CLEAR}: the subcircuit has no port RESET_B"):
        read(cell, tuple(port for port in ports if port != "RESET_B"))


def test_output_that_ignores_the_state(kit_cells):
    cell, ports = kit_cells[DFF]
    pins = tuple(dataclasses.replace(pin, function="D") if pin.name == "Q" else pin for pin in cell.pins)
    with pytest.raises(BenchError, match=f"{DFF}: no output follows the stored state"):
        read(dataclasses.replace(cell, pins=pins), ports)


def test_statetable_outside_a_clock_gate(kit_cells):
    cell, ports = kit_cells[GATE]
    storage = tuple(entry for entry in cell.storage if entry[0] != "clock_gating_integrated_cell")
    with pytest.raises(BenchError, match=f"{GATE}: a statetable is read only as the latch of a clock gate"):
        read(dataclasses.replace(cell, storage=storage), ports)


@pytest.mark.parametrize("name, missing", [
    ("sky130_fd_sc_hd__dfrtp_4", "RESET_B recovery_rising and removal_rising, RESET_B to Q clear"),
    ("sky130_fd_sc_hd__sdfxtp_1", "3 setup and hold pins, D in 2 side states, SCD in 2 side states, "
                                  "SCE in 2 side states"),
    ("sky130_fd_sc_hd__edfxtp_1", "2 setup and hold pins, DE in 2 side states, DE with a store state of its own, "
                                  "DE kept-level pulses"),
    ("sky130_fd_sc_hd__dlxtn_1", "a latch, D to Q combinational, GATE_N to Q falling_edge"),
    ("sky130_fd_sc_hd__dlclkp_4", "a clock gate, GATE kept-level pulses, CLK to GCLK combinational"),
])
def test_arcs_not_measured_yet_fail_with_the_cell(name, missing):
    with pytest.raises(benches.BenchError) as raised:
        benches.measured(benches.prepare(name))
    assert str(raised.value) == f"{name}: not measured yet: {missing}"


def test_dfxtp_is_measured():
    setup = benches.prepare("sky130_fd_sc_hd__dfxtp_1")
    assert benches.measured(setup) == benches.Bench(setup.cell.name, setup.ports, "CLK", "D", "Q")
