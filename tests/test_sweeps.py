import tomllib

import pytest

from soard import sweeps

STEP_LOG = """No. of Data Rows : 1263
gate_high_min_v = 1.8
gate_low_max_v = 3.08736E-09
vbp_drift_mv = -0.0451514
Note: Simulation executed from .control section
"""

AGREEMENT = "model_diff_lsb = 0.0212\nstatic_diff_lsb = 0.0627\nmodel_inl64_lsb = 0.125\n"

STEP_POST = """settle_ns = 0.799193
glitch_pvs = 0.571361
tran_iterations = 5888
tran_points = 1576
tran_cpu_s = 75.2473
"""


def write_run(folder, log=STEP_LOG, post=STEP_POST):
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(log)
    (folder / "post.log").write_text(post)
    return folder


# figures printed by a run
def test_figures_of_a_step_run(tmp_path):
    run = sweeps.Run("step", "tt", "extracted", write_run(tmp_path / "tt")).read()
    assert run.problems == []
    assert run.values["settle_ns"] == pytest.approx(0.799193, rel=1e-9)
    assert run.values["gate_low_max_v"] == pytest.approx(3.08736e-9, rel=1e-9)
    assert run.values["tran_points"] == 1576
    assert "settle_down_ns" not in run.values


def test_a_missing_figure_fails(tmp_path):
    post = STEP_POST.replace("glitch_pvs = 0.571361\n", "")
    run = sweeps.Run("step", "tt", "extracted", write_run(tmp_path / "tt", post=post)).read()
    assert run.problems == ["glitch_pvs not printed"]


def test_a_garbled_figure_fails(tmp_path):
    post = STEP_POST.replace("0.799193", "0.79.9").replace("0.571361", "nan")
    run = sweeps.Run("step", "tt", "extracted", write_run(tmp_path / "tt", post=post)).read()
    assert run.problems == ["settle_ns not a number", "glitch_pvs not a number"]
    assert "settle_ns" not in run.values


def test_a_missing_run_folder_fails(tmp_path):
    run = sweeps.Run("ramp", "tt", "extracted", tmp_path / "absent").read()
    assert run.problems == ["no run folder"]


def test_seed_of_a_sample_deck():
    deck = "* run at tt\n.param MC_MM_SWITCH=1\n.option seed=70002 \n.temp 27\n"
    assert sweeps.parse_seed(deck) == 70002
    with pytest.raises(sweeps.SweepError):
        sweeps.parse_seed("* run at tt\n.temp 27\n")


# worst, mean and sigma over seeds
def test_summary_of_known_values():
    result = sweeps.summary({1: 0.2, 2: 0.4, 3: 0.6})
    assert result["mean"] == pytest.approx(0.4, rel=1e-12)
    assert result["sigma"] == pytest.approx(0.2, rel=1e-12)
    assert result["worst"] == 0.6 and result["worst_key"] == 3


def test_worst_in_either_order():
    assert sweeps.summary({4: 1.3, 9: 0.7})["worst_key"] == 4
    assert sweeps.summary({9: 0.7, 4: 1.3})["worst_key"] == 4
    assert sweeps.summary({9: 0.7, 4: 1.3})["worst"] == 1.3


def test_summary_of_nothing_fails():
    with pytest.raises(sweeps.SweepError):
        sweeps.summary({})


def test_one_seed_has_no_sigma():
    assert sweeps.summary({1: 0.5})["sigma"] is None


# limits of the rows
def test_limits_at_a_corner():
    rows = [
        {"name": "ramp_typical", "figure": "ramp.inl64_lsb", "max": 1.5, "corners": ["tt"]},
        {"name": "ramp_corners", "figure": "ramp.inl64_lsb", "max": 1.5},
        {"name": "state_ramp_low", "figure": "ramp.gate_low_max_v", "min": -0.1, "max": 0.1},
        {"name": "settling", "figure": "step.settle_ns", "max": 15},
    ]
    limits = sweeps.limits_for(rows, "ramp", "ss_1v62_m40")
    assert limits == {"inl64_lsb": [("ramp_corners", None, 1.5)], "gate_low_max_v": [("state_ramp_low", -0.1, 0.1)]}
    assert sweeps.misses(1.6, limits["inl64_lsb"]) == ["ramp_corners"]
    assert sweeps.misses(-0.2, limits["gate_low_max_v"]) == ["state_ramp_low"]
    assert sweeps.misses(0.05, limits["gate_low_max_v"]) == []


