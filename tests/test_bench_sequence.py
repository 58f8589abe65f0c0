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


def test_half_passes_of_writes_each_followed_by_a_read_of_both_victims():
    waves = sources(sequence.text())
    # driver inputs are inverted: a port is low while its input is high
    highs = {node: lows([(t, VDD - v) for t, v in pts]) for node, pts in waves.items()}
    written, halves = len(sequence.WRITTEN), 2 * sequence.PASSES
    zero, one = highs[f"in_rwl{sequence.ZERO}"], highs[f"in_rwl{sequence.ONE}"]
    assert (sequence.ZERO, sequence.ONE, written) == (15, 14, 14) and sequence.PASSES >= 2
    assert len(zero) == len(one) == halves
    assert all(highs[f"in_rwl{r}"] == [] for r in sequence.WRITTEN)
    assert highs[f"in_wlb{sequence.ZERO}"] == highs[f"in_wlb{sequence.ONE}"] == []
    w1, w0 = highs["in_w1"], highs["in_w0"]
    assert len(w1) == len(w0) == written * sequence.PASSES
    for k in range(halves):
        # half pass k: W1 low (writes of 1) when k is even, W0 low (writes of 0) when odd
        windows = (w1 if k % 2 == 0 else w0)[written * (k // 2):written * (k // 2 + 1)]
        before = one[k - 1][1] if k else 0.0
        assert all(before < start and end < zero[k][0] for start, end in windows)
        assert zero[k][1] < one[k][0]
        for row in sequence.WRITTEN:
            pulse = highs[f"in_wlb{row}"][k]
            assert windows[row][0] < pulse[0] and pulse[1] < windows[row][1]
    assert all(len(highs[f"in_wlb{row}"]) == halves for row in sequence.WRITTEN)


def test_rbl_is_released_before_each_read_and_restored_after():
    waves = sources(sequence.text())
    released = [(s, e) for s, e in lows([(t, VDD - v) for t, v in waves["pch"]])]
    reads = sorted(lows([(t, VDD - v) for t, v in waves["in_rwl15"]]) + lows([(t, VDD - v) for t, v in waves["in_rwl14"]]))
    assert len(released) == len(reads) == 4 * sequence.PASSES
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
