"""Coarse-ramp bench and its agreement with the model."""

import subprocess

import numpy as np
import pytest

from soard import dacramp, model, sequence, stimulus

GOOD_STATE = {"gate_high_min_v": 1.8, "gate_low_max_v": 0.0, "vbp_v": 0.52, "vbp_drift_mv": 0.1}


@pytest.fixture
def root(tmp_path):
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches/fixture.inc").write_text("R1 a 0 1k\n")
    (tmp_path / "benches/ramp.sp").write_text(
        "ramp\n.model x d_cosim simulation=\"$ROOT/build/rtl/soard_cosim.so\"\n"
        ".include benches/fixture.inc\n.include /opt/kit/models.spice\n.end\n")
    (tmp_path / "benches/ramp_sequence.sp").write_text(
        "ramp_sequence\n* SEQ high\n.include benches/fixture.inc\n.end\n")
    return tmp_path


def test_inline_writes_in_project_includes(root):
    body = dacramp.deck_body(root)
    assert "R1 a 0 1k" in body
    assert ".include /opt/kit/models.spice" in body
    assert f"simulation=\"{root}/build/rtl/soard_cosim.so\"" in body
    assert not body.startswith("ramp")


def test_wrong_start_state_fails():
    dacramp.check_state(GOOD_STATE, "here")
    with pytest.raises(dacramp.RampError, match="wrong state"):
        dacramp.check_state({**GOOD_STATE, "gate_low_max_v": 0.9}, "here")
    with pytest.raises(dacramp.RampError, match="wrong state"):
        dacramp.check_state({**GOOD_STATE, "vbp_drift_mv": -1.5}, "here")
    with pytest.raises(dacramp.RampError, match="printed no vbp_drift_mv"):
        dacramp.check_state({"gate_high_min_v": 1.8, "gate_low_max_v": 0.0}, "here")