# configuration of the mismatch runs
def test_mismatch_config_samples_the_whole_dac_rows(tmp_path, monkeypatch):
    monkeypatch.setattr(sweeps, "BUILD", tmp_path)
    data = tomllib.loads(sweeps.mismatch_config(7).read_text())
    sampled = {row["name"]: row for row in data["spec"] if row["name"].startswith("mismatch_")}
    whole_dac = {"mismatch_ramp_inl", "mismatch_settling", "mismatch_glitch"}
    assert set(sampled) == whole_dac
    assert sampled["mismatch_settling"]["figure"] == "step.settle_ns"
    assert sampled["mismatch_settling"]["max"] == 15
    assert all(sampled[name]["samples"] == 7 and sampled[name]["corners"] == ["tt"] for name in whole_dac)


def test_driver_config_adds_crossings_and_the_fine_deck(tmp_path, monkeypatch):
    monkeypatch.setattr(sweeps, "BUILD", tmp_path)
    path = sweeps.driver_config(20)
    data = tomllib.loads(path.read_text())
    assert data["include"] == "signoff/soard.toml"
    corners = {corner["name"]: corner for corner in data["corner"]}
    assert set(corners) == {"ff_1v98_m40", "sf_1v62_m40"}
    assert (corners["ff_1v98_m40"]["vdd"], corners["ff_1v98_m40"]["temp"]) == (1.98, -40)
    assert corners["sf_1v62_m40"]["params"] == {"vddd": 1.62}
    sampled = {row["name"]: row for row in data["spec"]}
    overlap = sampled["mismatch_driver_overlap"]
    assert (overlap["min"], overlap["max"], overlap["samples"]) == (50, 300, 20)
    assert sampled["mismatch_driver_overlap_down"]["figure"] == "driver.overlap_down_ps"
    assert sampled["mismatch_driver_cs_step"]["max"] == 30
    fine = (tmp_path / "driver_fine.sp").read_text()
    assert sweeps.FINE_TRAN in fine and sweeps.COARSE_TRAN not in fine


# the driver's overlap rule
def test_driver_margins_of_known_values():
    margins = sweeps.driver_margins(70.0, 3.0, 0.5, 50, 300)
    assert margins["spread"] == pytest.approx(11.1, abs=1e-9)
    assert margins["floor"] == pytest.approx(8.4, abs=1e-9)
    assert margins["ceiling"] == pytest.approx(218.9, abs=1e-9)
    assert sweeps.driver_margins(60.0, 3.0, 0.5, 50, 300)["floor"] < 0
    assert sweeps.driver_margins(290.0, 3.0, 0.5, 50, 300)["ceiling"] < 0


def driver_run(tmp_path, bench, corner, up, down):
    run = sweeps.Run(bench, corner, "extracted", tmp_path / bench / corner)
    run.values = {name: value for name, value in (("overlap_up_ps", up), ("overlap_down_ps", down)) if value is not None}
    return run


def test_step_errors_pair_the_two_decks(tmp_path):
    runs = [driver_run(tmp_path, "driver", "tt", 114.0, 96.2), driver_run(tmp_path, "driver_fine", "tt", 113.9, 96.0)]
    pairs = sweeps.step_errors(runs, corners=("tt",))
    assert pairs == {("tt", "overlap_up_ps"): (114.0, 113.9), ("tt", "overlap_down_ps"): (96.2, 96.0)}


