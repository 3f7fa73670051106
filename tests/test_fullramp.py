import re
import sys

import numpy as np
import pytest

from soard import fullramp, measure, stimulus

CODES = np.arange(1024)
LSB = 0.49e-3


def write_points(path, codes, volts, header="code,volts"):
    lines = [header] + [f"{code},{value:.9g}" for code, value in zip(codes, volts)]
    path.write_text("\n".join(lines) + "\n")
    return path


def segment_records(volts):
    return {first: volts[first:first + 64] for first in range(0, 1024, 64)}


# linearity over the joined codes
def test_linear_ramp_has_no_error():
    result = fullramp.linearity(0.012 + CODES * LSB)
    assert result["lsb_v"] == pytest.approx(LSB, rel=1e-12)
    assert result["fs_v"] == pytest.approx(0.012 + 1023 * LSB, rel=1e-12)
    assert abs(result["dnl_lsb"]) < 1e-9 and abs(result["inl_lsb"]) < 1e-9
    assert result["monotonic"] and result["falling"] == []


def test_wide_step_gives_its_dnl():
    steps = np.full(1023, 1.0)
    steps[599] = 2.0
    volts = np.concatenate(([0.0], np.cumsum(steps))) * 1e-3
    result = fullramp.linearity(volts)
    lsb = 1024 / 1023
    assert result["lsb_v"] == pytest.approx(lsb * 1e-3, rel=1e-12)
    assert result["dnl_code"] == 600
    assert result["dnl_lsb"] == pytest.approx(2 / lsb - 1, rel=1e-9)
    assert result["inl_code"] == 599
    assert result["inl_lsb"] == pytest.approx(599 / lsb - 599, rel=1e-9)


def test_bow_of_known_size():
    bow = 0.7 * 4 * CODES * (1023 - CODES) / 1023**2
    result = fullramp.linearity((CODES + bow) * LSB)
    assert result["inl_lsb"] == pytest.approx(0.7, rel=1e-5)
    assert result["inl_code"] in (511, 512)
    assert abs(result["dnl_lsb"]) == pytest.approx(0.7 * 4 * 1022 / 1023**2, rel=1e-6)
    sagging = fullramp.linearity((CODES - bow) * LSB)
    assert sagging["inl_lsb"] == pytest.approx(-0.7, rel=1e-5)


@pytest.mark.parametrize("first, second", [(100, 800), (800, 100)])
def test_worst_dnl_in_either_order(first, second):
    steps = np.full(1023, 1.0)
    steps[first - 1] += 0.4
    steps[second - 1] -= 0.6
    volts = np.concatenate(([0.0], np.cumsum(steps))) * 1e-3
    result = fullramp.linearity(volts)
    assert result["dnl_code"] == second
    assert result["dnl_lsb"] == pytest.approx(0.4 * 1023 / 1022.8 - 1, rel=1e-9)


def test_a_stuck_code_is_a_dnl_of_minus_one_and_not_monotonic():
    volts = CODES * LSB
    volts[301:] -= LSB
    result = fullramp.linearity(volts)
    assert result["dnl_code"] == 301
    assert result["dnl_lsb"] == pytest.approx(-1.0, abs=1e-9)
    assert not result["monotonic"] and result["falling"] == [301]


def test_a_join_with_a_step_of_its_own_stands_out():
    steps = np.full(1023, 1.0)
    steps[np.arange(31, 1023, 32)] += 0.05
    volts = np.concatenate(([0.0], np.cumsum(steps))) * 1e-3
    assert fullramp.join_departure(fullramp.linearity(volts)["dnl"])[0] == pytest.approx(0.0, abs=1e-9)
    steps[383] -= 0.2
    volts = np.concatenate(([0.0], np.cumsum(steps))) * 1e-3
    departure, code = fullramp.join_departure(fullramp.linearity(volts)["dnl"])
    assert code == 384
    assert departure == pytest.approx(-0.2 * 1023 / volts[-1] * 1e-3, rel=1e-9)


def test_coarse_codes_of_a_bow():
    bow = 0.3 * 4 * CODES * (1023 - CODES) / 1023**2
    assert fullramp.coarse_inl((CODES + bow) * LSB) == pytest.approx(0.3 * 4 * 520 * 503 / 1023**2, rel=1e-9)


def test_a_voltage_that_is_not_a_number_fails():
    volts = CODES * LSB
    volts[10] = np.nan
    with pytest.raises(measure.MeasureError, match="not a number"):
        fullramp.linearity(volts)


# segment records
def test_segment_record_reads_back(tmp_path):
    codes = list(range(128, 192))
    path = write_points(tmp_path / "segment.csv", codes, np.array(codes) * LSB)
    assert fullramp.read_points(path, 128) == pytest.approx(np.array(codes) * LSB, rel=1e-8)


def test_a_missing_code_fails(tmp_path):
    codes = [code for code in range(128, 192) if code != 150]
    path = write_points(tmp_path / "segment.csv", codes, np.array(codes) * LSB)
    with pytest.raises(measure.MeasureError, match="segment from code 128: .* lacks codes 150"):
        fullramp.read_points(path, 128)


