import pathlib
import shutil
import types

import pytest

from soard import datasheet

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "datasheet"
CONFIG = pathlib.Path("tests/cases/datasheet/signoff/demo.toml")
SPEC = CASES / "tables" / "demo" / "spec"


def demo_rows(table_path=SPEC / "table.md", values_path=SPEC / "values.csv"):
    config = datasheet.load_config(CONFIG, ROOT)
    pending = {"demo:spec:dnl": "the model is not built yet"}
    return datasheet.build_rows(config, datasheet.read_table(table_path), datasheet.read_values(values_path),
                                pending, ROOT)


def copy_spec(tmp_path):
    spec = tmp_path / "spec"
    shutil.copytree(SPEC, spec)
    return spec


def inputs(tmp_path, **paths):
    names = {"tables": CASES / "tables", "run": "the test run", "wake": CASES / "wake", "model": CASES / "model",
             "fullramp": CASES / "fullramp" / "fullramp.csv", "crossings": CASES / "crossings.rst",
             "out": tmp_path / "datasheet.md", "plots": tmp_path}
    names.update(paths)
    return types.SimpleNamespace(**names)


# the known table in, its rows out
def test_rows_of_the_known_table():
    rows = {row["name"]: row for row in demo_rows()}
    assert list(rows) == ["dnl", "fs_ratio", "logic_bench"]

    ratio = rows["fs_ratio"]
    assert ratio["corners"] == {"tt": 99.2, "ss_1v62_m40": 101.5}
    assert ratio["counts"] == {"tt": 2, "ss_1v62_m40": 2}
    assert ratio["margin"] == pytest.approx(0.5)
    assert (ratio["min"], ratio["max"]) == (98, 102)
    assert ratio["source"] == "extracted cs_array, other blocks schematic"
    assert ratio["bench"] == "fullscale"

    logic = rows["logic_bench"]
    assert logic["corners"] == {"tt": 0.0}
    assert logic["source"] == "own command (tb/run_logic.sh)"

    dnl = rows["dnl"]
    assert dnl["corners"] == {} and dnl["margin"] is None
    assert dnl["source"] == "model"
    assert datasheet.status_text(dnl) == "not measured (the model is not built yet)"


# a command bench takes its source from its cell list
def test_command_benches_name_their_extracted_cells():
    config = datasheet.load_config(pathlib.Path("tests/cases/datasheet/signoff/command.toml"), ROOT)
    spec = CASES / "tables" / "command" / "spec"
    rows = datasheet.build_rows(config, datasheet.read_table(spec / "table.md"),
                                datasheet.read_values(spec / "values.csv"), {}, ROOT)
    sources = {row["name"]: row["source"] for row in rows}
    assert sources == {"dnl": "model", "fs_ratio": "",
                       "ramp_typical": "extracted cs_array, other blocks schematic", "bias_vbp": "schematic"}
    assert datasheet.bench_cells(config["benches"]["bias"], ROOT) == {"bias_gen"}
    assert datasheet.bench_cells({"command": "run.sh"}, ROOT) == set()


def test_rows_print_as_a_table():
    text = datasheet.rows_table(demo_rows(), ["tt", "ss_1v62_m40"], lambda row: row["bench"])
    lines = text.splitlines()
    assert lines[0] == "| Row | Limit | tt | ss_1v62_m40 | Margin | Status | Source | Bench |"
    assert lines[3] == ("| Full-scale ratio at both ends of VDDA | 98 to 102 | 99.2 (2 values) | 101.5 (2 values) "
                        "| 0.5 | met | extracted cs_array, other blocks schematic | fullscale |")
    assert lines[2].startswith("| Monotonic, \\|DNL\\| over all 1024 codes | ≤ 0.8 LSB |")


# the worst value of a row, in both orders
def test_worst_is_the_value_closest_to_a_limit():
    assert datasheet.worst([0.3, 0.5], None, 1.5) == 0.5
    assert datasheet.worst([0.5, 0.3], None, 1.5) == 0.5
    assert datasheet.worst([0.26, 0.25], 0.2, None) == 0.25
    assert datasheet.worst([0.25, 0.26], 0.2, None) == 0.25
    assert datasheet.worst([99.4, 100.8], 98, 102) == 100.8
    assert datasheet.worst([100.8, 99.4], 98, 102) == 100.8
    assert datasheet.margin(103, 98, 102) == -1


