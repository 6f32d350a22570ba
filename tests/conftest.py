import pytest

TT = {"CORNER": "tt", "PROCESS": "tt", "VDD": "0.7", "TEMP": "25", "CAP_SCALE": "1",
      "RES_SCALE": "1", "WIRE_SCALE": "1", "HEADER": "header.spice", "NETLIST": "cells.spice",
      "DIR": "."}


@pytest.fixture
def corner(monkeypatch):
    """The environment that signoff gives a bench at tt."""
    for name, value in TT.items():
        monkeypatch.setenv("SIGNOFF_" + name, value)
