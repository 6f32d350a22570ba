import os
import re
import subprocess
from pathlib import Path

from benches.logic import cases
from mayvane import spice
from mayvane.model_deck import built, logged, model_deck
from mayvane.waveform import MeasurementError

ROOT = Path(__file__).resolve().parents[2]

# Cases that fail with the clean logic and stay in, each with its reason; they are printed and
# not counted in logic.failures. Keys are CASE.CHECK.
KNOWN_MISSES = {}


def compile_image(folder, top, extra=()):
    """Icarus image of the RTL with top as its root, in the run folder."""
    image = folder / (top + ".vvp")
    sources = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv")) + [str(path) for path in extra]
    done = subprocess.run(["iverilog", "-g2012", "-o", str(image), "-s", top, *sources], capture_output=True,
                          text=True)
    if done.returncode != 0:
        raise spice.SimulationError("iverilog could not build %s: %s" % (top, done.stderr.strip()[-2000:]))
    return image


def reset_test(folder):
    image = compile_image(folder, "tb_reset", [ROOT / "rtl" / "sim" / "tb_reset.sv"])
    done = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    (folder / "tb_reset.log").write_text(done.stdout + done.stderr)

    # the testbench ends with its own tally; a run without it has not finished
    tally = re.search(r"^checks (\d+) unknowns (\d+)$", done.stdout, re.M)
    if done.returncode != 0 or tally is None or int(tally.group(1)) == 0:
        raise spice.SimulationError("the reset test ended without its tally, see %s" % (folder / "tb_reset.log"))
    return int(tally.group(1)), int(tally.group(2))


class Tally:
    def __init__(self, known):
        self.known = dict(known)
        self.failures = 0
        self.misses = []

    def checker(self, case):
        def check(name, passed, detail):
            key = "%s.%s" % (case, name)
            if passed:
                verdict = "pass"
            elif key in self.known:
                verdict = "known miss (%s)" % self.known[key]
                self.misses.append(key)
            else:
                verdict = "FAIL"
                self.failures += 1
            print("check %s: %s, %s" % (key, verdict, detail))
        return check


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    folder.mkdir(parents=True, exist_ok=True)
    checks, unknowns = reset_test(folder)
    print("reset test: %d checks, %d unknown outputs" % (checks, unknowns))

    vvp = compile_image(folder, "pll_cosim", [ROOT / "rtl" / "sim" / "pll_cosim.sv"])
    osdi = built("build/model/dco_phase.osdi", [ROOT / "model" / "dco_phase.va"])
    table = cases.load()
    print("model parameters at tt from %s: band %d, track_gain %d, DTC %.2f ps + %.4f ps a code"
          % (table["run"], table["band"], table["track_gain"], table["deck"]["dtc_delay"] * 1e12,
             table["deck"]["dtc_lsb"] * 1e12))

    suite = cases.Cases(table)
    tally = Tally(KNOWN_MISSES)
    figures = {}
    for case in suite.all():
        if isinstance(case, tuple):
            name, make = case
            try:
                case = make()
            except MeasurementError as error:
                tally.checker(name)("run", False, str(error))
                continue
        check = tally.checker(case.name)
        before = spice.cpu_seconds()
        deck = model_deck(case.parameters, case.registers, vvp, osdi, case.stop, case.name)
        try:
            vectors = spice.run(deck, folder, case.name, stop=case.stop)
            events, reads = logged(folder, case.name)
            figures.update(case.judge(case, cases.Run(vectors, case.stop, events, reads), check))
        except (spice.SimulationError, MeasurementError) as error:
            check("run", False, str(error))
        print("case %s: N.f %.6f, %.0f ns simulated, cpu %.1f s"
              % (case.name, case.word, case.stop * 1e9, spice.cpu_seconds() - before))

    for key in sorted(set(tally.known) - set(tally.misses)):
        print("known miss %s did not miss this run" % key)
    print("reset_checks = %d" % checks)
    print("reset_unknowns = %d" % unknowns)
    for name, value in figures.items():
        if value is None:
            print("%s: not measured" % name)
        elif name.endswith("_ns"):
            print("%s = %.1f" % (name, value * 1e9))
        elif name.endswith("_pct"):
            print("%s = %.3f" % (name, value))
        else:
            print("%s = %d" % (name, value))
    print("known_misses = %d" % len(tally.misses))
    print("failures = %d" % tally.failures)
    return 0


if __name__ == "__main__":
    spice.bench_main("logic", main)
