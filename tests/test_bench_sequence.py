"""The read-after-writes sequence of benches/raw_drive.inc against the signal table."""

import re

import pytest

from loader import load
from snetile import signals

sequence = load("scripts/bench_sequence.py")
VDD = 1.8


def sources(text, vdd=VDD):
    """Node -> [(t, v)] of every PWL source, with {vdd} put in."""
    out = {}
    for line in text.splitlines():
        if m := re.fullmatch(r"V\w+ (\w+) 0 PWL\((.*)\)", line):
            values = m[2].replace("{vdd}", str(vdd)).split()
            out[m[1]] = [(float(t), float(v)) for t, v in zip(values[0::2], values[1::2])]
    return out


def lows(points, vdd=VDD):
    """(start, end) of each time a wave spends below vdd/2, between 50% points."""
    out, start = [], None
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if (v0 - vdd / 2) * (v1 - vdd / 2) < 0:
            t = t0 + (t1 - t0) * (vdd / 2 - v0) / (v1 - v0)
            if v1 < v0:
                start = t
            else:
                out.append((start, t))
    return out


def test_writes_of_one_then_a_read_then_the_mirror():
    waves = sources(sequence.text())
    # driver inputs are inverted: a port is low while its input is high
    highs = {node: lows([(t, VDD - v) for t, v in pts]) for node, pts in waves.items()}
    w1, w0, reads = highs["in_w1"], highs["in_w0"], highs["in_rwl15"]
    assert len(reads) == 2 and all(highs[f"in_rwl{r}"] == [] for r in range(15))
    assert len(w1) == 16 and all(end < reads[0][0] for _, end in w1[:15]) and reads[0][1] < w1[15][0]
    assert len(w0) == 15 and all(reads[0][1] < start and end < reads[1][0] for start, end in w0)
    for row in range(15):
        written = highs[f"in_wlb{row}"]
        assert len(written) == 2
        assert any(s < written[0][0] and written[0][1] < e for s, e in w1[:15])
        assert any(s < written[1][0] and written[1][1] < e for s, e in w0)
    victim = highs["in_wlb15"]
    assert len(victim) == 1 and w1[15][0] < victim[0][0] and victim[0][1] < w1[15][1]


def test_rbl_is_released_before_each_read_and_restored_after():
    waves = sources(sequence.text())
    released = [(s, e) for s, e in lows([(t, VDD - v) for t, v in waves["pch"]])]
    reads = lows([(t, VDD - v) for t, v in waves["in_rwl15"]])
    assert len(released) == 2
    for (r0, r1), (s, e) in zip(reads, released):
        assert r0 - s == pytest.approx(signals.W_LEAD, abs=1e-13)
        assert e - r1 == pytest.approx(signals.W_TRAIL, abs=1e-13)


def test_timing_follows_the_table(monkeypatch):
    monkeypatch.setattr(signals, "WRITE_PULSE", 1.5e-9)
    waves = sources(sequence.text())
    start, end = lows([(t, VDD - v) for t, v in waves["in_wlb0"]])[0]
    assert end - start == pytest.approx(1.5e-9, abs=1e-13)


def test_a_timing_that_does_not_fit_fails(monkeypatch):
    monkeypatch.setattr(signals, "WRITE_PULSE", 6e-9)
    with pytest.raises(ValueError):
        sequence.text()
