"""Model equations against known answers."""

import math

import numpy as np
import pytest

from soard import model, stimulus

UNIT = 1e-6 * 1000 / 1023
LOAD = 500.0


def make_blocks(currents=None, conductance=0.0, curvature=0.0, gain=1e-4, tau=75e-9):
    """Block results of an ideal array: binary weights, every cell with the same g per LSB."""
    weights = np.array(model.CELL_WEIGHTS, dtype=float)
    currents = UNIT * weights if currents is None else np.asarray(currents, dtype=float)
    levels = np.array(model.OUT_LEVELS)
    g = conductance * weights
    h = curvature * weights
    table = currents[None, :] - g[None, :] * levels[:, None] - h[None, :] * levels[:, None] ** 2
    s_tau = 2j * math.pi * model.VBP_FIT_HZ * tau
    cs_volts = 0.7 + 0.1 * levels[:, None] + np.zeros((3, model.CELLS))
    cs_admittance = 30e-6 * weights + 2j * math.pi * model.CS_HZ * 100e-15
    return model.Blocks(
        levels=levels,
        currents=table,
        load_currents=levels / LOAD,
        cs_volts=cs_volts,
        vbp=0.52,
        vbc=0.55,
        vbp_fit=gain * s_tau / (1 + s_tau),
        vbp_check=model.first_order_vbp(gain, tau, model.VBP_CHECK_HZ),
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
    assert cells.conductance[0] == pytest.approx(32 * 2e-10, rel=1e-9)
    assert cells.curvature[35] == pytest.approx(16 * 1e-10, rel=1e-9)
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
    blocks = make_blocks(gain=1.2e-4, tau=74e-9)
    gain, tau = model.vbp_response(blocks)
    assert gain == pytest.approx(1.2e-4, rel=1e-9)
    assert tau == pytest.approx(74e-9, rel=1e-9)


def test_vbp_fit_refuses_a_wrong_sign():
    blocks = make_blocks()
    blocks.vbp_fit = -blocks.vbp_fit
    with pytest.raises(model.ModelError, match="high-pass"):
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
    # Near code 1023 the CS sum rises at about 2 V_fs per full scale, so VBP sits near
    # gain tau dX/dt above its level and the output drops by R_L gm VBP.
    blocks = make_blocks(gain=1e-4, tau=75e-9)
    blocks.cs_volts[:] = 0.7
    cells = model.fit_cells(blocks)
    codes = stimulus.RAMP_CODES
    static = model.ramp_points(cells, blocks, codes, with_vbp=False)
    moved = model.ramp_points(cells, blocks, codes)
    slope = 2 * static[-1] * (16 / 1023) / stimulus.PERIOD
    expected = -LOAD * cells.gm.sum() * 1e-4 * 75e-9 * slope
    assert expected * 1.05 < moved[-1] - static[-1] < expected * 0.6

    quiet = make_blocks(gain=1e-9, tau=75e-9)
    quiet.cs_volts[:] = 0.7
    difference = model.ramp_points(model.fit_cells(quiet), quiet, codes) - static
    assert np.max(np.abs(difference)) < np.max(np.abs(moved - static)) / 100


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
    cs = " ".join(f"v(cs{cell})" for cell in range(model.CELLS))
    rows = [f"v-sweep {sense} i(vload_sense) v(vbp) v(vbc) {cs}"]
    for index, level in enumerate(blocks.levels):
        values = [level, *blocks.currents[index], -blocks.load_currents[index], blocks.vbp, blocks.vbc,
                  *blocks.cs_volts[index]]
        rows.append(" ".join(f"{value:.12e}" for value in values))
    (folder / "dc.txt").write_text("\n".join(rows) + "\n")

    def complex_file(name, names, values):
        header = " ".join(["frequency"] + [item for item in names for _ in (0, 1)])
        numbers = [1.0] + [part for value in values for part in (value.real, value.imag)]
        (folder / name).write_text(header + "\n" + " ".join(f"{value:.12e}" for value in numbers) + "\n")

    complex_file("ac_fit.txt", ["v(vbp)"], [blocks.vbp_fit])
    complex_file("ac_check.txt", ["v(vbp)"], [blocks.vbp_check])
    sense_names = [f"i(vsense{cell})" for cell in range(model.CELLS)]
    complex_file("ac_cap.txt", sense_names + ["i(vload_sense)"], [*blocks.cell_admittance, blocks.load_admittance])
    complex_file("ac_gm.txt", sense_names, [complex(value) for value in blocks.gm])
    complex_file("ac_cs.txt", [f"v(cs{cell})" for cell in range(model.CELLS)], list(blocks.cs_impedance))
    rows = ["frequency onoise_spectrum"] + [f"{hertz:.12e} {value:.12e}"
                                             for hertz, value in zip(blocks.noise_hertz, blocks.noise_current)]
    (folder / "noise.txt").write_text("\n".join(rows) + "\n")


def test_block_results_round_trip(tmp_path):
    blocks = make_blocks(conductance=1e-10)
    write_results(tmp_path, blocks)
    read = model.read_blocks(tmp_path)
    assert np.allclose(read.currents, blocks.currents, rtol=1e-11)
    assert read.vbp_fit == pytest.approx(blocks.vbp_fit, rel=1e-11)
    assert np.allclose(read.cs_impedance, blocks.cs_impedance, rtol=1e-11)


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
    blocks.levels = np.array([0.0, 0.25, 0.5])
    write_results(tmp_path, blocks)
    with pytest.raises(model.ModelError, match="output levels"):
        model.read_blocks(tmp_path)


def test_wrong_start_state_fails():
    good = {"gate_high_min_v": 1.8, "gate_low_max_v": 0.0, "vbp_drift_mv": 0.1}
    model.check_state(good, "here")
    with pytest.raises(model.ModelError, match="wrong state"):
        model.check_state({**good, "gate_low_max_v": 0.9}, "here")
    with pytest.raises(model.ModelError, match="printed no vbp_drift_mv"):
        model.check_state({"gate_high_min_v": 1.8, "gate_low_max_v": 0.0}, "here")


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
