"""Model equations against known answers."""

import math

import numpy as np
import pytest

from soard import measure, model, stimulus

UNIT = 1e-6 * 1000 / 1023
LOAD = 500.0


def make_blocks(currents=None, conductance=0.0, curvature=0.0, gain=1e-3, tau=75e-9, cs_slope=0.1):
    """Block results of an ideal array: binary weights, every cell with the same g per LSB.

    Every CS node follows the output at cs_slope, and VBP answers the CS sum with
    gain and tau, so VBP per volt of output is cs_slope times that.
    """
    weights = np.array(model.CELL_WEIGHTS, dtype=float)
    currents = UNIT * weights if currents is None else np.asarray(currents, dtype=float)
    levels = np.array(model.LEVELS)
    g = conductance * weights
    h = curvature * weights
    table = currents[None, :] - g[None, :] * levels[:, None] - h[None, :] * levels[:, None] ** 2
    cs_volts = 0.7 + cs_slope * levels[:, None] + np.zeros((levels.size, model.CELLS))
    cs_admittance = 30e-6 * weights + 2j * math.pi * model.CS_HZ * 100e-15
    return model.Blocks(
        levels=levels,
        currents=table,
        load_currents=levels / LOAD,
        load_ground=np.zeros(levels.size),
        cs_volts=cs_volts,
        vbp=0.52,
        vbc=0.55,
        vbp_fit=cs_slope * model.first_order_vbp(gain, tau, model.VBP_FIT_HZ),
        cs_fit=np.full(model.CELLS, cs_slope + 0j),
        vbp_check=cs_slope * model.first_order_vbp(gain, tau, model.VBP_CHECK_HZ),
        cs_check=np.full(model.CELLS, cs_slope + 0j),
        cell_admittance=np.full(model.CELLS, -1j * 2 * math.pi * model.CAP_HZ * 10e-15),
        load_admittance=-(1 / LOAD + 2j * math.pi * model.CAP_HZ * 2e-12),
        gm=7.5 * currents,
        cs_impedance=1 / cs_admittance,
        noise_hertz=np.geomspace(1e3, 1e9, 61),
        noise_current=np.full(61, 5e-12),
    )


def all_codes():
    codes = list(range(model.FULL_SCALE + 1))
    return codes, model.cell_states(codes)


def test_linear_dac_has_no_error():
    cells = model.fit_cells(make_blocks())
    codes, states = all_codes()
    volts = model.output_volts(cells, states)
    assert volts[-1] == pytest.approx(LOAD * UNIT * 1023, rel=1e-12)
    inl, dnl, lsb = model.linearity(codes, volts)
    assert lsb == pytest.approx(LOAD * UNIT, rel=1e-12)
    assert np.max(np.abs(inl)) < 1e-9
    assert np.max(np.abs(dnl)) < 1e-9


def test_fit_returns_load_conductance_and_capacitance():
    cells = model.fit_cells(make_blocks(conductance=2e-10, curvature=1e-10))
    assert cells.load == pytest.approx(LOAD, rel=1e-12)
    drop, conductance = model.swept(cells, [0.3, 0.5])
    assert drop[0, 0] == pytest.approx(32 * (2e-10 * 0.3 + 1e-10 * 0.09), rel=1e-9)
    assert conductance[1, 35] == pytest.approx(16 * (2e-10 + 2 * 1e-10 * 0.5), rel=1e-9)
    assert cells.capacitance == pytest.approx(2e-12 + 36 * 10e-15, rel=1e-9)
    assert cells.cs_capacitance[0] == pytest.approx(100e-15, rel=1e-9)


