"""Write polarity on the compiled cell, the stimulus and the signal table."""

import os
import re
import subprocess
import sys

import numpy as np
import pytest

from scripts import polarity_study as study
from snetile import netlist, signals, stimulus, tiler

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TT = study.Condition("tt", 1.8, 25)


def waves(stim):
    """Port -> [(t, v)] parsed back from the source lines."""
    out = {}
    for line in stim.lines():
        name, node, ref, rest = line.split(" ", 3)
        assert ref == "0" and "[" not in name and re.fullmatch(r"V[A-Z0-9_]+", name)
        m = re.fullmatch(r"PWL\((.*)\)", rest)
        if m:
            values = [float(x) for x in m.group(1).split()]
            out[node] = list(zip(values[0::2], values[1::2]))
        else:
            out[node] = [(0.0, float(rest))]
    return out


def half_crossings(points, vdd):
    """Times at which a PWL wave passes VDD/2."""
    out = []
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if (v0 - vdd / 2) * (v1 - vdd / 2) < 0:
            out.append(t0 + (t1 - t0) * (vdd / 2 - v0) / (v1 - v0))
    return out


# Simulation

# Stimulus

@pytest.mark.parametrize("word", [0b01, 0b10, [1, 0], [0, 1]])
@pytest.mark.parametrize("reading", ["text", "table"])
def test_write_levels_follow_the_table(word, reading):
    vdd = 1.8
    stim = stimulus.block_sources([stimulus.write(1, word)], 2, 2, vdd, reading=reading)
    got = waves(stim)
    bits = word if isinstance(word, list) else [(word >> j) & 1 for j in range(2)]
    rows = signals.table(reading)
    for j, bit in enumerate(bits):
        w0, w1 = signals.READINGS[reading][bit]
        assert (rows[f"write{bit}"].w0, rows[f"write{bit}"].w1) == (w0, w1)
        for name, level in (("W0", w0), ("W1", w1)):
            levels = [v for _, v in got[f"{name}[{j}]"]]
            assert levels[0] == vdd and levels[-1] == vdd
            assert min(levels) == signals.volts(level, vdd)
    assert [v for _, v in got["WLB[1]"]] == [vdd, vdd, 0.0, 0.0, vdd]
    for port in ("WLB[0]", "RWL[0]", "RWL[1]", "BL[0]", "BL[1]", "RBL[0]", "RBL[1]", "VDD"):
        assert got[port] == [(0.0, vdd)], port
    assert got["VSS"] == [(0.0, 0.0)]
    assert list(got) == tiler.port_order(2, 2)


def test_text_and_table_are_swapped_for_unequal_bits():
    text = waves(stimulus.block_sources([stimulus.write(0, 0b01)], 1, 2, 1.8, reading="text"))
    table = waves(stimulus.block_sources([stimulus.write(0, 0b01)], 1, 2, 1.8, reading="table"))
    for j in (0, 1):
        assert text[f"W0[{j}]"] == table[f"W1[{j}]"] and text[f"W1[{j}]"] == table[f"W0[{j}]"]
    assert text["W1[0]"] != text["W1[1]"]


def test_w_lines_lead_and_trail_the_word_line():
    vdd = 1.62
    stim = stimulus.block_sources([stimulus.standby(1e-9), stimulus.write(0, 0b01)], 1, 2, vdd)
    got = waves(stim)
    fall, rise = half_crossings(got["WLB[0]"], vdd)
    for port in ("W1[0]", "W0[1]"):
        w_fall, w_rise = half_crossings(got[port], vdd)
        assert fall - w_fall == pytest.approx(signals.W_LEAD, abs=1e-15)
        assert w_rise - rise == pytest.approx(signals.W_TRAIL, abs=1e-15)
    assert rise - fall == pytest.approx(signals.WRITE_PULSE, abs=1e-15)
    assert fall == pytest.approx(1e-9 + signals.W_LEAD + signals.EDGE / 2, abs=1e-15)
    mark = stim.marks[1]
    assert (mark.word_fall, mark.word_rise) == (pytest.approx(fall, abs=1e-15), pytest.approx(rise, abs=1e-15))
    assert stim.end == pytest.approx(1e-9 + signals.CYCLE)


