"""PWL sources for every port of a 5TA block, from a list of operations and the signal table."""

from dataclasses import dataclass, field

from . import signals, tiler


class StimulusError(ValueError):
    """An operation list that cannot be turned into sources for the block."""


@dataclass(frozen=True)
class Op:
    kind: str                   # standby, write or read
    row: int = None
    word: int = None            # bit j is the data of column j
    time: float = None          # standby only, s


def standby(time):
    return Op("standby", time=time)


def write(row, word):
    return Op("write", row=row, word=word)


def read(row):
    return Op("read", row=row)


@dataclass
class Mark:
    op: Op
    start: float                # cycle start, s
    word_fall: float = None     # 50% of the selected word line's first edge
    word_rise: float = None     # 50% of its return
    end: float = None


@dataclass
class Stimulus:
    rows: int
    cols: int
    vdd: float
    reading: str
    ports: list
    points: dict                # port -> [(t, v), ...]
    marks: list = field(default_factory=list)
    end: float = 0.0

    def wave(self, port):
        if port not in self.points:
            raise StimulusError(f"{port!r} is not a port of a {self.rows} x {self.cols} block")
        return self.points[port]

    def lines(self):
        out = []
        for port in self.ports:
            pts = self.points[port]
            if len(pts) == 1:
                out.append(f"{signals.source_name(port)} {port} 0 {pts[0][1]:.6g}")
            else:
                pairs = " ".join(f"{t:.9g} {v:.6g}" for t, v in pts)
                out.append(f"{signals.source_name(port)} {port} 0 PWL({pairs})")
        return out

    def text(self):
        return "\n".join(self.lines()) + "\n"


def _whole(value, what):
    if not isinstance(value, int) or isinstance(value, bool):
        raise StimulusError(f"{what} {value!r} is not a whole number")
    return value


def _op(item):
    if isinstance(item, Op):
        return item
    if isinstance(item, (tuple, list)) and item:
        kind, *args = item
        try:
            if kind == "standby":
                return standby(*args)
            if kind == "write":
                return write(*args)
            if kind == "read":
                return read(*args)
        except TypeError:
            raise StimulusError(f"operation {tuple(item)!r} has the wrong arguments") from None
        raise StimulusError(f"unknown operation {kind!r} (known: standby, write, read)")
    raise StimulusError(f"{item!r} is not an operation")


def _word(word, cols):
    if isinstance(word, (tuple, list)):
        bits = list(word)
        if any(b not in (0, 1) or isinstance(b, bool) for b in bits):
            raise StimulusError(f"word {word!r} holds something other than the bits 0 and 1")
        if len(bits) < cols:
            raise StimulusError(f"word {word!r} has {len(bits)} bits, the block has {cols} columns")
    else:
        word = _whole(word, "word")
        if word < 0:
            raise StimulusError(f"word {word} is negative")
        bits = [(word >> j) & 1 for j in range(max(word.bit_length(), cols))]
    if len(bits) > cols:
        raise StimulusError(f"word {word!r} is wider than the block's {cols} columns")
    return bits


def _check_timing():
    for name in ("EDGE", "W_LEAD", "W_TRAIL", "WRITE_PULSE", "READ_PULSE", "CYCLE"):
        v = getattr(signals, name)
        if not isinstance(v, (int, float)) or not v > 0:
            raise StimulusError(f"signals.{name} = {v!r} is not a positive time")
    if signals.W_LEAD < signals.EDGE or signals.W_TRAIL < signals.EDGE:
        raise StimulusError("W0/W1 must lead and trail the word line by at least one edge")
    for pulse in (signals.WRITE_PULSE, signals.READ_PULSE):
        if pulse < signals.EDGE:
            raise StimulusError("a word-line pulse is shorter than its edge")
        if signals.W_LEAD + pulse + signals.W_TRAIL + signals.EDGE > signals.CYCLE:
            raise StimulusError("W0/W1 lead, pulse and trail do not fit in one cycle")


def _step(points, t, v):
    last_t, last_v = points[-1]
    if v == last_v:
        return
    if t < last_t:
        raise AssertionError(f"PWL point at {t} s before {last_t} s")
    if t > last_t:
        points.append((t, last_v))
    points.append((t + signals.EDGE, v))


def block_sources(ops, rows, cols, vdd, reading=None):
    """Sources for the ports of a rows x cols block, in port order, for the operations `ops`."""
    rows = _whole(rows, "rows")
    cols = _whole(cols, "columns")
    if rows < 1 or cols < 1:
        raise StimulusError(f"a block of {rows} x {cols} cells has no ports to drive")
    try:
        rowtable = signals.table(reading)
        signals.volts(signals.WLB_STANDBY, vdd)
        signals.volts(signals.W_IDLE, vdd)
    except signals.SignalError as e:
        raise StimulusError(str(e)) from None
    _check_timing()
    ops = [_op(item) for item in ops]

    ports = tiler.port_order(rows, cols)
    standby_row = rowtable["standby"]

    def level_volts(level):
        # RBL is held at VDD by a source for now; the precharge-and-release model belongs to the read bench.
        return float(vdd) if level == signals.RBL_RELEASED else signals.volts(level, vdd)

    def idle(port):
        signal, _ = signals.port_signal(port)
        return level_volts(standby_row.level(signal))

    points = {port: [(0.0, idle(port))] for port in ports}
    stim = Stimulus(rows, cols, float(vdd), reading or signals.CHOSEN, ports, points)

    t = 0.0
    for op in ops:
        if op.kind == "standby":
            if not isinstance(op.time, (int, float)) or isinstance(op.time, bool) or op.time != op.time:
                raise StimulusError(f"standby time {op.time!r} is not a number")
            if op.time < 0:
                raise StimulusError(f"standby time {op.time} s is negative")
            stim.marks.append(Mark(op, t, end=t + op.time))
            t += op.time
            continue
        if op.kind not in ("write", "read"):
            raise StimulusError(f"unknown operation {op.kind!r} (known: standby, write, read)")
        row = _whole(op.row, "row")
        if not 0 <= row < rows:
            raise StimulusError(f"row {row} is out of range 0 .. {rows - 1}")
        if op.kind == "write":
            bits = _word(op.word, cols)
            column_rows = [rowtable[f"write{b}"] for b in bits]
            pulse = signals.WRITE_PULSE
            word_signal = "WLB"
        else:
            if op.word is not None:
                raise StimulusError("a read takes no word")
            column_rows = [rowtable["read"]] * cols
            pulse = signals.READ_PULSE
            word_signal = "RWL"

        # Word lines move inside the window of the column lines
        word_start = t + signals.W_LEAD
        word_stop = word_start + pulse
        column_stop = word_stop + signals.W_TRAIL
        for port in ports:
            signal, index = signals.port_signal(port)
            if signal in ("WLB", "RWL"):
                level = column_rows[0].level(signal, selected=index == row)
                start, stop = word_start, word_stop
            elif signal in ("BL", "RBL", "W0", "W1"):
                level = column_rows[index].level(signal)
                start, stop = t, column_stop
            else:
                continue
            v = level_volts(level)
            _step(points[port], start, v)
            _step(points[port], stop, idle(port))
        stim.marks.append(Mark(op, t, word_start + signals.EDGE / 2, word_stop + signals.EDGE / 2,
                               t + signals.CYCLE))
        t += signals.CYCLE
    stim.end = t
    return stim