def test_conductance_bow_matches_its_equation():
    # R_L sum(g) = epsilon c / 1023 gives V = a c / (1 + b c), whose INL is known
    per_lsb = 0.02 / 1023 / LOAD
    cells = model.fit_cells(make_blocks(conductance=per_lsb))
    codes, states = all_codes()
    volts = model.output_volts(cells, states)
    code = np.arange(1024, dtype=float)
    expected = LOAD * UNIT * code / (1 + LOAD * per_lsb * code)
    assert np.allclose(volts, expected, rtol=1e-12, atol=0)

    inl, _, _ = model.linearity(codes, volts)
    line = expected[-1] * code / 1023
    assert np.allclose(inl, (expected - line) / (expected[-1] / 1023), atol=1e-9)

    # a concave curve lies above its chord, about epsilon * 1023 / 4 at midscale
    assert inl[512] > 0
    assert np.max(inl) == pytest.approx(0.02 * 1023 / 4, rel=0.02)

    doubled = model.fit_cells(make_blocks(conductance=2 * per_lsb))
    inl_doubled, _, _ = model.linearity(codes, model.output_volts(doubled, states))
    assert np.max(inl_doubled) == pytest.approx(2 * np.max(inl), rel=0.03)


def knee_blocks(scale=1.0):
    """An ideal array whose cells lose current steeply near the top, like cascodes nearing triode."""
    blocks = make_blocks()
    weights = np.array(model.CELL_WEIGHTS, dtype=float)
    knee = knee_drop(blocks.levels, scale)
    blocks.currents = UNIT * weights[None, :] * (1 - knee[:, None])
    return blocks


def knee_drop(volts, scale=1.0):
    return scale * 5e-4 * (np.exp((np.asarray(volts) - 0.5) / 0.03) - math.exp(-0.5 / 0.03))


def test_knee_follows_its_equation():
    # V = R_L I_on (1 - k(V)), solved by bisection on the knee itself, not on the table
    cells = model.fit_cells(knee_blocks())
    codes, states = all_codes()
    volts = model.output_volts(cells, states)
    lsb = LOAD * UNIT
    for code in (256, 768, 1023):
        low, high = 0.0, LOAD * UNIT * code
        for _ in range(80):
            middle = (low + high) / 2
            if middle < LOAD * UNIT * code * (1 - knee_drop(middle)):
                low = middle
            else:
                high = middle
        assert volts[code] == pytest.approx(low, abs=1e-3 * lsb)

    # the knee bends the top by 0.4 LSB, so a doubled or flipped drop shows
    inl, _, _ = model.linearity(codes, volts)
    assert 0.3 < np.max(inl) < 0.5
    for scale in (2.0, -1.0):
        moved = model.fit_cells(knee_blocks(scale))
        other, _, _ = model.linearity(codes, model.output_volts(moved, states))
        assert np.max(np.abs(other - inl)) > 0.2


def test_swept_conductance_is_the_slope_of_the_drop():
    cells = model.fit_cells(knee_blocks())
    volts = np.linspace(0.005, 0.595, 60)
    drop, conductance = model.swept(cells, volts)
    expected = UNIT * 32 * knee_drop(volts)
    assert np.max(np.abs(drop[:, 0] - expected)) < 0.02 * expected[-1]
    step = 1e-6
    upper, _ = model.swept(cells, volts + step)
    assert np.allclose(conductance, (upper - drop) / step, rtol=1e-3, atol=1e-12)


def test_output_past_the_sweep_fails():
    blocks = make_blocks(currents=UNIT * np.array(model.CELL_WEIGHTS, dtype=float) * 0.72 / (LOAD * UNIT * 1023))
    cells = model.fit_cells(blocks)
    with pytest.raises(model.ModelError, match="outside the sweep"):
        model.output_volts(cells, model.cell_states([1023]))


@pytest.mark.parametrize("levels", [[0.02, 0.04, 0.06], [0.0, 0.04, 0.02], [0.0, 0.3]])
def test_garbled_sweep_levels_fail(levels):
    blocks = make_blocks()
    blocks.levels = np.array(levels)
    blocks.currents = blocks.currents[:len(levels)]
    blocks.cs_volts = blocks.cs_volts[:len(levels)]
    blocks.load_currents = blocks.load_currents[:len(levels)]
    blocks.load_ground = blocks.load_ground[:len(levels)]
    with pytest.raises(model.ModelError, match="cell sweep must rise from 0 V"):
        model.fit_cells(blocks)