def test_bench_needs_signoff(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert dacramp.main([]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err


# the bench with its simulations replaced

RAMP_POINTS = np.array(stimulus.RAMP_CODES, dtype=float) * 0.5 / 1023


def fake_bench(root, monkeypatch, state=None, blocks_fail=False):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.setenv(name, str(root / name.lower()))
    (root / "signoff_dir").mkdir()
    monkeypatch.chdir(root)
    calls = []

    def run_blocks(folder, header, netlist, noise=None):
        calls.append(("blocks", noise))
        if blocks_fail:
            raise model.ModelError("ngspice failed on blocks.sp (exit 1)")
        return "blocks"

    def simulate(folder, header, netlist, project, source=dacramp.RAMP_DECK):
        calls.append(("ramp", str(source)))
        figures = {"inl64_lsb": 0.0, "fs_v": 0.5, "tran_points": 12000.0}
        return RAMP_POINTS.copy(), {**figures, **(state or GOOD_STATE)}

    def agreement(cells, blocks, dac, path, order=None):
        calls.append(("agreement", order))
        assert np.array_equal(dac, RAMP_POINTS)
        return {"model_diff_lsb": 0.021, "static_diff_lsb": 0.063, "model_inl64_lsb": 0.125}

    monkeypatch.setattr(model, "run_blocks", run_blocks)
    monkeypatch.setattr(model, "fit_cells", lambda blocks: "cells")
    monkeypatch.setattr(model, "agreement", agreement)
    monkeypatch.setattr(dacramp, "simulate", simulate)
    return calls


def test_bench_prints_the_agreement_beside_the_ramp(root, monkeypatch, capsys):
    calls = fake_bench(root, monkeypatch)
    assert dacramp.main([]) == 0
    printed = capsys.readouterr().out
    assert "inl64_lsb = 0\n" in printed and "model_diff_lsb = 0.021\n" in printed
    assert "static_diff_lsb = 0.063\n" in printed and "tran_points = 12000\n" in printed
    assert calls == [("blocks", False), ("ramp", "benches/ramp.sp"), ("agreement", None)]
    assert (root / "signoff_dir/ramp_points.csv").read_text().splitlines()[1] == "0,0,0.00000"


def test_sequence_bench_plays_its_own_deck_in_the_committed_order(root, monkeypatch, capsys):
    calls = fake_bench(root, monkeypatch)
    order = list(range(30, -1, -1))
    monkeypatch.setattr(sequence, "read_order", lambda: order)
    assert dacramp.main(["--sequence", "high"]) == 0
    assert "model_diff_lsb = 0.021\n" in capsys.readouterr().out
    assert calls == [("blocks", False), ("ramp", "benches/ramp_sequence.sp"), ("agreement", order)]


def test_sequence_bench_without_an_order_fails(root, monkeypatch, capsys):
    calls = fake_bench(root, monkeypatch)

    def broken():
        raise sequence.SequenceError("rtl/soard_sequence.txt does not use each of the 31 unary cells once")

    monkeypatch.setattr(sequence, "read_order", broken)
    assert dacramp.main(["--sequence", "high"]) == 1
    assert "31 unary cells once" in capsys.readouterr().err
    assert calls == []


def test_sequence_deck_body_is_its_own(root):
    body = dacramp.deck_body(root, dacramp.DECKS["high"])
    assert body.startswith("* SEQ high\n") and "R1 a 0 1k" in body


def test_bench_refuses_a_ramp_in_the_wrong_state(root, monkeypatch, capsys):
    calls = fake_bench(root, monkeypatch, state={**GOOD_STATE, "gate_high_min_v": 0.2})
    assert dacramp.main([]) == 1
    output = capsys.readouterr()
    assert "gate_high_min_v = 0.2\n" in output.out
    assert "model_diff_lsb" not in output.out
    assert "wrong state" in output.err
    assert not any(call[0] == "agreement" for call in calls)


def test_failed_block_deck_stops_the_bench(root, monkeypatch, capsys):
    calls = fake_bench(root, monkeypatch, blocks_fail=True)
    assert dacramp.main([]) == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert "ngspice failed on blocks.sp" in output.err
    assert calls == [("blocks", False)]


# the ramp run with ngspice replaced

def fake_ngspice(log, ramp, counts=True):
    def run(command, cwd, stdout, stderr):
        stdout.write(log)
        stdout.flush()
        (cwd / "ramp.txt").write_text(ramp)
        if counts:
            (cwd / "counts.txt").write_text(
                "Transient iterations = 47457\nTransient timepoints = 12157\nRejected timepoints = 51\n"
                "Total iterations = 47600\nTransient analysis time = 545.2\n")
        return subprocess.CompletedProcess(command, 0)
    return run


def ramp_text():
    times = np.arange(0, stimulus.stop_time(stimulus.RAMP_CODES), 1e-9)
    rows = ["time v(outp) v(outn) v(xdut.vbp)"]
    for time in times:
        cycle = int((time - stimulus.update_edge(0)) // stimulus.PERIOD) - stimulus.RESET_CYCLES
        code = stimulus.RAMP_CODES[min(max(cycle, 0), 63)] if cycle >= 0 else 0
        rows.append(f"{time:.6e} {code * 0.5 / 1023:.9e} {0.5 - code * 0.5 / 1023:.9e} 0.52")
    return "\n".join(rows) + "\n"


LOG = "gate_high_min_v = 1.79\ngate_low_max_v = 0.001\nvbp_v = 0.523\nvbp_drift_mv = 0.02\n"


def test_ramp_run_is_measured(root, monkeypatch):
    monkeypatch.setattr(subprocess, "run", fake_ngspice(LOG, ramp_text()))
    points, figures = dacramp.simulate(root / "run", root / "header.spice", root / "cells.spice", root)
    assert points.shape == (64,)
    assert figures["inl64_lsb"] == pytest.approx(0, abs=1e-6)
    assert figures["vbp_drift_mv"] == 0.02 and figures["tran_points"] == 12157
    deck = (root / "run/ramp.sp").read_text()
    assert deck.startswith("coarse ramp\n") and "R1 a 0 1k" in deck


def test_ramp_without_a_state_figure_fails(root, monkeypatch):
    monkeypatch.setattr(subprocess, "run", fake_ngspice(LOG.replace("vbp_drift_mv", "vbp_drift"), ramp_text()))
    with pytest.raises(dacramp.RampError, match="printed no vbp_drift_mv"):
        dacramp.simulate(root / "run", root / "header.spice", root / "cells.spice", root)


def test_garbled_ramp_fails(root, monkeypatch):
    monkeypatch.setattr(subprocess, "run", fake_ngspice(LOG, ramp_text().replace("v(outp)", "v(out)")))
    with pytest.raises(dacramp.RampError, match="no outp_die"):
        dacramp.simulate(root / "run", root / "header.spice", root / "cells.spice", root)


def test_ramp_without_counts_fails(root, monkeypatch):
    monkeypatch.setattr(subprocess, "run", fake_ngspice(LOG, ramp_text(), counts=False))
    with pytest.raises(dacramp.RampError, match="counts"):
        dacramp.simulate(root / "run", root / "header.spice", root / "cells.spice", root)
