"""Shared test helpers."""

import pytest

from snetile.model import conditions


@pytest.fixture
def rejects_missing_and_garbled(tmp_path):
    """check(load, suffix, garbled): `load` fails with ModelError on a missing file and on `garbled` text."""
    def check(load, suffix, garbled):
        with pytest.raises(conditions.ModelError):
            load(str(tmp_path / f"none{suffix}"))
        bad = tmp_path / f"bad{suffix}"
        bad.write_text(garbled)
        with pytest.raises(conditions.ModelError):
            load(str(bad))
    return check

