import math
import pathlib

import numpy as np
import pytest

from soard import benchpost, measure, stimulus


def write_wave(path, time, columns):
    names = ["time"] + list(columns)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for index, t in enumerate(time):
            values = [f"{t:.12e}"] + [f"{columns[name][index]:.12e}" for name in columns]
            handle.write(" ".join(values) + "\n")


# INL against an endpoint line
def test_inl_of_a_known_bow():
    codes = np.arange(0, 1024, 16.0)
    codes[-1] = 1023
    lsb = 0.5e-3
    bow = 2.0 * 4 * codes * (1023 - codes) / 1023**2
    inl, measured_lsb = measure.inl_endpoint(codes, (codes + bow) * lsb)
    assert measured_lsb == pytest.approx(lsb, rel=1e-12)
    assert measure.worst(inl) == pytest.approx(bow.max(), rel=1e-9)
    assert bow.max() == pytest.approx(2.0, rel=1e-3)


def test_inl_sign_follows_the_error():
    codes = np.array([0.0, 100.0, 200.0, 1023.0])
    volts = codes * 1e-3
    volts[1] -= 0.3e-3
    inl, _ = measure.inl_endpoint(codes, volts)
    assert measure.worst(inl) == pytest.approx(-0.3, rel=1e-9)


def test_inl_rejects_a_falling_output():
    with pytest.raises(measure.MeasureError, match="does not rise"):
        measure.inl_endpoint([0, 1, 2], [2.0, 1.0, 0.0])


def test_inl_rejects_unsorted_codes():
    with pytest.raises(measure.MeasureError, match="rising order"):
        measure.inl_endpoint([0, 2, 1], [0.0, 1.0, 2.0])


# picking the worst value
@pytest.mark.parametrize("values, expected", [([0.2, -0.7, 0.5], -0.7), ([-0.7, 0.2, 0.5][::-1], -0.7), ([0.1, 0.9], 0.9), ([0.9, 0.1], 0.9)])
def test_worst_in_either_order(values, expected):
    assert measure.worst(values) == expected


def test_worst_of_nothing_fails():
    with pytest.raises(measure.MeasureError):
        measure.worst([])


# settling of an exponential step
def exponential(edge, tau, start, final, stop=60e-9, points=60001):
    time = np.linspace(0, stop, points)
    volts = np.where(time < edge, start, final + (start - final) * np.exp(-(time - edge) / tau))
    return time, volts


def test_settling_of_an_exponential():
    edge, tau = 10e-9, 1.2e-9
    time, volts = exponential(edge, tau, 0.0, 8e-3)
    band = 0.25e-3
    expected = tau * math.log(8e-3 / band)
    assert measure.settle_time(time, volts, edge, 8e-3, band) == pytest.approx(expected, rel=2e-3)


def test_settling_counts_from_the_given_edge():
    time, volts = exponential(10e-9, 1e-9, 0.0, 1.0)
    early = measure.settle_time(time, volts, 10e-9, 1.0, 0.01)
    late = measure.settle_time(time, volts, 12e-9, 1.0, 0.01)
    assert early - late == pytest.approx(2e-9, rel=1e-3)


def test_settling_of_a_falling_step_matches_a_rising_one():
    time, rising = exponential(10e-9, 1e-9, 0.0, 1.0)
    _, falling = exponential(10e-9, 1e-9, 1.0, 0.0)
    assert measure.settle_time(time, rising, 10e-9, 1.0, 0.01) == pytest.approx(
        measure.settle_time(time, falling, 10e-9, 0.0, 0.01), rel=1e-6
    )


def test_settling_that_never_ends_fails():
    time = np.linspace(0, 10e-9, 101)
    volts = np.sin(time * 1e9)
    with pytest.raises(measure.MeasureError, match="still outside"):
        measure.settle_time(time, volts, 1e-9, 0.0, 0.01)


# glitch area
def test_glitch_area_of_a_rectangle():
    time = np.linspace(0, 20e-9, 20001)
    volts = np.where((time >= 5e-9) & (time < 7e-9), 3e-3, 0.0)
    assert measure.glitch_area(time, volts, 0, 20e-9, 0.0) == pytest.approx(6e-12, rel=2e-3)


