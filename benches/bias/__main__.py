import re
from pathlib import Path

from mayvane import spice, stimulus
from mayvane.bias import density_at, jitter, settling_time
from mayvane.waveform import crossings

HERE = Path(__file__).resolve().parent

# d ln f / d ln i_fine of the DCO, taken as a fixed input here
SENSITIVITY = 0.39
EN_RISE = 20e-9
STOP = 80e-9

# Trapezoidal steps ring point to point in the meter currents, so gear is used, and the default
# reltol stalls the time step inside the en buffer at its edge. The start-up runs from zero supply,
# so it needs no operating point; the node shunt and KLU sets are kept for a transient that stops.
STARTUP_OPTIONS = ("abstol=1e-10 reltol=1e-4 method=gear", "abstol=1e-10 reltol=1e-4 method=gear cshunt=1e-17",
                   "abstol=1e-10 reltol=1e-4 method=gear klu")


def noise_deck(meter):
    return "\n".join([
        "* noise density of the current through %s" % meter,
        spice.header().rstrip(),
        ".include %s" % (HERE / "noise.sp"),
        "",
        "* a unit transresistance turns the meter's current into the noise output",
        "hsense sense 0 %s 1" % meter,
        "",
        ".control",
        "op",
        "print i(vfine) i(vdac)",
        "noise v(sense) vsup dec 20 100 1g",
        "setplot noise1",
        "write noise_%s.raw onoise_spectrum" % meter,
        ".endc",
        ".end",
        "",
    ])


def startup_deck(options):
    return "\n".join([
        "* bias start-up from en",
        spice.header().rstrip(),
        "ven drive_en 0 %s" % stimulus.logic([(EN_RISE, 1)], 0),
        ".include %s" % (HERE / "startup.sp"),
        ".option " + options,
        ".tran 2p %dp 0 20p uic" % round(STOP * 1e12 + 100),
        ".save v(en) i(vfine) i(vunit) i(vdtc)",
        ".end",
        "",
    ])


def main():
    corner = spice.corner()
    folder = corner["dir"]

    spectra = {}
    for meter in ("vfine", "vdac"):
        name = "noise_" + meter
        vectors = spice.run(noise_deck(meter), folder, name)
        printed = re.search(r"(?m)^i\(%s\)\s*=\s*(\S+)" % meter, (folder / (name + ".log")).read_text())
        if printed is None:
            raise spice.SimulationError("%s: no operating current in %s" % (name, folder / (name + ".log")))
        spectra[meter] = (float(printed.group(1)), vectors["frequency"], vectors["onoise_spectrum"])
    current, frequency, density = spectra["vfine"]
    flicker = density_at(frequency, density, 1e3)
    white = density_at(frequency, density, 1e8)
    shaped = jitter(frequency, density, current, SENSITIVITY)

    # dac noise adds to i_fine in the ring's diode, so it is weighed against i_fine as well
    dac_current, dac_frequency, dac_density = spectra["vdac"]
    dac_shaped = jitter(dac_frequency, dac_density, current, SENSITIVITY)

    for attempt, options in enumerate(STARTUP_OPTIONS):
        try:
            run = spice.run(startup_deck(options), folder, "startup", stop=STOP)
            break
        except spice.SimulationError:
            if attempt == len(STARTUP_OPTIONS) - 1:
                raise
    time = run["time"]
    edges = crossings(time, run["v(en)"], corner["vdd"] / 2, "rise")
    if edges.size != 1:
        raise spice.SimulationError("startup: en rose %d times" % edges.size)
    settle = {}
    for name, sign in (("fine", 1), ("unit", -1), ("dtc", 1)):
        settle[name] = settling_time(time, sign * run["i(v%s)" % name], edges[0])

    print("i_fine_ma = %.4f" % (current * 1e3))
    print("i_fine_noise_1k_na = %.3f" % (flicker * 1e9))
    print("i_fine_noise_white_pa = %.2f" % (white * 1e12))
    print("bias_jitter_ps = %.3f" % (shaped * 1e12))
    print("dac_ma = %.4f" % (dac_current * 1e3))
    print("dac_noise_1k_na = %.3f" % (density_at(dac_frequency, dac_density, 1e3) * 1e9))
    print("dac_jitter_ps = %.3f" % (dac_shaped * 1e12))
    print("i_fine_settle_ns = %.3f" % (settle["fine"] * 1e9))
    print("i_unit_settle_ns = %.3f" % (settle["unit"] * 1e9))
    print("i_dtc_settle_ns = %.3f" % (settle["dtc"] * 1e9))


if __name__ == "__main__":
    spice.bench_main("bias", main)