def test_a_missing_step_figure_gives_no_pair(tmp_path):
    runs = [driver_run(tmp_path, "driver", "tt", 114.0, None), driver_run(tmp_path, "driver_fine", "tt", 113.9, 96.0)]
    pairs = sweeps.step_errors(runs, corners=("tt", "ff_1v98_m40"))
    assert pairs[("tt", "overlap_up_ps")] == (114.0, 113.9)
    assert pairs[("tt", "overlap_down_ps")] is None
    assert pairs[("ff_1v98_m40", "overlap_up_ps")] is None


def test_a_garbled_driver_run_fails(tmp_path):
    log = "overlap_up_ps = 68.2\noverlap_down_ps = 7l.1\ncs_step_mv = 13.5\n"
    folder = tmp_path / "ff_1v98_m40"
    folder.mkdir()
    (folder / "run.log").write_text(log)
    run = sweeps.Run("driver", "ff_1v98_m40", "extracted", folder).read()
    assert run.problems == ["overlap_down_ps not a number", "cross_v not printed"]


# agreement with signoff's values.csv
def test_values_csv_names_each_seed(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n"
                    "mismatch_settling,tt sample 1,0.81,ns,schematic\n"
                    "mismatch_settling,tt sample 2,0.95,ns,schematic\n")
    values = sweeps.read_values(path)
    runs = []
    for seed, settle in ((1, 0.81), (2, 0.59), (3, 0.9)):
        run = sweeps.Run("step", "tt", "extracted", tmp_path / f"tt_sample_{seed}", seed=seed)
        run.values = {"settle_ns": settle}
        runs.append(run)
    sweeps.check_against_values(runs, values)
    assert runs[0].problems == []
    assert runs[1].problems == ["values.csv holds mismatch_settling = 0.95, the run log 0.59"]
    assert runs[2].problems == ["values.csv has no mismatch_settling at sample 3"]


# a failed or garbled run still gets its record, and the target fails
def fake_corner_runs(returncode, post):
    def run_all(invocations):
        for invocation in invocations:
            invocation.returncode, invocation.wall_s, invocation.cpu_s = returncode, 60.0, 120.0
            for folder in invocation.expected:
                bench_post = post if folder.parent.name == "step" else "inl64_lsb = 1.7\nfs_v = 0.5\n" + AGREEMENT + STEP_POST
                write_run(folder, post=bench_post)
    return run_all


def test_corners_records_a_garbled_figure_and_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(sweeps, "BUILD", tmp_path / "build")
    monkeypatch.setattr(sweeps, "DOC", tmp_path)
    monkeypatch.setattr(sweeps, "run_all", fake_corner_runs(0, STEP_POST.replace("0.571361", "garbage")))
    assert sweeps.main(["corners", "--jobs", "1"]) == 1
    record = (tmp_path / "corners.rst").read_text()
    assert "glitch_pvs not a number" in record
    assert "failed, not a number" in record
    assert "1.7 (over the limit of ramp_corners)" in record


def test_corners_fails_when_signoff_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(sweeps, "BUILD", tmp_path / "build")
    monkeypatch.setattr(sweeps, "DOC", tmp_path)
    monkeypatch.setattr(sweeps, "run_all", fake_corner_runs(1, STEP_POST))
    assert sweeps.main(["corners", "--jobs", "1"]) == 1
    assert "exit 1" in (tmp_path / "corners.rst").read_text()


