import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "tb_reset.vvp"
    sources = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    subprocess.run(["iverilog", "-g2012", "-o", str(image), "-s", "tb_reset", *sources,
                    str(ROOT / "rtl" / "sim" / "tb_reset.sv")], check=True)
    log = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, check=True).stdout
    (folder / "tb_reset.log").write_text(log)

    # the testbench ends with its own tally; a run without it has not finished
    tally = re.search(r"^checks (\d+) unknowns (\d+)$", log, re.M)
    if tally is None or int(tally.group(1)) == 0:
        sys.exit("logic: the reset test ended without its tally, see %s" % (folder / "tb_reset.log"))
    print("reset_checks = %s" % tally.group(1))
    print("reset_unknowns = %s" % tally.group(2))


if __name__ == "__main__":
    main()