def test_glitch_area_counts_both_signs():
    time = np.linspace(0, 20e-9, 20001)
    volts = np.where((time >= 5e-9) & (time < 7e-9), -3e-3, 0.0)
    volts += np.where((time >= 9e-9) & (time < 10e-9), 2e-3, 0.0)
    assert measure.glitch_area(time, volts, 0, 20e-9, 0.0) == pytest.approx(8e-12, rel=2e-3)


def test_glitch_area_of_an_exponential():
    time, volts = exponential(10e-9, 1e-9, 0.0, 0.5e-3, stop=40e-9)
    assert measure.glitch_area(time, volts, 10e-9, 40e-9, 0.5e-3) == pytest.approx(0.5e-12, rel=1e-3)


def test_glitch_window_outside_the_wave_fails():
    time = np.linspace(0, 10e-9, 11)
    with pytest.raises(measure.MeasureError, match="outside"):
        measure.glitch_area(time, np.zeros(11), 5e-9, 15e-9, 0.0)


# reading waveforms and logs
def test_read_wrdata_round_trip(tmp_path):
    path = tmp_path / "wave.txt"
    write_wave(path, [0.0, 1e-9, 2e-9], {"v(outp)": [0.0, 0.1, 0.2]})
    columns = measure.read_wrdata(path)
    assert list(columns["v(outp)"]) == [0.0, 0.1, 0.2]


def test_read_wrdata_missing_file(tmp_path):
    with pytest.raises(measure.MeasureError, match="cannot read"):
        measure.read_wrdata(tmp_path / "none.txt")