def test_read_pulses_rwl_and_holds_rbl():
    vdd = 1.8
    got = waves(stimulus.block_sources([stimulus.read(1)], 2, 1, vdd))
    assert [v for _, v in got["RWL[1]"]] == [vdd, vdd, 0.0, 0.0, vdd]
    assert got["RWL[0]"] == got["RBL[0]"] == got["WLB[1]"] == [(0.0, vdd)]


def test_standby_bias_settings(monkeypatch):
    monkeypatch.setattr(signals, "WLB_STANDBY_OFFSET", 0.2)
    monkeypatch.setattr(signals, "W_IDLE_LEVEL", signals.GND)
    got = waves(stimulus.block_sources([stimulus.write(0, 1)], 1, 1, 1.8))
    assert got["WLB[0]"][0] == (0.0, pytest.approx(1.6))
    assert [v for _, v in got["W0[0]"]] == [0.0, 1.8, 1.8, 0.0]
    assert got["W1[0]"] == [(0.0, 0.0)]


def test_cycle_just_fits(monkeypatch):
    need = signals.W_LEAD + signals.WRITE_PULSE + signals.W_TRAIL + signals.EDGE
    monkeypatch.setattr(signals, "CYCLE", need)
    stimulus.block_sources([stimulus.write(0, 1), stimulus.write(0, 0)], 1, 1, 1.8)
    monkeypatch.setattr(signals, "CYCLE", need * (1 - 1e-9))
    with pytest.raises(stimulus.StimulusError, match="cycle"):
        stimulus.block_sources([stimulus.write(0, 1)], 1, 1, 1.8)


@pytest.mark.parametrize("ops,rows,cols", [
    ([("erase", 0)], 1, 1),
    ([("write", 2, 0)], 2, 1),
    ([("write", -1, 0)], 2, 1),
    ([("read", 1)], 1, 1),
    ([("write", 0, 0b100)], 1, 2),
    ([("write", 0, [1, 0, 0])], 1, 2),
    ([("write", 0, [1])], 1, 2),
    ([("write", 0, -1)], 1, 1),
    ([("write", 0, 0.5)], 1, 1),
    ([("write", 0, [2])], 1, 1),
    ([("write", 0)], 1, 1),
    ([("write", True, 1)], 2, 1),
    ([("standby", -1e-12)], 1, 1),
    ([("standby", "1n")], 1, 1),
    ([("standby", float("nan"))], 1, 1),
    (["write"], 1, 1),
    ([stimulus.write(0, 1)], 0, 1),
])
def test_bad_input_fails(ops, rows, cols):
    with pytest.raises(stimulus.StimulusError):
        stimulus.block_sources(ops, rows, cols, 1.8)


def test_bad_port_reading_or_supply_fails():
    stim = stimulus.block_sources([], 1, 1, 1.8)
    with pytest.raises(stimulus.StimulusError, match="not a port"):
        stim.wave("BL[1]")
    with pytest.raises(stimulus.StimulusError, match="reading"):
        stimulus.block_sources([], 1, 1, 1.8, reading="nokit")
    with pytest.raises(stimulus.StimulusError, match="supply"):
        stimulus.block_sources([], 1, 1, 0)


# Signal table and netlister

def test_signal_table_levels(monkeypatch):
    assert signals.volts(signals.WLB_STANDBY, 1.8) == 1.8 - signals.WLB_STANDBY_OFFSET
    with pytest.raises(signals.SignalError):
        signals.volts(signals.RBL_RELEASED, 1.8)
    with pytest.raises(signals.SignalError):
        signals.volts("nokit", 1.8)
    monkeypatch.setattr(signals, "WLB_STANDBY_OFFSET", -0.01)
    with pytest.raises(signals.SignalError, match="offset"):
        signals.volts(signals.WLB_STANDBY, 1.8)
    monkeypatch.setattr(signals, "WLB_STANDBY_OFFSET", 1.8)
    with pytest.raises(signals.SignalError, match="offset"):
        signals.volts(signals.WLB_STANDBY, 1.8)
    monkeypatch.setattr(signals, "W_IDLE_LEVEL", signals.WLB_STANDBY)
    with pytest.raises(signals.SignalError, match="idle"):
        signals.volts(signals.W_IDLE, 1.8)
    for port in ("BL", "BL[x]", "GND1[0]", "vdd"):
        with pytest.raises(signals.SignalError):
            signals.port_signal(port)