def test_missing_code_is_found():
    currents = UNIT * np.array(model.CELL_WEIGHTS, dtype=float)
    currents[31] = 0.0
    cells = model.fit_cells(make_blocks(currents=currents))
    codes, states = all_codes()
    _, dnl, _ = model.linearity(codes, model.output_volts(cells, states))
    assert dnl[0] == pytest.approx(-1.0, abs=1e-9)
    assert dnl[1] == pytest.approx(2 * 1023 / 1022 - 1, abs=1e-9)
    assert np.min(dnl) == pytest.approx(-1.0, abs=1e-9)


def test_non_monotonic_unary_cell():
    currents = UNIT * np.array(model.CELL_WEIGHTS, dtype=float)
    currents[5] *= 0.5
    cells = model.fit_cells(make_blocks(currents=currents))
    values, volts, _, dnl = model.figures(cells, make_blocks(currents=currents))
    assert values["monotonic"] == 0
    assert np.argmin(dnl) == 191


def test_vbp_fit_returns_gain_and_time_constant():
    blocks = make_blocks(gain=1.2e-3, tau=74e-9)
    gain, tau = model.vbp_response(blocks)
    assert gain == pytest.approx(1.2e-3, rel=1e-9)
    assert tau == pytest.approx(74e-9, rel=1e-9)


def test_vbp_fit_is_per_volt_of_the_cs_sum():
    # the same VBP per volt of output with CS nodes that follow twice as far is half the answer
    blocks = make_blocks(gain=1.2e-3, tau=74e-9)
    blocks.cs_fit = 2 * blocks.cs_fit
    blocks.cs_check = 2 * blocks.cs_check
    gain, tau = model.vbp_response(blocks)
    assert gain == pytest.approx(0.6e-3, rel=1e-9)
    assert tau == pytest.approx(74e-9, rel=1e-9)


def test_vbp_fit_refuses_a_wrong_sign():
    blocks = make_blocks()
    blocks.vbp_fit = -blocks.vbp_fit
    with pytest.raises(model.ModelError, match="high-pass"):
        model.vbp_response(blocks)


def test_vbp_check_passes_a_first_order_answer():
    blocks = make_blocks(gain=1e-3, tau=75e-9)
    assert model.vbp_departure(blocks, *model.vbp_response(blocks)) < 1e-12

    # a second pole at 40 MHz moves the 4 MHz point by 10 % of itself and still passes
    pole = 1 / (1 + 1j * model.VBP_CHECK_HZ / 40e6)
    blocks.vbp_check = blocks.vbp_check * pole
    departure = model.vbp_departure(blocks, *model.vbp_response(blocks))
    assert departure == pytest.approx(0.1, rel=1e-9)
    assert departure < model.VBP_CHECK_TOLERANCE


def test_vbp_check_fails_a_time_constant_twice_as_long():
    # the fit takes tau = 75 ns from the 1 MHz point, while the 4 MHz point is that of 150 ns
    blocks = make_blocks(gain=1e-3, tau=75e-9)
    blocks.vbp_check = 0.1 * model.first_order_vbp(1e-3, 150e-9, model.VBP_CHECK_HZ)
    expected = abs(model.first_order_vbp(1, 75e-9, model.VBP_CHECK_HZ) / model.first_order_vbp(1, 150e-9, model.VBP_CHECK_HZ) - 1)
    assert expected == pytest.approx(0.234, abs=0.001)
    with pytest.raises(model.ModelError, match="misses its 4e\\+06 Hz point by 23.4%"):
        model.vbp_response(blocks)


