import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def compile_bench(top, folder, sources=None, defines=()):
    """Icarus image of the testbench rtl/sim/<top>.sv over the RTL (or the given sources).

    Modules a testbench shares, such as loop_plant, are found by name in rtl/sim.
    """
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not installed")
    image = Path(folder) / (top + ".vvp")
    if sources is None:
        sources = sorted((ROOT / "rtl").glob("*.sv"))
    subprocess.run(["iverilog", "-g2012", *("-D" + name for name in defines), "-o", str(image),
                    "-y", str(ROOT / "rtl" / "sim"), "-Y", ".sv", "-s", top, *map(str, sources),
                    str(ROOT / "rtl" / "sim" / (top + ".sv"))], check=True)
    return image


def run_image(image, *arguments):
    return subprocess.run(["vvp", "-n", str(image), *arguments], capture_output=True, text=True,
                          check=True).stdout