def fake_mismatch_runs(cs_step_mv=16.0, model_diff=0.02):
    def run_all(invocations):
        for invocation in invocations:
            invocation.returncode, invocation.wall_s, invocation.cpu_s = 0, 60.0, 120.0
            lines = ["row,where,value,unit,netlist"]
            for folder in invocation.expected:
                index = int(folder.name.partition("_sample_")[2] or 0)
                seed = 40000 + index
                post = f"inl64_lsb = {0.3 + index / 10}\nfs_v = 0.5\n" + STEP_POST
                if folder.parent.name == "ramp":
                    post += f"model_diff_lsb = {model_diff + index / 100}\nstatic_diff_lsb = 0.06\nmodel_inl64_lsb = 0.29\n"
                if folder.parent.name in ("driver", "driver_fine"):
                    post = f"overlap_up_ps = {90 + index}\noverlap_down_ps = {80 + index}\ncs_step_mv = {cs_step_mv + index}\ncross_v = 0.03\n"
                write_run(folder, post=post)
                (folder / "run.sp").write_text(f"* run\n.option seed={seed}\n")
                if index:
                    name = "mismatch_ramp_inl" if folder.parent.name == "ramp" else "mismatch_settling"
                    value = 0.3 + index / 10 if folder.parent.name == "ramp" else 0.799193
                    lines.append(f"{name},tt sample {seed},{value},LSB,schematic")
                    if folder.parent.name == "step":
                        lines.append(f"mismatch_glitch,tt sample {seed},0.571361,pV*s,schematic")
            (invocation.out / "spec" / "values.csv").write_text("\n".join(lines) + "\n")
    return run_all


def test_mismatch_record_names_the_seeds(tmp_path, monkeypatch):
    monkeypatch.setattr(sweeps, "BUILD", tmp_path / "build")
    monkeypatch.setattr(sweeps, "DOC", tmp_path)
    monkeypatch.setattr(sweeps, "run_all", fake_mismatch_runs())
    assert sweeps.main(["mismatch", "--seeds", "3", "--jobs", "1"]) == 0
    record = (tmp_path / "mismatch.rst").read_text()
    assert "     - 0.6 (seed 40003)" in record
    assert "     - 0.5 (seed 40002)" not in record
    assert "   * - 40001\n     - 0.4\n" in record


def test_mismatch_record_lists_the_driver_seeds(tmp_path, monkeypatch):
    monkeypatch.setattr(sweeps, "BUILD", tmp_path / "build")
    monkeypatch.setattr(sweeps, "DOC", tmp_path)
    monkeypatch.setattr(sweeps, "run_all", fake_mismatch_runs(cs_step_mv=29.0))
    assert sweeps.main(["mismatch", "--seeds", "2", "--jobs", "1"]) == 1
    record = (tmp_path / "mismatch.rst").read_text()
    assert "   * - ss_1v62_m40\n     - 40002\n     - 92\n     - 82\n     - 31 (over the limit of driver_cs_step)" in record
    assert "   * - sf_1v62_m40\n     - Overlap, OUTN to OUTP (ps)\n     - 90\n     - 91 (seed 40001)\n     - 92 (seed 40002)\n     - 91.5\n     - 0.7071\n" in record
    assert "cs_step_mv at ss_1v62_m40 seed 40002 is outside its limit" in record


def test_driver_rule_in_the_record(tmp_path, monkeypatch):
    monkeypatch.setattr(sweeps, "BUILD", tmp_path / "build")
    monkeypatch.setattr(sweeps, "DOC", tmp_path)
    (tmp_path / "mismatch.rst").write_text(RECORD)
    monkeypatch.setattr(sweeps, "run_all", fake_mismatch_runs())
    assert sweeps.main(["driver", "--seeds", "2", "--jobs", "1"]) == 0
    record = (tmp_path / "mismatch.rst").read_text()
    assert "driver table" not in record and "old agreement" in record
    # 90 - 3.7 * 0.7071 - 0 - 50 and 300 - 3.7 * 0.7071 - 90
    assert "   * - ff_1v98_m40\n     - Overlap, OUTN to OUTP (ps)\n     - 90\n     - 0.7071\n     - 2.616\n     - 0\n     - 37.38\n     - 207.4\n     - floor holds\n" in record
    assert "     - 207.4\n     - ceiling holds\n" in record


def test_mismatch_record_takes_the_agreement_from_its_ramps(tmp_path, monkeypatch):
    monkeypatch.setattr(sweeps, "BUILD", tmp_path / "build")
    monkeypatch.setattr(sweeps, "DOC", tmp_path)
    monkeypatch.setattr(sweeps, "run_all", fake_mismatch_runs())
    assert sweeps.main(["mismatch", "--seeds", "3", "--jobs", "1"]) == 0
    record = (tmp_path / "mismatch.rst").read_text()
    section = record[record.index("\nModel against the DAC\n"):record.index("\nFailures\n")]
    assert "   * - 40003\n     - 0.05\n     - 0.06\n     - 0.6\n" in section
    assert "   * - none\n     - 0.02\n" in section
    assert "agree" not in [path.name for path in (tmp_path / "build/mismatch/spec").iterdir()]


