"""The power bench's average window against its stimulus."""

import re
import pathlib

import pytest

from soard import stimulus

ROOT = pathlib.Path(__file__).resolve().parent.parent


def test_power_deck_averages_over_the_stimulus_window():
    deck = (ROOT / "benches" / "power.sp").read_text()
    windows = set(re.findall(r"^meas tran \w+ avg \S+ from=(\S+)n to=(\S+)n$", deck, re.MULTILINE))
    assert len(windows) == 1
    start, stop = (float(value) * 1e-9 for value in windows.pop())
    assert (start, stop) == pytest.approx(stimulus.power_window(), abs=1e-12)


def test_every_cycle_of_the_power_window_changes_the_code():
    start, stop = stimulus.power_window()
    cycles = stimulus.code_cycles(stimulus.POWER_CODES)
    inside = [index for index, cycle in enumerate(cycles) if start <= stimulus.rising_edge(cycle) < stop]
    assert len(inside) == stimulus.POWER_AVERAGE_CYCLES
    assert all(stimulus.POWER_CODES[index] != stimulus.POWER_CODES[index - 1] for index in inside)
    assert stop <= stimulus.stop_time(stimulus.POWER_CODES)
