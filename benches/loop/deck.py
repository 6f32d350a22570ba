from pathlib import Path

from mayvane import spice
from mayvane.dac import MID_COUNT, UNARY_CELLS
from mayvane.dtc import preset_lines, slow_waves

HERE = Path(__file__).resolve().parent

REFERENCE_PERIOD = 4e-9
REFERENCE_DELAY = 1e-9
EDGE = 20e-12

# d_cosim passes its inputs to Icarus only from the first input event on, so
# a reset released before the first reference edge is never seen and the
# logic stays unknown
RESET_RELEASE = 2e-9

# Every run starts from zero with the supply ramped over RAMP, since the
# dynamic nodes of the TSPC divider give no operating point.
RAMP = 100e-12


# the two mixes of the loop's blocks: the settling run's and the transistor runs'
SETTLING = {"dco": "standin", "divider": "standin", "dtc": "transistor", "saff": "transistor",
            "dco_counter": "standin"}
TRANSISTOR = {block: "transistor" for block in SETTLING}

# unit cells of the fine DAC on wherever a deck sets only the binary code
MID_CELLS = (1 << MID_COUNT) - 1

# the DTC's instance and the net of its i_dtc port in every deck that holds it
DTC_INSTANCE = "xdtc"
DTC_DIODE = "i_dtc"
DTC_WAVES = slow_waves(DTC_INSTANCE, DTC_DIODE)


def dtc_start(blocks, preset, code=0):
    """Initial conditions of a transistor DTC's reference at its settled state, holding code."""
    if blocks["dtc"] != "transistor" or preset is None:
        return ""
    return preset_lines(DTC_INSTANCE, DTC_DIODE, preset, code)


def dtc_saved(blocks):
    return DTC_WAVES if blocks["dtc"] == "transistor" else []


def bits(name, width):
    return ["%s%d" % (name, k) for k in range(width - 1, -1, -1)]


# logic outputs that only the bench reads: the gear and the loop filter's undithered word
OBSERVED = bits("gear", 2) + bits("word", 14)


def circuit(name):
    return ".include %s" % (HERE / (name + ".sp"))


def bias_enable(kit):
    return static_bits(["bias_en"], 1, kit)


# Transistor decks die now and then with "timestep too small" at a point
# that moves with any change to the deck (see the note on step failures in
# the TSPC block decks). Such a run is repeated with the next set of the
# first FALLBACK sets. The fast corner starts at the 2 ps cap, which its
# decks need as the blocks bench's do, and the added charge tolerances come
# last because they cost about twice and four times as much. ngspice sets
# trtol to 1 itself in any deck with XSPICE devices, so the fifth set's
# trtol only matters without them. The sets after those belong to the fast
# settling runs (5 ps), the fast transistor runs (1.75 ps) and the
# tt settling runs (a tenth of the default charge tolerance at 3 ps), and no
# other run falls back to them.
SOLVER = (
    (".options abstol=1e-10 cshunt=1e-17", "3p"),
    (".options abstol=1e-10 cshunt=1e-17", "2p"),
    (".options abstol=1e-10 cshunt=1e-17", "1.5p"),
    (".options abstol=1e-10 cshunt=1e-17 chgtol=1e-16", "3p"),
    (".options abstol=1e-10 cshunt=1e-17 chgtol=1e-17 trtol=1", "3p"),
    (".options abstol=1e-10 cshunt=1e-17 chgtol=1e-16", "5p"),
    (".options abstol=1e-10 cshunt=1e-17", "1.75p"),
    (".options abstol=1e-10 cshunt=1e-17 chgtol=1e-15", "3p"),
)
FALLBACK = 5
FIRST_SOLVER = {"fast": 1}

def options(blocks, attempt=0):
    # The kit's BUFx2 with its input low needs a looser current tolerance
    # (see the note on kit buffer convergence). xmu=0.3 damps the steps while
    # only stand-ins are fed; once a transistor block is, the TSPC and OSDI
    # step failures need the 0.01 fF shunt and a 3 ps cap on the step. KLU
    # takes about 13% off the deck with every block as transistors, with the
    # same edges within 0.04 ps. Decks with stand-ins gain under 3% from it, and
    # a settling run under KLU stopped where the same run under Sparse did not.
    if set(blocks.values()) == {"transistor"}:
        return SOLVER[attempt][0] + " klu"
    if "transistor" in blocks.values():
        return SOLVER[attempt][0]
    return ".options abstol=1e-10 xmu=0.3"


