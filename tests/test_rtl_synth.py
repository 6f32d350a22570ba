import json
import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
LATCH_TYPES = ("$dlatch", "$adlatch", "$dlatchsr", "$sr", "$_DLATCH")


def elaborated_cells(sources, top, folder):
    """Cell counts by type of top after Yosys (read_slang) has elaborated, flattened and run proc."""
    if shutil.which("yosys") is None:
        pytest.fail("yosys is not installed")
    report = folder / "stat.json"
    script = ("read_slang %s --top %s; hierarchy -check -top %s; proc; flatten; opt; "
              "tee -q -o %s stat -json" % (" ".join(str(s) for s in sources), top, top, report))
    # abc and slang's temporary files want a short TMPDIR
    run = subprocess.run(["yosys", "-q", "-p", script], cwd=folder, capture_output=True, text=True,
                         env={**os.environ, "TMPDIR": "/tmp"})
    if run.returncode != 0:
        pytest.fail("yosys failed on %s:\n%s" % (top, run.stderr or run.stdout))
    design = json.loads(report.read_text())["design"]
    if design["num_processes"] != 0:
        pytest.fail("%d processes left after proc" % design["num_processes"])
    return design["num_cells_by_type"]


def latches(cells):
    return {kind: count for kind, count in cells.items() if kind.startswith(LATCH_TYPES)}


def test_logic_has_no_latch(tmp_path):
    cells = elaborated_cells(sorted((ROOT / "rtl").glob("*.sv")), "pll_logic", tmp_path)
    assert sum(cells.values()) > 50
    assert cells.get("$adff", 0) + cells.get("$adffe", 0) >= 10
    assert latches(cells) == {}


def test_latch_is_found(tmp_path):
    cells = elaborated_cells([ROOT / "tests" / "cases" / "latch.sv"], "latch_case", tmp_path)
    assert latches(cells) == {"$dlatch": 1}


def test_missing_source_fails(tmp_path):
    with pytest.raises(pytest.fail.Exception):
        elaborated_cells([tmp_path / "absent.sv"], "pll_logic", tmp_path)