@pytest.mark.parametrize("offset", [0.05, -0.05])
def test_cs_recovery_returns_the_stored_charge(offset):
    cells = model.fit_cells(make_blocks())
    tau = cells.cs_capacitance[31] / cells.cs_conductance[31]
    times = np.linspace(0, 400 * tau, 400001)
    current = np.array([model.cs_recovery(cells, 31, offset, elapsed) for elapsed in times])
    charge = np.sum((current[1:] + current[:-1]) / 2 * np.diff(times))
    assert charge == pytest.approx(cells.cs_capacitance[31] * offset, rel=2e-3)
    assert np.sign(current[1]) == np.sign(offset)


def test_cs_node_below_its_level_lags():
    cells = model.fit_cells(make_blocks())
    tau = cells.cs_capacitance[31] / cells.cs_conductance[31]
    rising = abs(model.cs_recovery(cells, 31, -0.05, 4 * tau))
    falling = abs(model.cs_recovery(cells, 31, 0.05, 4 * tau))
    assert rising > 2 * falling


def test_vbp_term_follows_the_ramp():
    # Near code 1023 the CS sum rises at about 2 V_fs cs_slope per full scale, so VBP
    # sits near gain tau dX/dt above its level and the output drops by R_L gm VBP.
    blocks = make_blocks(gain=1e-3, tau=75e-9)
    cells = model.fit_cells(blocks)
    codes = stimulus.RAMP_CODES
    static = model.ramp_points(cells, blocks, codes, with_vbp=False)
    moved = model.ramp_points(cells, blocks, codes)
    slope = 0.1 * 2 * static[-1] * (16 / 1023) / stimulus.PERIOD
    expected = -LOAD * cells.gm.sum() * 1e-3 * 75e-9 * slope
    assert expected * 1.05 < moved[-1] - static[-1] < expected * 0.6

    # with VBP held still only the CS recovery and the output's settling are left, both faded by the last code
    quiet = make_blocks(gain=1e-8, tau=75e-9)
    recovery = model.ramp_points(model.fit_cells(quiet), quiet, codes) - static
    assert abs(recovery[-1]) < abs(expected) / 100


def test_cs_sum_takes_each_switch_at_its_own_output():
    # CS nodes that follow the output at 0.1 V/V up to 0.3 V and at 0.5 V/V above it
    blocks = make_blocks()
    levels = np.array(model.LEVELS)
    blocks.cs_volts[:] = (0.7 + 0.1 * levels + 0.4 * np.clip(levels - 0.3, 0, None))[:, None]
    cells = model.fit_cells(blocks)
    codes = stimulus.RAMP_CODES
    time, outp, cs_sum, _ = model.ramp_waves(cells, blocks, codes)
    _, reads, _ = model.ramp_timing(codes)
    shares = np.array(model.CELL_WEIGHTS, dtype=float) / 1023

    # at each read both outputs have settled, so the sum is the swept curve at each switch's output
    for index in (0, 31, 63):
        state = model.cell_states([codes[index]])[0]
        high = float(model.output_volts(cells, state[None, :])[0])
        low = float(model.output_volts(cells, 1 - state[None, :])[0])
        curve = lambda volts: 0.7 + 0.1 * volts + 0.4 * max(volts - 0.3, 0)
        expected = shares @ np.where(state > 0.5, curve(high), curve(low))
        assert np.interp(reads[index], time, cs_sum) == pytest.approx(expected, abs=1e-5)
        assert np.interp(reads[index], time, outp) == pytest.approx(high, rel=1e-5)

    # at code 0 every switch conducts to OUTN at full scale, on the steep part of the curve
    assert np.interp(reads[0], time, cs_sum) == pytest.approx(0.7 + 0.1 * 0.5 + 0.4 * 0.2, abs=1e-6)


