import re

from rtl_bench import ROOT, compile_bench, run_image


def test_quotients_and_saturation(tmp_path):
    log = run_image(compile_bench("tb_divider", tmp_path, [ROOT / "rtl" / "serial_divider.sv"]))
    assert "checks 407 failures 0" in log and log.strip().splitlines()[-2] == "PASS", log
    saturated = re.search(r"^saturated (\d+)$", log, re.M)
    assert saturated and 0 < int(saturated.group(1)) < 400, log