# garbled or missing tables fail with a clear message
def test_a_missing_table_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="cannot read .*table.md.*signoff run"):
        demo_rows(table_path=tmp_path / "table.md")
    with pytest.raises(datasheet.DatasheetError, match="cannot read .*values.csv"):
        demo_rows(values_path=tmp_path / "values.csv")


def test_a_table_with_a_lost_cell_fails(tmp_path):
    spec = copy_spec(tmp_path)
    table = spec / "table.md"
    table.write_text(table.read_text().replace("| 101.5 |  | ss_1v62_m40", "| 101.5 | ss_1v62_m40"))
    with pytest.raises(datasheet.DatasheetError, match="line 4 has no 8 cells"):
        demo_rows(table_path=table)


def test_a_table_without_its_header_fails(tmp_path):
    spec = copy_spec(tmp_path)
    table = spec / "table.md"
    table.write_text("\n".join(table.read_text().splitlines()[2:]))
    with pytest.raises(datasheet.DatasheetError, match="does not begin with signoff's header"):
        demo_rows(table_path=table)


def test_an_unreadable_limit_fails(tmp_path):
    spec = copy_spec(tmp_path)
    table = spec / "table.md"
    table.write_text(table.read_text().replace("at least 98, at most 102", "98 to 102"))
    with pytest.raises(datasheet.DatasheetError, match="cannot read the limit '98 to 102'"):
        demo_rows(table_path=table)


def test_a_garbled_value_fails(tmp_path):
    spec = copy_spec(tmp_path)
    values = spec / "values.csv"
    values.write_text(values.read_text().replace("100.6", "1OO.6"))
    with pytest.raises(datasheet.DatasheetError, match="values.csv line 3: '1OO.6' is not a number"):
        demo_rows(values_path=values)


def test_a_table_and_values_that_disagree_fail(tmp_path):
    spec = copy_spec(tmp_path)
    values = spec / "values.csv"
    values.write_text(values.read_text().replace("101.5", "101.9"))
    with pytest.raises(datasheet.DatasheetError, match="worst 101.5 differs"):
        demo_rows(values_path=values)


def test_a_row_that_the_configuration_lacks_fails(tmp_path):
    spec = copy_spec(tmp_path)
    table = spec / "table.md"
    table.write_text(table.read_text().replace("Decoder bench mismatches", "Decoder mismatches"))
    with pytest.raises(datasheet.DatasheetError, match="no row of .*demo.toml has this text"):
        demo_rows(table_path=table)


def test_a_measured_row_without_values_fails(tmp_path):
    spec = copy_spec(tmp_path)
    values = spec / "values.csv"
    values.write_text("".join(line for line in values.read_text().splitlines(True) if "logic_bench" not in line))
    with pytest.raises(datasheet.DatasheetError, match="values.csv holds no value of logic_bench"):
        demo_rows(values_path=values)


# the other records
def test_crossings_record():
    assert datasheet.read_crossings(CASES / "crossings.rst") == [("ss_1v62_105", "fullscale", 0.588),
                                                                 ("ff_1v62_105", "ramp", 0.590)]
    assert datasheet.record_title(CASES / "crossings.rst") == '"Crossing runs"'


def test_crossings_record_without_the_table_fails(tmp_path):
    path = tmp_path / "crossings.rst"
    path.write_text("Crossing runs\n=============\n\nNo table.\n")
    with pytest.raises(datasheet.DatasheetError, match="no list-table 'Full-scale output V\\(1023\\)"):
        datasheet.read_crossings(path)


def test_wake_figures_and_trace():
    figures, problems, record = datasheet.read_wake(CASES / "wake", ["tt"])
    assert problems == {} and record is None
    assert figures["tt"]["wake_us"] == pytest.approx(8.85802)
    assert figures["tt"]["tran_points"] == 4049
    time_us, error, wake_us, conducting_us = datasheet.wake_trace(CASES / "wake" / "spec" / "wake" / "tt",
                                                                 figures["tt"])
    assert time_us[0] == pytest.approx(0.0, abs=1e-9)
    assert error[0] == pytest.approx(1023, rel=1e-3)
    assert conducting_us == pytest.approx(3.1, abs=1e-6)


