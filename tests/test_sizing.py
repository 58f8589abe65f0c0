"""Sizes: the start sizes, and a size below the rules or off the grid is refused."""

import pytest

from snetile import sizes

S = sizes.START_5TA


def test_thesis_start_sizes():
    assert (S.pg.w, S.pg.l, S.pd.w, S.pd.l, S.pr.w, S.pr.l, S.sw.w, S.sw.l) == \
        (450, 180, 800, 150, 700, 150, 20000, 150)


@pytest.mark.parametrize("text,ok", [
    ("pd.w=0.42", True), ("pd.w=0.415", False), ("pd.l=0.15", True), ("pd.l=0.145", False),
    ("pd.w=0.8025", False), ("pd.w=-1", False), ("pd.w=0", False), ("sw.w=1", True),
])
def test_check_limits(text, ok):
    if ok:
        sizes.check(sizes.parse_override(S, text))
    else:
        with pytest.raises(sizes.SizeError):
            sizes.check(sizes.parse_override(S, text))


@pytest.mark.parametrize("text", ["pd", "pd.w", "pd.x=1", "qq.w=1", "pd.w=abc", "pd.w=1=2"])
def test_garbled_override(text):
    with pytest.raises(sizes.SizeError):
        sizes.parse_override(S, text)
