import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def test_every_output_known_after_reset(tmp_path):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not installed")
    image = tmp_path / "tb_reset.vvp"
    sources = sorted(str(p) for p in (ROOT / "rtl").glob("*.sv"))
    subprocess.run(["iverilog", "-g2012", "-o", str(image), "-s", "tb_reset", *sources,
                    str(ROOT / "rtl" / "sim" / "tb_reset.sv")], check=True)
    log = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True,
                         check=True).stdout
    assert "unknowns 0" in log and "PASS" in log, log
