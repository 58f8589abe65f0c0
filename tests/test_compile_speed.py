"""The compile-speed script's reading of GNU time -v."""

import pytest

from loader import load

cs = load("scripts/compile_speed.py")

REPORT = """\tCommand being timed: "python -m snetile compile"
\tElapsed (wall clock) time (h:mm:ss or m:ss): {wall}
\tMaximum resident set size (kbytes): 93724
\tExit status: 0
"""


@pytest.mark.parametrize("wall,seconds", [("0:00.41", 0.41), ("2:05.50", 125.5), ("1:02:03.5", 3723.5)])
def test_wall_and_memory(wall, seconds):
    assert cs.parse_time(REPORT.format(wall=wall)) == (pytest.approx(seconds), 93724)


@pytest.mark.parametrize("text", ["", REPORT.format(wall="soon"),
                                  REPORT.format(wall="0:01.00").replace("Maximum resident", "Max resident")])
def test_garbled_report_fails(text):
    with pytest.raises(cs.TimeError):
        cs.parse_time(text)
