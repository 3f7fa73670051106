"""Latch start states for the benches.

Run ``python -m soard.nodesets`` to write benches/stimulus/latches_*.inc.
Every bench sets each cell latch to a known state, because an operating
point left to itself can settle a latch at its metastable point.
"""

import pathlib
import sys

CELLS = 36

# storage nodes of latch_driver for a held 1 (cell steered to OUTP); a held 0 is the complement
HELD_ONE = {"m": 1, "mb": 0, "s": 1, "sb": 0}


def lines_for(prefix, latch, gate, on):
    """Nodeset lines of one cell: its latch nodes and its two switch gates."""
    lines = []
    for node, level in HELD_ONE.items():
        value = level if on else 1 - level
        lines.append(f".nodeset v({prefix}{latch}.{node})={{{value}*vddd}}")
    sw, swb = gate
    lines.append(f".nodeset v({prefix}{sw})={{{0 if on else 1}*vddd}}")
    lines.append(f".nodeset v({prefix}{swb})={{{1 if on else 0}*vddd}}")
    return lines


def include_text(name, prefix, states, outputs, writer="python -m soard.nodesets"):
    text = [f"* {name} latch states, written by {writer}; do not edit"]
    # start the bias near its solution, so Newton converges on the nodesets before any
    # gmin stepping, which would release the latches
    text.append(f".nodeset v({prefix}vbp)={{vdd-1.3}} v({prefix}vbc)={{vdd-1.35}}")
    for cell, on in states.items():
        text += lines_for(prefix, f"xld{cell}", (f"sw{cell}", f"swb{cell}"), on)
    # start every CS node and output near its level too; without them Newton can fail at
    # -40 C and fall back on gmin stepping
    for cell in range(CELLS):
        text.append(f".nodeset v({prefix}cs{cell})=0.8")
    for node, level in outputs.items():
        text.append(f".nodeset v({prefix}{node})={level}")
    return "\n".join(text) + "\n"


def code_states(code, order=None):
    """Cell states for a code: thermometer step k turns on unary cell order[k] (cell k
    without an order), and cells 31 to 35 follow the five LSBs."""
    order = range(31) if order is None else order
    unary = code >> 5
    states = {cell: step < unary for step, cell in enumerate(order)}
    states = {cell: states[cell] for cell in range(31)}
    for bit in range(5):
        states[31 + bit] = bool((code >> bit) & 1)
    return states


INCLUDES = {
    "latches_code0_dut": ("xdut.", code_states(0), {"outp": 0, "outn": 0.5}),
    "latches_code1023": ("", code_states(1023), {"outp": 0.5, "outn": 0}),
    "latches_cell0_on": ("", {0: True}, {"outn": 0.5}),
}


def main(argv):
    folder = pathlib.Path(argv[1] if len(argv) > 1 else "benches/stimulus")
    folder.mkdir(parents=True, exist_ok=True)
    for name, (prefix, states, outputs) in INCLUDES.items():
        path = folder / f"{name}.inc"
        path.write_text(include_text(name, prefix, states, outputs))
        print(f"wrote {path}: {len(states)} cells")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
