"""Switching sequence and the model's gradient term."""

import math

import numpy as np
import pytest

from soard import model, nodesets, sequence

from test_model import make_blocks


@pytest.fixture(scope="module")
def positions():
    return sequence.cell_elements()


def test_committed_order_is_the_generators():
    assert sequence.main(["--check"]) == 0


def test_placement_gives_every_cell_its_elements(positions):
    counts = [len(positions[cell]) for cell in range(sequence.CELLS)]
    assert counts == [8] * 31 + [1, 1, 1, 2, 4]
    assert len(positions["ref"]) == 3


def test_row_column_order_bows_with_a_linear_gradient(positions):
    errors = sequence.gradient_errors(positions)
    linear, symmetric = sequence.inl_per_gradient(errors, np.array([sequence.row_column_order()]))
    # the estimate from the cells' centroids in the plan
    assert linear[0] == pytest.approx(2.9, abs=0.1)


def test_chosen_order_beats_row_column_four_times(positions):
    errors = sequence.gradient_errors(positions)
    order = sequence.read_order()
    low = sequence.inl_per_gradient(errors, np.array([sequence.row_column_order()]))
    high = sequence.inl_per_gradient(errors, np.array([order]))
    assert low[0][0] / high[0][0] >= 4
    assert low[1][0] / high[1][0] >= 1


def test_order_file_refuses_a_cell_named_twice(tmp_path):
    order = sequence.read_order()
    order[5] = order[6]
    path = tmp_path / "order.txt"
    path.write_text(sequence.order_text(order))
    with pytest.raises(sequence.SequenceError, match="once"):
        sequence.read_order(path)


def test_sequence_states_follow_the_order():
    order = sequence.read_order()
    for code in (0, 32, 33, 500, 1023):
        states = nodesets.code_states(code, order)
        on = {cell for cell in range(31) if states[cell]}
        assert on == set(order[:code >> 5])
        assert [states[31 + bit] for bit in range(5)] == [bool((code >> bit) & 1) for bit in range(5)]


def test_no_gradient_leaves_the_currents(positions):
    cells = model.fit_cells(make_blocks())
    moved = model.with_gradient(cells, positions, model.Gradient())
    assert np.array_equal(moved.current, cells.current)


def test_linear_gradient_follows_the_element_positions(positions):
    cells = model.fit_cells(make_blocks())
    factors = model.gradient_factors(positions, model.Gradient(linear=1.0, angle=90.0))
    # cell 0 fills the left half of the top row, cell 30 the left half of row 15
    top = np.mean(positions[0][:, 1])
    assert factors[0] == pytest.approx(1 + 0.01 * top / 100)
    assert factors[0] > 1 > factors[30]
    assert model.gradient_factors(positions, model.Gradient(linear=1.0, angle=0.0))[0] < 1


def test_threshold_shift_moves_current_by_gm(positions):
    cells = model.fit_cells(make_blocks())
    moved = model.threshold_shift(cells, positions, 1e-3, 90.0)
    y = np.mean(positions[0][:, 1]) / 100
    reference = np.average(positions["ref"][:, 1], weights=positions["ref"][:, 2]) / 100
    assert moved.current[0] - cells.current[0] == pytest.approx(cells.gm[0] * 1e-3 * (y - reference))


def test_sequence_tolerates_more_gradient(positions):
    cells = model.fit_cells(make_blocks())
    values = model.gradient_figures(cells, positions, sequence.read_order())
    assert values["tolerance_linear_low"] > 0
    assert values["gradient_ratio_linear"] >= 4
    assert values["gradient_ratio_symmetric"] >= 1


def test_tolerance_finds_the_bound():
    assert model.tolerance(lambda size: 0.1 + size) == pytest.approx(0.4, abs=2 * model.GRADIENT_RESOLUTION)
    assert model.tolerance(lambda size: 0.6 + size) == 0.0
