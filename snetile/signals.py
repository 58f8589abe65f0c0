"""The signal table of the 5TA block: port levels by operation, standby bias and timing."""

import re
from dataclasses import dataclass


class SignalError(ValueError):
    """A port, level, reading or setting that the signal table does not know."""


# Symbolic levels
VDD = "VDD"
GND = "0"
WLB_STANDBY = "WLB standby"
W_IDLE = "W idle"
RBL_RELEASED = "RBL precharged, released"

LEVELS = (VDD, GND, WLB_STANDBY, W_IDLE, RBL_RELEASED)

# Standby bias, set by the sizing study
WLB_STANDBY_OFFSET = 0.0     # V below VDD
W_IDLE_LEVEL = VDD           # VDD holds the grounds at VSS through M1 and M4, GND floats them on M2 and M3

# Timing, s, between 50% points (reasons in docs/polarity.md)
EDGE = 100e-12
W_LEAD = 200e-12
W_TRAIL = 200e-12
WRITE_PULSE = 2e-9
READ_PULSE = WRITE_PULSE
CYCLE = 5e-9

# W0/W1 in a write, by the column's data bit. The "text" reading follows section 3.2.1 of
# "Asymmetric High-Density Low Leakage SRAM Cells" and the "table" reading its Table 3.4. The
# choice rests on the runs of scripts/polarity_study.py (docs/polarity.md).
READINGS = {                 # bit -> (W0, W1)
    "text": {0: (GND, VDD), 1: (VDD, GND)},
    "table": {0: (VDD, GND), 1: (GND, VDD)},
}
CHOSEN = "text"

OPERATIONS = ("standby", "read", "write0", "write1")
SIGNALS = ("WLB", "RWL", "BL", "RBL", "W0", "W1", "VDD", "VSS")


@dataclass(frozen=True)
class Row:
    wlb_selected: str
    wlb_unselected: str
    rwl_selected: str
    rwl_unselected: str
    rbl: str
    bl: str
    w0: str
    w1: str

    def level(self, signal, selected=False):
        """The level of a port signal in this operation, for a selected or an unselected row."""
        if signal in ("WLB", "RWL"):
            return getattr(self, f"{signal.lower()}_{'selected' if selected else 'unselected'}")
        if signal in ("BL", "RBL", "W0", "W1"):
            return getattr(self, signal.lower())
        if signal == "VDD":
            return VDD
        if signal == "VSS":
            return GND
        raise SignalError(f"no signal {signal!r} in the table (known: {', '.join(SIGNALS)})")


def table(reading=None):
    """Operation -> Row for one reading of the thesis (the chosen one by default)."""
    reading = CHOSEN if reading is None else reading
    if reading not in READINGS:
        raise SignalError(f"unknown reading {reading!r} (known: {', '.join(READINGS)})")
    write = READINGS[reading]
    out = {
        "standby": Row(WLB_STANDBY, WLB_STANDBY, VDD, VDD, VDD, VDD, W_IDLE, W_IDLE),
        "read": Row(WLB_STANDBY, WLB_STANDBY, GND, VDD, RBL_RELEASED, VDD, VDD, VDD),
    }
    for bit in (0, 1):
        w0, w1 = write[bit]
        out[f"write{bit}"] = Row(GND, WLB_STANDBY, VDD, VDD, VDD, VDD, w0, w1)
    return out


def volts(level, vdd):
    """A symbolic level in volts at supply `vdd`."""
    if not isinstance(vdd, (int, float)) or isinstance(vdd, bool) or not vdd > 0:
        raise SignalError(f"supply {vdd!r} is not a positive voltage")
    if level == VDD:
        return float(vdd)
    if level == GND:
        return 0.0
    if level == WLB_STANDBY:
        if not 0.0 <= WLB_STANDBY_OFFSET < vdd:
            raise SignalError(f"standby WLB offset {WLB_STANDBY_OFFSET} V is not between 0 and VDD")
        return float(vdd) - WLB_STANDBY_OFFSET
    if level == W_IDLE:
        if W_IDLE_LEVEL not in (VDD, GND):
            raise SignalError(f"idle W0/W1 level {W_IDLE_LEVEL!r} is neither VDD nor 0")
        return volts(W_IDLE_LEVEL, vdd)
    if level == RBL_RELEASED:
        raise SignalError("RBL precharged and released is not a driven level")
    raise SignalError(f"unknown level {level!r}")


PORT = re.compile(r"([A-Z0-9]+)\[(\d+)\]")


def port_signal(port):
    """'BL[3]' -> ('BL', 3), 'VDD' -> ('VDD', None)."""
    m = PORT.fullmatch(port)
    if m and m.group(1) in SIGNALS[:6]:
        return m.group(1), int(m.group(2))
    if port in ("VDD", "VSS"):
        return port, None
    raise SignalError(f"{port!r} is not a port of a 5TA block")


def source_name(port):
    """The voltage source element that drives `port`: VWLB_3 for WLB[3]."""
    signal, index = port_signal(port)
    return f"V{signal}" if index is None else f"V{signal}_{index}"
