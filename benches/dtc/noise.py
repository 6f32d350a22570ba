import os
import sys
from pathlib import Path

import numpy as np

from mayvane import spice
from mayvane.dtc import edge_jitter


def main(ramps):
    if not os.environ.get("SIGNOFF_DIR"):
        raise spice.SimulationError("not run by signoff: SIGNOFF_DIR unset")
    folder = Path(os.environ["SIGNOFF_DIR"])
    noise = spice.read_raw(folder / "noise.raw")
    point = spice.read_raw(folder / "op.raw")
    if "onoise_spectrum" not in noise or "i(tail)" not in point:
        raise spice.SimulationError("noise deck wrote no spectrum or no tail current in %s" % folder)
    frequency = np.real(noise["frequency"])
    density = np.abs(noise["onoise_spectrum"])
    current = float(np.real(point["i(tail)"])[0])
    print("tail_ua = %.2f" % (current * 1e6))
    for name, ramp in ramps.items():
        print("jitter_%s_ps = %.4f" % (name, edge_jitter(frequency, density, current, ramp) * 1e12))
    return 0


if __name__ == "__main__":
    # ramp lengths are whole code 0 and code 255 delays from the delay sweep, so the figures are upper bounds
    spice.bench_main("dtc noise", lambda: main({"code0": float(sys.argv[1]) * 1e-12,
                                               "code255": float(sys.argv[2]) * 1e-12}))