def test_cs_node_below_outp_starts_at_outp(monkeypatch):
    # CS nodes 0.2 V above a grounded output sit below OUTP near full scale, so the
    # switch that turns on there conducts backwards and lifts its node to OUTP first
    blocks = make_blocks()
    blocks.cs_volts[:] = (0.2 + 0.1 * np.array(model.LEVELS))[:, None]
    cells = model.fit_cells(blocks)
    offsets = {}
    monkeypatch.setattr(model, "cs_recovery",
                        lambda cells, cell, offset, elapsed: offsets.setdefault(cell, []).append(offset) or 0.0)
    codes = stimulus.RAMP_CODES
    model.ramp_points(cells, blocks, codes)
    outp = model.output_volts(cells, model.cell_states(codes))
    outn = model.output_volts(cells, 1 - model.cell_states(codes))

    # at code 49 the node comes down from its OUTN level of code 32, far above OUTP
    first = codes.index(49)
    assert offsets[31][0] == pytest.approx(0.1 * (outn[first - 1] - outp[first]), abs=1e-9)

    # at code 991 the node would start at 0.2 V, below OUTP, so it starts at OUTP
    last = codes.index(991)
    assert 0.2 + 0.1 * outn[last - 1] < outp[last]
    assert offsets[31][-1] == pytest.approx(outp[last] - (0.2 + 0.1 * outp[last]), abs=1e-9)
    assert offsets[31][-1] > 0.2


def test_output_time_constant_counts_the_cs_nodes_that_follow():
    # every CS node follows the output at 0.1 V/V, so each on cell adds a tenth of its CS capacitance
    cells = model.fit_cells(make_blocks(cs_slope=0.1))
    states = model.cell_states([0, 16, 1023])
    taus = model.output_time_constants(cells, states, np.array([0.0, 0.008, 0.5]))
    base = LOAD * (cells.capacitance + cells.wire_output)
    node = cells.cs_capacitance + cells.wire_cs
    assert taus[0] == pytest.approx(base, rel=1e-9)
    assert taus[1] == pytest.approx(base + LOAD * 0.1 * node[35], rel=1e-9)
    assert taus[2] == pytest.approx(base + LOAD * 0.1 * node.sum(), rel=1e-9)


def test_settle_follows_each_state_with_its_own_time_constant():
    time = np.arange(0, 40e-9, 1e-12)
    switches = np.array([10e-9, 25e-9])
    target = np.array([0.0, 1.0, 3.0])[np.searchsorted(switches, time, side="right")]
    wave = model.settle(time, switches, target, np.array([1e-9, 2e-9, 5e-9]))
    first = 1 - math.exp(-15e-9 / 2e-9)
    assert np.interp(5e-9, time, wave) == pytest.approx(0.0, abs=1e-12)
    assert np.interp(25e-9 - 1e-12, time, wave) == pytest.approx(first, rel=1e-5)
    assert np.interp(35e-9, time, wave) == pytest.approx(3 + (first - 3) * math.exp(-10e-9 / 5e-9), rel=1e-4)


def test_wire_loads_are_read_from_the_top_level(tmp_path):
    path = tmp_path / "soard.spice"
    path.write_text("* wires\nCWOUTP OUTP VSSA 200f\nCWCS3 CS3 VSSA 25f\nCWCS12 CS12 VSSA 0.03p\n"
                    "CWD0 DB0 VSSD 10f\nCWOUTN OUTN VSSA 200f\n")
    output, cs = model.wire_loads(path)
    assert output == pytest.approx(200e-15)
    assert cs[3] == pytest.approx(25e-15) and cs[12] == pytest.approx(30e-15)
    assert np.count_nonzero(cs) == 2
    with pytest.raises(model.ModelError, match="cannot read the top level"):
        model.wire_loads(tmp_path / "missing.spice")


def test_white_noise_through_the_output_pole():
    blocks = make_blocks()
    cells = model.fit_cells(blocks)
    tau = cells.load * cells.capacitance
    low, high = model.NOISE_BAND
    expected = 5e-12 * LOAD * math.sqrt((math.atan(2 * math.pi * tau * high) - math.atan(2 * math.pi * tau * low))
                                        / (2 * math.pi * tau))
    assert model.output_noise(cells, blocks) == pytest.approx(expected, rel=1e-3)