def test_read_wrdata_garbled_line(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("time v(outp)\n0 0\n1e-9 0.1\n2e-9 nonsense\n")
    with pytest.raises(measure.MeasureError, match="not numbers"):
        measure.read_wrdata(path)


def test_read_wrdata_short_row(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("time v(outp)\n0 0\n1e-9\n2e-9 0.2\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(path)


# run counts written by rusage
COUNTS = """Transient iterations = 52171

Transient timepoints = 19104

Rejected timepoints = 1311

Total iterations = 52240

Transient analysis time = 871.25
"""


def test_read_counts_of_a_known_file(tmp_path):
    path = tmp_path / "counts.txt"
    path.write_text(COUNTS)
    counts = measure.read_counts(path)
    assert counts["tran_points"] == 19104
    assert counts["tran_iterations"] == 52171
    assert counts["tran_rejected"] == 1311
    assert counts["total_iterations"] == 52240
    assert counts["tran_cpu_s"] == pytest.approx(871.25)


def test_read_counts_missing_file(tmp_path):
    with pytest.raises(measure.MeasureError, match="cannot read"):
        measure.read_counts(tmp_path / "counts.txt")


def test_read_counts_lacking_a_count(tmp_path):
    path = tmp_path / "counts.txt"
    path.write_text(COUNTS.replace("Rejected timepoints = 1311\n", ""))
    with pytest.raises(measure.MeasureError, match="tran_rejected"):
        measure.read_counts(path)


def test_read_counts_garbled_value(tmp_path):
    path = tmp_path / "counts.txt"
    path.write_text(COUNTS.replace("= 19104", "= many"))
    with pytest.raises(measure.MeasureError, match="not a number"):
        measure.read_counts(path)


def test_read_counts_unknown_line(tmp_path):
    path = tmp_path / "counts.txt"
    path.write_text(COUNTS + "Error: no such vector\n")
    with pytest.raises(measure.MeasureError, match="unknown line"):
        measure.read_counts(path)


# bench figures from synthetic waveforms
def dac_wave(codes, lsb, bow_lsb=0.0, tau=1e-9, glitch=None):
    """Ideal DAC output for a code sequence, with an optional bow and glitch."""
    stop = stimulus.stop_time(codes)
    time = np.linspace(0, stop, int(stop / 10e-12) + 1)
    volts = np.zeros_like(time)
    level = 0.0
    for cycle, code in zip(stimulus.code_cycles(codes), codes):
        edge = stimulus.update_edge(cycle)
        target = (code + bow_lsb * 4 * code * (1023 - code) / 1023**2) * lsb
        after = time >= edge
        volts[after] = target + (level - target) * np.exp(-(time[after] - edge) / tau)
        level = target
    if glitch is not None:
        edge, height, width = glitch
        volts += np.where((time >= edge) & (time < edge + width), height, 0.0)
    return time, volts


def test_ramp_figures_find_the_bow(tmp_path):
    time, volts = dac_wave(stimulus.RAMP_CODES, 0.48e-3, bow_lsb=0.6)
    path = tmp_path / "ramp.txt"
    write_wave(path, time, {"v(outp)": volts})
    figures, _, _ = benchpost.ramp_figures(path)
    assert figures["inl64_lsb"] == pytest.approx(0.6, abs=0.01)
    assert figures["fs_v"] == pytest.approx(1023 * 0.48e-3, rel=1e-4)


def test_step_figures_of_a_clean_step(tmp_path):
    tau = 1e-9
    time, volts = dac_wave(stimulus.STEP_CODES, 0.5e-3, tau=tau)
    path = tmp_path / "step.txt"
    write_wave(path, time, package_columns(time, volts, volts))
    figures = benchpost.step_figures(path)
    assert figures["settle_ns"] == pytest.approx(tau * math.log(2) * 1e9, rel=0.02)
    assert figures["glitch_pvs"] == pytest.approx(0.5e-3 * tau * 1e12, rel=0.02)
    assert figures["step_lsb"] == pytest.approx(1.0, rel=1e-3)


def test_step_figures_see_a_glitch(tmp_path):
    up, _ = stimulus.measured_changes(stimulus.STEP_CODES)
    edge = stimulus.update_edge(stimulus.code_cycles(stimulus.STEP_CODES)[up])
    time, volts = dac_wave(stimulus.STEP_CODES, 0.5e-3, glitch=(edge + 0.5e-9, -5e-3, 1e-9))
    path = tmp_path / "step.txt"
    write_wave(path, time, package_columns(time, volts, volts))
    figures = benchpost.step_figures(path)
    assert figures["glitch_pvs"] > 5.0
    assert figures["glitch_down_pvs"] < 1.0


def hold_bump(code, edge_number, height):
    """A 1 ns bump on the output after one clock edge of a held feedthrough code."""
    codes = stimulus.STEP_CODES
    edge = stimulus.hold_edges(codes, stimulus.held_index(codes, code))[edge_number]
    return (edge + 0.2e-9, height, 1e-9)


def test_feedthrough_of_a_clean_step_is_nil(tmp_path):
    time, volts = dac_wave(stimulus.STEP_CODES, 0.5e-3)
    path = tmp_path / "step.txt"
    write_wave(path, time, package_columns(time, volts, volts))
    figures = benchpost.step_figures(path)
    assert abs(figures["feedthrough_lsb"]) < 1e-3
    assert set(figures) >= {"feedthrough_512_lsb", "feedthrough_1023_lsb"}


@pytest.mark.parametrize("code, edge_number, height_lsb", [
    (512, 0, -0.3), (512, 1, 0.7), (512, 2, -1.2), (1023, 0, 0.4), (1023, 2, -0.9)])
def test_feedthrough_reads_a_bump_at_each_hold_edge(tmp_path, code, edge_number, height_lsb):
    lsb = 0.5e-3
    time, volts = dac_wave(stimulus.STEP_CODES, lsb, glitch=hold_bump(code, edge_number, height_lsb * lsb))
    path = tmp_path / "step.txt"
    write_wave(path, time, package_columns(time, volts, volts))
    figures = benchpost.step_figures(path)
    assert figures[f"feedthrough_{code}_lsb"] == pytest.approx(height_lsb, rel=0.01)
    assert figures["feedthrough_lsb"] == pytest.approx(abs(height_lsb), rel=0.01)
    other = 1023 if code == 512 else 512
    assert abs(figures[f"feedthrough_{other}_lsb"]) < 1e-3


@pytest.mark.parametrize("first, second", [(0.3, -0.8), (-0.8, 0.3)])
def test_feedthrough_takes_the_larger_of_both_codes(tmp_path, first, second):
    lsb = 0.5e-3
    time, volts = dac_wave(stimulus.STEP_CODES, lsb, glitch=hold_bump(512, 1, first * lsb))
    _, bump = dac_wave(stimulus.STEP_CODES, 0.0, glitch=hold_bump(1023, 1, second * lsb))
    path = tmp_path / "step.txt"
    write_wave(path, time, package_columns(time, volts + bump, volts + bump))
    figures = benchpost.step_figures(path)
    assert figures["feedthrough_lsb"] == pytest.approx(0.8, rel=0.01)


def test_feedthrough_leaves_out_the_change_into_the_code(tmp_path):
    # the steps into 512 and 1023 at the plan's slowest output time constant end before the hold window
    time, volts = dac_wave(stimulus.STEP_CODES, 0.5e-3, tau=1.65e-9)
    path = tmp_path / "step.txt"
    write_wave(path, time, package_columns(time, volts, volts))
    assert benchpost.step_figures(path)["feedthrough_lsb"] < 0.01


def test_feedthrough_needs_a_held_code():
    with pytest.raises(ValueError, match="never held"):
        stimulus.held_index([0, 512, 511, 512], 512)


# the step with SEQ high, in the same run
def test_step_repeats_511_to_512_with_seq_high():
    codes = stimulus.STEP_CODES
    up, down, sequence_up = stimulus.step_changes(codes)
    assert (codes[up - 1], codes[up], codes[up + 1]) == (511, 512, 512)
    assert (codes[sequence_up - 1], codes[sequence_up], codes[sequence_up + 1]) == (511, 512, 512)
    assert stimulus.SEQUENCE_FROM < sequence_up and codes[stimulus.SEQUENCE_FROM] == 511
    assert codes[stimulus.SEQUENCE_FROM - 1] == 511


def test_step_registers_511_after_its_last_code():
    codes = stimulus.STEP_CODES
    text = stimulus.include_text("step", codes)
    change = stimulus.rising_edge(stimulus.code_cycles(codes)[-1] + 1) - stimulus.CODE_LEAD
    # 512 to 511 moves every bit, so each bit's source changes there
    for bit in range(stimulus.BITS):
        assert f" {change:.6g} {{{(512 >> bit) & 1}*vddd}} {change + stimulus.EDGE:.6g} " in text
    assert f".param tstop={stimulus.stop_time(codes):.6g}\n" in text
    assert stimulus.stop_time(codes) <= stimulus.update_edge(stimulus.code_cycles(codes)[-1] + 1)


def test_step_raises_seq_before_its_third_511():
    codes = stimulus.STEP_CODES
    lines = stimulus.include_text("step", codes).splitlines()
    change = stimulus.rising_edge(stimulus.code_cycles(codes)[stimulus.SEQUENCE_FROM]) - stimulus.CODE_LEAD
    source = next(line for line in lines if line.startswith("VSEQSRC"))
    assert source == (f"VSEQSRC seq_source 0 PWL(0 {{0*vddd}} {change:.6g} {{0*vddd}} "
                      f"{change + stimulus.EDGE:.6g} {{1*vddd}})")


def test_sequence_step_figures_of_a_clean_step(tmp_path):
    tau = 1e-9
    codes = stimulus.STEP_CODES
    time, volts = dac_wave(codes, 0.5e-3, tau=tau)
    path = tmp_path / "step.txt"
    write_wave(path, time, package_columns(time, volts, volts))
    figures = benchpost.step_figures(path)
    assert figures["settle_sequence_ns"] == pytest.approx(tau * math.log(2) * 1e9, rel=0.02)
    assert figures["glitch_sequence_pvs"] == pytest.approx(0.5e-3 * tau * 1e12, rel=0.02)
    assert figures["step_sequence_lsb"] == pytest.approx(1.0, rel=1e-3)
    assert figures["feedthrough_sequence_lsb"] < 1e-3


def test_sequence_step_glitch_is_its_own(tmp_path):
    codes = stimulus.STEP_CODES
    _, _, sequence_up = stimulus.step_changes(codes)
    edge = stimulus.update_edge(stimulus.code_cycles(codes)[sequence_up])
    time, volts = dac_wave(codes, 0.5e-3, glitch=(edge + 0.5e-9, 5e-3, 1e-9))
    path = tmp_path / "step.txt"
    write_wave(path, time, package_columns(time, volts, volts))
    figures = benchpost.step_figures(path)
    assert figures["glitch_sequence_pvs"] > 5.0
    assert figures["glitch_pvs"] < 1.0


def test_sequence_step_reads_a_bump_at_the_registering_edge(tmp_path):
    lsb = 0.5e-3
    codes = stimulus.STEP_CODES
    edge = stimulus.hold_edges(codes, stimulus.SEQUENCE_STEP)[2]
    time, volts = dac_wave(codes, lsb, glitch=(edge + 0.2e-9, -0.6 * lsb, 1e-9))
    path = tmp_path / "step.txt"
    write_wave(path, time, package_columns(time, volts, volts))
    figures = benchpost.step_figures(path)
    assert figures["feedthrough_sequence_lsb"] == pytest.approx(0.6, rel=0.01)
    assert figures["feedthrough_lsb"] < 1e-3


def test_step_figures_without_output_column(tmp_path):
    path = tmp_path / "step.txt"
    write_wave(path, [0.0, 1e-9, 2e-9], {"v(outn)": [0.0, 0.1, 0.2]})
    with pytest.raises(measure.MeasureError, match="no outp_die"):
        benchpost.step_figures(path)


def test_step_figures_need_the_bench_ground_reading(tmp_path):
    time, volts = dac_wave(stimulus.STEP_CODES, 0.5e-3)
    columns = package_columns(time, volts, volts)
    del columns["outp_board"]
    path = tmp_path / "step.txt"
    write_wave(path, time, columns)
    with pytest.raises(measure.MeasureError, match="no outp_board"):
        benchpost.step_figures(path)


# the step in the package
RAIL_LEVELS = {"v(vdda)": 1.8, "v(vssa)": 0.0, "v(vddd)": 1.8, "v(vssd)": 0.0, "v(vdddrv)": 1.8, "v(vssdrv)": 0.0}


def package_columns(time, die, board, ring=None):
    """Columns of a package step: OUTP against die-side VSSA and the bench, and quiet rails
    unless a ring (rail, edge, start after it, peak to peak) is given."""
    columns = {"outp_die": die, "outp_board": board}
    for name, level in RAIL_LEVELS.items():
        columns[name] = np.full_like(time, level)
    if ring is not None:
        name, edge, after, swing = ring
        inside = time >= edge + after
        columns[name] = columns[name] + np.where(inside, 0.5 * swing * np.sin(2 * np.pi * 1e9 * (time - edge)), 0.0)
    return columns


@pytest.mark.parametrize("die_lsb, board_lsb", [(0.3, -0.45), (-0.45, 0.3)])
def test_package_step_takes_the_worse_reading(tmp_path, die_lsb, board_lsb):
    lsb = 0.5e-3
    codes = stimulus.STEP_CODES
    time, die = dac_wave(codes, lsb, glitch=hold_bump(1023, 1, die_lsb * lsb))
    _, board = dac_wave(codes, lsb, glitch=hold_bump(512, 0, board_lsb * lsb))
    path = tmp_path / "step.txt"
    write_wave(path, time, package_columns(time, die, board))
    figures = benchpost.step_figures(path)
    assert figures["die_feedthrough_lsb"] == pytest.approx(abs(die_lsb), rel=0.01)
    assert figures["board_feedthrough_lsb"] == pytest.approx(abs(board_lsb), rel=0.01)
    assert figures["feedthrough_lsb"] == pytest.approx(0.45, rel=0.01)
    assert figures["ring_late_mv"] == pytest.approx(0.0, abs=1e-9)


def test_package_step_reads_late_ringing(tmp_path):
    lsb = 0.5e-3
    codes = stimulus.STEP_CODES
    time, volts = dac_wave(codes, lsb)
    edge = stimulus.hold_edges(codes, stimulus.held_index(codes, 512))[1]
    path = tmp_path / "step.txt"
    write_wave(path, time, package_columns(time, volts, volts, ring=("v(vssdrv)", edge, 6e-9, 0.4e-3)))
    assert benchpost.step_figures(path)["ring_late_mv"] == pytest.approx(0.4, rel=0.02)


def test_package_step_ringing_before_5_ns_is_not_late(tmp_path):
    lsb = 0.5e-3
    codes = stimulus.STEP_CODES
    time, volts = dac_wave(codes, lsb)
    edge = stimulus.hold_edges(codes, stimulus.held_index(codes, 1023))[0]
    columns = package_columns(time, volts, volts)
    early = (time >= edge) & (time < edge + 4e-9)
    columns["v(vddd)"] = columns["v(vddd)"] + np.where(early, 5e-3, 0.0)
    path = tmp_path / "step.txt"
    write_wave(path, time, columns)
    assert benchpost.step_figures(path)["ring_late_mv"] == pytest.approx(0.0, abs=1e-9)


def test_package_step_without_a_rail_fails(tmp_path):
    lsb = 0.5e-3
    time, volts = dac_wave(stimulus.STEP_CODES, lsb)
    columns = package_columns(time, volts, volts)
    del columns["v(vdddrv)"]
    path = tmp_path / "step.txt"
    write_wave(path, time, columns)
    with pytest.raises(measure.MeasureError, match="no v\\(vdddrv\\)"):
        benchpost.step_figures(path)


def test_time_grid_covers_both_measured_changes():
    codes = stimulus.STEP_CODES
    cycles = stimulus.code_cycles(codes)
    up, down = stimulus.measured_changes(codes)
    assert (codes[up - 1], codes[up]) == (511, 512)
    assert (codes[down - 1], codes[down]) == (512, 511)
    grid = np.array(stimulus.time_grid(codes, stimulus.step_changes(codes), stimulus.step_holds(codes)))
    for index in stimulus.step_changes(codes):
        edge = stimulus.update_edge(cycles[index])
        window = grid[(grid >= edge) & (grid <= edge + stimulus.GRID_SPAN + 1e-15)]
        assert window[0] == pytest.approx(edge)
        assert window[-1] == pytest.approx(edge + stimulus.GRID_SPAN)
        assert np.diff(window) == pytest.approx(stimulus.GRID_PITCH)
    assert np.all(np.diff(grid) > 0)


def test_time_grid_covers_every_hold_edge():
    codes = stimulus.STEP_CODES
    grid = np.array(stimulus.time_grid(codes, stimulus.step_changes(codes), stimulus.step_holds(codes)))
    for index in stimulus.step_holds(codes):
        for edge in stimulus.hold_edges(codes, index):
            window = grid[(grid >= edge - 1e-15) & (grid <= edge + stimulus.FEEDTHROUGH_SPAN + 1e-15)]
            assert window.size == round(stimulus.FEEDTHROUGH_SPAN / stimulus.GRID_PITCH) + 1


def test_only_the_step_stimuli_have_a_time_grid():
    assert "VGRID" in stimulus.include_text("step", stimulus.STEP_CODES)
    assert "VGRID" not in stimulus.include_text("ramp", stimulus.RAMP_CODES)
    assert "VGRID" not in stimulus.include_text("ramp_sequence", stimulus.RAMP_CODES, sequence=True)


# SEQ in the stimulus
@pytest.mark.parametrize("name", sorted(set(stimulus.BENCHES) - {"step"}))
def test_seq_is_driven_like_the_code_bits(name):
    codes, high = stimulus.BENCHES[name]
    lines = stimulus.include_text(name, codes, high).splitlines()
    assert f"VSEQSRC seq_source 0 {{{1 if high else 0}*vddd}}" in lines
    assert "RSEQ seq_source SEQ 50" in lines and "RCODE0 code_source0 CODE0 50" in lines
    assert high == name.endswith("_sequence")


def test_segment_holds_seq_low():
    assert "VSEQSRC seq_source 0 {0*vddd}" in stimulus.segment_text(list(range(64)), "* segment")


@pytest.mark.parametrize("name", sorted(stimulus.BENCHES) + [f"{stimulus.SEQUENCE_CHECKS}_checks", "driver_grid"])
def test_committed_stimulus_is_the_generators(tmp_path, name):
    stimulus.main(["stimulus", str(tmp_path)])
    committed = pathlib.Path("benches/stimulus") / f"{name}.inc"
    assert committed.read_text() == (tmp_path / f"{name}.inc").read_text(), "run make stimulus"


def test_sequence_checks_read_the_order_at_512():
    order = list(range(31))
    order[15], order[3] = 3, 15
    text = stimulus.sequence_checks_text(stimulus.STEP_CODES, order)
    assert "let new_cell_gate_v = v(xdut.sw3)[point]" in text
    assert "let row_cell_gate_v = v(xdut.sw15)[point]" in text
    read = stimulus.update_edge(stimulus.code_cycles(stimulus.STEP_CODES)[11]) + stimulus.READ_DELAY
    assert f"let read_time = {read:.6g}" in text


def test_sequence_checks_need_a_new_cell_at_512():
    with pytest.raises(ValueError, match="row-column"):
        stimulus.sequence_checks_text(stimulus.STEP_CODES, list(range(31)))


def test_sequence_checks_need_512_at_their_index():
    order = list(range(31))
    order[15], order[3] = 3, 15
    with pytest.raises(ValueError, match="not 512"):
        stimulus.sequence_checks_text(stimulus.STEP_CODES, order, index=stimulus.SEQUENCE_FROM)


# the cell decoder's outputs in the power bench
def decoder_wave(codes, stuck=None, high=1.8):
    """Ideal cell decoder outputs for a code sequence, each bit set 1 ns after its rising edge."""
    stop = stimulus.stop_time(codes)
    time = np.linspace(0, stop, int(stop / 100e-12) + 1)
    columns = {f"v(dec_d{bit})": np.zeros_like(time) for bit in range(36)}
    for cycle, code in zip(stimulus.code_cycles(codes), codes):
        after = time >= stimulus.rising_edge(cycle) + 1e-9
        for bit, level in enumerate(benchpost.decoder_levels(code)):
            columns[f"v(dec_d{bit})"][after] = high * level
    if stuck is not None:
        columns[f"v(dec_d{stuck})"][:] = 0.0
    return time, columns


@pytest.mark.parametrize("code, ones", [(0, []), (31, [31, 32, 33, 34, 35]), (32, [0]), (1023, list(range(36)))])
def test_decoder_levels_of_known_codes(code, ones):
    levels = benchpost.decoder_levels(code)
    assert len(levels) == 36
    assert [bit for bit, level in enumerate(levels) if level] == ones


def test_decoder_levels_count_the_thermometer():
    for code in range(0, 1024, 32):
        assert sum(benchpost.decoder_levels(code)[:31]) == code >> 5


def test_power_figures_of_a_following_decoder(tmp_path):
    time, columns = decoder_wave(stimulus.POWER_CODES)
    path = tmp_path / "power.txt"
    write_wave(path, time, columns)
    figures = benchpost.power_figures(path)
    assert figures["decoder_high_min_v"] == pytest.approx(1.8)
    assert figures["decoder_low_max_v"] == pytest.approx(0.0)


def test_power_figures_see_a_stuck_output(tmp_path):
    time, columns = decoder_wave(stimulus.POWER_CODES, stuck=20)
    path = tmp_path / "power.txt"
    write_wave(path, time, columns)
    assert benchpost.power_figures(path)["decoder_high_min_v"] == pytest.approx(0.0)


def test_power_figures_without_a_decoder_column(tmp_path):
    time, columns = decoder_wave(stimulus.POWER_CODES)
    del columns["v(dec_d35)"]
    path = tmp_path / "power.txt"
    write_wave(path, time, columns)
    with pytest.raises(measure.MeasureError, match="no v\\(dec_d35\\)"):
        benchpost.power_figures(path)


def test_wake_post_prints_its_counts_only(tmp_path, monkeypatch, capsys):
    # the wake-up deck has no decoder, so its post must not look for one
    write_wave(tmp_path / "wake.txt", np.array([0.0, 1e-6]), {"v(vbp)": np.array([1.8, 0.52])})
    (tmp_path / "counts.txt").write_text(COUNTS)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert benchpost.main(["benchpost", "wake"]) == 0
    printed = capsys.readouterr().out
    assert "tran_points = 19104" in printed
    assert "decoder" not in printed


def test_driver_grid_covers_both_changes_every_5_ps():
    text = stimulus.driver_grid_text()
    values = [float(word) for word in text.split("PWL(")[1].split(")")[0].split()[0::2]]
    times = np.array(values[1:])
    for edge in stimulus.DRIVER_EDGES:
        window = times[(times >= edge - 0.1e-9 - 1e-15) & (times <= edge + 2.4e-9 + 1e-15)]
        assert window.size == 501
        assert np.diff(window) == pytest.approx(5e-12)
    assert np.all(np.diff(times) > 0)
