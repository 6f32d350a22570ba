import re

import pytest

from mayvane import spice, tuning

CORNER = {"CORNER": "tt", "PROCESS": "tt", "VDD": "0.7", "TEMP": "25", "CAP_SCALE": "1",
          "RES_SCALE": "1", "WIRE_SCALE": "1", "HEADER": "header.spice", "NETLIST": "cells.spice",
          "DIR": "."}


@pytest.fixture
def corner(monkeypatch):
    for name, value in CORNER.items():
        monkeypatch.setenv("SIGNOFF_" + name, value)


def test_divider_ratio_bits():
    line = next(line for line in tuning.tap_loads() if line.startswith("xdivider"))
    ports = line.split()[1:]
    assert ports[0] == "tap"
    p_value = sum(1 << bit for bit, net in zip(range(3, -1, -1), ports[1:5]) if net == "high")
    assert p_value == tuning.DIVIDER_P == 2
    assert ports[5:7] == ["rel", "div_rst"]


def test_divider_released_after_reset():
    release_ps = 400.0
    lines = {line.split()[0]: line for line in tuning.tap_loads()}
    reset_fall = [float(value) for value in re.findall(r"([\d.]+)p", lines["vdiv_rst"])]
    rel_rise = [float(value) for value in re.findall(r"([\d.]+)p", lines["vrel"])]
    assert reset_fall[0] == release_ps
    assert rel_rise[0] > reset_fall[1]


def test_loads_on_the_logic_supply():
    for line in tuning.tap_loads():
        if line.startswith("x"):
            assert line.split()[1] == "tap"
            assert line.split()[-3:-1] == ["logic", "0"]


def test_deck_carries_the_tap_loads(corner):
    windows = tuning.schedule([(0, 255)], tuning.UNKNOWN)
    text = tuning.deck([(0, 255)], windows)
    assert "BUFx2" not in text
    for name in ("xdivider tap", "xcounter tap", "xbuffer tap"):
        assert name in text
    assert "uic" in text
    assert "pwl(0 0 200p {vdd})" in text
