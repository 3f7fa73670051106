"""Kept coarse-ramp records."""

import json
import pathlib

import pytest

from soard import dacramp, stimulus


@pytest.fixture
def root(tmp_path):
    (tmp_path / "build/rtl").mkdir(parents=True)
    (tmp_path / "build/rtl/soard_cosim.so").write_bytes(b"library")
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches/fixture.inc").write_text("R1 a 0 1k\n")
    (tmp_path / "benches/ramp.sp").write_text(
        "ramp\n.model x d_cosim simulation=\"$ROOT/build/rtl/soard_cosim.so\"\n"
        ".include benches/fixture.inc\n.include /opt/kit/models.spice\n.end\n")
    return tmp_path


def write(path, text):
    path.write_text(text)
    return path


def test_inline_writes_in_project_includes(root):
    body = dacramp.deck_body(root)
    assert "R1 a 0 1k" in body
    assert ".include /opt/kit/models.spice" in body
    assert f"simulation=\"{root}/build/rtl/soard_cosim.so\"" in body
    assert not body.startswith("ramp")


def test_key_ignores_comments_only(root):
    body = dacramp.deck_body(root)
    header = write(root / "header.spice", ".temp 27\n")
    first = write(root / "a.spice", "* cells of bench ramp\nX1 a b cell\n")
    second = write(root / "b.spice", "* cells of bench agree\nX1 a b cell\n")
    changed = write(root / "c.spice", "* cells of bench agree\nX1 a c cell\n")
    key = dacramp.record_key(body, header, first, root)
    assert dacramp.record_key(body, header, second, root) == key
    assert dacramp.record_key(body, header, changed, root) != key
    other = write(root / "hot.spice", ".temp 105\n")
    assert dacramp.record_key(body, other, first, root) != key


def test_key_holds_in_a_copy_of_the_project(root, tmp_path_factory):
    copy = tmp_path_factory.mktemp("copy")
    for name in ("build/rtl/soard_cosim.so", "benches/fixture.inc", "benches/ramp.sp"):
        (copy / name).parent.mkdir(parents=True, exist_ok=True)
        (copy / name).write_bytes((root / name).read_bytes())
    header = write(tmp_path_factory.mktemp("run") / "header.spice", ".temp 27\n")
    netlist = write(header.parent / "cells.spice", "X1 a b cell\n")
    key = dacramp.record_key(dacramp.deck_body(root), header, netlist, root)
    assert dacramp.record_key(dacramp.deck_body(copy), header, netlist, copy) == key
    (copy / "build/rtl/soard_cosim.so").write_bytes(b"another library")
    assert dacramp.record_key(dacramp.deck_body(copy), header, netlist, copy) != key


def test_kept_record_is_reused(root, monkeypatch):
    header = write(root / "header.spice", ".temp 27\n")
    netlist = write(root / "cells.spice", "X1 a b cell\n")
    key = dacramp.record_key(dacramp.deck_body(root), header, netlist, root)
    records = root / dacramp.RECORDS
    records.mkdir(parents=True)
    points = [0.001 * index for index in range(len(stimulus.RAMP_CODES))]
    (records / f"{key}.json").write_text(json.dumps({"points": points, "figures": {"fs_v": 0.063}}))

    def refuse(*args):
        raise AssertionError("simulated although a record was kept")

    monkeypatch.setattr(dacramp, "simulate", refuse)
    read, figures, kept = dacramp.run(root / "run", header, netlist, root)
    assert kept
    assert list(read) == points
    assert figures == {"fs_v": 0.063}


def test_missing_record_is_simulated_and_kept(root, monkeypatch):
    header = write(root / "header.spice", ".temp 27\n")
    netlist = write(root / "cells.spice", "X1 a b cell\n")
    points = [0.002 * index for index in range(len(stimulus.RAMP_CODES))]
    monkeypatch.setattr(dacramp, "simulate", lambda *args: (points, {"fs_v": 0.126}))
    _, _, kept = dacramp.run(root / "run", header, netlist, root)
    assert not kept
    _, figures, kept = dacramp.run(root / "again", header, netlist, root)
    assert kept and figures == {"fs_v": 0.126}


@pytest.mark.parametrize("text", ["{not json", json.dumps({"points": [1.0, 2.0], "figures": {}}), json.dumps({"figures": {}})])
def test_bad_record_fails(root, text):
    header = write(root / "header.spice", ".temp 27\n")
    netlist = write(root / "cells.spice", "X1 a b cell\n")
    key = dacramp.record_key(dacramp.deck_body(root), header, netlist, root)
    records = root / dacramp.RECORDS
    records.mkdir(parents=True)
    (records / f"{key}.json").write_text(text)
    with pytest.raises(dacramp.RampError, match="kept record"):
        dacramp.run(root / "run", header, netlist, root)