def test_an_unsettled_wake_run_is_refused(tmp_path):
    folder = tmp_path / "spec" / "wake" / "tt"
    shutil.copytree(CASES / "wake" / "spec" / "wake" / "tt", folder)
    log = folder / "run.log"
    log.write_text(log.read_text().replace("tail_lsb = 0.00408961", "tail_lsb = -0.2"))
    figures, problems, _ = datasheet.read_wake(tmp_path, ["tt", "ff_1v98_105"])
    assert figures == {}
    assert problems["tt"] == ["tail_lsb is -0.2, over 0.05 LSB, so the run did not settle"]
    assert problems["ff_1v98_105"] == [f"no run.log, post.log or command.log in {tmp_path}/spec/wake/ff_1v98_105"]


def test_model_curves():
    samples = datasheet.read_model(CASES / "model" / "tt.csv")
    assert sorted(samples) == [0, 1, 2]
    codes, inl, dnl = samples[2]
    assert list(codes) == list(range(8))
    assert max(abs(inl)) == pytest.approx(0.3 * 0.97493, rel=1e-3)


def test_model_curves_with_a_gap_fail(tmp_path):
    path = tmp_path / "tt.csv"
    path.write_text("".join(line for line in (CASES / "model" / "tt.csv").read_text().splitlines(True)
                            if not line.startswith("1,3,")))
    with pytest.raises(datasheet.DatasheetError, match="sample 1: codes do not run"):
        datasheet.read_model(path)
    path.write_text("sample,code,inl\n0,0,0.1\n")
    with pytest.raises(datasheet.DatasheetError, match="does not begin with the header sample,code,inl_lsb,dnl_lsb"):
        datasheet.read_model(path)


# plots and their sections
def test_model_section_plots_the_made_up_case(tmp_path):
    missing = datasheet.Missing()
    text = datasheet.model_section(inputs(tmp_path), ["tt"], {}, missing)
    assert missing.items == []
    assert "| tt | 8 | 2 | 0.292 | 0.150 |" in text
    plot = tmp_path / datasheet.PLOT_NAMES["model"]
    assert plot.stat().st_size > 5000
    assert f"]({plot.name})" in text


def test_model_section_says_what_is_missing(tmp_path):
    plot = tmp_path / datasheet.PLOT_NAMES["model"]
    plot.write_bytes(b"stale")
    missing = datasheet.Missing()
    text = datasheet.model_section(inputs(tmp_path), ["tt", "ss_1v62_m40"], {"make-model": "not built yet"}, missing)
    assert "Missing:" in text and "ss_1v62_m40.csv is not there" in text and "not built yet" in text
    assert missing.items[0][0] == "INL and DNL of the model"
    assert not plot.exists()


def test_fullramp_section(tmp_path):
    missing = datasheet.Missing()
    text = datasheet.fullramp_section(inputs(tmp_path), {}, missing)
    assert missing.items == [] and "16 codes" in text and "worst |INL| 0.199 LSB" in text.replace("Worst", "worst")
    assert (tmp_path / datasheet.PLOT_NAMES["fullramp"]).exists()

    text = datasheet.fullramp_section(inputs(tmp_path, fullramp=tmp_path / "absent.csv"), {}, missing)
    assert "absent.csv is not there" in text
    assert not (tmp_path / datasheet.PLOT_NAMES["fullramp"]).exists()


def test_wake_section_plots_and_names_missing_corners(tmp_path):
    missing = datasheet.Missing()
    text = datasheet.wake_section(inputs(tmp_path), ["tt", "ss_1v62_m40"], missing)
    assert "| tt | 8.86 | 8.84 | 3.10 | 0.9947 | 62.3 | +0.0026 | 4,049, 14 s |" in text
    assert [what for what, _ in missing.items] == ["wake-up run record", "wake-up time at ss_1v62_m40"]
    assert (tmp_path / datasheet.PLOT_NAMES["wake"]).exists()