def test_netlister_standby_sources(monkeypatch):
    monkeypatch.setattr(signals, "WLB_STANDBY_OFFSET", 0.25)
    monkeypatch.setattr(signals, "W_IDLE_LEVEL", signals.GND)
    lines = netlist.standby_sources(tiler.port_order(2, 1), 1.8).splitlines()
    assert lines == ["VWLB_0 WLB[0] 0 1.55", "VWLB_1 WLB[1] 0 1.55", "VRWL_0 RWL[0] 0 1.8",
                     "VRWL_1 RWL[1] 0 1.8", "VBL_0 BL[0] 0 1.8", "VRBL_0 RBL[0] 0 1.8",
                     "VW0_0 W0[0] 0 0", "VW1_0 W1[0] 0 0", "VVDD VDD 0 1.8", "VVSS VSS 0 0"]
    with pytest.raises(signals.SignalError):
        netlist.standby_sources(["GND1_0"], 1.8)


# Study measures

def test_landed_just_past_half_vdd():
    assert study.landed(1.0, 0.099, 1.8) == 1
    assert study.landed(1.0, 0.101, 1.8) is None
    assert study.landed(0.099, 1.0, 1.8) == 0
    assert study.landed(0.101, 1.0, 1.8) is None
    for bad in ((float("nan"), 0.0, 1.8), (1.0, 0.0, 0.0), ("1", 0.0, 1.8)):
        with pytest.raises(study.StudyError):
            study.landed(*bad)


def test_crossing_and_sample():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    q = np.array([0.0, 0.0, 1.0, 1.0, 0.0])
    qb = np.array([1.0, 1.0, 0.0, 0.0, 1.0])
    data = np.column_stack([t, q, qb, q, qb])
    assert study.crossing(data, 0.5) == pytest.approx(1.5)
    assert study.crossing(data, 2.0) == pytest.approx(3.5)
    assert study.crossing(data[:4], 2.0) is None
    assert study.sample(data, 1.5) == (0.5, 0.5)
    with pytest.raises(study.StudyError):
        study.sample(data, 4.5)
    with pytest.raises(study.StudyError):
        study.crossing(data, 4.0)


def test_slowest_write_and_verdict():
    def result(reading, bit, initial, time, final):
        case = study.Case(reading, bit, initial, TT)
        return study.Result(case, (1.8, 0.0) if initial else (0.0, 1.8), final, study.landed(*final, 1.8),
                            time, (0.0, 0.0), 0.0, 1e-9)

    fast = result("text", 1, 0, 0.4e-9, (1.8, 0.0))
    slow = result("text", 0, 1, 0.5e-9, (0.0, 1.8))
    assert study._slowest([fast, slow]) is slow and study._slowest([slow, fast]) is slow
    wrong = result("table", 1, 0, None, (0.0, 1.8))
    assert study.verdict([fast, slow, wrong]) == {"text": True, "table": False}
    lost = result("text", 1, 0, None, (0.9, 0.9))
    assert study.verdict([lost, fast]) == {"text": False}


def test_command_writes_the_study_at_one_condition(tmp_path):
    # as make polarity runs it, narrowed to tt, 1.8 V, 25 C: 8 cases and one trapezoidal rerun; every
    # case holds its state, and the chosen reading lands the named value where the other lands the opposite
    doc = tmp_path / "polarity.md"
    run = subprocess.run([sys.executable, "scripts/polarity_study.py", "--only", "tt_1p8v_25c",
                          "--out", str(tmp_path / "runs"), "--doc", str(doc)],
                         cwd=ROOT, capture_output=True, text=True, timeout=600)
    assert run.returncode == 0, run.stderr
    text = doc.read_text()
    rows = [line for line in text.splitlines() if re.match(r"\| (text|table) \| write", line)]
    assert len(rows) == 8 and all("| tt, 1.8 V, 25 C | yes |" in row for row in rows)
    assert sum(row.split(" | ")[8] == "yes" for row in rows) == 4
    assert "The signal table therefore uses the text reading" in text