def test_a_garbled_record_fails(tmp_path):
    path = tmp_path / "segment.csv"
    path.write_text("code,volts\n128,0.0627\n129,0.06x3\n")
    with pytest.raises(measure.MeasureError, match="line 3 .* is not a code and a voltage: 129,0.06x3"):
        fullramp.read_points(path, 128)
    write_points(path, range(128, 192), np.arange(128, 192) * LSB, header="time,volts")
    with pytest.raises(measure.MeasureError, match="header code,volts"):
        fullramp.read_points(path, 128)


def test_a_missing_record_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="segment from code 64: cannot read"):
        fullramp.read_points(tmp_path / "absent.csv", 64)


def test_join_puts_the_segments_in_code_order():
    volts = CODES * LSB
    records = segment_records(volts)
    shuffled = {first: records[first] for first in sorted(records, reverse=True)}
    assert fullramp.join(shuffled) == pytest.approx(volts, rel=1e-12)


def test_join_names_a_missing_segment():
    records = segment_records(CODES * LSB)
    del records[320]
    with pytest.raises(measure.MeasureError, match="no record of the segments from codes 320"):
        fullramp.join(records)


def test_join_rejects_a_short_segment():
    records = segment_records(CODES * LSB)
    records[448] = records[448][:-1]
    with pytest.raises(measure.MeasureError, match="segment from code 448 holds 63 codes"):
        fullramp.join(records)


# post script of a segment run
def test_segment_points_and_start_shift(tmp_path):
    codes = list(range(512, 576))
    reads = [stimulus.update_edge(cycle) + stimulus.READ_DELAY for cycle in stimulus.code_cycles(codes)]
    time = np.concatenate(([0.0], np.array(reads), [stimulus.stop_time(codes)]))
    volts = np.concatenate(([512 * LSB - 0.02 * LSB], np.array(codes) * LSB, [575 * LSB]))
    path = tmp_path / "ramp.txt"
    with open(path, "w") as handle:
        handle.write("time v(outp) v(outn)\n")
        for t, v in zip(time, volts):
            handle.write(f"{t:.12e} {v:.12e} {0.5 - v:.12e}\n")
    points, shift, swing = fullramp.segment_points(path, codes)
    assert points == pytest.approx(np.array(codes) * LSB, rel=1e-9)
    assert shift == pytest.approx(0.02, rel=1e-6)
    assert swing == pytest.approx(0.02, rel=1e-6)


def test_a_dip_before_the_first_read_is_a_lead_in_swing(tmp_path):
    codes = list(range(512, 576))
    reads = [stimulus.update_edge(cycle) + stimulus.READ_DELAY for cycle in stimulus.code_cycles(codes)]
    time = np.concatenate(([0.0, 20e-9, 50e-9], np.array(reads)))
    volts = np.concatenate(([512 * LSB, 0.0, 0.0], np.array(codes) * LSB))
    path = tmp_path / "ramp.txt"
    path.write_text("time v(outp)\n" + "".join(f"{t:.12e} {v:.12e}\n" for t, v in zip(time, volts)))
    _, shift, swing = fullramp.segment_points(path, codes)
    assert shift == pytest.approx(0.0, abs=1e-9)
    assert swing == pytest.approx(512, rel=1e-9)


# segment decks
def test_segment_holds_its_first_code_through_reset():
    codes = list(range(512, 576))
    text = stimulus.segment_text(codes, "* segment")
    assert stimulus.SEGMENT_RELEASE + stimulus.EDGE < stimulus.rising_edge(0)
    assert "VCODE9 code_source9 0 PWL(0 {1*vddd})" in text
    assert "VCODE5 code_source5 0 PWL(0 {0*vddd} " in text
    assert stimulus.bit_waveform(codes, 9, held=True) == [(0.0, 1)]
    assert fullramp.first_read(codes) == pytest.approx(73e-9, rel=1e-12)


def test_checks_expect_the_first_code_at_the_gates():
    text = fullramp.checks_text(list(range(544, 608)))
    high = text.split("foreach gate ")[1].splitlines()[0].split()
    low = text.split("foreach gate ")[2].splitlines()[0].split()
    assert high[:17] == [f"swb{cell}" for cell in range(17)] and high[17] == "sw17"
    assert "swb36" not in high and len(high) == len(low) == 36
    assert "sw36" not in low and low[0] == "sw0" and low[17] == "swb17"
    assert "sw35" in high and "sw31" in high


def test_deck_needs_the_ramp_lines():
    ramp = fullramp.RAMP_DECK.read_text()
    deck = fullramp.deck_text(ramp, list(range(64, 128)), "a.inc", "b.inc")
    assert deck.startswith("fullramp segment, codes 64 to 127\n")
    assert ".include a.inc" in deck and ".include b.inc" in deck
    assert "latches_code0_dut" not in deck and "benches/stimulus/ramp.inc" not in deck
    with pytest.raises(fullramp.FullrampError, match="dac_checks.inc"):
        fullramp.deck_text(ramp.replace(fullramp.RAMP_CHECKS, ""), list(range(64, 128)), "a.inc", "b.inc")