def test_noise_run_short_of_the_band_fails():
    blocks = make_blocks()
    blocks.noise_hertz = np.geomspace(1e3, 1e8, 51)
    blocks.noise_current = np.full(51, 5e-12)
    with pytest.raises(model.ModelError, match="noise run covers"):
        model.output_noise(model.fit_cells(blocks), blocks)


def test_coarse_codes_are_the_ramp_codes():
    assert model.coarse_codes(64) == stimulus.RAMP_CODES
    with pytest.raises(model.ModelError):
        model.coarse_codes(2)


def write_results(folder, blocks):
    sense = " ".join(f"i(vsense{cell})" for cell in range(model.CELLS))
    cs_names = [f"v(cs{cell})" for cell in range(model.CELLS)]
    # the block deck sweeps the output by a transient, one step a second
    seconds = model.SWEEP_SECONDS_PER_STEP / model.SWEEP_STEP
    rows = [f"time {sense} i(vload_sense) v(vssa_load) v(vbp) v(vbc)"]
    for index, level in enumerate(blocks.levels):
        values = [level * seconds, *blocks.currents[index], -blocks.load_currents[index], blocks.load_ground[index],
                  blocks.vbp, blocks.vbc]
        rows.append(" ".join(f"{value:.12e}" for value in values))
    (folder / "dc.txt").write_text("\n".join(rows) + "\n")
    rows = [f"time {' '.join(cs_names)}"]
    rows += [" ".join(f"{value:.12e}" for value in [level * seconds, *blocks.cs_volts[index]])
             for index, level in enumerate(blocks.levels)]
    (folder / "cs.txt").write_text("\n".join(rows) + "\n")

    def complex_file(name, names, values):
        header = " ".join(["frequency"] + [item for item in names for _ in (0, 1)])
        numbers = [1.0] + [part for value in values for part in (value.real, value.imag)]
        (folder / name).write_text(header + "\n" + " ".join(f"{value:.12e}" for value in numbers) + "\n")

    sense_names = [f"i(vsense{cell})" for cell in range(model.CELLS)]
    # one AC run of the output move, with a row at each of its three frequencies and one between
    names = ["v(vbp)"] + cs_names + sense_names + ["i(vload_sense)"]
    header = " ".join(["frequency"] + [item for item in names for _ in (0, 1)])
    lines = [header]
    for hertz, vbp, cs_values in ((model.VBP_FIT_HZ, blocks.vbp_fit, blocks.cs_fit),
                                  (model.VBP_FIT_HZ + 1e6, 0j, np.zeros(model.CELLS)),
                                  (model.VBP_CHECK_HZ, blocks.vbp_check, blocks.cs_check),
                                  (model.CAP_HZ, 0j, np.zeros(model.CELLS))):
        admittances = ([*blocks.cell_admittance, blocks.load_admittance] if hertz == model.CAP_HZ
                       else [0j] * (model.CELLS + 1))
        values = [vbp, *cs_values, *admittances]
        numbers = [hertz] + [part for value in values for part in (complex(value).real, complex(value).imag)]
        lines.append(" ".join(f"{value:.12e}" for value in numbers))
    (folder / model.OUTPUT_AC_FILE).write_text("\n".join(lines) + "\n")
    complex_file("ac_gm.txt", sense_names, [complex(value) for value in blocks.gm])
    complex_file("ac_cs.txt", cs_names, list(blocks.cs_impedance))
    rows = ["frequency onoise_spectrum"] + [f"{hertz:.12e} {value:.12e}"
                                             for hertz, value in zip(blocks.noise_hertz, blocks.noise_current)]
    (folder / "noise.txt").write_text("\n".join(rows) + "\n")


def test_block_results_round_trip(tmp_path):
    blocks = make_blocks(conductance=1e-10)
    write_results(tmp_path, blocks)
    read = model.read_blocks(tmp_path)
    assert np.allclose(read.currents, blocks.currents, rtol=1e-11)
    assert read.vbp_fit == pytest.approx(blocks.vbp_fit, rel=1e-11)
    assert np.allclose(read.cs_check, blocks.cs_check, rtol=1e-11)
    assert np.allclose(read.cs_volts, blocks.cs_volts, rtol=1e-11)
    assert np.allclose(read.cs_impedance, blocks.cs_impedance, rtol=1e-11)


