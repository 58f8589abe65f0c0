"""The compile-speed script's reading of GNU time -v."""

import importlib.util
import os

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
spec = importlib.util.spec_from_file_location("compile_speed", os.path.join(HERE, "..", "scripts", "compile_speed.py"))
cs = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cs)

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