# the model's figures
def test_model_figures_are_read():
    words = [sys.executable, "-c", "print('dnl_lsb = 0.12'); print('inl_lsb = -0.31')"]
    figures, _, failed = fullramp.model_figures("json", words)
    assert figures == {"dnl_lsb": 0.12, "inl_lsb": -0.31} and not failed


def test_a_missing_model_fails():
    figures, reason, failed = fullramp.model_figures("soard.no_such_model")
    assert figures is None and failed
    assert "is not found" in reason


@pytest.mark.parametrize("script, reason", [
    ("print('dnl_lsb = 0.12')", "no line for inl_lsb"),
    ("print('dnl_lsb = nan'); print('inl_lsb = 0.3')", "dnl_lsb = nan"),
    ("import sys; sys.exit('no cell currents')", "exited 1 (no cell currents)"),
])
def test_a_failed_model_is_a_failure(script, reason):
    figures, text, failed = fullramp.model_figures("json", [sys.executable, "-c", script])
    assert figures is None and failed
    assert reason in text


# the whole target on fake segment runs
RUN_LOG = """gate_high_min_v = 1.8
gate_low_max_v = 3.1e-09
read_gate_high_min_v = 1.8
read_gate_low_max_v = 9.7e-07
vbp_drift_mv = 0.0013
"""


def fake_pool(volts, skip=(), swing=0.05):
    def run_pool(invocations, pool):
        for invocation in invocations:
            first = int(invocation.name.rpartition("_")[2])
            folder = invocation.out / "spec" / "segment" / "tt"
            folder.mkdir(parents=True)
            (folder / "run.log").write_text(RUN_LOG)
            (folder / "post.log").write_text(
                f"first_code = {first}\nstart_shift_lsb = 1e-05\nlead_swing_lsb = {swing}\n"
                "tran_points = 12000\ntran_iterations = 46000\ntran_cpu_s = 580\n")
            if first not in skip:
                codes = range(first, first + 64)
                write_points(folder / "segment.csv", codes, volts[first:first + 64])
            invocation.returncode, invocation.wall_s, invocation.cpu_s, invocation.peak_gb = 0, 600.0, 610.0, 1.6
        return 700.0
    return run_pool


def use_tmp(tmp_path, monkeypatch, run_pool):
    monkeypatch.setattr(fullramp, "BUILD", tmp_path / "build")
    monkeypatch.setattr(fullramp, "DOC", tmp_path / "fullramp.rst")
    monkeypatch.setattr(fullramp, "run_pool", run_pool)
    # stand in for the model, which would otherwise simulate its block deck
    monkeypatch.setattr(fullramp, "model_figures", lambda: (None, "the model is not run in this test", False))


def test_record_of_a_bowed_ramp(tmp_path, monkeypatch):
    bow = 0.4 * 4 * CODES * (1023 - CODES) / 1023**2
    use_tmp(tmp_path, monkeypatch, fake_pool((CODES + bow) * LSB))
    model = ({"dnl_lsb": 0.067, "inl_lsb": 0.103, "monotonic": 1.0, "fs_v": 0.49662, "lsb_mv": 0.48546},
             "python3 -m soard.model --corner tt --codes 1024", False)
    monkeypatch.setattr(fullramp, "model_figures", lambda: model)
    assert fullramp.main(["run", "--jobs", "2"]) == 0
    record = (tmp_path / "fullramp.rst").read_text()
    assert record.startswith("Full ramp over 1024 codes\n")
    assert "generated by soard/fullramp.py" in record.splitlines()[3]
    assert re.search(r"\+0\.400 \(code 51[12]\)", record)
    assert "The model's figures come from ``python3 -m soard.model --corner tt --codes 1024``" in record
    assert "0.103" in record and "0.49662" in record
    assert "192,000" in record and "9,280" in record
    rows = (tmp_path / "build" / "fullramp.csv").read_text().splitlines()
    assert rows[0] == "code,volts,dnl_lsb,inl_lsb,segment" and len(rows) == 1025
    assert rows[512].startswith("511,") and rows[-1].endswith(",15")


def test_there_is_no_record_without_a_run(tmp_path, monkeypatch):
    use_tmp(tmp_path, monkeypatch, None)
    with pytest.raises(SystemExit):
        fullramp.main(["record"])


def test_a_missing_segment_record_fails_the_target(tmp_path, monkeypatch):
    use_tmp(tmp_path, monkeypatch, fake_pool(CODES * LSB, skip=(320,)))
    assert fullramp.main(["run", "--jobs", "2"]) == 1
    record = (tmp_path / "fullramp.rst").read_text()
    assert "No DNL or INL was measured, because no record of the segments from codes 320" in record
    assert "segment from code 320: cannot read" in record


def test_a_start_that_swings_fails_the_target(tmp_path, monkeypatch):
    use_tmp(tmp_path, monkeypatch, fake_pool(CODES * LSB, swing=512))
    assert fullramp.main(["run", "--jobs", "2"]) == 1
    assert "swings 512 LSB from the operating point" in (tmp_path / "fullramp.rst").read_text()