def test_time_points_between_the_levels_are_passed_over(tmp_path):
    blocks = make_blocks(conductance=1e-10)
    write_results(tmp_path, blocks)
    lines = (tmp_path / "cs.txt").read_text().splitlines()
    between = ["5.0e-01"] + lines[1].split()[1:]
    (tmp_path / "cs.txt").write_text("\n".join([lines[0], lines[1], " ".join(between), *lines[2:]]) + "\n")
    read = model.read_blocks(tmp_path)
    assert np.allclose(read.cs_volts, blocks.cs_volts, rtol=1e-11)


def test_output_ac_lands_on_its_three_frequencies():
    points = model.output_ac_points()
    step = (model.CAP_HZ - model.VBP_FIT_HZ) / (points - 1)
    frequencies = [model.VBP_FIT_HZ + index * step for index in range(points)]
    for hertz in (model.VBP_FIT_HZ, model.VBP_CHECK_HZ, model.CAP_HZ):
        assert min(abs(value - hertz) for value in frequencies) < 1e-6


def test_output_ac_without_a_frequency_fails(tmp_path):
    write_results(tmp_path, make_blocks())
    path = tmp_path / model.OUTPUT_AC_FILE
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:3] + lines[4:]) + "\n")
    with pytest.raises(model.ModelError, match="0 rows at 4e\\+06 Hz"):
        model.read_blocks(tmp_path)


def test_the_sweep_lands_on_every_level():
    deck = model.block_deck("header.spice", "cells.spice", noise=False)
    source = next(line for line in deck.splitlines() if line.startswith("VOUT "))
    corners = source.split("PWL(")[1].rstrip(")").split()
    assert [float(value) for value in corners[1::2]] == pytest.approx(model.LEVELS)
    assert f"tran 1 {model.sweep_seconds():g} 0 1" in deck.splitlines()


def test_load_is_taken_from_its_own_ground():
    blocks = make_blocks()
    blocks.load_currents = blocks.levels / (LOAD + 1.0)
    blocks.load_ground = blocks.load_currents * 1.0
    assert model.fit_cells(blocks).load == pytest.approx(LOAD, rel=1e-12)


def test_cs_sweep_at_other_levels_fails(tmp_path):
    write_results(tmp_path, make_blocks())
    lines = (tmp_path / "cs.txt").read_text().splitlines()
    (tmp_path / "cs.txt").write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(model.ModelError, match="cs.txt has 0 time points at the output level 0.7 V"):
        model.read_blocks(tmp_path)


def test_block_deck_gives_every_supply_and_ground_its_own_ohm():
    deck = model.block_deck("header.spice", "cells.spice", noise=False)
    for line in ("RVDDA vdda_source VDDA 1", "RVDDD vddd_source VDDD 1", "RVSSD VSSD 0 1",
                 "RVSSA_BIAS VSSA_BIAS 0 1", "RVSSA_LOAD VSSA_LOAD 0 1"):
        assert line in deck.splitlines()
    assert "XBIAS VDDA VSSA_BIAS IREF VBP_BIAS VBC bias_gen" in deck
    assert "XLOAD LOADP LOADN VSSA_LOAD load" in deck
    assert "XSP0 CS0 VSSD VDDD OUT0 DUMP VDDA steer_pair" in deck
    assert not any(line.startswith(("VDDD ", "XBIAS")) and " 0 " in line for line in deck.splitlines())


def test_missing_block_results_fail(tmp_path):
    with pytest.raises(model.ModelError, match="cannot read block results"):
        model.read_blocks(tmp_path)


