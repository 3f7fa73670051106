"""Switching sequence of the unary cells against gradients"""

import argparse
import importlib.util
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
LAYOUT = ROOT / "layout" / "cs_array.py"
ORDER_FILE = ROOT / "rtl" / "soard_sequence.txt"
TABLE_FILE = ROOT / "rtl" / "soard_sequence.svh"

UNARY = 31
CELLS = 36
CELL_WEIGHTS = [32] * UNARY + [1, 2, 4, 8, 16]
FULL_SCALE = 1023

# Gradients are in % of the element current per 100 um (linear) and per (100 um)^2 (symmetric).
LENGTH = 100.0

SEED = 20261223
RANDOM_ORDERS = 20000
REFINED = 8
GENERATOR = "python -m soard.sequence"


class SequenceError(ValueError):
    pass


# placement

def load_layout():
    spec = importlib.util.spec_from_file_location("cs_array_layout", LAYOUT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def elements():
    """(cell, index, x, y, w, l) of every element of the 36 cells and the reference stack, in um about the array's centre."""
    return load_layout().element_centres()


def cell_elements(centres=None):
    """Positions of each cell's elements: x and y arrays by cell, and the reference stack's."""
    centres = elements() if centres is None else centres
    positions = {}
    for cell, _, x, y, w, l in centres:
        positions.setdefault(cell, []).append((x, y, w / l))
    missing = [cell for cell in list(range(CELLS)) + ["ref"] if cell not in positions]
    if missing:
        raise SequenceError(f"the placement has no elements for cells {missing}")
    return {cell: np.array(values) for cell, values in positions.items()}


def gradient_errors(positions):
    """Each cell's current error in LSB for a unit linear gradient along x and y and a unit symmetric one.

    The elements of one cell carry equal shares of its weight.
    """
    errors = np.zeros((CELLS, 3))
    for cell in range(CELLS):
        x, y = positions[cell][:, 0] / LENGTH, positions[cell][:, 1] / LENGTH
        share = CELL_WEIGHTS[cell] / len(x) / 100.0
        errors[cell] = share * np.array([x.sum(), y.sum(), (x ** 2 + y ** 2).sum()])
    return errors


# orders

def code_matrix(order):
    """On-state of every cell at every code with the unary cells turned on in the given order."""
    codes = np.arange(FULL_SCALE + 1)
    states = np.zeros((codes.size, CELLS))
    steps = codes >> 5
    for step, cell in enumerate(order):
        states[:, cell] = steps > step
    for bit in range(5):
        states[:, UNARY + bit] = (codes >> bit) & 1
    return states


def inl_per_gradient(errors, orders):
    """First-order endpoint INL per unit gradient: worst linear over every angle, and symmetric.

    orders is an array of orders, one a row. The linear INL at angle theta is
    A cos(theta) + B sin(theta), whose largest size is sqrt(A^2 + B^2).
    """
    orders = np.atleast_2d(orders)
    codes = np.arange(FULL_SCALE + 1)
    steps, low = codes >> 5, codes & 31
    binary = np.array([[(value >> bit) & 1 for bit in range(5)] for value in range(32)], dtype=float)
    binary_sum = binary @ errors[UNARY:]
    unary = errors[orders]
    cumulative = np.concatenate([np.zeros((orders.shape[0], 1, 3)), np.cumsum(unary, axis=1)], axis=1)
    total = cumulative[:, UNARY] + binary_sum[31]
    inl = cumulative[:, steps] + binary_sum[low][None] - codes[None, :, None] / FULL_SCALE * total[:, None, :]
    linear = np.sqrt(inl[..., 0] ** 2 + inl[..., 1] ** 2).max(axis=1)
    symmetric = np.abs(inl[..., 2]).max(axis=1)
    return linear, symmetric


def unary_slots(positions):
    """Row and side of each unary cell, from its centroid: rows counted from the top, side -1 left."""
    centroids = np.array([positions[cell][:, :2].mean(axis=0) for cell in range(UNARY)])
    rows = np.unique(np.round(centroids[:, 1], 3))[::-1]
    row_of = {value: index for index, value in enumerate(rows)}
    return {cell: (row_of[round(centroids[cell, 1], 3)], -1 if centroids[cell, 0] < 0 else 1) for cell in range(UNARY)}


def row_column_order():
    return list(range(UNARY))


def diagonal_order(positions):
    """Cells at diagonally symmetric positions taken in turn, pairs in bit-reversed row order."""
    slots = unary_slots(positions)
    cell_at = {slot: cell for cell, slot in slots.items()}
    last = max(row for row, _ in slots.values())
    rows = sorted(range(last + 1), key=lambda row: int(f"{row:04b}"[::-1], 2))
    order = []
    for row in rows:
        for slot in ((row, -1), (last - row, 1), (row, 1), (last - row, -1)):
            cell = cell_at.get(slot)
            if cell is not None and cell not in order:
                order.append(cell)
    return order


def objective(linear, symmetric, reference):
    """The larger of the two INLs, each over the row-column order's, so both gradients count."""
    return np.maximum(linear / reference[0], symmetric / reference[1])


def random_search(errors, reference, count=RANDOM_ORDERS, seed=SEED, keep=REFINED):
    """The best orders of a seeded random search, best first."""
    rng = np.random.default_rng(seed)
    orders = np.array([rng.permutation(UNARY) for _ in range(count)])
    scores = np.concatenate([objective(*inl_per_gradient(errors, orders[start:start + 1000]), reference)
                             for start in range(0, count, 1000)])
    return [orders[index].tolist() for index in np.argsort(scores, kind="stable")[:keep]]


def refine(errors, reference, order):
    """Swap pairs of steps while any swap lowers the objective."""
    order = list(order)
    pairs = [(a, b) for a in range(UNARY) for b in range(a + 1, UNARY)]
    score = float(objective(*inl_per_gradient(errors, np.array([order])), reference)[0])
    while True:
        trials = np.array([order] * len(pairs))
        for row, (a, b) in enumerate(pairs):
            trials[row, [a, b]] = trials[row, [b, a]]
        scores = objective(*inl_per_gradient(errors, trials), reference)
        index = int(np.argmin(scores))
        if scores[index] >= score - 1e-12:
            return order
        order, score = trials[index].tolist(), float(scores[index])


def candidates(positions=None):
    """The compared orders by name, the chosen one last."""
    positions = cell_elements() if positions is None else positions
    errors = gradient_errors(positions)
    row_column = row_column_order()
    reference = [value[0] for value in inl_per_gradient(errors, np.array([row_column]))]
    best_random = random_search(errors, reference)
    refined = [refine(errors, reference, order) for order in best_random]
    scores = [float(objective(*inl_per_gradient(errors, np.array([order])), reference)[0]) for order in refined]
    return errors, {
        "row-column": row_column,
        "diagonal alternation": diagonal_order(positions),
        f"best of {RANDOM_ORDERS} seeded random": best_random[0],
        f"chosen: best {REFINED} random, refined by swaps": refined[int(np.argmin(scores))],
    }


# files

def order_text(order):
    lines = [f"# Unary cell turned on at each thermometer step with SEQ high; written by {GENERATOR}, do not edit",
             "step cell"]
    lines += [f"{step} {cell}" for step, cell in enumerate(order)]
    return "\n".join(lines) + "\n"


def table_text(order):
    lines = [f"// Unary cell order with SEQ high; written by {GENERATOR} from the layout's placement, do not edit",
             "",
             "function automatic logic [4:0] sequence_cell(input logic [4:0] step);",
             "    case (step)"]
    lines += [f"        5'd{step}: return 5'd{cell};" for step, cell in enumerate(order)]
    lines += ["        default: return 5'd0;",
              "    endcase",
              "endfunction"]
    return "\n".join(lines) + "\n"


def read_order(path=ORDER_FILE):
    """The order of the generator's order file, checked to use every unary cell once."""
    try:
        lines = [line.split() for line in pathlib.Path(path).read_text().splitlines()
                 if line.strip() and not line.startswith("#")]
    except OSError as error:
        raise SequenceError(f"cannot read {path}: {error.strerror}") from error
    if not lines or lines[0] != ["step", "cell"]:
        raise SequenceError(f"{path} does not start with the header 'step cell'")
    try:
        rows = [(int(step), int(cell)) for step, cell in lines[1:]]
    except ValueError as error:
        raise SequenceError(f"{path} has a line that is not two integers: {error}") from error
    if [step for step, _ in rows] != list(range(UNARY)):
        raise SequenceError(f"{path} does not list steps 0 to {UNARY - 1} in order")
    order = [cell for _, cell in rows]
    if sorted(order) != list(range(UNARY)):
        raise SequenceError(f"{path} does not use each of the {UNARY} unary cells once")
    return order


def main(argv):
    parser = argparse.ArgumentParser(prog=GENERATOR, description=__doc__)
    parser.add_argument("--check", action="store_true", help="compare the committed files with a new run and write nothing")
    args = parser.parse_args(argv)

    errors, orders = candidates()
    reference = None
    print(f"{'order':42s} {'linear INL':>10s} {'symmetric INL':>13s} {'tolerance ratios':>17s}")
    for name, order in orders.items():
        linear, symmetric = (value[0] for value in inl_per_gradient(errors, np.array([order])))
        reference = reference or (linear, symmetric)
        print(f"{name:42s} {linear:10.3f} {symmetric:13.3f} {reference[0] / linear:8.2f} {reference[1] / symmetric:8.2f}")
    print("INL in LSB at 1 % per 100 um (worst angle) and 1 % per (100 um)^2, first order, no output conductance")
    chosen = list(orders.values())[-1]

    texts = {ORDER_FILE: order_text(chosen), TABLE_FILE: table_text(chosen)}
    if args.check:
        stale = [path for path, text in texts.items() if not path.is_file() or path.read_text() != text]
        for path in stale:
            print(f"sequence: {path.relative_to(ROOT)} differs from the generator's output")
        return 1 if stale else 0
    for path, text in texts.items():
        path.write_text(text)
        print(f"sequence: wrote {path.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
