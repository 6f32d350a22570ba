import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def run_bench(top, folder):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not installed")
    image = folder / (top + ".vvp")
    sources = sorted(str(p) for p in (ROOT / "rtl").glob("*.sv"))
    subprocess.run(["iverilog", "-g2012", "-o", str(image), "-s", top, *sources,
                    str(ROOT / "rtl" / "sim" / (top + ".sv"))], check=True)
    return subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True,
                          check=True).stdout


def test_word_16_25_gives_the_review_codes_and_every_word_rounds(tmp_path):
    log = run_bench("tb_modulator", tmp_path)
    assert "failures 0" in log and log.strip().splitlines()[-2] == "PASS", log
