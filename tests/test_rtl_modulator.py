from rtl_bench import compile_bench, run_image


def run_bench(top, folder):
    return run_image(compile_bench(top, folder))


def test_word_16_25_gives_the_review_codes_and_every_word_rounds(tmp_path):
    log = run_bench("tb_modulator", tmp_path)
    assert "failures 0" in log and log.strip().splitlines()[-2] == "PASS", log
