import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent



def devices(path, text=None):
    """Transistor lines of a netlist as (name, nodes, model, parameters)."""
    found = []
    for line in (Path(path).read_text() if text is None else text).splitlines():
        line = line.split("$")[0].strip()
        if not line or line[0] not in "Mm" and not line.lower().startswith("nm"):
            continue
        words = line.split()
        if len(words) < 6:
            raise ValueError("%s: short device line %r" % (path, line))
        parameters = dict(word.split("=", 1) for word in words[6:])
        found.append((words[0], words[1:5], words[5], parameters))
    return found


def subcircuit(path, name):
    """Transistor lines of one subcircuit of a deck."""
    body = re.search(r"(?ms)^\.subckt %s\b.*?$(.*?)^\.ends" % name, Path(path).read_text())
    if body is None:
        raise ValueError("%s: no subcircuit %s" % (path, name))
    return devices(path, body.group(1))


@pytest.mark.parametrize("cell", sorted(p.name for p in (ROOT / "spice").glob("*.sp")))
def test_every_gate_is_20nm(cell):
    longer = [name for name, _, _, parameters in devices(ROOT / "spice" / cell) if parameters.get("l") != "20n"]
    assert longer == []


def test_device_parser_reads_gate_and_fins():
    found = devices(ROOT / "tests" / "cases" / "stack_cell.sp")
    assert [(name, parameters["l"], parameters["nfin"]) for name, _, _, parameters in found] == [
        ("Mtop", "20n", "4"), ("Mbottom", "40n", "4")]


def test_short_device_line_fails(tmp_path):
    bad = tmp_path / "bad.sp"
    bad.write_text(".subckt bad a b\nMone a b\n.ends\n")
    with pytest.raises(ValueError, match="short device line"):
        devices(bad)


def drawn(cell, names):
    """Devices of a block renamed as signoff writes them (M to NM), for comparison with a stand-in."""
    return [("nm" + name[1:].lower(), nodes, model, parameters)
            for name, nodes, model, parameters in devices(ROOT / "spice" / cell) if name in names]


@pytest.mark.parametrize("standin, cell, names", [
    ("ring_fine_diode", "ring.sp", ("Mdiode1", "Mdiode2")),
    ("dtc_diode", "dtc.sp", ("Mdiode1", "Mdiode2")),
])
def test_bias_standins_are_drawn_as_their_blocks(standin, cell, names):
    loads = subcircuit(ROOT / "benches" / "bias_loads.sp", standin)
    assert [(name.lower(), nodes, model, parameters) for name, nodes, model, parameters in loads] == drawn(cell, names)


def test_missing_standin_fails():
    with pytest.raises(ValueError, match="no subcircuit"):
        subcircuit(ROOT / "benches" / "bias_loads.sp", "nokit_diode")
