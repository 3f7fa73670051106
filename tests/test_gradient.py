"""Threshold-gradient deck and its check."""

import pytest

from soard import gradient


def test_every_element_gets_a_shift():
    moves = gradient.shifts(1e-3, 90.0)
    assert len(moves) == 8 * 31 + 9 + 3
    assert "@m.xdut.xarray.xsr2.msky130_fd_pr__pfet_01v8[delvto]" in moves
    top = moves["@m.xdut.xarray.xs0_0.msky130_fd_pr__pfet_01v8[delvto]"]
    bottom = moves["@m.xdut.xarray.xs35_0.msky130_fd_pr__pfet_01v8[delvto]"]
    assert top > 0 > bottom


def log_for(moves, before, after):
    lines = [f"{name} = {before:.6e}" for name in moves]
    lines.append("gradient: altered")
    lines += [f"{name} = {before + shift + after:.6e}" for name, shift in moves.items()]
    return "\n".join(lines)


def test_delvto_check_takes_the_kit_value_into_account():
    moves = dict(list(gradient.shifts(1e-3, 30.0).items())[:4])
    assert gradient.read_delvto(log_for(moves, -0.01, 0.0), moves) == pytest.approx(0.01)


def test_delvto_check_refuses_a_replaced_value():
    moves = dict(list(gradient.shifts(1e-3, 30.0).items())[:4])
    with pytest.raises(gradient.GradientError, match="did not take"):
        gradient.read_delvto(log_for(moves, -0.01, 0.01), moves)


def test_delvto_check_refuses_a_missing_device():
    moves = dict(list(gradient.shifts(1e-3, 30.0).items())[:4])
    text = log_for(moves, 0.0, 0.0).splitlines()
    with pytest.raises(gradient.GradientError, match="no delvto"):
        gradient.read_delvto("\n".join(text[1:]), moves)


def test_alter_lines_come_before_the_run(tmp_path):
    moves = dict(list(gradient.shifts(1e-3, 30.0).items())[:2])
    text = gradient.deck_text("header.spice", "cells.spice", "low", moves, gradient.pathlib.Path.cwd())
    lines = [line.strip() for line in text.splitlines()]
    assert lines.index("echo gradient: altered") < lines.index("run")
    assert any(line.startswith("alter @m.xdut.xarray.") for line in lines)