def transient(blocks, stop, attempt=0):
    if "transistor" in blocks.values():
        return ".tran 2p %g 0 %s uic" % (stop, SOLVER[attempt][1])
    return ".tran 1p %g 0 4p uic" % stop


def control(blocks, osdi, name, attempt=0):
    """Batch control: the DCO model is loaded before the netlist is read, then run and write."""
    lines = [".control"]
    if blocks["dco"] == "standin" and osdi is not None:
        lines.append("pre_osdi %s" % osdi)
    lines += ["run", "write %s.raw" % name, ".endc"]
    return "\n".join(lines)


def reference_edges(stop):
    """Rising crossings of the reference at vdd/2 up to stop."""
    count = int((stop - REFERENCE_DELAY) / REFERENCE_PERIOD) + 2
    return [REFERENCE_DELAY + EDGE / 2 + k * REFERENCE_PERIOD for k in range(count)]


def supplies(stop, shifts=()):
    """Supplies and the reference, behind 100 ohm; each (start, shift) of shifts moves every reference
    edge after start by shift, and the moves add up."""
    points = ["0 0"]
    for edge in reference_edges(stop + REFERENCE_PERIOD):
        moved = sum(shift for start, shift in shifts if edge > start)
        rise = edge - EDGE / 2 + moved
        fall = rise + REFERENCE_PERIOD / 2
        points += ["%.6e 0" % rise, "%.6e {vdd}" % (rise + EDGE),
                   "%.6e {vdd}" % fall, "%.6e 0" % (fall + EDGE)]
    return "\n".join([
        "Vss vss 0 0",
        "Vdd vdd vss PWL(0 0 %g {vdd})" % RAMP,
        "Vref ref_source vss PWL(%s)" % " ".join(points),
        "Rref ref_source ref {100*res_scale}",
    ])


def bit_levels(value, width):
    """Levels of value's bits, MSB first."""
    return [(value >> (width - 1 - k)) & 1 for k in range(width)]


def static_bits(nets, value, kit=None):
    """Bits that stay put during a run: ideal sources for a stand-in, the kit driver for a transistor block."""
    lines = []
    for net, level in zip(nets, bit_levels(value, len(nets))):
        if kit is None:
            lines.append("V%s %s vss %s" % (net, net, "{vdd}" if level else "0"))
        else:
            lines.append(kit.ramp(net, [], level))
    return "\n".join(lines)


def stepped_bits(nets, steps, dwell, kit=None):
    """A bus stepped through codes, each for dwell seconds.

    A stand-in takes PWL sources with 20 ps edges, a transistor block the kit driver's ramps.
    """
    lines = []
    for k, net in enumerate(nets):
        levels = [bit_levels(code, len(nets))[k] for code in steps]
        if kit is not None:
            lines.append(kit.ramp(net, [(index * dwell, level) for index, level in enumerate(levels)][1:],
                                  levels[0]))
            continue
        points = []
        for index, bit in enumerate(levels):
            level = "{vdd}" if bit else "0"
            start = index * dwell
            points.append("%g %s %g %s" % (start + (EDGE if index else 0), level,
                                           (index + 1) * dwell, level))
        lines.append("V%s %s vss PWL(%s)" % (net, net, " ".join(points)))
    return "\n".join(lines)