def test_garbled_block_results_fail(tmp_path):
    write_results(tmp_path, make_blocks())
    text = (tmp_path / "dc.txt").read_text().splitlines()
    text[2] = text[2].replace("e", "x", 1)
    (tmp_path / "dc.txt").write_text("\n".join(text) + "\n")
    with pytest.raises(model.ModelError, match="not numbers"):
        model.read_blocks(tmp_path)


def test_block_results_without_a_cell_fail(tmp_path):
    write_results(tmp_path, make_blocks())
    text = (tmp_path / "dc.txt").read_text().replace("i(vsense7) ", "i(vsense77) ")
    (tmp_path / "dc.txt").write_text(text)
    with pytest.raises(model.ModelError, match="no column i\\(vsense7\\)"):
        model.read_blocks(tmp_path)


def test_block_results_at_other_levels_fail(tmp_path):
    blocks = make_blocks()
    blocks.levels = blocks.levels + model.SWEEP_STEP / 2
    write_results(tmp_path, blocks)
    with pytest.raises(model.ModelError, match="0 time points at the output level 0 V"):
        model.read_blocks(tmp_path)


def test_agreement_of_the_model_with_itself_is_zero(tmp_path):
    blocks = make_blocks(conductance=2e-11)
    cells = model.fit_cells(blocks)
    points = model.ramp_points(cells, blocks, stimulus.RAMP_CODES)
    values = model.agreement(cells, blocks, points, tmp_path / "agree.csv")
    assert values["model_diff_lsb"] < 1e-9
    assert values["static_diff_lsb"] > 1e-3
    rows = (tmp_path / "agree.csv").read_text().splitlines()
    assert rows[0] == "code,dac_volts,model_volts,dac_inl_lsb,model_inl_lsb,static_inl_lsb" and len(rows) == 65


@pytest.mark.parametrize("index", [20, 40])
def test_agreement_finds_a_code_off_by_a_tenth(tmp_path, index):
    blocks = make_blocks()
    cells = model.fit_cells(blocks)
    points = model.ramp_points(cells, blocks, stimulus.RAMP_CODES)
    _, lsb = measure.inl_endpoint(stimulus.RAMP_CODES, points)
    shifted = points.copy()
    shifted[index] += 0.1 * lsb
    values = model.agreement(cells, blocks, shifted, tmp_path / "agree.csv")
    assert values["model_diff_lsb"] == pytest.approx(0.1, rel=1e-6)


def test_agreement_with_a_short_ramp_fails(tmp_path):
    blocks = make_blocks()
    cells = model.fit_cells(blocks)
    points = model.ramp_points(cells, blocks, stimulus.RAMP_CODES)
    with pytest.raises(measure.MeasureError):
        model.agreement(cells, blocks, points[:-1], tmp_path / "agree.csv")
    with pytest.raises(measure.MeasureError):
        model.agreement(cells, blocks, np.full(64, np.nan), tmp_path / "agree.csv")


def test_bench_needs_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(model.ModelError, match="SIGNOFF_DIR"):
        model.signoff_inputs()


def test_seeded_header_leaves_the_noise_out(tmp_path):
    nominal = tmp_path / "nominal.spice"
    nominal.write_text(".param MC_MM_SWITCH=0\n.option seed=1\n")
    sample = tmp_path / "sample.spice"
    sample.write_text(".param MC_MM_SWITCH=1\n.option seed=3\n")
    assert not model.seeded(nominal)
    assert model.seeded(sample)
    assert "noise v(noise_out)" in model.block_deck(nominal, "cells.spice", noise=True)
    assert "noise v(noise_out)" not in model.block_deck(sample, "cells.spice", noise=False)


def test_figures_without_noise(tmp_path):
    blocks = make_blocks()
    write_results(tmp_path, blocks)
    (tmp_path / "noise.txt").unlink()
    read = model.read_blocks(tmp_path, noise=False)
    values, *_ = model.figures(model.fit_cells(read), read)
    assert "noise_lsb" not in values
    with pytest.raises(model.ModelError, match="noise.txt"):
        model.read_blocks(tmp_path)
