from mayvane.waveform import MeasurementError

# read-only registers of rtl/regs.sv that pll_cosim reads through the port
STATUS = 6
FOUND = 7
GAIN = 8
CALIBRATION = 9
DTC_GAIN = 10
DTC_SQUARE = 11
READ_ONLY = (STATUS, FOUND, GAIN, CALIBRATION, DTC_GAIN, DTC_SQUARE)

# causes of the last restart in STATUS
CAUSES = {0: "none", 1: "count loss", 2: "rail loss", 3: "N_INT write", 4: "start watchdog"}


def _word(value):
    if isinstance(value, bool) or not isinstance(value, int) or not 0 <= value < 1 << 16:
        raise MeasurementError("register value %r is not a 16-bit word" % (value,))
    return value


def status(value):
    value = _word(value)
    return {"locked": value & 1, "running": value >> 1 & 1, "cause": value >> 2 & 7, "timeouts": value >> 5 & 7,
            "losses": value >> 8}


def calibration(value):
    value = _word(value)
    return {"cal_fail": value & 1, "settled": value >> 1 & 1, "saturated": value >> 2 & 1, "unexcited": value >> 3 & 1,
            "calibrate": value >> 4 & 1}


def history(reads, address):
    """[(edge, value)] of one register from a run's reads [(edge, address, value)], in edge order."""
    if address not in READ_ONLY:
        raise MeasurementError("register %r is not read by the co-simulation" % (address,))
    return sorted((edge, _word(value)) for edge, where, value in reads if where == address)


def last(reads, address, after=0):
    """Value of the last read of a register after edge `after`."""
    found = [value for edge, value in history(reads, address) if edge > after]
    if not found:
        raise MeasurementError("no read of register %d after edge %d" % (address, after))
    return found[-1]