def logic(vvp, registers, blocks, kit):
    """The RTL in Icarus through d_cosim, with bridges, and the kit driver into transistor blocks."""
    inputs = ["ref", "rst_n", "q"] + bits("count", 6)
    # in the port order of pll_cosim, each with the block it drives
    groups = [("dco", bits("band", 6) + bits("fine", 8) + bits("unary", UNARY_CELLS)), ("divider", bits("p", 4)),
              ("dtc", bits("code", 8)), ("divider", ["div_rst"])]
    outputs = [net for _, nets in groups for net in nets]
    driven = [net for block, nets in groups if blocks[block] == "transistor" for net in nets]
    plain = [net for net in outputs if net not in driven]
    arguments = " ".join('"+%s=%d"' % item for item in registers.items())
    lines = [
        "Vreset rst_n vss PWL(0 0 %g 0 %g {vdd})" % (RESET_RELEASE, RESET_RELEASE + EDGE),
        "Ainputs [%s] [%s] logic_in" % (" ".join(inputs), " ".join(n + "_d" for n in inputs)),
        ".model logic_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1p fall_delay=1p",
        "Alogic [%s] [%s] pll_logic" % (" ".join(n + "_d" for n in inputs),
                                        " ".join(n + "_d" for n in outputs + OBSERVED)),
        # d_cosim delays its outputs by 1 ns unless told; 20 ps keeps them clear
        # of the divider's read window (1 ps stopped Icarus with a time reversal)
        '.model pll_logic d_cosim simulation="ivlng" delay=20p sim_args=["%s" %s]' % (vvp, arguments),
        "Aoutputs [%s] [%s] logic_out" % (" ".join(n + "_d" for n in plain + OBSERVED), " ".join(plain + OBSERVED)),
        ".model logic_out dac_bridge out_low=0 out_high={vdd} out_undef=0 t_rise=20p t_fall=20p",
    ]

    # bits into transistor blocks ramp over the kit buffer's edge behind its output resistance
    if driven:
        lines += [
            "Adriven [%s] [%s] logic_drive" % (" ".join(n + "_d" for n in driven), " ".join(n + "_l" for n in driven)),
            ".model logic_drive dac_bridge out_low=0 out_high={vdd} out_undef=0 t_rise=%.4g t_fall=%.4g"
            % (kit.edge, kit.edge),
        ]
        lines += [kit.series(net, net + "_l") for net in driven]
    return "\n".join(lines)


def loop(name, blocks, osdi, vvp, registers, standins, stop, kit, shifts=(), attempt=0, preset=None):
    """The loop closed through the logic: the settling circuit with the stand-ins' parameters standins
    ("f0=... read=0"), or the transistor circuit."""
    circuits = [kind for kind, mix in (("settling", SETTLING), ("transistor", TRANSISTOR)) if mix == blocks]
    if not circuits:
        raise spice.SimulationError("no loop circuit has the blocks %s" % blocks)
    saved = (["v(%s)" % net for net in ["tap", "div_out", "dtc_out", "q", "ref", "div_rst"] + OBSERVED + bits("p", 4)
              + bits("fine", 8) + bits("unary", UNARY_CELLS) + bits("code", 8)] + dtc_saved(blocks))
    return "\n".join([
        "mayvane loop closed through the logic",
        spice.header().rstrip(),
        ".param %s" % standins if standins else "",
        supplies(stop, shifts),
        bias_enable(kit),
        logic(vvp, registers, blocks, kit),
        circuit(circuits[0]),
        dtc_start(blocks, preset),
        ".save %s" % " ".join(saved),
        options(blocks, attempt),
        transient(blocks, stop, attempt),
        control(blocks, osdi, name, attempt),
        ".end",
    ]) + "\n"


def dtc_sweep(name, codes, kit, attempt=0, preset=None, stop=None):
    """Transistor DTC alone stepping its code each reference cycle, loaded by a detector clock input."""
    if stop is None:
        stop = REFERENCE_DELAY + (len(codes) + 1.5) * REFERENCE_PERIOD
    dwell_codes = [codes[0]] + list(codes)
    return "\n".join([
        "mayvane loop DTC gain",
        spice.header().rstrip(),
        supplies(stop),
        bias_enable(kit),
        stepped_bits(bits("code", 8), dwell_codes, REFERENCE_PERIOD, kit),
        static_bits(["div_out", "div_out_b"], 1, kit),
        circuit("dtc_table"),
        dtc_start(SETTLING, preset, codes[0]),
        ".save %s" % " ".join(["v(ref)", "v(dtc_out)"] + DTC_WAVES),
        options(SETTLING, attempt),
        transient(SETTLING, stop, attempt),
        control(SETTLING, None, name),
        ".end",
    ]) + "\n"


def dco_code(name, band, fine, stop, kit, attempt=0):
    """Transistor DCO at one band and fine code, with the divider, counter and clock buffer on its tap."""
    return "\n".join([
        "mayvane loop DCO at one setting",
        spice.header().rstrip(),
        supplies(stop),
        bias_enable(kit),
        static_bits(bits("band", 6), band, kit),
        static_bits(bits("fine", 8), fine, kit),
        static_bits(bits("unary", UNARY_CELLS), MID_CELLS, kit),
        static_bits(bits("p", 4) + ["div_rst", "dtc_out"], 2 << 2, kit),
        circuit("dco_code"),
        ".save v(tap)",
        options(TRANSISTOR, attempt),
        transient(TRANSISTOR, stop, attempt),
        control(TRANSISTOR, None, name),
        ".end",
    ]) + "\n"