def test_agreement_over_its_rows_is_marked(tmp_path, monkeypatch):
    monkeypatch.setattr(sweeps, "BUILD", tmp_path / "build")
    monkeypatch.setattr(sweeps, "DOC", tmp_path)
    monkeypatch.setattr(sweeps, "run_all", fake_mismatch_runs(model_diff=0.18))
    assert sweeps.main(["mismatch", "--seeds", "3", "--jobs", "1"]) == 0
    record = (tmp_path / "mismatch.rst").read_text()
    assert "   * - none\n     - 0.18 (over the limit of model_conductance)\n" in record
    assert "   * - 40001\n     - 0.19\n" in record
    assert "   * - 40003\n     - 0.21 (over the limit of model_agreement_seeded)\n" in record


RECORD = """Whole-DAC runs with mismatch
============================

Driver under mismatch
---------------------

driver table

Model against the DAC on 3 seeds
--------------------------------

old agreement

Failures
--------

* old failure.
"""


def test_agreement_alone_replaces_its_section(tmp_path, monkeypatch):
    monkeypatch.setattr(sweeps, "BUILD", tmp_path / "build")
    monkeypatch.setattr(sweeps, "DOC", tmp_path)
    (tmp_path / "mismatch.rst").write_text(RECORD)
    monkeypatch.setattr(sweeps, "run_all", fake_mismatch_runs())
    assert sweeps.main(["agreement", "--seeds", "2", "--jobs", "1"]) == 0
    record = (tmp_path / "mismatch.rst").read_text()
    assert "old agreement" not in record and "driver table" in record and "* old failure." in record
    assert record.index("driver table") < record.index("\nModel against the DAC\n") < record.index("\nFailures\n")
    assert "``python3 -m soard.sweeps agreement --seeds 2``" in record
    assert "   * - 40002\n     - 0.04\n" in record


def test_agreement_alone_without_its_section_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(sweeps, "BUILD", tmp_path / "build")
    monkeypatch.setattr(sweeps, "DOC", tmp_path)
    (tmp_path / "mismatch.rst").write_text(RECORD.replace("Model against the DAC on 3 seeds", "Something else"))
    monkeypatch.setattr(sweeps, "run_all", fake_mismatch_runs())
    assert sweeps.main(["agreement", "--seeds", "2", "--jobs", "1"]) == 1
    assert (tmp_path / "mismatch.rst").read_text() == RECORD.replace("Model against the DAC on 3 seeds", "Something else")
    assert (tmp_path / "build/mismatch_agreement/agreement.rst").exists()


def test_a_run_clears_the_last_runs_folders(tmp_path, monkeypatch):
    invocation = sweeps.Invocation("corners", ["ramp"], ["tt"], 1, folder=tmp_path)
    stale = write_run(invocation.out / "spec" / "ramp" / "tt", post="inl64_lsb = 0.1\n")
    monkeypatch.setattr(sweeps.subprocess, "Popen", lambda *args, **kwargs: None)
    invocation.start()
    assert not stale.exists()
    assert sweeps.Run("ramp", "tt", "extracted", stale).read().problems == ["no run folder"]


def test_a_command_counts_as_done_once_it_prints_a_figure(tmp_path):
    folder = tmp_path / "tt"
    folder.mkdir()
    assert not sweeps.finished(folder)
    (folder / "command.log").write_text("ramp: running the whole DAC\n")
    assert not sweeps.finished(folder)
    (folder / "command.log").write_text("ramp: running the whole DAC\ninl64_lsb = 0.136\n")
    assert sweeps.finished(folder)
    assert sweeps.finished(write_run(tmp_path / "deck"))
