"""Timing run: deck, reader and the model's settling and glitch."""

import math

import numpy as np
import pytest

from soard import measure, model, stimulus, timing
from tests.test_model import make_blocks

SUPPLY = 1.8
FULL = 31e-6
REDUCED = 7e-6
PITCH = 2e-12
COUNTS = ("Transient timepoints = 700\nTransient iterations = 2400\nRejected timepoints = 70\n"
          "Total iterations = 2450\nTransient analysis time = 7.5\n")


def ramp(time, start, low, high, edge=stimulus.EDGE):
    """A level that moves from low to high over one edge from start."""
    return low + (high - low) * np.clip((time - start) / edge, 0, 1)


def waveform(delays, charges, clock_inverted=False, gates_swapped=False, current_sign=1.0):
    """Columns of a timing run with known delays and charges, one per change in timing.CHANGES."""
    time = np.arange(0, timing.stop_time(), PITCH)
    clock = np.zeros_like(time)
    for cycle in range(len(timing.CHANGES) + 1):
        rise = stimulus.rising_edge(cycle)
        clock = np.maximum(clock, ramp(time, rise, 0, SUPPLY) - ramp(time, rise + stimulus.PERIOD / 2, 0, SUPPLY))
    if clock_inverted:
        clock = SUPPLY - clock

    # the cell starts on OUTP: SW low, SWB high
    sw = np.zeros_like(time)
    current = np.full_like(time, FULL)
    on = True
    for (cycle, to_outp, reduced), delay, charge in zip(timing.CHANGES, delays, charges):
        edge = stimulus.update_edge(cycle)
        cross = edge + delay
        if to_outp == on:
            raise AssertionError("the changes must alternate")
        # SW moves through SUPPLY/2 at the crossing, over 100 ps
        target = 0.0 if to_outp else SUPPLY
        sw = np.where(time >= cross - 50e-12, ramp(time, cross - 50e-12, sw[np.searchsorted(time, cross - 60e-12)],
                                                    target), sw)
        level = (REDUCED if reduced else FULL) if to_outp else 0.0
        previous = current[np.searchsorted(time, edge) - 1]
        # the current moves over 20 ps centred on the crossing, so the step itself adds no charge
        current = np.where(time >= cross - 10e-12, ramp(time, cross - 10e-12, previous, level, 20e-12), current)
        # a Gaussian bump of the given charge, 30 ps wide, 40 ps after the crossing
        width = 30e-12
        current = current + charge * np.exp(-0.5 * ((time - cross - 40e-12) / width) ** 2) / (width * math.sqrt(2 * math.pi))
        on = to_outp
        # the sink takes the cell's current down while it is on OUTP, after the second change
        if cycle == timing.CHANGES[1][0]:
            sink = stimulus.update_edge(cycle) + timing.WINDOW
            current = np.where(time >= sink, np.interp(time, [sink, sink + timing.SINK_RAMP],
                                                       [FULL, REDUCED]), current)
    swb = SUPPLY - sw
    if gates_swapped:
        sw, swb = swb, sw
    return {
        "time": time,
        "v(clk)": clock,
        f"v(sw{timing.CELL})": sw,
        f"v(swb{timing.CELL})": swb,
        "i(vsensep)": current_sign * current,
        "outp_die": np.full_like(time, 0.25),
    }


def write_run(folder, columns, counts=COUNTS):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    with open(folder / "timing.txt", "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")
    if counts is not None:
        (folder / "counts.txt").write_text(counts)


DELAYS = (0.83e-9, 0.84e-9, 0.82e-9, 0.83e-9)
CHARGES = (1.8e-15, -1.75e-15, 0.7e-15, -0.55e-15)


def test_known_delays_and_charges(tmp_path):
    print("timing: a run with known delays and charges")
    write_run(tmp_path, waveform(DELAYS, CHARGES))
    read = timing.read_timing(tmp_path)
    changes = [read.off.full, read.on.full, read.off.reduced, read.on.reduced]
    for change, delay, charge in zip(changes, DELAYS, CHARGES):
        assert change.delay == pytest.approx(delay, abs=1e-12)
        assert change.charge == pytest.approx(charge, abs=0.02e-15)
    assert read.on.full.step == pytest.approx(FULL, rel=1e-3)
    assert read.off.reduced.step == pytest.approx(-REDUCED, rel=1e-3)
    assert read.counts["tran_points"] == 700


def test_a_charge_of_twice_the_size_is_read_as_such(tmp_path):
    write_run(tmp_path, waveform(DELAYS, [2 * charge for charge in CHARGES]))
    read = timing.read_timing(tmp_path)
    assert read.on.full.charge == pytest.approx(2 * CHARGES[1], abs=0.02e-15)


