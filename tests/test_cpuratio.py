import pytest

from soard import cpuratio

COUNTS = """Transient iterations = 47457

Transient timepoints = 12157

Rejected timepoints = 1208

Total iterations = 47530

Transient analysis time = 545.5
"""
TIMES = "0m0.512s 0m0.101s\n125m3.250s 2m7.125s\n"


def ramp_run(folder, cpu="545.5"):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "counts.txt").write_text(COUNTS.replace("545.5", cpu))
    (folder / "ramp.txt").write_text("time v(outp) v(outn)\n0 0 0\n")
    return folder


def command_log(folder, text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "command.log").write_text(text)


# known answers
def test_times_of_the_shell_and_its_children():
    assert cpuratio.parse_times(TIMES) == pytest.approx(0.512 + 0.101 + 7503.25 + 127.125)
    assert cpuratio.parse_times("0m0.000s 0m0.000s\n0m1.500s 0m0.250s\n") == pytest.approx(1.75)
    assert cpuratio.parse_times("0m0,000s 0m0,000s\n1m1,500s 0m0,250s\n") == pytest.approx(61.75)


def test_ramp_run_in_the_bench_folder(tmp_path):
    folder = ramp_run(tmp_path / "spec" / "ramp" / "tt")
    command_log(folder, "inl64_lsb = 0.1353\ntran_cpu_s = 545.5\n")
    assert cpuratio.ramp_cpu_s(tmp_path) == (545.5, folder)


def test_ramp_run_below_the_bench_folder(tmp_path):
    command_log(tmp_path / "spec" / "ramp" / "tt", "model_diff_lsb = 0.02\n")
    (tmp_path / "spec" / "ramp" / "tt" / "blocks").mkdir()
    folder = ramp_run(tmp_path / "spec" / "ramp" / "tt" / "ramp", cpu="1115")
    assert cpuratio.ramp_cpu_s(tmp_path) == (1115, folder)


def test_ratio_within_and_over_the_limit(tmp_path, capsys):
    command_log(ramp_run(tmp_path / "spec" / "ramp" / "tt"), "inl64_lsb = 0.1353\n")
    times = tmp_path / "times.txt"
    times.write_text("0m0.000s 0m0.000s\n90m55.000s 0m0.000s\n")
    assert cpuratio.main([str(times), "--runs", str(tmp_path)]) == 0
    assert "5455 s in all, 546 s in the tt coarse ramp" in capsys.readouterr().out
    times.write_text("0m0.000s 0m0.000s\n91m0.000s 0m0.500s\n")
    assert cpuratio.main([str(times), "--runs", str(tmp_path)]) == 1
    assert "10.01 ramps" in capsys.readouterr().out
    times.write_text("0m0.000s 0m0.000s\n9m0.000s 0m0.000s\n")
    assert cpuratio.main([str(times), "--runs", str(tmp_path)]) == 1
    assert "not of the same run" in capsys.readouterr().err


# missing or garbled inputs fail
@pytest.mark.parametrize("text", ["", "0m0.512s 0m0.101s\n", "0m0.5s 0m0.1s\n2h3m 0m1s\n",
                                  "0m0.5s 0m0.1s\n12.5 1.0\n", "0m0.5s 0m0.1s\n1m2s 0m1.0s extra\n"])
def test_garbled_times_fail(text):
    with pytest.raises(cpuratio.CpuError):
        cpuratio.parse_times(text)


def test_missing_ramp_run_fails(tmp_path):
    with pytest.raises(cpuratio.CpuError, match="expected one run of the ramp deck .* found none"):
        cpuratio.ramp_cpu_s(tmp_path)
    command_log(tmp_path / "spec" / "ramp" / "tt", "inl64_lsb = 0.1353\n")
    with pytest.raises(cpuratio.CpuError, match="expected one run of the ramp deck .* found none"):
        cpuratio.ramp_cpu_s(tmp_path)


def test_two_ramp_runs_fail(tmp_path):
    command_log(ramp_run(tmp_path / "spec" / "ramp" / "tt"), "inl64_lsb = 0.1353\n")
    ramp_run(tmp_path / "spec" / "ramp" / "tt" / "ramp")
    with pytest.raises(cpuratio.CpuError, match="expected one run"):
        cpuratio.ramp_cpu_s(tmp_path)


def test_garbled_counts_fail(tmp_path):
    folder = ramp_run(tmp_path / "spec" / "ramp" / "tt", cpu="lots")
    command_log(folder, "inl64_lsb = 0.1353\n")
    with pytest.raises(cpuratio.CpuError, match="not a number"):
        cpuratio.ramp_cpu_s(tmp_path)
    (folder / "counts.txt").write_text(COUNTS.replace("Transient analysis time = 545.5\n", ""))
    with pytest.raises(cpuratio.CpuError, match="lack tran_cpu_s"):
        cpuratio.ramp_cpu_s(tmp_path)
    (folder / "counts.txt").write_text(COUNTS.replace("545.5", "0"))
    with pytest.raises(cpuratio.CpuError, match="analysis time"):
        cpuratio.ramp_cpu_s(tmp_path)


def test_counts_that_the_bench_did_not_print_fail(tmp_path):
    folder = ramp_run(tmp_path / "spec" / "ramp" / "tt")
    command_log(folder, "tran_cpu_s = 1091\n")
    with pytest.raises(cpuratio.CpuError, match="printed tran_cpu_s = 1091"):
        cpuratio.ramp_cpu_s(tmp_path)


def test_unreadable_times_file_fails(tmp_path):
    command_log(ramp_run(tmp_path / "spec" / "ramp" / "tt"), "inl64_lsb = 0.1353\n")
    assert cpuratio.main([str(tmp_path / "absent.txt"), "--runs", str(tmp_path)]) == 1
