"""Conditions, the specification's limits and the standby bias of the hand analysis."""

import math
import os
import tomllib
from dataclasses import dataclass

from .. import signals


class ModelError(ValueError):
    """A figure that the hand model cannot give."""


@dataclass(frozen=True)
class Point:
    process: str
    vdd: float
    temp: float

    @property
    def label(self):
        return f"{self.process} {self.vdd:g} V {self.temp:g} C"


PROCESSES = ("tt", "ss", "ff", "sf", "fs")
HOLD_POINTS = tuple(Point(p, v, t) for p in PROCESSES for v in (1.62, 1.8) for t in (-40, 125))
HOLD_MID = tuple(Point(p, v, t) for p in PROCESSES for v in (1.62, 1.8) for t in (0, 25, 50))
HOLD_CROSS = tuple(Point(p, v, t) for p in PROCESSES for v in (1.62, 1.7, 1.8) for t in (-20, 75, 100)) + \
    tuple(Point(p, 1.7, t) for p in PROCESSES for t in (-40, 0, 25, 50, 125))
LEAK_POINT = Point("tt", 1.8, 25)
WRITE_MARGIN_POINT = Point("sf", 1.62, -40)
READ_POINT = Point("ss", 1.62, 125)
WRITE_TIME_POINT = Point("ss", 1.62, 125)

LIMITS_PATH = os.path.join(os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__)))),
                           "signoff", "sram5ta.limits.toml")


def limits(path=LIMITS_PATH):
    """Row name -> (figure, min, max) from the locked specification."""
    try:
        with open(path, "rb") as f:
            spec = tomllib.load(f)
    except OSError as e:
        raise ModelError(f"cannot read the specification {path}: {e.strerror}") from None
    except tomllib.TOMLDecodeError as e:
        raise ModelError(f"{path}: {e}") from None
    rows = {}
    for row in spec.get("spec", []):
        rows[row["name"]] = (row["figure"], row.get("min"), row.get("max"))
    if not rows:
        raise ModelError(f"{path}: no [[spec]] rows")
    return rows


def worst(values):
    """(key, value) of the least value; the first such key on a tie."""
    if not values:
        raise ModelError("no values to take the worst of")
    key = min(values, key=lambda k: values[k])
    return key, values[key]


def larger_state(leaks):
    """The larger standby current of the two stored values."""
    if not leaks:
        raise ModelError("no stored state was evaluated")
    return max(leaks.values())


def meets(value, lo=None, hi=None):
    """True when value lies inside the limit; a missing value never does."""
    if value is None or not math.isfinite(value):
        return False
    return (lo is None or value >= lo) and (hi is None or value <= hi)


# Standby bias, the variable of the signal table's standby row

@dataclass(frozen=True)
class Bias:
    wlb_offset: float = signals.WLB_STANDBY_OFFSET      # V below VDD on WLB in standby
    grounds: str = "vss" if signals.W_IDLE_LEVEL == signals.VDD else "diode"
    # "vss": idle W0 = W1 = VDD, M1 and M4 hold GND1 and GND2 at VSS; "diode": idle W0 = W1 = 0

    def __post_init__(self):
        if self.grounds not in ("vss", "diode"):
            raise ModelError(f"unknown standby ground bias {self.grounds!r}")
        if not 0.0 <= self.wlb_offset < 1.0:
            raise ModelError(f"standby WLB offset {self.wlb_offset} V is outside 0 to 1 V")