def test_a_rising_update_edge_fails(tmp_path):
    write_run(tmp_path, waveform(DELAYS, CHARGES, clock_inverted=True))
    with pytest.raises(measure.MeasureError, match="CLK does not fall"):
        timing.read_timing(tmp_path)


def test_swapped_gates_fail(tmp_path):
    write_run(tmp_path, waveform(DELAYS, CHARGES, gates_swapped=True))
    with pytest.raises(measure.MeasureError, match="do not cross"):
        timing.read_timing(tmp_path)


def test_a_current_of_the_wrong_sign_fails(tmp_path):
    write_run(tmp_path, waveform(DELAYS, CHARGES, current_sign=-1.0))
    with pytest.raises(measure.MeasureError, match="the wrong way"):
        timing.read_timing(tmp_path)


def test_missing_run_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="cannot read"):
        timing.read_timing(tmp_path)


def test_missing_counts_fail(tmp_path):
    write_run(tmp_path, waveform(DELAYS, CHARGES), counts=None)
    with pytest.raises(measure.MeasureError, match="counts"):
        timing.read_timing(tmp_path)


def test_garbled_run_fails(tmp_path):
    write_run(tmp_path, waveform(DELAYS, CHARGES))
    lines = (tmp_path / "timing.txt").read_text().splitlines()
    lines[1000] = lines[1000].replace("e", "x", 1)
    (tmp_path / "timing.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(measure.MeasureError, match="not numbers"):
        timing.read_timing(tmp_path)


def test_run_without_a_column_fails(tmp_path):
    columns = waveform(DELAYS, CHARGES)
    del columns["outp_die"]
    write_run(tmp_path, columns)
    with pytest.raises(measure.MeasureError, match="no outp_die"):
        timing.read_timing(tmp_path)


def test_cut_short_run_fails(tmp_path):
    columns = waveform(DELAYS, CHARGES)
    keep = columns["time"] < stimulus.update_edge(timing.CHANGES[-1][0]) + 2e-9
    write_run(tmp_path, {name: values[keep] for name, values in columns.items()})
    with pytest.raises(measure.MeasureError, match="not the change"):
        timing.read_timing(tmp_path)


def test_a_sink_that_took_nothing_fails(tmp_path):
    global REDUCED
    saved, REDUCED = REDUCED, FULL
    try:
        write_run(tmp_path, waveform(DELAYS, CHARGES))
    finally:
        REDUCED = saved
    with pytest.raises(measure.MeasureError, match="sink"):
        timing.read_timing(tmp_path)


# the line in the cell current

def change(delay, charge, step, output=0.0):
    return timing.Change(delay=delay, charge=charge, step=step, output=output)


def test_line_through_both_currents():
    direction = timing.Direction(change(0.84e-9, -1.8e-15, 31e-6), change(0.82e-9, -0.6e-15, 7e-6))
    delay, charge = direction.at(19e-6, 0.0)
    assert delay == pytest.approx(0.83e-9, rel=1e-9)
    assert charge == pytest.approx(-1.2e-15, rel=1e-9)
    # a current below the reduced one lies on the same line
    _, charge = direction.at(1e-6, 0.0)
    assert charge == pytest.approx(-0.3e-15, rel=1e-9)


def test_line_gives_back_the_pair_capacitance_charge():
    direction = timing.Direction(change(0.84e-9, -1.8e-15, 31e-6, 15e-3), change(0.82e-9, -0.6e-15, 7e-6, 3e-3))
    _, charge = direction.at(31e-6, 6e-15)
    assert charge == pytest.approx(-1.8e-15 + 6e-15 * 15e-3, rel=1e-9)


# settling and glitch of the model

def flat(delay, charge_per_amp=0.0, fixed=0.0):
    """A direction whose delay is the same at every current and whose charge is fixed + k I."""
    return timing.Direction(change(delay, fixed + charge_per_amp * 31e-6, 31e-6),
                            change(delay, fixed + charge_per_amp * 7e-6, 7e-6))


def model_cells():
    blocks = make_blocks()
    # no pair capacitance, so the line is taken as it is
    blocks.cell_admittance = np.zeros(model.CELLS, dtype=complex)
    return model.fit_cells(blocks), blocks


def test_ideal_step_settles_by_its_equation():
    cells, blocks = model_cells()
    switching = timing.Timing(on=flat(0.8e-9), off=flat(0.8e-9), counts={})
    settle, glitch = model.transition(cells, blocks, switching, 511, 512)
    tau = cells.load * cells.capacitance
    lsb = cells.load * cells.current[35] / 16
    assert settle == pytest.approx(0.8e-9 + tau * math.log(2), rel=1e-6)
    assert glitch == pytest.approx(lsb * (0.8e-9 + tau), rel=1e-6)


def test_charge_beyond_the_step_moves_the_glitch():
    cells, blocks = model_cells()
    capacitance = cells.capacitance
    tau = cells.load * capacitance
    lsb = cells.load * cells.current[35] / 16
    # a charge of a quarter LSB on C from each of the five binary cells that leave OUTP
    fixed = 0.25 * lsb * capacitance
    switching = timing.Timing(on=flat(0.8e-9), off=flat(0.8e-9, fixed=fixed), counts={})
    settle, glitch = model.transition(cells, blocks, switching, 511, 512)
    assert glitch == pytest.approx(lsb * 0.8e-9 + 0.25 * lsb * tau, rel=1e-6)
    assert settle == pytest.approx(0.8e-9, rel=1e-6)
    # the same charge of the other sign makes the error larger
    switching = timing.Timing(on=flat(0.8e-9), off=flat(0.8e-9, fixed=-fixed), counts={})
    settle, glitch = model.transition(cells, blocks, switching, 511, 512)
    assert glitch == pytest.approx(lsb * 0.8e-9 + 2.25 * lsb * tau, rel=1e-6)
    assert settle == pytest.approx(0.8e-9 + tau * math.log(4.5), rel=1e-6)


def test_a_late_unary_cell_adds_its_current_times_the_lag():
    cells, blocks = model_cells()
    tau = cells.load * cells.capacitance
    lsb = cells.load * cells.current[35] / 16
    switching = timing.Timing(on=flat(0.9e-9), off=flat(0.8e-9), counts={})
    _, glitch = model.transition(cells, blocks, switching, 511, 512)
    # the unary current arrives 100 ps after the binary current left
    lag = cells.current[15] * 0.1e-9 / cells.capacitance
    assert glitch == pytest.approx(lsb * 0.8e-9 + (lag + lsb) * tau, rel=1e-6)


def test_a_held_code_has_no_glitch():
    cells, blocks = model_cells()
    switching = timing.Timing(on=flat(0.8e-9), off=flat(0.8e-9), counts={})
    assert model.transition(cells, blocks, switching, 512, 512) == (0.0, 0.0)


def test_figures_without_a_timing_run_print_no_settling():
    cells, blocks = model_cells()
    values, *_ = model.figures(cells, blocks)
    assert "settle_ns" not in values and "glitch_pvs" not in values
    switching = timing.Timing(on=flat(0.8e-9), off=flat(0.8e-9), counts={
        "tran_points": 700.0, "tran_iterations": 2400.0, "tran_cpu_s": 7.5})
    values, *_ = model.figures(cells, blocks, switching)
    assert values["settle_ns"] > 0.8 and values["timing_points"] == 700


# deck

def test_deck_holds_the_clock_tree_and_one_switching_cell(tmp_path):
    text = timing.deck(tmp_path / "header.spice", tmp_path / "cells.spice")
    lines = text.splitlines()
    assert "XCKROOT CLK VSSD VSSD VDDD VDDD CKR sky130_fd_sc_hd__clkbuf_4" in lines
    for branch in range(4):
        assert any(line.startswith(f"XCKB{branch} CKR ") for line in lines)
        assert f"CWCK{branch} CK{branch} VSSD 40f" in lines
    drivers = [line for line in lines if line.startswith("XLD")]
    assert len(drivers) == 9 and all(" CK1 " in line for line in drivers)
    assert f"XLD{timing.CELL} DB{timing.CELL} CK1 SW{timing.CELL} SWB{timing.CELL} VDDD VSSD VDDDRV VSSDRV latch_driver" in lines
    assert len([line for line in lines if line.startswith("XSP")]) == 36
    assert f"XSP0 CS0 VSSDRV VDDDRV OUTP OUTN VDDA steer_pair" in lines
    assert f"XSP{timing.CELL} CS{timing.CELL} SW{timing.CELL} SWB{timing.CELL} OUTP_CELL OUTN_CELL VDDA steer_pair" in lines
    for ground in ("VSSA", "VSSD", "VSSDRV"):
        assert f"R{ground} {ground} 0 1" in lines
    assert not any(line.startswith(("XDEC", "XBUF")) for line in lines)


def test_deck_without_the_top_level_fails(tmp_path):
    with pytest.raises(timing.TimingError, match="cannot read"):
        timing.deck("header.spice", "cells.spice", top=tmp_path / "missing.spice")
