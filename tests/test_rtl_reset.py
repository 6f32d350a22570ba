from rtl_bench import compile_bench, run_image


def test_every_output_known_after_reset(tmp_path):
    log = run_image(compile_bench("tb_reset", tmp_path))
    assert "unknowns 0" in log and "PASS" in log, log
